v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=gate}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=fd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gate}
T {follower, low VSG} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=fd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {50 uA limit, off unbiased} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {2.5 uA from vbn} 680 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vrect}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vrect}
T {PMOS bias unit} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M5 l=2u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=vrect}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vrect}
T {7.5 uA plus 3 x sense} 1320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {sense diode} 1640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=sense}
C {lab_pin.sym} 1940 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l28 lab=vss}
T {adds sense current to pb} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2240 -30 0 0 {name=l29 lab=bias_ok}
C {lab_pin.sym} 2240 30 0 1 {name=l30 lab=vss}
T {wire from the bias cell} 2280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 320 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l47 lab=vrect}
C {lab_pin.sym} 1260 320 0 0 {name=l48 lab=bias_ok}
C {lab_pin.sym} 1300 350 0 1 {name=l49 lab=gate}
C {lab_pin.sym} 1300 320 0 1 {name=l50 lab=vrect}
T {overrides M1 until bias_ok} 1320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 320 0 0 {name=C2 model=cparasitic C=100f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1600 290 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 1600 350 0 1 {name=l52 lab=vss}
T {long gate line} 1640 230 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 20 0 0 {name=p2 lab=gate}
C {ipin.sym} -400 40 0 0 {name=p3 lab=sense}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vrect}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vss}
C {ipin.sym} -400 100 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p7 lab=bias_ok}
