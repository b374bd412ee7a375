v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAMPLING SWITCHES} -40 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -600 0 0 {name=MSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l1 lab=ta}
C {lab_pin.sym} 80 -600 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 120 -570 0 1 {name=l3 lab=vin}
C {lab_pin.sym} 120 -600 0 1 {name=l4 lab=vss}
T {W scaled with the plate: equal track time constants} 160 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l5 lab=tb}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 420 -570 0 1 {name=l7 lab=vin}
C {lab_pin.sym} 420 -600 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=MSF l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l9 lab=tf}
C {lab_pin.sym} 680 -600 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 720 -570 0 1 {name=l11 lab=vin}
C {lab_pin.sym} 720 -600 0 1 {name=l12 lab=vss}
T {Cf = 2 Cs/2: two 2u fingers} 760 -620 0 0 0.2 0.2 {}
T {BOOST CAPACITOR} -40 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -380 0 0 {name=CBOOST model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -410 0 1 {name=l13 lab=top}
C {lab_pin.sym} 100 -350 0 1 {name=l14 lab=bottom}
T {0.5 pF: about 12 x the gate node, VGS at 92 % of vdd at tt} 140 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=MCHG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=l15 lab=top}
C {lab_pin.sym} 380 -380 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 420 -410 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 420 -380 0 1 {name=l18 lab=top}
T {charges top to vdd while off; well on top, its highest node} 460 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=MBOT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 1 {name=l19 lab=bottom}
C {lab_pin.sym} 680 -380 0 0 {name=l20 lab=on_b}
C {lab_pin.sym} 720 -350 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 720 -380 0 1 {name=l22 lab=vss}
T {GATE BOOST} -40 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MTOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -120 0 1 {name=l23 lab=gate}
C {lab_pin.sym} 80 -150 0 0 {name=l24 lab=pgate}
C {lab_pin.sym} 120 -180 0 1 {name=l25 lab=top}
C {lab_pin.sym} 120 -150 0 1 {name=l26 lab=top}
T {top to gate while on; well on top} 160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l27 lab=bottom}
C {lab_pin.sym} 380 -150 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 420 -120 0 1 {name=l29 lab=vin}
C {lab_pin.sym} 420 -150 0 1 {name=l30 lab=vss}
T {puts vin on the bottom plate} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=MPG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l31 lab=pgate}
C {lab_pin.sym} 680 -150 0 0 {name=l32 lab=gate}
C {lab_pin.sym} 720 -120 0 1 {name=l33 lab=bottom}
C {lab_pin.sym} 720 -150 0 1 {name=l34 lab=vss}
T {holds pgate at vin, so MTOP sees vdd} 760 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MPG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 20 0 1 {name=l35 lab=pgate}
C {lab_pin.sym} 80 50 0 0 {name=l36 lab=on}
C {lab_pin.sym} 120 80 0 1 {name=l37 lab=bottom}
C {lab_pin.sym} 120 50 0 1 {name=l38 lab=vss}
T {starts the boost before the gate rises} 160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=MPGU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 80 0 1 {name=l39 lab=pgate}
C {lab_pin.sym} 380 50 0 0 {name=l40 lab=on}
C {lab_pin.sym} 420 20 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 420 50 0 1 {name=l42 lab=vdd}
T {turns MTOP off while off} 460 30 0 0 0.2 0.2 {}
T {GATE DISCHARGE} -40 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=MPROT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 1 {name=l43 lab=gate}
C {lab_pin.sym} 80 280 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 120 310 0 1 {name=l45 lab=mid}
C {lab_pin.sym} 120 280 0 1 {name=l46 lab=vss}
T {gate tied to vdd: MDIS never sees the boosted gate} 160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=MDIS l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l47 lab=mid}
C {lab_pin.sym} 380 280 0 0 {name=l48 lab=on_b}
C {lab_pin.sym} 420 310 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 420 280 0 1 {name=l50 lab=vss}
T {weak, so the gate first falls with the top plate and MPROT stays within the supply} 460 260 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 400 0 0 0.3 0.3 {}
C {capa.sym} 100 500 0 0 {name=Cw1 value=5f lvs_ignore=open}
C {lab_pin.sym} 100 470 0 1 {name=l51 lab=gate}
C {lab_pin.sym} 100 530 0 1 {name=l52 lab=vss}
C {capa.sym} 200 500 0 0 {name=Cw2 value=3f lvs_ignore=open}
C {lab_pin.sym} 200 470 0 1 {name=l53 lab=top}
C {lab_pin.sym} 200 530 0 1 {name=l54 lab=vss}
C {capa.sym} 300 500 0 0 {name=Cw3 value=3f lvs_ignore=open}
C {lab_pin.sym} 300 470 0 1 {name=l55 lab=bottom}
C {lab_pin.sym} 300 530 0 1 {name=l56 lab=vss}
C {capa.sym} 400 500 0 0 {name=Cw4 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 470 0 1 {name=l57 lab=pgate}
C {lab_pin.sym} 400 530 0 1 {name=l58 lab=vss}
C {capa.sym} 500 500 0 0 {name=Cw5 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 470 0 1 {name=l59 lab=mid}
C {lab_pin.sym} 500 530 0 1 {name=l60 lab=vss}
C {capa.sym} 600 500 0 0 {name=Cw6 value=5f lvs_ignore=open}
C {lab_pin.sym} 600 470 0 1 {name=l61 lab=vin}
C {lab_pin.sym} 600 530 0 1 {name=l62 lab=vss}
C {capa.sym} 700 500 0 0 {name=Cw7 value=3f lvs_ignore=open}
C {lab_pin.sym} 700 470 0 1 {name=l63 lab=ta}
C {lab_pin.sym} 700 530 0 1 {name=l64 lab=vss}
C {capa.sym} 800 500 0 0 {name=Cw8 value=3f lvs_ignore=open}
C {lab_pin.sym} 800 470 0 1 {name=l65 lab=tb}
C {lab_pin.sym} 800 530 0 1 {name=l66 lab=vss}
C {capa.sym} 900 500 0 0 {name=Cw9 value=3f lvs_ignore=open}
C {lab_pin.sym} 900 470 0 1 {name=l67 lab=tf}
C {lab_pin.sym} 900 530 0 1 {name=l68 lab=vss}
C {capa.sym} 1000 500 0 0 {name=Cw10 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 470 0 1 {name=l69 lab=on}
C {lab_pin.sym} 1000 530 0 1 {name=l70 lab=vss}
C {capa.sym} 1100 500 0 0 {name=Cw11 value=2f lvs_ignore=open}
C {lab_pin.sym} 1100 470 0 1 {name=l71 lab=on_b}
C {lab_pin.sym} 1100 530 0 1 {name=l72 lab=vss}
C {ipin.sym} -350 -600 0 0 {name=p73 lab=vin}
C {iopin.sym} -350 -570 0 0 {name=p74 lab=ta}
C {iopin.sym} -350 -540 0 0 {name=p75 lab=tb}
C {iopin.sym} -350 -510 0 0 {name=p76 lab=tf}
C {iopin.sym} -350 -480 0 0 {name=p77 lab=on}
C {iopin.sym} -350 -450 0 0 {name=p78 lab=on_b}
C {iopin.sym} -350 -420 0 0 {name=p79 lab=vdd}
C {iopin.sym} -350 -390 0 0 {name=p80 lab=vss}
T {on and on_b are drawn inout so that the port order stays as listed} -390 -660 0 0 0.2 0.2 {}
