v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LADDER: every threshold is a fraction of vdd} 60 -1300 0 0 0.3 0.3 {}
T {HIGH FLAG: set above 1.35 V, clear below 1.25 V} 760 -1300 0 0 0.3 0.3 {}
T {LOW FLAG: set below 0.45 V, clear above 0.55 V} 1640 -1300 0 0 0.3 0.3 {}
T {OUTPUTS} 2580 -1300 0 0 0.3 0.3 {}
N 60 -1200 200 -1200 {}
N 200 -1200 840 -1200 {}
N 840 -1200 1080 -1200 {}
N 1080 -1200 1340 -1200 {}
N 1340 -1200 1700 -1200 {}
N 1700 -1200 1980 -1200 {}
N 1980 -1200 2300 -1200 {}
N 60 0 200 0 {}
N 200 0 960 0 {}
N 960 0 1340 0 {}
N 1340 0 1700 0 {}
N 1700 0 1860 0 {}
N 1860 0 2100 0 {}
N 2100 0 2300 0 {}
C {devices/iopin.sym} 60 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 0 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -160 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} 60 -300 0 0 {name=p4 lab=vctrl}
C {devices/opin.sym} 2960 -880 0 0 {name=p5 lab=vctrl_high}
C {devices/opin.sym} 2960 -700 0 0 {name=p6 lab=vctrl_low}
N 60 -300 120 -300 {}
C {devices/capa.sym} 120 -270 0 0 {name=cw_vctrl m=1 value=4f}
C {devices/lab_pin.sym} 120 -240 0 0 {name=l1 sig_type=std_logic lab=vss}
T {40 um to both comparators} 140 -250 0 0 0.2 0.2 {}
N 200 -1200 200 -1090 {}
C {sky130_fd_pr/res_high_po.sym} 200 -1060 0 0 {name=R1 W=0.35 L=149.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -1060 0 0 {name=l2 sig_type=std_logic lab=vss}
T {L=149.5u: 11 of 44 units} 230 -1022 0 0 0.2 0.2 {}
N 200 -1030 200 -990 {}
N 200 -990 200 -950 {}
N 200 -990 440 -990 {}
N 440 -990 440 -950 {}
N 440 -990 540 -990 {}
C {devices/lab_pin.sym} 540 -990 0 1 {name=l3 sig_type=std_logic lab=ref_high}
C {sky130_fd_pr/res_high_po.sym} 200 -920 0 0 {name=R2 W=0.35 L=108.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -920 0 0 {name=l4 sig_type=std_logic lab=vss}
T {8 units, shorted while set} 230 -882 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -920 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -920 0 0 {name=l5 sig_type=std_logic lab=h_stage}
C {devices/lab_pin.sym} 440 -920 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {W=4u: 2 mV of the 100 mV} 460 -878 0 0 0.2 0.2 {}
N 440 -890 440 -850 {}
N 440 -850 200 -850 {}
N 200 -890 200 -850 {}
N 200 -850 200 -810 {}
C {sky130_fd_pr/res_high_po.sym} 200 -780 0 0 {name=R3 W=0.35 L=81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -780 0 0 {name=l7 sig_type=std_logic lab=vss}
T {6 units: 600 kohm in all, 3 uA} 230 -742 0 0 0.2 0.2 {}
N 200 -750 200 -710 {}
N 200 -710 200 -670 {}
N 200 -710 440 -710 {}
N 440 -710 440 -670 {}
C {sky130_fd_pr/res_high_po.sym} 200 -640 0 0 {name=R4 W=0.35 L=108.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l8 sig_type=std_logic lab=vss}
T {8 units, shorted while set} 230 -602 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -640 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -640 0 0 {name=l9 sig_type=std_logic lab=l_stage}
C {devices/lab_pin.sym} 440 -640 0 1 {name=l10 sig_type=std_logic lab=vss}
T {W=2u: 1 mV of the 100 mV} 460 -598 0 0 0.2 0.2 {}
N 440 -610 440 -570 {}
N 200 -610 200 -570 {}
N 200 -570 200 -530 {}
N 200 -570 440 -570 {}
N 440 -570 540 -570 {}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l11 sig_type=std_logic lab=ref_low}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=R5 W=0.35 L=149.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
T {11 units} 230 -462 0 0 0.2 0.2 {}
N 200 -470 200 0 {}
N 840 -1200 840 -1110 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -1080 0 1 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -1080 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 1080 -1200 1080 -1110 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -1080 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -1080 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 880 -1080 960 -1080 {}
N 960 -1080 1040 -1080 {}
N 960 -1080 960 -1000 {}
N 960 -1000 840 -1000 {}
T {W=2u L=1u: 0.5 uA,} 860 -960 0 0 0.2 0.2 {}
T {0.3 V over the pair} 860 -940 0 0 0.2 0.2 {}
N 840 -1050 840 -1000 {}
N 840 -1000 840 -870 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -840 0 0 {name=M5 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -840 0 0 {name=l15 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 840 -840 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -840 0 1 {name=M6 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -840 0 1 {name=l17 sig_type=std_logic lab=ref_high}
C {devices/lab_pin.sym} 1080 -840 0 0 {name=l18 sig_type=std_logic lab=vss}
T {W=0.42u L=2u:} 860 -790 0 0 0.2 0.2 {}
T {15 uV kick on vctrl} 860 -770 0 0 0.2 0.2 {}
N 1080 -1050 1080 -960 {}
N 1080 -960 1080 -870 {}
N 840 -810 840 -720 {}
N 840 -720 960 -720 {}
N 960 -720 1080 -720 {}
N 1080 -720 1080 -810 {}
N 960 -720 960 -670 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -640 0 0 {name=M7 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -640 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 960 -640 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W=0.42u L=2u: 1 uA tail} 980 -580 0 0 0.2 0.2 {}
N 960 -610 960 0 {}
N 1080 -960 1260 -960 {}
N 1260 -960 1260 -1080 {}
N 1260 -1080 1300 -1080 {}
N 1340 -1200 1340 -1110 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -1080 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -1080 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {W=4u: twice M4 for twice} 1360 -1030 0 0 0.2 0.2 {}
T {its current, no offset} 1360 -1010 0 0 0.2 0.2 {}
N 1340 -1050 1340 -880 {}
N 1340 -880 1340 -670 {}
N 1340 -880 1440 -880 {}
C {devices/lab_pin.sym} 1440 -880 0 1 {name=l22 sig_type=std_logic lab=h_stage}
C {devices/capa.sym} 1440 -850 0 0 {name=cw_h_stage m=1 value=3f}
C {devices/lab_pin.sym} 1440 -820 0 0 {name=l23 sig_type=std_logic lab=vss}
T {30 um back to M1} 1460 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -640 0 0 {name=M9 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -640 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1340 -640 0 1 {name=l25 sig_type=std_logic lab=vss}
T {1 uA load, equal to the tail} 1360 -580 0 0 0.2 0.2 {}
N 1340 -610 1340 0 {}
N 1700 -1200 1700 -1110 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1080 0 1 {name=M10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1080 0 0 {name=l26 sig_type=std_logic lab=vdd}
N 1740 -1080 1800 -1080 {}
N 1800 -1080 1940 -1080 {}
N 1800 -1080 1800 -1000 {}
N 1800 -1000 1700 -1000 {}
N 1800 -1080 1800 -1140 {}
C {devices/lab_pin.sym} 1800 -1140 0 1 {name=l27 sig_type=std_logic lab=flag_vbp}
T {local p bias, 1 uA} 1720 -960 0 0 0.2 0.2 {}
N 1700 -1050 1700 -1000 {}
N 1700 -1000 1700 -670 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -640 0 0 {name=M11 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -640 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1700 -640 0 1 {name=l29 sig_type=std_logic lab=vss}
T {W=0.42u L=2u: 1 uA} 1720 -580 0 0 0.2 0.2 {}
N 1700 -610 1700 0 {}
N 1980 -1200 1980 -1110 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -1080 0 0 {name=M12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -1080 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {1 uA tail} 2000 -1030 0 0 0.2 0.2 {}
N 1980 -1050 1980 -960 {}
N 1860 -960 1980 -960 {}
N 1980 -960 2100 -960 {}
N 1860 -960 1860 -870 {}
N 2100 -960 2100 -870 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -840 0 1 {name=M13 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1860 -870 1860 -840 {}
C {devices/lab_pin.sym} 1900 -840 0 1 {name=l31 sig_type=std_logic lab=vctrl}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -840 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2100 -870 2100 -840 {}
C {devices/lab_pin.sym} 2060 -840 0 0 {name=l32 sig_type=std_logic lab=ref_low}
T {W=2u L=0.5u, well on the source:} 1880 -790 0 0 0.2 0.2 {}
T {tail 0.3 V below vdd at 0.43 V in} 1880 -770 0 0 0.2 0.2 {}
N 1860 -810 1860 -440 {}
N 1860 -440 1860 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -370 0 1 {name=M15 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -370 0 0 {name=l33 sig_type=std_logic lab=vss}
T {W=1u L=2u: mirror, low offset} 1880 -300 0 0 0.2 0.2 {}
N 1860 -340 1860 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -370 0 0 {name=M16 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -370 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2100 -340 2100 0 {}
N 1900 -370 1980 -370 {}
N 1980 -370 2060 -370 {}
N 1980 -370 1980 -440 {}
N 1980 -440 1860 -440 {}
N 2100 -810 2100 -480 {}
N 2100 -480 2100 -400 {}
N 2100 -480 2220 -480 {}
N 2220 -480 2220 -370 {}
N 2220 -370 2260 -370 {}
N 2300 -1200 2300 -1110 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -1080 0 0 {name=M17 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -1080 0 0 {name=l35 sig_type=std_logic lab=flag_vbp}
C {devices/lab_pin.sym} 2300 -1080 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 uA load, equal to the tail} 2320 -1030 0 0 0.2 0.2 {}
N 2300 -1050 2300 -700 {}
N 2300 -700 2300 -400 {}
N 2300 -700 2400 -700 {}
C {devices/lab_pin.sym} 2400 -700 0 1 {name=l37 sig_type=std_logic lab=l_stage}
C {devices/capa.sym} 2400 -670 0 0 {name=cw_l_stage m=1 value=3f}
C {devices/lab_pin.sym} 2400 -640 0 0 {name=l38 sig_type=std_logic lab=vss}
T {30 um back to M2} 2420 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -370 0 0 {name=M18 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l39 sig_type=std_logic lab=vss}
T {W=2u: twice M16, no offset} 2320 -300 0 0 0.2 0.2 {}
N 2300 -340 2300 0 {}
C {devices/lab_pin.sym} 2600 -880 0 0 {name=l40 sig_type=std_logic lab=h_stage}
N 2600 -880 2640 -880 {}
C {sky130_stdcells/inv_1.sym} 2680 -880 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2720 -880 2960 -880 {}
T {h_stage is low while set} 2600 -840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -700 0 0 {name=l41 sig_type=std_logic lab=l_stage}
N 2600 -700 2640 -700 {}
C {sky130_stdcells/inv_1.sym} 2680 -700 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2720 -700 2760 -700 {}
C {sky130_stdcells/inv_1.sym} 2800 -700 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
N 2840 -700 2960 -700 {}
T {l_stage is high while set} 2600 -660 0 0 0.2 0.2 {}
