v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {generated from hormac_ladder.sch by tools/make_symbol.py} -130 50 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 135 -52 0 0 0.2 0.2 {}
P 4 5 130 -40 -130 -40 -130 40 130 40 130 -40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vrefp dir=in}
L 4 -130 -20 -150 -20 {}
T {vrefp} -115 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vrefn dir=in}
L 4 -130 0 -150 0 {}
T {vrefn} -115 -4 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=tap_hi dir=out}
L 4 130 -20 150 -20 {}
T {tap_hi} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=tap_lo dir=out}
L 4 130 0 150 0 {}
T {tap_lo} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
L 4 130 20 150 20 {}
T {vss} 125 16 0 1 0.2 0.2 {}
