.subckt psdm_core VIN VREF CLK DOUT DOUTB VDD VSS

* LOOP FILTER
xlf VIN fb v2 p1 p1_n p1a p1a_n p1b p1b_n p2 p2_n p1e VDD VSS psdm_loopfilter

* COMPARATOR
xcmp v2 VREF p1b DOUT DOUTB fb VDD VSS psdm_comparator

* CLOCK GENERATOR
xclk CLK p1 p1_n p1a p1a_n p1b p1b_n p2 p2_n p1e VDD VSS psdm_clkgen

.ends psdm_core
