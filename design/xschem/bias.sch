v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier core (MNA, MNB, RC), a pfet-Vgs loop that the core biases (MPT, RX, MPX), then the vbn_ring diode and the vbn, vbp and vbn_pulse lines} -520 -1080 0 0 0.3 0.3 {}
T {MPX carries the |Vgs| of MPT over RX, which falls with temperature, plus the core's share through MPT, which rises. MPO copies the sum into the vbn_ring diode, so the ring's starve current holds from -40 to 100 C} -520 -1040 0 0 0.2 0.2 {}
C {devices/iopin.sym} -520 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -520 -640 0 0 {name=p3 lab=en}
N -520 -900 -380 -900 {lab=vdd}
N -380 -900 20 -900 {lab=vdd}
N 20 -900 260 -900 {lab=vdd}
N 260 -900 500 -900 {lab=vdd}
N 500 -900 860 -900 {lab=vdd}
N 860 -900 980 -900 {lab=vdd}
N 980 -900 1220 -900 {lab=vdd}
N 1220 -900 1460 -900 {lab=vdd}
N 1460 -900 1700 -900 {lab=vdd}
N 1700 -900 1940 -900 {lab=vdd}
N 1940 -900 2180 -900 {lab=vdd}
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
N 1460 0 1700 0 {lab=vss}
N 1700 0 1800 0 {lab=vss}
N 1800 0 1940 0 {lab=vss}
N 1940 0 2180 0 {lab=vss}
N 2180 0 2320 0 {lab=vss}
N 2320 0 2440 0 {lab=vss}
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
T {RC 18 squares: 55 uA at typical, 0.4 V across it} -300 -430 0 0 0.2 0.2 {}
T {MPA, MPB: 4 units each of W=22u L=0.35 over 32 squares, the pfet mirror unit, degenerated for flicker} -300 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -820 0 0 {name=RPI W=1 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -820 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -720 0 0 {name=MPI L=0.35 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -720 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -560 0 0 {name=MNI L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -560 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -460 0 0 {name=RI W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l16 sig_type=std_logic lab=vss}
N 500 -900 500 -850 {lab=vdd}
N 500 -790 500 -750 {lab=#net3}
N 460 -720 460 -660 {lab=pcore}
N 500 -690 500 -620 {lab=nsink}
N 500 -620 500 -590 {lab=nsink}
N 460 -620 500 -620 {lab=nsink}
N 460 -620 460 -560 {lab=nsink}
N 500 -530 500 -490 {lab=#net4}
N 500 -430 500 0 {lab=vss}
N 500 -620 600 -620 {lab=nsink}
N 600 -620 700 -620 {lab=nsink}
N 700 -620 700 -560 {lab=nsink}
C {devices/lab_pin.sym} 600 -620 0 1 {name=l17 sig_type=std_logic lab=nsink}
T {MPI: one unit of the core, 14 uA into MNI} 460 -1000 0 0 0.2 0.2 {}
T {MNI, MNS W=8u L=8 over 36 squares: a quiet copy of the core's current that biases MPT} 460 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -720 0 0 {name=MPT L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -720 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -720 0 1 {name=l19 sig_type=std_logic lab=ctat}
C {sky130_fd_pr/nfet_01v8.sym} 720 -560 0 0 {name=MNS L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -560 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 -460 0 0 {name=RS W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l21 sig_type=std_logic lab=vss}
N 740 -750 740 -780 {lab=ctat}
C {devices/lab_pin.sym} 740 -780 0 1 {name=l22 sig_type=std_logic lab=ctat}
N 740 -690 740 -640 {lab=pflat}
N 740 -640 740 -590 {lab=pflat}
N 740 -530 740 -490 {lab=#net5}
N 740 -430 740 0 {lab=vss}
N 740 -640 860 -640 {lab=pflat}
N 860 -640 940 -640 {lab=pflat}
N 940 -720 940 -640 {lab=pflat}
C {devices/lab_pin.sym} 860 -640 0 1 {name=l23 sig_type=std_logic lab=pflat}
T {MPT W=20u L=4, gate at vss, in its own n-well at ctat: its |Vgs|, about 1.3 V and falling 0.6 mV/K, sits across RX} 700 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -840 0 0 {name=CY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 860 -900 860 -870 {lab=vdd}
N 860 -810 860 -640 {lab=pflat}
T {CY 22u x 22u, 1 pF from pflat to vdd: the dominant pole of the MPT loop} 700 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 -820 0 0 {name=RPX W=1 L=32 model=res_high_po spiceprefix=X mult=5}
C {devices/lab_pin.sym} 960 -820 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -720 0 0 {name=MPX L=0.35 W=22 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -720 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 980 -460 0 0 {name=RX W=1 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -460 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -360 0 0 {name=MRX L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 980 -360 0 1 {name=l28 sig_type=std_logic lab=vss}
N 980 -900 980 -850 {lab=vdd}
N 980 -790 980 -750 {lab=#net6}
N 980 -690 980 -620 {lab=ctat}
N 980 -620 980 -490 {lab=ctat}
N 980 -430 980 -390 {lab=#net7}
N 980 -330 980 0 {lab=vss}
C {devices/lab_pin.sym} 980 -620 0 1 {name=l29 sig_type=std_logic lab=ctat}
T {MPX: 5 units, RX's 56 uA plus MPT's 14 uA at typical} 940 -950 0 0 0.2 0.2 {}
T {RX 70 squares: the CTAT part. MRX W=4u opens RX while en is low, so that no current runs from pflat through MPT's drain diode} 1000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -820 0 0 {name=RPO W=1 L=32 model=res_high_po spiceprefix=X mult=18}
C {devices/lab_pin.sym} 1200 -820 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -720 0 0 {name=MPO L=0.35 W=22 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -720 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -720 0 0 {name=l32 sig_type=std_logic lab=pflat}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=MND L=1 W=2.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 -460 0 0 {name=RD W=1 L=24 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 1200 -460 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/opin.sym} 1120 -620 0 1 {name=p4 lab=vbn_ring}
N 1220 -900 1220 -850 {lab=vdd}
N 1220 -790 1220 -750 {lab=#net8}
N 1220 -690 1220 -620 {lab=vbn_ring}
N 1220 -620 1220 -590 {lab=vbn_ring}
N 1180 -620 1220 -620 {lab=vbn_ring}
N 1180 -620 1180 -560 {lab=vbn_ring}
N 1120 -620 1180 -620 {lab=vbn_ring}
N 1220 -530 1220 -490 {lab=#net9}
N 1220 -430 1220 0 {lab=vss}
T {MPO: 18 units, 3.6 times MPX, 254 uA into the vbn_ring diode at typical} 1180 -1000 0 0 0.2 0.2 {}
T {MND, RD: 8 starve units, the same unit as the ring's starve devices} 1180 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -820 0 0 {name=RPN W=1 L=32 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 1440 -820 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -720 0 0 {name=MPN L=0.35 W=22 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -720 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -560 0 0 {name=MN3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -560 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/opin.sym} 1360 -620 0 1 {name=p5 lab=vbn}
N 1460 -900 1460 -850 {lab=vdd}
N 1460 -790 1460 -750 {lab=#net10}
N 1420 -720 1420 -660 {lab=pcore}
N 1420 -660 1660 -660 {lab=pcore}
N 1460 -690 1460 -620 {lab=vbn}
N 1460 -620 1460 -590 {lab=vbn}
N 1420 -620 1460 -620 {lab=vbn}
N 1420 -620 1420 -560 {lab=vbn}
N 1360 -620 1420 -620 {lab=vbn}
N 1460 -530 1460 0 {lab=vss}
C {devices/lab_pin.sym} 1420 -660 0 0 {name=l38 sig_type=std_logic lab=pcore}
T {MPN: 3 units, 40 uA. MN3 W=8u L=1: the vbn density of W=2u L=1 at 10 uA} 1440 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -820 0 0 {name=RPU W=1 L=85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -820 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -720 0 0 {name=MPU L=0.35 W=8.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -720 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -560 0 0 {name=MN4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -560 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/opin.sym} 1600 -620 0 1 {name=p6 lab=vbn_pulse}
N 1700 -900 1700 -850 {lab=vdd}
N 1700 -790 1700 -750 {lab=#net11}
N 1660 -720 1660 -660 {lab=pcore}
N 1700 -690 1700 -620 {lab=vbn_pulse}
N 1700 -620 1700 -590 {lab=vbn_pulse}
N 1660 -620 1700 -620 {lab=vbn_pulse}
N 1660 -620 1660 -560 {lab=vbn_pulse}
N 1600 -620 1660 -620 {lab=vbn_pulse}
N 1700 -530 1700 0 {lab=vss}
T {MPU W=8.25u over 85 squares: 3/8 of a unit, 5 uA. MN4 W=1u L=1} 1680 -925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -720 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -720 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -560 0 0 {name=MN5 L=1 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -560 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1940 -560 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/opin.sym} 1840 -660 0 1 {name=p7 lab=vbp}
N 1940 -900 1940 -750 {lab=vdd}
N 1900 -720 1900 -660 {lab=vbp}
N 1900 -660 1940 -660 {lab=vbp}
N 1940 -690 1940 -660 {lab=vbp}
N 1940 -660 1940 -590 {lab=vbp}
N 1840 -660 1900 -660 {lab=vbp}
N 1940 -530 1940 0 {lab=vss}
T {MP5 W=4u L=1, MN5 W=2.2u L=1: 10 uA from vbn} 1920 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -720 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -720 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -720 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -560 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -560 0 0 {name=l47 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 2180 -560 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -440 0 0 {name=MS5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -440 0 0 {name=l49 sig_type=std_logic lab=ncore}
C {devices/lab_pin.sym} 2180 -440 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -560 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -560 0 0 {name=l51 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2320 -560 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -560 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -590 0 1 {name=l53 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 2440 -560 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2180 -900 2180 -750 {lab=vdd}
N 2180 -690 2180 -620 {lab=start}
N 2180 -620 2180 -590 {lab=start}
N 2180 -620 2320 -620 {lab=start}
N 2320 -620 2320 -590 {lab=start}
N 2320 -620 2400 -620 {lab=start}
N 2400 -620 2400 -560 {lab=start}
N 2180 -530 2180 -470 {lab=#net12}
N 2180 -410 2180 0 {lab=vss}
N 2320 -530 2320 0 {lab=vss}
N 2440 -530 2440 0 {lab=vss}
T {Start-up: while vbn_ring or ncore is low, MS2 (W=0.42u L=8, a few uA) raises start and MS3 pulls pcore down} 2140 -1000 0 0 0.2 0.2 {}
T {MS5 in series with MS1 keeps start high until the core itself conducts, whatever the pfet loop holds on vbn_ring} 2140 -975 0 0 0.2 0.2 {}
T {MS4 keeps start low while en is low} 2140 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MD6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l55 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l56 sig_type=std_logic lab=ncore}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l57 sig_type=std_logic lab=vss}
N 120 -170 120 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l61 sig_type=std_logic lab=pcore}
C {sky130_fd_pr/nfet_01v8.sym} 580 -200 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l62 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l63 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l64 sig_type=std_logic lab=vss}
N 600 -170 600 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -200 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l65 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l66 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l67 sig_type=std_logic lab=vss}
N 840 -170 840 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -200 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l68 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l69 sig_type=std_logic lab=vbn_pulse}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1080 -170 1080 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l71 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l74 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -200 0 0 {name=MD7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l75 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1560 -230 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -170 0 1 {name=l78 sig_type=std_logic lab=pflat}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -200 0 0 {name=MD8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l79 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l80 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l81 sig_type=std_logic lab=vss}
N 1800 -170 1800 0 {lab=vss}
T {Off state: MD1 to MD8 park pcore, pflat and vbp at vdd, ncore, nsink and the n lines at vss, while en is low} 80 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2560 -200 0 0 {name=cw_pcore m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2560 -230 0 1 {name=l82 sig_type=std_logic lab=pcore}
C {devices/lab_pin.sym} 2560 -170 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2680 -200 0 0 {name=cw_ncore m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2680 -230 0 1 {name=l84 sig_type=std_logic lab=ncore}
C {devices/lab_pin.sym} 2680 -170 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 -200 0 0 {name=cw_pflat m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l86 sig_type=std_logic lab=pflat}
C {devices/lab_pin.sym} 2800 -170 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2920 -200 0 0 {name=cw_ctat m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2920 -230 0 1 {name=l88 sig_type=std_logic lab=ctat}
C {devices/lab_pin.sym} 2920 -170 0 1 {name=l89 sig_type=std_logic lab=vss}
T {cw_pcore: 50 um to five mirror gates, cw_ncore: 20 um, cw_pflat: 60 um to 23 mirror gates and CY, cw_ctat: 30 um} 2520 -120 0 0 0.2 0.2 {}
