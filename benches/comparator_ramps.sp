psdm_comparator trip point and hysteresis for the real-number model

.include @HEADER@
.include @NETLIST@

* TIMING
.param period = @PERIOD@
.param p1b_delay = 80n
.param edge = 0.3n
.param p1b_width = {period/2 - p1b_delay - edge}

* V2 RAMPS
* The same ramps as comparator.sp. The coarse ramp runs through 2 kOhm and only locates the trip.
* The fine ramps run through 1 MOhm, so charge coupled from the held outputs stays on V2 until the
* next decision, as it does on C2 in the loop. The trip is read on V2 itself.
.param center = {vdd/2}
.param span = 40m
.param ramp_periods = 40
.param hold_periods = 4
.param rin_value = 2k
.param ramp_start = {hold_periods*period + p1b_delay + edge/2}
.param ramp_top = {ramp_start + ramp_periods*period}
.param ramp_back = {ramp_top + hold_periods*period}
.param ramp_end = {ramp_back + ramp_periods*period}

.csparam supply = {vdd}
.csparam period = {period}
.csparam p1b_delay = {p1b_delay}
.csparam edge = {edge}
.csparam ramp_start = {ramp_start}
.csparam ramp_top = {ramp_top}
.csparam ramp_back = {ramp_back}
.csparam ramp_end = {ramp_end}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
rtop vdd vref 100k
rbottom vref 0 100k
cref vref 0 10p

* CLOCK
vp1b p1b_source 0 pulse(0 {vdd} {p1b_delay} {edge} {edge} {p1b_width} {period})
rp1b p1b_source p1b 1k

* INPUT
* In the finest ramps V2 is driven through 2 kOhm in the reset phase alone, and floats on 10 pF
* while P1B is high, as it floats on C2 in the loop. Before them the switch stays open.
.param drive_level = 0
vdrive drive 0 pulse(0 {drive_level} {p1b_delay + edge + p1b_width + 5n} 0.1n 0.1n
+ {period - p1b_width - edge - 15n} {period})
sdrive v2_source v2 drive 0 drive_switch
.model drive_switch sw vt=0.5 vh=0.1 ron=2k roff=1e12
vramp v2_source v2_center pwl(0 {-span} {ramp_start} {-span} {ramp_top} {span}
+ {ramp_back} {span} {ramp_end} {-span})
vcenter v2_center 0 {center}
rin v2_source v2 {rin_value}
cin v2 0 10p

* DEVICE UNDER TEST
xdut v2 vref p1b dout doutb fb vdd 0 psdm_comparator
cdout dout 0 20f
cdoutb doutb 0 20f
cfb fb 0 1.1p

* The default reltol gives wrong decisions at 5 mV, as noted in comparator.sp.
.options reltol=3e-5

.control
save v(v2) v(vref) v(dout)
let half = supply/2
let t_p1b = p1b_delay + edge/2
echo "result supply $&supply"

* COARSE RAMP
let stop = ramp_top + period
tran 100n $&stop
let coarse_up = -1
meas tran coarse_up when v(dout)=$&half rise=1 td=$&ramp_start
if coarse_up lt 0
  * LOCKUP
  * Ramps of a quarter of VDD either side tell a comparator whose DOUT never moves after its first
  * decision, which the model turns into its SNDR, from one whose trip point lies far out.
  let wide = supply/4
  alterparam span = $&wide
  alterparam ramp_periods = 8
  reset
  let stop = ramp_end + period
  tran 100n $&stop
  let first_bound = t_p1b + 300n
  let wide_rise = -1
  let wide_fall = -1
  meas tran wide_rise when v(dout)=$&half rise=1 td=$&first_bound
  meas tran wide_fall when v(dout)=$&half fall=1 td=$&first_bound
  if wide_rise lt 0 and wide_fall lt 0
    meas tran stuck_level find v(dout) at=$&stop
    echo "result lockup 1"
    echo "result dout_level $&stuck_level"
    quit
  end
  echo "failed: no trip point within +-40 mV"
  quit
