* psdm settling bench: plate errors before the gates open, and the plates' charge after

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
* 45 % duty leaves P1 the least time to settle and 55 % leaves P2 the least, and the rows run both.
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
.save v(vin_src) v(clk_src) v(xdut.fb) v(xdut.xlf.v1) v(xdut.v2)
.save v(xdut.xlf.plate_in) v(xdut.xlf.bottom_in) v(xdut.xlf.plate_fb) v(xdut.xlf.plate_r2)
.save v(xdut.p1) v(xdut.p1_n) v(xdut.p1a) v(xdut.p1a_n) v(xdut.p1b) v(xdut.p1b_n) v(xdut.p2) v(xdut.p2_n)

* SWEEP
* Before the gates open, in the last two periods, each plate is read against its source: the
* input plate against VIN at the end of P1, the feedback plate against the rail that FB stands for
* at the end of P1B, and both against V1 at the end of P2. After the gates open, in the gap before
* P2 of the last period, the charge on the input units (top plate less bottom plate) and on the
* feedback units is read, and the step of the R2 plate when its P1A gate opens.
.control

* LEVELS
* The fixed set keeps 0.21 to 1.29 V at any supply, and the centred set spans VDD/2 +- 0.54 V at
* the run's own supply. A level that both sets hold is run once, so at 1.5 V there are seven.
let levels = vector(7)*0.18 + 0.21
let centred_levels = vector(7)*0.18 + supply/2 - 0.54
let run_levels = vector(length(levels) + length(centred_levels))
let count = 0
let index = 0
while index < length(run_levels)
  if index < length(levels)
    let candidate = levels[index]
  else
    let candidate = centred_levels[index - length(levels)]
  end
  let seen = 0
  let other = 0
  while other < count
    if abs(run_levels[other] - candidate) < 1e-6
      let seen = 1
    end
    let other = other + 1
  end
  if seen = 0
    let run_levels[count] = candidate
    let count = count + 1
  end
  let index = index + 1
end
let run_levels = run_levels[0,count-1]
let input_charge = vector(count)

