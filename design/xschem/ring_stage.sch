v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pseudo-differential starved stage: both halves share one foot, which the degenerated starve units pull down} -420 -980 0 0 0.3 0.3 {}
T {head_p and head_n are brought out, so that stage 0 alone can take its enable switches from the ring} -420 -940 0 0 0.2 0.2 {}
C {devices/ipin.sym} -420 -790 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -420 -760 0 0 {name=p4 lab=en_b}
C {devices/ipin.sym} -420 -730 0 0 {name=p5 lab=vbn_ring}
C {devices/ipin.sym} -420 -700 0 0 {name=p6 lab=vctrl}
C {devices/ipin.sym} -420 -670 0 0 {name=p7 lab=range[1:0]}
C {devices/ipin.sym} -420 -380 0 0 {name=p12 lab=latch_in_p}
C {devices/ipin.sym} -420 -350 0 0 {name=p13 lab=latch_in_n}
C {devices/iopin.sym} -120 -660 0 1 {name=p14 lab=head_p}
C {devices/ipin.sym} -120 -530 0 0 {name=p8 lab=in_p}
C {devices/opin.sym} 260 -520 0 0 {name=p10 lab=out_p}
C {devices/iopin.sym} 360 -660 0 1 {name=p15 lab=head_n}
C {devices/ipin.sym} 380 -530 0 0 {name=p9 lab=in_n}
C {devices/opin.sym} 780 -520 0 0 {name=p11 lab=out_n}
N -120 -660 20 -660 {lab=head_p}
N 20 -660 180 -660 {lab=head_p}
N 20 -660 20 -630 {lab=head_p}
N 180 -660 180 -630 {lab=head_p}
N 20 -570 20 -520 {lab=out_p}
N 20 -520 20 -490 {lab=out_p}
N 180 -570 180 -520 {lab=out_p}
N 180 -520 180 -490 {lab=out_p}
N 20 -520 180 -520 {lab=out_p}
N 180 -520 260 -520 {lab=out_p}
N -120 -530 -20 -530 {lab=in_p}
N -20 -600 -20 -530 {lab=in_p}
N -20 -530 -20 -460 {lab=in_p}
N 140 -600 140 -540 {lab=latch_in_p}
N 140 -540 140 -460 {lab=latch_in_p}
N 20 -430 20 -400 {lab=foot}
N 180 -430 180 -400 {lab=foot}
N 360 -660 500 -660 {lab=head_n}
N 500 -660 660 -660 {lab=head_n}
N 500 -660 500 -630 {lab=head_n}
N 660 -660 660 -630 {lab=head_n}
N 500 -570 500 -520 {lab=out_n}
N 500 -520 500 -490 {lab=out_n}
N 660 -570 660 -520 {lab=out_n}
N 660 -520 660 -490 {lab=out_n}
N 500 -520 660 -520 {lab=out_n}
N 660 -520 780 -520 {lab=out_n}
N 380 -530 460 -530 {lab=in_n}
N 460 -600 460 -530 {lab=in_n}
N 460 -530 460 -460 {lab=in_n}
N 620 -600 620 -540 {lab=latch_in_n}
N 620 -540 620 -460 {lab=latch_in_n}
N 500 -430 500 -400 {lab=foot}
N 660 -430 660 -400 {lab=foot}
N 20 -400 180 -400 {lab=foot}
N 180 -400 500 -400 {lab=foot}
N 500 -400 660 -400 {lab=foot}
N 660 -400 820 -400 {lab=foot}
N 820 -400 980 -400 {lab=foot}
N 980 -400 1140 -400 {lab=foot}
N 1140 -400 1460 -400 {lab=foot}
N 1460 -400 1700 -400 {lab=foot}
N 820 -400 820 -370 {lab=foot}
N 820 -310 820 -280 {lab=src_s}
N 820 -220 820 0 {lab=vss}
N 980 -400 980 -370 {lab=foot}
N 980 -310 980 -280 {lab=src_f}
N 980 -220 980 0 {lab=vss}
N 1140 -400 1140 -370 {lab=foot}
N 1140 -310 1140 -270 {lab=finger0}
N 1140 -270 1140 -230 {lab=finger0}
N 1140 -270 1300 -270 {lab=finger0}
N 1300 -270 1300 -230 {lab=finger0}
N 1140 -170 1140 -140 {lab=src_r0}
N 1140 -80 1140 0 {lab=vss}
N 1300 -170 1300 -140 {lab=src_f0}
N 1300 -80 1300 0 {lab=vss}
N 1460 -400 1460 -370 {lab=foot}
N 1460 -310 1460 -270 {lab=finger1}
N 1460 -270 1460 -230 {lab=finger1}
N 1460 -270 1620 -270 {lab=finger1}
N 1620 -270 1620 -230 {lab=finger1}
N 1460 -170 1460 -140 {lab=src_r1}
N 1460 -80 1460 0 {lab=vss}
N 1620 -170 1620 -140 {lab=src_f1}
N 1620 -80 1620 0 {lab=vss}
N 1700 -340 1700 0 {lab=vss}
N 700 0 820 0 {lab=vss}
N 820 0 980 0 {lab=vss}
N 980 0 1140 0 {lab=vss}
N 1140 0 1300 0 {lab=vss}
N 1300 0 1460 0 {lab=vss}
N 1460 0 1620 0 {lab=vss}
N 1620 0 1700 0 {lab=vss}
N 840 -700 920 -700 {lab=vdd}
N 920 -700 1080 -700 {lab=vdd}
N 920 -700 920 -630 {lab=vdd}
N 1080 -700 1080 -630 {lab=vdd}
C {devices/iopin.sym} 700 0 0 1 {name=p16 lab=vss}
C {devices/iopin.sym} 840 -700 0 1 {name=p17 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPP L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -600 0 0 {name=MLPP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -460 0 0 {name=MNP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -460 0 0 {name=MLNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -460 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -540 0 0 {name=l5 sig_type=std_logic lab=latch_in_p}
C {sky130_fd_pr/pfet_01v8.sym} 480 -600 0 0 {name=MPN L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -600 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=MLPN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -600 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -460 0 0 {name=MNN L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -460 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 -460 0 0 {name=MLNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -460 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -540 0 0 {name=l10 sig_type=std_logic lab=latch_in_n}
T {MPP, MPN W=10u: the unstarved rise is short against the starved fall at slow} -120 -760 0 0 0.2 0.2 {}
T {MNP, MNN lvt W=6u: a standard nfet held range 3 near 790 MHz at ss, -40 C, where the starve current hardly moved it} -120 -735 0 0 0.2 0.2 {}
T {MLPP, MLPN W=4u, 0.4 of the driver, and MLNP, MLNN W=2u, a third: a weaker pfet latch lets the foot ride up into a slow mode at fast} -120 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=MS L=1 W=2.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l11 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 -250 0 0 {name=RS W=1 L=24 model=res_high_po spiceprefix=X mult=7}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l13 sig_type=std_logic lab=vss}
T {MS, RS: 7 starve units, 175 uA at range 0, so range 0 reaches 564 MHz at ff, 1.71 V, 100 C. A unit is W=2.5u L=1 over 24 squares, the bias diode's density and 0.2 V of degeneration for flicker} 700 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -340 0 0 {name=MF L=1 W=0.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 980 -340 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 -250 0 0 {name=RF W=1 L=80 model=res_high_po spiceprefix=X mult=7}
C {devices/lab_pin.sym} 960 -250 0 0 {name=l16 sig_type=std_logic lab=vss}
T {MF, RF: 7 fine units, W=0.5u L=1 over 80 squares, so range 0 at 1.4 V passes range 1 at band 20 and mid vctrl, where the range search tries it, at fast} 700 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -340 0 0 {name=MW0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -340 0 0 {name=l17 sig_type=std_logic lab=range[0]}
C {devices/lab_pin.sym} 1140 -340 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -200 0 0 {name=MR0 L=1 W=2.5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l19 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -110 0 0 {name=RR0 W=1 L=24 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -200 0 0 {name=MF0 L=1 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l22 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -110 0 0 {name=RF0 W=1 L=80 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1280 -110 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -340 0 0 {name=MW1 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -340 0 0 {name=l25 sig_type=std_logic lab=range[1]}
C {devices/lab_pin.sym} 1460 -340 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -200 0 0 {name=MR1 L=1 W=2.5 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l27 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 -110 0 0 {name=RR1 W=1 L=24 model=res_high_po spiceprefix=X mult=7}
C {devices/lab_pin.sym} 1440 -110 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MF1 L=1 W=0.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l30 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -110 0 0 {name=RF1 W=1 L=80 model=res_high_po spiceprefix=X mult=5}
C {devices/lab_pin.sym} 1600 -110 0 0 {name=l32 sig_type=std_logic lab=vss}
T {MW0, MR0, MF0: range bit 0 adds 3 starve units and 2 fine units, 1.43 times range 0} 1000 60 0 0 0.2 0.2 {}
T {MW1, MR1, MF1: range bit 1 adds 7 and 5, twice range 0, so range 3 keeps its 17 units} 1000 85 0 0 0.2 0.2 {}
T {MW0 W=3u, MW1 W=7u: about 20 mV at the finger's current} 1000 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l47 sig_type=std_logic lab=foot}
C {devices/capa.sym} 1700 -370 0 0 {name=cw_foot m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {cw_foot: 10 um from the drivers to the starve units} 1720 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MHOLDP L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l35 sig_type=std_logic lab=out_p}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -600 0 0 {name=MDUMP L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -600 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -600 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -570 0 1 {name=l38 sig_type=std_logic lab=out_n}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -600 0 0 {name=MHOLDN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -600 0 0 {name=l39 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1240 -600 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -630 0 1 {name=l41 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1240 -570 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -600 0 0 {name=MDUMN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -630 0 1 {name=l45 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1400 -570 0 1 {name=l46 sig_type=std_logic lab=vss}
T {MHOLDP W=8u: holds p0 high against range 3 at 1.4 V while en is low (stage 0 only, off elsewhere)} 840 -800 0 0 0.2 0.2 {}
T {MHOLDN W=1u: n0 low, the foot pulls it the same way. MDUMP, MDUMN load the other output alike} 840 -775 0 0 0.2 0.2 {}
