v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAMPLE-AND-HOLDS: I FROM STAGE 0, Q FROM STAGE 2} 0 -300 0 0 0.35 0.35 {}
N 0 90 60 90 {}
N 60 90 260 90 {}
N 0 110 40 110 {}
N 40 110 260 110 {}
N 60 90 60 190 {}
N 60 190 100 190 {}
N 40 110 40 250 {}
N 40 250 100 250 {}
N 0 390 60 390 {}
N 60 390 260 390 {}
N 0 410 260 410 {}
N 60 390 60 490 {}
N 60 490 100 490 {}
N 540 10 700 10 {}
N 540 30 700 30 {}
N 540 310 700 310 {}
N 540 330 700 330 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=ck_s}
C {devices/ipin.sym} 0 -110 0 0 {name=p4 lab=pulse}
C {devices/ipin.sym} 0 -80 0 0 {name=p5 lab=beta[2:0]}
C {devices/ipin.sym} 0 -50 0 0 {name=p6 lab=range[1:0]}
C {devices/ipin.sym} 0 -20 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} 0 10 0 0 {name=p8 lab=vbn_ring}
C {devices/ipin.sym} 0 90 0 0 {name=p9 lab=i_p}
C {devices/ipin.sym} 0 110 0 0 {name=p10 lab=i_n}
C {devices/ipin.sym} 0 390 0 0 {name=p11 lab=q_p}
C {devices/ipin.sym} 0 410 0 0 {name=p12 lab=q_n}
C {devices/opin.sym} 700 10 0 0 {name=p13 lab=hi_p}
C {devices/opin.sym} 700 30 0 0 {name=p14 lab=hi_n}
C {devices/opin.sym} 700 310 0 0 {name=p15 lab=hq_p}
C {devices/opin.sym} 700 330 0 0 {name=p16 lab=hq_n}
C {sample_hold.sym} 400 0 0 0 {name=x_i}
C {devices/lab_pin.sym} 260 10 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 260 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 260 50 0 0 {name=l3 lab=ck_s}
C {devices/lab_pin.sym} 260 70 0 0 {name=l4 lab=vbn}
C {sample_hold.sym} 400 300 0 0 {name=x_q}
C {devices/lab_pin.sym} 260 310 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 260 330 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 260 350 0 0 {name=l7 lab=ck_s}
C {devices/lab_pin.sym} 260 370 0 0 {name=l8 lab=vbn}
C {window_load.sym} 180 140 0 0 {name=x_load_i_p}
C {devices/lab_pin.sym} 100 150 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 100 170 0 0 {name=l10 lab=vss}
C {window_load.sym} 180 200 0 0 {name=x_load_i_n}
C {devices/lab_pin.sym} 100 210 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 100 230 0 0 {name=l12 lab=vss}
C {window_load.sym} 180 440 0 0 {name=x_load_q_p}
C {devices/lab_pin.sym} 100 450 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 100 470 0 0 {name=l14 lab=vss}
T {the window gate reads q_n and inj_p, so the other ring outputs carry the same input as a dummy} 0 540 0 0 0.2 0.2 {}
T {HELD Q CHOOSES THE POLARITY} 960 100 0 0 0.35 0.35 {}
T {the held Q is low at the rising crossing of I and high at the falling one} 960 130 0 0 0.2 0.2 {}
N 1020 360 1020 390 {}
N 1220 360 1220 390 {}
N 1020 390 1120 390 {}
N 1120 390 1220 390 {}
N 1120 450 1120 480 {}
N 1020 260 1020 280 {}
N 1020 280 1020 300 {}
N 1220 260 1220 280 {}
N 1220 280 1220 300 {}
N 980 230 980 280 {}
N 980 280 1020 280 {}
N 980 180 980 230 {}
N 980 180 1180 180 {}
N 1180 180 1180 230 {}
N 1020 200 1020 170 {}
N 1220 200 1220 170 {}
N 1220 280 1360 280 {}
N 1440 280 1500 280 {}
N 1580 280 1640 280 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 330 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 330 0 0 {name=l15 lab=hq_p}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 330 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l17 lab=hq_n}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 1120 420 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l21 lab=vss}
T {W=2 L=1: 10 uA, the comparator only follows the saturated held Q} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 230 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 230 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l25 lab=vdd}
C {sky130_stdcells/inv_1.sym} 1400 280 0 0 {name=x_q1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1540 280 0 0 {name=x_q2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l26 lab=q_low}
C {devices/lab_pin.sym} 1640 280 0 1 {name=l27 lab=q_high}
T {STRAIGHT WHEN Q IS LOW, CROSSED WHEN HIGH} 960 480 0 0 0.35 0.35 {}
N 1020 530 1120 530 {}
N 1020 590 1120 590 {}
N 1320 530 1420 530 {}
N 1320 590 1420 590 {}
N 1020 670 1120 670 {}
N 1020 730 1120 730 {}
N 1320 670 1420 670 {}
N 1320 730 1420 730 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=M6p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 560 0 0 {name=l28 lab=q_low}
C {devices/lab_pin.sym} 1020 560 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 560 0 0 {name=M7p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l30 lab=q_high}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l32 lab=hi_p}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l33 lab=g_p}
C {sky130_fd_pr/nfet_01v8.sym} 1300 560 0 0 {name=M6n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l34 lab=q_low}
C {devices/lab_pin.sym} 1320 560 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 560 0 0 {name=M7n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l36 lab=q_high}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l38 lab=hi_n}
C {devices/lab_pin.sym} 1320 590 0 0 {name=l39 lab=g_n}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M8n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 700 0 0 {name=l40 lab=q_high}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=M9n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l42 lab=q_low}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l44 lab=hi_p}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l45 lab=g_n}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=M8p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l46 lab=q_high}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=M9p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l48 lab=q_low}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l50 lab=hi_n}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l51 lab=g_p}
T {minimum transmission gates: static between windows, gate load only} 960 770 0 0 0.2 0.2 {}
T {INJECTOR INTO STAGE 3} 1760 380 0 0 0.35 0.35 {}
N 2040 510 2120 510 {}
N 2040 530 2120 530 {}
C {injector.sym} 1900 500 0 0 {name=x_inj}
C {devices/lab_pin.sym} 1760 510 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1760 530 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1760 550 0 0 {name=l54 lab=pulse}
C {devices/lab_pin.sym} 1760 570 0 0 {name=l55 lab=beta[2:0]}
C {devices/lab_pin.sym} 1760 590 0 0 {name=l56 lab=range[1:0]}
C {devices/lab_pin.sym} 1760 610 0 0 {name=l57 lab=vbn_ring}
C {devices/lab_pin.sym} 1760 630 0 0 {name=l58 lab=g_p}
C {devices/lab_pin.sym} 1760 650 0 0 {name=l59 lab=g_n}
C {devices/lab_pin.sym} 1760 670 0 0 {name=l60 lab=q_n}
C {devices/lab_pin.sym} 1760 690 0 0 {name=l61 lab=inj_p}
C {devices/iopin.sym} 2120 510 0 0 {name=p17 lab=inj_p}
C {devices/iopin.sym} 2120 530 0 0 {name=p18 lab=inj_n}
T {the window opens as n2 (q_n) rises and closes as p3 (inj_p) rises} 1760 740 0 0 0.2 0.2 {}
C {window_load.sym} 2240 650 0 0 {name=x_load_inj_n}
C {devices/lab_pin.sym} 2160 660 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2160 680 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2160 700 0 0 {name=l64 lab=inj_n}
T {WIRE LOADS} 0 880 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 960 0 0 {name=cw_ck_s m=1 value=3.0f}
C {devices/lab_pin.sym} 0 930 0 0 {name=l65 lab=ck_s}
C {devices/lab_pin.sym} 0 990 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 120 960 0 0 {name=cw_pulse m=1 value=2.0f}
C {devices/lab_pin.sym} 120 930 0 0 {name=l67 lab=pulse}
C {devices/lab_pin.sym} 120 990 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 240 960 0 0 {name=cw_vbn m=1 value=2.0f}
C {devices/lab_pin.sym} 240 930 0 0 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 240 990 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 360 960 0 0 {name=cw_vbn_ring m=1 value=2.0f}
C {devices/lab_pin.sym} 360 930 0 0 {name=l71 lab=vbn_ring}
C {devices/lab_pin.sym} 360 990 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 480 960 0 0 {name=cw_i_p m=1 value=2.0f}
C {devices/lab_pin.sym} 480 930 0 0 {name=l73 lab=i_p}
C {devices/lab_pin.sym} 480 990 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 600 960 0 0 {name=cw_i_n m=1 value=2.0f}
C {devices/lab_pin.sym} 600 930 0 0 {name=l75 lab=i_n}
C {devices/lab_pin.sym} 600 990 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 720 960 0 0 {name=cw_q_p m=1 value=2.0f}
C {devices/lab_pin.sym} 720 930 0 0 {name=l77 lab=q_p}
C {devices/lab_pin.sym} 720 990 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 840 960 0 0 {name=cw_q_n m=1 value=2.0f}
C {devices/lab_pin.sym} 840 930 0 0 {name=l79 lab=q_n}
C {devices/lab_pin.sym} 840 990 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 960 960 0 0 {name=cw_hi_p m=1 value=3.0f}
C {devices/lab_pin.sym} 960 930 0 0 {name=l81 lab=hi_p}
C {devices/lab_pin.sym} 960 990 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 1080 960 0 0 {name=cw_hi_n m=1 value=3.0f}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l83 lab=hi_n}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 1200 960 0 0 {name=cw_hq_p m=1 value=2.0f}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l85 lab=hq_p}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 1320 960 0 0 {name=cw_hq_n m=1 value=2.0f}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l87 lab=hq_n}
C {devices/lab_pin.sym} 1320 990 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 1440 960 0 0 {name=cw_inj_p m=1 value=2.0f}
C {devices/lab_pin.sym} 1440 930 0 0 {name=l89 lab=inj_p}
C {devices/lab_pin.sym} 1440 990 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 1560 960 0 0 {name=cw_inj_n m=1 value=2.0f}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l91 lab=inj_n}
C {devices/lab_pin.sym} 1560 990 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 1680 960 0 0 {name=cw_g_p m=1 value=1.0f}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l93 lab=g_p}
C {devices/lab_pin.sym} 1680 990 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 1800 960 0 0 {name=cw_g_n m=1 value=1.0f}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l95 lab=g_n}
C {devices/lab_pin.sym} 1800 990 0 0 {name=l96 lab=vss}
T {10 to 30 um routes between the S/H, the injector and the ring} 0 1020 0 0 0.2 0.2 {}
