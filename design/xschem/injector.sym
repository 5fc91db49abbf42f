v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
P 4 5 -120 -10 120 -10 120 220 -120 220 -120 -10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vdd dir=inout}
L 4 -140 10 -120 10 {}
T {vdd} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=vss dir=inout}
L 4 -140 30 -120 30 {}
T {vss} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=pulse dir=in}
L 4 -140 50 -120 50 {}
T {pulse} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=beta[2:0] dir=in}
L 4 -140 70 -120 70 {}
T {beta[2:0]} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=range[1:0] dir=in}
L 4 -140 90 -120 90 {}
T {range[1:0]} -115 84 0 0 0.2 0.2 {}
B 5 -142.5 107.5 -137.5 112.5 {name=vbn_ring dir=in}
L 4 -140 110 -120 110 {}
T {vbn_ring} -115 104 0 0 0.2 0.2 {}
B 5 -142.5 127.5 -137.5 132.5 {name=in_p dir=in}
L 4 -140 130 -120 130 {}
T {in_p} -115 124 0 0 0.2 0.2 {}
B 5 -142.5 147.5 -137.5 152.5 {name=in_n dir=in}
L 4 -140 150 -120 150 {}
T {in_n} -115 144 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=out_p dir=inout}
L 4 140 10 120 10 {}
T {out_p} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=out_n dir=inout}
L 4 140 30 120 30 {}
T {out_n} 115 24 0 1 0.2 0.2 {}
B 5 -142.5 167.5 -137.5 172.5 {name=n2 dir=in}
L 4 -140 170 -120 170 {}
T {n2} -115 164 0 0 0.2 0.2 {}
B 5 -142.5 187.5 -137.5 192.5 {name=p3 dir=in}
L 4 -140 190 -120 190 {}
T {p3} -115 184 0 0 0.2 0.2 {}
