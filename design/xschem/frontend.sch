v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=ck_s}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=pulse}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=beta[2:0]}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=i_p}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=i_n}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=q_p}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=q_n}
C {devices/opin.sym} -600 400 0 0 {name=p11 lab=hi_p}
C {devices/opin.sym} -600 440 0 0 {name=p12 lab=hi_n}
C {devices/opin.sym} -600 480 0 0 {name=p13 lab=hq_p}
C {devices/opin.sym} -600 520 0 0 {name=p14 lab=hq_n}
C {devices/iopin.sym} -600 560 0 0 {name=p15 lab=inj_p}
C {devices/iopin.sym} -600 600 0 0 {name=p16 lab=inj_n}
C {sample_hold.sym} 0 0 0 0 {name=x_i}
C {devices/lab_pin.sym} -140 10 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -140 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 50 0 0 {name=l3 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} -140 70 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -140 90 0 0 {name=l5 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} -140 110 0 0 {name=l6 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 140 10 0 0 {name=l7 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 140 30 0 0 {name=l8 sig_type=std_logic lab=hi_n}
T {I from stage 0} -60 50 0 0 0.2 0.2 {}
C {sample_hold.sym} 400 0 0 0 {name=x_q}
C {devices/lab_pin.sym} 260 10 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 50 0 0 {name=l11 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 260 70 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 260 90 0 0 {name=l13 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 260 110 0 0 {name=l14 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 540 10 0 0 {name=l15 sig_type=std_logic lab=hq_p}
C {devices/lab_pin.sym} 540 30 0 0 {name=l16 sig_type=std_logic lab=hq_n}
T {Q from stage 2} 340 50 0 0 0.2 0.2 {}
C {injector.sym} 800 0 0 0 {name=x_inj}
C {devices/lab_pin.sym} 660 10 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 50 0 0 {name=l19 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 660 70 0 0 {name=l20 sig_type=std_logic lab=beta[2:0]}
C {devices/lab_pin.sym} 660 90 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 660 110 0 0 {name=l22 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 660 130 0 0 {name=l23 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 660 150 0 0 {name=l24 sig_type=std_logic lab=inj_p}
C {devices/lab_pin.sym} 660 170 0 0 {name=l25 sig_type=std_logic lab=inj_n}
T {driven by held I} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=hq_p}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l28 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {held Q is saturated at lock} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l30 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l31 sig_type=std_logic lab=hq_n}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l32 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l34 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l37 sig_type=std_logic lab=vss}
T {10 uA from vbn} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l38 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} -20 320 0 0 {name=l39 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 20 290 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 320 0 0 {name=l43 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 420 290 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 800 320 0 0 {name=x_q1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 320 0 0 {name=l46 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 840 320 0 0 {name=l47 sig_type=std_logic lab=q_low}
C {sky130_stdcells/inv_1.sym} 1200 320 0 0 {name=x_q2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 320 0 0 {name=l48 sig_type=std_logic lab=q_low}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l49 sig_type=std_logic lab=q_high}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=M6p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l50 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l51 sig_type=std_logic lab=q_low}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l52 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l53 sig_type=std_logic lab=vss}
T {Q low: rising crossing of I} 1540 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=M7p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l54 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l55 sig_type=std_logic lab=q_high}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l56 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M6n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l58 sig_type=std_logic lab=hi_n}
C {devices/lab_pin.sym} -20 640 0 0 {name=l59 sig_type=std_logic lab=q_low}
C {devices/lab_pin.sym} 20 670 0 0 {name=l60 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 20 640 0 0 {name=l61 sig_type=std_logic lab=vss}
T {Q low: rising crossing of I} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=M7n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l62 sig_type=std_logic lab=hi_n}
C {devices/lab_pin.sym} 380 640 0 0 {name=l63 sig_type=std_logic lab=q_high}
C {devices/lab_pin.sym} 420 610 0 0 {name=l64 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 420 640 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=M8n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l66 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 780 640 0 0 {name=l67 sig_type=std_logic lab=q_high}
C {devices/lab_pin.sym} 820 670 0 0 {name=l68 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 820 640 0 0 {name=l69 sig_type=std_logic lab=vss}
T {Q high: falling crossing} 740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=M9n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l70 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l71 sig_type=std_logic lab=q_low}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l72 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=M8p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l74 sig_type=std_logic lab=hi_n}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l75 sig_type=std_logic lab=q_high}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l76 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l77 sig_type=std_logic lab=vss}
T {Q high: falling crossing} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=M9p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l78 sig_type=std_logic lab=hi_n}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l79 sig_type=std_logic lab=q_low}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l80 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 0 960 0 0 {name=cw_ck_s m=1 value=3.0f}
C {devices/lab_pin.sym} 0 930 0 0 {name=l82 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 0 990 0 0 {name=l83 sig_type=std_logic lab=vss}
T {30 um route} -60 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 960 0 0 {name=cw_pulse m=1 value=2.0f}
C {devices/lab_pin.sym} 400 930 0 0 {name=l84 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 400 990 0 0 {name=l85 sig_type=std_logic lab=vss}
T {20 um route} 340 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 960 0 0 {name=cw_vbn m=1 value=2.0f}
C {devices/lab_pin.sym} 800 930 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 990 0 0 {name=l87 sig_type=std_logic lab=vss}
T {20 um route} 740 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 960 0 0 {name=cw_i_p m=1 value=2.0f}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l88 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l89 sig_type=std_logic lab=vss}
T {20 um route} 1140 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 960 0 0 {name=cw_i_n m=1 value=2.0f}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l90 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l91 sig_type=std_logic lab=vss}
T {20 um route} 1540 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 960 0 0 {name=cw_q_p m=1 value=2.0f}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l92 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 2000 990 0 0 {name=l93 sig_type=std_logic lab=vss}
T {20 um route} 1940 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1280 0 0 {name=cw_q_n m=1 value=2.0f}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l94 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l95 sig_type=std_logic lab=vss}
T {20 um route} -60 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1280 0 0 {name=cw_hi_p m=1 value=3.0f}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l96 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l97 sig_type=std_logic lab=vss}
T {30 um route} 340 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1280 0 0 {name=cw_hi_n m=1 value=3.0f}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l98 sig_type=std_logic lab=hi_n}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l99 sig_type=std_logic lab=vss}
T {30 um route} 740 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1280 0 0 {name=cw_hq_p m=1 value=2.0f}
C {devices/lab_pin.sym} 1200 1250 0 0 {name=l100 sig_type=std_logic lab=hq_p}
C {devices/lab_pin.sym} 1200 1310 0 0 {name=l101 sig_type=std_logic lab=vss}
T {20 um route} 1140 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1280 0 0 {name=cw_hq_n m=1 value=2.0f}
C {devices/lab_pin.sym} 1600 1250 0 0 {name=l102 sig_type=std_logic lab=hq_n}
C {devices/lab_pin.sym} 1600 1310 0 0 {name=l103 sig_type=std_logic lab=vss}
T {20 um route} 1540 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1280 0 0 {name=cw_inj_p m=1 value=2.0f}
C {devices/lab_pin.sym} 2000 1250 0 0 {name=l104 sig_type=std_logic lab=inj_p}
C {devices/lab_pin.sym} 2000 1310 0 0 {name=l105 sig_type=std_logic lab=vss}
T {20 um route} 1940 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1600 0 0 {name=cw_inj_n m=1 value=2.0f}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l106 sig_type=std_logic lab=inj_n}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l107 sig_type=std_logic lab=vss}
T {20 um route} -60 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1600 0 0 {name=cw_g_p m=1 value=1.0f}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l108 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l109 sig_type=std_logic lab=vss}
T {10 um route} 340 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1600 0 0 {name=cw_g_n m=1 value=1.0f}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l110 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l111 sig_type=std_logic lab=vss}
T {10 um route} 740 1650 0 0 0.2 0.2 {}
