** hormac_caps with the B half ten times smaller in area than the A half, the instances listed in another order
.subckt hormac_caps ta tb tf x vss
XCF1 x tf cap_cmim w=12.86u l=12.86u m=2
XCB x tb cap_cmim w=4.067u l=4.067u m=1
XCA x ta cap_cmim w=12.86u l=12.86u m=1
.ends
