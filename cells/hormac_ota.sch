v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p6 lab=cmc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ph1}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ph1_b}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ph2}
C {iopin.sym} -400 360 0 0 {name=p10 lab=ph2_b}
C {iopin.sym} -400 370 0 0 {name=p21 lab=rsta}
C {iopin.sym} -400 380 0 0 {name=p22 lab=rsta_b}
C {iopin.sym} -400 390 0 0 {name=p23 lab=preset}
C {iopin.sym} -400 395 0 0 {name=p24 lab=preset_b}
C {iopin.sym} -400 400 0 0 {name=p11 lab=pbias}
C {iopin.sym} -400 440 0 0 {name=p12 lab=pcasc}
C {iopin.sym} -400 480 0 0 {name=p13 lab=ncasc}
C {iopin.sym} -400 520 0 0 {name=p14 lab=nsink}
C {iopin.sym} -400 560 0 0 {name=p15 lab=ntail}
C {iopin.sym} -400 600 0 0 {name=p16 lab=ffcasc}
C {iopin.sym} -400 640 0 0 {name=p17 lab=v1ref}
C {iopin.sym} -400 680 0 0 {name=p18 lab=cmref}
C {iopin.sym} -400 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1 l=1u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {tail 37.5 uA, 15 pbias fingers, L 1u for rout} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1P l=0.25u w=32.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=fp}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=s1}
T {gm1 about 375 uS at 19 uA for noise, short L for Cp} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M1N l=0.25u w=32.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=fn}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=s1}
T {gm1 about 375 uS at 19 uA for noise, short L for Cp} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSP l=1u w=27.3u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=fp}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=rsp}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {fold sink 37.5 uA, whole tail, 15x the two-finger replica, wide for headroom at 125 C} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RSP w=0.625e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=rsp}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2.6k degeneration, 0.1 V drop, 1/15 of the replica's} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSN l=1u w=27.3u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=rsn}
C {lab_pin.sym} 1520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {fold sink 37.5 uA, whole tail, 15x the two-finger replica, wide for headroom at 125 C} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RSN w=0.625e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 sig_type=std_logic lab=rsn}
C {lab_pin.sym} 1800 30 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2.6k degeneration, 0.1 V drop, 1/15 of the replica's} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNCP l=0.5u w=19.9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l25 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 2080 0 0 0 {name=l26 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 2120 30 0 0 {name=l27 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2120 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {fold cascode 19 uA, wider fingers than the ncasc diode for low Vdsat} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPCP l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l29 sig_type=std_logic lab=v1p}
C {lab_pin.sym} -20 220 0 0 {name=l30 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 20 190 0 0 {name=l31 sig_type=std_logic lab=plp}
C {lab_pin.sym} 20 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {load cascode 19 uA, 5 um fingers; as one 25 um finger its threshold sat 50 mV higher} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MPIP l=1.5u w=7.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=l33 sig_type=std_logic lab=plp}
C {lab_pin.sym} 280 220 0 0 {name=l34 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 320 190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {whole load 19 uA from CMFB1, 7.5 times MPD1, low gm for noise} 340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MNCN l=0.5u w=19.9u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l37 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 580 220 0 0 {name=l38 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 620 250 0 0 {name=l39 sig_type=std_logic lab=fn}
C {lab_pin.sym} 620 220 0 0 {name=l40 sig_type=std_logic lab=vss}
T {fold cascode 19 uA, wider fingers than the ncasc diode for low Vdsat} 640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MPCN l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 0 {name=l41 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 880 220 0 0 {name=l42 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 920 190 0 0 {name=l43 sig_type=std_logic lab=pln}
C {lab_pin.sym} 920 220 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {load cascode 19 uA, 5 um fingers; as one 25 um finger its threshold sat 50 mV higher} 940 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MPIN l=1.5u w=7.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=l45 sig_type=std_logic lab=pln}
C {lab_pin.sym} 1180 220 0 0 {name=l46 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1220 190 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 220 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {whole load 19 uA from CMFB1, 7.5 times MPD1, low gm for noise} 1240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=MDA1 l=0.5u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l49 sig_type=std_logic lab=cmx}
C {lab_pin.sym} 1480 220 0 0 {name=l50 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1520 250 0 0 {name=l51 sig_type=std_logic lab=ddp}
C {lab_pin.sym} 1520 220 0 0 {name=l52 sig_type=std_logic lab=vss}
T {sense 1.25 uA} 1540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MDA2 l=0.5u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l53 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1780 220 0 0 {name=l54 sig_type=std_logic lab=v1ref}
C {lab_pin.sym} 1820 250 0 0 {name=l55 sig_type=std_logic lab=ddp}
C {lab_pin.sym} 1820 220 0 0 {name=l56 sig_type=std_logic lab=vss}
T {reference 1.25 uA} 1840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MDB1 l=0.5u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l57 sig_type=std_logic lab=cmx}
C {lab_pin.sym} 2080 220 0 0 {name=l58 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 2120 250 0 0 {name=l59 sig_type=std_logic lab=ddn}
C {lab_pin.sym} 2120 220 0 0 {name=l60 sig_type=std_logic lab=vss}
T {sense 1.25 uA} 2140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MDB2 l=0.5u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l61 sig_type=std_logic lab=cm1}
C {lab_pin.sym} -20 440 0 0 {name=l62 sig_type=std_logic lab=v1ref}
C {lab_pin.sym} 20 470 0 0 {name=l63 sig_type=std_logic lab=ddn}
C {lab_pin.sym} 20 440 0 0 {name=l64 sig_type=std_logic lab=vss}
T {reference 1.25 uA} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MDTA l=1u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l65 sig_type=std_logic lab=ddp}
C {lab_pin.sym} 280 440 0 0 {name=l66 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 320 470 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 440 0 0 {name=l68 sig_type=std_logic lab=vss}
T {tail 2.5 uA, one unit finger} 340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MDTB l=1u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l69 sig_type=std_logic lab=ddn}
C {lab_pin.sym} 580 440 0 0 {name=l70 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 620 470 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 440 0 0 {name=l72 sig_type=std_logic lab=vss}
T {tail 2.5 uA, one unit finger} 640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MPD1 l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l73 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 880 440 0 0 {name=l74 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 920 410 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 440 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {2.5 uA, mirrors 6x per side} 940 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MPD2 l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l77 sig_type=std_logic lab=cmx}
C {lab_pin.sym} 1180 440 0 0 {name=l78 sig_type=std_logic lab=cmx}
C {lab_pin.sym} 1220 410 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 440 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {matches sense drains to cm1} 1240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=M2P l=0.5u w=24.7u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l81 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1480 440 0 0 {name=l82 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1520 470 0 0 {name=l83 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1520 440 0 0 {name=l84 sig_type=std_logic lab=vss}
T {gm2 600 uS at 30 uA, unit fingers match M2R} 1540 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=M2N l=0.5u w=24.7u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l85 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1780 440 0 0 {name=l86 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1820 470 0 0 {name=l87 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 440 0 0 {name=l88 sig_type=std_logic lab=vss}
T {gm2 600 uS at 30 uA, unit fingers match M2R} 1840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MT2 l=1u w=11.1u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 0 {name=l89 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2080 440 0 0 {name=l90 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2120 470 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 440 0 0 {name=l92 sig_type=std_logic lab=vss}
T {fixed tail, 15 times MNF, tracks the PMOS loads} 2140 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPF l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l93 sig_type=std_logic lab=nf}
C {lab_pin.sym} -20 660 0 0 {name=l94 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 630 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {fixed-tail reference 2.5 uA from pbias} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MCF l=0.5u w=2.058u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l97 sig_type=std_logic lab=nf}
C {lab_pin.sym} 280 660 0 0 {name=l98 sig_type=std_logic lab=v1ref}
C {lab_pin.sym} 320 690 0 0 {name=l99 sig_type=std_logic lab=df}
C {lab_pin.sym} 320 660 0 0 {name=l100 sig_type=std_logic lab=vss}
T {two M2 fingers, hold MNF at the tail VDS} 340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MNF l=1u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l101 sig_type=std_logic lab=df}
C {lab_pin.sym} 580 660 0 0 {name=l102 sig_type=std_logic lab=nf}
C {lab_pin.sym} 620 690 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=l104 sig_type=std_logic lab=vss}
T {one tail finger} 640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MT2I l=1u w=8.88u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l105 sig_type=std_logic lab=t2}
C {lab_pin.sym} 880 660 0 0 {name=l106 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 920 690 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 660 0 0 {name=l108 sig_type=std_logic lab=vss}
T {CMFB2 tail, 3 times MN2D} 940 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MPL2P l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l109 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1180 660 0 0 {name=l110 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 630 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 660 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {load 15 uA} 1240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 660 0 0 {name=MPL2N l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l113 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1480 660 0 0 {name=l114 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 630 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 660 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {load 15 uA} 1540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 660 0 0 {name=CM2P model=cap_cmim w=23.09e-6 l=23.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 630 0 0 {name=l117 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1800 690 0 0 {name=l118 sig_type=std_logic lab=v1p}
T {Cm2 0.8 pF} 1840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 660 0 0 {name=CM2N model=cap_cmim w=23.09e-6 l=23.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 630 0 0 {name=l119 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 2100 690 0 0 {name=l120 sig_type=std_logic lab=v1n}
T {Cm2 0.8 pF} 2140 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MTF l=1u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l121 sig_type=std_logic lab=sf}
C {lab_pin.sym} -20 880 0 0 {name=l122 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 850 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {tail 37.5 uA, copy of MT1} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MFP l=0.25u w=32.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 0 {name=l125 sig_type=std_logic lab=ffp}
C {lab_pin.sym} 280 880 0 0 {name=l126 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 850 0 0 {name=l127 sig_type=std_logic lab=sf}
C {lab_pin.sym} 320 880 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {copy of M1P so gmf tracks gm1, bulk at vdd for headroom} 340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MFN l=0.25u w=32.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 0 {name=l129 sig_type=std_logic lab=ffn}
C {lab_pin.sym} 580 880 0 0 {name=l130 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 850 0 0 {name=l131 sig_type=std_logic lab=sf}
C {lab_pin.sym} 620 880 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {copy of M1N so gmf tracks gm1, bulk at vdd for headroom} 640 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=MFCP l=0.25u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 910 0 0 {name=l133 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 880 880 0 0 {name=l134 sig_type=std_logic lab=ffcasc}
C {lab_pin.sym} 920 850 0 0 {name=l135 sig_type=std_logic lab=ffp}
C {lab_pin.sym} 920 880 0 0 {name=l136 sig_type=std_logic lab=ffp}
T {cascode keeps the gate-drain capacitance of MFP off V2; without it the X-to-V2 gain multiplies it and beta collapses below 10 kHz} 940 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MFCN l=0.25u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 0 {name=l137 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1180 880 0 0 {name=l138 sig_type=std_logic lab=ffcasc}
C {lab_pin.sym} 1220 850 0 0 {name=l139 sig_type=std_logic lab=ffn}
C {lab_pin.sym} 1220 880 0 0 {name=l140 sig_type=std_logic lab=ffn}
T {cascode keeps the gate-drain capacitance of MFN off V2; without it the X-to-V2 gain multiplies it and beta collapses below 10 kHz} 1240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=M3P l=0.5u w=3.63u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 880 0 0 {name=l142 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1520 910 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 880 0 0 {name=l144 sig_type=std_logic lab=vss}
T {gm3 290 uS at 28 uA, L 0.5u keeps V2 low and C2 small} 1540 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=M3N l=0.5u w=3.63u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l145 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 880 0 0 {name=l146 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1820 910 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l148 sig_type=std_logic lab=vss}
T {gm3 290 uS at 28 uA, L 0.5u keeps V2 low and C2 small} 1840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=MP3P l=1u w=12.57u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 0 {name=l149 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 880 0 0 {name=l150 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2120 850 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 880 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {28 uA source, 11 fingers of the cmref diode} 2140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP3N l=1u w=12.57u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l153 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1100 0 0 {name=l154 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 1070 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {28 uA source, 11 fingers of the cmref diode} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=CM1P model=cap_cmim w=41.6e-6 l=41.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l157 sig_type=std_logic lab=zp}
C {lab_pin.sym} 300 1130 0 0 {name=l158 sig_type=std_logic lab=v1n}
T {Cm1 2.6 pF, crossed, as large as ss_hot settling allows for noise} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CM1N model=cap_cmim w=41.6e-6 l=41.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l159 sig_type=std_logic lab=zn}
C {lab_pin.sym} 600 1130 0 0 {name=l160 sig_type=std_logic lab=v1p}
T {Cm1 2.6 pF, crossed, as large as ss_hot settling allows for noise} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1100 0 0 {name=RZP w=0.5e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1070 0 0 {name=l161 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 1130 0 0 {name=l162 sig_type=std_logic lab=zp}
T {1 kohm, moves the right-half-plane zero; more leaves a slow doublet in the settling} 940 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RZN w=0.5e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l163 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 1130 0 0 {name=l164 sig_type=std_logic lab=zn}
T {1 kohm, moves the right-half-plane zero; more leaves a slow doublet in the settling} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MR3P l=0.5u w=0.66u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l165 sig_type=std_logic lab=cm2r}
C {lab_pin.sym} 1480 1100 0 0 {name=l166 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1520 1130 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1100 0 0 {name=l168 sig_type=std_logic lab=vss}
T {1/5.5 replica of M3P, two fingers for matching} 1540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MR3N l=0.5u w=0.66u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l169 sig_type=std_logic lab=cm2r}
C {lab_pin.sym} 1780 1100 0 0 {name=l170 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1820 1130 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1100 0 0 {name=l172 sig_type=std_logic lab=vss}
T {1/5.5 replica of M3N, two fingers for matching} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MP2D l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 0 {name=l173 sig_type=std_logic lab=cm2d}
C {lab_pin.sym} 2080 1100 0 0 {name=l174 sig_type=std_logic lab=cm2d}
C {lab_pin.sym} 2120 1070 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1100 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {replica sum, about 8.6 uA at tt} 2140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MP2M l=1u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l177 sig_type=std_logic lab=cm2}
C {lab_pin.sym} -20 1320 0 0 {name=l178 sig_type=std_logic lab=cm2d}
C {lab_pin.sym} 20 1290 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {9:8, cancels the replica's lower VDS} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MN2D l=1u w=2.96u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 0 {name=l181 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 1320 0 0 {name=l182 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 320 1350 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1320 0 0 {name=l184 sig_type=std_logic lab=vss}
T {replica sum, drives the CMFB2 tail, 4 fingers for matching} 340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MC2D l=0.5u w=4.117u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 0 {name=l185 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 580 1320 0 0 {name=l186 sig_type=std_logic lab=v1ref}
C {lab_pin.sym} 620 1350 0 0 {name=l187 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 1320 0 0 {name=l188 sig_type=std_logic lab=vss}
T {4 M2 fingers, hold MN2D at the tail VDS} 640 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1320 0 0 {name=CSP model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1290 0 0 {name=l189 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 1350 0 0 {name=l190 sig_type=std_logic lab=cmc}
T {sense 100 fF} 940 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1320 0 0 {name=CSN model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1290 0 0 {name=l191 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 1350 0 0 {name=l192 sig_type=std_logic lab=cmc}
T {sense 100 fF} 1240 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1320 0 0 {name=CRP model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1290 0 0 {name=l193 sig_type=std_logic lab=crp}
C {lab_pin.sym} 1500 1350 0 0 {name=l194 sig_type=std_logic lab=crpb}
T {refresh 100 fF} 1540 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1320 0 0 {name=CRN model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1290 0 0 {name=l195 sig_type=std_logic lab=crn}
C {lab_pin.sym} 1800 1350 0 0 {name=l196 sig_type=std_logic lab=crnb}
T {refresh 100 fF} 1840 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1320 0 0 {name=SRP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 0 {name=l197 sig_type=std_logic lab=crp}
C {lab_pin.sym} 2080 1320 0 0 {name=l198 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2120 1350 0 0 {name=l199 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 1320 0 0 {name=l200 sig_type=std_logic lab=vss}
T {refresh} 2140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=SRP1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l201 sig_type=std_logic lab=crp}
C {lab_pin.sym} -20 1540 0 0 {name=l202 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 20 1510 0 0 {name=l203 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1540 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=SRN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 0 {name=l205 sig_type=std_logic lab=crn}
C {lab_pin.sym} 280 1540 0 0 {name=l206 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 320 1570 0 0 {name=l207 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 1540 0 0 {name=l208 sig_type=std_logic lab=vss}
T {refresh} 340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=SRN1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l209 sig_type=std_logic lab=crn}
C {lab_pin.sym} 580 1540 0 0 {name=l210 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 620 1510 0 0 {name=l211 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 1540 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=SRP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1510 0 0 {name=l213 sig_type=std_logic lab=crpb}
C {lab_pin.sym} 880 1540 0 0 {name=l214 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 920 1570 0 0 {name=l215 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 920 1540 0 0 {name=l216 sig_type=std_logic lab=vss}
T {refresh} 940 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1540 0 0 {name=SRP2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l217 sig_type=std_logic lab=crpb}
C {lab_pin.sym} 1180 1540 0 0 {name=l218 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1220 1510 0 0 {name=l219 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1220 1540 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1540 0 0 {name=SRN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 0 {name=l221 sig_type=std_logic lab=crnb}
C {lab_pin.sym} 1480 1540 0 0 {name=l222 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1520 1570 0 0 {name=l223 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1520 1540 0 0 {name=l224 sig_type=std_logic lab=vss}
T {refresh} 1540 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1540 0 0 {name=SRN2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l225 sig_type=std_logic lab=crnb}
C {lab_pin.sym} 1780 1540 0 0 {name=l226 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 1820 1510 0 0 {name=l227 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1820 1540 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1540 0 0 {name=STP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 0 {name=l229 sig_type=std_logic lab=crp}
C {lab_pin.sym} 2080 1540 0 0 {name=l230 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2120 1570 0 0 {name=l231 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 1540 0 0 {name=l232 sig_type=std_logic lab=vss}
T {transfer} 2140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=STP1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l233 sig_type=std_logic lab=crp}
C {lab_pin.sym} -20 1760 0 0 {name=l234 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 20 1730 0 0 {name=l235 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1760 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=STN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l237 sig_type=std_logic lab=crn}
C {lab_pin.sym} 280 1760 0 0 {name=l238 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 320 1790 0 0 {name=l239 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 1760 0 0 {name=l240 sig_type=std_logic lab=vss}
T {transfer} 340 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=STN1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 0 {name=l241 sig_type=std_logic lab=crn}
C {lab_pin.sym} 580 1760 0 0 {name=l242 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 620 1730 0 0 {name=l243 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 1760 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1760 0 0 {name=STP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 0 {name=l245 sig_type=std_logic lab=crpb}
C {lab_pin.sym} 880 1760 0 0 {name=l246 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 920 1790 0 0 {name=l247 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 920 1760 0 0 {name=l248 sig_type=std_logic lab=vss}
T {transfer} 940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1760 0 0 {name=STP2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l249 sig_type=std_logic lab=crpb}
C {lab_pin.sym} 1180 1760 0 0 {name=l250 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1220 1730 0 0 {name=l251 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1220 1760 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1760 0 0 {name=STN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 0 {name=l253 sig_type=std_logic lab=crnb}
C {lab_pin.sym} 1480 1760 0 0 {name=l254 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1520 1790 0 0 {name=l255 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1520 1760 0 0 {name=l256 sig_type=std_logic lab=vss}
T {transfer} 1540 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1760 0 0 {name=STN2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l257 sig_type=std_logic lab=crnb}
C {lab_pin.sym} 1780 1760 0 0 {name=l258 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1820 1730 0 0 {name=l259 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1820 1760 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1760 0 0 {name=SON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 0 {name=l261 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 1760 0 0 {name=l262 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 2120 1790 0 0 {name=l263 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2120 1760 0 0 {name=l264 sig_type=std_logic lab=vss}
T {output reset} 2140 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=SOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l265 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1980 0 0 {name=l266 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 20 1950 0 0 {name=l267 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1980 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1980 0 0 {name=SV1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1950 0 0 {name=l269 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 280 1980 0 0 {name=l270 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 320 2010 0 0 {name=l271 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 320 1980 0 0 {name=l272 sig_type=std_logic lab=vss}
T {V1 reset} 340 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1980 0 0 {name=SV1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2010 0 0 {name=l273 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 580 1980 0 0 {name=l274 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 620 1950 0 0 {name=l275 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 620 1980 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1980 0 0 {name=SV2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1950 0 0 {name=l277 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 880 1980 0 0 {name=l278 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 920 2010 0 0 {name=l279 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 920 1980 0 0 {name=l280 sig_type=std_logic lab=vss}
T {V2 reset} 940 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1980 0 0 {name=SV2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2010 0 0 {name=l281 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1180 1980 0 0 {name=l282 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 1220 1950 0 0 {name=l283 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1220 1980 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {capa.sym} 1500 1980 0 0 {name=CW1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 1950 0 0 {name=l285 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1500 2010 0 0 {name=l286 sig_type=std_logic lab=vss}
C {capa.sym} 1800 1980 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 1950 0 0 {name=l287 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1800 2010 0 0 {name=l288 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1980 0 0 {name=CW3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 1950 0 0 {name=l289 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2100 2010 0 0 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 0 2200 0 0 {name=CW4 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 0 2170 0 0 {name=l291 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 2230 0 0 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 300 2200 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 2170 0 0 {name=l293 sig_type=std_logic lab=fn}
C {lab_pin.sym} 300 2230 0 0 {name=l294 sig_type=std_logic lab=vss}
C {capa.sym} 600 2200 0 0 {name=CW6 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 600 2170 0 0 {name=l295 sig_type=std_logic lab=inp}
C {lab_pin.sym} 600 2230 0 0 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 900 2200 0 0 {name=CW7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 2170 0 0 {name=l297 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 900 2230 0 0 {name=l298 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2200 0 0 {name=CW8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 2170 0 0 {name=l299 sig_type=std_logic lab=rsp}
C {lab_pin.sym} 1200 2230 0 0 {name=l300 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2200 0 0 {name=CW9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 2170 0 0 {name=l301 sig_type=std_logic lab=rsn}
C {lab_pin.sym} 1500 2230 0 0 {name=l302 sig_type=std_logic lab=vss}
C {capa.sym} 1800 2200 0 0 {name=CW10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 2170 0 0 {name=l303 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1800 2230 0 0 {name=l304 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2200 0 0 {name=CW11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 2170 0 0 {name=l305 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 2100 2230 0 0 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} 0 2420 0 0 {name=CW12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2390 0 0 {name=l307 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 0 2450 0 0 {name=l308 sig_type=std_logic lab=vss}
C {capa.sym} 300 2420 0 0 {name=CW13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 2390 0 0 {name=l309 sig_type=std_logic lab=plp}
C {lab_pin.sym} 300 2450 0 0 {name=l310 sig_type=std_logic lab=vss}
C {capa.sym} 600 2420 0 0 {name=CW14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 2390 0 0 {name=l311 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 600 2450 0 0 {name=l312 sig_type=std_logic lab=vss}
C {capa.sym} 900 2420 0 0 {name=CW15 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 2390 0 0 {name=l313 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 900 2450 0 0 {name=l314 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2420 0 0 {name=CW16 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 2390 0 0 {name=l315 sig_type=std_logic lab=pln}
C {lab_pin.sym} 1200 2450 0 0 {name=l316 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2420 0 0 {name=CW17 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 2390 0 0 {name=l317 sig_type=std_logic lab=cmx}
C {lab_pin.sym} 1500 2450 0 0 {name=l318 sig_type=std_logic lab=vss}
C {capa.sym} 1800 2420 0 0 {name=CW18 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 2390 0 0 {name=l319 sig_type=std_logic lab=ddp}
C {lab_pin.sym} 1800 2450 0 0 {name=l320 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2420 0 0 {name=CW19 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 2390 0 0 {name=l321 sig_type=std_logic lab=v1ref}
C {lab_pin.sym} 2100 2450 0 0 {name=l322 sig_type=std_logic lab=vss}
C {capa.sym} 0 2640 0 0 {name=CW20 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2610 0 0 {name=l323 sig_type=std_logic lab=ddn}
C {lab_pin.sym} 0 2670 0 0 {name=l324 sig_type=std_logic lab=vss}
C {capa.sym} 300 2640 0 0 {name=CW21 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 2610 0 0 {name=l325 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 300 2670 0 0 {name=l326 sig_type=std_logic lab=vss}
C {capa.sym} 600 2640 0 0 {name=CW22 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 2610 0 0 {name=l327 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 600 2670 0 0 {name=l328 sig_type=std_logic lab=vss}
C {capa.sym} 900 2640 0 0 {name=CW23 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 2610 0 0 {name=l329 sig_type=std_logic lab=t2}
C {lab_pin.sym} 900 2670 0 0 {name=l330 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2640 0 0 {name=CW24 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 2610 0 0 {name=l331 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1200 2670 0 0 {name=l332 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2640 0 0 {name=CW25 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 2610 0 0 {name=l333 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1500 2670 0 0 {name=l334 sig_type=std_logic lab=vss}
C {capa.sym} 1800 2640 0 0 {name=CW26 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 2610 0 0 {name=l335 sig_type=std_logic lab=df}
C {lab_pin.sym} 1800 2670 0 0 {name=l336 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2640 0 0 {name=CW27 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 2610 0 0 {name=l337 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 2100 2670 0 0 {name=l338 sig_type=std_logic lab=vss}
C {capa.sym} 0 2860 0 0 {name=CW28 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2830 0 0 {name=l339 sig_type=std_logic lab=sf}
C {lab_pin.sym} 0 2890 0 0 {name=l340 sig_type=std_logic lab=vss}
C {capa.sym} 300 2860 0 0 {name=CW29 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 2830 0 0 {name=l341 sig_type=std_logic lab=ffp}
C {lab_pin.sym} 300 2890 0 0 {name=l342 sig_type=std_logic lab=vss}
C {capa.sym} 600 2860 0 0 {name=CW30 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 2830 0 0 {name=l343 sig_type=std_logic lab=ffn}
C {lab_pin.sym} 600 2890 0 0 {name=l344 sig_type=std_logic lab=vss}
C {capa.sym} 900 2860 0 0 {name=CW31 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 2830 0 0 {name=l345 sig_type=std_logic lab=ffcasc}
C {lab_pin.sym} 900 2890 0 0 {name=l346 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2860 0 0 {name=CW32 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1200 2830 0 0 {name=l347 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 2890 0 0 {name=l348 sig_type=std_logic lab=vss}
C {capa.sym} 1500 2860 0 0 {name=CW33 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1500 2830 0 0 {name=l349 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 2890 0 0 {name=l350 sig_type=std_logic lab=vss}
C {capa.sym} 1800 2860 0 0 {name=CW34 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 2830 0 0 {name=l351 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1800 2890 0 0 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 2100 2860 0 0 {name=CW35 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 2830 0 0 {name=l353 sig_type=std_logic lab=zp}
C {lab_pin.sym} 2100 2890 0 0 {name=l354 sig_type=std_logic lab=vss}
C {capa.sym} 0 3080 0 0 {name=CW36 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 3050 0 0 {name=l355 sig_type=std_logic lab=zn}
C {lab_pin.sym} 0 3110 0 0 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 300 3080 0 0 {name=CW37 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 3050 0 0 {name=l357 sig_type=std_logic lab=cm2d}
C {lab_pin.sym} 300 3110 0 0 {name=l358 sig_type=std_logic lab=vss}
C {capa.sym} 600 3080 0 0 {name=CW38 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 3050 0 0 {name=l359 sig_type=std_logic lab=d2}
C {lab_pin.sym} 600 3110 0 0 {name=l360 sig_type=std_logic lab=vss}
C {capa.sym} 900 3080 0 0 {name=CW39 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 3050 0 0 {name=l361 sig_type=std_logic lab=crp}
C {lab_pin.sym} 900 3110 0 0 {name=l362 sig_type=std_logic lab=vss}
C {capa.sym} 1200 3080 0 0 {name=CW40 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 3050 0 0 {name=l363 sig_type=std_logic lab=crpb}
C {lab_pin.sym} 1200 3110 0 0 {name=l364 sig_type=std_logic lab=vss}
C {capa.sym} 1500 3080 0 0 {name=CW41 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 3050 0 0 {name=l365 sig_type=std_logic lab=crn}
C {lab_pin.sym} 1500 3110 0 0 {name=l366 sig_type=std_logic lab=vss}
C {capa.sym} 1800 3080 0 0 {name=CW42 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 3050 0 0 {name=l367 sig_type=std_logic lab=crnb}
C {lab_pin.sym} 1800 3110 0 0 {name=l368 sig_type=std_logic lab=vss}
C {capa.sym} 2100 3080 0 0 {name=CW43 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 3050 0 0 {name=l369 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2100 3110 0 0 {name=l370 sig_type=std_logic lab=vss}
C {capa.sym} 0 3300 0 0 {name=CW44 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 3270 0 0 {name=l371 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 3330 0 0 {name=l372 sig_type=std_logic lab=vss}
C {capa.sym} 300 3300 0 0 {name=CW45 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 3270 0 0 {name=l373 sig_type=std_logic lab=ph1_b}
C {lab_pin.sym} 300 3330 0 0 {name=l374 sig_type=std_logic lab=vss}
C {capa.sym} 600 3300 0 0 {name=CW46 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 3270 0 0 {name=l375 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 600 3330 0 0 {name=l376 sig_type=std_logic lab=vss}
C {capa.sym} 900 3300 0 0 {name=CW47 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 3270 0 0 {name=l377 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 900 3330 0 0 {name=l378 sig_type=std_logic lab=vss}
C {capa.sym} 1200 3300 0 0 {name=CW48 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 3270 0 0 {name=l379 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 1200 3330 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3520 0 0 {name=MRC l=0.5u w=5.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3490 0 0 {name=l381 sig_type=std_logic lab=cm2d}
C {lab_pin.sym} 1480 3520 0 0 {name=l382 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1520 3550 0 0 {name=l383 sig_type=std_logic lab=cm2r}
C {lab_pin.sym} 1520 3520 0 0 {name=l384 sig_type=std_logic lab=vss}
T {two fold-cascode fingers, hold the replica drains near the fold node and off vdd} 1540 3560 0 0 0.2 0.2 {}
C {capa.sym} 1800 3520 0 0 {name=CW49 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 3490 0 0 {name=l385 sig_type=std_logic lab=cm2r}
C {lab_pin.sym} 1800 3550 0 0 {name=l386 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3740 0 0 {name=SRPON l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3710 0 0 {name=lSRPONd sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 3740 0 0 {name=lSRPONg sig_type=std_logic lab=preset}
C {lab_pin.sym} 20 3770 0 0 {name=lSRPONs sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 3740 0 0 {name=lSRPONb sig_type=std_logic lab=vss}
T {preset from reset to the first ph2 edge; 16 um so that it sets 0.6 V against stage 3 at 1.08 V and -40 C} 40 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3740 0 0 {name=SRPOP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3710 0 0 {name=lSRPOPd sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 3740 0 0 {name=lSRPOPg sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 320 3770 0 0 {name=lSRPOPs sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 3740 0 0 {name=lSRPOPb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3740 0 0 {name=SRNON l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3710 0 0 {name=lSRNONd sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 3740 0 0 {name=lSRNONg sig_type=std_logic lab=preset}
C {lab_pin.sym} 620 3770 0 0 {name=lSRNONs sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 3740 0 0 {name=lSRNONb sig_type=std_logic lab=vss}
T {preset from reset to the first ph2 edge; 16 um so that it sets 0.6 V against stage 3 at 1.08 V and -40 C} 640 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3740 0 0 {name=SRNOP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3710 0 0 {name=lSRNOPd sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 3740 0 0 {name=lSRNOPg sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 920 3770 0 0 {name=lSRNOPs sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 3740 0 0 {name=lSRNOPb sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3740 0 0 {name=SRCN l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3710 0 0 {name=lSRCNd sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1180 3740 0 0 {name=lSRCNg sig_type=std_logic lab=preset}
C {lab_pin.sym} 1220 3770 0 0 {name=lSRCNs sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1220 3740 0 0 {name=lSRCNb sig_type=std_logic lab=vss}
T {preset from reset to the first ph2 edge; 16 um, as the output switches} 1240 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3740 0 0 {name=SRCP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3710 0 0 {name=lSRCPd sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1480 3740 0 0 {name=lSRCPg sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 1520 3770 0 0 {name=lSRCPs sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1520 3740 0 0 {name=lSRCPb sig_type=std_logic lab=vdd}
C {capa.sym} 0 3960 0 0 {name=CWR1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 3930 0 0 {name=lCWR1a sig_type=std_logic lab=rsta}
C {lab_pin.sym} 0 3990 0 0 {name=lCWR1b sig_type=std_logic lab=vss}
C {capa.sym} 300 3960 0 0 {name=CWR2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 3930 0 0 {name=lCWR2a sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 300 3990 0 0 {name=lCWR2b sig_type=std_logic lab=vss}
C {capa.sym} 600 3960 0 0 {name=CWR3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 3930 0 0 {name=lCWR3a sig_type=std_logic lab=preset}
C {lab_pin.sym} 600 3990 0 0 {name=lCWR3b sig_type=std_logic lab=vss}
C {capa.sym} 900 3960 0 0 {name=CWR4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 3930 0 0 {name=lCWR4a sig_type=std_logic lab=preset_b}
C {lab_pin.sym} 900 3990 0 0 {name=lCWR4b sig_type=std_logic lab=vss}
