v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -120 0 0 0.3 0.3 {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 -20 0 0 {name=p2 lab=FB}
C {iopin.sym} -400 20 0 0 {name=p3 lab=V2}
C {ipin.sym} -400 60 0 0 {name=p4 lab=P1}
C {ipin.sym} -400 100 0 0 {name=p5 lab=P1_N}
C {ipin.sym} -400 140 0 0 {name=p6 lab=P1A}
C {ipin.sym} -400 180 0 0 {name=p7 lab=P1A_N}
C {ipin.sym} -400 220 0 0 {name=p8 lab=P1B}
C {ipin.sym} -400 260 0 0 {name=p9 lab=P1B_N}
C {ipin.sym} -400 300 0 0 {name=p10 lab=P2}
C {ipin.sym} -400 340 0 0 {name=p11 lab=P2_N}
C {iopin.sym} -400 380 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 420 0 0 {name=p13 lab=VSS}
T {TRANSMISSION GATES} -40 -120 0 0 0.3 0.3 {}
T {Each gate is sized for the voltages it passes and for its off leakage at ff, 85 C.
A short lvt PMOS leaks 0.6 uA with its gate and source at VDD, which swamps a 1.1 pF plate,
so only the input gate, whose PMOS never sits at VDD, keeps a short lvt PMOS (4/0.5).
lvt NMOS at L = 0.3 conduct better at mid-supply than at 0.15, so they carry it at ss_cold.} -40 -100 0 0 0.2 0.2 {}
T {input plate on VIN in P1: 25 kOhm worst from 0.1 to 1.4 V at ss_cold} -40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 30 0 0 {name=MN_IN1 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 30 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=plate_in}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 30 0 0 {name=MP_IN1 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 0 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 130 30 0 0 {name=l6 lab=P1_N}
C {lab_pin.sym} 170 60 0 1 {name=l7 lab=plate_in}
C {lab_pin.sym} 170 30 0 1 {name=l8 lab=VDD}
T {input plate on V1 in P2: NMOS carries mid-supply at ss_cold, lvt PMOS at L = 1 for 6 nA off} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 230 0 0 {name=MN_IN2 L=0.3 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l9 lab=plate_in}
C {lab_pin.sym} -20 230 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 20 260 0 1 {name=l11 lab=v1}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 230 0 0 {name=MP_IN2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 200 0 1 {name=l13 lab=plate_in}
C {lab_pin.sym} 130 230 0 0 {name=l14 lab=P2_N}
C {lab_pin.sym} 170 260 0 1 {name=l15 lab=v1}
C {lab_pin.sym} 170 230 0 1 {name=l16 lab=VDD}
T {feedback plate on FB in P1B: passes rails only, so a standard PMOS with 3 pA off} -40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 430 0 0 {name=MN_FB1 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 400 0 1 {name=l17 lab=FB}
C {lab_pin.sym} -20 430 0 0 {name=l18 lab=P1B}
C {lab_pin.sym} 20 460 0 1 {name=l19 lab=plate_fb}
C {lab_pin.sym} 20 430 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 430 0 0 {name=MP_FB1 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 400 0 1 {name=l21 lab=FB}
C {lab_pin.sym} 130 430 0 0 {name=l22 lab=P1B_N}
C {lab_pin.sym} 170 460 0 1 {name=l23 lab=plate_fb}
C {lab_pin.sym} 170 430 0 1 {name=l24 lab=VDD}
T {feedback plate on V1 in P2: same as the input plate on the V1 side} -40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 630 0 0 {name=MN_FB2 L=0.3 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l25 lab=plate_fb}
C {lab_pin.sym} -20 630 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 20 660 0 1 {name=l27 lab=v1}
C {lab_pin.sym} 20 630 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 630 0 0 {name=MP_FB2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 600 0 1 {name=l29 lab=plate_fb}
C {lab_pin.sym} 130 630 0 0 {name=l30 lab=P2_N}
C {lab_pin.sym} 170 660 0 1 {name=l31 lab=v1}
C {lab_pin.sym} 170 630 0 1 {name=l32 lab=VDD}
T {R2 plate on V1 in P2: small, since it moves one unit and its injection lands on V2} -40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 830 0 0 {name=MN_R21 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l33 lab=v1}
C {lab_pin.sym} -20 830 0 0 {name=l34 lab=P2}
C {lab_pin.sym} 20 860 0 1 {name=l35 lab=plate_r2}
C {lab_pin.sym} 20 830 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 830 0 0 {name=MP_R21 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 800 0 1 {name=l37 lab=v1}
C {lab_pin.sym} 130 830 0 0 {name=l38 lab=P2_N}
C {lab_pin.sym} 170 860 0 1 {name=l39 lab=plate_r2}
C {lab_pin.sym} 170 830 0 1 {name=l40 lab=VDD}
T {R2 plate on V2 in P1A: as on the V1 side} -40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1030 0 0 {name=MN_R22 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1000 0 1 {name=l41 lab=plate_r2}
C {lab_pin.sym} -20 1030 0 0 {name=l42 lab=P1A}
C {lab_pin.sym} 20 1060 0 1 {name=l43 lab=V2}
C {lab_pin.sym} 20 1030 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 1030 0 0 {name=MP_R22 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1000 0 1 {name=l45 lab=plate_r2}
C {lab_pin.sym} 130 1030 0 0 {name=l46 lab=P1A_N}
C {lab_pin.sym} 170 1060 0 1 {name=l47 lab=V2}
C {lab_pin.sym} 170 1030 0 1 {name=l48 lab=VDD}
T {UNIT CAPACITORS} 360 -120 0 0 0.3 0.3 {}
T {Cu = 6.84 x 6.84 um of cap_mim_m3_1, 97.7 fF, so ten units at 1.024 MHz make R1 = 1.0 MOhm
and one makes R2 = 10 MOhm. Each unit is its own instance for its own mismatch draw.
Top plate (c0) on the switched node, bottom plate to VSS.} 360 -100 0 0 0.2 0.2 {}
T {sc_in, ten units} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 30 0 0 {name=C_IN0 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l49 lab=plate_in}
C {lab_pin.sym} 380 60 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 30 0 0 {name=C_IN1 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l51 lab=plate_in}
C {lab_pin.sym} 460 60 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 30 0 0 {name=C_IN2 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l53 lab=plate_in}
C {lab_pin.sym} 540 60 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 30 0 0 {name=C_IN3 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l55 lab=plate_in}
C {lab_pin.sym} 620 60 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 30 0 0 {name=C_IN4 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l57 lab=plate_in}
C {lab_pin.sym} 700 60 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 30 0 0 {name=C_IN5 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l59 lab=plate_in}
C {lab_pin.sym} 780 60 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 30 0 0 {name=C_IN6 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l61 lab=plate_in}
C {lab_pin.sym} 860 60 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 30 0 0 {name=C_IN7 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l63 lab=plate_in}
C {lab_pin.sym} 940 60 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 30 0 0 {name=C_IN8 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l65 lab=plate_in}
C {lab_pin.sym} 1020 60 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 30 0 0 {name=C_IN9 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l67 lab=plate_in}
C {lab_pin.sym} 1100 60 0 0 {name=l68 lab=VSS}
T {sc_fb, ten units} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 430 0 0 {name=C_FB0 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l69 lab=plate_fb}
C {lab_pin.sym} 380 460 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 430 0 0 {name=C_FB1 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 400 0 0 {name=l71 lab=plate_fb}
C {lab_pin.sym} 460 460 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 430 0 0 {name=C_FB2 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 400 0 0 {name=l73 lab=plate_fb}
C {lab_pin.sym} 540 460 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 430 0 0 {name=C_FB3 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 400 0 0 {name=l75 lab=plate_fb}
C {lab_pin.sym} 620 460 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 430 0 0 {name=C_FB4 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 400 0 0 {name=l77 lab=plate_fb}
C {lab_pin.sym} 700 460 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 430 0 0 {name=C_FB5 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l79 lab=plate_fb}
C {lab_pin.sym} 780 460 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 430 0 0 {name=C_FB6 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 400 0 0 {name=l81 lab=plate_fb}
C {lab_pin.sym} 860 460 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 430 0 0 {name=C_FB7 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 400 0 0 {name=l83 lab=plate_fb}
C {lab_pin.sym} 940 460 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 430 0 0 {name=C_FB8 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l85 lab=plate_fb}
C {lab_pin.sym} 1020 460 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 430 0 0 {name=C_FB9 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 400 0 0 {name=l87 lab=plate_fb}
C {lab_pin.sym} 1100 460 0 0 {name=l88 lab=VSS}
T {sc_r2, one unit} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 830 0 0 {name=C_R20 model=cap_mim_m3_1 W=6.84 L=6.84 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l89 lab=plate_r2}
C {lab_pin.sym} 380 860 0 0 {name=l90 lab=VSS}
T {LOOP CAPACITORS} 360 940 0 0 0.3 0.3 {}
T {C1 = 10 pF, 70.56 um square (2 fF/um2 on the drawn size plus 0.15 um).
C2 = 10 pF as well, the plan's value, near the best SNDR of the review's ideal loop.} 360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 1030 0 0 {name=C1 model=cap_mim_m3_1 W=70.56 L=70.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l91 lab=v1}
C {lab_pin.sym} 380 1060 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1030 0 0 {name=C2 model=cap_mim_m3_1 W=70.56 L=70.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 1000 0 0 {name=l93 lab=V2}
C {lab_pin.sym} 540 1060 0 0 {name=l94 lab=VSS}
T {WIRE LOAD ESTIMATES} 1240 -120 0 0 0.3 0.3 {}
T {V1 reaches three gates and C1 across the array. Plates get equal loads, so the A/B ratio holds.} 1240 -100 0 0 0.2 0.2 {}
C {capa.sym} 1260 30 0 0 {name=CW_V1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 0 0 0 {name=l95 lab=v1}
C {lab_pin.sym} 1260 60 0 0 {name=l96 lab=VSS}
C {capa.sym} 1340 30 0 0 {name=CW_V2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1340 0 0 0 {name=l97 lab=V2}
C {lab_pin.sym} 1340 60 0 0 {name=l98 lab=VSS}
C {capa.sym} 1260 230 0 0 {name=CW_IN m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 200 0 0 {name=l99 lab=plate_in}
C {lab_pin.sym} 1260 260 0 0 {name=l100 lab=VSS}
C {capa.sym} 1340 230 0 0 {name=CW_FB m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1340 200 0 0 {name=l101 lab=plate_fb}
C {lab_pin.sym} 1340 260 0 0 {name=l102 lab=VSS}
C {capa.sym} 1420 230 0 0 {name=CW_R2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1420 200 0 0 {name=l103 lab=plate_r2}
C {lab_pin.sym} 1420 260 0 0 {name=l104 lab=VSS}
