* psdm start-up bench: the loop from empty capacitors at one DC input

.include ../spice/psdm_core.spice

.param vdd=1.8
.param input_fraction=0.3
.include density_loop.inc

* RECORD LENGTH
* Every decision counts from the first period, and the record runs long enough to show that
* the 256-period windows hold to its end.
.param discard=0
.param counted=1024

* START EMPTY
* C1, C2 and the three unit plates start at VSS, while VREF starts at mid-supply as in the
* density bench. The SR latch starts at zero.
.ic v(vref)={vdd/2} v(xdut.xlf.v1)=0 v(xdut.v2)=0
+ v(xdut.xlf.plate_in)=0 v(xdut.xlf.plate_fb)=0 v(xdut.xlf.plate_r2)=0
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}
.save v(xdut.xlf.v1) v(xdut.v2) v(xdut.xlf.plate_in) v(xdut.xlf.plate_fb) v(xdut.xlf.plate_r2)

.control
set num_threads=1
run
let start_v1 = v(xdut.xlf.v1)[0]
let start_v2 = v(xdut.v2)[0]
let start_plate_in = v(xdut.xlf.plate_in)[0]
let start_plate_fb = v(xdut.xlf.plate_fb)[0]
let start_plate_r2 = v(xdut.xlf.plate_r2)[0]
let start_vref = v(vref)[0]
echo "v1 $&start_v1" > startup_start.txt
echo "v2 $&start_v2" >> startup_start.txt
echo "plate_in $&start_plate_in" >> startup_start.txt
echo "plate_fb $&start_plate_fb" >> startup_start.txt
echo "plate_r2 $&start_plate_r2" >> startup_start.txt
echo "vref $&start_vref" >> startup_start.txt
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(clk_src) v(dout) v(vin_src) v(bench_vdd)
.endc

.end
