HORMAC whole stage: power-up, then a slow differential ramp of 24 samples over the full scale
.include "include/stage_rig.spice"

* The whole stage is hundreds of PSP devices; KLU, a 10 ns step ceiling and reltol 1e-3 keep a run within minutes.
.options method=gear reltol=1e-3 klu

* TIMING
* The supply ramps over 1 us and rst_n rises just after it, so the first sampling instant is at 1.21875 us and
* conversion k samples at 1.21875 us + k * 500 ns. The SC CMFB is preset until the first ph2 edge, so the ramp starts
* with the first conversion. The run reaches period 26, past the start-up reference periods 16 to 20.
.param tsample0=1.21875u tconv=500n warmup=0 samples=24
.param tfirst={tsample0 + warmup * tconv} tlast={tsample0 + (warmup + samples - 1) * tconv}
.param tstop={tlast + 281.25n + 20n}
.csparam tstop={tstop}

* SUPPLY AND RESET
vsupply vdd 0 pwl(0 0 1u {vdd})
vrst rst_n 0 pwl(0 0 1.01u 0 1.0105u {vdd})

* RAMP, -0.5 V TO +0.5 V DIFFERENTIAL AT THE SAMPLING INSTANTS
vinp_src vinp_src 0 pwl(0 0.35 {tfirst} 0.35 {tlast} 0.85)
vinn_src vinn_src 0 pwl(0 0.85 {tfirst} 0.85 {tlast} 0.35)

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
