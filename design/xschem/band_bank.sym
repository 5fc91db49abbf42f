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
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vkeep dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=band[4:0] dir=in}
T {vss} -55 14 0 0 0.2 0.2 {}
T {vkeep} -55 -6 0 0 0.2 0.2 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {band[4:0]} -55 -26 0 0 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.2 0.2 {}
