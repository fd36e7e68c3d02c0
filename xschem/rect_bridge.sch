v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP1 l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=vrect}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=gp1}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=ac1}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vrect}
T {480u, loss vs drive, DR8} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MP2 l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l5 lab=vrect}
C {lab_pin.sym} 400 300 0 0 {name=l6 lab=gp2}
C {lab_pin.sym} 440 330 0 0 {name=l7 lab=ac2}
C {lab_pin.sym} 440 300 0 0 {name=l8 lab=vrect}
T {480u, loss vs drive, DR8} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MN1 l=0.6u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l9 lab=ac1}
C {lab_pin.sym} 820 300 0 0 {name=l10 lab=gn1}
C {lab_pin.sym} 860 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 300 0 0 {name=l12 lab=vss}
T {wide for clamped gate} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=MN2 l=0.6u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l13 lab=ac2}
C {lab_pin.sym} 1240 300 0 0 {name=l14 lab=gn2}
C {lab_pin.sym} 1280 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l16 lab=vss}
T {wide for clamped gate} 1300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=MN3 l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l17 lab=ac2}
C {lab_pin.sym} 1660 300 0 0 {name=l18 lab=vrect}
C {lab_pin.sym} 1700 330 0 0 {name=l19 lab=gn1}
C {lab_pin.sym} 1700 300 0 0 {name=l20 lab=vss}
T {gate limit, 1.2p in 3 ns} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MN4 l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l21 lab=ac1}
C {lab_pin.sym} 2080 300 0 0 {name=l22 lab=vrect}
C {lab_pin.sym} 2120 330 0 0 {name=l23 lab=gn2}
C {lab_pin.sym} 2120 300 0 0 {name=l24 lab=vss}
T {gate limit, 1.2p in 3 ns} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 300 0 0 {name=CW1 model=cparasitic C=200f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2520 270 0 0 {name=l25 lab=ac1}
C {lab_pin.sym} 2520 330 0 0 {name=l26 lab=vss}
T {wire estimate} 2560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 300 0 0 {name=CW2 model=cparasitic C=200f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2940 270 0 0 {name=l27 lab=ac2}
C {lab_pin.sym} 2940 330 0 0 {name=l28 lab=vss}
T {wire estimate} 2980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 620 0 0 {name=CW3 model=cparasitic C=100f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 590 0 0 {name=l29 lab=gp1}
C {lab_pin.sym} 0 650 0 0 {name=l30 lab=vss}
T {wire estimate} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 620 0 0 {name=CW4 model=cparasitic C=100f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 420 590 0 0 {name=l31 lab=gp2}
C {lab_pin.sym} 420 650 0 0 {name=l32 lab=vss}
T {wire estimate} 460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 620 0 0 {name=CW5 model=cparasitic C=200f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 840 590 0 0 {name=l33 lab=vrect}
C {lab_pin.sym} 840 650 0 0 {name=l34 lab=vss}
T {wire estimate} 880 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 620 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1260 590 0 0 {name=l35 lab=gn1}
C {lab_pin.sym} 1260 650 0 0 {name=l36 lab=vss}
T {wire estimate} 1300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 620 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1680 590 0 0 {name=l37 lab=gn2}
C {lab_pin.sym} 1680 650 0 0 {name=l38 lab=vss}
T {wire estimate} 1720 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 940 0 0 {name=MP3 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 910 0 0 {name=l39 lab=ac2}
C {lab_pin.sym} 1660 940 0 0 {name=l40 lab=limit}
C {lab_pin.sym} 1700 970 0 0 {name=l41 lab=gn1}
C {lab_pin.sym} 1700 940 0 0 {name=l42 lab=vrect}
T {full gate below the limit rail} 1720 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 940 0 0 {name=MP4 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 0 {name=l43 lab=ac1}
C {lab_pin.sym} 2080 940 0 0 {name=l44 lab=limit}
C {lab_pin.sym} 2120 970 0 0 {name=l45 lab=gn2}
C {lab_pin.sym} 2120 940 0 0 {name=l46 lab=vrect}
T {full gate below the limit rail} 2140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1260 0 0 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l47 lab=vrect}
C {lab_pin.sym} -20 1260 0 0 {name=l48 lab=rail_stack}
C {lab_pin.sym} 20 1290 0 0 {name=l49 lab=rail_stack}
C {lab_pin.sym} 20 1260 0 0 {name=l50 lab=vrect}
T {limit from 1.5 V ff to 2.4 V ss} 40 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1260 0 0 {name=MN5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l51 lab=rail_stack}
C {lab_pin.sym} 400 1260 0 0 {name=l52 lab=rail_stack}
C {lab_pin.sym} 440 1290 0 0 {name=l53 lab=rail_sense}
C {lab_pin.sym} 440 1260 0 0 {name=l54 lab=vss}
T {stack, Vtn plus Vtp} 460 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1260 0 0 {name=MN6 l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 0 {name=l55 lab=rail_sense}
C {lab_pin.sym} 820 1260 0 0 {name=l56 lab=vrect}
C {lab_pin.sym} 860 1290 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 860 1260 0 0 {name=l58 lab=vss}
T {1.6 uA at 3.3 V} 880 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1260 0 0 {name=MN7 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l59 lab=limit_n}
C {lab_pin.sym} 1240 1260 0 0 {name=l60 lab=rail_sense}
C {lab_pin.sym} 1280 1290 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1280 1260 0 0 {name=l62 lab=vss}
T {trips near Vtn} 1300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1260 0 0 {name=MP7 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l63 lab=vrect}
C {lab_pin.sym} 1660 1260 0 0 {name=l64 lab=rail_sense}
C {lab_pin.sym} 1700 1290 0 0 {name=l65 lab=limit_n}
C {lab_pin.sym} 1700 1260 0 0 {name=l66 lab=vrect}
T {weak load, 0.2 uA} 1720 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1260 0 0 {name=MN8 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l67 lab=limit}
C {lab_pin.sym} 2080 1260 0 0 {name=l68 lab=limit_n}
C {lab_pin.sym} 2120 1290 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2120 1260 0 0 {name=l70 lab=vss}
T {holds limit low against ac kicks} 2140 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1260 0 0 {name=MP8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1230 0 0 {name=l71 lab=vrect}
C {lab_pin.sym} 2500 1260 0 0 {name=l72 lab=limit_n}
C {lab_pin.sym} 2540 1290 0 0 {name=l73 lab=limit}
C {lab_pin.sym} 2540 1260 0 0 {name=l74 lab=vrect}
T {logic, L for rail} 2560 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 1260 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 1230 0 0 {name=l75 lab=limit}
C {lab_pin.sym} 2940 1290 0 0 {name=l76 lab=vss}
T {0.6p, limit against MP3 and MP4 overlap} 2980 1200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ac1}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=ac2}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vrect}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=gp1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=gp2}