end
let k = floor((coarse_up - t_p1b)/period)
let t_after = t_p1b + k*period - 2n
let t_before = t_after - period
meas tran coarse_after find v(v2) at=$&t_after
meas tran coarse_before find v(v2) at=$&t_before
let coarse_trip = (coarse_after + coarse_before)/2

* FINE AND FINEST RAMPS
* The fine ramps move V2 by 0.1 mV a period, so they place each trip point within 0.05 mV. The
* finest ramps then run 0.06 mV beyond each fine trip point in steps of 10 uV, with the tolerance set
* for that step: reltol 1e-6 is 0.75 uV on V2 at mid-supply, and vntol 0.1 uV. V2 floats through
* each evaluation and is driven in the reset phase, so the ladder finds it as the ramps left it.
* Their trip points are the model's; the fine ones only place them. Driven through 2 kOhm
* throughout, V2 lost the pair's charge during the evaluation, and the trip point read 0.05 mV
* lower at tt. On 1 MOhm it read the same within 2 uV, but the held outputs' charge moved V2 from
* its source by 1.8 mV between the two decisions, and the ramps took twice as long (design notes).
* Each tran makes a new plot that holds only its own vectors, so the pass and the glitch count
* carry over as shell variables.
set pass = 0
set glitch_count = 0
repeat 2
  if $pass eq 0
    alterparam center = $&coarse_trip
    alterparam span = 5m
    alterparam ramp_periods = 100
    alterparam rin_value = 1Meg
  else
    let finest_span = 0.06m + abs(trip_up - trip_down)/2
    let finest_periods = ceil(2*finest_span/10u)
    alterparam center = $&trip
    alterparam span = $&finest_span
    alterparam ramp_periods = $&finest_periods
    alterparam rin_value = 1G
    alterparam drive_level = $&supply
    option reltol=1e-6
    option vntol=1e-7
  end
  reset
  let stop = ramp_end + period
  tran 100n $&stop
  let up_first = -1
  let down_first = -1
  meas tran up_first when v(dout)=$&half rise=1 td=$&ramp_start
  meas tran down_first when v(dout)=$&half fall=1 td=$&ramp_back
  if up_first lt 0 or down_first lt 0
    echo "failed: no trip point on ramps in pass $pass"
    quit
  end
  * A second edge in one direction means DOUT changed back on a later decision.
  let extra_rise = -1
  let extra_fall = -1
  meas tran extra_rise when v(dout)=$&half rise=2 td=$&ramp_start
  meas tran extra_fall when v(dout)=$&half fall=2 td=$&ramp_start
  let glitch_total = $glitch_count + (extra_rise gt 0) + (extra_fall gt 0)
  set glitch_count = $&glitch_total

  * TRIP POINTS ON V2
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
  let step_uv = 1e6*abs(v2_up1 - v2_up0)
  let next_pass = $pass + 1
  set pass = $&next_pass
end
let glitches = $glitch_count

* echo gives six digits, so each trip point is given as whole millivolts and the microvolts left.
let trip_up_mv = floor(1000*trip_up)
let trip_up_uv = 1e6*trip_up - 1000*trip_up_mv
let trip_down_mv = floor(1000*trip_down)
let trip_down_uv = 1e6*trip_down - 1000*trip_down_mv
echo "result trip $&trip"
echo "result trip_up_mv $&trip_up_mv"
echo "result trip_up_uv $&trip_up_uv"
echo "result trip_down_mv $&trip_down_mv"
echo "result trip_down_uv $&trip_down_uv"
echo "result step_uv $&step_uv"
let trip_mv = 1000*(trip - (vref_up + vref_down)/2)
let hysteresis_mv = 1000*(trip_up - trip_down)
* VREF at the decisions less mid-supply: the pair's kick into the reference's 50 kOhm and 10 pF
* leaves it pumped away from VDD/2, which the model adds to its threshold.
let vref_mv = 1000*((vref_up + vref_down)/2 - supply/2)
echo "result trip_mv $&trip_mv"
echo "result vref_mv $&vref_mv"
echo "result hysteresis_mv $&hysteresis_mv"
echo "result glitches $&glitches"
.endc
.end
