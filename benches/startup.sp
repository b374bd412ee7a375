HORMAC start-up: output common mode from a 1 us supply ramp over 20 sample periods
.include "include/stage_rig.spice"

* The whole stage is hundreds of PSP devices; a 5 ns step ceiling and reltol 1e-3 keep a run within minutes.
.options method=gear reltol=1e-3

* SUPPLY AND RESET
* Periods are counted from the start of the ramp at t = 0; the twentieth ends at 10 us.
vsupply vdd 0 pwl(0 0 1u {vdd})
vrst rst_n 0 pwl(0 0 1.01u 0 1.0105u {vdd})

* INPUT, 0.1 V DIFFERENTIAL
vinp_src vinp_src 0 0.65
vinn_src vinn_src 0 0.55

.control
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn) v(ph2_ctl) v(vdd)
tran 0.5n 10.05u 0 5n
wrdata startup.txt v(voutp) v(voutn) v(ph2_ctl) v(vdd)
.endc
.end
