v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vcore}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vss}
C {opin.sym} -300 -340 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {gate sees vrect, L 0.6u} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vcore}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vcore}
T {gate sees vrect, L 0.5u} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {restores polarity} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vcore}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=out}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vcore}
T {PMOS 2x for vcore 1.14 V} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {route to the logic} 1230 -60 0 0 0.2 0.2 {}
