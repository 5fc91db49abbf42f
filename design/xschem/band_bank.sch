v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {A unit is two 1 um x 1 um cap_mim_m3_1 in series (about 1 fF), near 2% of the node at band 0} -200 -400 0 0 0.3 0.3 {}
T {Switch W doubles with the capacitor, so every bit has the same R*C} -200 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=band[4:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CA0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=middle0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CB0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=middle0}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l4 sig_type=std_logic lab=bottom0}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=MW0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 0 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -150 0 0 {name=MK0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l9 sig_type=std_logic lab=middle0}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -200 0 0 {name=CA1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 250 -230 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 250 -170 0 0 {name=l14 sig_type=std_logic lab=middle1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -100 0 0 {name=CB1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 250 -130 0 0 {name=l15 sig_type=std_logic lab=middle1}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l16 sig_type=std_logic lab=bottom1}
C {sky130_fd_pr/nfet_01v8.sym} 230 0 0 0 {name=MW1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l17 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 250 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 0 0 0 {name=l19 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 250 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 330 -150 0 0 {name=MK1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 350 -180 0 0 {name=l21 sig_type=std_logic lab=middle1}
C {devices/lab_pin.sym} 350 -120 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 310 -150 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 -150 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=CA2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l26 sig_type=std_logic lab=middle2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=CB2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l27 sig_type=std_logic lab=middle2}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l28 sig_type=std_logic lab=bottom2}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MW2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l29 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 500 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 0 0 0 {name=l31 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 500 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -150 0 0 {name=MK2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l33 sig_type=std_logic lab=middle2}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -150 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -200 0 0 {name=CA3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 750 -230 0 0 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 750 -170 0 0 {name=l38 sig_type=std_logic lab=middle3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -100 0 0 {name=CB3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 750 -130 0 0 {name=l39 sig_type=std_logic lab=middle3}
C {devices/lab_pin.sym} 750 -70 0 0 {name=l40 sig_type=std_logic lab=bottom3}
C {sky130_fd_pr/nfet_01v8.sym} 730 0 0 0 {name=MW3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l41 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 750 30 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 710 0 0 0 {name=l43 sig_type=std_logic lab=band[3]}
C {devices/lab_pin.sym} 750 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 830 -150 0 0 {name=MK3 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 -180 0 0 {name=l45 sig_type=std_logic lab=middle3}
C {devices/lab_pin.sym} 850 -120 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 810 -150 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 -150 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CA4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l50 sig_type=std_logic lab=middle4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=CB4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l51 sig_type=std_logic lab=middle4}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l52 sig_type=std_logic lab=bottom4}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MW4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l53 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 0 0 0 {name=l55 sig_type=std_logic lab=band[4]}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -150 0 0 {name=MK4 L=0.15 W=6.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l57 sig_type=std_logic lab=middle4}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -150 0 0 {name=l60 sig_type=std_logic lab=vss}
T {MK*: always off, their junctions keep the middle nodes defined at DC. W scales with the bit, so the bits keep their ratio.} -200 100 0 0 0.2 0.2 {}
