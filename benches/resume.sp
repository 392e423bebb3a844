* psdm resume bench: the loop runs, CLK stops low, then runs again

.include ../spice/psdm_core.spice

.param vdd=1.5
.param input_fraction=0.9
.param tclk=976.5625n
.param tdelay=200n
.param before=128
.param stop=1m
.param after=512
.param tstep=10n

* CLOCK WITH A STOP
* Two pulse trains in series: the first ends after its last period's high phase, and the second
* starts its rising edges once CLK has been low for the stop.
.param stop_begin={tdelay+(before-0.5)*tclk}
.param resume_at={stop_begin+stop}
.csparam supply={vdd}
.csparam stop_begin={stop_begin}
.csparam resume_at={resume_at}

vbench bench_vdd 0 {vdd}
vsupply vdd_dut 0 {vdd}
vclk_run clk_run 0 pulse(0 {vdd} {tdelay} 2n 2n {tclk/2-2n} {tclk} {before})
vclk_resume clk_src clk_run pulse(0 {vdd} {resume_at} 2n 2n {tclk/2-2n} {tclk})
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
.tran {tstep} {resume_at+(after+0.25)*tclk}
.save v(clk_src) v(dout) v(vin_src) v(bench_vdd) v(xdut.xlf.v1) v(xdut.v2) v(vref)

* V1 AND V2 ACROSS THE STOP
* Both readings are in P2, 200 ns after the last falling edge and 10 ns before the resume.
.control
set num_threads=1
run
let stopped_at = stop_begin + 200n
let read_at = resume_at - 10n
meas tran v1_stopped find v(xdut.xlf.v1) at=$&stopped_at
meas tran v1_resumed find v(xdut.xlf.v1) at=$&read_at
meas tran v2_resumed find v(xdut.v2) at=$&read_at
meas tran vref_resumed find v(vref) at=$&read_at
let v1_rise_mv = 1e3*(v1_resumed - v1_stopped)
let v2_offset_mv = 1e3*(v2_resumed - vref_resumed)
print v1_rise_mv v2_offset_mv
let start_v1 = v(xdut.xlf.v1)[0]
let start_v2 = v(xdut.v2)[0]
let start_vref = v(vref)[0]
echo "resume_at $&resume_at" > resume_start.txt
echo "start_v1 $&start_v1" >> resume_start.txt
echo "start_v2 $&start_v2" >> resume_start.txt
echo "start_vref $&start_vref" >> resume_start.txt
set wr_singlescale
set wr_vecnames
wrdata resume.txt v(clk_src) v(dout) v(vin_src) v(bench_vdd)
.endc

.end
