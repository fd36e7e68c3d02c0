v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M0 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vrect}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=drive}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vbg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vrect}
T {about 25 uA, low VSG} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 0 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vbg}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
T {wire load estimate} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l7 lab=drive}
C {lab_pin.sym} 640 30 0 1 {name=l8 lab=vss}
T {wire load estimate} 680 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RA1 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=vbg}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=ra1}
T {R0 unit} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RA2 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 lab=ra1}
C {lab_pin.sym} 1280 30 0 1 {name=l12 lab=ra2}
T {R0 unit} 1320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RA3 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=ra2}
C {lab_pin.sym} 1600 30 0 1 {name=l14 lab=ra3}
T {R0 unit} 1640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=RA4 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l15 lab=ra3}
C {lab_pin.sym} 1920 30 0 1 {name=l16 lab=ra4}
T {R0 unit} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=RA5 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l17 lab=ra4}
C {lab_pin.sym} 2240 30 0 1 {name=l18 lab=ra5}
T {R0 unit} 2280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 0 0 0 {name=RA6 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l19 lab=ra5}
C {lab_pin.sym} 2560 30 0 1 {name=l20 lab=ra6}
T {R0 unit} 2600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=RA7 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 -30 0 0 {name=l21 lab=ra6}
C {lab_pin.sym} 2880 30 0 1 {name=l22 lab=ra7}
T {R0 unit} 2920 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RA8 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l23 lab=ra7}
C {lab_pin.sym} 3200 30 0 1 {name=l24 lab=ra8}
T {R0 unit} 3240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 0 0 0 {name=RA9 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -30 0 0 {name=l25 lab=ra8}
C {lab_pin.sym} 3520 30 0 1 {name=l26 lab=ra9}
T {R0 unit} 3560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RA10 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l27 lab=ra9}
C {lab_pin.sym} 0 350 0 1 {name=l28 lab=ra10}
T {R0 unit} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 320 0 0 {name=RA11 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 290 0 0 {name=l29 lab=ra10}
C {lab_pin.sym} 320 350 0 1 {name=l30 lab=ra11}
T {R0 unit} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 320 0 0 {name=RA12 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 290 0 0 {name=l31 lab=ra11}
C {lab_pin.sym} 640 350 0 1 {name=l32 lab=ra12}
T {R0 unit} 680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 320 0 0 {name=RA13 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 290 0 0 {name=l33 lab=ra12}
C {lab_pin.sym} 960 350 0 1 {name=l34 lab=ra13}
T {R0 unit} 1000 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 320 0 0 {name=RA14 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 290 0 0 {name=l35 lab=ra13}
C {lab_pin.sym} 1280 350 0 1 {name=l36 lab=ra14}
T {R0 unit} 1320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=RA15 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 290 0 0 {name=l37 lab=ra14}
C {lab_pin.sym} 1600 350 0 1 {name=l38 lab=inn}
T {R0 unit} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 320 0 0 {name=RB1 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 290 0 0 {name=l39 lab=vbg}
C {lab_pin.sym} 1920 350 0 1 {name=l40 lab=rb1}
T {R2 unit} 1960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 320 0 0 {name=RB2 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 290 0 0 {name=l41 lab=rb1}
C {lab_pin.sym} 2240 350 0 1 {name=l42 lab=rb2}
T {R2 unit} 2280 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 320 0 0 {name=RB3 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 290 0 0 {name=l43 lab=rb2}
C {lab_pin.sym} 2560 350 0 1 {name=l44 lab=rb3}
T {R2 unit} 2600 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 320 0 0 {name=RB4 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 290 0 0 {name=l45 lab=rb3}
C {lab_pin.sym} 2880 350 0 1 {name=l46 lab=rb4}
T {R2 unit} 2920 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 320 0 0 {name=RB5 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 290 0 0 {name=l47 lab=rb4}
C {lab_pin.sym} 3200 350 0 1 {name=l48 lab=rb5}
T {R2 unit} 3240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 320 0 0 {name=RB6 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 290 0 0 {name=l49 lab=rb5}
C {lab_pin.sym} 3520 350 0 1 {name=l50 lab=rb6}
T {R2 unit} 3560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RB7 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l51 lab=rb6}
C {lab_pin.sym} 0 670 0 1 {name=l52 lab=rb7}
T {R2 unit} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 640 0 0 {name=RB8 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 610 0 0 {name=l53 lab=rb7}
C {lab_pin.sym} 320 670 0 1 {name=l54 lab=rb8}
T {R2 unit} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 640 0 0 {name=RB9 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 610 0 0 {name=l55 lab=rb8}
C {lab_pin.sym} 640 670 0 1 {name=l56 lab=rb9}
T {R2 unit} 680 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 640 0 0 {name=RB10 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 610 0 0 {name=l57 lab=rb9}
C {lab_pin.sym} 960 670 0 1 {name=l58 lab=rb10}
T {R2 unit} 1000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 640 0 0 {name=RB11 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 610 0 0 {name=l59 lab=rb10}
C {lab_pin.sym} 1280 670 0 1 {name=l60 lab=rb11}
T {R2 unit} 1320 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 640 0 0 {name=RB12 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 610 0 0 {name=l61 lab=rb11}
C {lab_pin.sym} 1600 670 0 1 {name=l62 lab=rb12}
T {R2 unit} 1640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 640 0 0 {name=RB13 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 610 0 0 {name=l63 lab=rb12}
C {lab_pin.sym} 1920 670 0 1 {name=l64 lab=rb13}
T {R2 unit} 1960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 640 0 0 {name=RB14 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 610 0 0 {name=l65 lab=rb13}
C {lab_pin.sym} 2240 670 0 1 {name=l66 lab=rb14}
T {R2 unit} 2280 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 640 0 0 {name=RB15 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 610 0 0 {name=l67 lab=rb14}
C {lab_pin.sym} 2560 670 0 1 {name=l68 lab=inp}
T {R2 unit} 2600 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 640 0 0 {name=RC1 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 610 0 0 {name=l69 lab=inp}
C {lab_pin.sym} 2880 670 0 1 {name=l70 lab=rc}
T {R1 unit, 8 uA a side} 2920 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 640 0 0 {name=RC2 w=1e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 610 0 0 {name=l71 lab=rc}
C {lab_pin.sym} 3200 670 0 1 {name=l72 lab=eb}
T {R1 unit, 8 uA a side} 3240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3520 640 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3540 610 0 1 {name=l73 lab=inn}
C {lab_pin.sym} 3500 640 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 3540 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3540 640 0 1 {name=l76 lab=vss}
T {unit, side A} 3560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 930 0 1 {name=l77 lab=inn}
C {lab_pin.sym} -20 960 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 20 990 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l80 lab=vss}
T {unit, side A} 40 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 960 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 340 930 0 1 {name=l81 lab=inn}
C {lab_pin.sym} 300 960 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 340 990 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 340 960 0 1 {name=l84 lab=vss}
T {unit, side A} 360 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 960 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 660 930 0 1 {name=l85 lab=inn}
C {lab_pin.sym} 620 960 0 0 {name=l86 lab=inn}
C {lab_pin.sym} 660 990 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 660 960 0 1 {name=l88 lab=vss}
T {unit, side A} 680 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 960 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 930 0 1 {name=l89 lab=inn}
C {lab_pin.sym} 940 960 0 0 {name=l90 lab=inn}
C {lab_pin.sym} 980 990 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l92 lab=vss}
T {unit, side A} 1000 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 960 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1300 930 0 1 {name=l93 lab=inn}
C {lab_pin.sym} 1260 960 0 0 {name=l94 lab=inn}
C {lab_pin.sym} 1300 990 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1300 960 0 1 {name=l96 lab=vss}
T {unit, side A} 1320 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 960 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1620 930 0 1 {name=l97 lab=inn}
C {lab_pin.sym} 1580 960 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 1620 990 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1620 960 0 1 {name=l100 lab=vss}
T {unit, side A} 1640 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 960 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1940 930 0 1 {name=l101 lab=inn}
C {lab_pin.sym} 1900 960 0 0 {name=l102 lab=inn}
C {lab_pin.sym} 1940 990 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1940 960 0 1 {name=l104 lab=vss}
T {unit, side A} 1960 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 960 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2260 930 0 1 {name=l105 lab=eb}
C {lab_pin.sym} 2220 960 0 0 {name=l106 lab=eb}
C {lab_pin.sym} 2260 990 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2260 960 0 1 {name=l108 lab=vss}
T {unit, side B} 2280 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2560 960 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2580 930 0 1 {name=l109 lab=eb}
C {lab_pin.sym} 2540 960 0 0 {name=l110 lab=eb}
C {lab_pin.sym} 2580 990 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2580 960 0 1 {name=l112 lab=vss}
T {unit, side B} 2600 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2880 960 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2900 930 0 1 {name=l113 lab=eb}
C {lab_pin.sym} 2860 960 0 0 {name=l114 lab=eb}
C {lab_pin.sym} 2900 990 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2900 960 0 1 {name=l116 lab=vss}
T {unit, side B} 2920 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 960 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3220 930 0 1 {name=l117 lab=eb}
C {lab_pin.sym} 3180 960 0 0 {name=l118 lab=eb}
C {lab_pin.sym} 3220 990 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3220 960 0 1 {name=l120 lab=vss}
T {unit, side B} 3240 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3520 960 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3540 930 0 1 {name=l121 lab=eb}
C {lab_pin.sym} 3500 960 0 0 {name=l122 lab=eb}
C {lab_pin.sym} 3540 990 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3540 960 0 1 {name=l124 lab=vss}
T {unit, side B} 3560 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1280 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 1250 0 1 {name=l125 lab=eb}
C {lab_pin.sym} -20 1280 0 0 {name=l126 lab=eb}
C {lab_pin.sym} 20 1310 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l128 lab=vss}
T {unit, side B} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1280 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 340 1250 0 1 {name=l129 lab=eb}
C {lab_pin.sym} 300 1280 0 0 {name=l130 lab=eb}
C {lab_pin.sym} 340 1310 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 340 1280 0 1 {name=l132 lab=vss}
T {unit, side B} 360 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1280 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 660 1250 0 1 {name=l133 lab=eb}
C {lab_pin.sym} 620 1280 0 0 {name=l134 lab=eb}
C {lab_pin.sym} 660 1310 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 660 1280 0 1 {name=l136 lab=vss}
T {unit, side B} 680 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1280 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 1250 0 1 {name=l137 lab=eb}
C {lab_pin.sym} 940 1280 0 0 {name=l138 lab=eb}
C {lab_pin.sym} 980 1310 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 980 1280 0 1 {name=l140 lab=vss}
T {unit, side B} 1000 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 1280 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1300 1250 0 1 {name=l141 lab=eb}
C {lab_pin.sym} 1260 1280 0 0 {name=l142 lab=eb}
C {lab_pin.sym} 1300 1310 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1300 1280 0 1 {name=l144 lab=vss}
T {unit, side B} 1320 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1280 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1620 1250 0 1 {name=l145 lab=eb}
C {lab_pin.sym} 1580 1280 0 0 {name=l146 lab=eb}
C {lab_pin.sym} 1620 1310 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1620 1280 0 1 {name=l148 lab=vss}
T {unit, side B} 1640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 1280 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1940 1250 0 1 {name=l149 lab=eb}
C {lab_pin.sym} 1900 1280 0 0 {name=l150 lab=eb}
C {lab_pin.sym} 1940 1310 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1940 1280 0 1 {name=l152 lab=vss}
T {unit, side B} 1960 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 1280 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2260 1250 0 1 {name=l153 lab=eb}
C {lab_pin.sym} 2220 1280 0 0 {name=l154 lab=eb}
C {lab_pin.sym} 2260 1310 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2260 1280 0 1 {name=l156 lab=vss}
T {unit, side B} 2280 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2560 1280 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2580 1250 0 1 {name=l157 lab=eb}
C {lab_pin.sym} 2540 1280 0 0 {name=l158 lab=eb}
C {lab_pin.sym} 2580 1310 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2580 1280 0 1 {name=l160 lab=vss}
T {unit, side B} 2600 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2880 1280 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2900 1250 0 1 {name=l161 lab=eb}
C {lab_pin.sym} 2860 1280 0 0 {name=l162 lab=eb}
C {lab_pin.sym} 2900 1310 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2900 1280 0 1 {name=l164 lab=vss}
T {unit, side B} 2920 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 1280 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3220 1250 0 1 {name=l165 lab=eb}
C {lab_pin.sym} 3180 1280 0 0 {name=l166 lab=eb}
C {lab_pin.sym} 3220 1310 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3220 1280 0 1 {name=l168 lab=vss}
T {unit, side B} 3240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3520 1280 0 0 {name=QB17 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3540 1250 0 1 {name=l169 lab=eb}
C {lab_pin.sym} 3500 1280 0 0 {name=l170 lab=eb}
C {lab_pin.sym} 3540 1310 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3540 1280 0 1 {name=l172 lab=vss}
T {unit, side B} 3560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=QB18 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 1570 0 1 {name=l173 lab=eb}
C {lab_pin.sym} -20 1600 0 0 {name=l174 lab=eb}
C {lab_pin.sym} 20 1630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l176 lab=vss}
T {unit, side B} 40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1600 0 0 {name=QB19 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 340 1570 0 1 {name=l177 lab=eb}
C {lab_pin.sym} 300 1600 0 0 {name=l178 lab=eb}
C {lab_pin.sym} 340 1630 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 340 1600 0 1 {name=l180 lab=vss}
T {unit, side B} 360 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1600 0 0 {name=QB20 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 660 1570 0 1 {name=l181 lab=eb}
C {lab_pin.sym} 620 1600 0 0 {name=l182 lab=eb}
C {lab_pin.sym} 660 1630 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 660 1600 0 1 {name=l184 lab=vss}
T {unit, side B} 680 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1600 0 0 {name=QB21 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 1570 0 1 {name=l185 lab=eb}
C {lab_pin.sym} 940 1600 0 0 {name=l186 lab=eb}
C {lab_pin.sym} 980 1630 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 980 1600 0 1 {name=l188 lab=vss}
T {unit, side B} 1000 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 1600 0 0 {name=QB22 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1300 1570 0 1 {name=l189 lab=eb}
C {lab_pin.sym} 1260 1600 0 0 {name=l190 lab=eb}
C {lab_pin.sym} 1300 1630 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1300 1600 0 1 {name=l192 lab=vss}
T {unit, side B} 1320 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1600 0 0 {name=QB23 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1620 1570 0 1 {name=l193 lab=eb}
C {lab_pin.sym} 1580 1600 0 0 {name=l194 lab=eb}
C {lab_pin.sym} 1620 1630 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l196 lab=vss}
T {unit, side B} 1640 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 1600 0 0 {name=QB24 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1940 1570 0 1 {name=l197 lab=eb}
C {lab_pin.sym} 1900 1600 0 0 {name=l198 lab=eb}
C {lab_pin.sym} 1940 1630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1940 1600 0 1 {name=l200 lab=vss}
T {unit, side B} 1960 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 1600 0 0 {name=QB25 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2260 1570 0 1 {name=l201 lab=eb}
C {lab_pin.sym} 2220 1600 0 0 {name=l202 lab=eb}
C {lab_pin.sym} 2260 1630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2260 1600 0 1 {name=l204 lab=vss}
T {unit, side B} 2280 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2560 1600 0 0 {name=QB26 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2580 1570 0 1 {name=l205 lab=eb}
C {lab_pin.sym} 2540 1600 0 0 {name=l206 lab=eb}
C {lab_pin.sym} 2580 1630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2580 1600 0 1 {name=l208 lab=vss}
T {unit, side B} 2600 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2880 1600 0 0 {name=QB27 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2900 1570 0 1 {name=l209 lab=eb}
C {lab_pin.sym} 2860 1600 0 0 {name=l210 lab=eb}
C {lab_pin.sym} 2900 1630 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2900 1600 0 1 {name=l212 lab=vss}
T {unit, side B} 2920 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 1600 0 0 {name=QB28 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3220 1570 0 1 {name=l213 lab=eb}
C {lab_pin.sym} 3180 1600 0 0 {name=l214 lab=eb}
C {lab_pin.sym} 3220 1630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 3220 1600 0 1 {name=l216 lab=vss}
T {unit, side B} 3240 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3520 1600 0 0 {name=QB29 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3540 1570 0 1 {name=l217 lab=eb}
C {lab_pin.sym} 3500 1600 0 0 {name=l218 lab=eb}
C {lab_pin.sym} 3540 1630 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 3540 1600 0 1 {name=l220 lab=vss}
T {unit, side B} 3560 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1920 0 0 {name=QB30 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 1890 0 1 {name=l221 lab=eb}
C {lab_pin.sym} -20 1920 0 0 {name=l222 lab=eb}
C {lab_pin.sym} 20 1950 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l224 lab=vss}
T {unit, side B} 40 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1920 0 0 {name=QB31 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 340 1890 0 1 {name=l225 lab=eb}
C {lab_pin.sym} 300 1920 0 0 {name=l226 lab=eb}
C {lab_pin.sym} 340 1950 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 340 1920 0 1 {name=l228 lab=vss}
T {unit, side B} 360 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1920 0 0 {name=QB32 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 660 1890 0 1 {name=l229 lab=eb}
C {lab_pin.sym} 620 1920 0 0 {name=l230 lab=eb}
C {lab_pin.sym} 660 1950 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 660 1920 0 1 {name=l232 lab=vss}
T {unit, side B} 680 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1920 0 0 {name=QB33 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 1890 0 1 {name=l233 lab=eb}
C {lab_pin.sym} 940 1920 0 0 {name=l234 lab=eb}
C {lab_pin.sym} 980 1950 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 980 1920 0 1 {name=l236 lab=vss}
T {unit, side B} 1000 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 1920 0 0 {name=QB34 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1300 1890 0 1 {name=l237 lab=eb}
C {lab_pin.sym} 1260 1920 0 0 {name=l238 lab=eb}
C {lab_pin.sym} 1300 1950 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1300 1920 0 1 {name=l240 lab=vss}
T {unit, side B} 1320 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1920 0 0 {name=QB35 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1620 1890 0 1 {name=l241 lab=eb}
C {lab_pin.sym} 1580 1920 0 0 {name=l242 lab=eb}
C {lab_pin.sym} 1620 1950 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1620 1920 0 1 {name=l244 lab=vss}
T {unit, side B} 1640 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 1920 0 0 {name=QB36 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1940 1890 0 1 {name=l245 lab=eb}
C {lab_pin.sym} 1900 1920 0 0 {name=l246 lab=eb}
C {lab_pin.sym} 1940 1950 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1940 1920 0 1 {name=l248 lab=vss}
T {unit, side B} 1960 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 1920 0 0 {name=QB37 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2260 1890 0 1 {name=l249 lab=eb}
C {lab_pin.sym} 2220 1920 0 0 {name=l250 lab=eb}
C {lab_pin.sym} 2260 1950 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2260 1920 0 1 {name=l252 lab=vss}
T {unit, side B} 2280 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2560 1920 0 0 {name=QB38 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2580 1890 0 1 {name=l253 lab=eb}
C {lab_pin.sym} 2540 1920 0 0 {name=l254 lab=eb}
C {lab_pin.sym} 2580 1950 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2580 1920 0 1 {name=l256 lab=vss}
T {unit, side B} 2600 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2880 1920 0 0 {name=QB39 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2900 1890 0 1 {name=l257 lab=eb}
C {lab_pin.sym} 2860 1920 0 0 {name=l258 lab=eb}
C {lab_pin.sym} 2900 1950 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2900 1920 0 1 {name=l260 lab=vss}
T {unit, side B} 2920 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 1920 0 0 {name=QB40 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3220 1890 0 1 {name=l261 lab=eb}
C {lab_pin.sym} 3180 1920 0 0 {name=l262 lab=eb}
C {lab_pin.sym} 3220 1950 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3220 1920 0 1 {name=l264 lab=vss}
T {unit, side B} 3240 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3520 1920 0 0 {name=QB41 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3540 1890 0 1 {name=l265 lab=eb}
C {lab_pin.sym} 3500 1920 0 0 {name=l266 lab=eb}
C {lab_pin.sym} 3540 1950 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 3540 1920 0 1 {name=l268 lab=vss}
T {unit, side B} 3560 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2240 0 0 {name=QB42 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 2210 0 1 {name=l269 lab=eb}
C {lab_pin.sym} -20 2240 0 0 {name=l270 lab=eb}
C {lab_pin.sym} 20 2270 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 20 2240 0 1 {name=l272 lab=vss}
T {unit, side B} 40 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 2240 0 0 {name=QB43 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 340 2210 0 1 {name=l273 lab=eb}
C {lab_pin.sym} 300 2240 0 0 {name=l274 lab=eb}
C {lab_pin.sym} 340 2270 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 340 2240 0 1 {name=l276 lab=vss}
T {unit, side B} 360 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 2240 0 0 {name=QB44 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 660 2210 0 1 {name=l277 lab=eb}
C {lab_pin.sym} 620 2240 0 0 {name=l278 lab=eb}
C {lab_pin.sym} 660 2270 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 660 2240 0 1 {name=l280 lab=vss}
T {unit, side B} 680 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 2240 0 0 {name=QB45 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 2210 0 1 {name=l281 lab=eb}
C {lab_pin.sym} 940 2240 0 0 {name=l282 lab=eb}
C {lab_pin.sym} 980 2270 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 980 2240 0 1 {name=l284 lab=vss}
T {unit, side B} 1000 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 2240 0 0 {name=QB46 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1300 2210 0 1 {name=l285 lab=eb}
C {lab_pin.sym} 1260 2240 0 0 {name=l286 lab=eb}
C {lab_pin.sym} 1300 2270 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1300 2240 0 1 {name=l288 lab=vss}
T {unit, side B} 1320 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 2240 0 0 {name=QB47 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1620 2210 0 1 {name=l289 lab=eb}
C {lab_pin.sym} 1580 2240 0 0 {name=l290 lab=eb}
C {lab_pin.sym} 1620 2270 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1620 2240 0 1 {name=l292 lab=vss}
T {unit, side B} 1640 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 2240 0 0 {name=QB48 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1940 2210 0 1 {name=l293 lab=eb}
C {lab_pin.sym} 1900 2240 0 0 {name=l294 lab=eb}
C {lab_pin.sym} 1940 2270 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1940 2240 0 1 {name=l296 lab=vss}
T {unit, side B} 1960 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 2240 0 0 {name=QB49 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2260 2210 0 1 {name=l297 lab=eb}
C {lab_pin.sym} 2220 2240 0 0 {name=l298 lab=eb}
C {lab_pin.sym} 2260 2270 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2260 2240 0 1 {name=l300 lab=vss}
T {unit, side B} 2280 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2560 2240 0 0 {name=QB50 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2580 2210 0 1 {name=l301 lab=eb}
C {lab_pin.sym} 2540 2240 0 0 {name=l302 lab=eb}
C {lab_pin.sym} 2580 2270 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2580 2240 0 1 {name=l304 lab=vss}
T {unit, side B} 2600 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2880 2240 0 0 {name=QB51 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2900 2210 0 1 {name=l305 lab=eb}
C {lab_pin.sym} 2860 2240 0 0 {name=l306 lab=eb}
C {lab_pin.sym} 2900 2270 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 2900 2240 0 1 {name=l308 lab=vss}
T {unit, side B} 2920 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 2240 0 0 {name=QB52 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3220 2210 0 1 {name=l309 lab=eb}
C {lab_pin.sym} 3180 2240 0 0 {name=l310 lab=eb}
C {lab_pin.sym} 3220 2270 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 3220 2240 0 1 {name=l312 lab=vss}
T {unit, side B} 3240 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3520 2240 0 0 {name=QB53 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3540 2210 0 1 {name=l313 lab=eb}
C {lab_pin.sym} 3500 2240 0 0 {name=l314 lab=eb}
C {lab_pin.sym} 3540 2270 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 3540 2240 0 1 {name=l316 lab=vss}
T {unit, side B} 3560 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2560 0 0 {name=QB54 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 2530 0 1 {name=l317 lab=eb}
C {lab_pin.sym} -20 2560 0 0 {name=l318 lab=eb}
C {lab_pin.sym} 20 2590 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 20 2560 0 1 {name=l320 lab=vss}
T {unit, side B} 40 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 2560 0 0 {name=QB55 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 340 2530 0 1 {name=l321 lab=eb}
C {lab_pin.sym} 300 2560 0 0 {name=l322 lab=eb}
C {lab_pin.sym} 340 2590 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 340 2560 0 1 {name=l324 lab=vss}
T {unit, side B} 360 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 2560 0 0 {name=QB56 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 660 2530 0 1 {name=l325 lab=eb}
C {lab_pin.sym} 620 2560 0 0 {name=l326 lab=eb}
C {lab_pin.sym} 660 2590 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 660 2560 0 1 {name=l328 lab=vss}
T {unit, side B} 680 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 2560 0 0 {name=QB57 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 980 2530 0 1 {name=l329 lab=eb}
C {lab_pin.sym} 940 2560 0 0 {name=l330 lab=eb}
C {lab_pin.sym} 980 2590 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 980 2560 0 1 {name=l332 lab=vss}
T {unit, side B} 1000 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 2560 0 0 {name=QB58 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1300 2530 0 1 {name=l333 lab=eb}
C {lab_pin.sym} 1260 2560 0 0 {name=l334 lab=eb}
C {lab_pin.sym} 1300 2590 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1300 2560 0 1 {name=l336 lab=vss}
T {unit, side B} 1320 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 2560 0 0 {name=QB59 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1620 2530 0 1 {name=l337 lab=eb}
C {lab_pin.sym} 1580 2560 0 0 {name=l338 lab=eb}
C {lab_pin.sym} 1620 2590 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1620 2560 0 1 {name=l340 lab=vss}
T {unit, side B} 1640 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 2560 0 0 {name=QB60 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1940 2530 0 1 {name=l341 lab=eb}
C {lab_pin.sym} 1900 2560 0 0 {name=l342 lab=eb}
C {lab_pin.sym} 1940 2590 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1940 2560 0 1 {name=l344 lab=vss}
T {unit, side B} 1960 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 2560 0 0 {name=QB61 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2260 2530 0 1 {name=l345 lab=eb}
C {lab_pin.sym} 2220 2560 0 0 {name=l346 lab=eb}
C {lab_pin.sym} 2260 2590 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 2260 2560 0 1 {name=l348 lab=vss}
T {unit, side B} 2280 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2560 2560 0 0 {name=QB62 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2580 2530 0 1 {name=l349 lab=eb}
C {lab_pin.sym} 2540 2560 0 0 {name=l350 lab=eb}
C {lab_pin.sym} 2580 2590 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 2580 2560 0 1 {name=l352 lab=vss}
T {unit, side B} 2600 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2880 2560 0 0 {name=QB63 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2900 2530 0 1 {name=l353 lab=eb}
C {lab_pin.sym} 2860 2560 0 0 {name=l354 lab=eb}
C {lab_pin.sym} 2900 2590 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 2900 2560 0 1 {name=l356 lab=vss}
T {unit, side B} 2920 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 2560 0 0 {name=QB64 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3220 2530 0 1 {name=l357 lab=eb}
C {lab_pin.sym} 3180 2560 0 0 {name=l358 lab=eb}
C {lab_pin.sym} 3220 2590 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 3220 2560 0 1 {name=l360 lab=vss}
T {unit, side B} 3240 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 2560 0 0 {name=M1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 2530 0 1 {name=l361 lab=vrect}
C {lab_pin.sym} 3500 2560 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 3540 2590 0 1 {name=l363 lab=st}
C {lab_pin.sym} 3540 2560 0 1 {name=l364 lab=vrect}
T {weak pull-up} 3560 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l365 lab=st}
C {lab_pin.sym} -20 2880 0 0 {name=l366 lab=vbg}
C {lab_pin.sym} 20 2910 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 20 2880 0 1 {name=l368 lab=vss}
T {releases once vbg is up} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2880 0 0 {name=M3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2850 0 1 {name=l369 lab=drive}
C {lab_pin.sym} 300 2880 0 0 {name=l370 lab=st}
C {lab_pin.sym} 340 2910 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 340 2880 0 1 {name=l372 lab=vss}
T {nudges M0 on} 360 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2880 0 0 {name=RS1 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2850 0 0 {name=l373 lab=vbg}
C {lab_pin.sym} 640 2910 0 1 {name=l374 lab=s1}
T {string unit} 680 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2880 0 0 {name=RS2 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2850 0 0 {name=l375 lab=s1}
C {lab_pin.sym} 960 2910 0 1 {name=l376 lab=s2}
T {string unit} 1000 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 2880 0 0 {name=RS3 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2850 0 0 {name=l377 lab=s2}
C {lab_pin.sym} 1280 2910 0 1 {name=l378 lab=s3}
T {string unit} 1320 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2880 0 0 {name=RS4 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2850 0 0 {name=l379 lab=s3}
C {lab_pin.sym} 1600 2910 0 1 {name=l380 lab=s4}
T {string unit} 1640 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 2880 0 0 {name=RS5 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2850 0 0 {name=l381 lab=s4}
C {lab_pin.sym} 1920 2910 0 1 {name=l382 lab=s5}
T {string unit} 1960 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 2880 0 0 {name=RS6 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 2850 0 0 {name=l383 lab=s5}
C {lab_pin.sym} 2240 2910 0 1 {name=l384 lab=s6}
T {string unit} 2280 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 2880 0 0 {name=RS7 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 2850 0 0 {name=l385 lab=s6}
C {lab_pin.sym} 2560 2910 0 1 {name=l386 lab=s7}
T {string unit} 2600 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 2880 0 0 {name=RS8 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 2850 0 0 {name=l387 lab=s7}
C {lab_pin.sym} 2880 2910 0 1 {name=l388 lab=tok}
T {string unit} 2920 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 2880 0 0 {name=RS9 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 2850 0 0 {name=l389 lab=tok}
C {lab_pin.sym} 3200 2910 0 1 {name=l390 lab=s9}
T {string unit} 3240 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 2880 0 0 {name=RS10 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 2850 0 0 {name=l391 lab=s9}
C {lab_pin.sym} 3520 2910 0 1 {name=l392 lab=s10}
T {string unit} 3560 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=RS11 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l393 lab=s10}
C {lab_pin.sym} 0 3230 0 1 {name=l394 lab=s11}
T {string unit} 40 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3200 0 0 {name=RS12 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3170 0 0 {name=l395 lab=s11}
C {lab_pin.sym} 320 3230 0 1 {name=l396 lab=vref}
T {string unit} 360 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3200 0 0 {name=RS13 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3170 0 0 {name=l397 lab=vref}
C {lab_pin.sym} 640 3230 0 1 {name=l398 lab=vpg}
T {1.25 units, 50 mV} 680 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3200 0 0 {name=RS14 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3170 0 0 {name=l399 lab=vpg}
C {lab_pin.sym} 960 3230 0 1 {name=l400 lab=s14}
T {0.75 unit} 1000 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 3200 0 0 {name=RS15 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3170 0 0 {name=l401 lab=s14}
C {lab_pin.sym} 1280 3230 0 1 {name=l402 lab=s15}
T {string unit} 1320 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 3200 0 0 {name=RS16 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3170 0 0 {name=l403 lab=s15}
C {lab_pin.sym} 1600 3230 0 1 {name=l404 lab=s16}
T {string unit} 1640 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 3200 0 0 {name=RS17 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 3170 0 0 {name=l405 lab=s16}
C {lab_pin.sym} 1920 3230 0 1 {name=l406 lab=s17}
T {string unit} 1960 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 3200 0 0 {name=RS18 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 3170 0 0 {name=l407 lab=s17}
C {lab_pin.sym} 2240 3230 0 1 {name=l408 lab=s18}
T {string unit} 2280 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 3200 0 0 {name=RS19 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 3170 0 0 {name=l409 lab=s18}
C {lab_pin.sym} 2560 3230 0 1 {name=l410 lab=s19}
T {string unit} 2600 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 3200 0 0 {name=RS20 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 3170 0 0 {name=l411 lab=s19}
C {lab_pin.sym} 2880 3230 0 1 {name=l412 lab=s20}
T {string unit} 2920 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 3200 0 0 {name=RS21 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 3170 0 0 {name=l413 lab=s20}
C {lab_pin.sym} 3200 3230 0 1 {name=l414 lab=s21}
T {string unit} 3240 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 3200 0 0 {name=RS22 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 3170 0 0 {name=l415 lab=s21}
C {lab_pin.sym} 3520 3230 0 1 {name=l416 lab=s22}
T {string unit} 3560 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3520 0 0 {name=RS23 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3490 0 0 {name=l417 lab=s22}
C {lab_pin.sym} 0 3550 0 1 {name=l418 lab=s23}
T {string unit} 40 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 3520 0 0 {name=RS24 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3490 0 0 {name=l419 lab=s23}
C {lab_pin.sym} 320 3550 0 1 {name=l420 lab=s24}
T {string unit} 360 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 3520 0 0 {name=RS25 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3490 0 0 {name=l421 lab=s24}
C {lab_pin.sym} 640 3550 0 1 {name=l422 lab=s25}
T {string unit} 680 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3520 0 0 {name=RS26 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3490 0 0 {name=l423 lab=s25}
C {lab_pin.sym} 960 3550 0 1 {name=l424 lab=s26}
T {string unit} 1000 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 3520 0 0 {name=RS27 w=1e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3490 0 0 {name=l425 lab=s26}
C {lab_pin.sym} 1280 3550 0 1 {name=l426 lab=vss}
T {string unit} 1320 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3520 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 3490 0 0 {name=l427 lab=vref}
C {lab_pin.sym} 1600 3550 0 1 {name=l428 lab=vss}
T {wire load estimate} 1640 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 3520 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1920 3490 0 0 {name=l429 lab=vpg}
C {lab_pin.sym} 1920 3550 0 1 {name=l430 lab=vss}
T {wire load estimate} 1960 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 3520 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 3490 0 1 {name=l431 lab=vrect}
C {lab_pin.sym} 2220 3520 0 0 {name=l432 lab=drive}
C {lab_pin.sym} 2260 3550 0 1 {name=l433 lab=vbe}
C {lab_pin.sym} 2260 3520 0 1 {name=l434 lab=vrect}
T {PTAT copy of M0, 0.5 uA} 2280 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2560 3520 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2580 3490 0 1 {name=l435 lab=vbe}
C {lab_pin.sym} 2540 3520 0 0 {name=l436 lab=vbe}
C {lab_pin.sym} 2580 3550 0 1 {name=l437 lab=vss}
C {lab_pin.sym} 2580 3520 0 1 {name=l438 lab=vss}
T {independent VBE} 2600 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2880 3520 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2900 3490 0 1 {name=l439 lab=vbe}
C {lab_pin.sym} 2860 3520 0 0 {name=l440 lab=vbe}
C {lab_pin.sym} 2900 3550 0 1 {name=l441 lab=vss}
C {lab_pin.sym} 2900 3520 0 1 {name=l442 lab=vss}
T {independent VBE} 2920 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 3520 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 3490 0 1 {name=l443 lab=vrect}
C {lab_pin.sym} 3180 3520 0 0 {name=l444 lab=drive}
C {lab_pin.sym} 3220 3550 0 1 {name=l445 lab=ct}
C {lab_pin.sym} 3220 3520 0 1 {name=l446 lab=vrect}
T {tail 1 uA} 3240 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 3520 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 3490 0 1 {name=l447 lab=ct}
C {lab_pin.sym} 3500 3520 0 0 {name=l448 lab=tok}
C {lab_pin.sym} 3540 3550 0 1 {name=l449 lab=d1}
C {lab_pin.sym} 3540 3520 0 1 {name=l450 lab=ct}
T {PMOS pair at 0.7 V} 3560 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3840 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l451 lab=ct}
C {lab_pin.sym} -20 3840 0 0 {name=l452 lab=vbe}
C {lab_pin.sym} 20 3870 0 1 {name=l453 lab=d2}
C {lab_pin.sym} 20 3840 0 1 {name=l454 lab=ct}
T {PMOS pair at 0.7 V} 40 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3840 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3810 0 1 {name=l455 lab=d1}
C {lab_pin.sym} 300 3840 0 0 {name=l456 lab=d1}
C {lab_pin.sym} 340 3870 0 1 {name=l457 lab=vss}
C {lab_pin.sym} 340 3840 0 1 {name=l458 lab=vss}
T {mirror load} 360 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3840 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3810 0 1 {name=l459 lab=d2}
C {lab_pin.sym} 620 3840 0 0 {name=l460 lab=d1}
C {lab_pin.sym} 660 3870 0 1 {name=l461 lab=vss}
C {lab_pin.sym} 660 3840 0 1 {name=l462 lab=vss}
T {mirror load} 680 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 3840 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3810 0 1 {name=l463 lab=okn}
C {lab_pin.sym} 940 3840 0 0 {name=l464 lab=d2}
C {lab_pin.sym} 980 3870 0 1 {name=l465 lab=vss}
C {lab_pin.sym} 980 3840 0 1 {name=l466 lab=vss}
T {weaker than M11 at balance} 1000 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 3840 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3810 0 1 {name=l467 lab=vrect}
C {lab_pin.sym} 1260 3840 0 0 {name=l468 lab=drive}
C {lab_pin.sym} 1300 3870 0 1 {name=l469 lab=okn}
C {lab_pin.sym} 1300 3840 0 1 {name=l470 lab=vrect}
T {0.5 uA pull-up} 1320 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3840 0 0 {name=M12 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3810 0 1 {name=l471 lab=vrect}
C {lab_pin.sym} 1580 3840 0 0 {name=l472 lab=vss}
C {lab_pin.sym} 1620 3870 0 1 {name=l473 lab=okn}
C {lab_pin.sym} 1620 3840 0 1 {name=l474 lab=vrect}
T {holds okn high when idle} 1640 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 3840 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 3810 0 0 {name=l475 lab=vrect}
C {lab_pin.sym} 1920 3870 0 1 {name=l476 lab=okn}
T {okn follows a fast rail} 1960 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 3840 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 3810 0 1 {name=l477 lab=vrect}
C {lab_pin.sym} 2220 3840 0 0 {name=l478 lab=okn}
C {lab_pin.sym} 2260 3870 0 1 {name=l479 lab=ref_ok}
C {lab_pin.sym} 2260 3840 0 1 {name=l480 lab=vrect}
T {logic, gate at rail} 2280 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 3840 0 0 {name=M14 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 3810 0 1 {name=l481 lab=ref_ok}
C {lab_pin.sym} 2540 3840 0 0 {name=l482 lab=okn}
C {lab_pin.sym} 2580 3870 0 1 {name=l483 lab=vss}
C {lab_pin.sym} 2580 3840 0 1 {name=l484 lab=vss}
T {logic, gate at rail} 2600 3750 0 0 0.2 0.2 {}
T {Every npn13G2 has selft=0. Its self-heating node stalls the solver at zero current, and the array dissipates microwatts.} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrect}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=drive}
C {opin.sym} -400 60 0 0 {name=p4 lab=inp}
C {opin.sym} -400 80 0 0 {name=p5 lab=inn}
C {opin.sym} -400 100 0 0 {name=p6 lab=vbg}
C {opin.sym} -400 120 0 0 {name=p7 lab=vref}
C {opin.sym} -400 140 0 0 {name=p8 lab=vpg}
C {opin.sym} -400 160 0 0 {name=p9 lab=ref_ok}
