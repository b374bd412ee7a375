** hormac_caps with the A half ten times smaller in area than the B half
.subckt hormac_caps ta tb tf x vss
XCA x ta cap_cmim w=4.067u l=4.067u m=1
XCB x tb cap_cmim w=12.86u l=12.86u m=1
XCF1 x tf cap_cmim w=12.86u l=12.86u m=1
XCF2 x tf cap_cmim w=12.86u l=12.86u m=1
Cw1 x vss 10f m=1
.ends
