v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2.5 uA from vbn} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vrect}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vrect}
T {PMOS bias unit} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vrect}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vrect}
T {tail 5 uA} 680 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=x0}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=tail}
T {large area for offset} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M5 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=x1}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=tail}
T {large area for offset} 1320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=x0}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=x0}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {long load for offset} 1640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=x0}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {long load for offset} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=M8 l=4u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=out}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=x1}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vss}
T {3 x M7 for 7.5 uA} 2280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M9 l=2u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=vrect}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=out}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vrect}
T {second stage 7.5 uA} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 320 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 320 350 0 1 {name=l38 lab=cz}
T {Miller cap} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 320 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 290 0 0 {name=l39 lab=cz}
C {lab_pin.sym} 640 350 0 1 {name=l40 lab=out}
T {zero past crossover} 680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l59 lab=vrect}
C {lab_pin.sym} -20 640 0 0 {name=l60 lab=bias_ok}
C {lab_pin.sym} 20 670 0 1 {name=l61 lab=out}
C {lab_pin.sym} 20 640 0 1 {name=l62 lab=vrect}
T {holds out high until bias_ok, beats the start-up nudge} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 640 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 320 610 0 0 {name=l63 lab=out}
C {lab_pin.sym} 320 670 0 1 {name=l64 lab=vss}
T {wire load estimate} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 320 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 960 290 0 0 {name=l41 lab=bias_ok}
C {lab_pin.sym} 960 350 0 1 {name=l42 lab=vss}
T {wire from the bias cell} 1000 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 640 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 640 610 0 0 {name=l65 lab=x1}
C {lab_pin.sym} 640 670 0 1 {name=l66 lab=vss}
T {wire load estimate} 680 550 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {opin.sym} -400 40 0 0 {name=p3 lab=out}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vrect}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
C {ipin.sym} -400 100 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p7 lab=bias_ok}
