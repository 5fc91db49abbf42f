v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 60 0 {}
N 140 0 200 0 {lab=ref_b}
N 280 0 320 0 {}
N 320 0 360 0 {}
N 360 0 460 0 {}
N 360 0 360 100 {}
N 320 0 320 30 {}
N 460 -60 460 0 {}
N 460 0 460 60 {}
N 500 -30 500 0 {lab=slow}
N 500 0 500 30 {lab=slow}
N 500 0 560 0 {lab=slow}
N 560 0 620 0 {lab=slow}
N 560 0 560 30 {lab=slow}
N 500 -90 500 -130 {}
N 500 90 500 120 {lab=starve}
N 500 180 500 210 {}
N 380 150 460 150 {}
N 700 0 720 0 {lab=armed}
N 720 0 720 20 {lab=armed}
N 720 20 790 20 {lab=armed}
N 760 -100 760 0 {}
N 760 0 790 0 {}
N 760 -100 1030 -100 {}
N 1030 -100 1030 0 {}
N 1030 0 1050 0 {}
N 970 0 1000 0 {lab=en}
N 1000 0 1000 20 {lab=en}
N 1000 20 1050 20 {lab=en}
N 1000 20 1000 130 {lab=en}
N 1000 130 1320 130 {lab=en}
N 1230 20 1270 20 {lab=done_b}
N 1270 20 1270 170 {lab=done_b}
N 1270 170 1320 170 {lab=done_b}
N 1230 0 1300 0 {lab=done}
N 1300 0 1300 -40 {lab=done}
N 1300 -40 1360 -40 {lab=done}
N 1440 -40 1480 -40 {}
N 1480 -40 1520 -40 {}
N 1480 -40 1480 -20 {}
N 1440 150 1480 150 {}
N 1480 150 1520 150 {}
N 1480 150 1480 170 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 380 150 0 0 {name=p4 lab=vbn_pulse}
C {devices/ipin.sym} 760 -100 0 0 {name=p5 lab=tap}
C {devices/opin.sym} 360 100 0 0 {name=p6 lab=ck_s}
C {devices/opin.sym} 1520 150 0 0 {name=p7 lab=pulse}
C {devices/opin.sym} 1520 -40 0 0 {name=p8 lab=strobe}
C {sky130_stdcells/inv_2.sym} 100 0 0 0 {name=x_ref1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {first load on the pad} 50 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 240 0 0 0 {name=x_ref2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {inv_4: four S/H clocks and the detector} 180 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 60 0 0 {name=cw_ck_s m=1 value=2.0f}
C {devices/lab_pin.sym} 320 90 0 0 {name=l1 lab=vss}
T {20 um route} 240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l3 lab=vdd}
T {W=0.42: resets slow as ck_s falls} 520 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 150 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 150 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 500 210 0 0 {name=l6 lab=vss}
T {W=2 L=1: 10 uA from vbn_pulse} 520 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 60 0 0 {name=C1 W=1.7 L=1.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 0 {name=l7 lab=vss}
T {1.7 x 1.7 um: the slaves settle in 0.6 ns at 10 uA} 580 110 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 660 0 0 0 {name=x_arm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {armed} 660 -30 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 880 10 0 0 {name=x_open VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {arms on the tap edge half a cycle before the window} 780 80 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 1140 10 0 0 {name=x_done VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {disarms one ring cycle later} 1060 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_2.sym} 1380 150 0 0 {name=x_gate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {and2_2: one armed ring cycle on the 60 um pulse line} 1320 200 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1400 -40 0 0 {name=x_strobe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {PD comparator clock, after the window} 1340 -90 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 10 0 0 {name=cw_strobe m=1 value=1.0f}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l8 lab=vss}
T {10 um route} 1500 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 200 0 0 {name=cw_pulse m=1 value=1.0f}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l9 lab=vss}
T {10 um route} 1500 190 0 0 0.2 0.2 {}
