* SUPPLY POWER OVER THE COUNTED PERIODS
* The start voltages go to the post-processing, which refuses a run whose loop did not start at
* VREF (an .ic on a renamed net is silently dropped).
.control
meas tran supply_current avg i(vsupply) from=$&count_start to=$&count_end
let power_uw = -1e6*supply*supply_current
print power_uw
let start_vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata density.txt v(clk_src) v(dout) v(vin_src) v(bench_vdd) start_v1 start_v2 start_vref
.endc
