v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=1000u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vrect}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vreg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vrect}
T {1 mA near threshold} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vrect}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=sense}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vrect}
T {1:200 copy of M1} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=vreg}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=t1}
T {20 k, 10 uA string} 680 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l11 lab=t1}
C {lab_pin.sym} 960 30 0 1 {name=l12 lab=t2}
T {20 k, 10 uA string} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R3 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=t2}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=fb}
T {20 k, 10 uA string} 1320 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R4 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=fb}
C {lab_pin.sym} 1600 30 0 1 {name=l16 lab=v0p4}
T {20 k, 10 uA string} 1640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R5 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l17 lab=v0p4}
C {lab_pin.sym} 1920 30 0 1 {name=l18 lab=v0p2}
T {20 k, 10 uA string} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R6 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l19 lab=v0p2}
C {lab_pin.sym} 2240 30 0 1 {name=l20 lab=vss}
T {20 k, 10 uA string} 2280 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C1 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l21 lab=vreg}
C {lab_pin.sym} 0 350 0 1 {name=l22 lab=vss}
T {25 pF, 16 make 400 pF} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 320 0 0 {name=C2 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l23 lab=vreg}
C {lab_pin.sym} 320 350 0 1 {name=l24 lab=vss}
T {25 pF, 16 make 400 pF} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 320 0 0 {name=C3 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l25 lab=vreg}
C {lab_pin.sym} 640 350 0 1 {name=l26 lab=vss}
T {25 pF, 16 make 400 pF} 680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 320 0 0 {name=C4 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l27 lab=vreg}
C {lab_pin.sym} 960 350 0 1 {name=l28 lab=vss}
T {25 pF, 16 make 400 pF} 1000 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 320 0 0 {name=C5 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l29 lab=vreg}
C {lab_pin.sym} 1280 350 0 1 {name=l30 lab=vss}
T {25 pF, 16 make 400 pF} 1320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 320 0 0 {name=C6 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 290 0 0 {name=l31 lab=vreg}
C {lab_pin.sym} 1600 350 0 1 {name=l32 lab=vss}
T {25 pF, 16 make 400 pF} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 320 0 0 {name=C7 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l33 lab=vreg}
C {lab_pin.sym} 1920 350 0 1 {name=l34 lab=vss}
T {25 pF, 16 make 400 pF} 1960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 320 0 0 {name=C8 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 290 0 0 {name=l35 lab=vreg}
C {lab_pin.sym} 2240 350 0 1 {name=l36 lab=vss}
T {25 pF, 16 make 400 pF} 2280 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C9 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l37 lab=vreg}
C {lab_pin.sym} 0 670 0 1 {name=l38 lab=vss}
T {25 pF, 16 make 400 pF} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 640 0 0 {name=C10 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 610 0 0 {name=l39 lab=vreg}
C {lab_pin.sym} 320 670 0 1 {name=l40 lab=vss}
T {25 pF, 16 make 400 pF} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 640 0 0 {name=C11 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 610 0 0 {name=l41 lab=vreg}
C {lab_pin.sym} 640 670 0 1 {name=l42 lab=vss}
T {25 pF, 16 make 400 pF} 680 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 640 0 0 {name=C12 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 610 0 0 {name=l43 lab=vreg}
C {lab_pin.sym} 960 670 0 1 {name=l44 lab=vss}
T {25 pF, 16 make 400 pF} 1000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 640 0 0 {name=C13 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l45 lab=vreg}
C {lab_pin.sym} 1280 670 0 1 {name=l46 lab=vss}
T {25 pF, 16 make 400 pF} 1320 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 640 0 0 {name=C14 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 610 0 0 {name=l47 lab=vreg}
C {lab_pin.sym} 1600 670 0 1 {name=l48 lab=vss}
T {25 pF, 16 make 400 pF} 1640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 640 0 0 {name=C15 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 610 0 0 {name=l49 lab=vreg}
C {lab_pin.sym} 1920 670 0 1 {name=l50 lab=vss}
T {25 pF, 16 make 400 pF} 1960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 640 0 0 {name=C16 model=cap_cmim w=129e-6 l=129e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 610 0 0 {name=l51 lab=vreg}
C {lab_pin.sym} 2240 670 0 1 {name=l52 lab=vss}
T {25 pF, 16 make 400 pF} 2280 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C19 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l53 lab=vreg}
C {lab_pin.sym} 0 990 0 1 {name=l54 lab=fb}
T {cancels the fb input pole} 40 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 960 0 0 {name=C17 model=cparasitic C=200f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 320 930 0 0 {name=l55 lab=vreg}
C {lab_pin.sym} 320 990 0 1 {name=l56 lab=vss}
T {long rail} 360 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 960 0 0 {name=C18 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 640 930 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 640 990 0 1 {name=l58 lab=vss}
T {wire load estimate} 680 870 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=gate}
C {opin.sym} -400 20 0 0 {name=p2 lab=sense}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vrect}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vreg}
C {opin.sym} -400 100 0 0 {name=p6 lab=fb}
C {opin.sym} -400 120 0 0 {name=p7 lab=v0p4}
C {opin.sym} -400 140 0 0 {name=p8 lab=v0p2}
