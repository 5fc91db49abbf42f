v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {MIM band bank on one ring output: bit k switches 2^k units to vss, band 0 is the fastest} -100 -560 0 0 0.3 0.3 {}
T {A unit is two 1.2 um x 1.2 um cap_mim_m3_1 in series (about 1.4 fF), 1.5% of the node at band 0 at typical} -100 -520 0 0 0.2 0.2 {}
T {Every device of bit k is 2^k copies of the bit-0 unit, so the junctions scale exactly and the steps stay even} -100 -495 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -400 0 1 {name=p2 lab=out}
C {devices/iopin.sym} -100 -60 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -100 -200 0 0 {name=p3 lab=band[4:0]}
C {devices/ipin.sym} -100 -240 0 0 {name=p4 lab=vkeep}
N -100 -400 0 -400 {lab=out}
N 0 -400 260 -400 {lab=out}
N 260 -400 520 -400 {lab=out}
N 520 -400 780 -400 {lab=out}
N 780 -400 1040 -400 {lab=out}
N -100 -60 0 -60 {lab=vss}
N 0 -60 120 -60 {lab=vss}
N 120 -60 260 -60 {lab=vss}
N 260 -60 380 -60 {lab=vss}
N 380 -60 520 -60 {lab=vss}
N 520 -60 640 -60 {lab=vss}
N 640 -60 780 -60 {lab=vss}
N 780 -60 900 -60 {lab=vss}
N 900 -60 1040 -60 {lab=vss}
N 1040 -60 1160 -60 {lab=vss}
N 0 -400 0 -370 {lab=out}
N 0 -310 0 -290 {lab=middle0}
N 0 -290 0 -270 {lab=middle0}
N 0 -290 120 -290 {lab=middle0}
N 120 -290 120 -270 {lab=middle0}
N 0 -210 0 -180 {lab=bottom0}
N 0 -180 120 -180 {lab=bottom0}
N 0 -120 0 -60 {lab=vss}
N 0 -150 0 -120 {lab=vss}
N 120 -120 120 -60 {lab=vss}
N 120 -150 120 -120 {lab=vss}
N 260 -400 260 -370 {lab=out}
N 260 -310 260 -290 {lab=middle1}
N 260 -290 260 -270 {lab=middle1}
N 260 -290 380 -290 {lab=middle1}
N 380 -290 380 -270 {lab=middle1}
N 260 -210 260 -180 {lab=bottom1}
N 260 -180 380 -180 {lab=bottom1}
N 260 -120 260 -60 {lab=vss}
N 260 -150 260 -120 {lab=vss}
N 380 -120 380 -60 {lab=vss}
N 380 -150 380 -120 {lab=vss}
N 520 -400 520 -370 {lab=out}
N 520 -310 520 -290 {lab=middle2}
N 520 -290 520 -270 {lab=middle2}
N 520 -290 640 -290 {lab=middle2}
N 640 -290 640 -270 {lab=middle2}
N 520 -210 520 -180 {lab=bottom2}
N 520 -180 640 -180 {lab=bottom2}
N 520 -120 520 -60 {lab=vss}
N 520 -150 520 -120 {lab=vss}
N 640 -120 640 -60 {lab=vss}
N 640 -150 640 -120 {lab=vss}
N 780 -400 780 -370 {lab=out}
N 780 -310 780 -290 {lab=middle3}
N 780 -290 780 -270 {lab=middle3}
N 780 -290 900 -290 {lab=middle3}
N 900 -290 900 -270 {lab=middle3}
N 780 -210 780 -180 {lab=bottom3}
N 780 -180 900 -180 {lab=bottom3}
N 780 -120 780 -60 {lab=vss}
N 780 -150 780 -120 {lab=vss}
N 900 -120 900 -60 {lab=vss}
N 900 -150 900 -120 {lab=vss}
N 1040 -400 1040 -370 {lab=out}
N 1040 -310 1040 -290 {lab=middle4}
N 1040 -290 1040 -270 {lab=middle4}
N 1040 -290 1160 -290 {lab=middle4}
N 1160 -290 1160 -270 {lab=middle4}
N 1040 -210 1040 -180 {lab=bottom4}
N 1040 -180 1160 -180 {lab=bottom4}
N 1040 -120 1040 -60 {lab=vss}
N 1040 -150 1040 -120 {lab=vss}
N 1160 -120 1160 -60 {lab=vss}
N 1160 -150 1160 -120 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=CA0 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -240 0 0 {name=CB0 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -150 0 0 {name=MW0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -150 0 0 {name=l1 sig_type=std_logic lab=band[0]}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=MK0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l3 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MKB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l26 sig_type=std_logic lab=vkeep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -340 0 0 {name=CA1 model=cap_mim_m3_1 W=1.2 L=1.2 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -240 0 0 {name=CB1 model=cap_mim_m3_1 W=1.2 L=1.2 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -150 0 0 {name=MW1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l5 sig_type=std_logic lab=band[1]}
C {sky130_fd_pr/nfet_01v8.sym} 360 -240 0 0 {name=MK1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l7 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -150 0 0 {name=MKB1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l28 sig_type=std_logic lab=vkeep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -340 0 0 {name=CA2 model=cap_mim_m3_1 W=1.2 L=1.2 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -240 0 0 {name=CB2 model=cap_mim_m3_1 W=1.2 L=1.2 MF=4 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MW2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l9 sig_type=std_logic lab=band[2]}
C {sky130_fd_pr/nfet_01v8.sym} 620 -240 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l11 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -210 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -150 0 0 {name=MKB2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l30 sig_type=std_logic lab=vkeep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -340 0 0 {name=CA3 model=cap_mim_m3_1 W=1.2 L=1.2 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -240 0 0 {name=CB3 model=cap_mim_m3_1 W=1.2 L=1.2 MF=8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -150 0 0 {name=MW3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l13 sig_type=std_logic lab=band[3]}
C {sky130_fd_pr/nfet_01v8.sym} 880 -240 0 0 {name=MK3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l15 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 900 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 -150 0 0 {name=MKB3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -150 0 0 {name=l32 sig_type=std_logic lab=vkeep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -340 0 0 {name=CA4 model=cap_mim_m3_1 W=1.2 L=1.2 MF=16 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -240 0 0 {name=CB4 model=cap_mim_m3_1 W=1.2 L=1.2 MF=16 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -150 0 0 {name=MW4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l17 sig_type=std_logic lab=band[4]}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -240 0 0 {name=MK4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l19 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 1160 -240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -210 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -150 0 0 {name=MKB4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l34 sig_type=std_logic lab=vkeep}
T {MW W=0.5u: a 1.4 fF unit settles in a few ps} 60 -20 0 0 0.2 0.2 {}
T {MK, MKB W=0.42u: about 0.4 uA each from the vkeep mirror, which pulls the middle and bottom nodes down} 60 5 0 0 0.2 0.2 {}
T {until the keeper conducts backwards at the bottom of the swing, slightly below vss, within a few ns of en} 60 30 0 0 0.2 0.2 {}
T {The switch and keeper junctions then never forward-bias, so the floating nodes no longer creep up for microseconds} 60 55 0 0 0.2 0.2 {}
