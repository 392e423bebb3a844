psdm_comparator overdrive ladder about the trip point for the real-number model

.include @HEADER@
.include @NETLIST@

* TIMING
.param period = @PERIOD@
.param p1b_delay = 80n
.param edge = 0.3n
.param p1b_width = {period/2 - p1b_delay - edge}
.param change = {period/2 + 10n}     ; V2 steps in the reset phase

* A decision counts only if DOUT has settled by the bound after the P1B edge.
.param bound = @BOUND@n

* OVERDRIVES
* Decision 0 is at the down trip point less 5 mV. Then each overdrive of the ladder is applied with
* alternating sign, so every decision follows one of the other sign, and each is taken from the trip
* point that holds after that other sign: above the up trip after a low decision, below the down
* trip after a high one. The overdrive is then the model's, whose threshold moves with the last
* decision by half the hysteresis.
.param trip_up = @TRIP_UP@
.param trip_down = @TRIP_DOWN@
.param decisions = @DECISIONS@

.csparam supply = {vdd}
.csparam period = {period}
.csparam p1b_delay = {p1b_delay}
.csparam bound = {bound}
.csparam decisions = {decisions}

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
rtop vdd vref 100k
rbottom vref 0 100k
cref vref 0 10p

* CLOCK
vp1b p1b_source 0 pulse(0 {vdd} {p1b_delay} {edge} {edge} {p1b_width} {period})
rp1b p1b_source p1b 1k

* INPUT
vstep v2_source 0 pwl(0 {trip_down - 5m}
@STEPS@)
* V2 is driven through 2 kOhm in the reset phase alone, and floats on 10 pF while P1B is high,
* as it floats on C2 in the loop and in the model's finest ramps; 1 GOhm gives the operating point.
vdrive drive 0 pulse(0 {vdd} {p1b_delay + edge + p1b_width + 5n} 0.1n 0.1n {period - p1b_width - edge - 15n} {period})
sdrive v2_source v2 drive 0 drive_switch
.model drive_switch sw vt=0.5 vh=0.1 ron=2k roff=1e12
rhold v2_source v2 1G
cin v2 0 10p

* DEVICE UNDER TEST
xdut v2 vref p1b dout doutb fb vdd 0 psdm_comparator
cdout dout 0 20f
cdoutb doutb 0 20f
cfb fb 0 1.1p

* The smallest overdrive is 10 uV, and reltol 1e-6 is 0.75 uV on V2 at mid-supply.
.options reltol=1e-6 vntol=1e-7

.control
save v(dout) v(p1b)
let half = supply/2
let stop = (decisions - 1)*period + p1b_delay + bound + 50n
tran 1n $&stop
echo "result supply $&supply"

* DECISIONS
* Each line gives DOUT just before the edge and at the bound, and the first DOUT crossing after
* the edge in ns (negative when there is none).
let p1b_pin = -1
meas tran p1b_pin when v(p1b)=$&half rise=1
if p1b_pin lt 0
  echo "failed: P1B never rose"
  quit
end
let index = 0
while index lt decisions
  let t_edge = p1b_pin + index*period
  let t_before = t_edge - 2n
  let t_bound = t_edge + bound
  let level_before = -1
  let level_after = -1
  let crossing = -1
  meas tran level_before find v(dout) at=$&t_before
  meas tran level_after find v(dout) at=$&t_bound
  meas tran crossing when v(dout)=$&half cross=1 td=$&t_edge
  let delay_ns = 1e9*(crossing - t_edge)
  echo "decision $&index $&level_before $&level_after $&delay_ns"
  let index = index + 1
end
.endc
.end
