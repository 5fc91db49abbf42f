v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -1140 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} 0 -1110 0 0 {name=p4 lab=in_n}
C {devices/ipin.sym} 0 -1080 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} 0 -1050 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1200 0 0 {name=M1 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l1 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W=1u L=0.3u: 2 fF on the held node} 240 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=M2 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l5 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched to M1} 240 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W=2u L=1u: 10 uA tail from vbn, settles within 10 ns} 240 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {diode load} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M5 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {diode load} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M6 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W=1u: cross-coupled at twice the diode, hysteresis} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M7 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l26 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 320 630 0 1 {name=l27 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 320 600 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matched to M6} 240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1200 0 0 {name=M8 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -1230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -1200 0 0 {name=l30 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 740 -1170 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 740 -1200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {left diode current} 660 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -900 0 0 {name=M9 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -930 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l34 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 740 -870 0 1 {name=l35 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 740 -900 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {right diode current} 660 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=M10 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l37 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l38 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {least width} 660 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=M11 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l42 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {out is high while the left diode carries more} 660 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 0 0 0 {name=cw_out m=1 value=1f}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 30 0 0 {name=l46 sig_type=std_logic lab=vss}
T {10 um to the latch} 660 60 0 0 0.2 0.2 {}
