v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RECEIVER} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 80 -180 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 120 -210 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -180 0 1 {name=l4 lab=vdd}
T {small input load on the clock pin} 160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 80 -60 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 120 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l9 lab=clk_out}
C {lab_pin.sym} 380 -180 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 420 -210 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -180 0 1 {name=l12 lab=vdd}
T {drives the logic's clock input} 460 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l13 lab=clk_out}
C {lab_pin.sym} 380 -60 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l16 lab=vss}
T {WIRE LOADS} -40 60 0 0 0.3 0.3 {}
C {capa.sym} 100 160 0 0 {name=Cw1 value=5f lvs_ignore=open}
C {lab_pin.sym} 100 130 0 1 {name=l17 lab=clk}
C {lab_pin.sym} 100 190 0 1 {name=l18 lab=vss}
C {capa.sym} 200 160 0 0 {name=Cw2 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 130 0 1 {name=l19 lab=mid}
C {lab_pin.sym} 200 190 0 1 {name=l20 lab=vss}
C {capa.sym} 300 160 0 0 {name=Cw3 value=5f lvs_ignore=open}
C {lab_pin.sym} 300 130 0 1 {name=l21 lab=clk_out}
C {lab_pin.sym} 300 190 0 1 {name=l22 lab=vss}
C {ipin.sym} -300 -180 0 0 {name=p23 lab=clk}
C {opin.sym} -300 -150 0 0 {name=p24 lab=clk_out}
C {iopin.sym} -300 -120 0 0 {name=p25 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p26 lab=vss}
