HORMAC whole stage over mismatch: a short ramp of 12 samples around the thresholds and the ends
.include "include/stage_rig.spice"

* The whole stage is hundreds of PSP devices; KLU, a 10 ns step ceiling and reltol 1e-3 keep a run within minutes.
.options method=gear reltol=1e-3 klu

* TIMING
* Start-up is judged in the stage bench, so the supply ramps over 200 ns and rst_n rises at 260 ns. The first
* sampling instant is at 468.75 ns and conversion k samples at 468.75 ns + k * 500 ns. Each input step is taken
* 20 ns after a sampling instant, so it settles during the following gap and sampling phase.
.param tsample0=468.75n tconv=500n warmup=0 samples=12
.param tstop={tsample0 + (warmup + samples - 1) * tconv + 281.25n + 20n}
.csparam tstop={tstop}

* SUPPLY AND RESET
vsupply vdd 0 pwl(0 0 200n {vdd})
vrst rst_n 0 pwl(0 0 260n 0 260.5n {vdd})

* INPUT STAIRCASE
* Differential levels in V: -0.5, -0.25, -0.16, -0.125, -0.09, 0, 0.09, 0.125, 0.16, 0.25, 0.4, 0.5.
* Conversion k samples level k; the step to level k + 1 comes 20 ns after its sampling instant.
.param t0={tsample0 + warmup * tconv + 20n}
vinp_src vinp_src 0 pwl(0 0.35
+ {t0+0*tconv} 0.35 {t0+0*tconv+5n} 0.475
+ {t0+1*tconv} 0.475 {t0+1*tconv+5n} 0.52
+ {t0+2*tconv} 0.52 {t0+2*tconv+5n} 0.5375
+ {t0+3*tconv} 0.5375 {t0+3*tconv+5n} 0.555
+ {t0+4*tconv} 0.555 {t0+4*tconv+5n} 0.6
+ {t0+5*tconv} 0.6 {t0+5*tconv+5n} 0.645
+ {t0+6*tconv} 0.645 {t0+6*tconv+5n} 0.6625
+ {t0+7*tconv} 0.6625 {t0+7*tconv+5n} 0.68
+ {t0+8*tconv} 0.68 {t0+8*tconv+5n} 0.725
+ {t0+9*tconv} 0.725 {t0+9*tconv+5n} 0.8
+ {t0+10*tconv} 0.8 {t0+10*tconv+5n} 0.85)
vinn_src vinn_src 0 pwl(0 0.85
+ {t0+0*tconv} 0.85 {t0+0*tconv+5n} 0.725
+ {t0+1*tconv} 0.725 {t0+1*tconv+5n} 0.68
+ {t0+2*tconv} 0.68 {t0+2*tconv+5n} 0.6625
+ {t0+3*tconv} 0.6625 {t0+3*tconv+5n} 0.645
+ {t0+4*tconv} 0.645 {t0+4*tconv+5n} 0.6
+ {t0+5*tconv} 0.6 {t0+5*tconv+5n} 0.555
+ {t0+6*tconv} 0.555 {t0+6*tconv+5n} 0.5375
+ {t0+7*tconv} 0.5375 {t0+7*tconv+5n} 0.52
+ {t0+8*tconv} 0.52 {t0+8*tconv+5n} 0.475
+ {t0+9*tconv} 0.475 {t0+9*tconv+5n} 0.4
+ {t0+10*tconv} 0.4 {t0+10*tconv+5n} 0.35)

.control
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(vrefp) v(vrefn) v(voutp) v(voutn) v(ph1e_ctl) v(ph2_ctl) v(code1) v(code0) v(vdd)
+ i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) i(vcmi_src)
tran 0.5n $&tstop 0 10n
wrdata stage.txt v(vinp) v(vinn) v(vrefp) v(vrefn) v(voutp) v(voutn) v(ph1e_ctl) v(ph2_ctl) v(code1) v(code0)
+ v(vdd) i(vsupply) i(vrefp_src) i(vrefn_src) i(vcm_src) i(vcmi_src)
.endc
.end
