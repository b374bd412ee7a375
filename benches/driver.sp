hormac_driver, hormac_clockrx and hormac_delay delays, edges, skew and supply current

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

* STROBE DELAY
* A strobe as the logic gives it, one period high; the cycle is shortened to 62.5 ns to
* fit the run, and the supply current is scaled to one strobe a conversion (500 ns).
vstb vdd_stb 0 {vdd}
vdly vdd_dly 0 {vdd}
* Edges off the 25 ps lattice of the other sources: a breakpoint landing one rounding step
* ahead of the 2 ps time grid stopped the run with 'timestep too small'.
vcmd_strobe cmd_strobe 0 pulse(0 {vdd} 12.0137n 50p 50p {period-50p} {2*period})
xdrv_strobe cmd_strobe strobe_early strobe_early_b vdd_stb 0 hormac_driver
xdelay strobe_early strobe vdd_dly 0 hormac_delay

* two comparators on the delayed strobe, inputs held clear of both thresholds
vcmp vdd_cmp 0 {vdd}
vinp_source vinp_src 0 0.7
vinn_source vinn_src 0 0.5
rinp vinp_src vinp 100
rinn vinn_src vinn 100
vtap_hi_source tap_hi_src 0 0.6625
vtap_lo_source tap_lo_src 0 0.5375
rtap_hi tap_hi_src tap_hi 50
rtap_lo tap_lo_src tap_lo 50
xhi vinp vinn tap_hi tap_lo strobe cmp_hi cmp_hi_b vdd_cmp 0 hormac_comparator
xlo vinp vinn tap_lo tap_hi strobe cmp_lo cmp_lo_b vdd_cmp 0 hormac_comparator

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

* strobe delay on the second strobe
meas tran early_rise_at when v(strobe_early)=$&half rise=2
meas tran early_fall_at when v(strobe_early)=$&half fall=2
meas tran strobe_rise_at when v(strobe)=$&half rise=2
meas tran strobe_fall_at when v(strobe)=$&half fall=2
meas tran strobe_rise trig v(strobe) val=$&low rise=2 targ v(strobe) val=$&high rise=2
meas tran strobe_fall trig v(strobe) val=$&high fall=2 targ v(strobe) val=$&low fall=2
let strobe_delay_ns = (strobe_rise_at - early_rise_at) / 1n
let strobe_fall_delay_ns = (strobe_fall_at - early_fall_at) / 1n
let strobe_edge_ps = strobe_rise / 1p
let strobe_fall_edge_ps = strobe_fall / 1p

* A glitch on the slow RC node would strobe the comparators twice.
let strobe_high = v(strobe) gt half
let points = length(strobe_high)
let strobe_steps = abs(strobe_high[1,points-1] - strobe_high[0,points-2])
let early_high = v(strobe_early) gt half
let early_steps = abs(early_high[1,points-1] - early_high[0,points-2])
let strobe_extra_edges = mean(strobe_steps) * (points - 1) - mean(early_steps) * (points - 1)

* Charge over one whole strobe cycle, less the leakage of that cycle, spread over 500 ns.
let cycle_start = early_rise_at - 5n
let cycle_end = cycle_start + 62.5n
let quiet_start = early_fall_at + 15n
let quiet_end = quiet_start + 10n
meas tran dly_charge integ i(vdly) from=$&cycle_start to=$&cycle_end
meas tran dly_leak avg i(vdly) from=$&quiet_start to=$&quiet_end
meas tran stb_charge integ i(vstb) from=$&cycle_start to=$&cycle_end
meas tran stb_leak avg i(vstb) from=$&quiet_start to=$&quiet_end
let strobe_idd_ua = -((dly_charge - dly_leak * 62.5n) / 500n + dly_leak) / 1u
let strobe_driver_idd_ua = -((stb_charge - stb_leak * 62.5n) / 500n + stb_leak) / 1u
let strobe_leak_na = -dly_leak / 1n

* supply current over four whole periods
meas tran drv_avg avg i(vdrv) from=33.25n to=158.25n
meas tran rx_avg avg i(vrx) from=33.25n to=158.25n
let driver_idd_ua = -drv_avg / 1u
let clockrx_idd_ua = -rx_avg / 1u

print driver_delay_rise_ps driver_delay_fall_ps driver_delay_b_fall_ps driver_delay_b_rise_ps
print driver_skew_ps driver_edge_max_ps driver_out_rise_ps driver_out_fall_ps driver_outb_rise_ps driver_outb_fall_ps
print clockrx_delay_rise_ps clockrx_delay_fall_ps clockrx_rise_ps clockrx_fall_ps
print driver_idd_ua clockrx_idd_ua
print strobe_delay_ns strobe_fall_delay_ns strobe_edge_ps strobe_fall_edge_ps strobe_extra_edges
print strobe_idd_ua strobe_driver_idd_ua strobe_leak_na
.endc
.end
