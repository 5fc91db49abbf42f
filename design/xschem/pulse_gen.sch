v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=vbn_pulse}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=tap}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=ck_s}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=pulse}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=strobe}
C {sky130_stdcells/inv_2.sym} 0 0 0 0 {name=x_ref1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=ref_b}
T {first load on the pad} -60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 400 0 0 0 {name=x_ref2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 0 0 0 {name=l3 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=ck_s}
T {four S/H and the detector} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l5 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {fast reset on ck_s low} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=starve}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 sig_type=std_logic lab=starve}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=vbn_pulse}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 uA from vbn_pulse} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1 W=1.7 L=1.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {0.6 ns at 10 uA} 1940 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 320 0 0 {name=x_arm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 320 0 0 {name=l19 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 40 320 0 0 {name=l20 sig_type=std_logic lab=armed}
C {sky130_stdcells/inv_2.sym} 400 320 0 0 {name=x_tap VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 320 0 0 {name=l21 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 440 320 0 0 {name=l22 sig_type=std_logic lab=tap_b}
T {the tap load of every ring output} 340 370 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 800 320 0 0 {name=x_open VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 310 0 0 {name=l23 sig_type=std_logic lab=tap_b}
C {devices/lab_pin.sym} 710 330 0 0 {name=l24 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 890 310 0 0 {name=l25 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 890 330 0 0 {name=l26 sig_type=std_logic lab=open_b}
T {tap falling edge} 740 370 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1200 320 0 0 {name=x_done VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 310 0 0 {name=l27 sig_type=std_logic lab=tap_b}
C {devices/lab_pin.sym} 1110 330 0 0 {name=l28 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 1290 310 0 0 {name=l29 sig_type=std_logic lab=done}
T {next tap falling edge} 1140 370 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1600 320 0 0 {name=x_pulse VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l30 sig_type=std_logic lab=tap_b}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l31 sig_type=std_logic lab=open_b}
C {devices/lab_pin.sym} 1540 360 0 0 {name=l32 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l33 sig_type=std_logic lab=window}
T {tap high inside the window} 1540 370 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2000 320 0 0 {name=x_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1960 320 0 0 {name=l34 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 2040 320 0 0 {name=l35 sig_type=std_logic lab=pulse}
T {four slice gates} 1940 370 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 0 640 0 0 {name=x_strobe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 640 0 0 {name=l36 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 40 640 0 0 {name=l37 sig_type=std_logic lab=strobe}
T {PD comparator clock} -60 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 640 0 0 {name=cw_ck_s m=1 value=2.0f}
C {devices/lab_pin.sym} 400 610 0 0 {name=l38 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 400 670 0 0 {name=l39 sig_type=std_logic lab=vss}
T {20 um route} 340 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 640 0 0 {name=cw_tap_b m=1 value=1.0f}
C {devices/lab_pin.sym} 800 610 0 0 {name=l40 sig_type=std_logic lab=tap_b}
C {devices/lab_pin.sym} 800 670 0 0 {name=l41 sig_type=std_logic lab=vss}
T {10 um route} 740 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 640 0 0 {name=cw_pulse m=1 value=1.0f}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l42 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l43 sig_type=std_logic lab=vss}
T {10 um route} 1140 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 640 0 0 {name=cw_strobe m=1 value=1.0f}
C {devices/lab_pin.sym} 1600 610 0 0 {name=l44 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l45 sig_type=std_logic lab=vss}
T {10 um route} 1540 690 0 0 0.2 0.2 {}
