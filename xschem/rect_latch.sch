v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=tn}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=toff}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {logic, L for rail} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l5 lab=vctl}
C {lab_pin.sym} 400 300 0 0 {name=l6 lab=toff}
C {lab_pin.sym} 440 330 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 440 300 0 0 {name=l8 lab=vctl}
T {logic, L for rail} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l9 lab=t1}
C {lab_pin.sym} 820 300 0 0 {name=l10 lab=tn}
C {lab_pin.sym} 860 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 300 0 0 {name=l12 lab=vss}
T {logic, L for rail} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l13 lab=vctl}
C {lab_pin.sym} 1240 300 0 0 {name=l14 lab=tn}
C {lab_pin.sym} 1280 330 0 0 {name=l15 lab=t1}
C {lab_pin.sym} 1280 300 0 0 {name=l16 lab=vctl}
T {logic, L for rail} 1300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=MN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 1660 300 0 0 {name=l18 lab=tn}
C {lab_pin.sym} 1700 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1700 300 0 0 {name=l20 lab=vss}
T {sample delay from tn} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l21 lab=vctl}
C {lab_pin.sym} 2080 300 0 0 {name=l22 lab=tn}
C {lab_pin.sym} 2120 330 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 2120 300 0 0 {name=l24 lab=vctl}
T {sample delay from tn} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 300 0 0 {name=MN4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 270 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 2500 300 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 2540 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2540 300 0 0 {name=l28 lab=vss}
T {sample delay stage} 2560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 300 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 270 0 0 {name=l29 lab=vctl}
C {lab_pin.sym} 2920 300 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 2960 330 0 0 {name=l31 lab=d2}
C {lab_pin.sym} 2960 300 0 0 {name=l32 lab=vctl}
T {sample delay stage} 2980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 620 0 0 {name=MN6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 590 0 0 {name=l41 lab=ts}
C {lab_pin.sym} 820 620 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 860 650 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 860 620 0 0 {name=l44 lab=vss}
T {sample delay stage} 880 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 620 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 590 0 0 {name=l45 lab=vctl}
C {lab_pin.sym} 1240 620 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 1280 650 0 0 {name=l47 lab=ts}
C {lab_pin.sym} 1280 620 0 0 {name=l48 lab=vctl}
T {sample delay stage} 1300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 620 0 0 {name=MN7 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=l49 lab=tsn}
C {lab_pin.sym} 1660 620 0 0 {name=l50 lab=ts}
C {lab_pin.sym} 1700 650 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1700 620 0 0 {name=l52 lab=vss}
T {logic, L for rail} 1720 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 620 0 0 {name=MP7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 590 0 0 {name=l53 lab=vctl}
C {lab_pin.sym} 2080 620 0 0 {name=l54 lab=ts}
C {lab_pin.sym} 2120 650 0 0 {name=l55 lab=tsn}
C {lab_pin.sym} 2120 620 0 0 {name=l56 lab=vctl}
T {logic, L for rail} 2140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 620 0 0 {name=MN8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 590 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 2500 620 0 0 {name=l58 lab=t1}
C {lab_pin.sym} 2540 650 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2540 620 0 0 {name=l60 lab=vss}
T {logic, L for rail} 2560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 620 0 0 {name=MN9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 590 0 0 {name=l61 lab=fb}
C {lab_pin.sym} 2920 620 0 0 {name=l62 lab=ts}
C {lab_pin.sym} 2960 650 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2960 620 0 0 {name=l64 lab=vss}
T {logic, L for rail} 2980 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 940 0 0 {name=MP8 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l65 lab=vctl}
C {lab_pin.sym} -20 940 0 0 {name=l66 lab=t1}
C {lab_pin.sym} 20 970 0 0 {name=l67 lab=nr1}
C {lab_pin.sym} 20 940 0 0 {name=l68 lab=vctl}
T {logic, L for rail} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 940 0 0 {name=MP9 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 910 0 0 {name=l69 lab=nr1}
C {lab_pin.sym} 400 940 0 0 {name=l70 lab=ts}
C {lab_pin.sym} 440 970 0 0 {name=l71 lab=fb}
C {lab_pin.sym} 440 940 0 0 {name=l72 lab=vctl}
T {logic, L for rail} 460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 940 0 0 {name=MN10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 910 0 0 {name=l73 lab=refg}
C {lab_pin.sym} 820 940 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 860 970 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 860 940 0 0 {name=l76 lab=vss}
T {logic, L for rail} 880 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 940 0 0 {name=MP10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 0 {name=l77 lab=vctl}
C {lab_pin.sym} 1240 940 0 0 {name=l78 lab=fb}
C {lab_pin.sym} 1280 970 0 0 {name=l79 lab=refg}
C {lab_pin.sym} 1280 940 0 0 {name=l80 lab=vctl}
T {logic, L for rail} 1300 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 940 0 0 {name=MN11 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 910 0 0 {name=l81 lab=acg}
C {lab_pin.sym} 1660 940 0 0 {name=l82 lab=t1}
C {lab_pin.sym} 1700 970 0 0 {name=l83 lab=nd2}
C {lab_pin.sym} 1700 940 0 0 {name=l84 lab=vss}
T {window opens on t1} 1720 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 940 0 0 {name=MN12 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 0 {name=l85 lab=nd2}
C {lab_pin.sym} 2080 940 0 0 {name=l86 lab=tsn}
C {lab_pin.sym} 2120 970 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2120 940 0 0 {name=l88 lab=vss}
T {logic, L for rail} 2140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 940 0 0 {name=MP11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 910 0 0 {name=l89 lab=vctl}
C {lab_pin.sym} 2500 940 0 0 {name=l90 lab=t1}
C {lab_pin.sym} 2540 970 0 0 {name=l91 lab=acg}
C {lab_pin.sym} 2540 940 0 0 {name=l92 lab=vctl}
T {window opens on t1} 2560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 940 0 0 {name=MP12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 910 0 0 {name=l93 lab=vctl}
C {lab_pin.sym} 2920 940 0 0 {name=l94 lab=tsn}
C {lab_pin.sym} 2960 970 0 0 {name=l95 lab=acg}
C {lab_pin.sym} 2960 940 0 0 {name=l96 lab=vctl}
T {logic, L for rail} 2980 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1260 0 0 {name=MP13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=ac}
C {lab_pin.sym} -20 1260 0 0 {name=l98 lab=acg}
C {lab_pin.sym} 20 1290 0 0 {name=l99 lab=top}
C {lab_pin.sym} 20 1260 0 0 {name=l100 lab=vrect}
T {tracks ac within 1 ns} 40 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1260 0 0 {name=MP14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l101 lab=vrect}
C {lab_pin.sym} 400 1260 0 0 {name=l102 lab=refg}
C {lab_pin.sym} 440 1290 0 0 {name=l103 lab=top}
C {lab_pin.sym} 440 1260 0 0 {name=l104 lab=vrect}
T {small for low injection} 460 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1260 0 0 {name=MN13 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 0 {name=l105 lab=acgn}
C {lab_pin.sym} 820 1260 0 0 {name=l106 lab=acg}
C {lab_pin.sym} 860 1290 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 860 1260 0 0 {name=l108 lab=vss}
T {logic, L for rail} 880 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1260 0 0 {name=MP15 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l109 lab=vctl}
C {lab_pin.sym} 1240 1260 0 0 {name=l110 lab=acg}
C {lab_pin.sym} 1280 1290 0 0 {name=l111 lab=acgn}
C {lab_pin.sym} 1280 1260 0 0 {name=l112 lab=vctl}
T {logic, L for rail} 1300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1260 0 0 {name=MP16 l=0.5u w=0.33u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l113 lab=top}
C {lab_pin.sym} 1660 1260 0 0 {name=l114 lab=acgn}
C {lab_pin.sym} 1700 1290 0 0 {name=l115 lab=top}
C {lab_pin.sym} 1700 1260 0 0 {name=l116 lab=vrect}
T {dummy, sized to cancel injection} 1720 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1260 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 0 {name=l117 lab=top}
C {lab_pin.sym} 2100 1290 0 0 {name=l118 lab=a1}
T {200 fF, kT/C and injection} 2140 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1260 0 0 {name=MN14 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1230 0 0 {name=l119 lab=pbl}
C {lab_pin.sym} 2500 1260 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 2540 1290 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2540 1260 0 0 {name=l122 lab=vss}
T {2.5 uA, half unit} 2560 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1260 0 0 {name=MP17 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1230 0 0 {name=l123 lab=vctl}
C {lab_pin.sym} 2920 1260 0 0 {name=l124 lab=pbl}
C {lab_pin.sym} 2960 1290 0 0 {name=l125 lab=pbl}
C {lab_pin.sym} 2960 1260 0 0 {name=l126 lab=vctl}
T {pmos reference} 2980 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1580 0 0 {name=MN15 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l127 lab=o1}
C {lab_pin.sym} -20 1580 0 0 {name=l128 lab=a1}
C {lab_pin.sym} 20 1610 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 20 1580 0 0 {name=l130 lab=vss}
T {gain about 100} 40 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1580 0 0 {name=MP18 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1550 0 0 {name=l131 lab=vctl}
C {lab_pin.sym} 400 1580 0 0 {name=l132 lab=pbl}
C {lab_pin.sym} 440 1610 0 0 {name=l133 lab=o1}
C {lab_pin.sym} 440 1580 0 0 {name=l134 lab=vctl}
T {2.5 uA load} 460 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1580 0 0 {name=MN16 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1550 0 0 {name=l135 lab=a1}
C {lab_pin.sym} 820 1580 0 0 {name=l136 lab=tn}
C {lab_pin.sym} 860 1610 0 0 {name=l137 lab=o1}
C {lab_pin.sym} 860 1580 0 0 {name=l138 lab=vss}
T {opens first, on tn, minimum} 880 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1580 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1550 0 0 {name=l139 lab=o1}
C {lab_pin.sym} 1260 1610 0 0 {name=l140 lab=a2}
T {100 fF coupling} 1300 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1580 0 0 {name=MN17 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1550 0 0 {name=l141 lab=o2}
C {lab_pin.sym} 1660 1580 0 0 {name=l142 lab=a2}
C {lab_pin.sym} 1700 1610 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1700 1580 0 0 {name=l144 lab=vss}
T {gain about 100} 1720 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1580 0 0 {name=MP19 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1550 0 0 {name=l145 lab=vctl}
C {lab_pin.sym} 2080 1580 0 0 {name=l146 lab=pbl}
C {lab_pin.sym} 2120 1610 0 0 {name=l147 lab=o2}
C {lab_pin.sym} 2120 1580 0 0 {name=l148 lab=vctl}
T {2.5 uA load} 2140 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1580 0 0 {name=MN18 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1550 0 0 {name=l149 lab=a2}
C {lab_pin.sym} 2500 1580 0 0 {name=l150 lab=fb}
C {lab_pin.sym} 2540 1610 0 0 {name=l151 lab=o2}
C {lab_pin.sym} 2540 1580 0 0 {name=l152 lab=vss}
T {opens second, on fb, minimum} 2560 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1580 0 0 {name=MN19 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1550 0 0 {name=l153 lab=o3}
C {lab_pin.sym} 2920 1580 0 0 {name=l154 lab=o2}
C {lab_pin.sym} 2960 1610 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2960 1580 0 0 {name=l156 lab=vss}
T {long, low crowbar} 2980 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MP20 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l157 lab=vctl}
C {lab_pin.sym} -20 1900 0 0 {name=l158 lab=o2}
C {lab_pin.sym} 20 1930 0 0 {name=l159 lab=o3}
C {lab_pin.sym} 20 1900 0 0 {name=l160 lab=vctl}
T {long, low crowbar} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1900 0 0 {name=MN20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1870 0 0 {name=l161 lab=ac}
C {lab_pin.sym} 400 1900 0 0 {name=l162 lab=vctl}
C {lab_pin.sym} 440 1930 0 0 {name=l163 lab=acl}
C {lab_pin.sym} 440 1900 0 0 {name=l164 lab=vss}
T {clamps acl below vctl} 460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1900 0 0 {name=MN21 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1870 0 0 {name=l165 lab=ack}
C {lab_pin.sym} 820 1900 0 0 {name=l166 lab=acl}
C {lab_pin.sym} 860 1930 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 860 1900 0 0 {name=l168 lab=vss}
T {strong, low threshold} 880 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1900 0 0 {name=MP21 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1870 0 0 {name=l169 lab=vctl}
C {lab_pin.sym} 1240 1900 0 0 {name=l170 lab=acl}
C {lab_pin.sym} 1280 1930 0 0 {name=l171 lab=ack}
C {lab_pin.sym} 1280 1900 0 0 {name=l172 lab=vctl}
T {weak, low threshold} 1300 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1900 0 0 {name=MN22 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1870 0 0 {name=l173 lab=ackn}
C {lab_pin.sym} 1660 1900 0 0 {name=l174 lab=ack}
C {lab_pin.sym} 1700 1930 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1700 1900 0 0 {name=l176 lab=vss}
T {logic, L for rail} 1720 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1900 0 0 {name=MP22 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 0 {name=l177 lab=vctl}
C {lab_pin.sym} 2080 1900 0 0 {name=l178 lab=ack}
C {lab_pin.sym} 2120 1930 0 0 {name=l179 lab=ackn}
C {lab_pin.sym} 2120 1900 0 0 {name=l180 lab=vctl}
T {logic, L for rail} 2140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1900 0 0 {name=MN23 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1870 0 0 {name=l181 lab=m}
C {lab_pin.sym} 2500 1900 0 0 {name=l182 lab=ackn}
C {lab_pin.sym} 2540 1930 0 0 {name=l183 lab=o3}
C {lab_pin.sym} 2540 1900 0 0 {name=l184 lab=vss}
T {logic, L for rail} 2560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1900 0 0 {name=MP23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1870 0 0 {name=l185 lab=o3}
C {lab_pin.sym} 2920 1900 0 0 {name=l186 lab=ack}
C {lab_pin.sym} 2960 1930 0 0 {name=l187 lab=m}
C {lab_pin.sym} 2960 1900 0 0 {name=l188 lab=vctl}
T {logic, L for rail} 2980 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2220 0 0 {name=MN24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l189 lab=mb}
C {lab_pin.sym} -20 2220 0 0 {name=l190 lab=m}
C {lab_pin.sym} 20 2250 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 2220 0 0 {name=l192 lab=vss}
T {logic, L for rail} 40 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2220 0 0 {name=MP24 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2190 0 0 {name=l193 lab=vctl}
C {lab_pin.sym} 400 2220 0 0 {name=l194 lab=m}
C {lab_pin.sym} 440 2250 0 0 {name=l195 lab=mb}
C {lab_pin.sym} 440 2220 0 0 {name=l196 lab=vctl}
T {logic, L for rail} 460 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2220 0 0 {name=MN25 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2190 0 0 {name=l197 lab=m}
C {lab_pin.sym} 820 2220 0 0 {name=l198 lab=mb}
C {lab_pin.sym} 860 2250 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 860 2220 0 0 {name=l200 lab=vss}
T {weak keeper} 880 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2220 0 0 {name=MP25 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2190 0 0 {name=l201 lab=vctl}
C {lab_pin.sym} 1240 2220 0 0 {name=l202 lab=mb}
C {lab_pin.sym} 1280 2250 0 0 {name=l203 lab=m}
C {lab_pin.sym} 1280 2220 0 0 {name=l204 lab=vctl}
T {weak keeper} 1300 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2220 0 0 {name=MN26 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2190 0 0 {name=l205 lab=sl}
C {lab_pin.sym} 1660 2220 0 0 {name=l206 lab=ack}
C {lab_pin.sym} 1700 2250 0 0 {name=l207 lab=mb}
C {lab_pin.sym} 1700 2220 0 0 {name=l208 lab=vss}
T {logic, L for rail} 1720 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2220 0 0 {name=MP26 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2190 0 0 {name=l209 lab=mb}
C {lab_pin.sym} 2080 2220 0 0 {name=l210 lab=ackn}
C {lab_pin.sym} 2120 2250 0 0 {name=l211 lab=sl}
C {lab_pin.sym} 2120 2220 0 0 {name=l212 lab=vctl}
T {logic, L for rail} 2140 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2220 0 0 {name=MN27 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2190 0 0 {name=l213 lab=sb}
C {lab_pin.sym} 2500 2220 0 0 {name=l214 lab=sl}
C {lab_pin.sym} 2540 2250 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2540 2220 0 0 {name=l216 lab=vss}
T {logic, L for rail} 2560 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2220 0 0 {name=MP27 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2190 0 0 {name=l217 lab=vctl}
C {lab_pin.sym} 2920 2220 0 0 {name=l218 lab=sl}
C {lab_pin.sym} 2960 2250 0 0 {name=l219 lab=sb}
C {lab_pin.sym} 2960 2220 0 0 {name=l220 lab=vctl}
T {logic, L for rail} 2980 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2540 0 0 {name=MN28 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2510 0 0 {name=l221 lab=sl}
C {lab_pin.sym} -20 2540 0 0 {name=l222 lab=sb}
C {lab_pin.sym} 20 2570 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 20 2540 0 0 {name=l224 lab=vss}
T {weak keeper} 40 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2540 0 0 {name=MP28 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2510 0 0 {name=l225 lab=vctl}
C {lab_pin.sym} 400 2540 0 0 {name=l226 lab=sb}
C {lab_pin.sym} 440 2570 0 0 {name=l227 lab=sl}
C {lab_pin.sym} 440 2540 0 0 {name=l228 lab=vctl}
T {weak keeper} 460 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2540 0 0 {name=MN29 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2510 0 0 {name=l229 lab=early_hv}
C {lab_pin.sym} 820 2540 0 0 {name=l230 lab=sb}
C {lab_pin.sym} 860 2570 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 860 2540 0 0 {name=l232 lab=vss}
T {logic, L for rail} 880 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2540 0 0 {name=MP29 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2510 0 0 {name=l233 lab=vctl}
C {lab_pin.sym} 1240 2540 0 0 {name=l234 lab=sb}
C {lab_pin.sym} 1280 2570 0 0 {name=l235 lab=early_hv}
C {lab_pin.sym} 1280 2540 0 0 {name=l236 lab=vctl}
T {logic, L for rail} 1300 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2540 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1680 2510 0 0 {name=l237 lab=vbn}
C {lab_pin.sym} 1680 2570 0 0 {name=l238 lab=vss}
T {bias line estimate} 1720 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2540 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 2510 0 0 {name=l239 lab=top}
C {lab_pin.sym} 2100 2570 0 0 {name=l240 lab=vss}
T {wire estimate} 2140 2480 0 0 0.2 0.2 {}
T {The window opens on t1 and closes three gates later. MN16 opens on tn and MN18 on fb
before top moves, so no auto-zero switch is closed while the sample arrives. The dummy
MP16 trims the boundary hard: at fast_hot 0.30 um gave +0.33 ns and 0.35 um +0.10 ns.} 0 2860 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ac}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vrect}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vctl}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=toff}
C {opin.sym} -400 -280 0 0 {name=p7 lab=early_hv}
