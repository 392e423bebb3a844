v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -340 -40 0 0 {name=p1 lab=V2}
C {ipin.sym} 340 -40 0 1 {name=p2 lab=VREF}
C {ipin.sym} -800 50 0 0 {name=p3 lab=P1B}
C {opin.sym} 2600 250 0 0 {name=p4 lab=DOUT}
C {opin.sym} 2600 -200 0 0 {name=p5 lab=DOUTB}
C {opin.sym} 2980 -200 0 0 {name=p6 lab=FB}
C {iopin.sym} -800 -300 0 1 {name=p7 lab=VDD}
C {iopin.sym} -800 110 0 1 {name=p8 lab=VSS}
T {STRONGARM} -800 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -740 -240 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -240 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {reset of the pair drain, minimum} -800 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -240 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -240 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {reset, minimum, has over 500 ns} -560 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -240 0 1 {name=M6 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -240 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {latch PMOS, 2 x 0.5, still holds the common-mode dip
of the sense nodes near 0.6 VDD, well above the buffers} -330 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -240 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -240 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {latch PMOS, matched to M6} 120 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -240 0 1 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -240 0 0 {name=l5 sig_type=std_logic lab=VDD}
T {reset, minimum, has over 500 ns} 420 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -240 0 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -240 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {reset of the pair drain, minimum} 660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -140 0 1 {name=M4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -140 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {latch NMOS, 1 x 0.5, small load on the sense nodes} -470 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -140 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -140 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {latch NMOS, matched to M4} 300 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -40 0 0 {name=M2 L=0.9 W=7.2 nf=1 mult=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -200 -40 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {input pair, 7.2 x 0.9 um, short enough that its channel
charge stays small and wide enough for the gain over the latch,
lvt for headroom at VREF = 0.75 V} -660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -40 0 1 {name=M3 L=0.9 W=7.2 nf=1 mult=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -40 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {input pair, matched to M2} 420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 50 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 50 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {foot, wide so that the pair sets the current} 100 40 0 0 0.2 0.2 {}
C {lab_wire.sym} -340 -195 0 0 {name=l12 sig_type=std_logic lab=sense_in}
C {lab_wire.sym} 340 -195 0 0 {name=l13 sig_type=std_logic lab=sense_ref}
C {lab_wire.sym} -400 -90 0 0 {name=l14 sig_type=std_logic lab=drain_in}
C {lab_wire.sym} 400 -90 0 0 {name=l15 sig_type=std_logic lab=drain_ref}
C {lab_wire.sym} -100 20 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} -520 -240 0 0 {name=l17 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -760 -240 0 0 {name=l18 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 520 -240 0 1 {name=l19 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 760 -240 0 1 {name=l20 sig_type=std_logic lab=P1B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 220 0 0 {name=M34 L=0.9 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -400 220 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {dummy finger at the end of the pair array} -540 300 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 220 0 1 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} -440 220 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 220 0 0 {name=M35 L=0.9 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {dummy finger, as M34} 300 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 220 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 220 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {BUFFERS, SR LATCH AND OUTPUTS} 1040 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -310 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -250 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {weak, long L, so the buffer trips only
well below the common-mode dip of the sense nodes} 1225 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {minimum, equal load on both sense nodes} 1225 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -200 0 0 {name=l31 sig_type=std_logic lab=sense_in}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -250 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -250 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {minimum, hides the latch state from the sense nodes} 1645 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -150 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -150 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {weak, long L, so set_n falls only
for a full buffer swing} 1645 -165 0 0 0.2 0.2 {}
C {lab_wire.sym} 1200 -200 0 0 {name=l34 sig_type=std_logic lab=buffer_in}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -250 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -250 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {SR latch, minimum} 2060 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -250 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 -250 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {SR latch, minimum} 2305 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -150 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -150 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {SR latch, minimum} 2065 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -60 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 -60 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {SR latch, minimum} 2065 -75 0 0 0.2 0.2 {}
C {lab_wire.sym} 1960 -105 0 1 {name=l39 sig_type=std_logic lab=q_stack}
C {lab_wire.sym} 1620 -200 0 0 {name=l40 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2160 -250 0 0 {name=l41 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1920 -60 0 0 {name=l42 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -250 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -250 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {minimum, drives 20 fF} 2625 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -150 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -150 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {minimum, drives 20 fF} 2625 -165 0 0 0.2 0.2 {}
C {lab_wire.sym} 2300 -200 0 0 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 140 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 450 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {weak, long L, as M12} 1225 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 300 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {minimum, equal load on both sense nodes} 1225 285 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 250 0 0 {name=l50 sig_type=std_logic lab=sense_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1520 200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 200 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {minimum, hides the latch state from the sense nodes} 1645 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 300 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {weak, long L, as M17} 1645 285 0 0 0.2 0.2 {}
C {lab_wire.sym} 1200 250 0 0 {name=l53 sig_type=std_logic lab=buffer_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1940 200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 200 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {SR latch, minimum} 2060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 200 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 200 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {SR latch, minimum} 2305 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 300 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {SR latch, minimum} 2065 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 390 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 390 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {SR latch, minimum} 2065 375 0 0 0.2 0.2 {}
C {lab_wire.sym} 1960 345 0 1 {name=l58 sig_type=std_logic lab=qb_stack}
C {lab_wire.sym} 1620 250 0 0 {name=l59 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 2160 200 0 0 {name=l60 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 390 0 0 {name=l61 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 200 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {minimum, drives 20 fF} 2625 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 300 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {minimum, drives 20 fF} 2625 285 0 0 0.2 0.2 {}
C {lab_wire.sym} 2300 250 0 0 {name=l64 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -250 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -250 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {FB driver, under 10 kOhm at ss_cold into the 1.1 pF
feedback plate, on only after sense_ref has fallen} 3025 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -150 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -150 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {FB driver, on only after sense_in has fallen} 3025 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 -250 0 0 {name=l67 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 2880 -150 0 0 {name=l68 sig_type=std_logic lab=buffer_in}
N -720 -300 -480 -300 {}
N -480 -300 -200 -300 {}
N -200 -300 200 -300 {}
N 200 -300 480 -300 {}
N 480 -300 720 -300 {}
N -800 -300 -720 -300 {}
N -480 -270 -480 -300 {}
N -720 -270 -720 -300 {}
N -200 -270 -200 -300 {}
N 200 -270 200 -300 {}
N 480 -270 480 -300 {}
N 720 -270 720 -300 {}
N -200 -210 -200 -195 {}
N -200 -195 -200 -180 {}
N -200 -180 -200 -170 {}
N 200 -210 200 -195 {}
N 200 -195 200 -190 {}
N 200 -190 200 -170 {}
N -480 -210 -480 -195 {}
N -480 -195 -340 -195 {}
N -340 -195 -200 -195 {}
N 480 -210 480 -195 {}
N 480 -195 340 -195 {}
N 340 -195 200 -195 {}
N -160 -240 -160 -190 {}
N -160 -190 -160 -140 {}
N 160 -240 160 -180 {}
N 160 -180 160 -140 {}
N -160 -190 200 -190 {}
N -200 -180 160 -180 {}
N -200 -110 -200 -90 {}
N -200 -90 -200 -70 {}
N 200 -110 200 -90 {}
N 200 -90 200 -70 {}
N -720 -210 -720 -90 {}
N -720 -90 -400 -90 {}
N -400 -90 -200 -90 {}
N 720 -210 720 -90 {}
N 720 -90 400 -90 {}
N 400 -90 200 -90 {}
N -200 -10 -200 20 {}
N -200 20 -100 20 {}
N -100 20 0 20 {}
N 0 20 200 20 {}
N 200 20 200 -10 {}
N 0 20 0 20 {}
N 0 80 0 110 {}
N -800 110 0 110 {}
N -340 -40 -240 -40 {}
N 340 -40 240 -40 {}
N -800 50 -40 50 {}
N -400 190 -400 180 {}
N -400 250 -400 260 {}
N -400 180 -320 180 {}
N -320 180 -320 220 {}
N -320 220 -320 260 {}
N -320 260 -400 260 {}
N 440 190 440 180 {}
N 440 250 440 260 {}
N 440 180 520 180 {}
N 520 180 520 220 {}
N 520 220 520 260 {}
N 520 260 440 260 {}
N 1100 -310 1120 -310 {}
N 1120 -310 1540 -310 {}
N 1540 -310 1960 -310 {}
N 1960 -310 2200 -310 {}
N 2200 -310 2520 -310 {}
N 2520 -310 2920 -310 {}
N 2920 -310 2940 -310 {}
N 1120 0 1540 0 {}
N 1540 0 1960 0 {}
N 1960 0 2520 0 {}
N 2520 0 2920 0 {}
N 2920 0 2940 0 {}
N 1080 -250 1080 -200 {}
N 1080 -200 1080 -150 {}
N 1120 -220 1120 -200 {}
N 1120 -200 1120 -180 {}
N 1120 -280 1120 -310 {}
N 1120 -120 1120 0 {}
N 1040 -200 1080 -200 {}
N 1500 -250 1500 -200 {}
N 1500 -200 1500 -150 {}
N 1540 -220 1540 -200 {}
N 1540 -200 1540 -180 {}
N 1540 -280 1540 -310 {}
N 1540 -120 1540 0 {}
N 1120 -200 1200 -200 {}
N 1200 -200 1500 -200 {}
N 1920 -250 1920 -200 {}
N 1920 -200 1920 -150 {}
N 1960 -220 1960 -200 {}
N 1960 -200 1960 -180 {}
N 1960 -200 2200 -200 {}
N 2200 -200 2200 -220 {}
N 1960 -120 1960 -105 {}
N 1960 -105 1960 -90 {}
N 1960 -280 1960 -310 {}
N 2200 -280 2200 -310 {}
N 1960 -30 1960 0 {}
N 1540 -200 1620 -200 {}
N 1620 -200 1920 -200 {}
N 2480 -250 2480 -200 {}
N 2480 -200 2480 -150 {}
N 2520 -220 2520 -200 {}
N 2520 -200 2520 -180 {}
N 2520 -280 2520 -310 {}
N 2520 -120 2520 0 {}
N 2200 -200 2300 -200 {}
N 2300 -200 2480 -200 {}
N 2520 -200 2600 -200 {}
N 1100 140 1120 140 {}
N 1120 140 1540 140 {}
N 1540 140 1960 140 {}
N 1960 140 2200 140 {}
N 2200 140 2520 140 {}
N 1120 450 1540 450 {}
N 1540 450 1960 450 {}
N 1960 450 2520 450 {}
N 1080 200 1080 250 {}
N 1080 250 1080 300 {}
N 1120 230 1120 250 {}
N 1120 250 1120 270 {}
N 1120 170 1120 140 {}
N 1120 330 1120 450 {}
N 1040 250 1080 250 {}
N 1500 200 1500 250 {}
N 1500 250 1500 300 {}
N 1540 230 1540 250 {}
N 1540 250 1540 270 {}
N 1540 170 1540 140 {}
N 1540 330 1540 450 {}
N 1120 250 1200 250 {}
N 1200 250 1500 250 {}
N 1920 200 1920 250 {}
N 1920 250 1920 300 {}
N 1960 230 1960 250 {}
N 1960 250 1960 270 {}
N 1960 250 2200 250 {}
N 2200 250 2200 230 {}
N 1960 330 1960 345 {}
N 1960 345 1960 360 {}
N 1960 170 1960 140 {}
N 2200 170 2200 140 {}
N 1960 420 1960 450 {}
N 1540 250 1620 250 {}
N 1620 250 1920 250 {}
N 2480 200 2480 250 {}
N 2480 250 2480 300 {}
N 2520 230 2520 250 {}
N 2520 250 2520 270 {}
N 2520 170 2520 140 {}
N 2520 330 2520 450 {}
N 2200 250 2300 250 {}
N 2300 250 2480 250 {}
N 2520 250 2600 250 {}
N 2920 -220 2920 -200 {}
N 2920 -200 2920 -180 {}
N 2920 -280 2920 -310 {}
N 2920 -120 2920 0 {}
N 2920 -200 2980 -200 {}
