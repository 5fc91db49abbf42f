v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMPARATORS} 220 -1140 0 0 0.3 0.3 {}
T {QUADRANT LATCHES: new while ck_s is low, old while ck_s is high} 600 -1140 0 0 0.3 0.3 {}
T {SINGLE-QUADRANT STEP} 1520 -1140 0 0 0.3 0.3 {}
T {FD ENABLES} 2400 -1140 0 0 0.3 0.3 {}
T {PUMP, LOOP CAPACITOR, RESET, FLAGS} 3000 -1140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 120 -1100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 500 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 120 -1060 0 0 {name=p20 lab=vbn}
C {devices/ipin.sym} 120 -1000 0 0 {name=p3 lab=ck_s}
N 120 -1000 660 -1000 {}
C {sky130_stdcells/inv_1.sym} 700 -1000 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 740 -1000 800 -1000 {}
C {devices/lab_pin.sym} 800 -1000 0 1 {name=l1 sig_type=std_logic lab=ck_s_b}
T {latch phases} 660 -1040 0 0 0.2 0.2 {}
C {devices/ipin.sym} 120 -920 0 0 {name=p10 lab=hi_p}
C {devices/ipin.sym} 120 -900 0 0 {name=p11 lab=hi_n}
N 120 -920 200 -920 {}
N 120 -900 200 -900 {}
C {schmitt.sym} 300 -900 0 0 {name=x1}
C {devices/lab_pin.sym} 200 -880 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 -920 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
T {I sign, hysteresis} 240 -840 0 0 0.2 0.2 {}
N 400 -880 600 -880 {}
C {clocked_latch.sym} 700 -860 0 0 {name=x6}
C {devices/lab_pin.sym} 600 -860 0 0 {name=l5 sig_type=std_logic lab=ck_s_b}
C {devices/lab_pin.sym} 600 -840 0 0 {name=l6 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 800 -890 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -870 0 1 {name=l8 sig_type=std_logic lab=vss}
N 800 -850 900 -850 {}
N 900 -850 900 -880 {}
N 900 -880 950 -880 {}
N 800 -830 860 -830 {}
N 860 -830 860 -760 {}
N 860 -760 1250 -760 {}
C {devices/opin.sym} 860 -760 0 0 {name=p17 lab=i_sign}
C {clocked_latch.sym} 1050 -860 0 0 {name=x8}
C {devices/lab_pin.sym} 950 -860 0 0 {name=l9 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 950 -840 0 0 {name=l10 sig_type=std_logic lab=ck_s_b}
C {devices/lab_pin.sym} 1150 -890 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 -870 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fed from the hold node, race-free} 960 -800 0 0 0.2 0.2 {}
N 1150 -830 1250 -830 {}
C {devices/lab_pin.sym} 1250 -830 0 0 {name=l13 sig_type=std_logic lab=i_old_b}
C {sky130_stdcells/inv_1.sym} 1290 -830 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1330 -830 1380 -830 {}
C {devices/lab_pin.sym} 1380 -830 0 1 {name=l14 sig_type=std_logic lab=i_old}
C {sky130_stdcells/inv_1.sym} 1290 -760 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1330 -760 1380 -760 {}
C {devices/lab_pin.sym} 1380 -760 0 1 {name=l15 sig_type=std_logic lab=i_b}
T {static data and select of the XORs} 1220 -720 0 0 0.2 0.2 {}
C {devices/ipin.sym} 120 -620 0 0 {name=p12 lab=hq_p}
C {devices/ipin.sym} 120 -600 0 0 {name=p13 lab=hq_n}
N 120 -620 200 -620 {}
N 120 -600 200 -600 {}
C {schmitt.sym} 300 -600 0 0 {name=x2}
C {devices/lab_pin.sym} 200 -580 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 400 -620 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -600 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Q sign, hysteresis} 240 -540 0 0 0.2 0.2 {}
N 400 -580 600 -580 {}
C {clocked_latch.sym} 700 -560 0 0 {name=x7}
C {devices/lab_pin.sym} 600 -560 0 0 {name=l19 sig_type=std_logic lab=ck_s_b}
C {devices/lab_pin.sym} 600 -540 0 0 {name=l20 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 800 -590 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l22 sig_type=std_logic lab=vss}
N 800 -550 900 -550 {}
N 900 -550 900 -580 {}
N 900 -580 950 -580 {}
N 800 -530 860 -530 {}
N 860 -530 860 -460 {}
N 860 -460 1250 -460 {}
C {devices/opin.sym} 860 -460 0 0 {name=p18 lab=q_sign}
C {clocked_latch.sym} 1050 -560 0 0 {name=x9}
C {devices/lab_pin.sym} 950 -560 0 0 {name=l23 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 950 -540 0 0 {name=l24 sig_type=std_logic lab=ck_s_b}
C {devices/lab_pin.sym} 1150 -590 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1150 -570 0 1 {name=l26 sig_type=std_logic lab=vss}
T {fed from the hold node, race-free} 960 -500 0 0 0.2 0.2 {}
N 1150 -530 1250 -530 {}
C {devices/lab_pin.sym} 1250 -530 0 0 {name=l27 sig_type=std_logic lab=q_old_b}
C {sky130_stdcells/inv_1.sym} 1290 -530 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1330 -530 1380 -530 {}
C {devices/lab_pin.sym} 1380 -530 0 1 {name=l28 sig_type=std_logic lab=q_old}
C {sky130_stdcells/inv_1.sym} 1290 -460 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 1330 -460 1380 -460 {}
C {devices/lab_pin.sym} 1380 -460 0 1 {name=l29 sig_type=std_logic lab=q_b}
C {devices/ipin.sym} 120 -320 0 0 {name=p4 lab=strobe}
N 120 -320 200 -320 {}
C {pd_comparator.sym} 300 -300 0 0 {name=x3}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l30 sig_type=std_logic lab=hi_p}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l31 sig_type=std_logic lab=hi_n}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l33 sig_type=std_logic lab=vss}
N 400 -280 560 -280 {}
C {devices/opin.sym} 560 -280 0 0 {name=p19 lab=pd_sign}
T {PD sign, no hysteresis} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -880 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -880 0 0 {name=l34 sig_type=std_logic lab=q_sign}
C {devices/lab_pin.sym} 1580 -880 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -880 2 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -880 0 1 {name=l36 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 1800 -880 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 1580 -910 1690 -910 {}
N 1690 -910 1800 -910 {}
N 1690 -910 1690 -950 {}
N 1580 -850 1690 -850 {}
N 1690 -850 1800 -850 {}
N 1690 -850 1690 -810 {}
C {devices/lab_pin.sym} 1690 -810 0 0 {name=l38 sig_type=std_logic lab=i_old_b}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -880 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -880 0 0 {name=l39 sig_type=std_logic lab=q_b}
C {devices/lab_pin.sym} 2020 -880 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -880 2 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -880 0 1 {name=l41 sig_type=std_logic lab=q_sign}
C {devices/lab_pin.sym} 2240 -880 0 0 {name=l42 sig_type=std_logic lab=vdd}
N 2020 -910 2130 -910 {}
N 2130 -910 2240 -910 {}
N 2130 -910 2130 -950 {}
N 2020 -850 2130 -850 {}
N 2130 -850 2240 -850 {}
N 2130 -850 2130 -810 {}
C {devices/lab_pin.sym} 2130 -810 0 0 {name=l43 sig_type=std_logic lab=i_old}
N 1690 -950 2130 -950 {}
T {step_q = q_sign xor i_old, transmission gates of least width} 1540 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -600 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l44 sig_type=std_logic lab=i_sign}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -600 2 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -600 0 1 {name=l46 sig_type=std_logic lab=i_b}
C {devices/lab_pin.sym} 1800 -600 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 1580 -630 1690 -630 {}
N 1690 -630 1800 -630 {}
N 1690 -630 1690 -670 {}
N 1580 -570 1690 -570 {}
N 1690 -570 1800 -570 {}
N 1690 -570 1690 -530 {}
C {devices/lab_pin.sym} 1690 -530 0 0 {name=l48 sig_type=std_logic lab=q_old_b}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -600 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l49 sig_type=std_logic lab=i_b}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -600 2 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -600 0 1 {name=l51 sig_type=std_logic lab=i_sign}
C {devices/lab_pin.sym} 2240 -600 0 0 {name=l52 sig_type=std_logic lab=vdd}
N 2020 -630 2130 -630 {}
N 2130 -630 2240 -630 {}
N 2130 -630 2130 -670 {}
N 2020 -570 2130 -570 {}
N 2130 -570 2240 -570 {}
N 2130 -570 2130 -530 {}
C {devices/lab_pin.sym} 2130 -530 0 0 {name=l53 sig_type=std_logic lab=q_old}
N 1690 -670 2130 -670 {}
T {step_i = i_sign xor q_old} 1540 -720 0 0 0.2 0.2 {}
N 2130 -950 2380 -950 {}
N 2380 -950 2640 -950 {}
N 2380 -950 2380 -710 {}
N 2380 -710 2480 -710 {}
C {sky130_stdcells/inv_1.sym} 2520 -710 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2560 -710 2640 -710 {}
N 2130 -670 2430 -670 {}
N 2430 -670 2640 -670 {}
N 2430 -670 2430 -910 {}
N 2430 -910 2480 -910 {}
C {sky130_stdcells/inv_1.sym} 2520 -910 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2560 -910 2640 -910 {}
T {restore the XOR outputs} 2440 -1000 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 2700 -890 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2640 -870 0 0 {name=l54 sig_type=std_logic lab=mode_fd}
C {devices/lab_pin.sym} 2640 -830 0 0 {name=l55 sig_type=std_logic lab=fd_gate_up}
T {retard: pump up while ck_s is low} 2620 -800 0 0 0.2 0.2 {}
N 2760 -890 2800 -890 {}
C {sky130_stdcells/inv_1.sym} 2840 -890 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2880 -890 2940 -890 {}
N 2940 -890 2940 -270 {}
N 2940 -270 3000 -270 {}
C {sky130_stdcells/nand4_1.sym} 2700 -650 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2640 -630 0 0 {name=l56 sig_type=std_logic lab=mode_fd}
C {devices/lab_pin.sym} 2640 -590 0 0 {name=l57 sig_type=std_logic lab=fd_gate_dn}
T {advance: pump down while ck_s is low} 2620 -560 0 0 0.2 0.2 {}
N 2760 -650 2800 -650 {}
C {sky130_stdcells/inv_1.sym} 2840 -650 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2880 -650 2920 -650 {}
N 2920 -650 2920 -250 {}
N 2920 -250 3000 -250 {}
C {pump.sym} 3100 -300 0 0 {name=x4}
C {devices/lab_pin.sym} 3000 -350 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3000 -330 0 0 {name=l59 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 3000 -310 0 0 {name=l60 sig_type=std_logic lab=pd_up}
C {devices/lab_pin.sym} 3000 -290 0 0 {name=l61 sig_type=std_logic lab=pd_dn}
C {devices/lab_pin.sym} 3200 -320 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 -300 0 1 {name=l63 sig_type=std_logic lab=vss}
N 3200 -280 3300 -280 {}
N 3300 -280 3400 -280 {}
N 3400 -280 3500 -280 {}
N 3500 -280 3760 -280 {}
N 3760 -280 3900 -280 {}
N 3300 -280 3300 -380 {}
C {devices/iopin.sym} 3300 -380 0 0 {name=p16 lab=vctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -250 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -220 0 0 {name=l64 sig_type=std_logic lab=vss}
T {C1: 8 x 25u x 25u,} 3140 -180 0 0 0.2 0.2 {}
T {10 pF loop capacitor} 3140 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 -250 0 0 {name=cw_vctrl m=1 value=10f}
C {devices/lab_pin.sym} 3400 -220 0 0 {name=l65 sig_type=std_logic lab=vss}
T {cw_vctrl: 100 um across C1} 3140 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 -200 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3460 -200 0 0 {name=l66 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3500 -200 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3780 -200 2 0 {name=M10 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -200 0 1 {name=l68 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 3760 -200 0 0 {name=l69 sig_type=std_logic lab=vdd}
N 3500 -280 3500 -230 {}
N 3760 -280 3760 -230 {}
N 3500 -170 3500 -140 {}
N 3500 -140 3630 -140 {}
N 3630 -140 3760 -140 {}
N 3760 -140 3760 -170 {}
N 3630 -140 3630 -100 {}
C {devices/lab_pin.sym} 3630 -100 0 0 {name=l70 sig_type=std_logic lab=vrst}
T {M9: W=4u L=0.5u, 10 pF to vrst in 100 ns,} 3480 -60 0 0 0.2 0.2 {}
T {low leakage once released} 3480 -40 0 0 0.2 0.2 {}
T {M10: W=8u, the upper half of the range} 3480 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3400 60 0 0 {name=l71 sig_type=std_logic lab=rst}
N 3400 60 3440 60 {}
C {sky130_stdcells/inv_1.sym} 3480 60 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 3520 60 3560 60 {}
C {devices/lab_pin.sym} 3560 60 0 1 {name=l72 sig_type=std_logic lab=rst_b}
T {p gate of the reset switch} 3400 100 0 0 0.2 0.2 {}
C {vctrl_flags.sym} 4000 -290 0 0 {name=x21}
C {devices/lab_pin.sym} 3900 -300 0 0 {name=l73 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4100 -320 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4100 -300 0 1 {name=l75 sig_type=std_logic lab=vss}
N 4100 -280 4200 -280 {}
N 4100 -260 4160 -260 {}
N 4160 -260 4160 -220 {}
N 4160 -220 4200 -220 {}
C {devices/opin.sym} 4200 -280 0 0 {name=p21 lab=vctrl_high}
C {devices/opin.sym} 4200 -220 0 0 {name=p22 lab=vctrl_low}
T {gate load only on vctrl} 3920 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} 120 120 0 0 {name=p5 lab=mode_fd}
C {devices/ipin.sym} 120 160 0 0 {name=p6 lab=fd_gate_up}
C {devices/ipin.sym} 120 200 0 0 {name=p7 lab=fd_gate_dn}
C {devices/ipin.sym} 120 240 0 0 {name=p8 lab=pd_up}
C {devices/ipin.sym} 120 280 0 0 {name=p9 lab=pd_dn}
C {devices/ipin.sym} 120 320 0 0 {name=p14 lab=vrst}
C {devices/ipin.sym} 120 360 0 0 {name=p15 lab=rst}
T {WIRE LOADS} 600 80 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 600 160 0 0 {name=l76 sig_type=std_logic lab=hi_p}
C {devices/capa.sym} 600 190 0 0 {name=cw_hi_p m=1 value=5f}
C {devices/lab_pin.sym} 600 220 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 160 0 0 {name=l78 sig_type=std_logic lab=hi_n}
C {devices/capa.sym} 800 190 0 0 {name=cw_hi_n m=1 value=5f}
C {devices/lab_pin.sym} 800 220 0 0 {name=l79 sig_type=std_logic lab=vss}
T {50 um to three comparators} 600 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 160 0 0 {name=l80 sig_type=std_logic lab=hq_p}
C {devices/capa.sym} 1000 190 0 0 {name=cw_hq_p m=1 value=3f}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 160 0 0 {name=l82 sig_type=std_logic lab=hq_n}
C {devices/capa.sym} 1200 190 0 0 {name=cw_hq_n m=1 value=3f}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l83 sig_type=std_logic lab=vss}
T {30 um} 1000 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 160 0 0 {name=l84 sig_type=std_logic lab=ck_s}
C {devices/capa.sym} 1400 190 0 0 {name=cw_ck_s m=1 value=8f}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l85 sig_type=std_logic lab=vss}
T {80 um to latches and pump} 1400 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 160 0 0 {name=l86 sig_type=std_logic lab=vctrl_high}
C {devices/capa.sym} 1700 190 0 0 {name=cw_vctrl_high m=1 value=5f}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l88 sig_type=std_logic lab=vctrl_low}
C {devices/capa.sym} 1900 190 0 0 {name=cw_vctrl_low m=1 value=5f}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l89 sig_type=std_logic lab=vss}
T {50 um to the logic} 1700 250 0 0 0.2 0.2 {}
