v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1.25 uA from vbn} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M2 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vrect}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vrect}
T {PMOS bias, half unit} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vrect}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vrect}
T {tail 2.5 uA} 680 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=fbf}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=d1}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=tail}
T {weak inversion, 0.55 V input} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M5 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vpg}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=d2}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=tail}
T {weak inversion, 0.55 V input} 1320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6 l=1u w=52u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vpg}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=hx}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=tail}
T {sets 50 mV of hysteresis
at a 2.0 to 2.5 V rail} 1640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M7 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=hx}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=o2}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=d2}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vrect}
T {switch, gate at rail
body at rail: weak at 3.3 V} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l29 lab=d1}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 2260 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l32 lab=vss}
T {mirror load} 2280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M9 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=d2}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vss}
T {mirror load} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 320 0 0 {name=M10 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l37 lab=o2}
C {lab_pin.sym} 300 320 0 0 {name=l38 lab=d2}
C {lab_pin.sym} 340 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 340 320 0 1 {name=l40 lab=vss}
T {2 x M9, flips near balance} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 320 0 0 {name=M11 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l41 lab=vrect}
C {lab_pin.sym} 620 320 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 660 350 0 1 {name=l43 lab=o2}
C {lab_pin.sym} 660 320 0 1 {name=l44 lab=vrect}
T {1.25 uA load} 680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 320 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l45 lab=vrect}
C {lab_pin.sym} 940 320 0 0 {name=l46 lab=o2}
C {lab_pin.sym} 980 350 0 1 {name=l47 lab=o3}
C {lab_pin.sym} 980 320 0 1 {name=l48 lab=vrect}
T {logic, gate at rail} 1000 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 320 0 0 {name=M13 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l49 lab=o3}
C {lab_pin.sym} 1260 320 0 0 {name=l50 lab=o2}
C {lab_pin.sym} 1300 350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1300 320 0 1 {name=l52 lab=vss}
T {logic, gate at rail} 1320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 320 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l53 lab=vrect}
C {lab_pin.sym} 1580 320 0 0 {name=l54 lab=o3}
C {lab_pin.sym} 1620 350 0 1 {name=l55 lab=nd}
C {lab_pin.sym} 1620 320 0 1 {name=l56 lab=vrect}
T {logic, gate at rail} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 320 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 290 0 1 {name=l57 lab=vrect}
C {lab_pin.sym} 1900 320 0 0 {name=l58 lab=ref_ok}
C {lab_pin.sym} 1940 350 0 1 {name=l59 lab=nd}
C {lab_pin.sym} 1940 320 0 1 {name=l60 lab=vrect}
T {logic, gate at rail} 1960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 320 0 0 {name=M16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 290 0 1 {name=l61 lab=nd}
C {lab_pin.sym} 2220 320 0 0 {name=l62 lab=o3}
C {lab_pin.sym} 2260 350 0 1 {name=l63 lab=ns}
C {lab_pin.sym} 2260 320 0 1 {name=l64 lab=vss}
T {logic, gate at rail} 2280 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M17 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=ns}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=ref_ok}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
T {logic, gate at rail} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 640 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 610 0 1 {name=l69 lab=vrect}
C {lab_pin.sym} 300 640 0 0 {name=l70 lab=nd}
C {lab_pin.sym} 340 670 0 1 {name=l71 lab=pg_hv}
C {lab_pin.sym} 340 640 0 1 {name=l72 lab=vrect}
T {logic, gate at rail} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 640 0 0 {name=M19 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 610 0 1 {name=l73 lab=pg_hv}
C {lab_pin.sym} 620 640 0 0 {name=l74 lab=nd}
C {lab_pin.sym} 660 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 660 640 0 1 {name=l76 lab=vss}
T {logic, gate at rail} 680 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 640 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 960 610 0 0 {name=l77 lab=pg_hv}
C {lab_pin.sym} 960 670 0 1 {name=l78 lab=vss}
T {wire load estimate} 1000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=RF1 w=0.5e-6 l=92e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l79 lab=fb}
C {lab_pin.sym} 0 990 0 1 {name=l80 lab=f1}
T {deglitch, 1 MOhm, light load on fb} 40 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 960 0 0 {name=RF2 w=0.5e-6 l=92e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 930 0 0 {name=l81 lab=f1}
C {lab_pin.sym} 320 990 0 1 {name=l82 lab=f2}
T {deglitch} 360 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 960 0 0 {name=RF3 w=0.5e-6 l=92e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 930 0 0 {name=l83 lab=f2}
C {lab_pin.sym} 640 990 0 1 {name=l84 lab=f3}
T {deglitch} 680 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 960 0 0 {name=RF4 w=0.5e-6 l=92e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 930 0 0 {name=l85 lab=f3}
C {lab_pin.sym} 960 990 0 1 {name=l86 lab=fbf}
T {deglitch} 1000 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 960 0 0 {name=CF model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l87 lab=fbf}
C {lab_pin.sym} 1280 990 0 1 {name=l88 lab=vss}
T {0.2 pF, with the M4 gate 0.3 us} 1320 870 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=fb}
C {ipin.sym} -400 20 0 0 {name=p2 lab=vpg}
C {ipin.sym} -400 40 0 0 {name=p3 lab=ref_ok}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vrect}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
C {ipin.sym} -400 100 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 120 0 0 {name=p7 lab=pg_hv}