let feedback_charge_error = 0
let r2_step_worst = 0
let input_worst = 0
let feedback_worst = 0
let share_worst = 0
let half = supply/2
let index = 0
while index < count
  let level = run_levels[index]
  alterparam vin = $&level
  reset
  run
  let input_diff = v(vin_src)-v(xdut.xlf.plate_in)
  let feedback_diff = supply*(v(xdut.fb) gt supply/2) - v(xdut.xlf.plate_fb)
  let input_share_diff = v(xdut.xlf.plate_in)-v(xdut.xlf.v1)
  let feedback_share_diff = v(xdut.xlf.plate_fb)-v(xdut.xlf.v1)
  let input_across = v(xdut.xlf.plate_in)-v(xdut.xlf.bottom_in)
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

  * AFTER THE GATES OPEN
  * The charge is read 0.3 ns before the first of P2 and P2_N crosses VDD/2, which is after
  * both P1 lines have crossed it, or the run fails.
  let last_start = tdelay + (periods - 1)*tclk
  let mid_p1 = last_start + duty*tclk/2
  meas tran p1_off when v(xdut.p1)=$&half fall=1 td=$&mid_p1
  meas tran p1_n_off when v(xdut.p1_n)=$&half rise=1 td=$&mid_p1
  meas tran p2_on when v(xdut.p2)=$&half rise=1 td=$&mid_p1
  meas tran p2_n_on when v(xdut.p2_n)=$&half fall=1 td=$&mid_p1
  let read_time = p2_on - 0.3n
  if p2_n_on < p2_on
    let read_time = p2_n_on - 0.3n
  end
  if read_time < p1_off or read_time < p1_n_off
    echo "settling: P1 has not ended 0.3 ns before P2 begins"
    quit 1
  end
  meas tran input_read find input_across at=$&read_time
  meas tran feedback_read find v(xdut.xlf.plate_fb) at=$&read_time
  meas tran fb_level find v(xdut.fb) at=$&read_time
  let input_charge[index] = input_read
  let feedback_rail = supply*(fb_level gt half)
  if abs(feedback_read - feedback_rail) > abs(feedback_charge_error)
    let feedback_charge_error = feedback_read - feedback_rail
  end

  * R2 PLATE STEP
  meas tran p1a_off when v(xdut.p1a)=$&half fall=1 td=$&last_start
  meas tran p1b_on when v(xdut.p1b)=$&half rise=1 td=$&last_start
  let r2_before_time = p1a_off - 3n
  let r2_after_time = p1b_on - 0.3n
  meas tran r2_before find v(xdut.xlf.plate_r2) at=$&r2_before_time
  meas tran r2_after find v(xdut.xlf.plate_r2) at=$&r2_after_time
  let r2_step = r2_after - r2_before
  meas tran v2_before find v(xdut.v2) at=$&r2_before_time
  meas tran v2_after find v(xdut.v2) at=$&r2_after_time
  if abs(r2_step) > abs(r2_step_worst)
    let r2_step_worst = r2_step
  end

  let input_now_mv = 1000*input_error
  let feedback_now_mv = 1000*feedback_error
  let charge_now_mv = 1000*(input_read - level)
  * P2 GATE STEPS
  * The same reads as the P2 gates open at the end of the period before the last, on V1 and on the
  * three plates, which P2 has joined to it.
  let previous_p2 = tdelay + (periods - 2)*tclk + duty*tclk + (1 - duty)*tclk/2
  meas tran p2_off when v(xdut.p2)=$&half fall=1 td=$&previous_p2
  meas tran p2_n_off when v(xdut.p2_n)=$&half rise=1 td=$&previous_p2
  meas tran p1_on when v(xdut.p1)=$&half rise=1 td=$&previous_p2
  meas tran p1_n_on when v(xdut.p1_n)=$&half fall=1 td=$&previous_p2
  let p2_before_time = p2_off - 3n
  if p2_n_off < p2_off
    let p2_before_time = p2_n_off - 3n
  end
  let p2_after_time = p1_on - 0.3n
  if p1_n_on < p1_on
    let p2_after_time = p1_n_on - 0.3n
  end
  if p2_after_time < p2_off or p2_after_time < p2_n_off
    echo "settling: P2 has not ended 0.3 ns before P1 begins"
    quit 1
  end
  meas tran v1_p2_before find v(xdut.xlf.v1) at=$&p2_before_time
  meas tran v1_p2_after find v(xdut.xlf.v1) at=$&p2_after_time
  meas tran in_p2_before find input_across at=$&p2_before_time
  meas tran in_p2_after find input_across at=$&p2_after_time
  meas tran fb_p2_before find v(xdut.xlf.plate_fb) at=$&p2_before_time
  meas tran fb_p2_after find v(xdut.xlf.plate_fb) at=$&p2_after_time
  meas tran r2_p2_before find v(xdut.xlf.plate_r2) at=$&p2_before_time
  meas tran r2_p2_after find v(xdut.xlf.plate_r2) at=$&p2_after_time
  let v1_p2_mv = 1000*(v1_p2_after - v1_p2_before)
  let in_p2_mv = 1000*(in_p2_after - in_p2_before)
  let fb_p2_mv = 1000*(fb_p2_after - fb_p2_before)
  let r2_p2_mv = 1000*(r2_p2_after - r2_p2_before)
  echo "vin $&level V: as P2 opens V1 $&v1_p2_mv mV, input units $&in_p2_mv mV, feedback plate $&fb_p2_mv mV, R2 plate $&r2_p2_mv mV"

  let r2_now_mv = 1000*r2_step
  let v2_now_mv = 1000*(v2_after - v2_before)
  let fb_now_mv = 1000*(feedback_read - feedback_rail)
  if fb_level gt half
    set rail = high
  else
    set rail = low
  end
  echo "vin $&level V: before opening input $&input_now_mv mV, feedback $&feedback_now_mv mV; after opening input charge less VIN $&charge_now_mv mV; feedback charge less its rail $&fb_now_mv mV at FB $rail; R2 plate step $&r2_now_mv mV; V2 step $&v2_now_mv mV"
  if input_error > input_worst
    let input_worst = input_error
  end
  if feedback_error > feedback_worst
    let feedback_worst = feedback_error
  end
  let index = index + 1
end

* INPUT CHARGE AGAINST A STRAIGHT LINE
* Each set's charges are looked up among the levels run, then fitted on their own.
let fixed_charge = vector(length(levels))
let centred_charge = vector(length(centred_levels))
let index = 0
while index < count
  let other = 0
  while other < length(levels)
    if abs(levels[other] - run_levels[index]) < 1e-6
      let fixed_charge[other] = input_charge[index]
    end
    let other = other + 1
  end
  let other = 0
  while other < length(centred_levels)
    if abs(centred_levels[other] - run_levels[index]) < 1e-6
      let centred_charge[other] = input_charge[index]
    end
    let other = other + 1
  end
  let index = index + 1
end

let level_mean = mean(levels)
let charge_mean = mean(fixed_charge)
let slope = mean((levels - level_mean)*(fixed_charge - charge_mean))/mean((levels - level_mean)^2)
let residual = abs(fixed_charge - charge_mean - slope*(levels - level_mean))
let input_linearity_mv = 1000*vecmax(residual)
let input_gain_error = slope - 1
let input_offset_mv = 1000*(charge_mean - slope*level_mean)

let level_mean = mean(centred_levels)
let charge_mean = mean(centred_charge)
let slope = mean((centred_levels - level_mean)*(centred_charge - charge_mean))/mean((centred_levels - level_mean)^2)
let residual = abs(centred_charge - charge_mean - slope*(centred_levels - level_mean))
let input_linearity_centred_mv = 1000*vecmax(residual)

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
let feedback_charge_mv = 1000*feedback_charge_error
let r2_step_mv = 1000*r2_step_worst
print input_error_mv feedback_error_mv share_error_mv plate_error_mv
print input_linearity_mv input_gain_error input_offset_mv feedback_charge_mv r2_step_mv
print input_linearity_centred_mv
.endc

.end
