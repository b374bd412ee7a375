* hormac_ota-like cell as Magic extracts it: two fingers of one pair device, one flipped, a dummy and a capacitor
.subckt amp inp inn outp vdd vss
X0 fp inn s1 s1 sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=6.5u l=0.25u pre_layout=0
X1 s1 inn fp s1 sg13_lv_pmos ad=3p pd=8u as=0.5p ps=3u w=6.5u l=0.25u pre_layout=0
X2 s1 s1 s1 s1 sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=6.5u l=0.25u pre_layout=0
X3 outp zp cap_cmim l=8u w=8u
X4 zp fp vss rppd l=1.65u w=0.5u b=0
X5 outp inp vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u
+ l=0.5u pre_layout=0
Cw0 fp vss 1.5e-15
.ends amp
