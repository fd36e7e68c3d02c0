v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vrect}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vctl}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=vcore}
C {opin.sym} -300 -300 0 0 {name=p6 lab=en_hv}
C {opin.sym} -300 -280 0 0 {name=p7 lab=vcore_ok}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vrect}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=div0}
T {trim, trip 1.1 V rising} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=div0}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=div1}
T {250k unit, 1 uA at 2.5 V} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=div1}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=div2}
T {250k unit, 1 uA at 2.5 V} 630 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=div2}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=div3}
T {250k unit, 1 uA at 2.5 V} 930 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R5 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=div3}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=sense}
T {250k unit, 1 uA at 2.5 V} 1230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R6 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=div5}
T {250k unit, 1 uA at 2.5 V} 1530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R7 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l13 lab=div5}
C {lab_pin.sym} 0 280 0 0 {name=l14 lab=div6}
T {250k unit, 1 uA at 2.5 V} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R8 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l15 lab=div6}
C {lab_pin.sym} 300 280 0 0 {name=l16 lab=div7}
T {250k unit, 1 uA at 2.5 V} 330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R9 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 0 {name=l17 lab=div7}
C {lab_pin.sym} 600 280 0 0 {name=l18 lab=div8}
T {250k unit, 1 uA at 2.5 V} 630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R10 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l19 lab=div8}
C {lab_pin.sym} 900 280 0 0 {name=l20 lab=div9}
T {250k unit, 1 uA at 2.5 V} 930 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R11 w=0.5e-6 l=490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l21 lab=div9}
C {lab_pin.sym} 1200 280 0 0 {name=l22 lab=hyst}
T {250k unit, 1 uA at 2.5 V} 1230 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=R12 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l23 lab=hyst}
C {lab_pin.sym} 1500 280 0 0 {name=l24 lab=vss}
T {static hysteresis} 1530 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=hyst}
C {lab_pin.sym} -20 500 0 0 {name=l26 lab=under}
C {lab_pin.sym} 20 530 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l28 lab=vss}
T {shorts hysteresis resistor} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l29 lab=uv_det}
C {lab_pin.sym} 280 500 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 320 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l32 lab=vss}
T {0.2 uA near Vth} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R13 w=0.5e-6 l=1225e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l33 lab=vrect}
C {lab_pin.sym} 600 530 0 0 {name=l34 lab=load1}
T {2.5M load, 1 uA at 2.5 V} 630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R14 w=0.5e-6 l=1225e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l35 lab=load1}
C {lab_pin.sym} 900 530 0 0 {name=l36 lab=load2}
T {2.5M load, 1 uA at 2.5 V} 930 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R15 w=0.5e-6 l=1225e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l37 lab=load2}
C {lab_pin.sym} 1200 530 0 0 {name=l38 lab=load3}
T {2.5M load, 1 uA at 2.5 V} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R16 w=0.5e-6 l=1225e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l39 lab=load3}
C {lab_pin.sym} 1500 530 0 0 {name=l40 lab=uv_det}
T {2.5M load, 1 uA at 2.5 V} 1530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l41 lab=bias_det}
C {lab_pin.sym} -20 750 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 20 780 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l44 lab=vss}
T {5 uA mirror of vbn} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=M4 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l45 lab=vrect}
C {lab_pin.sym} 280 750 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 320 780 0 0 {name=l47 lab=bias_det}
C {lab_pin.sym} 320 750 0 1 {name=l48 lab=vrect}
T {0.6 uA pull-up at 2.5 V} 340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=M5 l=2u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l49 lab=core_ref}
C {lab_pin.sym} 580 750 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 620 780 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l52 lab=vss}
T {0.5 uA from vbn} 640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l53 lab=vrect}
C {lab_pin.sym} 880 750 0 0 {name=l54 lab=core_ref}
C {lab_pin.sym} 920 780 0 0 {name=l55 lab=core_ref}
C {lab_pin.sym} 920 750 0 1 {name=l56 lab=vrect}
T {mirror diode} 940 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l57 lab=vrect}
C {lab_pin.sym} 1180 750 0 0 {name=l58 lab=core_ref}
C {lab_pin.sym} 1220 780 0 0 {name=l59 lab=core_det}
C {lab_pin.sym} 1220 750 0 1 {name=l60 lab=vrect}
T {0.5 uA pull-up} 1240 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=M8 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l61 lab=core_det}
C {lab_pin.sym} 1480 750 0 0 {name=l62 lab=vcore}
C {lab_pin.sym} 1520 780 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=l64 lab=vss}
T {W/L 1/8, trips near 0.95 V} 1540 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l65 lab=uv_ok}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=uv_det}
C {lab_pin.sym} 20 1030 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=vss}
T {logic inverter} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l69 lab=vctl}
C {lab_pin.sym} 280 1000 0 0 {name=l70 lab=uv_det}
C {lab_pin.sym} 320 1030 0 0 {name=l71 lab=uv_ok}
C {lab_pin.sym} 320 1000 0 1 {name=l72 lab=vctl}
T {logic inverter} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l73 lab=under}
C {lab_pin.sym} 580 1000 0 0 {name=l74 lab=uv_ok}
C {lab_pin.sym} 620 1030 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l76 lab=vss}
T {hysteresis drive} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l77 lab=vctl}
C {lab_pin.sym} 880 1000 0 0 {name=l78 lab=uv_ok}
C {lab_pin.sym} 920 1030 0 0 {name=l79 lab=under}
C {lab_pin.sym} 920 1000 0 1 {name=l80 lab=vctl}
T {hysteresis drive} 940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M13 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l81 lab=bias_ok}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 lab=bias_det}
C {lab_pin.sym} 1220 1030 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l84 lab=vss}
T {logic inverter} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l85 lab=vctl}
C {lab_pin.sym} 1480 1000 0 0 {name=l86 lab=bias_det}
C {lab_pin.sym} 1520 1030 0 0 {name=l87 lab=bias_ok}
C {lab_pin.sym} 1520 1000 0 1 {name=l88 lab=vctl}
T {logic inverter} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1250 0 0 {name=M15 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l89 lab=en_n}
C {lab_pin.sym} -20 1250 0 0 {name=l90 lab=uv_ok}
C {lab_pin.sym} 20 1280 0 0 {name=l91 lab=stack_en_n}
C {lab_pin.sym} 20 1250 0 1 {name=l92 lab=vss}
T {NAND stack 2x} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1250 0 0 {name=M16 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l93 lab=stack_en_n}
C {lab_pin.sym} 280 1250 0 0 {name=l94 lab=bias_ok}
C {lab_pin.sym} 320 1280 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 1250 0 1 {name=l96 lab=vss}
T {NAND stack 2x} 340 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1250 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l97 lab=vctl}
C {lab_pin.sym} 580 1250 0 0 {name=l98 lab=uv_ok}
C {lab_pin.sym} 620 1280 0 0 {name=l99 lab=en_n}
C {lab_pin.sym} 620 1250 0 1 {name=l100 lab=vctl}
T {logic NAND} 640 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1250 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l101 lab=vctl}
C {lab_pin.sym} 880 1250 0 0 {name=l102 lab=bias_ok}
C {lab_pin.sym} 920 1280 0 0 {name=l103 lab=en_n}
C {lab_pin.sym} 920 1250 0 1 {name=l104 lab=vctl}
T {logic NAND} 940 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1250 0 0 {name=M19 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l105 lab=en_hv}
C {lab_pin.sym} 1180 1250 0 0 {name=l106 lab=en_n}
C {lab_pin.sym} 1220 1280 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1250 0 1 {name=l108 lab=vss}
T {drives two comparators} 1240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1250 0 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l109 lab=vctl}
C {lab_pin.sym} 1480 1250 0 0 {name=l110 lab=en_n}
C {lab_pin.sym} 1520 1280 0 0 {name=l111 lab=en_hv}
C {lab_pin.sym} 1520 1250 0 1 {name=l112 lab=vctl}
T {drives two comparators} 1540 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=M21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l113 lab=core_ok}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=core_det}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l116 lab=vss}
T {logic inverter} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1500 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l117 lab=vctl}
C {lab_pin.sym} 280 1500 0 0 {name=l118 lab=core_det}
C {lab_pin.sym} 320 1530 0 0 {name=l119 lab=core_ok}
C {lab_pin.sym} 320 1500 0 1 {name=l120 lab=vctl}
T {logic inverter} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=M23 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l121 lab=vcore_ok_n}
C {lab_pin.sym} 580 1500 0 0 {name=l122 lab=core_ok}
C {lab_pin.sym} 620 1530 0 0 {name=l123 lab=stack_vcore_ok_n}
C {lab_pin.sym} 620 1500 0 1 {name=l124 lab=vss}
T {NAND stack 2x} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=M24 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l125 lab=stack_vcore_ok_n}
C {lab_pin.sym} 880 1500 0 0 {name=l126 lab=en_hv}
C {lab_pin.sym} 920 1530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l128 lab=vss}
T {NAND stack 2x} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l129 lab=vctl}
C {lab_pin.sym} 1180 1500 0 0 {name=l130 lab=core_ok}
C {lab_pin.sym} 1220 1530 0 0 {name=l131 lab=vcore_ok_n}
C {lab_pin.sym} 1220 1500 0 1 {name=l132 lab=vctl}
T {logic NAND} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1500 0 0 {name=M26 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l133 lab=vctl}
C {lab_pin.sym} 1480 1500 0 0 {name=l134 lab=en_hv}
C {lab_pin.sym} 1520 1530 0 0 {name=l135 lab=vcore_ok_n}
C {lab_pin.sym} 1520 1500 0 1 {name=l136 lab=vctl}
T {logic NAND} 1540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1750 0 0 {name=M27 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l137 lab=vcore_ok}
C {lab_pin.sym} -20 1750 0 0 {name=l138 lab=vcore_ok_n}
C {lab_pin.sym} 20 1780 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 20 1750 0 1 {name=l140 lab=vss}
T {drives four level_up} 40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1750 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1720 0 0 {name=l141 lab=vctl}
C {lab_pin.sym} 280 1750 0 0 {name=l142 lab=vcore_ok_n}
C {lab_pin.sym} 320 1780 0 0 {name=l143 lab=vcore_ok}
C {lab_pin.sym} 320 1750 0 1 {name=l144 lab=vctl}
T {drives four level_up} 340 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1750 0 0 {name=C1 model=cparasitic C=100f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 1720 0 0 {name=l145 lab=en_hv}
C {lab_pin.sym} 600 1780 0 0 {name=l146 lab=vss}
T {route to both comparators} 630 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1750 0 0 {name=C2 model=cparasitic C=100f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 1720 0 0 {name=l147 lab=vcore_ok}
C {lab_pin.sym} 900 1780 0 0 {name=l148 lab=vss}
T {route to four level_up} 930 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1750 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 1720 0 0 {name=l149 lab=vbn}
C {lab_pin.sym} 1200 1780 0 0 {name=l150 lab=vss}
T {bias line} 1230 1690 0 0 0.2 0.2 {}
