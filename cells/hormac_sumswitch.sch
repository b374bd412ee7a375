v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUMMING-NODE SWITCH} -40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MN l=0.15u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=a}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=on}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=b}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=vss}
T {NMOS only, as it passes vcmi (0.30 V) alone: 886 ohm at ss_cold, 868 at ss_hot, 448 at tt} 160 -340 0 0 0.2 0.2 {}
T {L 0.15u beats 0.13u (993 ohm at ss_cold); two fingers put a on the shared drain, the smaller junction} 160 -320 0 0 0.2 0.2 {}
T {CHARGE-CANCELLING DUMMY} -40 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=MD l=0.15u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l5 lab=a}
C {lab_pin.sym} 80 -150 0 0 {name=l6 lab=on_b}
C {lab_pin.sym} 120 -120 0 1 {name=l7 lab=a}
C {lab_pin.sym} 120 -150 0 1 {name=l8 lab=vss}
T {half of MN, source and drain on a: takes up the half of MN's channel charge that lands on a} 160 -170 0 0 0.2 0.2 {}
T {LOCAL INVERTER} -40 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l9 lab=on_b}
C {lab_pin.sym} 80 80 0 0 {name=l10 lab=on}
C {lab_pin.sym} 120 110 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 80 0 1 {name=l12 lab=vss}
T {drives only the dummy gate: on_b rises 41 ps after on falls at tt, 69 ps at ss_cold} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l13 lab=on_b}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=on}
C {lab_pin.sym} 120 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 120 200 0 1 {name=l16 lab=vdd}
T {WIRE LOADS} -40 300 0 0 0.3 0.3 {}
C {capa.sym} 100 400 0 0 {name=Cw1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 370 0 1 {name=l17 lab=a}
C {lab_pin.sym} 100 430 0 1 {name=l18 lab=vss}
C {capa.sym} 200 400 0 0 {name=Cw2 value=3f lvs_ignore=open}
C {lab_pin.sym} 200 370 0 1 {name=l19 lab=b}
C {lab_pin.sym} 200 430 0 1 {name=l20 lab=vss}
C {capa.sym} 300 400 0 0 {name=Cw3 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 370 0 1 {name=l21 lab=on}
C {lab_pin.sym} 300 430 0 1 {name=l22 lab=vss}
C {capa.sym} 400 400 0 0 {name=Cw4 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 370 0 1 {name=l23 lab=on_b}
C {lab_pin.sym} 400 430 0 1 {name=l24 lab=vss}
C {iopin.sym} -300 -300 0 0 {name=p25 lab=a}
C {iopin.sym} -300 -270 0 0 {name=p26 lab=b}
C {iopin.sym} -300 -240 0 0 {name=p27 lab=on}
C {iopin.sym} -300 -210 0 0 {name=p28 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p29 lab=vss}
T {on is drawn inout so that the port order stays a b on} -340 -360 0 0 0.2 0.2 {}
