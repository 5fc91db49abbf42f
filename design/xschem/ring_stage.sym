v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -40 -120 -40 -100 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
T {vdd} -44 -96 0 0 0.15 0.15 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} -8 86 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
T {en} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en_b dir=in}
T {en_b} -75 74 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn_ring dir=in}
T {vbn_ring} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vctrl dir=in}
T {vctrl} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=range[1:0] dir=in}
T {range[1:0]} -75 34 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=in_p dir=in}
T {in_p} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in_n dir=in}
T {in_n} -75 -66 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out_p dir=out}
T {out_p} 75 -66 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out_n dir=out}
T {out_n} 75 -26 0 1 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=latch_in_p dir=in}
T {latch_in_p} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=latch_in_n dir=in}
T {latch_in_n} -75 -26 0 0 0.15 0.15 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=head_p dir=inout}
T {head_p} -4 -96 0 0 0.15 0.15 {}
L 4 40 -120 40 -100 {}
B 5 37.5 -122.5 42.5 -117.5 {name=head_n dir=inout}
T {head_n} 36 -96 0 0 0.15 0.15 {}
T {@symname} 84 -120 0 0 0.2 0.2 {}
T {@name} 84 84 0 0 0.2 0.2 {}
