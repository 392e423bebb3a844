v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=V2}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 80 0 0 {name=p3 lab=P1B}
C {opin.sym} -400 120 0 0 {name=p4 lab=DOUT}
C {opin.sym} -400 160 0 0 {name=p5 lab=DOUTB}
C {opin.sym} -400 200 0 0 {name=p6 lab=FB}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P1B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {foot, wide so that the pair sets the current} 90 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M2 L=1.8 W=3.6 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=drain_in}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=V2}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {input pair, 3.6 x 1.8 um for matching and gain over the latch,
lvt for headroom at VREF = 0.75 V} 510 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M3 L=1.8 W=3.6 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=drain_ref}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {input pair, matched to M2} 930 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=sense_in}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=sense_ref}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=drain_in}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {latch NMOS, L = 0.5 for matching,
regeneration still a few ns at ss_cold} 1350 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=sense_ref}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=sense_in}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=drain_ref}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {latch NMOS, matched to M4} 1770 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M6 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=sense_ref}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=sense_in}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {latch PMOS, L = 0.5 for matching, W = 3 holds the
common-mode dip of the sense nodes above the buffers} 2190 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=sense_in}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=sense_ref}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {latch PMOS, matched to M6} 90 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l30 lab=P1B}
C {lab_pin.sym} 440 290 0 1 {name=l31 lab=sense_in}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=VDD}
T {reset, minimum, has over 500 ns} 510 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=P1B}
C {lab_pin.sym} 860 290 0 1 {name=l35 lab=sense_ref}
C {lab_pin.sym} 860 260 0 1 {name=l36 lab=VDD}
T {reset, minimum, has over 500 ns} 930 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1240 260 0 0 {name=l38 lab=P1B}
C {lab_pin.sym} 1280 290 0 1 {name=l39 lab=drain_in}
C {lab_pin.sym} 1280 260 0 1 {name=l40 lab=VDD}
T {reset of the pair drain, minimum} 1350 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1660 260 0 0 {name=l42 lab=P1B}
C {lab_pin.sym} 1700 290 0 1 {name=l43 lab=drain_ref}
C {lab_pin.sym} 1700 260 0 1 {name=l44 lab=VDD}
T {reset of the pair drain, minimum} 1770 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=sense_in}
C {lab_pin.sym} 2120 290 0 1 {name=l47 lab=buffer_in}
C {lab_pin.sym} 2120 260 0 1 {name=l48 lab=VDD}
T {weak, long L, so the buffer trips only
well below the common-mode dip of the sense nodes} 2190 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=buffer_in}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=sense_in}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
T {minimum, equal load on both sense nodes} 90 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 400 520 0 0 {name=l54 lab=sense_ref}
C {lab_pin.sym} 440 550 0 1 {name=l55 lab=buffer_ref}
C {lab_pin.sym} 440 520 0 1 {name=l56 lab=VDD}
T {weak, long L, as M12} 510 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l57 lab=buffer_ref}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=sense_ref}
C {lab_pin.sym} 860 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l60 lab=VSS}
T {minimum, equal load on both sense nodes} 930 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1240 520 0 0 {name=l62 lab=buffer_in}
C {lab_pin.sym} 1280 550 0 1 {name=l63 lab=set_n}
C {lab_pin.sym} 1280 520 0 1 {name=l64 lab=VDD}
T {minimum, hides the latch state from the sense nodes} 1350 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=M17 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l65 lab=set_n}
C {lab_pin.sym} 1660 520 0 0 {name=l66 lab=buffer_in}
C {lab_pin.sym} 1700 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l68 lab=VSS}
T {weak, long L, so set_n falls only
for a full buffer swing} 1770 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2080 520 0 0 {name=l70 lab=buffer_ref}
C {lab_pin.sym} 2120 550 0 1 {name=l71 lab=clear_n}
C {lab_pin.sym} 2120 520 0 1 {name=l72 lab=VDD}
T {minimum, hides the latch state from the sense nodes} 2190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M19 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=clear_n}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=buffer_ref}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VSS}
T {weak, long L, as M17} 90 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 400 780 0 0 {name=l78 lab=set_n}
C {lab_pin.sym} 440 810 0 1 {name=l79 lab=q}
C {lab_pin.sym} 440 780 0 1 {name=l80 lab=VDD}
T {SR latch, minimum} 510 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 820 780 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 860 810 0 1 {name=l83 lab=q}
C {lab_pin.sym} 860 780 0 1 {name=l84 lab=VDD}
T {SR latch, minimum} 930 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l85 lab=q}
C {lab_pin.sym} 1240 780 0 0 {name=l86 lab=set_n}
C {lab_pin.sym} 1280 810 0 1 {name=l87 lab=q_stack}
C {lab_pin.sym} 1280 780 0 1 {name=l88 lab=VSS}
T {SR latch, minimum} 1350 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l89 lab=q_stack}
C {lab_pin.sym} 1660 780 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1700 810 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 780 0 1 {name=l92 lab=VSS}
T {SR latch, minimum} 1770 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2080 780 0 0 {name=l94 lab=clear_n}
C {lab_pin.sym} 2120 810 0 1 {name=l95 lab=qb}
C {lab_pin.sym} 2120 780 0 1 {name=l96 lab=VDD}
T {SR latch, minimum} 2190 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VDD}
T {SR latch, minimum} 90 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 400 1040 0 0 {name=l102 lab=clear_n}
C {lab_pin.sym} 440 1070 0 1 {name=l103 lab=qb_stack}
C {lab_pin.sym} 440 1040 0 1 {name=l104 lab=VSS}
T {SR latch, minimum} 510 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l105 lab=qb_stack}
C {lab_pin.sym} 820 1040 0 0 {name=l106 lab=q}
C {lab_pin.sym} 860 1070 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=l108 lab=VSS}
T {SR latch, minimum} 930 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1240 1040 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 1280 1070 0 1 {name=l111 lab=DOUT}
C {lab_pin.sym} 1280 1040 0 1 {name=l112 lab=VDD}
T {minimum, drives 20 fF} 1350 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l113 lab=DOUT}
C {lab_pin.sym} 1660 1040 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 1700 1070 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1700 1040 0 1 {name=l116 lab=VSS}
T {minimum, drives 20 fF} 1770 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2080 1040 0 0 {name=l118 lab=q}
C {lab_pin.sym} 2120 1070 0 1 {name=l119 lab=DOUTB}
C {lab_pin.sym} 2120 1040 0 1 {name=l120 lab=VDD}
T {minimum, drives 20 fF} 2190 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=DOUTB}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=q}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=VSS}
T {minimum, drives 20 fF} 90 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1300 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 400 1300 0 0 {name=l126 lab=q}
C {lab_pin.sym} 440 1330 0 1 {name=l127 lab=FB}
C {lab_pin.sym} 440 1300 0 1 {name=l128 lab=VDD}
T {FB driver, under 10 kOhm at ss_cold
into the 1.1 pF feedback plate} 510 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l129 lab=FB}
C {lab_pin.sym} 820 1300 0 0 {name=l130 lab=q}
C {lab_pin.sym} 860 1330 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=l132 lab=VSS}
T {FB driver, under 10 kOhm at ss_cold} 930 1250 0 0 0.2 0.2 {}
C {capa.sym} 0 1660 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1630 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 0 1690 0 1 {name=l134 lab=VSS}
T {wire load estimate} 30 1650 0 0 0.2 0.2 {}
C {capa.sym} 300 1660 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1630 0 1 {name=l135 lab=drain_in}
C {lab_pin.sym} 300 1690 0 1 {name=l136 lab=VSS}
T {wire load estimate} 330 1650 0 0 0.2 0.2 {}
C {capa.sym} 600 1660 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1630 0 1 {name=l137 lab=drain_ref}
C {lab_pin.sym} 600 1690 0 1 {name=l138 lab=VSS}
T {wire load estimate} 630 1650 0 0 0.2 0.2 {}
C {capa.sym} 900 1660 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1630 0 1 {name=l139 lab=sense_in}
C {lab_pin.sym} 900 1690 0 1 {name=l140 lab=VSS}
T {wire load estimate} 930 1650 0 0 0.2 0.2 {}
C {capa.sym} 1200 1660 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1630 0 1 {name=l141 lab=sense_ref}
C {lab_pin.sym} 1200 1690 0 1 {name=l142 lab=VSS}
T {wire load estimate} 1230 1650 0 0 0.2 0.2 {}
C {capa.sym} 1500 1660 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 1630 0 1 {name=l143 lab=buffer_in}
C {lab_pin.sym} 1500 1690 0 1 {name=l144 lab=VSS}
T {wire load estimate} 1530 1650 0 0 0.2 0.2 {}
C {capa.sym} 1800 1660 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1630 0 1 {name=l145 lab=buffer_ref}
C {lab_pin.sym} 1800 1690 0 1 {name=l146 lab=VSS}
T {wire load estimate} 1830 1650 0 0 0.2 0.2 {}
C {capa.sym} 0 1860 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1830 0 1 {name=l147 lab=set_n}
C {lab_pin.sym} 0 1890 0 1 {name=l148 lab=VSS}
T {wire load estimate} 30 1850 0 0 0.2 0.2 {}
C {capa.sym} 300 1860 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1830 0 1 {name=l149 lab=clear_n}
C {lab_pin.sym} 300 1890 0 1 {name=l150 lab=VSS}
T {wire load estimate} 330 1850 0 0 0.2 0.2 {}
C {capa.sym} 600 1860 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1830 0 1 {name=l151 lab=q}
C {lab_pin.sym} 600 1890 0 1 {name=l152 lab=VSS}
T {wire load estimate} 630 1850 0 0 0.2 0.2 {}
C {capa.sym} 900 1860 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1830 0 1 {name=l153 lab=qb}
C {lab_pin.sym} 900 1890 0 1 {name=l154 lab=VSS}
T {wire load estimate} 930 1850 0 0 0.2 0.2 {}
C {capa.sym} 1200 1860 0 0 {name=C12 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1830 0 1 {name=l155 lab=q_stack}
C {lab_pin.sym} 1200 1890 0 1 {name=l156 lab=VSS}
T {wire load estimate} 1230 1850 0 0 0.2 0.2 {}
C {capa.sym} 1500 1860 0 0 {name=C13 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 1830 0 1 {name=l157 lab=qb_stack}
C {lab_pin.sym} 1500 1890 0 1 {name=l158 lab=VSS}
T {wire load estimate} 1530 1850 0 0 0.2 0.2 {}
