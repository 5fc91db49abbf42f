v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
P 4 5 -60 -10 60 -10 60 60 -60 60 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=in dir=in}
L 4 -80 50 -60 50 {}
T {in} -55 44 0 0 0.2 0.2 {}
