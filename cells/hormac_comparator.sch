v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -520 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 -480 0 0 {name=p3 lab=refp}
C {ipin.sym} -200 -440 0 0 {name=p4 lab=refn}
C {ipin.sym} -200 -400 0 0 {name=p5 lab=clk}
C {opin.sym} -200 -360 0 0 {name=p6 lab=out}
C {opin.sym} -200 -320 0 0 {name=p7 lab=outb}
C {iopin.sym} -200 -280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=vss}
T {STRONGARM, DIFFERENTIAL-DIFFERENCE INPUT} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {2 um2 each, 3.9 mV um gives about 6 mV of the 8 mV offset sigma; separate instances} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=refn}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 um2 each, 3.9 mV um gives about 6 mV of the 8 mV offset sigma; separate instances} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 um2 each, 3.9 mV um gives about 6 mV of the 8 mV offset sigma; separate instances} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=refp}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2 um2 each, 3.9 mV um gives about 6 mV of the 8 mV offset sigma; separate instances} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 430 200 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 470 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail switch, decision in about 1 ns} 490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 130 -200 0 0 {name=l22 sig_type=std_logic lab=xn}
C {lab_pin.sym} 170 -170 0 0 {name=l23 sig_type=std_logic lab=dp}
C {lab_pin.sym} 170 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {2 um2, latch share of the offset about 2.5 mV} 190 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -200 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l25 sig_type=std_logic lab=xn}
C {lab_pin.sym} 730 -200 0 0 {name=l26 sig_type=std_logic lab=xp}
C {lab_pin.sym} 770 -170 0 0 {name=l27 sig_type=std_logic lab=dn}
C {lab_pin.sym} 770 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {2 um2, latch share of the offset about 2.5 mV} 790 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -400 0 0 {name=M8 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -370 0 0 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} 130 -400 0 0 {name=l30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 170 -430 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 -400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {cross-coupled load, 0.5 um2} 190 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -400 0 0 {name=M9 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -370 0 0 {name=l33 sig_type=std_logic lab=xn}
C {lab_pin.sym} 730 -400 0 0 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} 770 -430 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 -400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {cross-coupled load, 0.5 um2} 790 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -370 0 0 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 430 -400 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 470 -430 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {reset while clk is low, minimum length} 490 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -370 0 0 {name=l41 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1030 -400 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1070 -430 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 -400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {reset while clk is low, minimum length} 1090 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -170 0 0 {name=l45 sig_type=std_logic lab=dp}
C {lab_pin.sym} 430 -200 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 470 -230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {reset while clk is low, minimum length} 490 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -170 0 0 {name=l49 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1030 -200 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1070 -230 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1070 -200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {reset while clk is low, minimum length} 1090 -220 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS AND SR LATCH} 1400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l53 sig_type=std_logic lab=set}
C {lab_pin.sym} 1380 -400 0 0 {name=l54 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 -430 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {equal loads on xp and xn} 1440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l57 sig_type=std_logic lab=set}
C {lab_pin.sym} 1380 -200 0 0 {name=l58 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 -170 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {equal loads on xp and xn} 1440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 0 {name=l61 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1680 -400 0 0 {name=l62 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1720 -430 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {equal loads on xp and xn} 1740 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l65 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1680 -200 0 0 {name=l66 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1720 -170 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {equal loads on xp and xn} 1740 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -470 0 0 {name=l69 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1980 -500 0 0 {name=l70 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2020 -530 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -500 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {series pair of the NOR, twice the nmos width} 2040 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -350 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -320 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 -350 0 0 {name=l74 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2020 -380 0 0 {name=l75 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 2020 -350 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {series pair of the NOR, twice the nmos width} 2040 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 -200 0 0 {name=l78 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2020 -170 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -50 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 -50 0 0 {name=l82 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2020 -20 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -50 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -470 0 0 {name=l85 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 2280 -500 0 0 {name=l86 sig_type=std_logic lab=set}
C {lab_pin.sym} 2320 -530 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -500 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {series pair of the NOR, twice the nmos width} 2340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -350 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -320 0 0 {name=l89 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2280 -350 0 0 {name=l90 sig_type=std_logic lab=out}
C {lab_pin.sym} 2320 -380 0 0 {name=l91 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 2320 -350 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {series pair of the NOR, twice the nmos width} 2340 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 0 {name=l93 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2280 -200 0 0 {name=l94 sig_type=std_logic lab=set}
C {lab_pin.sym} 2320 -170 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -50 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -80 0 0 {name=l97 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2280 -50 0 0 {name=l98 sig_type=std_logic lab=out}
C {lab_pin.sym} 2320 -20 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -50 0 0 {name=l100 sig_type=std_logic lab=vss}
T {WIRE LOADS} 0 400 0 0 0.3 0.3 {}
C {capa.sym} 100 500 0 0 {name=Cw1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 100 470 0 0 {name=l101 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 530 0 0 {name=l102 sig_type=std_logic lab=vss}
C {capa.sym} 200 500 0 0 {name=Cw2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 200 470 0 0 {name=l103 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 530 0 0 {name=l104 sig_type=std_logic lab=vss}
C {capa.sym} 300 500 0 0 {name=Cw3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 300 470 0 0 {name=l105 sig_type=std_logic lab=refp}
C {lab_pin.sym} 300 530 0 0 {name=l106 sig_type=std_logic lab=vss}
C {capa.sym} 400 500 0 0 {name=Cw4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 400 470 0 0 {name=l107 sig_type=std_logic lab=refn}
C {lab_pin.sym} 400 530 0 0 {name=l108 sig_type=std_logic lab=vss}
C {capa.sym} 500 500 0 0 {name=Cw5 m=1 value=8f lvs_ignore=open}
C {lab_pin.sym} 500 470 0 0 {name=l109 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 530 0 0 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 600 500 0 0 {name=Cw6 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 470 0 0 {name=l111 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 530 0 0 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 700 500 0 0 {name=Cw7 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 700 470 0 0 {name=l113 sig_type=std_logic lab=dp}
C {lab_pin.sym} 700 530 0 0 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 800 500 0 0 {name=Cw8 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 800 470 0 0 {name=l115 sig_type=std_logic lab=dn}
C {lab_pin.sym} 800 530 0 0 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 900 500 0 0 {name=Cw9 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 900 470 0 0 {name=l117 sig_type=std_logic lab=xp}
C {lab_pin.sym} 900 530 0 0 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 1000 500 0 0 {name=Cw10 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1000 470 0 0 {name=l119 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 530 0 0 {name=l120 sig_type=std_logic lab=vss}
C {capa.sym} 1100 500 0 0 {name=Cw11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1100 470 0 0 {name=l121 sig_type=std_logic lab=set}
C {lab_pin.sym} 1100 530 0 0 {name=l122 sig_type=std_logic lab=vss}
C {capa.sym} 1200 500 0 0 {name=Cw12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 470 0 0 {name=l123 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1200 530 0 0 {name=l124 sig_type=std_logic lab=vss}
C {capa.sym} 1300 500 0 0 {name=Cw13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 470 0 0 {name=l125 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1300 530 0 0 {name=l126 sig_type=std_logic lab=vss}
C {capa.sym} 1400 500 0 0 {name=Cw14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1400 470 0 0 {name=l127 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1400 530 0 0 {name=l128 sig_type=std_logic lab=vss}
C {capa.sym} 1500 500 0 0 {name=Cw15 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1500 470 0 0 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 530 0 0 {name=l130 sig_type=std_logic lab=vss}
C {capa.sym} 1600 500 0 0 {name=Cw16 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1600 470 0 0 {name=l131 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1600 530 0 0 {name=l132 sig_type=std_logic lab=vss}
T {about 0.1 fF per um of planned route, at least 2 fF} 0 580 0 0 0.2 0.2 {}
