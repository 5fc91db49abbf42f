v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -1140 0 0 {name=p3 lab=ck_s}
C {devices/ipin.sym} 0 -1110 0 0 {name=p4 lab=strobe}
C {devices/ipin.sym} 0 -1080 0 0 {name=p5 lab=mode_fd}
C {devices/ipin.sym} 0 -1050 0 0 {name=p6 lab=fd_gate_up}
C {devices/ipin.sym} 0 -1020 0 0 {name=p7 lab=fd_gate_dn}
C {devices/ipin.sym} 0 -990 0 0 {name=p8 lab=pd_up}
C {devices/ipin.sym} 0 -960 0 0 {name=p9 lab=pd_dn}
C {devices/ipin.sym} 0 -930 0 0 {name=p10 lab=hi_p}
C {devices/ipin.sym} 0 -900 0 0 {name=p11 lab=hi_n}
C {devices/ipin.sym} 0 -870 0 0 {name=p12 lab=hq_p}
C {devices/ipin.sym} 0 -840 0 0 {name=p13 lab=hq_n}
C {devices/ipin.sym} 0 -810 0 0 {name=p14 lab=vrst}
C {devices/ipin.sym} 0 -780 0 0 {name=p15 lab=rst}
C {devices/iopin.sym} 0 -750 0 0 {name=p16 lab=vctrl}
C {devices/opin.sym} 0 -720 0 0 {name=p17 lab=i_sign}
C {devices/opin.sym} 0 -690 0 0 {name=p18 lab=q_sign}
C {devices/opin.sym} 0 -660 0 0 {name=p19 lab=pd_sign}
C {devices/ipin.sym} 0 -630 0 0 {name=p20 lab=vbn}
C {schmitt.sym} 300 -1200 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -1220 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -1200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -1220 0 0 {name=l3 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 200 -1200 0 0 {name=l4 sig_type=std_logic lab=hi_n}
C {devices/lab_pin.sym} 200 -1180 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 -1180 0 1 {name=l6 sig_type=std_logic lab=i_now}
T {I sign, hysteresis} 240 -1140 0 0 0.2 0.2 {}
C {schmitt.sym} 300 -900 0 0 {name=x2}
C {devices/lab_pin.sym} 400 -920 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -900 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -920 0 0 {name=l9 sig_type=std_logic lab=hq_p}
C {devices/lab_pin.sym} 200 -900 0 0 {name=l10 sig_type=std_logic lab=hq_n}
C {devices/lab_pin.sym} 200 -880 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 -880 0 1 {name=l12 sig_type=std_logic lab=q_now}
T {Q sign, hysteresis} 240 -840 0 0 0.2 0.2 {}
C {pd_comparator.sym} 300 -600 0 0 {name=x3}
C {devices/lab_pin.sym} 400 -620 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -600 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -620 0 0 {name=l15 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l16 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 200 -580 0 0 {name=l17 sig_type=std_logic lab=hi_n}
C {devices/lab_pin.sym} 400 -580 0 1 {name=l18 sig_type=std_logic lab=pd_sign}
T {no hysteresis} 240 -540 0 0 0.2 0.2 {}
C {pump.sym} 300 -300 0 0 {name=x4}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l22 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 200 -310 0 0 {name=l23 sig_type=std_logic lab=pd_up}
C {devices/lab_pin.sym} 200 -290 0 0 {name=l24 sig_type=std_logic lab=pd_dn}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l25 sig_type=std_logic lab=fd_up_b}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l26 sig_type=std_logic lab=fd_dn}
C {devices/lab_pin.sym} 400 -280 0 1 {name=l27 sig_type=std_logic lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l28 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 300 30 0 0 {name=l29 sig_type=std_logic lab=vss}
T {8 x 25u x 25u: 10 pF loop capacitor} 240 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 -1200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 -1200 0 0 {name=l30 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 760 -1200 0 1 {name=l31 sig_type=std_logic lab=ck_s_b}
T {latch phases} 660 -1140 0 0 0.2 0.2 {}
C {clocked_latch.sym} 720 -900 0 0 {name=x6}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -910 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -920 0 0 {name=l34 sig_type=std_logic lab=i_now}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l35 sig_type=std_logic lab=ck_s_b}
C {devices/lab_pin.sym} 620 -880 0 0 {name=l36 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 820 -890 0 1 {name=l37 sig_type=std_logic lab=i_hold_b}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l38 sig_type=std_logic lab=i_sign}
C {clocked_latch.sym} 720 -600 0 0 {name=x7}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -610 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l41 sig_type=std_logic lab=q_now}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l42 sig_type=std_logic lab=ck_s_b}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l43 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l44 sig_type=std_logic lab=q_hold_b}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l45 sig_type=std_logic lab=q_sign}
C {clocked_latch.sym} 720 -300 0 0 {name=x8}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l48 sig_type=std_logic lab=i_hold_b}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l49 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l50 sig_type=std_logic lab=ck_s_b}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l51 sig_type=std_logic lab=i_old_hold}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l52 sig_type=std_logic lab=i_old_b}
T {fed from the hold node, race-free} 660 -240 0 0 0.2 0.2 {}
C {clocked_latch.sym} 720 0 0 0 {name=x9}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l55 sig_type=std_logic lab=q_hold_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l56 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 620 20 0 0 {name=l57 sig_type=std_logic lab=ck_s_b}
C {devices/lab_pin.sym} 820 10 0 1 {name=l58 sig_type=std_logic lab=q_old_hold}
C {devices/lab_pin.sym} 820 30 0 1 {name=l59 sig_type=std_logic lab=q_old_b}
T {fed from the hold node, race-free} 660 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 300 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 300 0 0 {name=l60 sig_type=std_logic lab=i_sign}
C {devices/lab_pin.sym} 760 300 0 1 {name=l61 sig_type=std_logic lab=i_b}
T {static select of the XOR} 660 360 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 600 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 600 0 0 {name=l62 sig_type=std_logic lab=q_sign}
C {devices/lab_pin.sym} 760 600 0 1 {name=l63 sig_type=std_logic lab=q_b}
T {static select of the XOR} 660 660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 900 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 900 0 0 {name=l64 sig_type=std_logic lab=i_old_b}
C {devices/lab_pin.sym} 760 900 0 1 {name=l65 sig_type=std_logic lab=i_old}
T {static data of the XOR} 660 960 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1140 -1200 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1100 -1200 0 0 {name=l66 sig_type=std_logic lab=q_old_b}
C {devices/lab_pin.sym} 1180 -1200 0 1 {name=l67 sig_type=std_logic lab=q_old}
T {static data of the XOR} 1080 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -1200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1230 0 1 {name=l68 sig_type=std_logic lab=step_q}
C {devices/lab_pin.sym} 1540 -1200 0 0 {name=l69 sig_type=std_logic lab=q_sign}
C {devices/lab_pin.sym} 1580 -1170 0 1 {name=l70 sig_type=std_logic lab=i_old_b}
C {devices/lab_pin.sym} 1580 -1200 0 1 {name=l71 sig_type=std_logic lab=vss}
T {step_q = q_sign xor i_old} 1500 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -900 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -930 0 1 {name=l72 sig_type=std_logic lab=i_old_b}
C {devices/lab_pin.sym} 1540 -900 0 0 {name=l73 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1580 -870 0 1 {name=l74 sig_type=std_logic lab=step_q}
C {devices/lab_pin.sym} 1580 -900 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {transmission gate, least width} 1500 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -600 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l76 sig_type=std_logic lab=step_q}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l77 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l78 sig_type=std_logic lab=i_old}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l79 sig_type=std_logic lab=vss}
T {transmission gate, least width} 1500 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -330 0 1 {name=l80 sig_type=std_logic lab=i_old}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l81 sig_type=std_logic lab=q_sign}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l82 sig_type=std_logic lab=step_q}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {transmission gate, least width} 1500 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l84 sig_type=std_logic lab=step_i}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l85 sig_type=std_logic lab=i_sign}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l86 sig_type=std_logic lab=q_old_b}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l87 sig_type=std_logic lab=vss}
T {step_i = i_sign xor q_old} 1500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l88 sig_type=std_logic lab=q_old_b}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l89 sig_type=std_logic lab=i_b}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l90 sig_type=std_logic lab=step_i}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {transmission gate, least width} 1500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l92 sig_type=std_logic lab=step_i}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l93 sig_type=std_logic lab=i_b}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l94 sig_type=std_logic lab=q_old}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l95 sig_type=std_logic lab=vss}
T {transmission gate, least width} 1500 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 900 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l96 sig_type=std_logic lab=q_old}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l97 sig_type=std_logic lab=i_sign}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l98 sig_type=std_logic lab=step_i}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {transmission gate, least width} 1500 960 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1980 -1200 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1940 -1200 0 0 {name=l100 sig_type=std_logic lab=step_q}
C {devices/lab_pin.sym} 2020 -1200 0 1 {name=l101 sig_type=std_logic lab=step_q_b}
T {restores the XOR output} 1920 -1140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1980 -900 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1940 -900 0 0 {name=l102 sig_type=std_logic lab=step_i}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l103 sig_type=std_logic lab=step_i_b}
T {restores the XOR output} 1920 -840 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 1980 -600 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1920 -660 0 0 {name=l104 sig_type=std_logic lab=step_q_b}
C {devices/lab_pin.sym} 1920 -620 0 0 {name=l105 sig_type=std_logic lab=step_i}
C {devices/lab_pin.sym} 1920 -580 0 0 {name=l106 sig_type=std_logic lab=mode_fd}
C {devices/lab_pin.sym} 1920 -540 0 0 {name=l107 sig_type=std_logic lab=fd_gate_dn}
C {devices/lab_pin.sym} 2040 -600 0 1 {name=l108 sig_type=std_logic lab=fd_dn_b}
T {advance: pump down while ck_s is low} 1920 -540 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1980 -300 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l109 sig_type=std_logic lab=fd_dn_b}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l110 sig_type=std_logic lab=fd_dn}
T {n switch of the FD sink} 1920 -240 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 1980 0 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1920 -60 0 0 {name=l111 sig_type=std_logic lab=step_q}
C {devices/lab_pin.sym} 1920 -20 0 0 {name=l112 sig_type=std_logic lab=step_i_b}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l113 sig_type=std_logic lab=mode_fd}
C {devices/lab_pin.sym} 1920 60 0 0 {name=l114 sig_type=std_logic lab=fd_gate_up}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l115 sig_type=std_logic lab=fd_up_b}
T {retard: pump up while ck_s is low} 1920 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2400 -1200 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 -1200 0 0 {name=l116 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2440 -1200 0 1 {name=l117 sig_type=std_logic lab=rst_b}
T {p gate of the reset switch} 2340 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=l118 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l119 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l120 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=l121 sig_type=std_logic lab=vss}
T {W=4u L=0.5u: 10 pF to vrst in 100 ns, low leakage once released} 2340 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=M10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l122 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l123 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l124 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {W=8u: carries the upper half of the range} 2340 -540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -300 0 0 {name=cw_hi_p m=1 value=5f}
C {devices/lab_pin.sym} 2400 -330 0 0 {name=l126 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 2400 -270 0 0 {name=l127 sig_type=std_logic lab=vss}
T {50 um to three comparators} 2340 -240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 0 0 0 {name=cw_hi_n m=1 value=5f}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l128 sig_type=std_logic lab=hi_n}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l129 sig_type=std_logic lab=vss}
T {50 um to three comparators} 2340 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 300 0 0 {name=cw_hq_p m=1 value=3f}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l130 sig_type=std_logic lab=hq_p}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l131 sig_type=std_logic lab=vss}
T {30 um} 2340 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 600 0 0 {name=cw_hq_n m=1 value=3f}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l132 sig_type=std_logic lab=hq_n}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l133 sig_type=std_logic lab=vss}
T {30 um} 2340 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 900 0 0 {name=cw_ck_s m=1 value=8f}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l134 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l135 sig_type=std_logic lab=vss}
T {80 um to latches and pump} 2340 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 2820 -1200 0 0 {name=cw_vctrl m=1 value=10f}
C {devices/lab_pin.sym} 2820 -1230 0 0 {name=l136 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2820 -1170 0 0 {name=l137 sig_type=std_logic lab=vss}
T {100 um across the loop capacitor} 2760 -1140 0 0 0.2 0.2 {}
