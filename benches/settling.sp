* psdm settling bench: charge error of the input and feedback plates over the input range

.include ../spice/psdm_core.spice

.param vdd=1.8
.param tclk=976.5625n
.param duty=0.45
.param tdelay=200n
.param vin=0.21
.param periods=6
.csparam supply={vdd}
.csparam tclk={tclk}
.csparam duty={duty}
.csparam tdelay={tdelay}
.csparam periods={periods}

* BENCH
* The shortest P1 that the clock may have, 45 % duty, leaves the least time to settle.
vbench bench_vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tdelay} 2n 2n {duty*tclk-2n} {tclk})
rclk clk_src clk 1k
vsupply vdd 0 {vdd}
vin vin_src 0 {vin}
rin vin_src vin 10k
rref_top bench_vdd vref 100k
rref_bot vref 0 100k
cref vref 0 10p
xdut vin vref clk dout doutb vdd 0 psdm_core
cdout dout 0 20f
cdoutb doutb 0 20f
.ic v(vref)={vdd/2} v(xdut.xlf.v1)={vdd/2} v(xdut.v2)={vdd/2}
+ v(xdut.xlf.plate_in)={vdd/2} v(xdut.xlf.plate_fb)={vdd/2} v(xdut.xlf.plate_r2)={vdd/2}
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}

* Plate errors of 0.1 mV on a volt need a tighter tolerance than the default.
.options reltol=1e-5
.tran 10n {tdelay+periods*tclk}
.save v(vin_src) v(clk_src) v(xdut.xlf.plate_in) v(xdut.xlf.plate_fb) v(xdut.fb) v(xdut.xlf.v1)

* SWEEP
* Each plate is read just before its switch opens, in the last two periods: the input plate
* against the source at the end of P1, the feedback plate against the rail that FB stands for
* at the end of P1B, and both against V1 at the end of P2.
.control
let levels = vector(7)*0.18 + 0.21
let input_worst = 0
let feedback_worst = 0
let share_worst = 0
let index = 0
while index < length(levels)
  let level = levels[index]
  alterparam vin = $&level
  reset
  run
  let input_diff = v(vin_src)-v(xdut.xlf.plate_in)
  let feedback_diff = supply*(v(xdut.fb) gt supply/2) - v(xdut.xlf.plate_fb)
  let input_share_diff = v(xdut.xlf.plate_in)-v(xdut.xlf.v1)
  let feedback_share_diff = v(xdut.xlf.plate_fb)-v(xdut.xlf.v1)
  let input_error = 0
  let feedback_error = 0
  let period = periods - 2
  while period < periods
    let p1_end = tdelay + period*tclk + duty*tclk - 3n
    let p2_end = tdelay + (period + 1)*tclk - 3n
    meas tran input_step find input_diff at=$&p1_end
    meas tran feedback_step find feedback_diff at=$&p1_end
    meas tran input_share find input_share_diff at=$&p2_end
    meas tran feedback_share find feedback_share_diff at=$&p2_end
    if abs(input_step) > input_error
      let input_error = abs(input_step)
    end
    if abs(feedback_step) > feedback_error
      let feedback_error = abs(feedback_step)
    end
    if abs(input_share) > share_worst
      let share_worst = abs(input_share)
    end
    if abs(feedback_share) > share_worst
      let share_worst = abs(feedback_share)
    end
    let period = period + 1
  end
  let input_now_mv = 1000*input_error
  let feedback_now_mv = 1000*feedback_error
  echo "vin $&level V: input error $&input_now_mv mV, feedback error $&feedback_now_mv mV"
  if input_error > input_worst
    let input_worst = input_error
  end
  if feedback_error > feedback_worst
    let feedback_worst = feedback_error
  end
  let index = index + 1
end
let input_error_mv = 1000*input_worst
let feedback_error_mv = 1000*feedback_worst
let share_error_mv = 1000*share_worst
let plate_error_mv = input_error_mv
if feedback_error_mv > plate_error_mv
  let plate_error_mv = feedback_error_mv
end
if share_error_mv > plate_error_mv
  let plate_error_mv = share_error_mv
end
print input_error_mv feedback_error_mv share_error_mv plate_error_mv
.endc

.end
