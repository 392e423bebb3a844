psdm_clkgen non-overlap, P1A length and power

.param tclk=976.5625n
* Change the duty with --at, for example signoff sim signoff/psdm.toml clockgen --at duty=0.45,0.55
.param duty=0.5
.param tdelay=100n
.param edge=2n
.param half={vdd/2}
.param rise2={tdelay + 2*tclk}
.param fall2={tdelay + 2*tclk + duty*tclk}
.param tstop={tdelay + 3*tclk}

* SUPPLIES
* The bench's own supply feeds every load so that VDUT carries the generator's current alone.
VDUT vdd_dut 0 {vdd}
VLOAD vdd_load 0 {vdd}
VMID mid 0 {vdd/2}

* CLOCK
VCLK clk_source 0 pulse(0 {vdd} {tdelay} {edge} {edge} {duty*tclk - edge} {tclk})
RCLK clk_source clk 1k

XDUT clk p1 p1_n p1a p1a_n p1b p1b_n p2 p2_n p1e vdd_dut 0 psdm_clkgen

* LINE LOADS
* The gates of psdm_loopfilter as drawn, each with its channel on a node held at mid-supply
XP1_N1 mid p1 mid 0 sky130_fd_pr__nfet_01v8_lvt L=0.2 W=2.3 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XP1_P1 mid p1_n mid vdd_load sky130_fd_pr__pfet_01v8_lvt L=0.45 W=1.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XP1A_N1 mid p1a mid 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1A_P1 mid p1a_n mid vdd_load sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1B_N1 mid p1b mid 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1B_P1 mid p1b_n mid vdd_load sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_N1 mid p2 mid 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_N2 mid p2 mid 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_N3 mid p2 mid 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2_P1 mid p2_n mid vdd_load sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_P2 mid p2_n mid vdd_load sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2_P3 mid p2_n mid vdd_load sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BOTTOM-PLATE SWITCH ON P1E
* Drain on the input units' bottom plate, which sits at VSS while the switch conducts
XP1E_N1 0 p1e 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR CLOCK ON P1B
* Foot device and four reset devices of psdm_comparator
XCMP_FOOT mid p1b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMP_R1 mid p1b vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP_R2 mid p1b vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP_R3 mid p1b vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP_R4 mid p1b vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LINE WIRES
* Wire load estimates as in psdm_core
CW1 p1 0 6f
CW2 p1_n 0 6f
CW3 p1a 0 6f
CW4 p1a_n 0 6f
CW5 p1b 0 8f
CW6 p1b_n 0 6f
CW7 p2 0 8f
CW8 p2_n 0 8f
CW9 p1e 0 6f

.save v(p1) v(p1_n) v(p1a) v(p1a_n) v(p1b) v(p1b_n) v(p2) v(p2_n) v(p1e) i(VDUT)
.tran 0.1n {tstop} 0 1n

* EDGES AFTER THE RISING CLOCK
.meas tran p2_end_t when v(p2)={half} fall=1 td={rise2}
.meas tran p2_end_c when v(p2_n)={half} rise=1 td={rise2}
.meas tran p1_start_t when v(p1)={half} rise=1 td={rise2}
.meas tran p1_start_c when v(p1_n)={half} fall=1 td={rise2}
.meas tran p1a_start_t when v(p1a)={half} rise=1 td={rise2}
.meas tran p1a_start_c when v(p1a_n)={half} fall=1 td={rise2}
.meas tran p1a_end_t when v(p1a)={half} fall=1 td={rise2}
.meas tran p1a_end_c when v(p1a_n)={half} rise=1 td={rise2}
.meas tran p1b_start_t when v(p1b)={half} rise=1 td={rise2}
.meas tran p1b_start_c when v(p1b_n)={half} fall=1 td={rise2}

