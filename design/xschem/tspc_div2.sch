v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -1140 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 0 -1110 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l3 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input stage, follows not(out) while clk is low} 240 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l5 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l7 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matched to M1} 240 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {half the p width, the stack above is slower} 240 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharged while clk is low} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {discharges within half of 950 MHz at ss} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matched to M5} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -1200 0 0 {name=l26 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 740 -1170 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 740 -1200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {output stage, toggles on clk rising} 660 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -900 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -930 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 740 -870 0 1 {name=l31 sig_type=std_logic lab=stack_3}
C {devices/lab_pin.sym} 740 -900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {matched to M9} 660 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l33 sig_type=std_logic lab=stack_3}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l34 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {pulls out low within half of 950 MHz at ss} 660 -540 0 0 0.2 0.2 {}
