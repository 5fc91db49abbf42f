v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -1140 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} 0 -1110 0 0 {name=p4 lab=ck_s}
C {devices/ipin.sym} 0 -1080 0 0 {name=p5 lab=pd_up}
C {devices/ipin.sym} 0 -1050 0 0 {name=p6 lab=pd_dn}
C {devices/ipin.sym} 0 -1020 0 0 {name=p7 lab=fd_up_b}
C {devices/ipin.sym} 0 -990 0 0 {name=p8 lab=fd_dn}
C {devices/iopin.sym} 0 -960 0 0 {name=p9 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1200 0 0 {name=M1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W=1u L=1u: 5 uA into the local p diode} 240 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=M2 L=1 W=0.42 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {5 units of W=0.42u: every p source is built of the same unit} 240 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M3 L=1 W=0.42 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=window_source}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {3 units: 2.7 uA charges the window node} 240 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 sig_type=std_logic lab=window_source}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 sig_type=std_logic lab=window_node}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {switch, least width} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=window_node}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {empties the window node while ck_s is high} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l21 sig_type=std_logic lab=window_node}
C {devices/lab_pin.sym} 300 330 0 0 {name=l22 sig_type=std_logic lab=vss}
T {2u x 2u: window length with M3} 240 360 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 300 600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 580 0 0 {name=l23 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 240 620 0 0 {name=l24 sig_type=std_logic lab=window_node}
C {devices/lab_pin.sym} 360 600 0 1 {name=l25 sig_type=std_logic lab=window}
T {open from ck_s falling until the node charges} 240 660 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 300 900 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 880 0 0 {name=l26 sig_type=std_logic lab=pd_up}
C {devices/lab_pin.sym} 240 920 0 0 {name=l27 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 360 900 0 1 {name=l28 sig_type=std_logic lab=up_b}
T {PD up inside the window} 240 960 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 -1200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 -1200 0 0 {name=l29 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 760 -1200 0 1 {name=l30 sig_type=std_logic lab=up}
T {both phases for the steering pair} 660 -1140 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 720 -900 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -920 0 0 {name=l31 sig_type=std_logic lab=pd_dn}
C {devices/lab_pin.sym} 660 -880 0 0 {name=l32 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 780 -900 0 1 {name=l33 sig_type=std_logic lab=dn_b}
T {PD down inside the window} 660 -840 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 -600 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 -600 0 0 {name=l34 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 760 -600 0 1 {name=l35 sig_type=std_logic lab=dn}
T {both phases for the steering pair} 660 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1200 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -1230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -1200 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1160 -1170 0 1 {name=l38 sig_type=std_logic lab=pd_source}
C {devices/lab_pin.sym} 1160 -1200 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {1 unit: 0.9 uA PD up current} 1080 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -900 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -930 0 1 {name=l40 sig_type=std_logic lab=pd_source}
C {devices/lab_pin.sym} 1120 -900 0 0 {name=l41 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 1160 -870 0 1 {name=l42 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1160 -900 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {steering} 1080 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -600 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l44 sig_type=std_logic lab=pd_source}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l45 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l46 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {steering} 1080 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -300 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l48 sig_type=std_logic lab=pd_stack}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l51 sig_type=std_logic lab=vss}
T {two W=0.42u units in series: 1 uA PD down current} 1080 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l52 sig_type=std_logic lab=pd_sink}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l54 sig_type=std_logic lab=pd_stack}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l55 sig_type=std_logic lab=vss}
T {second unit of the stack} 1080 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l56 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l57 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l58 sig_type=std_logic lab=pd_sink}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l59 sig_type=std_logic lab=vss}
T {steering} 1080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l60 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l61 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l62 sig_type=std_logic lab=pd_sink}
C {devices/lab_pin.sym} 1160 600 0 1 {name=l63 sig_type=std_logic lab=vss}
T {steering} 1080 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 900 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 870 0 0 {name=l64 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1140 930 0 0 {name=l65 sig_type=std_logic lab=vss}
T {5u x 5u: holds the idle node through a steering edge} 1080 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -1200 0 0 {name=M13 L=1 W=0.42 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1230 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -1200 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1580 -1170 0 1 {name=l68 sig_type=std_logic lab=fd_source}
C {devices/lab_pin.sym} 1580 -1200 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {9 units: 8 uA for 10 ns} 1500 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -900 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -930 0 1 {name=l70 sig_type=std_logic lab=fd_source}
C {devices/lab_pin.sym} 1540 -900 0 0 {name=l71 sig_type=std_logic lab=fd_up_b}
C {devices/lab_pin.sym} 1580 -870 0 1 {name=l72 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1580 -900 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {switch} 1500 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -600 0 0 {name=M15 L=1 W=1.66 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l74 sig_type=std_logic lab=fd_sink}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l77 sig_type=std_logic lab=vss}
T {W=1.66u: 8.3 uA for 10 ns, 83 fC} 1500 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -300 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -330 0 1 {name=l78 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l79 sig_type=std_logic lab=fd_dn}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l80 sig_type=std_logic lab=fd_sink}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l81 sig_type=std_logic lab=vss}
T {switch} 1500 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 -1200 0 0 {name=M17 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1230 0 1 {name=l82 sig_type=std_logic lab=follow_n}
C {devices/lab_pin.sym} 1960 -1200 0 0 {name=l83 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2000 -1170 0 1 {name=l84 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 2000 -1200 0 1 {name=l85 sig_type=std_logic lab=vss}
T {low-threshold pair, vctrl above 0.75 V} 1920 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 -900 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 -930 0 1 {name=l86 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1960 -900 0 0 {name=l87 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2000 -870 0 1 {name=l88 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 2000 -900 0 1 {name=l89 sig_type=std_logic lab=vss}
T {matched to M17} 1920 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -600 0 0 {name=M19 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -630 0 1 {name=l90 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 1960 -600 0 0 {name=l91 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2000 -570 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -600 0 1 {name=l93 sig_type=std_logic lab=vss}
T {2.5 uA tail} 1920 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -300 0 0 {name=M20 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l95 sig_type=std_logic lab=follow_n}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l96 sig_type=std_logic lab=follow_n}
C {devices/lab_pin.sym} 2000 -300 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {mirror} 1920 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 0 {name=M21 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l99 sig_type=std_logic lab=follow_n}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l100 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {mirror} 1920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 300 0 0 {name=M22 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l102 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l103 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l104 sig_type=std_logic lab=follow_p}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l105 sig_type=std_logic lab=tail_p}
T {p pair, vctrl below 0.9 V} 1920 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 600 0 0 {name=M23 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l106 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 1960 600 0 0 {name=l107 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l108 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2000 600 0 1 {name=l109 sig_type=std_logic lab=tail_p}
C {sky130_fd_pr/pfet_01v8.sym} 1980 900 0 0 {name=M24 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 900 0 0 {name=l111 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l112 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 2000 900 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {2 units: 1.8 uA tail} 1920 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1200 0 0 {name=M25 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1230 0 1 {name=l114 sig_type=std_logic lab=follow_p}
C {devices/lab_pin.sym} 2380 -1200 0 0 {name=l115 sig_type=std_logic lab=follow_p}
C {devices/lab_pin.sym} 2420 -1170 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -1200 0 1 {name=l117 sig_type=std_logic lab=vss}
T {mirror} 2340 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=M26 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l118 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l119 sig_type=std_logic lab=follow_p}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l121 sig_type=std_logic lab=vss}
T {mirror} 2340 -840 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -600 0 0 {name=cw_vctrl m=1 value=5f}
C {devices/lab_pin.sym} 2400 -630 0 0 {name=l122 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2400 -570 0 0 {name=l123 sig_type=std_logic lab=vss}
T {50 um to the loop capacitor} 2340 -540 0 0 0.2 0.2 {}
