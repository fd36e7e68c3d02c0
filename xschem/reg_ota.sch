v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vrect}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vrect}
T {tail 10 uA, four vbp units} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=f1}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=tail}
T {weak inversion, offset} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=f2}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=tail}
T {weak inversion, offset} 680 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=f1}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {10 uA, two vbn units} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=f2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {10 uA, two vbn units} 1320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=a1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=f1}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {folding cascode} 1640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=out}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=f2}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {folding cascode} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=M8 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=vrect}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=a1}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=p1}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vrect}
T {5 uA at vbp density} 2280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M9 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=vrect}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=a1}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=p2}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vrect}
T {5 uA at vbp density} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 320 0 0 {name=M10 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l37 lab=p1}
C {lab_pin.sym} 300 320 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 340 350 0 1 {name=l39 lab=a1}
C {lab_pin.sym} 340 320 0 1 {name=l40 lab=p1}
T {low-voltage cascode} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 320 0 0 {name=M11 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l41 lab=p2}
C {lab_pin.sym} 620 320 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 660 350 0 1 {name=l43 lab=out}
C {lab_pin.sym} 660 320 0 1 {name=l44 lab=p2}
T {low-voltage cascode} 680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 320 0 0 {name=R1 w=1e-6 l=210e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 290 0 0 {name=l45 lab=out}
C {lab_pin.sym} 960 350 0 1 {name=l46 lab=z}
T {gm R near unity} 1000 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 320 0 0 {name=C1 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l47 lab=z}
C {lab_pin.sym} 1280 350 0 1 {name=l48 lab=vrect}
T {zero below 100 kHz} 1320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 320 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1600 290 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1600 350 0 1 {name=l50 lab=vss}
T {wire load estimate} 1640 230 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {opin.sym} -400 40 0 0 {name=p3 lab=out}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vrect}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
C {ipin.sym} -400 100 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 140 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -400 160 0 0 {name=p9 lab=vbpc}
