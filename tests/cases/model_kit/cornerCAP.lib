* Stand-in for the kit's capacitor corner library: cap_carea of cap_typ and cap_wcs, typed in for the tests
.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include capacitors_mod.lib
.ENDL cap_wcs
