v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 120 -1100 0 0 0.3 0.3 {}
T {PD WINDOW} 400 -1100 0 0 0.3 0.3 {}
T {FD WINDOW} 1200 -1100 0 0 0.3 0.3 {}
T {PD CURRENTS, STEERED} 2040 -1100 0 0 0.3 0.3 {}
T {FD CURRENTS} 2480 -1100 0 0 0.3 0.3 {}
T {IDLE NODE HELD AT VCTRL} 2900 -1100 0 0 0.3 0.3 {}
N 60 -1000 240 -1000 {}
N 240 -1000 440 -1000 {}
N 440 -1000 1240 -1000 {}
N 1240 -1000 2210 -1000 {}
N 2210 -1000 2640 -1000 {}
N 2640 -1000 2940 -1000 {}
N 2940 -1000 3160 -1000 {}
N 3160 -1000 3480 -1000 {}
N 60 0 240 0 {}
N 240 0 440 0 {}
N 440 0 560 0 {}
N 560 0 1240 0 {}
N 1240 0 1360 0 {}
N 1360 0 2000 0 {}
N 2000 0 2210 0 {}
N 2210 0 2640 0 {}
N 2640 0 3050 0 {}
N 3050 0 3380 0 {}
N 3380 0 3600 0 {}
C {devices/iopin.sym} 60 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 0 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -700 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} 60 -660 0 0 {name=p4 lab=ck_s}
C {devices/ipin.sym} 60 -620 0 0 {name=p5 lab=pd_up}
C {devices/ipin.sym} 60 -580 0 0 {name=p6 lab=pd_dn}
C {devices/ipin.sym} 60 -540 0 0 {name=p7 lab=fd_up}
C {devices/ipin.sym} 60 -500 0 0 {name=p8 lab=fd_dn}
C {devices/iopin.sym} 2780 -500 0 0 {name=p9 lab=vctrl}
N 240 -1000 240 -910 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -880 0 0 {name=M2 L=1 W=0.42 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -880 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 200 -880 160 -880 {}
N 160 -880 160 -820 {}
N 160 -820 240 -820 {}
C {devices/lab_pin.sym} 160 -880 0 0 {name=l2 sig_type=std_logic lab=vbp}
T {5 units of W=0.42u L=1u:} 260 -800 0 0 0.2 0.2 {}
T {every p source is this unit} 260 -780 0 0 0.2 0.2 {}
N 240 -850 240 -820 {}
N 240 -820 240 -530 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -500 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -500 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W=1u L=1u: 5 uA into the p diode} 260 -440 0 0 0.2 0.2 {}
N 240 -470 240 0 {}
N 440 -1000 440 -910 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -880 0 0 {name=M3 L=1 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -880 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 440 -880 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {3 units: 2.7 uA} 460 -835 0 0 0.2 0.2 {}
N 440 -850 440 -790 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -760 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -760 0 0 {name=l7 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 440 -760 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {switch, least width} 460 -715 0 0 0.2 0.2 {}
N 440 -730 440 -680 {}
N 440 -680 440 -590 {}
N 440 -680 560 -680 {}
N 560 -680 640 -680 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -560 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l9 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 440 -560 0 1 {name=l10 sig_type=std_logic lab=vss}
T {empties the node} 460 -510 0 0 0.2 0.2 {}
T {while ck_s is high} 460 -490 0 0 0.2 0.2 {}
N 440 -530 440 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -650 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {2u x 2u: PD window} 580 -610 0 0 0.2 0.2 {}
T {about 2.5 ns with M3} 580 -590 0 0 0.2 0.2 {}
N 560 -620 560 0 {}
C {sky130_stdcells/nor2_1.sym} 700 -700 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 -720 0 0 {name=l11 sig_type=std_logic lab=ck_s}
T {open from ck_s falling} 600 -850 0 0 0.2 0.2 {}
T {until the node charges} 600 -830 0 0 0.2 0.2 {}
N 760 -700 800 -700 {}
N 800 -700 800 -740 {}
N 800 -740 820 -740 {}
N 800 -700 800 -580 {}
N 800 -580 820 -580 {}
C {sky130_stdcells/nand2_1.sym} 880 -760 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 820 -780 0 0 {name=l12 sig_type=std_logic lab=pd_up}
N 940 -760 960 -760 {}
N 960 -760 980 -760 {}
N 960 -760 960 -820 {}
C {devices/lab_pin.sym} 960 -820 0 1 {name=l13 sig_type=std_logic lab=up_b}
C {sky130_stdcells/inv_1.sym} 1020 -760 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1060 -760 1100 -760 {}
C {devices/lab_pin.sym} 1100 -760 0 1 {name=l14 sig_type=std_logic lab=up}
T {PD up inside the window,} 840 -860 0 0 0.2 0.2 {}
T {both phases for steering} 840 -840 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 880 -600 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 820 -620 0 0 {name=l15 sig_type=std_logic lab=pd_dn}
N 940 -600 960 -600 {}
N 960 -600 980 -600 {}
N 960 -600 960 -540 {}
C {devices/lab_pin.sym} 960 -540 0 1 {name=l16 sig_type=std_logic lab=dn_b}
C {sky130_stdcells/inv_1.sym} 1020 -600 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1060 -600 1100 -600 {}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=l17 sig_type=std_logic lab=dn}
T {PD down inside the window} 840 -500 0 0 0.2 0.2 {}
N 1240 -1000 1240 -910 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -880 0 0 {name=M27 L=1 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -880 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1240 -880 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {3 units: 2.7 uA} 1260 -835 0 0 0.2 0.2 {}
N 1240 -850 1240 -790 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -760 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -760 0 0 {name=l20 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 1240 -760 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {switch, least width} 1260 -715 0 0 0.2 0.2 {}
N 1240 -730 1240 -680 {}
N 1240 -680 1240 -590 {}
N 1240 -680 1360 -680 {}
N 1360 -680 1440 -680 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -560 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -560 0 0 {name=l22 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 1240 -560 0 1 {name=l23 sig_type=std_logic lab=vss}
T {empties the node} 1260 -510 0 0 0.2 0.2 {}
T {while ck_s is high} 1260 -490 0 0 0.2 0.2 {}
N 1240 -530 1240 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -650 0 0 {name=C3 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
T {2.9u x 2.9u: FD window} 1380 -610 0 0 0.2 0.2 {}
T {about 5 ns with M27, closed} 1380 -590 0 0 0.2 0.2 {}
T {well before ck_s rises} 1380 -570 0 0 0.2 0.2 {}
N 1360 -620 1360 0 {}
C {sky130_stdcells/nor2_1.sym} 1500 -700 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1440 -720 0 0 {name=l24 sig_type=std_logic lab=ck_s}
T {the FD charge is a ratio of} 1400 -850 0 0 0.2 0.2 {}
T {currents and of capacitors} 1400 -830 0 0 0.2 0.2 {}
N 1560 -700 1600 -700 {}
N 1600 -700 1600 -740 {}
N 1600 -740 1620 -740 {}
N 1600 -700 1600 -580 {}
N 1600 -580 1620 -580 {}
C {sky130_stdcells/nand2_1.sym} 1680 -760 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 -780 0 0 {name=l25 sig_type=std_logic lab=fd_up}
N 1740 -760 1820 -760 {}
C {devices/lab_pin.sym} 1820 -760 0 1 {name=l26 sig_type=std_logic lab=fd_up_gate_b}
T {FD up inside the window} 1640 -860 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1680 -600 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1620 -620 0 0 {name=l27 sig_type=std_logic lab=fd_dn}
N 1740 -600 1780 -600 {}
C {sky130_stdcells/inv_1.sym} 1820 -600 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1860 -600 1900 -600 {}
C {devices/lab_pin.sym} 1900 -600 0 1 {name=l28 sig_type=std_logic lab=fd_dn_gate}
T {FD down inside the window} 1640 -500 0 0 0.2 0.2 {}
N 2210 -1000 2210 -910 {}
C {sky130_fd_pr/pfet_01v8.sym} 2190 -880 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -880 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2210 -880 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {1 unit: 0.9 uA PD up} 2230 -835 0 0 0.2 0.2 {}
N 2210 -850 2210 -800 {}
N 2100 -800 2210 -800 {}
N 2210 -800 2320 -800 {}
N 2100 -800 2100 -770 {}
N 2320 -800 2320 -770 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -740 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -740 0 0 {name=l31 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2100 -740 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -740 0 1 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -740 0 1 {name=l33 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 2320 -740 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {steering, least width} 2150 -680 0 0 0.2 0.2 {}
N 2100 -710 2100 -500 {}
N 2100 -500 2100 -290 {}
N 2100 -500 2000 -500 {}
C {devices/lab_pin.sym} 2000 -500 0 0 {name=l35 sig_type=std_logic lab=idle}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -470 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {5u x 5u: holds idle} 1830 -420 0 0 0.2 0.2 {}
T {through a steering edge} 1830 -400 0 0 0.2 0.2 {}
N 2000 -440 2000 0 {}
N 2320 -710 2320 -500 {}
N 2320 -500 2320 -290 {}
N 2320 -500 2640 -500 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -260 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -260 0 0 {name=l36 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 2100 -260 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -260 0 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -260 0 1 {name=l38 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2320 -260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {steering, least width} 2150 -330 0 0 0.2 0.2 {}
N 2100 -230 2100 -200 {}
N 2100 -200 2210 -200 {}
N 2210 -200 2320 -200 {}
N 2320 -200 2320 -230 {}
N 2210 -200 2210 -170 {}
C {sky130_fd_pr/nfet_01v8.sym} 2190 -140 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -140 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2210 -140 0 1 {name=l41 sig_type=std_logic lab=vss}
N 2210 -110 2210 -90 {}
C {sky130_fd_pr/nfet_01v8.sym} 2190 -60 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 -60 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2210 -60 0 1 {name=l43 sig_type=std_logic lab=vss}
T {M9, M10: two W=0.42u L=1u} 1900 -130 0 0 0.2 0.2 {}
T {units in series, 0.9 uA PD down} 1900 -110 0 0 0.2 0.2 {}
N 2210 -30 2210 0 {}
N 2640 -1000 2640 -910 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -880 0 0 {name=M13 L=1 W=0.42 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -880 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2640 -880 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {7 units: 6.2 uA in the FD window,} 2660 -835 0 0 0.2 0.2 {}
T {3.5 mV on 10 pF, 0.8 MHz at fast} 2660 -815 0 0 0.2 0.2 {}
N 2640 -850 2640 -770 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -740 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -740 0 0 {name=l46 sig_type=std_logic lab=fd_up_gate_b}
C {devices/lab_pin.sym} 2640 -740 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {switch} 2660 -695 0 0 0.2 0.2 {}
N 2640 -710 2640 -500 {}
N 2640 -500 2640 -290 {}
N 2640 -500 2720 -500 {}
N 2720 -500 2780 -500 {}
C {devices/capa.sym} 2720 -470 0 0 {name=cw_vctrl m=1 value=5f}
C {devices/lab_pin.sym} 2720 -440 0 0 {name=l48 sig_type=std_logic lab=vss}
T {50 um to the} 2740 -420 0 0 0.2 0.2 {}
T {loop capacitor} 2740 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -260 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -260 0 0 {name=l49 sig_type=std_logic lab=fd_dn_gate}
C {devices/lab_pin.sym} 2640 -260 0 1 {name=l50 sig_type=std_logic lab=vss}
T {switch} 2660 -215 0 0 0.2 0.2 {}
N 2640 -230 2640 -170 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -140 0 0 {name=M15 L=1 W=1.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -140 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2640 -140 0 1 {name=l52 sig_type=std_logic lab=vss}
T {W=1.36u L=1u: matches M13} 2660 -95 0 0 0.2 0.2 {}
N 2640 -110 2640 0 {}
N 2940 -1000 2940 -910 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -880 0 1 {name=M20 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -880 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 3160 -1000 3160 -910 {}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -880 0 0 {name=M21 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -880 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 2980 -880 3050 -880 {}
N 3050 -880 3120 -880 {}
N 3050 -880 3050 -820 {}
N 3050 -820 2940 -820 {}
T {mirror} 3020 -940 0 0 0.2 0.2 {}
N 2940 -850 2940 -820 {}
N 2940 -820 2940 -670 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -640 0 0 {name=M17 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2900 -640 0 0 {name=l55 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2940 -640 0 1 {name=l56 sig_type=std_logic lab=vss}
T {low threshold: vctrl above 0.75 V} 2800 -540 0 0 0.2 0.2 {}
N 3160 -850 3160 -760 {}
N 3160 -760 3160 -670 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 -640 0 1 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3160 -640 0 0 {name=l57 sig_type=std_logic lab=vss}
N 3200 -640 3200 -760 {}
N 3200 -760 3160 -760 {}
N 3200 -760 3260 -760 {}
C {devices/lab_pin.sym} 3260 -760 0 1 {name=l58 sig_type=std_logic lab=idle}
T {matched to M17} 3200 -610 0 0 0.2 0.2 {}
N 2940 -610 2940 -580 {}
N 2940 -580 3050 -580 {}
N 3050 -580 3160 -580 {}
N 3160 -580 3160 -610 {}
N 3050 -580 3050 -530 {}
C {sky130_fd_pr/nfet_01v8.sym} 3030 -500 0 0 {name=M19 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3010 -500 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3050 -500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {2.5 uA tail} 3070 -450 0 0 0.2 0.2 {}
N 3050 -470 3050 0 {}
N 3480 -1000 3480 -910 {}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -880 0 0 {name=M24 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3440 -880 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3480 -880 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {2 units: 1.8 uA tail} 3500 -835 0 0 0.2 0.2 {}
N 3480 -850 3480 -800 {}
N 3380 -800 3480 -800 {}
N 3480 -800 3600 -800 {}
N 3380 -800 3380 -670 {}
N 3600 -800 3600 -670 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -640 0 1 {name=M22 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3380 -670 3380 -640 {}
C {devices/lab_pin.sym} 3420 -640 0 1 {name=l63 sig_type=std_logic lab=vctrl}
T {p pair: vctrl below 0.9 V} 3300 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -640 0 0 {name=M23 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3600 -670 3600 -640 {}
N 3560 -640 3560 -520 {}
N 3560 -520 3600 -520 {}
N 3560 -520 3500 -520 {}
C {devices/lab_pin.sym} 3500 -520 0 0 {name=l64 sig_type=std_logic lab=idle}
T {matched to M22} 3620 -610 0 0 0.2 0.2 {}
N 3600 -610 3600 -520 {}
N 3600 -520 3600 -270 {}
N 3380 -610 3380 -300 {}
N 3380 -300 3380 -270 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -240 0 1 {name=M25 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -240 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -240 0 0 {name=M26 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -240 0 1 {name=l66 sig_type=std_logic lab=vss}
N 3420 -240 3490 -240 {}
N 3490 -240 3560 -240 {}
N 3490 -240 3490 -300 {}
N 3490 -300 3380 -300 {}
T {mirror} 3460 -190 0 0 0.2 0.2 {}
N 3380 -210 3380 0 {}
N 3600 -210 3600 0 {}
