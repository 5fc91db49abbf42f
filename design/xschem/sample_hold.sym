v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
P 4 5 -120 -10 120 -10 120 140 -120 140 -120 -10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vdd dir=inout}
L 4 -140 10 -120 10 {}
T {vdd} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=vss dir=inout}
L 4 -140 30 -120 30 {}
T {vss} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=ck_s dir=in}
L 4 -140 50 -120 50 {}
T {ck_s} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=vbn dir=in}
L 4 -140 70 -120 70 {}
T {vbn} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=in_p dir=in}
L 4 -140 90 -120 90 {}
T {in_p} -115 84 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=in_n dir=in}
L 4 -140 110 -120 110 {}
T {in_n} -115 104 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=out_p dir=out}
L 4 140 10 120 10 {}
T {out_p} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=out_n dir=out}
L 4 140 30 120 30 {}
T {out_n} 115 24 0 1 0.2 0.2 {}
