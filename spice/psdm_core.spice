.subckt psdm_core VIN VREF CLK DOUT DOUTB VDD VSS

* LOOP FILTER
xlf VIN fb v2 p1 p1_n p1a p1a_n p1b p1b_n p2 p2_n VDD VSS psdm_loopfilter

* COMPARATOR
xcmp v2 VREF p1b DOUT DOUTB fb VDD VSS psdm_comparator

* CLOCK GENERATOR
xclk CLK p1 p1_n p1a p1a_n p1b p1b_n p2 p2_n VDD VSS psdm_clkgen

* WIRE LOAD ESTIMATES
* Phase lines run about 60 um to the gates at the unit array, about 6 fF at 0.1 fF/um.
cw_p1 p1 VSS 6f
cw_p1_n p1_n VSS 6f
cw_p1a p1a VSS 6f
cw_p1a_n p1a_n VSS 6f
cw_p1b p1b VSS 8f
cw_p1b_n p1b_n VSS 6f
cw_p2 p2 VSS 8f
cw_p2_n p2_n VSS 8f
cw_fb fb VSS 5f
cw_v2 v2 VSS 3f

.ends psdm_core
