v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit, 2.5 uA} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=nr}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {K = 4, four unit fingers} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=vss}
T {sets 2.5 uA at K = 4} 680 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=vrect}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=pd}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=ng}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=vrect}
T {weak inversion, low start rail} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=vrect}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=pd}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=vrect}
T {matches M3} 1320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 lab=ng}
C {lab_pin.sym} 1600 30 0 1 {name=l20 lab=vss}
T {wire load estimate} 1640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l21 lab=vrect}
C {lab_pin.sym} 1900 0 0 0 {name=l22 lab=sg}
C {lab_pin.sym} 1940 30 0 1 {name=l23 lab=ng}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=vrect}
T {leaker, off once sg is high} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=M6 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l25 lab=vrect}
C {lab_pin.sym} 2220 0 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 2260 30 0 1 {name=l27 lab=sg}
C {lab_pin.sym} 2260 0 0 1 {name=l28 lab=vrect}
T {5 uA copy turns leaker off} 2280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M7 l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l29 lab=sg}
C {lab_pin.sym} -20 320 0 0 {name=l30 lab=vrect}
C {lab_pin.sym} 20 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l32 lab=vss}
T {weak pull-down, 1 uA at 3.3 V} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 320 0 0 {name=C6 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l33 lab=sg}
C {lab_pin.sym} 320 350 0 1 {name=l34 lab=vss}
T {holds sg low on a fast rail} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 320 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=vrect}
C {lab_pin.sym} 620 320 0 0 {name=l36 lab=sg}
C {lab_pin.sym} 660 350 0 1 {name=l37 lab=okb}
C {lab_pin.sym} 660 320 0 1 {name=l38 lab=vrect}
T {logic, gate at rail} 680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 320 0 0 {name=M9 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=okb}
C {lab_pin.sym} 940 320 0 0 {name=l40 lab=sg}
C {lab_pin.sym} 980 350 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 980 320 0 1 {name=l42 lab=vss}
T {logic, gate at rail} 1000 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 320 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=vrect}
C {lab_pin.sym} 1260 320 0 0 {name=l44 lab=okb}
C {lab_pin.sym} 1300 350 0 1 {name=l45 lab=bias_ok}
C {lab_pin.sym} 1300 320 0 1 {name=l46 lab=vrect}
T {logic, gate at rail} 1320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=bias_ok}
C {lab_pin.sym} 1580 320 0 0 {name=l48 lab=okb}
C {lab_pin.sym} 1620 350 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1620 320 0 1 {name=l50 lab=vss}
T {logic, gate at rail} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 320 0 0 {name=M12 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 290 0 1 {name=l51 lab=vrect}
C {lab_pin.sym} 1900 320 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 1940 350 0 1 {name=l53 lab=vbn}
C {lab_pin.sym} 1940 320 0 1 {name=l54 lab=vrect}
T {5 uA, two core units} 1960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 320 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 290 0 1 {name=l55 lab=vbn}
C {lab_pin.sym} 2220 320 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 2260 350 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2260 320 0 1 {name=l58 lab=vss}
T {fixed vbn diode, 5 uA} 2280 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C2 model=cparasitic C=200f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 610 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 0 670 0 1 {name=l60 lab=vss}
T {long bias line} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 640 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 610 0 1 {name=l61 lab=vbp}
C {lab_pin.sym} 300 640 0 0 {name=l62 lab=ng}
C {lab_pin.sym} 340 670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 340 640 0 1 {name=l64 lab=vss}
T {2.5 uA copy of M1} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 640 0 0 {name=M15 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 610 0 1 {name=l65 lab=vrect}
C {lab_pin.sym} 620 640 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 660 670 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 660 640 0 1 {name=l68 lab=vrect}
T {vbp unit, 2.5 uA} 680 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 640 0 0 {name=C3 model=cparasitic C=100f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 960 610 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 960 670 0 1 {name=l70 lab=vss}
T {bias line} 1000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 640 0 0 {name=M16 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l71 lab=vrect}
C {lab_pin.sym} 1260 640 0 0 {name=l72 lab=pd}
C {lab_pin.sym} 1300 670 0 1 {name=l73 lab=vbnc}
C {lab_pin.sym} 1300 640 0 1 {name=l74 lab=vrect}
T {1.25 uA, half unit} 1320 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 640 0 0 {name=M17 l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l75 lab=vbnc}
C {lab_pin.sym} 1580 640 0 0 {name=l76 lab=vbnc}
C {lab_pin.sym} 1620 670 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1620 640 0 1 {name=l78 lab=vss}
T {Vov above vbn for cascode} 1640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 640 0 0 {name=C4 model=cparasitic C=100f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1920 610 0 0 {name=l79 lab=vbnc}
C {lab_pin.sym} 1920 670 0 1 {name=l80 lab=vss}
T {bias line} 1960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 640 0 0 {name=M18 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 610 0 1 {name=l81 lab=vbpc}
C {lab_pin.sym} 2220 640 0 0 {name=l82 lab=ng}
C {lab_pin.sym} 2260 670 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2260 640 0 1 {name=l84 lab=vss}
T {1.25 uA, half unit} 2280 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=M19 l=1.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l85 lab=vrect}
C {lab_pin.sym} -20 960 0 0 {name=l86 lab=vbpc}
C {lab_pin.sym} 20 990 0 1 {name=l87 lab=vbpc}
C {lab_pin.sym} 20 960 0 1 {name=l88 lab=vrect}
T {Vov below vbp for cascode} 40 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 960 0 0 {name=C5 model=cparasitic C=100f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 320 930 0 0 {name=l89 lab=vbpc}
C {lab_pin.sym} 320 990 0 1 {name=l90 lab=vss}
T {bias line} 360 870 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrect}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {opin.sym} -400 40 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 60 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 80 0 0 {name=p5 lab=vbnc}
C {opin.sym} -400 100 0 0 {name=p6 lab=vbpc}
C {opin.sym} -400 120 0 0 {name=p7 lab=bias_ok}
