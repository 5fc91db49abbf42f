v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pseudo-differential starved stage: one nfet tail for both halves, latch at a third of the driver} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=en_b}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=vbn_ring}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=vctrl}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=range[1:0]}
C {devices/ipin.sym} -600 -320 0 0 {name=p8 lab=in_p}
C {devices/ipin.sym} -600 -280 0 0 {name=p9 lab=in_n}
C {devices/opin.sym} -600 -240 0 0 {name=p10 lab=out_p}
C {devices/opin.sym} -600 -200 0 0 {name=p11 lab=out_n}
C {devices/ipin.sym} -600 -160 0 0 {name=p12 lab=latch_in_p}
C {devices/ipin.sym} -600 -120 0 0 {name=p13 lab=latch_in_n}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MHEADP L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l1 sig_type=std_logic lab=head_p}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l3 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {W=20u: 30 mV at 1.5 mA} -160 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MHEADN L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l5 sig_type=std_logic lab=head_n}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l7 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {Head and tail switches are split per half, so that a disabled stage 0 leaves no path from out_p to out_n} -200 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPP L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l9 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l10 sig_type=std_logic lab=head_p}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W=18u: fast rise, so the starved fall sets the delay} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNP L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l13 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l14 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l15 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {L=0.15: a driver at L=0.3 limits before the tail does} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MLPP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l17 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l18 sig_type=std_logic lab=head_p}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l19 sig_type=std_logic lab=latch_in_p}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {latch, a third of the driver, its gates from latch_in_p and latch_in_n} 240 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MLNP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l21 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l22 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l23 sig_type=std_logic lab=latch_in_p}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPN L=0.15 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l25 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l26 sig_type=std_logic lab=head_n}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l27 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNN L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l29 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l30 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l31 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MLPN L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l33 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l34 sig_type=std_logic lab=head_n}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l35 sig_type=std_logic lab=latch_in_n}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MLNN L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l37 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l38 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l39 sig_type=std_logic lab=latch_in_n}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MTAILP L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l41 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} -180 130 0 0 {name=l42 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -220 100 0 0 {name=l43 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {W=20u: 30 mV at 1.5 mA} -160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MTAILN L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l45 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 620 130 0 0 {name=l46 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 100 0 0 {name=l47 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 100 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l49 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 20 330 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l51 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 20 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {W=10u L=0.5: 250 uA from vbn_ring, range 0} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MR0 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l53 sig_type=std_logic lab=finger0}
C {devices/lab_pin.sym} 220 330 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l55 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 220 300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {range bit 0 adds half the base} 240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MW0 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l57 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 220 130 0 0 {name=l58 sig_type=std_logic lab=finger0}
C {devices/lab_pin.sym} 180 100 0 0 {name=l59 sig_type=std_logic lab=range[0]}
C {devices/lab_pin.sym} 220 100 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MR1 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l61 sig_type=std_logic lab=finger1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l63 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 420 300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {range bit 1 adds 1.5 times the base} 440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MW1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l65 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 420 130 0 0 {name=l66 sig_type=std_logic lab=finger1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l67 sig_type=std_logic lab=range[1]}
C {devices/lab_pin.sym} 420 100 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MF L=1 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l69 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 620 330 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l71 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 620 300 0 0 {name=l72 sig_type=std_logic lab=vss}
T {fine control, L=1 for flicker, scaled with the range like MS, MR0, MR1} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MF0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l73 sig_type=std_logic lab=finger0}
C {devices/lab_pin.sym} 820 330 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 300 0 0 {name=l75 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 820 300 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MF1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l77 sig_type=std_logic lab=finger1}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l79 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MHOLDP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l81 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l83 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {hold of stage 0 while en is low} 840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MHOLDN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l85 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l87 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MDUMP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l89 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {dummies, so that both outputs carry one pfet and one nfet} 1040 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MDUMN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l93 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l96 sig_type=std_logic lab=vss}
