v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -560 0 0 {name=p1 lab=vrefp}
C {ipin.sym} -200 -520 0 0 {name=p2 lab=vrefn}
C {opin.sym} -200 -480 0 0 {name=p3 lab=tap_hi}
C {opin.sym} -200 -440 0 0 {name=p4 lab=tap_lo}
C {iopin.sym} -200 -400 0 0 {name=p5 lab=vss}
T {REFERENCE LADDER} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=step1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vrefn}
T {10.4 kohm, 6 uA in all; 40 um2 for 0.24 % sigma} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -110 0 0 {name=l3 sig_type=std_logic lab=step2}
C {lab_pin.sym} 0 -50 0 0 {name=l4 sig_type=std_logic lab=step1}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R3 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l5 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 0 -130 0 0 {name=l6 sig_type=std_logic lab=step2}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R4 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 -210 0 0 {name=l8 sig_type=std_logic lab=tap_lo}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R5 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -350 0 0 {name=l9 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 0 -290 0 0 {name=l10 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R6 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l11 sig_type=std_logic lab=step6}
C {lab_pin.sym} 0 -370 0 0 {name=l12 sig_type=std_logic lab=tap_hi}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R7 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l13 sig_type=std_logic lab=step7}
C {lab_pin.sym} 0 -450 0 0 {name=l14 sig_type=std_logic lab=step6}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R8 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 0 {name=l15 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 -530 0 0 {name=l16 sig_type=std_logic lab=step7}
T {TAP DECOUPLING} 500 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 0 {name=l17 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 500 -370 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2 pF against kickback, 40 ns with the tap resistance} 540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l19 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 500 -170 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2 pF against kickback, 40 ns with the tap resistance} 540 -220 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 200 0 0 0.3 0.3 {}
C {capa.sym} 100 300 0 0 {name=Cw1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 270 0 0 {name=l21 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 100 330 0 0 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 200 300 0 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 270 0 0 {name=l23 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 200 330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 300 300 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 270 0 0 {name=l25 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 300 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 400 300 0 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 270 0 0 {name=l27 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 400 330 0 0 {name=l28 sig_type=std_logic lab=vss}
C {capa.sym} 500 300 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 270 0 0 {name=l29 sig_type=std_logic lab=step1}
C {lab_pin.sym} 500 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 600 300 0 0 {name=Cw6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 270 0 0 {name=l31 sig_type=std_logic lab=step2}
C {lab_pin.sym} 600 330 0 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 700 300 0 0 {name=Cw7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 270 0 0 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} 700 330 0 0 {name=l34 sig_type=std_logic lab=vss}
C {capa.sym} 800 300 0 0 {name=Cw8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 270 0 0 {name=l35 sig_type=std_logic lab=step6}
C {lab_pin.sym} 800 330 0 0 {name=l36 sig_type=std_logic lab=vss}
C {capa.sym} 900 300 0 0 {name=Cw9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 270 0 0 {name=l37 sig_type=std_logic lab=step7}
C {lab_pin.sym} 900 330 0 0 {name=l38 sig_type=std_logic lab=vss}
