v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -1140 0 0 {name=p3 lab=d}
C {devices/ipin.sym} 0 -1110 0 0 {name=p4 lab=clk}
C {devices/ipin.sym} 0 -1080 0 0 {name=p5 lab=clk_b}
C {devices/opin.sym} 0 -1050 0 0 {name=p6 lab=q_b}
C {devices/opin.sym} 0 -1020 0 0 {name=p7 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l3 sig_type=std_logic lab=pull_up}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {clocked inverter, transparent while clk is high} 240 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l5 sig_type=std_logic lab=pull_up}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l7 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice the n width for equal edges} 240 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=pull_down}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {least width, 50 MHz} 240 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 sig_type=std_logic lab=pull_down}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {least width, 50 MHz} 240 -240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 0 0 0 {name=l17 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 340 0 0 1 {name=l18 sig_type=std_logic lab=q}
T {static output} 240 60 0 0 0.2 0.2 {}
