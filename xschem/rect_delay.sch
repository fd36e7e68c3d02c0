v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {logic, L for rail} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l5 lab=vctl}
C {lab_pin.sym} 400 300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 330 0 0 {name=l7 lab=inb}
C {lab_pin.sym} 440 300 0 0 {name=l8 lab=vctl}
T {logic, L for rail} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 820 300 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 860 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 300 0 0 {name=l12 lab=vss}
T {5 uA mirror unit} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l13 lab=vctl}
C {lab_pin.sym} 1240 300 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1280 330 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 1280 300 0 0 {name=l16 lab=vctl}
T {pmos reference, 5 uA, long against CLM} 1300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=MP3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l17 lab=vctl}
C {lab_pin.sym} 1660 300 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1700 330 0 0 {name=l19 lab=ramp}
C {lab_pin.sym} 1700 300 0 0 {name=l20 lab=vctl}
T {ramp unit, 5 uA, long against CLM} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=MP4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l21 lab=vctl}
C {lab_pin.sym} 2080 300 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2120 330 0 0 {name=l23 lab=ramp}
C {lab_pin.sym} 2120 300 0 0 {name=l24 lab=vctl}
T {ramp unit, 5 uA, long against CLM} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 300 0 0 {name=MP5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 270 0 0 {name=l25 lab=vctl}
C {lab_pin.sym} 2500 300 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 2540 330 0 0 {name=l27 lab=ramp}
C {lab_pin.sym} 2540 300 0 0 {name=l28 lab=vctl}
T {ramp unit, 5 uA, long against CLM} 2560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 300 0 0 {name=MP6 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 270 0 0 {name=l29 lab=vctl}
C {lab_pin.sym} 2920 300 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 2960 330 0 0 {name=l31 lab=ramp}
C {lab_pin.sym} 2960 300 0 0 {name=l32 lab=vctl}
T {ramp unit, 5 uA, long against CLM} 2980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 620 0 0 {name=MP7 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 0 {name=l33 lab=vctl}
C {lab_pin.sym} -20 620 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 20 650 0 0 {name=l35 lab=ramp}
C {lab_pin.sym} 20 620 0 0 {name=l36 lab=vctl}
T {ramp unit, 5 uA, long against CLM} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 620 0 0 {name=MP8 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 590 0 0 {name=l37 lab=vctl}
C {lab_pin.sym} 400 620 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 440 650 0 0 {name=l39 lab=ramp}
C {lab_pin.sym} 440 620 0 0 {name=l40 lab=vctl}
T {ramp unit, 5 uA, long against CLM} 460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 620 0 0 {name=MP9 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 590 0 0 {name=l41 lab=vctl}
C {lab_pin.sym} 820 620 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 860 650 0 0 {name=l43 lab=ramp}
C {lab_pin.sym} 860 620 0 0 {name=l44 lab=vctl}
T {ramp unit, 5 uA, long against CLM} 880 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 620 0 0 {name=MP10 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 590 0 0 {name=l45 lab=vctl}
C {lab_pin.sym} 1240 620 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 1280 650 0 0 {name=l47 lab=ramp}
C {lab_pin.sym} 1280 620 0 0 {name=l48 lab=vctl}
T {ramp unit, 5 uA, long against CLM} 1300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 620 0 0 {name=MN3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 590 0 0 {name=l49 lab=ramp}
C {lab_pin.sym} 1660 620 0 0 {name=l50 lab=fd}
C {lab_pin.sym} 1700 650 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1700 620 0 0 {name=l52 lab=vss}
T {holds ramp until the fixed stage ends} 1720 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 620 0 0 {name=C1 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 590 0 0 {name=l53 lab=ramp}
C {lab_pin.sym} 2100 650 0 0 {name=l54 lab=b0}
T {unit, about 0.42 ns} 2140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 620 0 0 {name=MN4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 590 0 0 {name=l55 lab=b0}
C {lab_pin.sym} 2500 620 0 0 {name=l56 lab=s0}
C {lab_pin.sym} 2540 650 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2540 620 0 0 {name=l58 lab=vss}
T {one finger per unit} 2560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 620 0 0 {name=C2 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 590 0 0 {name=l59 lab=ramp}
C {lab_pin.sym} 2940 650 0 0 {name=l60 lab=b1}
T {unit, about 0.42 ns} 2980 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 940 0 0 {name=C3 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 910 0 0 {name=l61 lab=ramp}
C {lab_pin.sym} 0 970 0 0 {name=l62 lab=b1}
T {unit, about 0.42 ns} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 940 0 0 {name=MN5 l=0.6u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 910 0 0 {name=l63 lab=b1}
C {lab_pin.sym} 400 940 0 0 {name=l64 lab=s1}
C {lab_pin.sym} 440 970 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 440 940 0 0 {name=l66 lab=vss}
T {one finger per unit} 460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 940 0 0 {name=C4 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 840 910 0 0 {name=l67 lab=ramp}
C {lab_pin.sym} 840 970 0 0 {name=l68 lab=b2}
T {unit, about 0.42 ns} 880 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 940 0 0 {name=C5 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 910 0 0 {name=l69 lab=ramp}
C {lab_pin.sym} 1260 970 0 0 {name=l70 lab=b2}
T {unit, about 0.42 ns} 1300 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 940 0 0 {name=C6 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 910 0 0 {name=l71 lab=ramp}
C {lab_pin.sym} 1680 970 0 0 {name=l72 lab=b2}
T {unit, about 0.42 ns} 1720 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 940 0 0 {name=C7 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 910 0 0 {name=l73 lab=ramp}
C {lab_pin.sym} 2100 970 0 0 {name=l74 lab=b2}
T {unit, about 0.42 ns} 2140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 940 0 0 {name=MN6 l=0.6u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 910 0 0 {name=l75 lab=b2}
C {lab_pin.sym} 2500 940 0 0 {name=l76 lab=s2}
C {lab_pin.sym} 2540 970 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2540 940 0 0 {name=l78 lab=vss}
T {one finger per unit} 2560 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 940 0 0 {name=C8 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 910 0 0 {name=l79 lab=ramp}
C {lab_pin.sym} 2940 970 0 0 {name=l80 lab=b3}
T {unit, about 0.42 ns} 2980 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1260 0 0 {name=C9 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1230 0 0 {name=l81 lab=ramp}
C {lab_pin.sym} 0 1290 0 0 {name=l82 lab=b3}
T {unit, about 0.42 ns} 40 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1260 0 0 {name=C10 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l83 lab=ramp}
C {lab_pin.sym} 420 1290 0 0 {name=l84 lab=b3}
T {unit, about 0.42 ns} 460 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1260 0 0 {name=C11 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1230 0 0 {name=l85 lab=ramp}
C {lab_pin.sym} 840 1290 0 0 {name=l86 lab=b3}
T {unit, about 0.42 ns} 880 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1260 0 0 {name=C12 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1230 0 0 {name=l87 lab=ramp}
C {lab_pin.sym} 1260 1290 0 0 {name=l88 lab=b3}
T {unit, about 0.42 ns} 1300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1260 0 0 {name=C13 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1230 0 0 {name=l89 lab=ramp}
C {lab_pin.sym} 1680 1290 0 0 {name=l90 lab=b3}
T {unit, about 0.42 ns} 1720 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1260 0 0 {name=C14 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1230 0 0 {name=l91 lab=ramp}
C {lab_pin.sym} 2100 1290 0 0 {name=l92 lab=b3}
T {unit, about 0.42 ns} 2140 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1260 0 0 {name=C15 model=cap_cmim w=3.45u l=3.45u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 0 {name=l93 lab=ramp}
C {lab_pin.sym} 2520 1290 0 0 {name=l94 lab=b3}
T {unit, about 0.42 ns} 2560 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1260 0 0 {name=MN7 l=0.6u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1230 0 0 {name=l95 lab=b3}
C {lab_pin.sym} 2920 1260 0 0 {name=l96 lab=s3}
C {lab_pin.sym} 2960 1290 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2960 1260 0 0 {name=l98 lab=vss}
T {one finger per unit} 2980 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1580 0 0 {name=MN8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l99 lab=s0}
C {lab_pin.sym} -20 1580 0 0 {name=l100 lab=inb}
C {lab_pin.sym} 20 1610 0 0 {name=l101 lab=c0}
C {lab_pin.sym} 20 1580 0 0 {name=l102 lab=vss}
T {logic, L for rail} 40 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1580 0 0 {name=MP11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1550 0 0 {name=l103 lab=c0}
C {lab_pin.sym} 400 1580 0 0 {name=l104 lab=in}
C {lab_pin.sym} 440 1610 0 0 {name=l105 lab=s0}
C {lab_pin.sym} 440 1580 0 0 {name=l106 lab=vctl}
T {logic, L for rail} 460 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1580 0 0 {name=MN9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1550 0 0 {name=l107 lab=sb0}
C {lab_pin.sym} 820 1580 0 0 {name=l108 lab=s0}
C {lab_pin.sym} 860 1610 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 860 1580 0 0 {name=l110 lab=vss}
T {logic, L for rail} 880 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1580 0 0 {name=MP12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1550 0 0 {name=l111 lab=vctl}
C {lab_pin.sym} 1240 1580 0 0 {name=l112 lab=s0}
C {lab_pin.sym} 1280 1610 0 0 {name=l113 lab=sb0}
C {lab_pin.sym} 1280 1580 0 0 {name=l114 lab=vctl}
T {logic, L for rail} 1300 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1580 0 0 {name=MN10 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1550 0 0 {name=l115 lab=s0}
C {lab_pin.sym} 1660 1580 0 0 {name=l116 lab=sb0}
C {lab_pin.sym} 1700 1610 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1700 1580 0 0 {name=l118 lab=vss}
T {weak keeper} 1720 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1580 0 0 {name=MP13 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1550 0 0 {name=l119 lab=vctl}
C {lab_pin.sym} 2080 1580 0 0 {name=l120 lab=sb0}
C {lab_pin.sym} 2120 1610 0 0 {name=l121 lab=s0}
C {lab_pin.sym} 2120 1580 0 0 {name=l122 lab=vctl}
T {weak keeper} 2140 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1580 0 0 {name=MN11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1550 0 0 {name=l123 lab=s1}
C {lab_pin.sym} 2500 1580 0 0 {name=l124 lab=inb}
C {lab_pin.sym} 2540 1610 0 0 {name=l125 lab=c1}
C {lab_pin.sym} 2540 1580 0 0 {name=l126 lab=vss}
T {logic, L for rail} 2560 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1580 0 0 {name=MP14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1550 0 0 {name=l127 lab=c1}
C {lab_pin.sym} 2920 1580 0 0 {name=l128 lab=in}
C {lab_pin.sym} 2960 1610 0 0 {name=l129 lab=s1}
C {lab_pin.sym} 2960 1580 0 0 {name=l130 lab=vctl}
T {logic, L for rail} 2980 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=MN12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l131 lab=sb1}
C {lab_pin.sym} -20 1900 0 0 {name=l132 lab=s1}
C {lab_pin.sym} 20 1930 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l134 lab=vss}
T {logic, L for rail} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1900 0 0 {name=MP15 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1870 0 0 {name=l135 lab=vctl}
C {lab_pin.sym} 400 1900 0 0 {name=l136 lab=s1}
C {lab_pin.sym} 440 1930 0 0 {name=l137 lab=sb1}
C {lab_pin.sym} 440 1900 0 0 {name=l138 lab=vctl}
T {logic, L for rail} 460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1900 0 0 {name=MN13 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1870 0 0 {name=l139 lab=s1}
C {lab_pin.sym} 820 1900 0 0 {name=l140 lab=sb1}
C {lab_pin.sym} 860 1930 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 860 1900 0 0 {name=l142 lab=vss}
T {weak keeper} 880 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1900 0 0 {name=MP16 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1870 0 0 {name=l143 lab=vctl}
C {lab_pin.sym} 1240 1900 0 0 {name=l144 lab=sb1}
C {lab_pin.sym} 1280 1930 0 0 {name=l145 lab=s1}
C {lab_pin.sym} 1280 1900 0 0 {name=l146 lab=vctl}
T {weak keeper} 1300 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1900 0 0 {name=MN14 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1870 0 0 {name=l147 lab=s2}
C {lab_pin.sym} 1660 1900 0 0 {name=l148 lab=inb}
C {lab_pin.sym} 1700 1930 0 0 {name=l149 lab=c2}
C {lab_pin.sym} 1700 1900 0 0 {name=l150 lab=vss}
T {logic, L for rail} 1720 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1900 0 0 {name=MP17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 0 {name=l151 lab=c2}
C {lab_pin.sym} 2080 1900 0 0 {name=l152 lab=in}
C {lab_pin.sym} 2120 1930 0 0 {name=l153 lab=s2}
C {lab_pin.sym} 2120 1900 0 0 {name=l154 lab=vctl}
T {logic, L for rail} 2140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1900 0 0 {name=MN15 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1870 0 0 {name=l155 lab=sb2}
C {lab_pin.sym} 2500 1900 0 0 {name=l156 lab=s2}
C {lab_pin.sym} 2540 1930 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2540 1900 0 0 {name=l158 lab=vss}
T {logic, L for rail} 2560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1900 0 0 {name=MP18 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1870 0 0 {name=l159 lab=vctl}
C {lab_pin.sym} 2920 1900 0 0 {name=l160 lab=s2}
C {lab_pin.sym} 2960 1930 0 0 {name=l161 lab=sb2}
C {lab_pin.sym} 2960 1900 0 0 {name=l162 lab=vctl}
T {logic, L for rail} 2980 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2220 0 0 {name=MN16 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l163 lab=s2}
C {lab_pin.sym} -20 2220 0 0 {name=l164 lab=sb2}
C {lab_pin.sym} 20 2250 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 20 2220 0 0 {name=l166 lab=vss}
T {weak keeper} 40 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2220 0 0 {name=MP19 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2190 0 0 {name=l167 lab=vctl}
C {lab_pin.sym} 400 2220 0 0 {name=l168 lab=sb2}
C {lab_pin.sym} 440 2250 0 0 {name=l169 lab=s2}
C {lab_pin.sym} 440 2220 0 0 {name=l170 lab=vctl}
T {weak keeper} 460 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2220 0 0 {name=MN17 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2190 0 0 {name=l171 lab=s3}
C {lab_pin.sym} 820 2220 0 0 {name=l172 lab=inb}
C {lab_pin.sym} 860 2250 0 0 {name=l173 lab=c3}
C {lab_pin.sym} 860 2220 0 0 {name=l174 lab=vss}
T {logic, L for rail} 880 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2220 0 0 {name=MP20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2190 0 0 {name=l175 lab=c3}
C {lab_pin.sym} 1240 2220 0 0 {name=l176 lab=in}
C {lab_pin.sym} 1280 2250 0 0 {name=l177 lab=s3}
C {lab_pin.sym} 1280 2220 0 0 {name=l178 lab=vctl}
T {logic, L for rail} 1300 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2220 0 0 {name=MN18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2190 0 0 {name=l179 lab=sb3}
C {lab_pin.sym} 1660 2220 0 0 {name=l180 lab=s3}
C {lab_pin.sym} 1700 2250 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1700 2220 0 0 {name=l182 lab=vss}
T {logic, L for rail} 1720 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2220 0 0 {name=MP21 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2190 0 0 {name=l183 lab=vctl}
C {lab_pin.sym} 2080 2220 0 0 {name=l184 lab=s3}
C {lab_pin.sym} 2120 2250 0 0 {name=l185 lab=sb3}
C {lab_pin.sym} 2120 2220 0 0 {name=l186 lab=vctl}
T {logic, L for rail} 2140 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2220 0 0 {name=MN19 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2190 0 0 {name=l187 lab=s3}
C {lab_pin.sym} 2500 2220 0 0 {name=l188 lab=sb3}
C {lab_pin.sym} 2540 2250 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 2540 2220 0 0 {name=l190 lab=vss}
T {weak keeper} 2560 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2220 0 0 {name=MP22 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2190 0 0 {name=l191 lab=vctl}
C {lab_pin.sym} 2920 2220 0 0 {name=l192 lab=sb3}
C {lab_pin.sym} 2960 2250 0 0 {name=l193 lab=s3}
C {lab_pin.sym} 2960 2220 0 0 {name=l194 lab=vctl}
T {weak keeper} 2980 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2540 0 0 {name=MN20 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2510 0 0 {name=l195 lab=dn}
C {lab_pin.sym} -20 2540 0 0 {name=l196 lab=ramp}
C {lab_pin.sym} 20 2570 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 20 2540 0 0 {name=l198 lab=vss}
T {ladder trip detector} 40 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2540 0 0 {name=MP23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2510 0 0 {name=l199 lab=vctl}
C {lab_pin.sym} 400 2540 0 0 {name=l200 lab=ramp}
C {lab_pin.sym} 440 2570 0 0 {name=l201 lab=dn}
C {lab_pin.sym} 440 2540 0 0 {name=l202 lab=vctl}
T {ratioed with MN20, ladder trip} 460 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2540 0 0 {name=MN21 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2510 0 0 {name=l203 lab=out}
C {lab_pin.sym} 820 2540 0 0 {name=l204 lab=dn}
C {lab_pin.sym} 860 2570 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 860 2540 0 0 {name=l206 lab=vss}
T {logic, L for rail} 880 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2540 0 0 {name=MP24 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2510 0 0 {name=l207 lab=vctl}
C {lab_pin.sym} 1240 2540 0 0 {name=l208 lab=dn}
C {lab_pin.sym} 1280 2570 0 0 {name=l209 lab=out}
C {lab_pin.sym} 1280 2540 0 0 {name=l210 lab=vctl}
T {logic, L for rail} 1300 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2540 0 0 {name=MP25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2510 0 0 {name=l213 lab=vctl}
C {lab_pin.sym} 2080 2540 0 0 {name=l214 lab=dn}
C {lab_pin.sym} 2120 2570 0 0 {name=l215 lab=ramp}
C {lab_pin.sym} 2120 2540 0 0 {name=l216 lab=vctl}
T {snaps ramp past the trip} 2140 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2540 0 0 {name=MN22 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2510 0 0 {name=l217 lab=rampf}
C {lab_pin.sym} 2500 2540 0 0 {name=l218 lab=inb}
C {lab_pin.sym} 2540 2570 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 2540 2540 0 0 {name=l220 lab=vss}
T {fast reset of rampf} 2560 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2540 0 0 {name=MP26 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2510 0 0 {name=l221 lab=vctl}
C {lab_pin.sym} 2920 2540 0 0 {name=l222 lab=pbf}
C {lab_pin.sym} 2960 2570 0 0 {name=l223 lab=rampf}
C {lab_pin.sym} 2960 2540 0 0 {name=l224 lab=vctl}
T {fixed ramp unit, 5 uA} 2980 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=MP27 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l225 lab=vctl}
C {lab_pin.sym} -20 2860 0 0 {name=l226 lab=pbf}
C {lab_pin.sym} 20 2890 0 0 {name=l227 lab=rampf}
C {lab_pin.sym} 20 2860 0 0 {name=l228 lab=vctl}
T {fixed ramp unit, 5 uA} 40 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2860 0 0 {name=MP28 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2830 0 0 {name=l231 lab=vctl}
C {lab_pin.sym} 820 2860 0 0 {name=l232 lab=rampf}
C {lab_pin.sym} 860 2890 0 0 {name=l233 lab=fd}
C {lab_pin.sym} 860 2860 0 0 {name=l234 lab=vctl}
T {strong, trip follows vctl-Vtp} 880 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2860 0 0 {name=MN23 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 0 {name=l235 lab=fd}
C {lab_pin.sym} 1240 2860 0 0 {name=l236 lab=rampf}
C {lab_pin.sym} 1280 2890 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1280 2860 0 0 {name=l238 lab=vss}
T {weak} 1300 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2860 0 0 {name=MP29 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 0 {name=l239 lab=vctl}
C {lab_pin.sym} 1660 2860 0 0 {name=l240 lab=fd}
C {lab_pin.sym} 1700 2890 0 0 {name=l241 lab=rampf}
C {lab_pin.sym} 1700 2860 0 0 {name=l242 lab=vctl}
T {snaps rampf past the trip} 1720 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2860 0 0 {name=MN24 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 0 {name=l243 lab=pbf}
C {lab_pin.sym} 2080 2860 0 0 {name=l244 lab=vbn}
C {lab_pin.sym} 2120 2890 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 2120 2860 0 0 {name=l246 lab=vss}
T {own 5 uA for the fixed stage} 2140 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 2860 0 0 {name=MP30 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2830 0 0 {name=l247 lab=vctl}
C {lab_pin.sym} 2500 2860 0 0 {name=l248 lab=pbf}
C {lab_pin.sym} 2540 2890 0 0 {name=l249 lab=pbf}
C {lab_pin.sym} 2540 2860 0 0 {name=l250 lab=vctl}
T {own reference, keeps rampf kicks off pb} 2560 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 2860 0 0 {name=MP31 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 2830 0 0 {name=l251 lab=vctl}
C {lab_pin.sym} 2920 2860 0 0 {name=l252 lab=pbf}
C {lab_pin.sym} 2960 2890 0 0 {name=l253 lab=rampf}
C {lab_pin.sym} 2960 2860 0 0 {name=l254 lab=vctl}
T {fixed ramp unit, 5 uA} 2980 2800 0 0 0.2 0.2 {}
T {The fixed stage on rampf trips near vctl-Vtp, so its delay grows with the rail and the
process speed, as the comparator's need for added delay does. Its own mirror keeps the
snap of rampf off pb, which slowed the ladder by about 5%.} 0 3120 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vctl}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=c0}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=c1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=c2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=c3}
