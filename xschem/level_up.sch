v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vcore}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vcore_ok}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=vctl}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vss}
C {opin.sym} -300 -300 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input inverter on vcore} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vcore}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=in_n}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vcore}
T {PMOS 2x for vcore 1.14 V} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {beats M6 at 1.14 V gate} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=stack}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vcore_ok}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {opens set path while vcore off} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=in_n}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {beats M7 at 1.14 V gate} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vctl}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=out_p}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=out_n}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vctl}
T {weak latch load} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M7 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=vctl}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=out_n}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=out_p}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vctl}
T {weak latch load} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l29 lab=vctl}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vcore_ok}
C {lab_pin.sym} 320 280 0 0 {name=l31 lab=out_n}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vctl}
T {forces out low without vcore} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=out}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=out_n}
C {lab_pin.sym} 620 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=vss}
T {output inverter} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l37 lab=vctl}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=out_n}
C {lab_pin.sym} 920 280 0 0 {name=l39 lab=out}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=vctl}
T {output inverter} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 250 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 220 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1200 280 0 0 {name=l42 lab=vss}
T {route to the delay code} 1230 190 0 0 0.2 0.2 {}
