v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRUE OUTPUT} -40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=vdd}
T {first stage, fan-out of about 4} 160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 80 -180 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 -150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -180 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l9 lab=out}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 420 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=vdd}
T {0.1 pF of switch gates in well under 1 ns} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l13 lab=out}
C {lab_pin.sym} 380 -180 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 -150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -180 0 1 {name=l16 lab=vss}
T {COMPLEMENT OUTPUT} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l17 lab=in}
C {lab_pin.sym} 80 60 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 120 90 0 1 {name=l19 lab=pass}
C {lab_pin.sym} 120 60 0 1 {name=l20 lab=vss}
T {always-on pass gate: matches the delay of the first inverter} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 180 0 0 {name=MPT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l21 lab=pass}
C {lab_pin.sym} 80 180 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 120 150 0 1 {name=l23 lab=in}
C {lab_pin.sym} 120 180 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=MP3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l25 lab=out_b}
C {lab_pin.sym} 380 60 0 0 {name=l26 lab=pass}
C {lab_pin.sym} 420 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 60 0 1 {name=l28 lab=vdd}
T {same as the true output stage} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l29 lab=out_b}
C {lab_pin.sym} 380 180 0 0 {name=l30 lab=pass}
C {lab_pin.sym} 420 210 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 180 0 1 {name=l32 lab=vss}
T {WIRE LOADS} -40 300 0 0 0.3 0.3 {}
C {capa.sym} 100 400 0 0 {name=Cw1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 370 0 1 {name=l33 lab=in}
C {lab_pin.sym} 100 430 0 1 {name=l34 lab=vss}
C {capa.sym} 200 400 0 0 {name=Cw2 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 370 0 1 {name=l35 lab=mid}
C {lab_pin.sym} 200 430 0 1 {name=l36 lab=vss}
C {capa.sym} 300 400 0 0 {name=Cw3 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 370 0 1 {name=l37 lab=pass}
C {lab_pin.sym} 300 430 0 1 {name=l38 lab=vss}
C {capa.sym} 400 400 0 0 {name=Cw4 value=5f lvs_ignore=open}
C {lab_pin.sym} 400 370 0 1 {name=l39 lab=out}
C {lab_pin.sym} 400 430 0 1 {name=l40 lab=vss}
C {capa.sym} 500 400 0 0 {name=Cw5 value=5f lvs_ignore=open}
C {lab_pin.sym} 500 370 0 1 {name=l41 lab=out_b}
C {lab_pin.sym} 500 430 0 1 {name=l42 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p43 lab=in}
C {opin.sym} -300 -270 0 0 {name=p44 lab=out}
C {opin.sym} -300 -240 0 0 {name=p45 lab=out_b}
C {iopin.sym} -300 -210 0 0 {name=p46 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p47 lab=vss}
