psdm_comparator bench: trip point, hysteresis, decision time and power

* TIMING
.param period = 976.5625n
.param p1b_delay = 80n
.param edge = 0.3n
.param p1b_width = {period/2 - p1b_delay - edge}
.param change = {period/2 + 10n}     ; V2 steps in the reset phase

* V2 RAMPS
* The first run ramps up over +-40 mV in 2 mV decisions. The second ramps up and
* down over +-5 mV about the coarse trip point in 0.1 mV decisions. Each ramp
* starts on a P1B edge. The fine ramps reach V2 through 1 MOhm (about ten
* periods on the 10 pF), as C2 holds V2 in the loop, so that charge coupled in
* from the held outputs stays on V2 until the next decision and shows as
* hysteresis. V2 then lags the source by about 1 mV, and the trip is read from V2.
* The coarse ramp only locates the trip and keeps 2 kOhm, because 1 MOhm would
* lag it by 20 mV and halve its range.
.param ramp = 1
.param rin_value = 2k
.param center = {vdd/2}
.param span = 40m
.param ramp_periods = 40
.param hold_periods = 4
.param ramp_start = {hold_periods*period + p1b_delay + edge/2}
.param ramp_top = {ramp_start + ramp_periods*period}
.param ramp_back = {ramp_top + hold_periods*period}
.param ramp_end = {ramp_back + ramp_periods*period}

* OVERDRIVES
* The third run applies the trip point plus 5, 2 and 1 mV of alternating sign
* through 2 kOhm, so that every decision follows one of the other sign.
.param steps = 0
.param od5 = 5m
.param od2 = 2m
.param od1 = 1m

.csparam supply = {vdd}
.csparam period = {period}
.csparam p1b_delay = {p1b_delay}
.csparam edge = {edge}
.csparam p1b_width = {p1b_width}
.csparam ramp_start = {ramp_start}
.csparam ramp_top = {ramp_top}
.csparam ramp_back = {ramp_back}
.csparam ramp_end = {ramp_end}

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
rtop vdd vref 100k
rbottom vref 0 100k
cref vref 0 10p

* CLOCK
vp1b p1b_source 0 pulse(0 {vdd} {p1b_delay} {edge} {edge} {p1b_width} {period})
rp1b p1b_source p1b 1k               ; clock driver

* INPUT
vramp v2_source v2_step pwl(0 {-span*ramp} {ramp_start} {-span*ramp} {ramp_top} {span*ramp}
+ {ramp_back} {span*ramp} {ramp_end} {-span*ramp})
vstep v2_step 0 pwl(0 {center - od5*steps}
+ {0*period + change} {center - od5*steps} {0*period + change + 1n} {center + od5*steps}
+ {1*period + change} {center + od5*steps} {1*period + change + 1n} {center - od5*steps}
+ {2*period + change} {center - od5*steps} {2*period + change + 1n} {center + od2*steps}
+ {3*period + change} {center + od2*steps} {3*period + change + 1n} {center - od2*steps}
+ {4*period + change} {center - od2*steps} {4*period + change + 1n} {center + od1*steps}
+ {5*period + change} {center + od1*steps} {5*period + change + 1n} {center - od1*steps}
+ {6*period + change} {center - od1*steps} {6*period + change + 1n} {center + od5*steps})
rin v2_source v2 {rin_value}
cin v2 0 10p

* DEVICE UNDER TEST
xdut v2 vref p1b dout doutb fb vdd_dut 0 psdm_comparator
cdout dout 0 20f
cdoutb doutb 0 20f
cfb fb 0 1.1p                        ; feedback plate, high cap corner

* The default reltol gave wrong decisions at 5 mV, and 1e-4 still gave 0.8 mV of
* false hysteresis at ff_hot, where 3e-5 agreed with 1e-5.
.options reltol=3e-5

.control
save v(v2) v(vref) v(p1b) v(dout) v(fb) vdut#branch
let half = supply/2
let t_p1b = p1b_delay + edge/2
let found = 1

