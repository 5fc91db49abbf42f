v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier core (MNA, MNB, RC) with degenerated pfet mirrors, then the 200 uA vbn_ring branch and the vbn, vbp and vbn_pulse lines} -520 -1080 0 0 0.3 0.3 {}
T {MNA runs in strong inversion, so the core's resistor sees 0.4 V and the core adds little flicker to the starve line} -520 -1040 0 0 0.2 0.2 {}
C {devices/iopin.sym} -520 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -520 -640 0 0 {name=p3 lab=en}
N -520 -900 -380 -900 {lab=vdd}
N -380 -900 20 -900 {lab=vdd}
N 20 -900 260 -900 {lab=vdd}
N 260 -900 500 -900 {lab=vdd}
N 500 -900 740 -900 {lab=vdd}
N 740 -900 980 -900 {lab=vdd}
N 980 -900 1220 -900 {lab=vdd}
N 1220 -900 1460 -900 {lab=vdd}
N -520 0 -380 0 {lab=vss}
N -380 0 20 0 {lab=vss}
N 20 0 120 0 {lab=vss}
N 120 0 260 0 {lab=vss}
N 260 0 500 0 {lab=vss}
N 500 0 600 0 {lab=vss}
N 600 0 740 0 {lab=vss}
N 740 0 840 0 {lab=vss}
N 840 0 980 0 {lab=vss}
N 980 0 1080 0 {lab=vss}
N 1080 0 1220 0 {lab=vss}
N 1220 0 1460 0 {lab=vss}
N 1460 0 1600 0 {lab=vss}
N 1600 0 1720 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -720 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -720 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -560 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -560 0 1 {name=l2 sig_type=std_logic lab=vss}
N -380 -900 -380 -750 {lab=vdd}
N -380 -690 -380 -640 {lab=en_b}
N -380 -640 -380 -590 {lab=en_b}
N -380 -530 -380 0 {lab=vss}
N -520 -640 -420 -640 {lab=en}
N -420 -720 -420 -640 {lab=en}
N -420 -640 -420 -560 {lab=en}
N -380 -640 -320 -640 {lab=en_b}
C {devices/lab_pin.sym} -320 -640 0 1 {name=l3 sig_type=std_logic lab=en_b}
T {MEP, MEN: en_b, static} -500 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -820 0 0 {name=RPB W=1 L=32 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 0 -820 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -720 0 0 {name=MPB L=0.35 W=22 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MNA L=10 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 -820 0 0 {name=RPA W=1 L=32 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 240 -820 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -720 0 0 {name=MPA L=0.35 W=22 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -720 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 -560 0 0 {name=MNB L=1 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -560 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 -460 0 0 {name=RC W=1 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -460 0 0 {name=l10 sig_type=std_logic lab=vss}
N 20 -900 20 -850 {lab=vdd}
N 20 -790 20 -750 {lab=#net1}
N 260 -900 260 -850 {lab=vdd}
N 260 -790 260 -750 {lab=#net2}
N -20 -720 -20 -660 {lab=pcore}
N -20 -660 220 -660 {lab=pcore}
N 220 -720 220 -660 {lab=pcore}
N 220 -660 260 -660 {lab=pcore}
N 260 -690 260 -660 {lab=pcore}
N 260 -660 260 -590 {lab=pcore}
N 260 -660 460 -660 {lab=pcore}
N 20 -690 20 -620 {lab=ncore}
N 20 -620 20 -590 {lab=ncore}
N -20 -620 20 -620 {lab=ncore}
N -20 -620 -20 -560 {lab=ncore}
N 20 -620 220 -620 {lab=ncore}
N 220 -620 220 -560 {lab=ncore}
N 20 -530 20 0 {lab=vss}
N 260 -530 260 -490 {lab=core_r}
N 260 -430 260 0 {lab=vss}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l11 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l12 sig_type=std_logic lab=ncore}
T {MNA W=16u L=10: strong inversion at 55 uA, and the area for flicker} -300 -480 0 0 0.2 0.2 {}
T {MNB W=64u L=1: 40 times the W/L of MNA} -300 -455 0 0 0.2 0.2 {}
T {RC 18 squares: 55 uA at typical, 0.4 V across it. The core's current and small gates let vbn_ring settle in 120 ns} -300 -430 0 0 0.2 0.2 {}
T {MPA, MPB: 4 units each of W=22u L=0.35 over 32 squares, the pfet mirror unit, degenerated for flicker} -300 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -820 0 0 {name=RPR W=1 L=32 model=res_high_po spiceprefix=X mult=15}
C {devices/lab_pin.sym} 480 -820 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -720 0 0 {name=MPR L=0.35 W=22 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -720 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -560 0 0 {name=MND L=1 W=2.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -560 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -460 0 0 {name=RD W=1 L=24 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/opin.sym} 400 -620 0 1 {name=p4 lab=vbn_ring}
N 500 -900 500 -850 {lab=vdd}
N 500 -790 500 -750 {lab=#net3}
N 460 -720 460 -660 {lab=pcore}
N 460 -660 700 -660 {lab=pcore}
N 500 -690 500 -620 {lab=vbn_ring}
N 500 -620 500 -590 {lab=vbn_ring}
N 460 -620 500 -620 {lab=vbn_ring}
N 460 -620 460 -560 {lab=vbn_ring}
N 400 -620 460 -620 {lab=vbn_ring}
N 500 -530 500 -490 {lab=#net4}
N 500 -430 500 0 {lab=vss}
T {MPR: 15 units, 200 uA into the vbn_ring diode} 520 -1000 0 0 0.2 0.2 {}
T {MND, RD: 8 starve units, the same unit as the ring's starve devices} 520 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 -820 0 0 {name=RPN W=1 L=32 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 720 -820 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -720 0 0 {name=MPN L=0.35 W=22 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -720 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 -560 0 0 {name=MN3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -560 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/opin.sym} 640 -620 0 1 {name=p5 lab=vbn}
N 740 -900 740 -850 {lab=vdd}
N 740 -790 740 -750 {lab=#net5}
N 700 -720 700 -660 {lab=pcore}
N 700 -660 940 -660 {lab=pcore}
N 740 -690 740 -620 {lab=vbn}
N 740 -620 740 -590 {lab=vbn}
N 700 -620 740 -620 {lab=vbn}
N 700 -620 700 -560 {lab=vbn}
N 640 -620 700 -620 {lab=vbn}
N 740 -530 740 0 {lab=vss}
T {MPN: 3 units, 40 uA. MN3 W=8u L=1: the vbn density of W=2u L=1 at 10 uA} 760 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 -820 0 0 {name=RPU W=1 L=85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -820 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -720 0 0 {name=MPU L=0.35 W=8.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -720 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -560 0 0 {name=MN4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -560 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/opin.sym} 880 -620 0 1 {name=p6 lab=vbn_pulse}
N 980 -900 980 -850 {lab=vdd}
N 980 -790 980 -750 {lab=#net6}
N 940 -720 940 -660 {lab=pcore}
N 980 -690 980 -620 {lab=vbn_pulse}
N 980 -620 980 -590 {lab=vbn_pulse}
N 940 -620 980 -620 {lab=vbn_pulse}
N 940 -620 940 -560 {lab=vbn_pulse}
N 880 -620 940 -620 {lab=vbn_pulse}
N 980 -530 980 0 {lab=vss}
T {MPU W=8.25u over 85 squares: 3/8 of a unit, 5 uA. MN4 W=1u L=1} 1000 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -720 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -720 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=MN5 L=1 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/opin.sym} 1120 -660 0 1 {name=p7 lab=vbp}
N 1220 -900 1220 -750 {lab=vdd}
N 1180 -720 1180 -660 {lab=vbp}
N 1180 -660 1220 -660 {lab=vbp}
N 1220 -690 1220 -660 {lab=vbp}
N 1220 -660 1220 -590 {lab=vbp}
N 1120 -660 1180 -660 {lab=vbp}
N 1220 -530 1220 0 {lab=vss}
T {MP5 W=4u L=1, MN5 W=2.2u L=1: 10 uA from vbn} 1240 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -720 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -720 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 -720 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -560 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l28 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 1460 -560 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -560 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -560 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1600 -560 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -560 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -590 0 1 {name=l32 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 1720 -560 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1460 -900 1460 -750 {lab=vdd}
N 1460 -690 1460 -620 {lab=start}
N 1460 -620 1460 -590 {lab=start}
N 1460 -620 1600 -620 {lab=start}
N 1600 -620 1600 -590 {lab=start}
N 1600 -620 1680 -620 {lab=start}
N 1680 -620 1680 -560 {lab=start}
N 1460 -530 1460 0 {lab=vss}
N 1600 -530 1600 0 {lab=vss}
N 1720 -530 1720 0 {lab=vss}
T {Start-up: while vbn_ring is low, MS2 (W=0.42u L=8, a few uA) raises start and MS3 pulls pcore down} 1420 -1000 0 0 0.2 0.2 {}
T {MS4 keeps start low while en is low} 1420 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MD6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l34 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l35 sig_type=std_logic lab=ncore}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
N 120 -170 120 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l40 sig_type=std_logic lab=pcore}
C {sky130_fd_pr/nfet_01v8.sym} 580 -200 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l41 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l42 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l43 sig_type=std_logic lab=vss}
N 600 -170 600 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -200 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l44 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l46 sig_type=std_logic lab=vss}
N 840 -170 840 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -200 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l47 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l48 sig_type=std_logic lab=vbn_pulse}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1080 -170 1080 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l53 sig_type=std_logic lab=vbp}
T {Off state: MD1 to MD6 park pcore and vbp at vdd, ncore and the n lines at vss, while en is low} 80 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1840 -200 0 0 {name=cw_pcore m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1840 -230 0 1 {name=l54 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 1840 -170 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 -200 0 0 {name=cw_ncore m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1960 -230 0 1 {name=l56 sig_type=std_logic lab=ncore}
C {devices/lab_pin.sym} 1960 -170 0 1 {name=l57 sig_type=std_logic lab=vss}
T {cw_pcore: 50 um to five mirror gates, cw_ncore: 20 um} 1800 -120 0 0 0.2 0.2 {}
