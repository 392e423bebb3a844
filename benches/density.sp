* psdm density bench: ones density and supply power for one DC input

.include ../spice/psdm_core.spice

.param vdd=1.8
.param input_fraction=0.3
.include density_loop.inc

* START AT VREF
* Every loop capacitor and unit plate starts at mid-supply, as after a reset of the loop, and the
* input units' bottom plate at VSS. The SR latch starts at zero, since an operating point leaves it
* balanced between the rails.
.ic v(vref)={vdd/2} v(xdut.xlf.v1)={vdd/2} v(xdut.v2)={vdd/2}
+ v(xdut.xlf.plate_in)={vdd/2} v(xdut.xlf.plate_fb)={vdd/2} v(xdut.xlf.plate_r2)={vdd/2}
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}
.save v(xdut.xlf.v1) v(xdut.v2)

.control
run
let start_v1 = v(xdut.xlf.v1)
let start_v2 = v(xdut.v2)
* V1 and V2 2 ns before the rising edges that open and close the counted window, which the
* agreement bench reads from this run.
let window_start = count_start - 2n
let window_end = count_end - 2n
meas tran window_v1_start find v(xdut.xlf.v1) at=$&window_start
meas tran window_v2_start find v(xdut.v2) at=$&window_start
meas tran window_v1_end find v(xdut.xlf.v1) at=$&window_end
meas tran window_v2_end find v(xdut.v2) at=$&window_end
.endc
.include density_measure.inc

.end