* COARSE RAMP
let stop = ramp_top + period
tran 100n $&stop
let coarse_up = -1
meas tran coarse_up when v(dout)=$&half rise=1 td=$&ramp_start
if coarse_up lt 0
  let found = 0
else
  let k = floor((coarse_up - t_p1b)/period)
  let t_after = t_p1b + k*period - 2n
  let t_before = t_after - period
  meas tran coarse_after find v(v2) at=$&t_after
  meas tran coarse_before find v(v2) at=$&t_before
  let coarse_trip = (coarse_after + coarse_before)/2
end

* FINE RAMPS
if found
  alterparam center = $&coarse_trip
  alterparam span = 5m
  alterparam ramp_periods = 100
  alterparam rin_value = 1Meg
  reset
  let stop = ramp_end + period
  tran 100n $&stop
  let up_first = -1
  let down_first = -1
  meas tran up_first when v(dout)=$&half rise=1 td=$&ramp_start
  meas tran down_first when v(dout)=$&half fall=1 td=$&ramp_back
  if up_first lt 0 or down_first lt 0
    let found = 0
  end

  * A second edge means DOUT glitched on a repeated decision.
  let extra_rise = -1
  let extra_fall = -1
  meas tran extra_rise when v(dout)=$&half rise=2 td=$&ramp_start
  meas tran extra_fall when v(dout)=$&half fall=2 td=$&ramp_start
  let ramp_glitches = (extra_rise gt 0) + (extra_fall gt 0)
  print ramp_glitches
end
if found
  let k = floor((up_first - t_p1b)/period)
  let t_up1 = t_p1b + k*period - 2n
  let t_up0 = t_up1 - period
  let k = floor((down_first - t_p1b)/period)
  let t_down1 = t_p1b + k*period - 2n
  let t_down0 = t_down1 - period
  meas tran v2_up1 find v(v2) at=$&t_up1
  meas tran v2_up0 find v(v2) at=$&t_up0
  meas tran v2_down1 find v(v2) at=$&t_down1
  meas tran v2_down0 find v(v2) at=$&t_down0
  meas tran vref_up find v(vref) at=$&t_up1
  meas tran vref_down find v(vref) at=$&t_down1
  let trip_up = (v2_up1 + v2_up0)/2
  let trip_down = (v2_down1 + v2_down0)/2
  let trip = (trip_up + trip_down)/2
  let hysteresis_mv = 1000*(trip_up - trip_down)
  let offset_mv = 1000*(trip - (vref_up + vref_down)/2)
  print hysteresis_mv
  print offset_mv

  * V2 MEMORY
  * The trip is read on V2 itself, so charge that a changed decision leaves on V2
  * does not show in hysteresis_mv. It shows as an extra V2 step at the decision
  * after the change, beyond the ramp's own step, which the loop sees as
  * hysteresis of the same size.
  let t_up2 = t_up1 + period
  let t_down2 = t_down1 + period
  meas tran v2_up2 find v(v2) at=$&t_up2
  meas tran v2_down2 find v(v2) at=$&t_down2
  let memory_up = (v2_up2 - v2_up1) - (v2_up1 - v2_up0)
  let memory_down = (v2_down2 - v2_down1) - (v2_down1 - v2_down0)
  let memory_mv = 1000*(memory_up - memory_down)/2
  print memory_mv
else
  echo "trip point not found within +-40 mV"
  echo "hysteresis_mv = failed"
  echo "memory_mv = failed"
  echo "offset_mv = failed"
  echo "resolve_ns = failed"
  echo "resolve2_ns = failed"
  echo "resolve1_ns = failed"
  quit
end

* OVERDRIVES ABOUT THE TRIP POINT
alterparam ramp = 0
alterparam steps = 1
alterparam rin_value = 2k
alterparam center = $&trip
reset
let stop = 11*period
tran 1n $&stop
meas tran p1b_pin when v(p1b)=$&half rise=1
let t_p1b = p1b_pin
let t1 = t_p1b + 1*period
let t2 = t_p1b + 2*period
let t3 = t_p1b + 3*period
let t4 = t_p1b + 4*period
let t5 = t_p1b + 5*period
let t6 = t_p1b + 6*period

