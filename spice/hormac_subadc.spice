* HORMAC sub-ADC: reference ladder and the two decision comparators

.subckt hormac_subadc vinp vinn vrefp vrefn strobe cmp_hi cmp_ge_lo vdd vss
xladder vrefp vrefn tap_hi tap_lo vss hormac_ladder

* Swapping the taps moves the second threshold to -Vref/4
xhi vinp vinn tap_hi tap_lo strobe cmp_hi cmp_hi_b vdd vss hormac_comparator
xlo vinp vinn tap_lo tap_hi strobe cmp_ge_lo cmp_ge_lo_b vdd vss hormac_comparator
.ends hormac_subadc
