* psdm standby bench: supply current with CLK held low

.include ../spice/psdm_core.spice

.param vdd=1.8
.param input_fraction=0.3
.param tclk=976.5625n
.param tdelay=200n
.param periods=16
.param settle=100u
.param window=100u
.param tstep=10n

* CLOCK THAT STOPS LOW
* The last high phase ends at stop_begin. The average starts once the edges' currents and VREF's
* kick have died away, and the two halves of the window are compared to show that they have.
.param stop_begin={tdelay+(periods-0.5)*tclk}
.csparam supply={vdd}
.csparam window_start={stop_begin+settle}
.csparam window_middle={stop_begin+settle+window/2}
.csparam window_end={stop_begin+settle+window}

vbench bench_vdd 0 {vdd}
vsupply vdd_dut 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tdelay} 2n 2n {tclk/2-2n} {tclk} {periods})
rclk clk_src clk 1k
vin vin_src 0 {input_fraction*vdd}
rin vin_src vin 10k
rref_top bench_vdd vref 100k
rref_bot vref 0 100k
cref vref 0 10p

* MODULATOR
xdut vin vref clk dout doutb vdd_dut 0 psdm_core
cdout dout 0 20f
cdoutb doutb 0 20f

* START AT VREF
.ic v(vref)={vdd/2} v(xdut.xlf.v1)={vdd/2} v(xdut.v2)={vdd/2}
+ v(xdut.xlf.plate_in)={vdd/2} v(xdut.xlf.plate_fb)={vdd/2} v(xdut.xlf.plate_r2)={vdd/2}
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}

* RUN
.options reltol=1e-5 trtol=40
.tran {tstep} {stop_begin+settle+window+tstep}
.save v(dout) i(vsupply)

* STANDBY CURRENT
.control
set num_threads=1
run
meas tran first_half avg i(vsupply) from=$&window_start to=$&window_middle
meas tran second_half avg i(vsupply) from=$&window_middle to=$&window_end
meas tran held_dout find v(dout) at=$&window_end
let standby_current_na = -0.5e9*(first_half + second_half)
let standby_drift_na = -1e9*(second_half - first_half)
let standby_power_uw = 1e-3*supply*standby_current_na
let standby_decision = held_dout/supply
print standby_current_na standby_drift_na standby_power_uw standby_decision
.endc

.end