* A time left at -1 means no crossing, and one later than P1B means a wrong
* decision that a later period corrected.
let rise5 = -1
let fall5 = -1
let rise2 = -1
let fall2 = -1
let rise1 = -1
let fall1 = -1
meas tran rise5 when v(dout)=$&half rise=1 td=$&t1
meas tran fall5 when v(dout)=$&half fall=1 td=$&t2
meas tran rise2 when v(dout)=$&half rise=1 td=$&t3
meas tran fall2 when v(dout)=$&half fall=1 td=$&t4
meas tran rise1 when v(dout)=$&half rise=1 td=$&t5
meas tran fall1 when v(dout)=$&half fall=1 td=$&t6
let delay_rise5 = rise5 - t1
let delay_fall5 = fall5 - t2
let delay_rise2 = rise2 - t3
let delay_fall2 = fall2 - t4
let delay_rise1 = rise1 - t5
let delay_fall1 = fall1 - t6

if rise5 gt 0 and fall5 gt 0 and delay_rise5 lt p1b_width and delay_fall5 lt p1b_width
  let resolve_ns = 1e9*((delay_rise5 gt delay_fall5)*delay_rise5 + (delay_rise5 le delay_fall5)*delay_fall5)
  print resolve_ns
else
  echo "resolve_ns = failed"
end
if rise2 gt 0 and fall2 gt 0 and delay_rise2 lt p1b_width and delay_fall2 lt p1b_width
  let resolve2_ns = 1e9*((delay_rise2 gt delay_fall2)*delay_rise2 + (delay_rise2 le delay_fall2)*delay_fall2)
  print resolve2_ns
else
  echo "resolve2_ns = failed"
end
if rise1 gt 0 and fall1 gt 0 and delay_rise1 lt p1b_width and delay_fall1 lt p1b_width
  let resolve1_ns = 1e9*((delay_rise1 gt delay_fall1)*delay_rise1 + (delay_rise1 le delay_fall1)*delay_fall1)
  print resolve1_ns
else
  echo "resolve1_ns = failed"
end

* KICKBACK AND FB
let kick_start = t1 - 2n
let kick_stop = t1 + 20n
meas tran v2_low min v(v2) from=$&kick_start to=$&kick_stop
meas tran v2_high max v(v2) from=$&kick_start to=$&kick_stop
let kickback_mv = 1000*(v2_high - v2_low)
print kickback_mv
let fb_low = -1
let fb_high = -1
let fb_low_level = 0.01*supply
let fb_high_level = 0.99*supply
meas tran fb_low when v(fb)=$&fb_low_level fall=1 td=$&t1
meas tran fb_high when v(fb)=$&fb_high_level rise=1 td=$&t2
let delay_fb_low = fb_low - t1
let delay_fb_high = fb_high - t2
if fb_low gt 0 and fb_high gt 0 and delay_fb_low lt p1b_width and delay_fb_high lt p1b_width
  let fb_settle_ns = 1e9*((delay_fb_low gt delay_fb_high)*delay_fb_low + (delay_fb_low le delay_fb_high)*delay_fb_high)
  print fb_settle_ns
else
  echo "fb_settle_ns = failed"
end

* POWER AND IDLE CURRENT
* Decisions stay at one from period 8 on, so FB and the outputs are quiet.
let p_start = 8*period
let p_stop = 11*period
let reset_start = 10*period + period/2 + 200n
let reset_stop = 11*period + p1b_delay - 10n
let hold_start = 10*period + p1b_delay + 150n
let hold_stop = 10*period + period/2 - 10n
meas tran supply_avg avg vdut#branch from=$&p_start to=$&p_stop
meas tran reset_avg avg vdut#branch from=$&reset_start to=$&reset_stop
meas tran hold_avg avg vdut#branch from=$&hold_start to=$&hold_stop
let power_uw = -1e6*supply*supply_avg
let idle_reset_na = -1e9*reset_avg
let idle_hold_na = -1e9*hold_avg
print power_uw
print idle_reset_na
print idle_hold_na
.endc
.end
