v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAMPLING AND FEEDBACK CAPACITORS} -40 -200 0 0 0.3 0.3 {}
T {c0 is the MIM top plate (PLUS in the kit model), so the summing node x sits on it;} -40 -170 0 0 0.2 0.2 {}
T {the Metal5 bottom plate, nearer the substrate, faces the driven plates ta, tb and tf} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CA model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=ta}
T {0.25 pF unit: 1.5 fF/um2 and 40 aF/um edge} 140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 0 0 0 {name=CB model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 350 -30 0 1 {name=l3 lab=x}
C {lab_pin.sym} 350 30 0 1 {name=l4 lab=tb}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CF1 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=tf}
C {sg13g2_pr/cap_cmim.sym} 850 0 0 0 {name=CF2 model=cap_cmim w=12.86u l=12.86u m=1 spiceprefix=X}
C {lab_pin.sym} 850 -30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 850 30 0 1 {name=l8 lab=tf}
T {WIRE LOADS} -40 120 0 0 0.3 0.3 {}
C {capa.sym} 100 220 0 0 {name=Cw1 value=10f lvs_ignore=open}
C {lab_pin.sym} 100 190 0 1 {name=l9 lab=x}
C {lab_pin.sym} 100 250 0 1 {name=l10 lab=vss}
C {capa.sym} 200 220 0 0 {name=Cw2 value=3f lvs_ignore=open}
C {lab_pin.sym} 200 190 0 1 {name=l11 lab=ta}
C {lab_pin.sym} 200 250 0 1 {name=l12 lab=vss}
C {capa.sym} 300 220 0 0 {name=Cw3 value=3f lvs_ignore=open}
C {lab_pin.sym} 300 190 0 1 {name=l13 lab=tb}
C {lab_pin.sym} 300 250 0 1 {name=l14 lab=vss}
C {capa.sym} 400 220 0 0 {name=Cw4 value=5f lvs_ignore=open}
C {lab_pin.sym} 400 190 0 1 {name=l15 lab=tf}
C {lab_pin.sym} 400 250 0 1 {name=l16 lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p17 lab=ta}
C {iopin.sym} -300 -70 0 0 {name=p18 lab=tb}
C {iopin.sym} -300 -40 0 0 {name=p19 lab=tf}
C {iopin.sym} -300 -10 0 0 {name=p20 lab=x}
C {iopin.sym} -300 20 0 0 {name=p21 lab=vss}
