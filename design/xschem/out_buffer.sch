v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -1140 0 0 {name=p3 lab=in}
C {devices/opin.sym} 0 -1110 0 0 {name=p4 lab=out}
C {sky130_stdcells/inv_2.sym} 300 -1200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -1200 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 340 -1200 0 1 {name=l2 sig_type=std_logic lab=tap}
T {tap buffer, the same load on every ring output} 240 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l3 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l4 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l6 sig_type=std_logic lab=vss}
T {W=4u: fan-out 3 from the tap buffer} 240 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l8 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l9 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {W=10u: p at 2.5 times n for equal edges} 240 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M3 L=0.15 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l12 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l14 sig_type=std_logic lab=vss}
T {W=14u: 125 ps fall into 300 fF at ss} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {W=40u: 130 ps rise into 300 fF at ss} 240 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 300 0 0 {name=cw_tap m=1 value=1f}
C {devices/lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 um} 240 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 600 0 0 {name=cw_drive m=1 value=2f}
C {devices/lab_pin.sym} 300 570 0 0 {name=l21 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 300 630 0 0 {name=l22 sig_type=std_logic lab=vss}
T {20 um} 240 660 0 0 0.2 0.2 {}
