v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -1200 0 0 {name=p1 lab=CLK}
C {opin.sym} 0 -1160 0 0 {name=p2 lab=P1}
C {opin.sym} 0 -1120 0 0 {name=p3 lab=P1_N}
C {opin.sym} 0 -1080 0 0 {name=p4 lab=P1A}
C {opin.sym} 0 -1040 0 0 {name=p5 lab=P1A_N}
C {opin.sym} 0 -1000 0 0 {name=p6 lab=P1B}
C {opin.sym} 0 -960 0 0 {name=p7 lab=P1B_N}
C {opin.sym} 0 -920 0 0 {name=p8 lab=P2}
C {opin.sym} 0 -880 0 0 {name=p9 lab=P2_N}
C {iopin.sym} 0 -840 0 0 {name=p10 lab=VDD}
C {iopin.sym} 0 -800 0 0 {name=p11 lab=VSS}
T {INPUT} 300 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -700 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 420 -730 0 1 {name=l2 lab=clk_b}
C {lab_pin.sym} 420 -670 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 420 -700 0 1 {name=l4 lab=VSS}
T {minimum, light load on CLK} 550 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -560 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 420 -590 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -530 0 1 {name=l7 lab=clk_b}
C {lab_pin.sym} 420 -560 0 1 {name=l8 lab=VDD}
T {minimum, light load on CLK} 550 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -420 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -420 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} 420 -450 0 1 {name=l10 lab=clk_buf}
C {lab_pin.sym} 420 -390 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -420 0 1 {name=l12 lab=VSS}
T {minimum, logic only} 550 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} 420 -310 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 420 -250 0 1 {name=l15 lab=clk_buf}
C {lab_pin.sym} 420 -280 0 1 {name=l16 lab=VDD}
T {minimum, logic only} 550 -290 0 0 0.2 0.2 {}
T {P1 CHAIN} 1000 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -700 0 0 {name=l17 lab=clk_b}
C {lab_pin.sym} 1120 -730 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1120 -670 0 1 {name=l19 lab=p1_nor_mid}
C {lab_pin.sym} 1120 -700 0 1 {name=l20 lab=VDD}
T {minimum, logic only} 1250 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -560 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -560 0 0 {name=l21 lab=p2_int}
C {lab_pin.sym} 1120 -590 0 1 {name=l22 lab=p1_nor_mid}
C {lab_pin.sym} 1120 -530 0 1 {name=l23 lab=p1_nor}
C {lab_pin.sym} 1120 -560 0 1 {name=l24 lab=VDD}
T {minimum, logic only} 1250 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -420 0 0 {name=l25 lab=clk_b}
C {lab_pin.sym} 1120 -450 0 1 {name=l26 lab=p1_nor}
C {lab_pin.sym} 1120 -390 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 -420 0 1 {name=l28 lab=VSS}
T {minimum, logic only} 1250 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -280 0 0 {name=l29 lab=p2_int}
C {lab_pin.sym} 1120 -310 0 1 {name=l30 lab=p1_nor}
C {lab_pin.sym} 1120 -250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 -280 0 1 {name=l32 lab=VSS}
T {minimum, logic only} 1250 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -140 0 0 {name=M9 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -140 0 0 {name=l33 lab=p1_nor}
C {lab_pin.sym} 1120 -170 0 1 {name=l34 lab=p1_delay_n}
C {lab_pin.sym} 1120 -110 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 -140 0 1 {name=l36 lab=VSS}
T {L=2.5, half of the non-overlap gap} 1250 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M10 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l37 lab=p1_nor}
C {lab_pin.sym} 1120 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l39 lab=p1_delay_n}
C {lab_pin.sym} 1120 0 0 1 {name=l40 lab=VDD}
T {L=2.5, half of the non-overlap gap} 1250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=M11 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 140 0 0 {name=l41 lab=p1_delay_n}
C {lab_pin.sym} 1120 110 0 1 {name=l42 lab=p1_delay}
C {lab_pin.sym} 1120 170 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 140 0 1 {name=l44 lab=VSS}
T {L=2.5, half of the non-overlap gap} 1250 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 280 0 0 {name=M12 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 280 0 0 {name=l45 lab=p1_delay_n}
C {lab_pin.sym} 1120 250 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1120 310 0 1 {name=l47 lab=p1_delay}
C {lab_pin.sym} 1120 280 0 1 {name=l48 lab=VDD}
T {L=2.5, half of the non-overlap gap} 1250 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 420 0 0 {name=l49 lab=p1_delay}
C {lab_pin.sym} 1120 390 0 1 {name=l50 lab=p1_int_n}
C {lab_pin.sym} 1120 450 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1120 420 0 1 {name=l52 lab=VSS}
T {minimum, restores the slow edge} 1250 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 560 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 560 0 0 {name=l53 lab=p1_delay}
C {lab_pin.sym} 1120 530 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1120 590 0 1 {name=l55 lab=p1_int_n}
C {lab_pin.sym} 1120 560 0 1 {name=l56 lab=VDD}
T {minimum, restores the slow edge} 1250 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 700 0 0 {name=l57 lab=p1_int_n}
C {lab_pin.sym} 1120 670 0 1 {name=l58 lab=p1_int}
C {lab_pin.sym} 1120 730 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1120 700 0 1 {name=l60 lab=VSS}
T {minimum, logic only} 1250 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 840 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 840 0 0 {name=l61 lab=p1_int_n}
C {lab_pin.sym} 1120 810 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1120 870 0 1 {name=l63 lab=p1_int}
C {lab_pin.sym} 1120 840 0 1 {name=l64 lab=VDD}
T {minimum, logic only} 1250 830 0 0 0.2 0.2 {}
T {P2 CHAIN} 1700 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -700 0 0 {name=l65 lab=clk_buf}
C {lab_pin.sym} 1820 -730 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1820 -670 0 1 {name=l67 lab=p2_nor_mid}
C {lab_pin.sym} 1820 -700 0 1 {name=l68 lab=VDD}
T {minimum, logic only} 1950 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -560 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -560 0 0 {name=l69 lab=p1_any}
C {lab_pin.sym} 1820 -590 0 1 {name=l70 lab=p2_nor_mid}
C {lab_pin.sym} 1820 -530 0 1 {name=l71 lab=p2_nor}
C {lab_pin.sym} 1820 -560 0 1 {name=l72 lab=VDD}
T {minimum, logic only} 1950 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -420 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -420 0 0 {name=l73 lab=clk_buf}
C {lab_pin.sym} 1820 -450 0 1 {name=l74 lab=p2_nor}
C {lab_pin.sym} 1820 -390 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 -420 0 1 {name=l76 lab=VSS}
T {minimum, logic only} 1950 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -280 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -280 0 0 {name=l77 lab=p1_any}
C {lab_pin.sym} 1820 -310 0 1 {name=l78 lab=p2_nor}
C {lab_pin.sym} 1820 -250 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 -280 0 1 {name=l80 lab=VSS}
T {minimum, logic only} 1950 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -140 0 0 {name=M21 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -140 0 0 {name=l81 lab=p2_nor}
C {lab_pin.sym} 1820 -170 0 1 {name=l82 lab=p2_delay_n}
C {lab_pin.sym} 1820 -110 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 -140 0 1 {name=l84 lab=VSS}
T {L=2.5, half of the non-overlap gap} 1950 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M22 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l85 lab=p2_nor}
C {lab_pin.sym} 1820 -30 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l87 lab=p2_delay_n}
C {lab_pin.sym} 1820 0 0 1 {name=l88 lab=VDD}
T {L=2.5, half of the non-overlap gap} 1950 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=M23 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 140 0 0 {name=l89 lab=p2_delay_n}
C {lab_pin.sym} 1820 110 0 1 {name=l90 lab=p2_delay}
C {lab_pin.sym} 1820 170 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 140 0 1 {name=l92 lab=VSS}
T {L=2.5, half of the non-overlap gap} 1950 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 280 0 0 {name=M24 L=2.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 280 0 0 {name=l93 lab=p2_delay_n}
C {lab_pin.sym} 1820 250 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1820 310 0 1 {name=l95 lab=p2_delay}
C {lab_pin.sym} 1820 280 0 1 {name=l96 lab=VDD}
T {L=2.5, half of the non-overlap gap} 1950 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 420 0 0 {name=l97 lab=p2_delay}
C {lab_pin.sym} 1820 390 0 1 {name=l98 lab=p2_int_n}
C {lab_pin.sym} 1820 450 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1820 420 0 1 {name=l100 lab=VSS}
T {minimum, restores the slow edge} 1950 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 560 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 560 0 0 {name=l101 lab=p2_delay}
C {lab_pin.sym} 1820 530 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1820 590 0 1 {name=l103 lab=p2_int_n}
C {lab_pin.sym} 1820 560 0 1 {name=l104 lab=VDD}
T {minimum, restores the slow edge} 1950 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 700 0 0 {name=l105 lab=p2_int_n}
C {lab_pin.sym} 1820 670 0 1 {name=l106 lab=p2_int}
C {lab_pin.sym} 1820 730 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 700 0 1 {name=l108 lab=VSS}
T {minimum, logic only} 1950 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 840 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 840 0 0 {name=l109 lab=p2_int_n}
C {lab_pin.sym} 1820 810 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1820 870 0 1 {name=l111 lab=p2_int}
C {lab_pin.sym} 1820 840 0 1 {name=l112 lab=VDD}
T {minimum, logic only} 1950 830 0 0 0.2 0.2 {}
T {P1A RAMP} 2400 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -700 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -700 0 0 {name=l113 lab=p1_int_n}
C {lab_pin.sym} 2520 -730 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 2520 -670 0 1 {name=l115 lab=ramp_top}
C {lab_pin.sym} 2520 -700 0 1 {name=l116 lab=VDD}
T {minimum, switch on the supply side keeps the long channel charge off the ramp} 2650 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -560 0 0 {name=M30 L=12.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -560 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2520 -590 0 1 {name=l118 lab=ramp_top}
C {lab_pin.sym} 2520 -530 0 1 {name=l119 lab=ramp_mid}
C {lab_pin.sym} 2520 -560 0 1 {name=l120 lab=VDD}
T {L=12.5, two in series give the 0.43 uA ramp that sets P1A} 2650 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -420 0 0 {name=M31 L=12.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -420 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 2520 -450 0 1 {name=l122 lab=ramp_mid}
C {lab_pin.sym} 2520 -390 0 1 {name=l123 lab=ramp}
C {lab_pin.sym} 2520 -420 0 1 {name=l124 lab=VDD}
T {L=12.5, two in series give the 0.43 uA ramp that sets P1A} 2650 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -280 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -280 0 0 {name=l125 lab=p1_int_n}
C {lab_pin.sym} 2520 -310 0 1 {name=l126 lab=ramp}
C {lab_pin.sym} 2520 -250 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2520 -280 0 1 {name=l128 lab=VSS}
T {minimum, clears the ramp early in P2} 2650 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -140 0 0 {name=M33 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -140 0 0 {name=l129 lab=ramp}
C {lab_pin.sym} 2520 -170 0 1 {name=l130 lab=ramp_out_n}
C {lab_pin.sym} 2520 -110 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2520 -140 0 1 {name=l132 lab=VSS}
T {L=2 limits crowbar on the slow ramp} 2650 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M34 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l133 lab=ramp}
C {lab_pin.sym} 2520 -30 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 2520 30 0 1 {name=l135 lab=ramp_out_n}
C {lab_pin.sym} 2520 0 0 1 {name=l136 lab=VDD}
T {L=2 limits crowbar on the slow ramp} 2650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 140 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 140 0 0 {name=l137 lab=ramp_out_n}
C {lab_pin.sym} 2520 110 0 1 {name=l138 lab=ramp_out}
C {lab_pin.sym} 2520 170 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2520 140 0 1 {name=l140 lab=VSS}
T {minimum, restores the slow edge} 2650 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 280 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 280 0 0 {name=l141 lab=ramp_out_n}
C {lab_pin.sym} 2520 250 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 2520 310 0 1 {name=l143 lab=ramp_out}
C {lab_pin.sym} 2520 280 0 1 {name=l144 lab=VDD}
T {minimum, restores the slow edge} 2650 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 420 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 420 0 0 {name=l145 lab=ramp_out}
C {lab_pin.sym} 2520 390 0 1 {name=l146 lab=split_n}
C {lab_pin.sym} 2520 450 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2520 420 0 1 {name=l148 lab=VSS}
T {minimum, logic only} 2650 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 560 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 560 0 0 {name=l149 lab=ramp_out}
C {lab_pin.sym} 2520 530 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 2520 590 0 1 {name=l151 lab=split_n}
C {lab_pin.sym} 2520 560 0 1 {name=l152 lab=VDD}
T {minimum, logic only} 2650 550 0 0 0.2 0.2 {}
T {P1A TO P1B GAP} 3100 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -700 0 0 {name=M39 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -700 0 0 {name=l153 lab=ramp_out_n}
C {lab_pin.sym} 3220 -730 0 1 {name=l154 lab=split_gap}
C {lab_pin.sym} 3220 -670 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3220 -700 0 1 {name=l156 lab=VSS}
T {L=2 sets the P1A to P1B gap} 3350 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -560 0 0 {name=M40 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -560 0 0 {name=l157 lab=ramp_out_n}
C {lab_pin.sym} 3220 -590 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 3220 -530 0 1 {name=l159 lab=split_gap}
C {lab_pin.sym} 3220 -560 0 1 {name=l160 lab=VDD}
T {L=2 sets the P1A to P1B gap} 3350 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -420 0 0 {name=M41 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -420 0 0 {name=l161 lab=split_gap}
C {lab_pin.sym} 3220 -450 0 1 {name=l162 lab=split_gap_n}
C {lab_pin.sym} 3220 -390 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3220 -420 0 1 {name=l164 lab=VSS}
T {L=2 sets the P1A to P1B gap} 3350 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -280 0 0 {name=M42 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -280 0 0 {name=l165 lab=split_gap}
C {lab_pin.sym} 3220 -310 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 3220 -250 0 1 {name=l167 lab=split_gap_n}
C {lab_pin.sym} 3220 -280 0 1 {name=l168 lab=VDD}
T {L=2 sets the P1A to P1B gap} 3350 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -140 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -140 0 0 {name=l169 lab=split_gap_n}
C {lab_pin.sym} 3220 -170 0 1 {name=l170 lab=split}
C {lab_pin.sym} 3220 -110 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3220 -140 0 1 {name=l172 lab=VSS}
T {minimum, restores the slow edge} 3350 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l173 lab=split_gap_n}
C {lab_pin.sym} 3220 -30 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 3220 30 0 1 {name=l175 lab=split}
C {lab_pin.sym} 3220 0 0 1 {name=l176 lab=VDD}
T {minimum, restores the slow edge} 3350 -10 0 0 0.2 0.2 {}
T {GATING} 3800 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -700 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -700 0 0 {name=l177 lab=p1_int}
C {lab_pin.sym} 3920 -730 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 3920 -670 0 1 {name=l179 lab=p1a_int_n}
C {lab_pin.sym} 3920 -700 0 1 {name=l180 lab=VDD}
T {minimum, logic only} 4050 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -560 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -560 0 0 {name=l181 lab=split_n}
C {lab_pin.sym} 3920 -590 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 3920 -530 0 1 {name=l183 lab=p1a_int_n}
C {lab_pin.sym} 3920 -560 0 1 {name=l184 lab=VDD}
T {minimum, logic only} 4050 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -420 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -420 0 0 {name=l185 lab=p1_int}
C {lab_pin.sym} 3920 -450 0 1 {name=l186 lab=p1a_int_n}
C {lab_pin.sym} 3920 -390 0 1 {name=l187 lab=p1a_mid}
C {lab_pin.sym} 3920 -420 0 1 {name=l188 lab=VSS}
T {minimum, logic only} 4050 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -280 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -280 0 0 {name=l189 lab=split_n}
C {lab_pin.sym} 3920 -310 0 1 {name=l190 lab=p1a_mid}
C {lab_pin.sym} 3920 -250 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3920 -280 0 1 {name=l192 lab=VSS}
T {minimum, logic only} 4050 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -140 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -140 0 0 {name=l193 lab=p1a_int_n}
C {lab_pin.sym} 3920 -170 0 1 {name=l194 lab=p1a_int}
C {lab_pin.sym} 3920 -110 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 3920 -140 0 1 {name=l196 lab=VSS}
T {minimum, logic only} 4050 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 0 0 0 {name=l197 lab=p1a_int_n}
C {lab_pin.sym} 3920 -30 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 3920 30 0 1 {name=l199 lab=p1a_int}
C {lab_pin.sym} 3920 0 0 1 {name=l200 lab=VDD}
T {minimum, logic only} 4050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 140 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 140 0 0 {name=l201 lab=p1_int}
C {lab_pin.sym} 3920 110 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 3920 170 0 1 {name=l203 lab=p1b_int_n}
C {lab_pin.sym} 3920 140 0 1 {name=l204 lab=VDD}
T {minimum, logic only} 4050 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 280 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 280 0 0 {name=l205 lab=split}
C {lab_pin.sym} 3920 250 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 3920 310 0 1 {name=l207 lab=p1b_int_n}
C {lab_pin.sym} 3920 280 0 1 {name=l208 lab=VDD}
T {minimum, logic only} 4050 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 420 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 420 0 0 {name=l209 lab=p1_int}
C {lab_pin.sym} 3920 390 0 1 {name=l210 lab=p1b_int_n}
C {lab_pin.sym} 3920 450 0 1 {name=l211 lab=p1b_mid}
C {lab_pin.sym} 3920 420 0 1 {name=l212 lab=VSS}
T {minimum, logic only} 4050 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 560 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 560 0 0 {name=l213 lab=split}
C {lab_pin.sym} 3920 530 0 1 {name=l214 lab=p1b_mid}
C {lab_pin.sym} 3920 590 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 3920 560 0 1 {name=l216 lab=VSS}
T {minimum, logic only} 4050 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 700 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 700 0 0 {name=l217 lab=p1b_int_n}
C {lab_pin.sym} 3920 670 0 1 {name=l218 lab=p1b_int}
C {lab_pin.sym} 3920 730 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 3920 700 0 1 {name=l220 lab=VSS}
T {minimum, logic only} 4050 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 840 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 840 0 0 {name=l221 lab=p1b_int_n}
C {lab_pin.sym} 3920 810 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 3920 870 0 1 {name=l223 lab=p1b_int}
C {lab_pin.sym} 3920 840 0 1 {name=l224 lab=VDD}
T {minimum, logic only} 4050 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 980 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 980 0 0 {name=l225 lab=p1_int_n}
C {lab_pin.sym} 3920 950 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 3920 1010 0 1 {name=l227 lab=p1_any}
C {lab_pin.sym} 3920 980 0 1 {name=l228 lab=VDD}
T {minimum, logic only} 4050 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1120 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 1120 0 0 {name=l229 lab=p1b_int_n}
C {lab_pin.sym} 3920 1090 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} 3920 1150 0 1 {name=l231 lab=p1_any}
C {lab_pin.sym} 3920 1120 0 1 {name=l232 lab=VDD}
T {minimum, logic only} 4050 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1260 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 1260 0 0 {name=l233 lab=p1_int_n}
C {lab_pin.sym} 3920 1230 0 1 {name=l234 lab=p1_any}
C {lab_pin.sym} 3920 1290 0 1 {name=l235 lab=p1_any_mid}
C {lab_pin.sym} 3920 1260 0 1 {name=l236 lab=VSS}
T {minimum, logic only} 4050 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1400 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 1400 0 0 {name=l237 lab=p1b_int_n}
C {lab_pin.sym} 3920 1370 0 1 {name=l238 lab=p1_any_mid}
C {lab_pin.sym} 3920 1430 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 3920 1400 0 1 {name=l240 lab=VSS}
T {minimum, logic only} 4050 1390 0 0 0.2 0.2 {}
T {LINE DRIVERS} 4500 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -700 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -700 0 0 {name=l241 lab=p1_int_n}
C {lab_pin.sym} 4620 -730 0 1 {name=l242 lab=P1}
C {lab_pin.sym} 4620 -670 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 4620 -700 0 1 {name=l244 lab=VSS}
T {minimum, drives up to 25 fF of gates and wire} 4750 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -560 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -560 0 0 {name=l245 lab=p1_int_n}
C {lab_pin.sym} 4620 -590 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 4620 -530 0 1 {name=l247 lab=P1}
C {lab_pin.sym} 4620 -560 0 1 {name=l248 lab=VDD}
T {minimum, drives up to 25 fF of gates and wire} 4750 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -420 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -420 0 0 {name=l249 lab=p1_int}
C {lab_pin.sym} 4620 -450 0 1 {name=l250 lab=P1_N}
C {lab_pin.sym} 4620 -390 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 4620 -420 0 1 {name=l252 lab=VSS}
T {minimum, drives up to 25 fF of gates and wire} 4750 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -280 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -280 0 0 {name=l253 lab=p1_int}
C {lab_pin.sym} 4620 -310 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 4620 -250 0 1 {name=l255 lab=P1_N}
C {lab_pin.sym} 4620 -280 0 1 {name=l256 lab=VDD}
T {minimum, drives up to 25 fF of gates and wire} 4750 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -140 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -140 0 0 {name=l257 lab=p1a_int_n}
C {lab_pin.sym} 4620 -170 0 1 {name=l258 lab=P1A}
C {lab_pin.sym} 4620 -110 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 4620 -140 0 1 {name=l260 lab=VSS}
T {minimum, drives up to 25 fF of gates and wire} 4750 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 0 0 0 {name=l261 lab=p1a_int_n}
C {lab_pin.sym} 4620 -30 0 1 {name=l262 lab=VDD}
C {lab_pin.sym} 4620 30 0 1 {name=l263 lab=P1A}
C {lab_pin.sym} 4620 0 0 1 {name=l264 lab=VDD}
T {minimum, drives up to 25 fF of gates and wire} 4750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 140 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 140 0 0 {name=l265 lab=p1a_int}
C {lab_pin.sym} 4620 110 0 1 {name=l266 lab=P1A_N}
C {lab_pin.sym} 4620 170 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 4620 140 0 1 {name=l268 lab=VSS}
T {minimum, drives up to 25 fF of gates and wire} 4750 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 280 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 280 0 0 {name=l269 lab=p1a_int}
C {lab_pin.sym} 4620 250 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 4620 310 0 1 {name=l271 lab=P1A_N}
C {lab_pin.sym} 4620 280 0 1 {name=l272 lab=VDD}
T {minimum, drives up to 25 fF of gates and wire} 4750 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 420 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 420 0 0 {name=l273 lab=p1b_int_n}
C {lab_pin.sym} 4620 390 0 1 {name=l274 lab=P1B}
C {lab_pin.sym} 4620 450 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 4620 420 0 1 {name=l276 lab=VSS}
T {minimum, drives up to 25 fF of gates and wire} 4750 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 560 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 560 0 0 {name=l277 lab=p1b_int_n}
C {lab_pin.sym} 4620 530 0 1 {name=l278 lab=VDD}
C {lab_pin.sym} 4620 590 0 1 {name=l279 lab=P1B}
C {lab_pin.sym} 4620 560 0 1 {name=l280 lab=VDD}
T {minimum, drives up to 25 fF of gates and wire} 4750 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 700 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 700 0 0 {name=l281 lab=p1b_int}
C {lab_pin.sym} 4620 670 0 1 {name=l282 lab=P1B_N}
C {lab_pin.sym} 4620 730 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 4620 700 0 1 {name=l284 lab=VSS}
T {minimum, drives up to 25 fF of gates and wire} 4750 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 840 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 840 0 0 {name=l285 lab=p1b_int}
C {lab_pin.sym} 4620 810 0 1 {name=l286 lab=VDD}
C {lab_pin.sym} 4620 870 0 1 {name=l287 lab=P1B_N}
C {lab_pin.sym} 4620 840 0 1 {name=l288 lab=VDD}
T {minimum, drives up to 25 fF of gates and wire} 4750 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 980 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 980 0 0 {name=l289 lab=p2_int_n}
C {lab_pin.sym} 4620 950 0 1 {name=l290 lab=P2}
C {lab_pin.sym} 4620 1010 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 4620 980 0 1 {name=l292 lab=VSS}
T {minimum, drives up to 25 fF of gates and wire} 4750 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1120 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 1120 0 0 {name=l293 lab=p2_int_n}
C {lab_pin.sym} 4620 1090 0 1 {name=l294 lab=VDD}
C {lab_pin.sym} 4620 1150 0 1 {name=l295 lab=P2}
C {lab_pin.sym} 4620 1120 0 1 {name=l296 lab=VDD}
T {minimum, drives up to 25 fF of gates and wire} 4750 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1260 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 1260 0 0 {name=l297 lab=p2_int}
C {lab_pin.sym} 4620 1230 0 1 {name=l298 lab=P2_N}
C {lab_pin.sym} 4620 1290 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 4620 1260 0 1 {name=l300 lab=VSS}
T {minimum, drives up to 25 fF of gates and wire} 4750 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1400 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 1400 0 0 {name=l301 lab=p2_int}
C {lab_pin.sym} 4620 1370 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 4620 1430 0 1 {name=l303 lab=P2_N}
C {lab_pin.sym} 4620 1400 0 1 {name=l304 lab=VDD}
T {minimum, drives up to 25 fF of gates and wire} 4750 1390 0 0 0.2 0.2 {}
T {WIRE LOADS} 5200 -800 0 0 0.4 0.4 {}
C {capa.sym} 5300 -700 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 -730 0 0 {name=l305 lab=clk_b}
C {lab_pin.sym} 5300 -670 0 0 {name=l306 lab=VSS}
T {wire load estimate} 5320 -710 0 0 0.2 0.2 {}
C {capa.sym} 5300 -590 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 -620 0 0 {name=l307 lab=clk_buf}
C {lab_pin.sym} 5300 -560 0 0 {name=l308 lab=VSS}
T {wire load estimate} 5320 -600 0 0 0.2 0.2 {}
C {capa.sym} 5300 -480 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 -510 0 0 {name=l309 lab=p1_any}
C {lab_pin.sym} 5300 -450 0 0 {name=l310 lab=VSS}
T {wire load estimate} 5320 -490 0 0 0.2 0.2 {}
C {capa.sym} 5300 -370 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 -400 0 0 {name=l311 lab=p1_any_mid}
C {lab_pin.sym} 5300 -340 0 0 {name=l312 lab=VSS}
T {wire load estimate} 5320 -380 0 0 0.2 0.2 {}
C {capa.sym} 5300 -260 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 -290 0 0 {name=l313 lab=p1_delay}
C {lab_pin.sym} 5300 -230 0 0 {name=l314 lab=VSS}
T {wire load estimate} 5320 -270 0 0 0.2 0.2 {}
C {capa.sym} 5300 -150 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 -180 0 0 {name=l315 lab=p1_delay_n}
C {lab_pin.sym} 5300 -120 0 0 {name=l316 lab=VSS}
T {wire load estimate} 5320 -160 0 0 0.2 0.2 {}
C {capa.sym} 5300 -40 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 -70 0 0 {name=l317 lab=p1_int}
C {lab_pin.sym} 5300 -10 0 0 {name=l318 lab=VSS}
T {wire load estimate} 5320 -50 0 0 0.2 0.2 {}
C {capa.sym} 5300 70 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 40 0 0 {name=l319 lab=p1_int_n}
C {lab_pin.sym} 5300 100 0 0 {name=l320 lab=VSS}
T {wire load estimate} 5320 60 0 0 0.2 0.2 {}
C {capa.sym} 5300 180 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 150 0 0 {name=l321 lab=p1_nor}
C {lab_pin.sym} 5300 210 0 0 {name=l322 lab=VSS}
T {wire load estimate} 5320 170 0 0 0.2 0.2 {}
C {capa.sym} 5300 290 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 260 0 0 {name=l323 lab=p1_nor_mid}
C {lab_pin.sym} 5300 320 0 0 {name=l324 lab=VSS}
T {wire load estimate} 5320 280 0 0 0.2 0.2 {}
C {capa.sym} 5300 400 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 370 0 0 {name=l325 lab=p1a_int}
C {lab_pin.sym} 5300 430 0 0 {name=l326 lab=VSS}
T {wire load estimate} 5320 390 0 0 0.2 0.2 {}
C {capa.sym} 5300 510 0 0 {name=C12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5300 480 0 0 {name=l327 lab=p1a_int_n}
C {lab_pin.sym} 5300 540 0 0 {name=l328 lab=VSS}
T {wire load estimate} 5320 500 0 0 0.2 0.2 {}
C {capa.sym} 5600 -700 0 0 {name=C13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 -730 0 0 {name=l329 lab=p1a_mid}
C {lab_pin.sym} 5600 -670 0 0 {name=l330 lab=VSS}
T {wire load estimate} 5620 -710 0 0 0.2 0.2 {}
C {capa.sym} 5600 -590 0 0 {name=C14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 -620 0 0 {name=l331 lab=p1b_int}
C {lab_pin.sym} 5600 -560 0 0 {name=l332 lab=VSS}
T {wire load estimate} 5620 -600 0 0 0.2 0.2 {}
C {capa.sym} 5600 -480 0 0 {name=C15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 -510 0 0 {name=l333 lab=p1b_int_n}
C {lab_pin.sym} 5600 -450 0 0 {name=l334 lab=VSS}
T {wire load estimate} 5620 -490 0 0 0.2 0.2 {}
C {capa.sym} 5600 -370 0 0 {name=C16 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 -400 0 0 {name=l335 lab=p1b_mid}
C {lab_pin.sym} 5600 -340 0 0 {name=l336 lab=VSS}
T {wire load estimate} 5620 -380 0 0 0.2 0.2 {}
C {capa.sym} 5600 -260 0 0 {name=C17 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 -290 0 0 {name=l337 lab=p2_delay}
C {lab_pin.sym} 5600 -230 0 0 {name=l338 lab=VSS}
T {wire load estimate} 5620 -270 0 0 0.2 0.2 {}
C {capa.sym} 5600 -150 0 0 {name=C18 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 -180 0 0 {name=l339 lab=p2_delay_n}
C {lab_pin.sym} 5600 -120 0 0 {name=l340 lab=VSS}
T {wire load estimate} 5620 -160 0 0 0.2 0.2 {}
C {capa.sym} 5600 -40 0 0 {name=C19 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 -70 0 0 {name=l341 lab=p2_int}
C {lab_pin.sym} 5600 -10 0 0 {name=l342 lab=VSS}
T {wire load estimate} 5620 -50 0 0 0.2 0.2 {}
C {capa.sym} 5600 70 0 0 {name=C20 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 40 0 0 {name=l343 lab=p2_int_n}
C {lab_pin.sym} 5600 100 0 0 {name=l344 lab=VSS}
T {wire load estimate} 5620 60 0 0 0.2 0.2 {}
C {capa.sym} 5600 180 0 0 {name=C21 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 150 0 0 {name=l345 lab=p2_nor}
C {lab_pin.sym} 5600 210 0 0 {name=l346 lab=VSS}
T {wire load estimate} 5620 170 0 0 0.2 0.2 {}
C {capa.sym} 5600 290 0 0 {name=C22 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 260 0 0 {name=l347 lab=p2_nor_mid}
C {lab_pin.sym} 5600 320 0 0 {name=l348 lab=VSS}
T {wire load estimate} 5620 280 0 0 0.2 0.2 {}
C {capa.sym} 5600 400 0 0 {name=C23 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 370 0 0 {name=l349 lab=ramp}
C {lab_pin.sym} 5600 430 0 0 {name=l350 lab=VSS}
T {wire load estimate} 5620 390 0 0 0.2 0.2 {}
C {capa.sym} 5600 510 0 0 {name=C24 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5600 480 0 0 {name=l351 lab=ramp_mid}
C {lab_pin.sym} 5600 540 0 0 {name=l352 lab=VSS}
T {wire load estimate} 5620 500 0 0 0.2 0.2 {}
C {capa.sym} 5900 -700 0 0 {name=C25 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5900 -730 0 0 {name=l353 lab=ramp_out}
C {lab_pin.sym} 5900 -670 0 0 {name=l354 lab=VSS}
T {wire load estimate} 5920 -710 0 0 0.2 0.2 {}
C {capa.sym} 5900 -590 0 0 {name=C26 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5900 -620 0 0 {name=l355 lab=ramp_out_n}
C {lab_pin.sym} 5900 -560 0 0 {name=l356 lab=VSS}
T {wire load estimate} 5920 -600 0 0 0.2 0.2 {}
C {capa.sym} 5900 -480 0 0 {name=C27 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5900 -510 0 0 {name=l357 lab=ramp_top}
C {lab_pin.sym} 5900 -450 0 0 {name=l358 lab=VSS}
T {wire load estimate} 5920 -490 0 0 0.2 0.2 {}
C {capa.sym} 5900 -370 0 0 {name=C28 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5900 -400 0 0 {name=l359 lab=split}
C {lab_pin.sym} 5900 -340 0 0 {name=l360 lab=VSS}
T {wire load estimate} 5920 -380 0 0 0.2 0.2 {}
C {capa.sym} 5900 -260 0 0 {name=C29 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5900 -290 0 0 {name=l361 lab=split_gap}
C {lab_pin.sym} 5900 -230 0 0 {name=l362 lab=VSS}
T {wire load estimate} 5920 -270 0 0 0.2 0.2 {}
C {capa.sym} 5900 -150 0 0 {name=C30 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5900 -180 0 0 {name=l363 lab=split_gap_n}
C {lab_pin.sym} 5900 -120 0 0 {name=l364 lab=VSS}
T {wire load estimate} 5920 -160 0 0 0.2 0.2 {}
C {capa.sym} 5900 -40 0 0 {name=C31 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 5900 -70 0 0 {name=l365 lab=split_n}
C {lab_pin.sym} 5900 -10 0 0 {name=l366 lab=VSS}
T {wire load estimate} 5920 -50 0 0 0.2 0.2 {}
