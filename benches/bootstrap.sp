hormac_bootstrap tracking, on-resistance and device voltages

vdd vdd 0 {vdd}

* TRACKING WITH REAL LOADS
* Two 200 ns tracking windows, each starting from plates precharged to the other end of the range.
vcmd cmd 0 pwl(0 0 20n 0 20.1n {vdd} 220n {vdd} 220.1n 0 300n 0 300.1n {vdd} 500n {vdd} 500.1n 0)
xdrv cmd on on_b vdd 0 hormac_driver
vsrc src 0 pwl(0 0.85 260n 0.85 261n 0.35)
rsrc src vin 100
vbs vdd_bs 0 {vdd}
xdut vin ta tb tf on on_b vdd_bs 0 hormac_bootstrap
xcaps ta tb tf x 0 hormac_caps

* summing node held at vcmi
vcmi vcmi_src 0 0.30
rcmi vcmi_src vcmi 50
xsum x vcmi vdd vdd 0 hormac_switch

* plate precharge, released 8 ns before each window
vpcmd pcmd 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 228n 0 228.1n {vdd} 292n {vdd} 292.1n 0)
xpdrv pcmd pre_on pre_off vdd 0 hormac_driver
vpre pre_src 0 pwl(0 0.35 260n 0.35 261n 0.85)
rpre pre_src pre 50
xpa pre ta pre_on vdd 0 hormac_switch
xpb pre tb pre_on vdd 0 hormac_switch
xpf pre tf pre_on vdd 0 hormac_switch

* ON-RESISTANCE
* Plates held 10 mV above a slow input ramp while the switch stays on.
vrcmd rcmd 0 pwl(0 0 5n 0 5.1n {vdd})
xrdrv rcmd ron_on ron_off vdd 0 hormac_driver
vramp rin 0 pwl(0 0.35 30n 0.35 530n 0.85)
vta rta rin 10m
vtb rtb rin 10m
vtf rtf rin 10m
xron rin rta rtb rtf ron_on ron_off vdd 0 hormac_bootstrap

.control
tran 20p 560n

* on-resistance over the ramp
let ramp_window = (time gt 40n) and (time lt 520n)
let ron_a = 10m / abs(i(vta))
let ron_f = 10m / abs(i(vtf))
let ron_max = vecmax(ron_f * ramp_window)
let ron_min = vecmin(ron_f + 1e9 * (1 - ramp_window))
let ron_a_max = vecmax(ron_a * ramp_window)
let ron_a_min = vecmin(ron_a + 1e9 * (1 - ramp_window))
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_ta_max_ohm = $&ron_a_max"
echo "ron_ta_min_ohm = $&ron_a_min"

* tracking error at the end of each window
meas tran ta_up find v(ta) at=219.9n
meas tran tb_up find v(tb) at=219.9n
meas tran tf_up find v(tf) at=219.9n
meas tran ta_down find v(ta) at=499.9n
meas tran tb_down find v(tb) at=499.9n
meas tran tf_down find v(tf) at=499.9n
let error_up = max(abs(ta_up - 0.85), max(abs(tb_up - 0.85), abs(tf_up - 0.85)))
let error_down = max(abs(ta_down - 0.35), max(abs(tb_down - 0.35), abs(tf_down - 0.35)))
let track_error_uv = max(error_up, error_down) / 1u
echo "track_error_uv = $&track_error_uv"

* settling of the Cf plate to 1 mV after a 0.5 V step
meas tran settle_up when v(tf)=0.849 rise=1 from=20n
meas tran settle_down when v(tf)=0.351 fall=1 from=300n
let track_settle_ns = max(settle_up - 20n, settle_down - 300n) / 1n
echo "track_settle_ns = $&track_settle_ns"

* gate-source and gate-drain of every device
let g = v(xdut.gate)
let top = v(xdut.top)
let bottom = v(xdut.bottom)
let pgate = v(xdut.pgate)
let mid = v(xdut.mid)
let stress = abs(g - v(vin))
let stress = max(stress, abs(g - v(ta)))
let stress = max(stress, abs(g - v(tb)))
let stress = max(stress, abs(g - v(tf)))
let stress = max(stress, abs(g - v(vdd)))
let stress = max(stress, abs(g - top))
let stress = max(stress, abs(g - bottom))
let stress = max(stress, abs(g - pgate))
let stress = max(stress, abs(pgate - top))
let stress = max(stress, abs(v(on) - bottom))
let stress = max(stress, abs(v(on) - pgate))
let stress = max(stress, abs(v(on) - v(vdd)))
let stress = max(stress, abs(v(on_b) - bottom))
let stress = max(stress, abs(v(on_b) - mid))
let stress = max(stress, abs(v(on_b)))
let stress = max(stress, abs(v(vdd) - g))
let stress = max(stress, abs(v(vdd) - mid))
* steady state: 10 ns before each switch edge, clear of the precharge edges
let steady = ((time gt 209n) and (time lt 219n)) or ((time gt 281n) and (time lt 291n))
let steady = steady or ((time gt 489n) and (time lt 499n)) or (time gt 550n)
let vgs_max = vecmax(stress * steady)
let vgs_peak = vecmax(stress)
let supply = v(vdd)
let vgs_over_vdd = (vgs_max - supply[0]) / 1m
echo "vgs_max_v = $&vgs_max"
echo "vgs_over_vdd_mv = $&vgs_over_vdd"
echo "vgs_peak_v = $&vgs_peak"
meas tran gate_on find v(xdut.gate) at=219n
meas tran vin_on find v(vin) at=219n
let vgs_on = gate_on - vin_on
echo "vgs_on_v = $&vgs_on"

* supply charge over one track and hold cycle, as current at 2 MS/s
meas tran bs_charge integ i(vbs) from=20n to=300n
let bootstrap_charge_fc = -bs_charge / 1f
let bootstrap_idd_ua = -bs_charge * 2e6 / 1u
echo "bootstrap_charge_fc = $&bootstrap_charge_fc"
echo "bootstrap_idd_ua = $&bootstrap_idd_ua"
.endc
.end
