* psdm density bench: ones density and supply power for DC inputs at 0.3 and 0.7 of VDD

.include ../spice/psdm_core.spice

.param vdd=1.8
.param tclk=976.5625n
.param tdelay=200n
.param discard=64
.param counted=256
.csparam supply={vdd}

* BENCH SUPPLY, REFERENCE AND CLOCK
vbench bench_vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tdelay} 2n 2n {tclk/2-2n} {tclk})

* LOW INPUT, 0.3 VDD
vdd_low vdd_low 0 {vdd}
vin_low vin_src_low 0 {0.3*vdd}
rin_low vin_src_low vin_low 10k
rref_top_low bench_vdd vref_low 100k
rref_bot_low vref_low 0 100k
cref_low vref_low 0 10p
rclk_low clk_src clk_low 1k
xlow vin_low vref_low clk_low dout_low doutb_low vdd_low 0 psdm_core
cdout_low dout_low 0 20f
cdoutb_low doutb_low 0 20f

* HIGH INPUT, 0.7 VDD
vdd_high vdd_high 0 {vdd}
vin_high vin_src_high 0 {0.7*vdd}
rin_high vin_src_high vin_high 10k
rref_top_high bench_vdd vref_high 100k
rref_bot_high vref_high 0 100k
cref_high vref_high 0 10p
rclk_high clk_src clk_high 1k
xhigh vin_high vref_high clk_high dout_high doutb_high vdd_high 0 psdm_core
cdout_high dout_high 0 20f
cdoutb_high doutb_high 0 20f

* START AT VREF
* Every loop capacitor and unit plate starts at mid-supply, as after a reset of the loop.
* The SR latch starts at zero, since an operating point leaves it balanced between the rails.
.ic v(vref_low)={vdd/2} v(xlow.xlf.v1)={vdd/2} v(xlow.v2)={vdd/2}
+ v(xlow.xlf.plate_in)={vdd/2} v(xlow.xlf.plate_fb)={vdd/2} v(xlow.xlf.plate_r2)={vdd/2}
.ic v(vref_high)={vdd/2} v(xhigh.xlf.v1)={vdd/2} v(xhigh.v2)={vdd/2}
+ v(xhigh.xlf.plate_in)={vdd/2} v(xhigh.xlf.plate_fb)={vdd/2} v(xhigh.xlf.plate_r2)={vdd/2}
.ic v(xlow.xcmp.q)=0 v(xlow.xcmp.qb)={vdd} v(xhigh.xcmp.q)=0 v(xhigh.xcmp.qb)={vdd}

* RUN
* V2 moves by about a millivolt a period. At the default reltol the sense amplifier lost that
* difference and stayed balanced, and at 1e-4 the density still moved by 0.008, so 1e-5.
.options reltol=1e-5
.tran 10n {tdelay+(discard+counted)*tclk+10n}
.save v(clk_src) v(dout_low) v(dout_high) v(vin_src_low) v(vin_src_high) v(bench_vdd) i(vdd_low) i(vdd_high)
.save v(xlow.v2) v(xhigh.v2)

* SUPPLY POWER OVER THE COUNTED PERIODS
.csparam count_start={tdelay+discard*tclk}
.csparam count_end={tdelay+(discard+counted)*tclk}
.csparam tdelay={tdelay}
.csparam tclk={tclk}

.control
run
meas tran current_low avg i(vdd_low) from=$&count_start to=$&count_end
meas tran current_high avg i(vdd_high) from=$&count_start to=$&count_end
let power_low_uw = -1e6*supply*current_low
let power_high_uw = -1e6*supply*current_high
let power_uw = power_low_uw
if power_high_uw > power_uw
  let power_uw = power_high_uw
end
print power_low_uw power_high_uw power_uw

* V2 AT THE FIRST DECISIONS
* V2 is read in mid-P1, inside P1B at every corner, and compared between the two inputs. Both
* loops start alike, so decision 0 sees no difference. The inputs' charge enters V1 in P2 of
* period 0 and reaches V2 in P1A of period 1, so the difference shows from decision 1 on.
let v2_apart = v(xhigh.v2) - v(xlow.v2)
let period = 0
while period < 3
  let sample_time = tdelay + (period + 0.3)*tclk
  meas tran v2_split find v2_apart at=$&sample_time
  let v2_split_mv = 1000*v2_split
  echo "decision $&period: V2 at 0.7 VDD less V2 at 0.3 VDD is $&v2_split_mv mV"
  let period = period + 1
end
set wr_singlescale
set wr_vecnames
wrdata density.txt v(clk_src) v(dout_low) v(dout_high) v(vin_src_low) v(vin_src_high) v(bench_vdd)
.endc

.end
