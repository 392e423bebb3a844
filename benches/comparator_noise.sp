psdm_comparator input-referred noise estimate for the real-number model

.include @HEADER@
.include @NETLIST@
.include @HELD@

.param offset = @OFFSET@

* BIAS AT THE START OF EVALUATION
* P1B is high, VREF is at mid-supply and V2 is above it by the trip offset found by the ramps.
* The sense nodes sit at VDD, where the reset left them, so the pair integrates in saturation.
* Each is held there for the operating point by a large inductor, which leaves it free in the
* noise run, so that the latch, the tail and the reset and buffer devices add their noise to the
* pair's at the sense outputs. The balanced DC point of the free latch was not used, because it
* puts the pair in deep triode with its drains near 0 V, which gave 0.29 V rms at ss_cold.
vsupply vdd 0 {vdd}
vref vref 0 {vdd/2}
vin v2 0 dc {vdd/2 + offset} ac 1
vp1b p1b 0 {vdd}
xdut v2 vref p1b dout doutb fb vdd 0 sense_in sense_ref psdm_comparator_held
vhold_in vdd hold_in 0
vhold_ref vdd hold_ref 0
lhold_in hold_in sense_in 1e9
lhold_ref hold_ref sense_ref 1e9
cdout dout 0 20f
cdoutb doutb 0 20f
cfb fb 0 1.1p

* KLU breaks .noise, so the run keeps the sparse solver.
.options reltol=3e-5 sparse

.control
op
let supply = v(vdd)
let sense_in_ua = 1e6*vhold_in#branch
let sense_ref_ua = 1e6*vhold_ref#branch
let sense_in_v = v(sense_in)
let sense_ref_v = v(sense_ref)
echo "result supply $&supply"
echo "result sense_in_ua $&sense_in_ua"
echo "result sense_ref_ua $&sense_ref_ua"
echo "result sense_in_v $&sense_in_v"
echo "result sense_ref_v $&sense_ref_v"

* The whole circuit's noise at the differential sense output, divided by the gain from V2 to it.
* The upper limit is the equivalent bandwidth of the integration. Below 1 kHz the flicker noise
* is a slow drift of the offset, which this loop does not shape: like the offset, it reaches the
* density as 2 Vn/VDD. Its part from 48 Hz, the lowest bin that the SNDR counts, to 1 kHz is
* printed on its own.
noise v(sense_in, sense_ref) vin dec 20 1k @BANDWIDTH@
setplot noise2
echo "result noise_rms $&inoise_total"
noise v(sense_in, sense_ref) vin dec 20 48 1k
setplot noise4
echo "result noise_low_rms $&inoise_total"
.endc
.end
