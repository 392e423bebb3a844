v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -400 0 0 0.3 0.3 {}
C {ipin.sym} -140 -200 0 0 {name=p1 lab=VIN}
C {ipin.sym} -140 120 0 0 {name=p2 lab=FB}
C {iopin.sym} 2000 640 0 0 {name=p3 lab=V2}
C {ipin.sym} -520 -360 0 0 {name=p4 lab=P1}
C {ipin.sym} -520 -320 0 0 {name=p5 lab=P1_N}
C {ipin.sym} -520 -280 0 0 {name=p6 lab=P1A}
C {ipin.sym} -520 -240 0 0 {name=p7 lab=P1A_N}
C {ipin.sym} -520 -200 0 0 {name=p8 lab=P1B}
C {ipin.sym} -520 -160 0 0 {name=p9 lab=P1B_N}
C {ipin.sym} -520 -120 0 0 {name=p10 lab=P2}
C {ipin.sym} -520 -80 0 0 {name=p11 lab=P2_N}
C {ipin.sym} -520 -40 0 0 {name=p12 lab=P1E}
C {iopin.sym} -520 0 0 0 {name=p13 lab=VDD}
C {iopin.sym} -520 40 0 0 {name=p14 lab=VSS}
T {TRANSMISSION GATES} 0 -400 0 0 0.3 0.3 {}
T {Each gate is sized for what it passes and for its off leakage at ff, 85 C. A short lvt PMOS leaks 0.6 uA with gate and source at VDD,} 0 -370 0 0 0.2 0.2 {}
T {The input gate's PMOS has its gate at VDD and VIN at its source while P2 holds the plate on v1, so it is 0.45 long, not 0.35. lvt NMOS at L = 0.3 conduct better at mid-supply than at 0.15.} 0 -350 0 0 0.2 0.2 {}
N -140 -200 20 -200 {lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -170 0 0 {name=MN_IN1 L=0.2 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -170 0 0 {name=MP_IN1 L=0.45 W=1.35 nf=1 mult=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -200 180 -200 {lab=VIN}
N 20 -140 180 -140 {lab=plate_in}
C {lab_pin.sym} -20 -170 0 0 {name=l1 lab=P1}
C {lab_pin.sym} 140 -170 0 0 {name=l2 lab=P1_N}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 180 -170 0 1 {name=l4 lab=VDD}
T {VIN in P1. Kept small, because its channel charge bends with VIN} 300 -210 0 0 0.2 0.2 {}
T {(0.32 mV from a straight line at ss_cold, extracted). PMOS 0.45 long} 300 -190 0 0 0.2 0.2 {}
T {leaks 6 times less than at 0.35 into v1 at ff, 85 C, VIN near VDD.} 300 -170 0 0 0.2 0.2 {}
N 20 -140 20 -100 {lab=plate_in}
N 20 -100 20 -60 {lab=plate_in}
N 20 -100 480 -100 {lab=plate_in}
N 480 -100 860 -100 {lab=plate_in}
C {lab_wire.sym} 480 -100 0 0 {name=l5 lab=plate_in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -30 0 0 {name=MN_IN2 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -30 0 0 {name=MP_IN2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -60 180 -60 {lab=plate_in}
N 20 0 180 0 {lab=v1}
C {lab_pin.sym} -20 -30 0 0 {name=l6 lab=P2}
C {lab_pin.sym} 140 -30 0 0 {name=l7 lab=P2_N}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 180 -30 0 1 {name=l9 lab=VDD}
T {V1 in P2: NMOS 4/0.3 and lvt PMOS 4/1 (6 nA off) are both} 300 -70 0 0 0.2 0.2 {}
T {needed near 0.86 V at ss_cold and 55 % duty, the shortest P2} 300 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 1 {name=l10 lab=v1}
T {sc_in, ten units of 6.84 x 6.84 um (97.7 fF), R1 = 1.0 MOhm at 1.024 MHz} 860 -160 0 0 0.2 0.2 {}
T {top plate (c0) on the switched plate, bottom plate on bottom_in, each unit its own instance for its own mismatch draw} 860 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -70 0 0 {name=C_IN0 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -70 0 0 {name=C_IN1 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 860 -100 960 -100 {lab=plate_in}
N 860 -40 960 -40 {lab=bottom_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -70 0 0 {name=C_IN2 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 960 -100 1060 -100 {lab=plate_in}
N 960 -40 1060 -40 {lab=bottom_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -70 0 0 {name=C_IN3 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1060 -100 1160 -100 {lab=plate_in}
N 1060 -40 1160 -40 {lab=bottom_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -70 0 0 {name=C_IN4 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1160 -100 1260 -100 {lab=plate_in}
N 1160 -40 1260 -40 {lab=bottom_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -70 0 0 {name=C_IN5 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1260 -100 1360 -100 {lab=plate_in}
N 1260 -40 1360 -40 {lab=bottom_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -70 0 0 {name=C_IN6 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1360 -100 1460 -100 {lab=plate_in}
N 1360 -40 1460 -40 {lab=bottom_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -70 0 0 {name=C_IN7 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1460 -100 1560 -100 {lab=plate_in}
N 1460 -40 1560 -40 {lab=bottom_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -70 0 0 {name=C_IN8 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1560 -100 1660 -100 {lab=plate_in}
N 1560 -40 1660 -40 {lab=bottom_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -70 0 0 {name=C_IN9 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1660 -100 1760 -100 {lab=plate_in}
N 1660 -40 1760 -40 {lab=bottom_in}
N 1760 -40 1800 -40 {lab=bottom_in}
N 1800 -40 1920 -40 {lab=bottom_in}
C {lab_wire.sym} 1800 -40 0 0 {name=l11 lab=bottom_in}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -10 0 0 {name=MN_BOT L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -10 0 0 {name=l12 lab=P1E}
C {lab_pin.sym} 1920 -10 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1920 20 0 1 {name=l14 lab=VSS}
T {bottom-plate switch, nfet_01v8 1/0.15: small, because its own channel charge} 1980 -60 0 0 0.2 0.2 {}
T {divides between the units and the VIN-dependent resistance of the input gate} 1980 -40 0 0 0.2 0.2 {}
N -140 120 20 120 {lab=FB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN_FB1 L=0.3 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 150 0 0 {name=MP_FB1 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 120 180 120 {lab=FB}
N 20 180 180 180 {lab=plate_fb}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=P1B}
C {lab_pin.sym} 140 150 0 0 {name=l16 lab=P1B_N}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 180 150 0 1 {name=l18 lab=VDD}
T {FB in P1B: passes rails only. Standard PMOS 2/0.35,} 300 110 0 0 0.2 0.2 {}
T {3 pA off, half width for less bit-dependent charge.} 300 130 0 0 0.2 0.2 {}
T {NMOS 1.5/0.3 passes VSS only; FB is undriven until the} 300 150 0 0 0.2 0.2 {}
T {decision, so a late decision leaves it the least time} 300 170 0 0 0.2 0.2 {}
N 20 180 20 220 {lab=plate_fb}
N 20 220 20 260 {lab=plate_fb}
N 20 220 480 220 {lab=plate_fb}
N 480 220 860 220 {lab=plate_fb}
C {lab_wire.sym} 480 220 0 0 {name=l19 lab=plate_fb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 290 0 0 {name=MN_FB2 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 290 0 0 {name=MP_FB2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 260 180 260 {lab=plate_fb}
N 20 320 180 320 {lab=v1}
C {lab_pin.sym} -20 290 0 0 {name=l20 lab=P2}
C {lab_pin.sym} 140 290 0 0 {name=l21 lab=P2_N}
C {lab_pin.sym} 20 290 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 180 290 0 1 {name=l23 lab=VDD}
T {V1 in P2: as the input plate} 300 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 320 0 1 {name=l24 lab=v1}
T {sc_fb, ten units as sc_in, bottom plates on VSS} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 250 0 0 {name=C_FB0 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 250 0 0 {name=C_FB1 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 860 220 960 220 {lab=plate_fb}
N 860 280 960 280 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 250 0 0 {name=C_FB2 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 960 220 1060 220 {lab=plate_fb}
N 960 280 1060 280 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 250 0 0 {name=C_FB3 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1060 220 1160 220 {lab=plate_fb}
N 1060 280 1160 280 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 250 0 0 {name=C_FB4 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1160 220 1260 220 {lab=plate_fb}
N 1160 280 1260 280 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 250 0 0 {name=C_FB5 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1260 220 1360 220 {lab=plate_fb}
N 1260 280 1360 280 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 250 0 0 {name=C_FB6 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1360 220 1460 220 {lab=plate_fb}
N 1360 280 1460 280 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 250 0 0 {name=C_FB7 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1460 220 1560 220 {lab=plate_fb}
N 1460 280 1560 280 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 250 0 0 {name=C_FB8 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1560 220 1660 220 {lab=plate_fb}
N 1560 280 1660 280 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 250 0 0 {name=C_FB9 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
N 1660 220 1760 220 {lab=plate_fb}
N 1660 280 1760 280 {lab=VSS}
N 1760 280 1820 280 {lab=VSS}
C {lab_pin.sym} 1820 280 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 470 0 0 {name=MN_R21 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 470 0 0 {name=MP_R21 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 440 180 440 {lab=v1}
N 20 500 180 500 {lab=plate_r2}
C {lab_pin.sym} -20 470 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 140 470 0 0 {name=l27 lab=P2_N}
C {lab_pin.sym} 20 470 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 180 470 0 1 {name=l29 lab=VDD}
T {V1 in P2: minimum width, one unit settles in a few ns} 300 480 0 0 0.2 0.2 {}
T {and less injection lands on V2} 300 500 0 0 0.2 0.2 {}
N 180 440 480 440 {lab=v1}
N 480 440 860 440 {lab=v1}
C {lab_wire.sym} 480 440 0 0 {name=l30 lab=v1}
N 20 500 20 540 {lab=plate_r2}
N 20 540 20 580 {lab=plate_r2}
N 20 540 480 540 {lab=plate_r2}
N 480 540 860 540 {lab=plate_r2}
C {lab_wire.sym} 480 540 0 0 {name=l31 lab=plate_r2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 610 0 0 {name=MN_R22 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 610 0 0 {name=MP_R22 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 580 180 580 {lab=plate_r2}
N 20 640 180 640 {lab=V2}
C {lab_pin.sym} -20 610 0 0 {name=l32 lab=P1A}
C {lab_pin.sym} 140 610 0 0 {name=l33 lab=P1A_N}
C {lab_pin.sym} 20 610 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 180 610 0 1 {name=l35 lab=VDD}
T {V2 in P1A: as on the V1 side} 300 570 0 0 0.2 0.2 {}
N 180 640 860 640 {lab=V2}
T {C1 = 10 pF as nine 23.4 um units, because the generator draws a MIM of at most 30 um on a side.} 860 380 0 0 0.2 0.2 {}
T {C2 = 10 pF as well, near the best SNDR of the ideal loop} 860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 470 0 0 {name=C1_0 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 470 0 0 {name=C1_1 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 860 440 960 440 {lab=v1}
N 860 500 960 500 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 470 0 0 {name=C1_2 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 960 440 1060 440 {lab=v1}
N 960 500 1060 500 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 470 0 0 {name=C1_3 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1060 440 1160 440 {lab=v1}
N 1060 500 1160 500 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 470 0 0 {name=C1_4 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1160 440 1260 440 {lab=v1}
N 1160 500 1260 500 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 470 0 0 {name=C1_5 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1260 440 1360 440 {lab=v1}
N 1260 500 1360 500 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 470 0 0 {name=C1_6 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1360 440 1460 440 {lab=v1}
N 1360 500 1460 500 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 470 0 0 {name=C1_7 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1460 440 1560 440 {lab=v1}
N 1460 500 1560 500 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 470 0 0 {name=C1_8 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1560 440 1660 440 {lab=v1}
N 1560 500 1660 500 {lab=VSS}
N 1660 500 1720 500 {lab=VSS}
C {lab_pin.sym} 1720 500 0 1 {name=l36 lab=VSS}
T {sc_r2, one unit as sc_in, R2 = 10 MOhm} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 570 0 0 {name=C_R20 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 600 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 670 0 0 {name=C2_0 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 670 0 0 {name=C2_1 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 860 640 960 640 {lab=V2}
N 860 700 960 700 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 670 0 0 {name=C2_2 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 960 640 1060 640 {lab=V2}
N 960 700 1060 700 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 670 0 0 {name=C2_3 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1060 640 1160 640 {lab=V2}
N 1060 700 1160 700 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 670 0 0 {name=C2_4 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1160 640 1260 640 {lab=V2}
N 1160 700 1260 700 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 670 0 0 {name=C2_5 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1260 640 1360 640 {lab=V2}
N 1260 700 1360 700 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 670 0 0 {name=C2_6 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1360 640 1460 640 {lab=V2}
N 1360 700 1460 700 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 670 0 0 {name=C2_7 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1460 640 1560 640 {lab=V2}
N 1460 700 1560 700 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 670 0 0 {name=C2_8 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
N 1560 640 1660 640 {lab=V2}
N 1560 700 1660 700 {lab=VSS}
N 1660 640 2000 640 {lab=V2}
N 1660 700 1720 700 {lab=VSS}
C {lab_pin.sym} 1720 700 0 1 {name=l38 lab=VSS}
