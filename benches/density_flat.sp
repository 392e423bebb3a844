* psdm density bench on the flat extraction of the drawn modulator

.include ../spice/psdm_core.spice

.param vdd=1.8
.param input_fraction=0.3
.include density_loop.inc

* START AT VREF
* The flat extraction joins the instance and net names with an underscore.
.ic v(vref)={vdd/2} v(xdut.xlf_v1)={vdd/2} v(xdut.v2)={vdd/2}
+ v(xdut.xlf_plate_in)={vdd/2} v(xdut.xlf_plate_fb)={vdd/2} v(xdut.xlf_plate_r2)={vdd/2}
.ic v(xdut.xcmp_q)=0 v(xdut.xcmp_qb)={vdd}
.save v(xdut.xlf_v1) v(xdut.v2)

.control
run
let start_v1 = v(xdut.xlf_v1)
let start_v2 = v(xdut.v2)
.endc
.include density_measure.inc

.end
