* psdm sine bench: the sndr row's sine through the transistors, for the model's comparison

.include ../spice/psdm_core.spice

* SINE
* The sndr row's sine: 0.54 V at 400 Hz about mid-supply, on bin 3 of the 7680 counted periods.
* Its tone and the clock scale together, as in the model's record. The phase is that of the
* model's testbench, which starts its sine at time zero.
.param vdd=1.5
.param amplitude=0.54
.param tclk=976.5625n
.param frequency={400*976.5625n/tclk}
.param tdelay=200n
.param periods=7744
.param tstep=10n
.csparam supply={vdd}
.csparam period={tclk}

* BENCH SUPPLY, REFERENCE AND CLOCK, AS IN THE DENSITY BENCH
vbench bench_vdd 0 {vdd}
vsupply vdd_dut 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tdelay} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 1k
vin vin_src 0 sin({vdd/2} {amplitude} {frequency} 0 0 0)
rin vin_src vin 10k
rref_top bench_vdd vref 100k
rref_bot vref 0 100k
cref vref 0 10p

* MODULATOR
xdut vin vref clk dout doutb vdd_dut 0 psdm_core
cdout dout 0 20f
cdoutb doutb 0 20f

* START AT VREF, AS IN THE DENSITY BENCH
.ic v(vref)={vdd/2} v(xdut.xlf.v1)={vdd/2} v(xdut.v2)={vdd/2}
+ v(xdut.xlf.plate_in)={vdd/2} v(xdut.xlf.plate_fb)={vdd/2} v(xdut.xlf.plate_r2)={vdd/2}
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}

* RUN
* The density bench's tolerances. ngspice's devices make no noise in a transient, so this record
* is noiseless. Only the clock and DOUT are kept, and they are written at each time step.
.options reltol=1e-5 trtol=40
.tran {tstep} {tdelay+periods*tclk+tstep}
.save v(clk_src) v(dout)

.control
set num_threads=1
run
echo "supply $&supply" > sine_run.txt
echo "tclk $&period" >> sine_run.txt
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk_src) v(dout)
.endc

.end
