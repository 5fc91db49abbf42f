v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Four starved pseudo-differential stages, stage 0 crossed. The injector drives stage 3 (p3, n3).} -600 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -800 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -860 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -820 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -800 -780 0 0 {name=p4 lab=vbn_ring}
C {devices/ipin.sym} -800 -740 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} -800 -700 0 0 {name=p6 lab=range[1:0]}
C {devices/ipin.sym} -800 -660 0 0 {name=p7 lab=band[4:0]}
C {devices/opin.sym} -800 -620 0 0 {name=p8 lab=p0}
C {devices/opin.sym} -800 -580 0 0 {name=p9 lab=p1}
C {devices/opin.sym} -800 -540 0 0 {name=p10 lab=p2}
C {devices/opin.sym} -800 -500 0 0 {name=p11 lab=p3}
C {devices/opin.sym} -800 -460 0 0 {name=p12 lab=n0}
C {devices/opin.sym} -800 -420 0 0 {name=p13 lab=n1}
C {devices/opin.sym} -800 -380 0 0 {name=p14 lab=n2}
C {devices/opin.sym} -800 -340 0 0 {name=p15 lab=n3}
C {devices/iopin.sym} -800 -300 0 0 {name=p16 lab=inj_p}
C {devices/iopin.sym} -800 -260 0 0 {name=p17 lab=inj_n}
C {sky130_fd_pr/pfet_01v8.sym} -400 -800 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -770 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -380 -830 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 -800 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {en_b for the hold and the head of stage 0} -360 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -650 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -680 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -380 -620 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 -650 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 -650 0 0 {name=l8 sig_type=std_logic lab=vss}
C {ring_stage.sym} 0 -900 0 0 {name=x0}
C {devices/lab_pin.sym} -100 -890 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -890 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -870 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 100 -870 0 0 {name=l12 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -100 -850 0 0 {name=l13 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 100 -850 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -100 -830 0 0 {name=l15 sig_type=std_logic lab=range[1:0]}
C {devices/lab_pin.sym} 100 -830 0 0 {name=l16 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -100 -810 0 0 {name=l17 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 100 -810 0 0 {name=l18 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} -100 -790 0 0 {name=l19 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 100 -790 0 0 {name=l20 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -100 -770 0 0 {name=l21 sig_type=std_logic lab=p0}
C {ring_stage.sym} 400 -900 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -890 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -890 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -870 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -870 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -850 0 0 {name=l26 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 500 -850 0 0 {name=l27 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 300 -830 0 0 {name=l28 sig_type=std_logic lab=range[1:0]}
C {devices/lab_pin.sym} 500 -830 0 0 {name=l29 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 300 -810 0 0 {name=l30 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 500 -810 0 0 {name=l31 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 300 -790 0 0 {name=l32 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 500 -790 0 0 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 300 -770 0 0 {name=l34 sig_type=std_logic lab=p1}
C {ring_stage.sym} 800 -900 0 0 {name=x2}
C {devices/lab_pin.sym} 700 -890 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -890 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -870 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -870 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -850 0 0 {name=l39 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 900 -850 0 0 {name=l40 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 700 -830 0 0 {name=l41 sig_type=std_logic lab=range[1:0]}
C {devices/lab_pin.sym} 900 -830 0 0 {name=l42 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 700 -810 0 0 {name=l43 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 900 -810 0 0 {name=l44 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 700 -790 0 0 {name=l45 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 -790 0 0 {name=l46 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 700 -770 0 0 {name=l47 sig_type=std_logic lab=p2}
C {ring_stage.sym} 1200 -900 0 0 {name=x3}
C {devices/lab_pin.sym} 1100 -890 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -890 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -870 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -870 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -850 0 0 {name=l52 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 1300 -850 0 0 {name=l53 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1100 -830 0 0 {name=l54 sig_type=std_logic lab=range[1:0]}
C {devices/lab_pin.sym} 1300 -830 0 0 {name=l55 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1100 -810 0 0 {name=l56 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1300 -810 0 0 {name=l57 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1100 -790 0 0 {name=l58 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1300 -790 0 0 {name=l59 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1100 -770 0 0 {name=l60 sig_type=std_logic lab=p3}
T {Stage 0 is crossed (in_p from n3) and held at p0 = 1, n0 = 0 while en is low} -100 -960 0 0 0.2 0.2 {}
T {Each latch reads its own stage: latch_in_p from out_n, latch_in_n from out_p} -100 -1000 0 0 0.2 0.2 {}
C {band_bank.sym} 0 -500 0 0 {name=xb_p0}
C {devices/lab_pin.sym} -80 -520 0 0 {name=l61 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} -80 -480 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l63 sig_type=std_logic lab=p0}
C {band_bank.sym} 300 -500 0 0 {name=xb_p1}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l64 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l66 sig_type=std_logic lab=p1}
C {band_bank.sym} 600 -500 0 0 {name=xb_p2}
C {devices/lab_pin.sym} 520 -520 0 0 {name=l67 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l69 sig_type=std_logic lab=p2}
C {band_bank.sym} 900 -500 0 0 {name=xb_p3}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l70 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l72 sig_type=std_logic lab=p3}
C {band_bank.sym} 1200 -500 0 0 {name=xb_n0}
C {devices/lab_pin.sym} 1120 -520 0 0 {name=l73 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l75 sig_type=std_logic lab=n0}
C {band_bank.sym} 1500 -500 0 0 {name=xb_n1}
C {devices/lab_pin.sym} 1420 -520 0 0 {name=l76 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 1420 -480 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l78 sig_type=std_logic lab=n1}
C {band_bank.sym} 1800 -500 0 0 {name=xb_n2}
C {devices/lab_pin.sym} 1720 -520 0 0 {name=l79 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 1720 -480 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l81 sig_type=std_logic lab=n2}
C {band_bank.sym} 2100 -500 0 0 {name=xb_n3}
C {devices/lab_pin.sym} 2020 -520 0 0 {name=l82 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 2020 -480 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l84 sig_type=std_logic lab=n3}
T {One bank on every output, so that all eight nodes carry the same load} 0 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -250 0 0 {name=cw_p0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l85 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 -250 0 0 {name=cw_p1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l87 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 200 -220 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 -250 0 0 {name=cw_p2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l89 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 -250 0 0 {name=cw_p3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l91 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 -250 0 0 {name=cw_n0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l93 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 -250 0 0 {name=cw_n1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l95 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 -250 0 0 {name=cw_n2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=l97 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1200 -220 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 -250 0 0 {name=cw_n3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l99 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l100 sig_type=std_logic lab=vss}
T {cw_*: 20 um of route per stage output} 0 -180 0 0 0.2 0.2 {}
C {devices/ammeter.sym} -400 -100 0 0 {name=Vinj_p savecurrent=false}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l101 sig_type=std_logic lab=inj_p}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l102 sig_type=std_logic lab=p3}
C {devices/ammeter.sym} -200 -100 0 0 {name=Vinj_n savecurrent=false}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l103 sig_type=std_logic lab=inj_n}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l104 sig_type=std_logic lab=n3}
T {Zero-volt net ties: inj_p and inj_n are the nodes p3 and n3, brought out as ports of their own} -400 -20 0 0 0.2 0.2 {}
