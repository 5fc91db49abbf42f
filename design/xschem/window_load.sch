v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 80 0 {}
N 80 -60 80 0 {}
N 80 0 80 60 {}
N 120 -120 120 -90 {}
N 120 -90 120 -60 {}
N 120 -60 120 -30 {}
N 120 30 120 60 {}
N 120 60 120 90 {}
N 120 90 120 120 {}
C {devices/iopin.sym} 120 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=MN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {the window gate's input on one ring output:} 160 -40 0 0 0.2 0.2 {}
T {lvt W=2 with pfet W=1.5, the same gates as the real input} 160 -20 0 0 0.2 0.2 {}
