* two-cell netlist for the loop-splitting test
.subckt hormac_ota inp inn outp outn vcm cmc vdd vss
XMP3P outp cmc vdd vdd sg13_lv_pmos w=12.8u l=1u ng=14 m=1
XMP3N outn cmc vdd vdd sg13_lv_pmos w=12.8u l=1u ng=14 m=1
XCSP outp cmc cap_cmim w=8.16e-6 l=8.16e-6 m=1
XMPD1 cm1 cm1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XMPIP plp cm1 vdd vdd sg13_lv_pmos w=6u l=1u ng=3 m=1
.ends
.subckt hormac_bias iref cmc vdd vss
XMP7 cmc cmc vdd vdd sg13_lv_pmos w=0.914u l=1u ng=1 m=1
.ends
