v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -500 0 0 {name=p1 lab=vrect}
C {iopin.sym} -1200 500 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 100 0 0 {name=p4 lab=ref_ok}
C {ipin.sym} -900 200 0 0 {name=p5 lab=vbn}
C {sg13g2_pr/rhigh.sym} -1100 -470 0 0 {name=R1 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 -410 0 0 {name=R2 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 -350 0 0 {name=R3 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 -290 0 0 {name=R4 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 -230 0 0 {name=R5 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 -170 0 0 {name=R6 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 -110 0 0 {name=R7 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 -50 0 0 {name=R8 w=0.5e-6 l=500e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 10 0 0 {name=R9 w=0.5e-6 l=505e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 70 0 0 {name=R10 w=0.5e-6 l=505e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 130 0 0 {name=R11 w=0.5e-6 l=505e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1100 190 0 0 {name=R12 w=0.5e-6 l=505e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {divider, 18 MOhm} -1380 -470 0 0 0.2 0.2 {}
T {tap trims 3 x vbg} -1380 -450 0 0 0.2 0.2 {}
T {to about 3.22 V} -1380 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -250 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1000 240 0 0 {name=C2 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
T {C1:C2 = 1:2 holds the} -980 -300 0 0 0.2 0.2 {}
T {tap ratio above 30 kHz} -980 -280 0 0 0.2 0.2 {}
C {lab_wire.sym} -800 -20 0 0 {name=l900 lab=div}
C {ipin.sym} -900 -420 0 0 {name=p3 lab=vbg}
C {sg13g2_pr/rhigh.sym} -800 -390 0 0 {name=R13 w=0.5e-6 l=1480e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -800 -330 0 0 {name=R14 w=0.5e-6 l=1480e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -800 -270 0 0 {name=R15 w=0.5e-6 l=1480e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -800 -210 0 0 {name=R16 w=0.5e-6 l=1480e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -700 -150 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 -300 0 0 {name=M15 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -300 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -780 -300 0 0 {name=l2 lab=okb}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 330 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -620 330 0 1 {name=l3 lab=vrect}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 430 0 0 {name=M17 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -620 430 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -680 380 0 0 {name=l5 lab=ref_ok}
C {lab_pin.sym} -580 380 0 1 {name=l6 lab=okb}
C {lab_pin.sym} -620 280 0 1 {name=l7 lab=vrect}
C {lab_pin.sym} -620 480 0 1 {name=l8 lab=vss}
T {okb, gate at rail} -560 350 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 -180 0 1 {name=l9 lab=vbgf}
T {12 MOhm, 0.5 pF: 27 kHz, so the bandgap} -680 -450 0 0 0.2 0.2 {}
T {supply response stays out of the loop} -680 -430 0 0 0.2 0.2 {}
T {NMOS pass precharges vbgf} -690 -300 0 0 0.2 0.2 {}
T {while ref_ok is low; a PMOS} -690 -280 0 0 0.2 0.2 {}
T {has only vbg of drive there} -690 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 -20 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -20 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -20 0 1 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -20 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -340 -20 0 1 {name=l12 lab=vbgf}
C {sg13g2_pr/sg13_hv_nmos.sym} -490 100 0 0 {name=M3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -470 100 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -490 200 0 0 {name=M4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -470 200 0 1 {name=l14 lab=vss}
T {pair, weak inversion} -640 -60 0 0 0.2 0.2 {}
T {off until ref_ok} -470 80 0 0 0.2 0.2 {}
T {0.3 uA, all it draws idle} -470 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 1 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -200 0 0 {name=l15 lab=vrect}
C {sg13g2_pr/sg13_hv_pmos.sym} -540 -200 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -200 0 1 {name=l16 lab=vrect}
T {a takes I1 - I2} -640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -200 0 1 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -200 0 0 {name=l17 lab=vrect}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -200 0 0 {name=M8 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -200 0 1 {name=l18 lab=vrect}
C {lab_wire.sym} -400 -110 0 0 {name=l901 lab=a}
C {lab_wire.sym} -495 40 0 0 {name=l903 lab=tail}
C {lab_wire.sym} -470 150 0 0 {name=l904 lab=tb}
C {lab_wire.sym} -420 -100 0 0 {name=l905 lab=d2}
C {lab_wire.sym} -80 -50 0 0 {name=l906 lab=b}
C {lab_wire.sym} 120 -50 0 0 {name=l907 lab=c}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 100 0 1 {name=M9 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 100 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M10 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -200 0 1 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -200 0 0 {name=l21 lab=vrect}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M12 l=0.5u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l22 lab=vrect}
T {gain 6 x 8 x 9 = 432,} -300 -330 0 0 0.2 0.2 {}
T {each node fast at 0.1 uA} -300 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 100 0 1 {name=M13 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 0 {name=l23 lab=vss}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=R17 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X lvs_ignore=open}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 100 0 0 {name=M14 l=0.6u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 100 0 1 {name=l24 lab=vss}
C {lab_wire.sym} 400 100 0 0 {name=l902 lab=gate}
T {M13 sets 1/200 of the shunt,} 360 30 0 0 0.2 0.2 {}
T {R17 holds the gate pole up} 360 50 0 0 0.2 0.2 {}
T {while the shunt is off} 360 70 0 0 0.2 0.2 {}
T {shunt, 2.5 mA near 1 V} 620 40 0 0 0.2 0.2 {}
T {50 kOhm} 440 250 0 0 0.2 0.2 {}
T {wire load estimate} 500 250 0 0 0.2 0.2 {}
N -1100 220 -1100 500 {}
N -1000 -500 -1000 -280 {}
N -1000 -220 -1000 -20 {}
N -1000 -20 -1000 210 {}
N -1000 270 -1000 500 {}
N -1100 -20 -1000 -20 {}
N -1000 -20 -560 -20 {}
N -900 -420 -800 -420 {}
N -800 -420 -720 -420 {}
N -720 -420 -720 -330 {}
N -720 -270 -720 -180 {}
N -800 -180 -720 -180 {}
N -720 -180 -700 -180 {}
N -700 -120 -700 500 {}
N -760 -300 -780 -300 {}
N -620 360 -620 380 {}
N -620 380 -620 400 {}
N -660 330 -660 380 {}
N -660 380 -660 430 {}
N -660 380 -680 380 {}
N -620 380 -580 380 {}
N -620 300 -620 280 {}
N -620 460 -620 480 {}
N -380 -20 -340 -20 {}
N -520 10 -520 40 {}
N -520 40 -470 40 {}
N -470 40 -420 40 {}
N -420 40 -420 10 {}
N -470 40 -470 70 {}
N -470 130 -470 170 {}
N -470 230 -470 500 {}
N -900 100 -510 100 {}
N -900 200 -510 200 {}
N -420 -230 -420 -500 {}
N -520 -230 -520 -500 {}
N -420 -170 -420 -140 {}
N -420 -140 -420 -50 {}
N -380 -200 -380 -140 {}
N -380 -140 -420 -140 {}
N -560 -200 -560 -260 {}
N -560 -260 -380 -260 {}
N -380 -260 -380 -200 {}
N -520 -170 -520 -110 {}
N -520 -110 -520 -50 {}
N -520 -110 -260 -110 {}
N -260 -170 -260 -140 {}
N -260 -140 -260 -110 {}
N -220 -200 -220 -140 {}
N -220 -140 -260 -140 {}
N -220 -200 -120 -200 {}
N -260 -230 -260 -500 {}
N -80 -230 -80 -500 {}
N -80 -170 -80 40 {}
N -80 40 -80 70 {}
N -40 100 -40 40 {}
N -40 40 -80 40 {}
N -40 100 80 100 {}
N -80 130 -80 500 {}
N 120 130 120 500 {}
N 120 70 120 -140 {}
N 120 -140 120 -170 {}
N 160 -200 160 -140 {}
N 160 -140 120 -140 {}
N 160 -200 280 -200 {}
N 120 -230 120 -500 {}
N 320 -230 320 -500 {}
N 320 -170 320 40 {}
N 320 40 320 70 {}
N 360 100 360 40 {}
N 360 40 320 40 {}
N 360 100 440 100 {}
N 440 100 500 100 {}
N 500 100 560 100 {}
N 320 130 320 500 {}
N 440 100 440 170 {}
N 440 230 440 500 {}
N 500 100 500 170 {}
N 500 230 500 500 {}
N 600 70 600 -500 {}
N 600 130 600 500 {}
N -1200 -500 -1100 -500 {}
N -1100 -500 -1000 -500 {}
N -1000 -500 -520 -500 {}
N -520 -500 -420 -500 {}
N -420 -500 -260 -500 {}
N -260 -500 -80 -500 {}
N -80 -500 120 -500 {}
N 120 -500 320 -500 {}
N 320 -500 600 -500 {}
N -1200 500 -1100 500 {}
N -1100 500 -1000 500 {}
N -1000 500 -700 500 {}
N -700 500 -470 500 {}
N -470 500 -80 500 {}
N -80 500 120 500 {}
N 120 500 320 500 {}
N 320 500 440 500 {}
N 440 500 500 500 {}
N 500 500 600 500 {}
