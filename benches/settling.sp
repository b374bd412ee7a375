HORMAC MDAC settling: full-scale residue steps with 218.75 ns and 875 ns amplification phases
* The phases come from bench sources through hormac_driver, with the schedule of hormac_ctrl: amplification,
* one gap period, seven sampling periods (ph1e one period shorter) and one gap. Decisions are A = 1, B = 0, so the
* residue is 2 Vin, and the input alternates between -0.25 V and +0.25 V differential: residues of -FS and +FS.
* Six conversions of pre-roll come first, then four judged ones; the long run repeats the same sequence.

.param tclk=31.25n tamp=218.75n edge=0.2n
.param tconv={tamp + 9 * tclk}
.param tstop={10 * tconv + 20n}
.csparam tstop={tstop}

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 {vdd}
vrefp_src vrefp_src 0 0.85
rrefp vrefp_src vrefp 50
vrefn_src vrefn_src 0 0.35
rrefn vrefn_src vrefn 50
vcm_src vcm_src 0 0.6
rcm vcm_src vcm 50
vcmi_src vcmi_src 0 0.30
rcmi vcmi_src vcmi 50
iref_src vdd iref 5u
rref_shunt vdd iref 10meg
xbias iref BIASNETS vdd 0 hormac_bias

* PHASES
* Each conversion starts with a sampling phase, so the first amplification follows a whole sample.
vph1_src ph1_in 0 pulse(0 {vdd} {tclk} {edge} {edge} {7 * tclk - edge} {tconv})
vph1e_src ph1e_in 0 pulse(0 {vdd} {tclk} {edge} {edge} {6 * tclk - edge} {tconv})
vph2_src ph2_in 0 pulse(0 {vdd} {9 * tclk} {edge} {edge} {tamp - edge} {tconv})
vzero zero 0 0
xdrvph1 ph1_in ph1 ph1_b vdd 0 hormac_driver
xdrvph1e ph1e_in ph1e ph1e_b vdd 0 hormac_driver
xdrvph2 ph2_in ph2 ph2_b vdd 0 hormac_driver
xdrvzero zero dzero dzero_b vdd 0 hormac_driver

* INPUT THROUGH 100 OHM, CHANGING IN EVERY AMPLIFICATION PHASE
vinp_src vinp_src 0 pulse(0.475 0.725 {9 * tclk + 20n} 5n 5n {tconv - 5n} {2 * tconv})
vinn_src vinn_src 0 pulse(0.725 0.475 {9 * tclk + 20n} 5n 5n {tconv - 5n} {2 * tconv})
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* MDAC, D = 0: halves a to vrefp and halves b to vrefn on the positive side
xdut vinp vinn vrefp vrefn vcm vcmi voutp voutn ph1 ph1_b ph1e ph2 ph2_b ph2 dzero dzero ph2 BIASNETS vdd 0 hormac_mdac

* NEXT STAGE SAMPLING NETWORK
* Its halves arrive holding what the next stage's DAC left from the previous residue: -FS leaves the positive side
* at vrefn and the negative side at vrefp, +FS the reverse.
veven_src even_in 0 pulse(0 {vdd} {tclk} {edge} {edge} {7 * tclk - edge} {2 * tconv})
vodd_src odd_in 0 pulse(0 {vdd} {tconv + tclk} {edge} {edge} {7 * tclk - edge} {2 * tconv})
xdrveven even_in even even_b vdd 0 hormac_driver
xdrvodd odd_in odd odd_b vdd 0 hormac_driver
xload_pa voutp next_pa ph2 vdd 0 hormac_switch
xload_pb voutp next_pb ph2 vdd 0 hormac_switch
xload_na voutn next_na ph2 vdd 0 hormac_switch
xload_nb voutn next_nb ph2 vdd 0 hormac_switch
xpre_pa_p next_pa vrefp even vdd 0 hormac_switch
xpre_pb_p next_pb vrefp even vdd 0 hormac_switch
xpre_na_n next_na vrefn even vdd 0 hormac_switch
xpre_nb_n next_nb vrefn even vdd 0 hormac_switch
xpre_pa_n next_pa vrefn odd vdd 0 hormac_switch
xpre_pb_n next_pb vrefn odd vdd 0 hormac_switch
xpre_na_p next_na vrefp odd vdd 0 hormac_switch
xpre_nb_p next_nb vrefp odd vdd 0 hormac_switch
xcap_pa next_pa vcmi cap_cmim w=12.9u l=12.9u m=1
xcap_pb next_pb vcmi cap_cmim w=12.9u l=12.9u m=1
xcap_na next_na vcmi cap_cmim w=12.9u l=12.9u m=1
xcap_nb next_nb vcmi cap_cmim w=12.9u l=12.9u m=1

.control
set wr_singlescale
set wr_vecnames
option interp
save v(voutp) v(voutn) v(ph2_in) FOLDNODES
tran 0.25n $&tstop 0 0.25n
wrdata settling_short.txt v(voutp) v(voutn) v(ph2_in) FOLDNODES
alterparam tamp=875n
reset
let tstop_long = tstop + 10 * (875n - 218.75n)
tran 0.25n $&tstop_long 0 0.25n
wrdata settling_long.txt v(voutp) v(voutn) v(ph2_in) FOLDNODES
.endc
.end
