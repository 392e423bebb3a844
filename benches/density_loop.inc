* BENCH SUPPLY, REFERENCE AND CLOCK
.param tclk=976.5625n
.param tdelay=200n
.param discard=64
.param counted=256
* The step bounds the simulator's largest step, so a slower clock can take a longer one. At 256 kHz,
* tt and 0.3 VDD, 40n gave the same 320 decisions as 10n in three quarters of the time, and 100n took
* no less than 40n.
.param tstep=10n
.csparam supply={vdd}
.csparam count_start={tdelay+discard*tclk}
.csparam count_end={tdelay+(discard+counted)*tclk}

vbench bench_vdd 0 {vdd}
vsupply vdd_dut 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tdelay} 2n 2n {tclk/2-2n} {tclk})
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

* RUN
* V2 moves by about a millivolt a period. At the default reltol the sense amplifier lost that
* difference and stayed balanced, and at 1e-4 the density still moved by 0.008, so 1e-5. The
* truncation tolerance of 40 takes a third less time than the default 7, and at tt and 0.3 VDD it
* gave the same first 296 of 320 decisions and the same count. 200 parted at decision 45.
.options reltol=1e-5 trtol=40
.tran {tstep} {tdelay+(discard+counted)*tclk+tstep}
.save v(clk_src) v(dout) v(vin_src) v(bench_vdd) v(vref) i(vsupply)
