v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=vrect}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=cg}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=cg}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vrect}
T {reference side, 5 uA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MP2 l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l5 lab=ac}
C {lab_pin.sym} 400 300 0 0 {name=l6 lab=cg}
C {lab_pin.sym} 440 330 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 440 300 0 0 {name=l8 lab=ac}
T {sets on-state offset} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=MP3 l=0.5u w=6.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l9 lab=ac}
C {lab_pin.sym} 820 300 0 0 {name=l10 lab=cg}
C {lab_pin.sym} 860 330 0 0 {name=l11 lab=x1b}
C {lab_pin.sym} 860 300 0 0 {name=l12 lab=ac}
T {rest of pair, body at ac} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 300 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l13 lab=x1b}
C {lab_pin.sym} 1240 300 0 0 {name=l14 lab=on_n}
C {lab_pin.sym} 1280 330 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 1280 300 0 0 {name=l16 lab=vss}
T {steers into comparison} 1300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=MN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l17 lab=x1b}
C {lab_pin.sym} 1660 300 0 0 {name=l18 lab=on}
C {lab_pin.sym} 1700 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1700 300 0 0 {name=l20 lab=vss}
T {steers away while on} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MN3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l21 lab=cg}
C {lab_pin.sym} 2080 300 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 2120 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l24 lab=vss}
T {5 uA mirror unit} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 300 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l25 lab=cg}
C {lab_pin.sym} 2520 330 0 0 {name=l26 lab=vrect}
T {holds cg against ac edges} 2560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 300 0 0 {name=MN4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 270 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 2920 300 0 0 {name=l28 lab=x1}
C {lab_pin.sym} 2960 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2960 300 0 0 {name=l30 lab=vss}
T {diode keeps x1 low} 2980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=MN5 l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l31 lab=y}
C {lab_pin.sym} -20 620 0 0 {name=l32 lab=x1}
C {lab_pin.sym} 20 650 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 620 0 0 {name=l34 lab=vss}
T {2:1 copy of input current} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 620 0 0 {name=MN6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 590 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 400 620 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 440 650 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 440 620 0 0 {name=l38 lab=vss}
T {5 uA mirror unit} 460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 620 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 590 0 0 {name=l39 lab=vctl}
C {lab_pin.sym} 820 620 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 860 650 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 860 620 0 0 {name=l42 lab=vctl}
T {pmos reference, 5 uA} 880 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 620 0 0 {name=MP5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 590 0 0 {name=l43 lab=vctl}
C {lab_pin.sym} 1240 620 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 1280 650 0 0 {name=l45 lab=y}
C {lab_pin.sym} 1280 620 0 0 {name=l46 lab=vctl}
T {threshold unit, 5 uA} 1300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 620 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=l47 lab=vctl}
C {lab_pin.sym} 1660 620 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 1700 650 0 0 {name=l49 lab=y}
C {lab_pin.sym} 1700 620 0 0 {name=l50 lab=vctl}
T {threshold unit, 5 uA} 1720 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 620 0 0 {name=MP7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 590 0 0 {name=l51 lab=vctl}
C {lab_pin.sym} 2080 620 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 2120 650 0 0 {name=l53 lab=y}
C {lab_pin.sym} 2120 620 0 0 {name=l54 lab=vctl}
T {threshold unit, 5 uA} 2140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 620 0 0 {name=MN7 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 590 0 0 {name=l55 lab=ac}
C {lab_pin.sym} 2500 620 0 0 {name=l56 lab=vctl}
C {lab_pin.sym} 2540 650 0 0 {name=l57 lab=acl}
C {lab_pin.sym} 2540 620 0 0 {name=l58 lab=vss}
T {clamps acl below vctl} 2560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 620 0 0 {name=MN8 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 590 0 0 {name=l59 lab=al}
C {lab_pin.sym} 2920 620 0 0 {name=l60 lab=acl}
C {lab_pin.sym} 2960 650 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2960 620 0 0 {name=l62 lab=vss}
T {strong against MP8} 2980 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 940 0 0 {name=MP8 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l63 lab=vctl}
C {lab_pin.sym} -20 940 0 0 {name=l64 lab=acl}
C {lab_pin.sym} 20 970 0 0 {name=l65 lab=al}
C {lab_pin.sym} 20 940 0 0 {name=l66 lab=vctl}
T {inverter on acl, weak against MN8: al rises once acl is below about 0.7 V} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 940 0 0 {name=MN9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 910 0 0 {name=l67 lab=arm_n}
C {lab_pin.sym} 400 940 0 0 {name=l68 lab=arm}
C {lab_pin.sym} 440 970 0 0 {name=l69 lab=ao1}
C {lab_pin.sym} 440 940 0 0 {name=l70 lab=vss}
T {logic, L for rail} 460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 940 0 0 {name=MN10 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 910 0 0 {name=l71 lab=ao1}
C {lab_pin.sym} 820 940 0 0 {name=l72 lab=toff_in}
C {lab_pin.sym} 860 970 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 860 940 0 0 {name=l74 lab=vss}
T {logic, L for rail} 880 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 940 0 0 {name=MN11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 0 {name=l75 lab=arm_n}
C {lab_pin.sym} 1240 940 0 0 {name=l76 lab=al}
C {lab_pin.sym} 1280 970 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1280 940 0 0 {name=l78 lab=vss}
T {logic, L for rail} 1300 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 940 0 0 {name=MP9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 910 0 0 {name=l79 lab=vctl}
C {lab_pin.sym} 1660 940 0 0 {name=l80 lab=al}
C {lab_pin.sym} 1700 970 0 0 {name=l81 lab=ap2}
C {lab_pin.sym} 1700 940 0 0 {name=l82 lab=vctl}
T {logic, L for rail} 1720 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 940 0 0 {name=MP10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 0 {name=l83 lab=ap2}
C {lab_pin.sym} 2080 940 0 0 {name=l84 lab=arm}
C {lab_pin.sym} 2120 970 0 0 {name=l85 lab=arm_n}
C {lab_pin.sym} 2120 940 0 0 {name=l86 lab=vctl}
T {logic, L for rail} 2140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 940 0 0 {name=MP11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 910 0 0 {name=l87 lab=ap2}
C {lab_pin.sym} 2500 940 0 0 {name=l88 lab=toff_in}
C {lab_pin.sym} 2540 970 0 0 {name=l89 lab=arm_n}
C {lab_pin.sym} 2540 940 0 0 {name=l90 lab=vctl}
T {logic, L for rail} 2560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 940 0 0 {name=MN12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 910 0 0 {name=l91 lab=arm}
C {lab_pin.sym} 2920 940 0 0 {name=l92 lab=arm_n}
C {lab_pin.sym} 2960 970 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2960 940 0 0 {name=l94 lab=vss}
T {logic, L for rail} 2980 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1260 0 0 {name=MP12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=vctl}
C {lab_pin.sym} -20 1260 0 0 {name=l96 lab=arm_n}
C {lab_pin.sym} 20 1290 0 0 {name=l97 lab=arm}
C {lab_pin.sym} 20 1260 0 0 {name=l98 lab=vctl}
T {logic, L for rail} 40 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1260 0 0 {name=MN13 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l99 lab=on}
C {lab_pin.sym} 400 1260 0 0 {name=l100 lab=arm_n}
C {lab_pin.sym} 440 1290 0 0 {name=l101 lab=ao3}
C {lab_pin.sym} 440 1260 0 0 {name=l102 lab=vss}
T {logic, L for rail} 460 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1260 0 0 {name=MN14 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1230 0 0 {name=l103 lab=ao3}
C {lab_pin.sym} 820 1260 0 0 {name=l104 lab=on_n}
C {lab_pin.sym} 860 1290 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 860 1260 0 0 {name=l106 lab=vss}
T {logic, L for rail} 880 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1260 0 0 {name=MN15 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l107 lab=on}
C {lab_pin.sym} 1240 1260 0 0 {name=l108 lab=y}
C {lab_pin.sym} 1280 1290 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1280 1260 0 0 {name=l110 lab=vss}
T {logic, L for rail} 1300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1260 0 0 {name=MP13 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l111 lab=vctl}
C {lab_pin.sym} 1660 1260 0 0 {name=l112 lab=y}
C {lab_pin.sym} 1700 1290 0 0 {name=l113 lab=ap4}
C {lab_pin.sym} 1700 1260 0 0 {name=l114 lab=vctl}
T {logic, L for rail} 1720 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1260 0 0 {name=MP14 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l115 lab=ap4}
C {lab_pin.sym} 2080 1260 0 0 {name=l116 lab=arm_n}
C {lab_pin.sym} 2120 1290 0 0 {name=l117 lab=on}
C {lab_pin.sym} 2120 1260 0 0 {name=l118 lab=vctl}
T {logic, L for rail} 2140 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1260 0 0 {name=MP15 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1230 0 0 {name=l119 lab=ap4}
C {lab_pin.sym} 2500 1260 0 0 {name=l120 lab=on_n}
C {lab_pin.sym} 2540 1290 0 0 {name=l121 lab=on}
C {lab_pin.sym} 2540 1260 0 0 {name=l122 lab=vctl}
T {logic, L for rail} 2560 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1260 0 0 {name=MN16 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1230 0 0 {name=l123 lab=on_n}
C {lab_pin.sym} 2920 1260 0 0 {name=l124 lab=on}
C {lab_pin.sym} 2960 1290 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2960 1260 0 0 {name=l126 lab=vss}
T {logic, L for rail} 2980 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1580 0 0 {name=MP16 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l127 lab=vctl}
C {lab_pin.sym} -20 1580 0 0 {name=l128 lab=on}
C {lab_pin.sym} 20 1610 0 0 {name=l129 lab=on_n}
C {lab_pin.sym} 20 1580 0 0 {name=l130 lab=vctl}
T {logic, L for rail} 40 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1580 0 0 {name=MN17 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1550 0 0 {name=l131 lab=toff_out}
C {lab_pin.sym} 400 1580 0 0 {name=l132 lab=on}
C {lab_pin.sym} 440 1610 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 440 1580 0 0 {name=l134 lab=vss}
T {logic, L for rail} 460 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1580 0 0 {name=MP17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1550 0 0 {name=l135 lab=vctl}
C {lab_pin.sym} 820 1580 0 0 {name=l136 lab=on}
C {lab_pin.sym} 860 1610 0 0 {name=l137 lab=toff_out}
C {lab_pin.sym} 860 1580 0 0 {name=l138 lab=vctl}
T {logic, L for rail} 880 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1580 0 0 {name=MN18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1550 0 0 {name=l139 lab=ton}
C {lab_pin.sym} 1240 1580 0 0 {name=l140 lab=toff_in}
C {lab_pin.sym} 1280 1610 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1280 1580 0 0 {name=l142 lab=vss}
T {logic, L for rail} 1300 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1580 0 0 {name=MP18 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1550 0 0 {name=l143 lab=vctl}
C {lab_pin.sym} 1660 1580 0 0 {name=l144 lab=toff_in}
C {lab_pin.sym} 1700 1610 0 0 {name=l145 lab=ton}
C {lab_pin.sym} 1700 1580 0 0 {name=l146 lab=vctl}
T {logic, L for rail} 1720 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1580 0 0 {name=MN19 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1550 0 0 {name=l147 lab=gd}
C {lab_pin.sym} 2080 1580 0 0 {name=l148 lab=on}
C {lab_pin.sym} 2120 1610 0 0 {name=l149 lab=oa5}
C {lab_pin.sym} 2120 1580 0 0 {name=l150 lab=vss}
T {logic, L for rail} 2140 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1580 0 0 {name=MN20 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1550 0 0 {name=l151 lab=gd}
C {lab_pin.sym} 2500 1580 0 0 {name=l152 lab=ton}
C {lab_pin.sym} 2540 1610 0 0 {name=l153 lab=oa5}
C {lab_pin.sym} 2540 1580 0 0 {name=l154 lab=vss}
T {logic, L for rail} 2560 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1580 0 0 {name=MN21 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1550 0 0 {name=l155 lab=oa5}
C {lab_pin.sym} 2920 1580 0 0 {name=l156 lab=en_hv}
C {lab_pin.sym} 2960 1610 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2960 1580 0 0 {name=l158 lab=vss}
T {logic, L for rail} 2980 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MP19 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l159 lab=vctl}
C {lab_pin.sym} -20 1900 0 0 {name=l160 lab=on}
C {lab_pin.sym} 20 1930 0 0 {name=l161 lab=op6}
C {lab_pin.sym} 20 1900 0 0 {name=l162 lab=vctl}
T {logic, L for rail} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1900 0 0 {name=MP20 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1870 0 0 {name=l163 lab=op6}
C {lab_pin.sym} 400 1900 0 0 {name=l164 lab=ton}
C {lab_pin.sym} 440 1930 0 0 {name=l165 lab=gd}
C {lab_pin.sym} 440 1900 0 0 {name=l166 lab=vctl}
T {logic, L for rail} 460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1900 0 0 {name=MP21 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1870 0 0 {name=l167 lab=vctl}
C {lab_pin.sym} 820 1900 0 0 {name=l168 lab=en_hv}
C {lab_pin.sym} 860 1930 0 0 {name=l169 lab=gd}
C {lab_pin.sym} 860 1900 0 0 {name=l170 lab=vctl}
T {logic, L for rail} 880 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1900 0 0 {name=MN22 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1870 0 0 {name=l171 lab=g1}
C {lab_pin.sym} 1240 1900 0 0 {name=l172 lab=gd}
C {lab_pin.sym} 1280 1930 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1280 1900 0 0 {name=l174 lab=vss}
T {taper x6} 1300 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1900 0 0 {name=MP22 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1870 0 0 {name=l175 lab=vctl}
C {lab_pin.sym} 1660 1900 0 0 {name=l176 lab=gd}
C {lab_pin.sym} 1700 1930 0 0 {name=l177 lab=g1}
C {lab_pin.sym} 1700 1900 0 0 {name=l178 lab=vctl}
T {taper x6} 1720 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1900 0 0 {name=MN23 l=0.6u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 0 {name=l179 lab=gp}
C {lab_pin.sym} 2080 1900 0 0 {name=l180 lab=g1}
C {lab_pin.sym} 2120 1930 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 2120 1900 0 0 {name=l182 lab=vss}
T {drives 1.2 pF switch gate} 2140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1900 0 0 {name=MP23 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1870 0 0 {name=l183 lab=vctl}
C {lab_pin.sym} 2500 1900 0 0 {name=l184 lab=g1_pmos}
C {lab_pin.sym} 2540 1930 0 0 {name=l185 lab=gp}
C {lab_pin.sym} 2540 1900 0 0 {name=l186 lab=vctl}
T {drives 1.2 pF switch gate} 2560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 1900 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2940 1870 0 0 {name=l187 lab=vbn}
C {lab_pin.sym} 2940 1930 0 0 {name=l188 lab=vss}
T {bias line estimate} 2980 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2220 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 2190 0 0 {name=l189 lab=toff_out}
C {lab_pin.sym} 0 2250 0 0 {name=l190 lab=vss}
T {wire estimate} 40 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2220 0 0 {name=MP25 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2190 0 0 {name=l199 lab=vctl}
C {lab_pin.sym} 1240 2220 0 0 {name=l200 lab=al}
C {lab_pin.sym} 1280 2250 0 0 {name=l201 lab=acl}
C {lab_pin.sym} 1280 2220 0 0 {name=l202 lab=vctl}
T {restores acl to vctl while al is low, so MP8 is off; weak, MN7 overrides} 1300 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2540 0 0 {name=MN25 l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2510 0 0 {name=l203 lab=g1_pmos}
C {lab_pin.sym} 400 2540 0 0 {name=l204 lab=gd}
C {lab_pin.sym} 440 2570 0 0 {name=l205 lab=nand_mid}
C {lab_pin.sym} 440 2540 0 0 {name=l206 lab=vss}
T {NAND stack 2x, off when en_hv low} 460 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2540 0 0 {name=MN26 l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2510 0 0 {name=l207 lab=nand_mid}
C {lab_pin.sym} 820 2540 0 0 {name=l208 lab=en_hv}
C {lab_pin.sym} 860 2570 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 860 2540 0 0 {name=l210 lab=vss}
T {NAND stack 2x} 880 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2540 0 0 {name=MP26 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2510 0 0 {name=l211 lab=vctl}
C {lab_pin.sym} 1240 2540 0 0 {name=l212 lab=gd}
C {lab_pin.sym} 1280 2570 0 0 {name=l213 lab=g1_pmos}
C {lab_pin.sym} 1280 2540 0 0 {name=l214 lab=vctl}
T {as MP22} 1300 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2540 0 0 {name=MP27 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2510 0 0 {name=l215 lab=vctl}
C {lab_pin.sym} 1660 2540 0 0 {name=l216 lab=en_hv}
C {lab_pin.sym} 1700 2570 0 0 {name=l217 lab=g1_pmos}
C {lab_pin.sym} 1700 2540 0 0 {name=l218 lab=vctl}
T {holds MP23 off} 1720 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2540 0 0 {name=MN27 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2510 0 0 {name=l219 lab=en_n}
C {lab_pin.sym} 2080 2540 0 0 {name=l220 lab=en_hv}
C {lab_pin.sym} 2120 2570 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 2120 2540 0 0 {name=l222 lab=vss}
T {logic, L for rail} 2140 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2540 0 0 {name=MP28 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2510 0 0 {name=l223 lab=vctl}
C {lab_pin.sym} 2500 2540 0 0 {name=l224 lab=en_hv}
C {lab_pin.sym} 2540 2570 0 0 {name=l225 lab=en_n}
C {lab_pin.sym} 2540 2540 0 0 {name=l226 lab=vctl}
T {logic, L for rail} 2560 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=MP29 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l227 lab=vctl}
C {lab_pin.sym} -20 2860 0 0 {name=l228 lab=en_hv}
C {lab_pin.sym} 20 2890 0 0 {name=l229 lab=hold_src}
C {lab_pin.sym} 20 2860 0 0 {name=l230 lab=vctl}
T {replica on while en_hv low} 40 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2860 0 0 {name=MP30 l=0.5u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2830 0 0 {name=l231 lab=hold_src}
C {lab_pin.sym} 400 2860 0 0 {name=l232 lab=gp}
C {lab_pin.sym} 440 2890 0 0 {name=l233 lab=gp}
C {lab_pin.sym} 440 2860 0 0 {name=l234 lab=vctl}
T {switch/10, about 5 uA back} 460 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2860 0 0 {name=MN28 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2830 0 0 {name=l235 lab=gp}
C {lab_pin.sym} 820 2860 0 0 {name=l236 lab=en_n}
C {lab_pin.sym} 860 2890 0 0 {name=l237 lab=hold_sink}
C {lab_pin.sym} 860 2860 0 0 {name=l238 lab=vss}
T {sink on while en_hv low} 880 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2860 0 0 {name=MN29 l=50u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 0 {name=l239 lab=hold_sink}
C {lab_pin.sym} 1240 2860 0 0 {name=l240 lab=vctl}
C {lab_pin.sym} 1280 2890 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1280 2860 0 0 {name=l242 lab=vss}
T {about 0.5 uA} 1300 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2860 0 0 {name=MN30 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 0 {name=l243 lab=hold_cap}
C {lab_pin.sym} 2080 2860 0 0 {name=l244 lab=en_n}
C {lab_pin.sym} 2120 2890 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 2120 2860 0 0 {name=l246 lab=vss}
T {cap in while en_hv low} 2140 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2860 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2830 0 0 {name=l247 lab=gp}
C {lab_pin.sym} 1680 2890 0 0 {name=l248 lab=hold_cap}
T {stiffens gp against ac kicks} 1720 2800 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ac}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vrect}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vctl}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=en_hv}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=toff_in}
C {opin.sym} -400 -260 0 0 {name=p8 lab=toff_out}
C {opin.sym} -400 -240 0 0 {name=p9 lab=gp}
