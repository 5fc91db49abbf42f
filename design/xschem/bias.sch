v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier whose diode is the 200 uA vbn_ring reference, then 10 uA and 5 uA copies} -600 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -800 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -860 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -820 0 0 {name=p3 lab=en}
C {devices/opin.sym} -800 -780 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -800 -740 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -800 -700 0 0 {name=p6 lab=vbn_ring}
C {devices/opin.sym} -800 -660 0 0 {name=p7 lab=vbn_pulse}
C {sky130_fd_pr/pfet_01v8.sym} -400 -800 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -770 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -380 -830 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 -800 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -650 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -680 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -380 -620 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 -650 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 -650 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MP1 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l9 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l11 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {W=32u: 4x the right branch, 200 uA} 40 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MN1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l13 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l15 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l16 sig_type=std_logic lab=vss}
T {W=8u L=0.5: the vbn_ring diode, gm/I about 5} 40 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MP2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l17 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 320 -830 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l19 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {W=8u: 50 uA branch} 340 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MN2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l21 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l22 sig_type=std_logic lab=core_r}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l23 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l24 sig_type=std_logic lab=vss}
T {same size as MN1 at a quarter of the current} 340 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -450 0 0 {name=R1 W=1 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l25 sig_type=std_logic lab=core_r}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -450 0 0 {name=l27 sig_type=std_logic lab=vss}
T {L=6.5u: sets 200 uA at typical} 360 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l28 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l30 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l31 sig_type=std_logic lab=vss}
T {start-up: pulls core_p low while vbn_ring is low} 640 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MS2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l32 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {L=8u: a few uA pull-up} 640 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -800 0 0 {name=MS3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -830 0 0 {name=l36 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l38 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l40 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l42 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MP3 L=1 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -770 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 -830 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l46 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {40 uA, so vbn settles in about 20 ns under its loads} 1140 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=MN3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {vbn diode W=8u L=1 at 40 uA, the density of W=2u at 10 uA} 1140 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -800 0 0 {name=MP4 L=1 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l52 sig_type=std_logic lab=vbn_pulse}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l54 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {5 uA} 1440 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MN4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l56 sig_type=std_logic lab=vbn_pulse}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l58 sig_type=std_logic lab=vbn_pulse}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l59 sig_type=std_logic lab=vss}
T {vbn_pulse diode W=1u L=1} 1440 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -800 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -770 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 -830 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 -800 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {vbp diode W=4u L=1} 1740 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -600 0 0 {name=MN5 L=1 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l67 sig_type=std_logic lab=vss}
T {10 uA from vbn} 1740 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l68 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l70 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {off state: core_p and vbp at vdd, the n lines at vss} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l72 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l74 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l76 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l78 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l80 sig_type=std_logic lab=vbn_pulse}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l82 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=MD5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l84 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l86 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l87 sig_type=std_logic lab=vdd}
