v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Unit: one 1 um x 1 um cap_mim_m3_1 (2 fF), about 2% of the node at band 0} 0 -300 0 0 0.3 0.3 {}
T {Switch W doubles with the capacitor so every bit has the same R*C (5 ps)} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=band[4:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=bottom0}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} -40 0 0 0 {name=l4 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l8 sig_type=std_logic lab=bottom1}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l9 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 160 0 0 0 {name=l10 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 200 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l14 sig_type=std_logic lab=bottom2}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l15 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 360 0 0 0 {name=l16 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 400 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l20 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l21 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 560 0 0 0 {name=l22 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 600 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l26 sig_type=std_logic lab=bottom4}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l27 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 760 0 0 0 {name=l28 sig_type=std_logic lab=band[4]}
C {devices/lab_pin.sym} 800 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l30 sig_type=std_logic lab=vss}
