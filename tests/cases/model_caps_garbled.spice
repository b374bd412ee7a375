** hormac_caps whose A capacitor has no length
.subckt hormac_caps ta tb tf x vss
XCA x ta cap_cmim w=12.86u m=1
XCB x tb cap_cmim w=12.86u l=12.86u m=1
XCF1 x tf cap_cmim w=12.86u l=12.86u m=2
.ends
