psdm_comparator input-referred noise estimate for the real-number model

.include @HEADER@
.include @NETLIST@
.include @HELD@

.param offset = @OFFSET@

* BIAS AT THE START OF EVALUATION
* P1B is high, VREF is at mid-supply and V2 is above it by the trip offset found by the ramps.
* The sense nodes are held at VDD, where the reset left them, so the latch is off and the pair
* integrates in saturation. The balanced DC point of the free latch was not used, because it puts
* the pair in deep triode with its drains near 0 V, which gave 0.29 V rms at ss_cold.
vsupply vdd 0 {vdd}
vref vref 0 {vdd/2}
vin v2 0 dc {vdd/2 + offset} ac 1
vp1b p1b 0 {vdd}
xdut v2 vref p1b dout doutb fb vdd 0 sense_in sense_ref psdm_comparator_held
vhold_in vdd sense_in 0
vhold_ref vdd sense_ref 0
cdout dout 0 20f
cdoutb doutb 0 20f
cfb fb 0 1.1p

* DIFFERENTIAL CURRENT
hin current_in 0 vhold_in 1k
href current_ref 0 vhold_ref 1k

.options reltol=3e-5

.control
op
let supply = v(vdd)
let sense_in_ua = 1e6*vhold_in#branch
let sense_ref_ua = 1e6*vhold_ref#branch
let drain_in = v(xdut.drain_in)
let drain_ref = v(xdut.drain_ref)
echo "result supply $&supply"
echo "result sense_in_ua $&sense_in_ua"
echo "result sense_ref_ua $&sense_ref_ua"
echo "result drain_in $&drain_in"
echo "result drain_ref $&drain_ref"

* The upper limit is the equivalent bandwidth of the integration. Below 1 kHz the flicker noise
* is a slow drift of the offset, which the loop shapes as it shapes the offset itself.
noise v(current_in, current_ref) vin dec 20 1k @BANDWIDTH@
setplot noise2
echo "result noise_rms $&inoise_total"
.endc
.end