* EDGES AFTER THE FALLING CLOCK
.meas tran p1_end_t when v(p1)={half} fall=1 td={fall2}
.meas tran p1_end_c when v(p1_n)={half} rise=1 td={fall2}
.meas tran p1b_end_t when v(p1b)={half} fall=1 td={fall2}
.meas tran p1b_end_c when v(p1b_n)={half} rise=1 td={fall2}
.meas tran p2_start_t when v(p2)={half} rise=1 td={fall2}
.meas tran p2_start_c when v(p2_n)={half} fall=1 td={fall2}
.meas tran p1e_end when v(p1e)={half} fall=1 td={fall2}
.meas tran p1e_start when v(p1e)={half} rise=1 td={fall2}

* GAPS
* ngspice can return the other argument of min() or max() when a measure has failed,
* so every expression adds zero times the sum of its inputs to fail with them.
.meas tran gap_p2_p1 param='(min(p1_start_t, p1_start_c) - max(p2_end_t, p2_end_c))*1e9 + 0*(p1_start_t + p1_start_c + p2_end_t + p2_end_c)'
.meas tran gap_p2_p1a param='(min(p1a_start_t, p1a_start_c) - max(p2_end_t, p2_end_c))*1e9 + 0*(p1a_start_t + p1a_start_c + p2_end_t + p2_end_c)'
.meas tran gap_p2_p1b param='(min(p1b_start_t, p1b_start_c) - max(p2_end_t, p2_end_c))*1e9 + 0*(p1b_start_t + p1b_start_c + p2_end_t + p2_end_c)'
.meas tran gap_p1a_p1b param='(min(p1b_start_t, p1b_start_c) - max(p1a_end_t, p1a_end_c))*1e9 + 0*(p1b_start_t + p1b_start_c + p1a_end_t + p1a_end_c)'
.meas tran gap_p1_p2 param='(min(p2_start_t, p2_start_c) - max(p1_end_t, p1_end_c))*1e9 + 0*(p2_start_t + p2_start_c + p1_end_t + p1_end_c)'
.meas tran gap_p1a_p2 param='(min(p2_start_t, p2_start_c) - max(p1a_end_t, p1a_end_c))*1e9 + 0*(p2_start_t + p2_start_c + p1a_end_t + p1a_end_c)'
.meas tran gap_p1b_p2 param='(min(p2_start_t, p2_start_c) - max(p1b_end_t, p1b_end_c))*1e9 + 0*(p2_start_t + p2_start_c + p1b_end_t + p1b_end_c)'
.meas tran gap_p1e_p1 param='(min(p1_end_t, p1_end_c) - p1e_end)*1e9 + 0*(p1_end_t + p1_end_c + p1e_end)'
.meas tran gap_ns param='min(min(min(gap_p2_p1, gap_p2_p1a), min(gap_p2_p1b, gap_p1a_p1b)), min(min(gap_p1_p2, gap_p1a_p2), min(gap_p1b_p2, gap_p1e_p1))) + 0*(gap_p2_p1 + gap_p2_p1a + gap_p2_p1b + gap_p1a_p1b + gap_p1_p2 + gap_p1a_p2 + gap_p1b_p2 + gap_p1e_p1)'

* P1E RETURN
* Positive when P1E rises after P1 and P1_N have both ended, and before P2 or P2_N starts
.meas tran p1e_after_p1_ns param='(p1e_start - max(p1_end_t, p1_end_c))*1e9 + 0*(p1e_start + p1_end_t + p1_end_c)'
.meas tran p1e_before_p2_ns param='(min(p2_start_t, p2_start_c) - p1e_start)*1e9 + 0*(p1e_start + p2_start_t + p2_start_c)'
.meas tran p1e_low_v min v(p1e) from={rise2 - 20n} to={fall2}

* P1A LENGTH AND POWER
.meas tran p1a_ns param='(p1a_end_t - p1a_start_t)*1e9 + 0*(p1a_end_t + p1a_start_t)'
.meas tran idd avg i(VDUT) from={rise2 - 20n} to={rise2 + tclk - 20n}
.meas tran power_uw param='-idd*vdd*1e6 + 0*idd'

.end
