hormac_driver and hormac_clockrx delays, edges, skew and supply current

vdd vdd 0 {vdd}
.param period=31.25n

* DRIVER
* The bridge from the logic gives sharp edges; 0.1 pF of switch gates on each output.
vdrv vdd_drv 0 {vdd}
vcmd cmd 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
xdrv cmd out out_b vdd_drv 0 hormac_driver
cout out 0 0.1p
coutb out_b 0 0.1p

* CLOCK RECEIVER
vrx vdd_rx 0 {vdd}
* Clock edges offset from the driver's: coincident source breakpoints stopped the run with 'timestep too small'.
vclk clk_src 0 pulse(0 {vdd} 7n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
xrx clk clk_out vdd_rx 0 hormac_clockrx
cclk clk_out 0 5f

.control
tran 2p 160n
let supply = v(vdd)
let half = supply[0] / 2
let low = supply[0] / 10
let high = supply[0] * 9 / 10

* driver timing on the third period
meas tran cmd_rise when v(cmd)=$&half rise=3
meas tran cmd_fall when v(cmd)=$&half fall=3
meas tran out_rise_at when v(out)=$&half rise=3
meas tran out_fall_at when v(out)=$&half fall=3
meas tran outb_fall_at when v(out_b)=$&half fall=3
meas tran outb_rise_at when v(out_b)=$&half rise=3
meas tran out_rise trig v(out) val=$&low rise=3 targ v(out) val=$&high rise=3
meas tran out_fall trig v(out) val=$&high fall=3 targ v(out) val=$&low fall=3
meas tran outb_rise trig v(out_b) val=$&low rise=3 targ v(out_b) val=$&high rise=3
meas tran outb_fall trig v(out_b) val=$&high fall=3 targ v(out_b) val=$&low fall=3
let driver_delay_rise_ps = (out_rise_at - cmd_rise) / 1p
let driver_delay_fall_ps = (out_fall_at - cmd_fall) / 1p
let driver_delay_b_fall_ps = (outb_fall_at - cmd_rise) / 1p
let driver_delay_b_rise_ps = (outb_rise_at - cmd_fall) / 1p
let skew_on = out_rise_at - outb_fall_at
let skew_off = out_fall_at - outb_rise_at
let driver_skew_ps = max(abs(skew_on), abs(skew_off)) / 1p
let driver_edge_max_ps = max(max(out_rise, out_fall), max(outb_rise, outb_fall)) / 1p
let driver_out_rise_ps = out_rise / 1p
let driver_out_fall_ps = out_fall / 1p
let driver_outb_rise_ps = outb_rise / 1p
let driver_outb_fall_ps = outb_fall / 1p

* clock receiver timing on the third period
meas tran clk_rise when v(clk)=$&half rise=3
meas tran clk_fall when v(clk)=$&half fall=3
meas tran clkout_rise_at when v(clk_out)=$&half rise=3
meas tran clkout_fall_at when v(clk_out)=$&half fall=3
meas tran clkout_rise trig v(clk_out) val=$&low rise=3 targ v(clk_out) val=$&high rise=3
meas tran clkout_fall trig v(clk_out) val=$&high fall=3 targ v(clk_out) val=$&low fall=3
let clockrx_delay_rise_ps = (clkout_rise_at - clk_rise) / 1p
let clockrx_delay_fall_ps = (clkout_fall_at - clk_fall) / 1p
let clockrx_rise_ps = clkout_rise / 1p
let clockrx_fall_ps = clkout_fall / 1p

* supply current over four whole periods
meas tran drv_avg avg i(vdrv) from=33.25n to=158.25n
meas tran rx_avg avg i(vrx) from=33.25n to=158.25n
let driver_idd_ua = -drv_avg / 1u
let clockrx_idd_ua = -rx_avg / 1u

print driver_delay_rise_ps driver_delay_fall_ps driver_delay_b_fall_ps driver_delay_b_rise_ps
print driver_skew_ps driver_edge_max_ps driver_out_rise_ps driver_out_fall_ps driver_outb_rise_ps driver_outb_fall_ps
print clockrx_delay_rise_ps clockrx_delay_fall_ps clockrx_rise_ps clockrx_fall_ps
print driver_idd_ua clockrx_idd_ua
.endc
.end
