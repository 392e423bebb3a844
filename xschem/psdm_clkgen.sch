v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 340 0 0 {name=p1 lab=CLK}
C {opin.sym} 3700 340 0 0 {name=p2 lab=P1}
C {opin.sym} 3280 340 0 0 {name=p3 lab=P1_N}
C {opin.sym} 4140 1940 0 0 {name=p4 lab=P1A}
C {opin.sym} 3720 1940 0 0 {name=p5 lab=P1A_N}
C {opin.sym} 4140 2740 0 0 {name=p6 lab=P1B}
C {opin.sym} 3720 2740 0 0 {name=p7 lab=P1B_N}
C {opin.sym} 3700 1140 0 0 {name=p8 lab=P2}
C {opin.sym} 3280 1140 0 0 {name=p9 lab=P2_N}
C {opin.sym} 4520 1140 0 0 {name=p10 lab=P1E}
C {iopin.sym} 0 -440 0 0 {name=p11 lab=VDD}
C {iopin.sym} 0 -380 0 0 {name=p12 lab=VSS}
T {INPUT} 140 -120 0 0 0.4 0.4 {}
T {minimum, light load on CLK} 250 240 0 0 0.2 0.2 {}
T {minimum, light load on CLK} 250 400 0 0 0.2 0.2 {}
T {minimum, logic only} 610 240 0 0 0.2 0.2 {}
T {minimum, logic only} 610 400 0 0 0.2 0.2 {}
T {P1 CHAIN} 980 -120 0 0 0.4 0.4 {}
T {minimum, logic only} 1150 140 0 0 0.2 0.2 {}
T {minimum, logic only} 1150 240 0 0 0.2 0.2 {}
T {minimum, logic only} 1150 400 0 0 0.2 0.2 {}
T {minimum, logic only} 1410 400 0 0 0.2 0.2 {}
T {L=2 holds P1 past the fall
of P1E} 1770 240 0 0 0.2 0.2 {}
T {L=3, first part of the P2 to
P1 gap, loaded by M12. Its slow
edge also keeps P1A's spread
over the corners within 2.8} 1770 400 0 0 0.2 0.2 {}
T {L=2.5, rest of the P2 to P1 gap.
Its edge starts the ramp, and
a longer device shortened P1A
at ff and -40 C} 2130 240 0 0 0.2 0.2 {}
T {minimum, this edge ends P1
and sets no gap} 2130 400 0 0 0.2 0.2 {}
T {minimum, restores the slow
edge} 2490 240 0 0 0.2 0.2 {}
T {minimum, restores the slow
edge} 2490 400 0 0 0.2 0.2 {}
T {minimum, logic only} 2850 240 0 0 0.2 0.2 {}
T {minimum, logic only} 2850 400 0 0 0.2 0.2 {}
T {LINE DRIVERS} 3040 -120 0 0 0.4 0.4 {}
T {minimum, drives up to 25 fF of
gates and wire} 3210 240 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3210 400 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3630 240 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3630 400 0 0 0.2 0.2 {}
T {P2 CHAIN} 980 680 0 0 0.4 0.4 {}
T {minimum, logic only} 1150 940 0 0 0.2 0.2 {}
T {minimum, logic only} 1150 1040 0 0 0.2 0.2 {}
T {minimum, logic only} 1150 1200 0 0 0.2 0.2 {}
T {minimum, logic only} 1410 1200 0 0 0.2 0.2 {}
T {minimum, the end of P2
sets no gap} 1770 1040 0 0 0.2 0.2 {}
T {L=2.2, P1E returns after it
once P1 has ended} 1770 1200 0 0 0.2 0.2 {}
T {L=2.2, rest of the P1 to P2 gap} 2130 1040 0 0 0.2 0.2 {}
T {minimum, the end of P2
sets no gap} 2130 1200 0 0 0.2 0.2 {}
T {minimum, restores the slow
edge} 2490 1040 0 0 0.2 0.2 {}
T {minimum, restores the slow
edge} 2490 1200 0 0 0.2 0.2 {}
T {minimum, logic only} 2850 1040 0 0 0.2 0.2 {}
T {minimum, logic only} 2850 1200 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3210 1040 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3210 1200 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3630 1040 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3630 1200 0 0 0.2 0.2 {}
T {P1E} 4020 680 0 0 0.4 0.4 {}
T {minimum, P1E high once P2 is
under way} 4190 1040 0 0 0.2 0.2 {}
T {minimum, drives one 1/0.15
gate and its wire} 4190 1200 0 0 0.2 0.2 {}
T {minimum, drives one 1/0.15
gate and its wire} 4190 1300 0 0 0.2 0.2 {}
T {minimum, P1E high while CLK is
high} 4450 1040 0 0 0.2 0.2 {}
T {P1A RAMP} 980 1480 0 0 0.4 0.4 {}
T {minimum, switch on the supply
side keeps the long channel
charge off the ramp} 1150 1640 0 0 0.2 0.2 {}
T {L=12.2, two in series set the
ramp current and so the length
of P1A} 1150 1740 0 0 0.2 0.2 {}
T {L=12.2, two in series set the
ramp current and so the length
of P1A} 1150 1840 0 0 0.2 0.2 {}
T {minimum, clears the ramp early
in P2} 1150 2000 0 0 0.2 0.2 {}
T {L=2 limits crowbar on the slow
ramp} 1510 1840 0 0 0.2 0.2 {}
T {L=2 limits crowbar on the slow
ramp} 1510 2000 0 0 0.2 0.2 {}
T {minimum, restores the slow
edge} 1870 1840 0 0 0.2 0.2 {}
T {minimum, restores the slow
edge} 1870 2000 0 0 0.2 0.2 {}
T {minimum, logic only} 2230 1840 0 0 0.2 0.2 {}
T {minimum, logic only} 2230 2000 0 0 0.2 0.2 {}
T {GATING} 2420 1480 0 0 0.4 0.4 {}
T {minimum, logic only} 2670 1840 0 0 0.2 0.2 {}
T {minimum, logic only} 2670 2000 0 0 0.2 0.2 {}
T {minimum, logic only} 2670 2100 0 0 0.2 0.2 {}
T {minimum, logic only} 2930 1840 0 0 0.2 0.2 {}
T {minimum, logic only} 3290 1840 0 0 0.2 0.2 {}
T {minimum, logic only} 3290 2000 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3650 1840 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3650 2000 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 4070 1840 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 4070 2000 0 0 0.2 0.2 {}
T {P1A TO P1B GAP} 1340 2280 0 0 0.4 0.4 {}
T {L=2 delays P1B after P1A} 1510 2640 0 0 0.2 0.2 {}
T {L=2 sets no gap but loads the
detector as before, and its
load is part of P1A} 1510 2800 0 0 0.2 0.2 {}
T {minimum, P1B ends with p1_int} 1870 2640 0 0 0.2 0.2 {}
T {L=1.5, rest of the P1A to P1B gap} 1870 2800 0 0 0.2 0.2 {}
T {minimum, restores the slow
edge} 2230 2640 0 0 0.2 0.2 {}
T {minimum, restores the slow
edge} 2230 2800 0 0 0.2 0.2 {}
T {minimum, logic only} 2670 2640 0 0 0.2 0.2 {}
T {minimum, logic only} 2670 2800 0 0 0.2 0.2 {}
T {minimum, logic only} 2670 2900 0 0 0.2 0.2 {}
T {minimum, logic only} 2930 2640 0 0 0.2 0.2 {}
T {minimum, logic only} 3290 2640 0 0 0.2 0.2 {}
T {minimum, logic only} 3290 2800 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3650 2640 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 3650 2800 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 4070 2640 0 0 0.2 0.2 {}
T {minimum, drives up to 25 fF of
gates and wire} 4070 2800 0 0 0.2 0.2 {}
T {END OF P1} 4460 2280 0 0 0.4 0.4 {}
T {minimum, logic only} 4630 2640 0 0 0.2 0.2 {}
T {minimum, logic only} 4630 2800 0 0 0.2 0.2 {}
T {minimum, logic only} 4630 2900 0 0 0.2 0.2 {}
T {minimum, logic only} 4890 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 260 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 420 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 280 340 0 0 {name=l4 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 680 340 0 1 {name=l5 sig_type=std_logic lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 260 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 420 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 160 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1340 420 0 0 {name=l11 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1080 340 0 0 {name=l12 sig_type=std_logic lab=p2_int}
C {sky130_fd_pr/pfet_01v8.sym} 1720 260 0 0 {name=M10 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 420 0 0 {name=M9 L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 260 0 0 {name=M12 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 420 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2440 260 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 420 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 260 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2520 340 0 0 {name=l21 sig_type=std_logic lab=p1_int_n}
C {sky130_fd_pr/pfet_01v8.sym} 3160 260 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 420 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2880 340 0 0 {name=l24 sig_type=std_logic lab=p1_int}
C {sky130_fd_pr/pfet_01v8.sym} 3580 260 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3580 420 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3560 340 0 0 {name=l27 sig_type=std_logic lab=p1_int_n}
C {lab_pin.sym} 0 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 580 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1060 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1220 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1220 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 960 0 0 {name=l34 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 1340 1220 0 0 {name=l35 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 1080 1140 0 0 {name=l36 sig_type=std_logic lab=p1_any}
C {sky130_fd_pr/pfet_01v8.sym} 1720 1060 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1220 0 0 {name=M21 L=2.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1060 0 0 {name=M24 L=2.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1220 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1800 1140 0 0 {name=l41 sig_type=std_logic lab=p2_delay_n}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1060 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1220 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1060 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1220 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2520 1140 0 0 {name=l46 sig_type=std_logic lab=p2_int_n}
C {sky130_fd_pr/pfet_01v8.sym} 3160 1060 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 1220 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2880 1140 0 0 {name=l49 sig_type=std_logic lab=p2_int}
C {sky130_fd_pr/pfet_01v8.sym} 3580 1060 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1220 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3560 1140 0 0 {name=l52 sig_type=std_logic lab=p2_int_n}
C {sky130_fd_pr/pfet_01v8.sym} 4140 1060 0 0 {name=M78 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4140 1220 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4140 1320 0 0 {name=M80 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1060 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 1220 0 0 {name=l57 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 4380 1060 0 0 {name=l58 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 4020 1140 0 0 {name=l59 sig_type=std_logic lab=p2_delay_n}
C {lab_pin.sym} 0 800 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1380 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1660 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1760 0 0 {name=M30 L=12.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1860 0 0 {name=M31 L=12.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2020 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1660 0 0 {name=l66 sig_type=std_logic lab=p1_int_n}
C {lab_pin.sym} 1080 2020 0 0 {name=l67 sig_type=std_logic lab=p1_int_n}
C {lab_pin.sym} 1080 1810 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1860 0 0 {name=M34 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2020 0 0 {name=M33 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1180 1940 0 0 {name=l71 sig_type=std_logic lab=ramp}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1860 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2020 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1540 1940 0 0 {name=l74 sig_type=std_logic lab=ramp_out_n}
C {sky130_fd_pr/pfet_01v8.sym} 2180 1860 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 2020 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 1860 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 2020 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 2120 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1860 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 2020 0 0 {name=l81 sig_type=std_logic lab=p1_int}
C {lab_pin.sym} 2860 1860 0 0 {name=l82 sig_type=std_logic lab=p1_int}
C {sky130_fd_pr/pfet_01v8.sym} 3240 1860 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 2020 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2960 1940 0 0 {name=l85 sig_type=std_logic lab=p1a_int_n}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1860 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2020 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4020 1860 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 2020 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 1940 0 0 {name=l90 sig_type=std_logic lab=p1a_int_n}
C {lab_pin.sym} 0 1600 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2180 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2660 0 0 {name=M40 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2820 0 0 {name=M39 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 2740 0 0 {name=l95 sig_type=std_logic lab=ramp_out_n}
C {sky130_fd_pr/pfet_01v8.sym} 1820 2660 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2820 0 0 {name=M41 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2180 2660 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 2820 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 2660 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 2820 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 2920 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 2660 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 2820 0 0 {name=l104 sig_type=std_logic lab=p1_int}
C {lab_pin.sym} 2860 2660 0 0 {name=l105 sig_type=std_logic lab=p1_int}
C {sky130_fd_pr/pfet_01v8.sym} 3240 2660 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 2820 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2960 2740 0 0 {name=l108 sig_type=std_logic lab=p1b_int_n}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2660 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2820 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4020 2660 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4020 2820 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 2740 0 0 {name=l113 sig_type=std_logic lab=p1b_int_n}
C {sky130_fd_pr/pfet_01v8.sym} 4580 2660 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4580 2820 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4580 2920 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4840 2660 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 2820 0 0 {name=l118 sig_type=std_logic lab=p1_int_n}
C {lab_pin.sym} 4820 2660 0 0 {name=l119 sig_type=std_logic lab=p1_int_n}
C {lab_pin.sym} 4460 2740 0 0 {name=l120 sig_type=std_logic lab=p1b_int_n}
C {lab_pin.sym} 4960 2740 0 1 {name=l121 sig_type=std_logic lab=p1_any}
C {lab_pin.sym} 0 2400 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2980 0 0 {name=l123 sig_type=std_logic lab=VSS}
N 220 260 240 260 {}
N 580 260 600 260 {}
N 1120 260 1140 260 {}
N 1740 260 1760 260 {}
N 2100 260 2120 260 {}
N 2460 260 2480 260 {}
N 2820 260 2840 260 {}
N 3180 260 3200 260 {}
N 3600 260 3620 260 {}
N 240 0 240 260 {}
N 240 420 240 580 {}
N 220 0 220 230 {}
N 220 290 220 340 {}
N 220 340 220 390 {}
N 220 450 220 580 {}
N 220 420 240 420 {}
N 580 420 600 420 {}
N 1120 420 1140 420 {}
N 1380 420 1400 420 {}
N 1740 420 1760 420 {}
N 2100 420 2120 420 {}
N 2460 420 2480 420 {}
N 2820 420 2840 420 {}
N 3180 420 3200 420 {}
N 3600 420 3620 420 {}
N 180 260 180 340 {}
N 180 340 180 420 {}
N 60 340 180 340 {}
N 220 340 280 340 {}
N 280 340 540 340 {}
N 580 340 680 340 {}
N 1120 340 1380 340 {}
N 1380 340 1700 340 {}
N 1740 340 2060 340 {}
N 2100 340 2420 340 {}
N 2460 340 2520 340 {}
N 2520 340 2780 340 {}
N 2820 340 2880 340 {}
N 2880 340 3140 340 {}
N 3180 340 3280 340 {}
N 3600 340 3700 340 {}
N 600 0 600 260 {}
N 600 420 600 580 {}
N 580 0 580 230 {}
N 580 290 580 340 {}
N 580 340 580 390 {}
N 580 450 580 580 {}
N 540 260 540 340 {}
N 540 340 540 420 {}
N 1120 160 1140 160 {}
N 1140 0 1140 160 {}
N 1140 160 1140 260 {}
N 1140 420 1140 580 {}
N 1140 800 1140 960 {}
N 1140 960 1140 1060 {}
N 1140 1220 1140 1380 {}
N 1140 1600 1140 1660 {}
N 1140 1660 1140 1760 {}
N 1140 1760 1140 1860 {}
N 1140 2020 1140 2180 {}
N 1120 0 1120 130 {}
N 1120 190 1120 230 {}
N 1120 290 1120 340 {}
N 1120 340 1120 390 {}
N 1120 450 1120 580 {}
N 1120 800 1120 930 {}
N 1120 990 1120 1030 {}
N 1120 1090 1120 1140 {}
N 1120 1140 1120 1190 {}
N 1120 1250 1120 1380 {}
N 1120 1600 1120 1630 {}
N 1120 1690 1120 1730 {}
N 1120 1790 1120 1830 {}
N 1120 1890 1120 1940 {}
N 1120 1940 1120 1990 {}
N 1120 2050 1120 2180 {}
N 1080 260 1080 340 {}
N 1080 340 1080 420 {}
N 1080 1060 1080 1140 {}
N 1080 1140 1080 1220 {}
N 1080 1760 1080 1810 {}
N 1080 1810 1080 1860 {}
N 1400 420 1400 580 {}
N 1400 1220 1400 1380 {}
N 1380 340 1380 390 {}
N 1380 450 1380 580 {}
N 1380 1140 1380 1190 {}
N 1380 1250 1380 1380 {}
N 1760 0 1760 260 {}
N 1760 420 1760 580 {}
N 1760 800 1760 1060 {}
N 1760 1220 1760 1380 {}
N 1740 0 1740 230 {}
N 1740 290 1740 340 {}
N 1740 340 1740 390 {}
N 1740 450 1740 580 {}
N 1740 800 1740 1030 {}
N 1740 1090 1740 1140 {}
N 1740 1140 1740 1190 {}
N 1740 1250 1740 1380 {}
N 1700 260 1700 340 {}
N 1700 340 1700 420 {}
N 1700 1060 1700 1140 {}
N 1700 1140 1700 1220 {}
N 2120 0 2120 260 {}
N 2120 420 2120 580 {}
N 2120 800 2120 1060 {}
N 2120 1220 2120 1380 {}
N 2100 0 2100 230 {}
N 2100 290 2100 340 {}
N 2100 340 2100 390 {}
N 2100 450 2100 580 {}
N 2100 800 2100 1030 {}
N 2100 1090 2100 1140 {}
N 2100 1140 2100 1190 {}
N 2100 1250 2100 1380 {}
N 2060 260 2060 340 {}
N 2060 340 2060 420 {}
N 2060 1060 2060 1140 {}
N 2060 1140 2060 1220 {}
N 2480 0 2480 260 {}
N 2480 420 2480 580 {}
N 2480 800 2480 1060 {}
N 2480 1220 2480 1380 {}
N 2460 0 2460 230 {}
N 2460 290 2460 340 {}
N 2460 340 2460 390 {}
N 2460 450 2460 580 {}
N 2460 800 2460 1030 {}
N 2460 1090 2460 1140 {}
N 2460 1140 2460 1190 {}
N 2460 1250 2460 1380 {}
N 2420 260 2420 340 {}
N 2420 340 2420 420 {}
N 2420 1060 2420 1140 {}
N 2420 1140 2420 1220 {}
N 2840 0 2840 260 {}
N 2840 420 2840 580 {}
N 2840 800 2840 1060 {}
N 2840 1220 2840 1380 {}
N 2820 0 2820 230 {}
N 2820 290 2820 340 {}
N 2820 340 2820 390 {}
N 2820 450 2820 580 {}
N 2820 800 2820 1030 {}
N 2820 1090 2820 1140 {}
N 2820 1140 2820 1190 {}
N 2820 1250 2820 1380 {}
N 2780 260 2780 340 {}
N 2780 340 2780 420 {}
N 2780 1060 2780 1140 {}
N 2780 1140 2780 1220 {}
N 3200 0 3200 260 {}
N 3200 420 3200 580 {}
N 3200 800 3200 1060 {}
N 3200 1220 3200 1380 {}
N 3180 0 3180 230 {}
N 3180 290 3180 340 {}
N 3180 340 3180 390 {}
N 3180 450 3180 580 {}
N 3180 800 3180 1030 {}
N 3180 1090 3180 1140 {}
N 3180 1140 3180 1190 {}
N 3180 1250 3180 1380 {}
N 3140 260 3140 340 {}
N 3140 340 3140 420 {}
N 3140 1060 3140 1140 {}
N 3140 1140 3140 1220 {}
N 3620 0 3620 260 {}
N 3620 420 3620 580 {}
N 3620 800 3620 1060 {}
N 3620 1220 3620 1380 {}
N 3620 1600 3620 1830 {}
N 3620 1890 3620 1940 {}
N 3620 1940 3620 1990 {}
N 3620 2050 3620 2180 {}
N 3620 2400 3620 2630 {}
N 3620 2690 3620 2740 {}
N 3620 2740 3620 2790 {}
N 3620 2850 3620 2980 {}
N 3600 0 3600 230 {}
N 3600 290 3600 340 {}
N 3600 340 3600 390 {}
N 3600 450 3600 580 {}
N 3600 800 3600 1030 {}
N 3600 1090 3600 1140 {}
N 3600 1140 3600 1190 {}
N 3600 1250 3600 1380 {}
N 3560 260 3560 340 {}
N 3560 340 3560 420 {}
N 3560 1060 3560 1140 {}
N 3560 1140 3560 1220 {}
N 0 0 220 0 {}
N 220 0 240 0 {}
N 240 0 580 0 {}
N 580 0 600 0 {}
N 600 0 1120 0 {}
N 1120 0 1140 0 {}
N 1140 0 1740 0 {}
N 1740 0 1760 0 {}
N 1760 0 2100 0 {}
N 2100 0 2120 0 {}
N 2120 0 2460 0 {}
N 2460 0 2480 0 {}
N 2480 0 2820 0 {}
N 2820 0 2840 0 {}
N 2840 0 3180 0 {}
N 3180 0 3200 0 {}
N 3200 0 3600 0 {}
N 3600 0 3620 0 {}
N 3620 0 4080 0 {}
N 0 580 220 580 {}
N 220 580 240 580 {}
N 240 580 580 580 {}
N 580 580 600 580 {}
N 600 580 1120 580 {}
N 1120 580 1140 580 {}
N 1140 580 1380 580 {}
N 1380 580 1400 580 {}
N 1400 580 1740 580 {}
N 1740 580 1760 580 {}
N 1760 580 2100 580 {}
N 2100 580 2120 580 {}
N 2120 580 2460 580 {}
N 2460 580 2480 580 {}
N 2480 580 2820 580 {}
N 2820 580 2840 580 {}
N 2840 580 3180 580 {}
N 3180 580 3200 580 {}
N 3200 580 3600 580 {}
N 3600 580 3620 580 {}
N 3620 580 4080 580 {}
N 1120 960 1140 960 {}
N 1120 1060 1140 1060 {}
N 1740 1060 1760 1060 {}
N 2100 1060 2120 1060 {}
N 2460 1060 2480 1060 {}
N 2820 1060 2840 1060 {}
N 3180 1060 3200 1060 {}
N 3600 1060 3620 1060 {}
N 4020 1060 4120 1060 {}
N 4160 1060 4180 1060 {}
N 4420 1060 4440 1060 {}
N 1120 1220 1140 1220 {}
N 1380 1220 1400 1220 {}
N 1740 1220 1760 1220 {}
N 2100 1220 2120 1220 {}
N 2460 1220 2480 1220 {}
N 2820 1220 2840 1220 {}
N 3180 1220 3200 1220 {}
N 3600 1220 3620 1220 {}
N 4160 1220 4180 1220 {}
N 1120 1140 1380 1140 {}
N 1380 1140 1700 1140 {}
N 1740 1140 1800 1140 {}
N 1800 1140 2060 1140 {}
N 2100 1140 2420 1140 {}
N 2460 1140 2520 1140 {}
N 2520 1140 2780 1140 {}
N 2820 1140 2880 1140 {}
N 2880 1140 3140 1140 {}
N 3180 1140 3280 1140 {}
N 3600 1140 3700 1140 {}
N 4160 1140 4420 1140 {}
N 4420 1140 4520 1140 {}
N 4180 800 4180 1060 {}
N 4180 1220 4180 1320 {}
N 4180 1320 4180 1380 {}
N 4160 800 4160 1030 {}
N 4160 1090 4160 1140 {}
N 4160 1140 4160 1190 {}
N 4160 1250 4160 1290 {}
N 4160 1350 4160 1380 {}
N 4020 1320 4120 1320 {}
N 4160 1320 4180 1320 {}
N 4440 800 4440 1060 {}
N 4420 800 4420 1030 {}
N 4420 1090 4420 1140 {}
N 4020 1060 4020 1140 {}
N 4020 1140 4020 1320 {}
N 0 800 1120 800 {}
N 1120 800 1140 800 {}
N 1140 800 1740 800 {}
N 1740 800 1760 800 {}
N 1760 800 2100 800 {}
N 2100 800 2120 800 {}
N 2120 800 2460 800 {}
N 2460 800 2480 800 {}
N 2480 800 2820 800 {}
N 2820 800 2840 800 {}
N 2840 800 3180 800 {}
N 3180 800 3200 800 {}
N 3200 800 3600 800 {}
N 3600 800 3620 800 {}
N 3620 800 4160 800 {}
N 4160 800 4180 800 {}
N 4180 800 4420 800 {}
N 4420 800 4440 800 {}
N 4440 800 4640 800 {}
N 0 1380 1120 1380 {}
N 1120 1380 1140 1380 {}
N 1140 1380 1380 1380 {}
N 1380 1380 1400 1380 {}
N 1400 1380 1740 1380 {}
N 1740 1380 1760 1380 {}
N 1760 1380 2100 1380 {}
N 2100 1380 2120 1380 {}
N 2120 1380 2460 1380 {}
N 2460 1380 2480 1380 {}
N 2480 1380 2820 1380 {}
N 2820 1380 2840 1380 {}
N 2840 1380 3180 1380 {}
N 3180 1380 3200 1380 {}
N 3200 1380 3600 1380 {}
N 3600 1380 3620 1380 {}
N 3620 1380 4160 1380 {}
N 4160 1380 4180 1380 {}
N 4180 1380 4640 1380 {}
N 1120 1660 1140 1660 {}
N 1120 1760 1140 1760 {}
N 1120 1860 1140 1860 {}
N 1480 1860 1500 1860 {}
N 1840 1860 1860 1860 {}
N 2200 1860 2220 1860 {}
N 2500 1860 2600 1860 {}
N 2640 1860 2660 1860 {}
N 2900 1860 2920 1860 {}
N 3260 1860 3280 1860 {}
N 3620 1860 3640 1860 {}
N 4040 1860 4060 1860 {}
N 1120 2020 1140 2020 {}
N 1480 2020 1500 2020 {}
N 1840 2020 1860 2020 {}
N 2200 2020 2220 2020 {}
N 2640 2020 2660 2020 {}
N 3260 2020 3280 2020 {}
N 3620 2020 3640 2020 {}
N 4040 2020 4060 2020 {}
N 1500 1600 1500 1860 {}
N 1500 2020 1500 2180 {}
N 1500 2400 1500 2660 {}
N 1500 2820 1500 2980 {}
N 1480 1600 1480 1830 {}
N 1480 1890 1480 1940 {}
N 1480 1940 1480 1990 {}
N 1480 2050 1480 2180 {}
N 1480 2400 1480 2630 {}
N 1480 2690 1480 2740 {}
N 1480 2740 1480 2790 {}
N 1480 2850 1480 2980 {}
N 1440 1860 1440 1940 {}
N 1440 1940 1440 2020 {}
N 1440 2660 1440 2740 {}
N 1440 2740 1440 2820 {}
N 1120 1940 1180 1940 {}
N 1180 1940 1440 1940 {}
N 1480 1940 1540 1940 {}
N 1540 1940 1800 1940 {}
N 1840 1940 2160 1940 {}
N 2200 1940 2500 1940 {}
N 2640 1940 2900 1940 {}
N 2900 1940 2960 1940 {}
N 2960 1940 3220 1940 {}
N 3260 1940 3580 1940 {}
N 3620 1940 3720 1940 {}
N 4040 1940 4140 1940 {}
N 1860 1600 1860 1860 {}
N 1860 2020 1860 2180 {}
N 1860 2400 1860 2660 {}
N 1860 2820 1860 2980 {}
N 1840 1600 1840 1830 {}
N 1840 1890 1840 1940 {}
N 1840 1940 1840 1990 {}
N 1840 2050 1840 2180 {}
N 1840 2400 1840 2630 {}
N 1840 2690 1840 2740 {}
N 1840 2740 1840 2790 {}
N 1840 2850 1840 2980 {}
N 1800 1860 1800 1940 {}
N 1800 1940 1800 2020 {}
N 1800 2660 1800 2740 {}
N 1800 2740 1800 2820 {}
N 2220 1600 2220 1860 {}
N 2220 2020 2220 2180 {}
N 2220 2400 2220 2660 {}
N 2220 2820 2220 2980 {}
N 2200 1600 2200 1830 {}
N 2200 1890 2200 1940 {}
N 2200 1940 2200 1990 {}
N 2200 2050 2200 2180 {}
N 2200 2400 2200 2630 {}
N 2200 2690 2200 2740 {}
N 2200 2740 2200 2790 {}
N 2200 2850 2200 2980 {}
N 2160 1860 2160 1940 {}
N 2160 1940 2160 2020 {}
N 2160 2660 2160 2740 {}
N 2160 2740 2160 2820 {}
N 2660 1600 2660 1860 {}
N 2660 2020 2660 2120 {}
N 2660 2120 2660 2180 {}
N 2660 2400 2660 2660 {}
N 2660 2820 2660 2920 {}
N 2660 2920 2660 2980 {}
N 2640 1600 2640 1830 {}
N 2640 1890 2640 1940 {}
N 2640 1940 2640 1990 {}
N 2640 2050 2640 2090 {}
N 2640 2150 2640 2180 {}
N 2640 2400 2640 2630 {}
N 2640 2690 2640 2740 {}
N 2640 2740 2640 2790 {}
N 2640 2850 2640 2890 {}
N 2640 2950 2640 2980 {}
N 2500 2120 2600 2120 {}
N 2640 2120 2660 2120 {}
N 2920 1600 2920 1860 {}
N 2920 2400 2920 2660 {}
N 2900 1600 2900 1830 {}
N 2900 1890 2900 1940 {}
N 2900 2400 2900 2630 {}
N 2900 2690 2900 2740 {}
N 2500 1860 2500 1940 {}
N 2500 1940 2500 2120 {}
N 2500 2660 2500 2740 {}
N 2500 2740 2500 2920 {}
N 3280 1600 3280 1860 {}
N 3280 2020 3280 2180 {}
N 3280 2400 3280 2660 {}
N 3280 2820 3280 2980 {}
N 3260 1600 3260 1830 {}
N 3260 1890 3260 1940 {}
N 3260 1940 3260 1990 {}
N 3260 2050 3260 2180 {}
N 3260 2400 3260 2630 {}
N 3260 2690 3260 2740 {}
N 3260 2740 3260 2790 {}
N 3260 2850 3260 2980 {}
N 3220 1860 3220 1940 {}
N 3220 1940 3220 2020 {}
N 3220 2660 3220 2740 {}
N 3220 2740 3220 2820 {}
N 3640 1600 3640 1860 {}
N 3640 2020 3640 2180 {}
N 3640 2400 3640 2660 {}
N 3640 2820 3640 2980 {}
N 3580 1860 3580 1940 {}
N 3580 1940 3580 2020 {}
N 3580 2660 3580 2740 {}
N 3580 2740 3580 2820 {}
N 4060 1600 4060 1860 {}
N 4060 2020 4060 2180 {}
N 4060 2400 4060 2660 {}
N 4060 2820 4060 2980 {}
N 4040 1600 4040 1830 {}
N 4040 1890 4040 1940 {}
N 4040 1940 4040 1990 {}
N 4040 2050 4040 2180 {}
N 4040 2400 4040 2630 {}
N 4040 2690 4040 2740 {}
N 4040 2740 4040 2790 {}
N 4040 2850 4040 2980 {}
N 4000 1860 4000 1940 {}
N 4000 1940 4000 2020 {}
N 4000 2660 4000 2740 {}
N 4000 2740 4000 2820 {}
N 0 1600 1120 1600 {}
N 1120 1600 1140 1600 {}
N 1140 1600 1480 1600 {}
N 1480 1600 1500 1600 {}
N 1500 1600 1840 1600 {}
N 1840 1600 1860 1600 {}
N 1860 1600 2200 1600 {}
N 2200 1600 2220 1600 {}
N 2220 1600 2640 1600 {}
N 2640 1600 2660 1600 {}
N 2660 1600 2900 1600 {}
N 2900 1600 2920 1600 {}
N 2920 1600 3260 1600 {}
N 3260 1600 3280 1600 {}
N 3280 1600 3620 1600 {}
N 3620 1600 3640 1600 {}
N 3640 1600 4040 1600 {}
N 4040 1600 4060 1600 {}
N 4060 1600 4520 1600 {}
N 0 2180 1120 2180 {}
N 1120 2180 1140 2180 {}
N 1140 2180 1480 2180 {}
N 1480 2180 1500 2180 {}
N 1500 2180 1840 2180 {}
N 1840 2180 1860 2180 {}
N 1860 2180 2200 2180 {}
N 2200 2180 2220 2180 {}
N 2220 2180 2640 2180 {}
N 2640 2180 2660 2180 {}
N 2660 2180 3260 2180 {}
N 3260 2180 3280 2180 {}
N 3280 2180 3620 2180 {}
N 3620 2180 3640 2180 {}
N 3640 2180 4040 2180 {}
N 4040 2180 4060 2180 {}
N 4060 2180 4520 2180 {}
N 1480 2660 1500 2660 {}
N 1840 2660 1860 2660 {}
N 2200 2660 2220 2660 {}
N 2500 2660 2600 2660 {}
N 2640 2660 2660 2660 {}
N 2900 2660 2920 2660 {}
N 3260 2660 3280 2660 {}
N 3620 2660 3640 2660 {}
N 4040 2660 4060 2660 {}
N 4460 2660 4560 2660 {}
N 4600 2660 4620 2660 {}
N 4860 2660 4880 2660 {}
N 1480 2820 1500 2820 {}
N 1840 2820 1860 2820 {}
N 2200 2820 2220 2820 {}
N 2640 2820 2660 2820 {}
N 3260 2820 3280 2820 {}
N 3620 2820 3640 2820 {}
N 4040 2820 4060 2820 {}
N 4600 2820 4620 2820 {}
N 1480 2740 1800 2740 {}
N 1840 2740 2160 2740 {}
N 2200 2740 2500 2740 {}
N 2640 2740 2900 2740 {}
N 2900 2740 2960 2740 {}
N 2960 2740 3220 2740 {}
N 3260 2740 3580 2740 {}
N 3620 2740 3720 2740 {}
N 4040 2740 4140 2740 {}
N 4600 2740 4860 2740 {}
N 4860 2740 4960 2740 {}
N 2500 2920 2600 2920 {}
N 2640 2920 2660 2920 {}
N 4460 2920 4560 2920 {}
N 4600 2920 4620 2920 {}
N 4620 2400 4620 2660 {}
N 4620 2820 4620 2920 {}
N 4620 2920 4620 2980 {}
N 4600 2400 4600 2630 {}
N 4600 2690 4600 2740 {}
N 4600 2740 4600 2790 {}
N 4600 2850 4600 2890 {}
N 4600 2950 4600 2980 {}
N 4880 2400 4880 2660 {}
N 4860 2400 4860 2630 {}
N 4860 2690 4860 2740 {}
N 4460 2660 4460 2740 {}
N 4460 2740 4460 2920 {}
N 0 2400 1480 2400 {}
N 1480 2400 1500 2400 {}
N 1500 2400 1840 2400 {}
N 1840 2400 1860 2400 {}
N 1860 2400 2200 2400 {}
N 2200 2400 2220 2400 {}
N 2220 2400 2640 2400 {}
N 2640 2400 2660 2400 {}
N 2660 2400 2900 2400 {}
N 2900 2400 2920 2400 {}
N 2920 2400 3260 2400 {}
N 3260 2400 3280 2400 {}
N 3280 2400 3620 2400 {}
N 3620 2400 3640 2400 {}
N 3640 2400 4040 2400 {}
N 4040 2400 4060 2400 {}
N 4060 2400 4600 2400 {}
N 4600 2400 4620 2400 {}
N 4620 2400 4860 2400 {}
N 4860 2400 4880 2400 {}
N 4880 2400 5080 2400 {}
N 0 2980 1480 2980 {}
N 1480 2980 1500 2980 {}
N 1500 2980 1840 2980 {}
N 1840 2980 1860 2980 {}
N 1860 2980 2200 2980 {}
N 2200 2980 2220 2980 {}
N 2220 2980 2640 2980 {}
N 2640 2980 2660 2980 {}
N 2660 2980 3260 2980 {}
N 3260 2980 3280 2980 {}
N 3280 2980 3620 2980 {}
N 3620 2980 3640 2980 {}
N 3640 2980 4040 2980 {}
N 4040 2980 4060 2980 {}
N 4060 2980 4600 2980 {}
N 4600 2980 4620 2980 {}
N 4620 2980 5080 2980 {}
