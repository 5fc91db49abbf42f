v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 -80 150 80 150 {}
L 4 -80 -150 -80 150 {}
L 4 80 -150 80 150 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
T {vdd} 75 -56 0 1 0.2 0.2 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vss dir=inout}
T {vss} 75 -36 0 1 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=ck_s dir=in}
T {ck_s} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=strobe dir=in}
T {strobe} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=mode_fd dir=in}
T {mode_fd} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=fd_gate_up dir=in}
T {fd_gate_up} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=fd_gate_dn dir=in}
T {fd_gate_dn} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pd_up dir=in}
T {pd_up} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pd_dn dir=in}
T {pd_dn} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=hi_p dir=in}
T {hi_p} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=hi_n dir=in}
T {hi_n} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=hq_p dir=in}
T {hq_p} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=hq_n dir=in}
T {hq_n} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vrst dir=in}
T {vrst} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=rst dir=in}
T {rst} -75 104 0 0 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vctrl dir=inout}
T {vctrl} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=i_sign dir=out}
T {i_sign} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=q_sign dir=out}
T {q_sign} 75 24 0 1 0.2 0.2 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=pd_sign dir=out}
T {pd_sign} 75 44 0 1 0.2 0.2 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vctrl_high dir=out}
T {vctrl_high} 75 64 0 1 0.2 0.2 {}
L 4 100 90 80 90 {}
B 5 97.5 87.5 102.5 92.5 {name=vctrl_low dir=out}
T {vctrl_low} 75 84 0 1 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vbn dir=in}
T {vbn} -75 124 0 0 0.2 0.2 {}
T {@symname} -70 -180 0 0 0.3 0.3 {}
T {@name} -70 155 0 0 0.2 0.2 {}
