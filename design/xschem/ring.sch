v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Four starved pseudo-differential stages, stage 0 crossed (p0 follows n3). I is stage 0, Q is stage 2, the injector drives stage 3} -460 -560 0 0 0.3 0.3 {}
T {Only stage 0 has enable switches: its pfet heads open while en is low and MHOLDP in the stage holds p0 high, so the ring leaves the hold differentially} -460 -520 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -340 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -460 180 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -440 -150 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -660 -420 0 0 {name=p4 lab=vbn_ring}
C {devices/ipin.sym} -660 -390 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} -660 -360 0 0 {name=p6 lab=range[1:0]}
C {devices/ipin.sym} -660 -330 0 0 {name=p7 lab=band[4:0]}
C {devices/opin.sym} -560 300 0 0 {name=p8 lab=p0}
C {devices/opin.sym} -560 330 0 0 {name=p9 lab=p1}
C {devices/opin.sym} -560 360 0 0 {name=p10 lab=p2}
C {devices/opin.sym} -560 390 0 0 {name=p11 lab=p3}
C {devices/opin.sym} -560 420 0 0 {name=p12 lab=n0}
C {devices/opin.sym} -560 450 0 0 {name=p13 lab=n1}
C {devices/opin.sym} -560 480 0 0 {name=p14 lab=n2}
C {devices/opin.sym} -560 510 0 0 {name=p15 lab=n3}
C {devices/iopin.sym} 1750 -120 3 0 {name=p16 lab=inj_p}
C {devices/iopin.sym} 1850 -80 3 0 {name=p17 lab=inj_n}
C {devices/ammeter.sym} -400 -310 0 0 {name=Vsupply savecurrent=false}
T {Vsupply: zero-volt tie, the ring's own supply current} -380 -330 0 0 0.2 0.2 {}
N -400 -280 -300 -280 {lab=vdd_ring}
N -300 -280 -200 -280 {lab=vdd_ring}
N -200 -280 -80 -280 {lab=vdd_ring}
N -80 -280 0 -280 {lab=vdd_ring}
N 0 -280 120 -280 {lab=vdd_ring}
N 120 -280 460 -280 {lab=vdd_ring}
N 460 -280 500 -280 {lab=vdd_ring}
N 500 -280 540 -280 {lab=vdd_ring}
N 540 -280 960 -280 {lab=vdd_ring}
N 960 -280 1000 -280 {lab=vdd_ring}
N 1000 -280 1040 -280 {lab=vdd_ring}
N 1040 -280 1460 -280 {lab=vdd_ring}
N 1460 -280 1500 -280 {lab=vdd_ring}
N 1500 -280 1540 -280 {lab=vdd_ring}
C {devices/lab_pin.sym} 1540 -280 0 1 {name=l1 sig_type=std_logic lab=vdd_ring}
N -460 180 -300 180 {lab=vss}
N -300 180 -200 180 {lab=vss}
N -200 180 0 180 {lab=vss}
N 0 180 500 180 {lab=vss}
N 500 180 1000 180 {lab=vss}
N 1000 180 1500 180 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -320 -200 0 0 {name=MEP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -300 -200 0 1 {name=l2 sig_type=std_logic lab=vdd_ring}
C {sky130_fd_pr/nfet_01v8.sym} -320 -100 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -300 -100 0 1 {name=l3 sig_type=std_logic lab=vss}
N -300 -280 -300 -230 {lab=vdd_ring}
N -300 -170 -300 -150 {lab=en_b}
N -300 -150 -300 -130 {lab=en_b}
N -300 -70 -300 180 {lab=vss}
N -440 -150 -340 -150 {lab=en}
N -340 -200 -340 -150 {lab=en}
N -340 -150 -340 -100 {lab=en}
C {devices/lab_pin.sym} -300 -150 0 1 {name=l4 sig_type=std_logic lab=en_b}
T {MEP, MEN: en_b for the heads and the hold, static} -460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -200 0 1 {name=RKD W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -220 -90 0 0 {name=MKD L=0.15 W=0.42 nf=1 mult=62 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -90 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 -140 0 1 {name=l81 sig_type=std_logic lab=vkeep}
N -200 -280 -200 -230 {lab=vdd_ring}
N -200 -170 -200 -140 {lab=vkeep}
N -200 -140 -200 -120 {lab=vkeep}
N -240 -140 -200 -140 {lab=vkeep}
N -240 -140 -240 -90 {lab=vkeep}
N -200 -60 -200 180 {lab=vss}
T {RKD W=1u L=150u: about 25 uA from vdd_ring into MKD} -460 220 0 0 0.2 0.2 {}
T {MKD, 62 copies of a bank keeper: vkeep, so every keeper MK, MKB in the banks carries about 0.4 uA} -460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -220 0 0 {name=MHEADP L=0.15 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 0 -220 0 1 {name=l6 sig_type=std_logic lab=vdd_ring}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=MHEADN L=0.15 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l7 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l8 sig_type=std_logic lab=vdd_ring}
N 0 -280 0 -250 {lab=vdd_ring}
N 0 -190 0 -120 {lab=head0_p}
N 120 -280 120 -250 {lab=vdd_ring}
N 120 -190 120 -160 {lab=head0_n}
N 120 -160 40 -160 {lab=head0_n}
N 40 -160 40 -120 {lab=head0_n}
T {MHEADP, MHEADN W=100u in 4 fingers: 0.3 deg of quadrature error against stages 1 to 3, which have no heads} 160 -250 0 0 0.2 0.2 {}
C {ring_stage.sym} 0 0 0 0 {name=x0}
N -80 -280 -80 -140 {lab=vdd_ring}
N -80 -140 -40 -140 {lab=vdd_ring}
N -40 -140 -40 -120 {lab=vdd_ring}
N 0 120 0 180 {lab=vss}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l9 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l10 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l11 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l12 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} -100 0 0 0 {name=l13 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} -100 20 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -100 40 0 0 {name=l15 sig_type=std_logic lab=range[1:0]}
C {devices/lab_pin.sym} -100 60 0 0 {name=l16 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -100 80 0 0 {name=l17 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l18 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l19 sig_type=std_logic lab=n0}
N 100 -60 150 -60 {lab=p0}
N 150 -60 250 -60 {lab=p0}
N 250 -60 250 -80 {lab=p0}
N 250 -80 400 -80 {lab=p0}
N 100 -20 200 -20 {lab=n0}
N 200 -20 280 -20 {lab=n0}
N 280 -20 280 -60 {lab=n0}
N 280 -60 400 -60 {lab=n0}
C {devices/capa.sym} 150 -90 0 0 {name=cw_p0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 150 -120 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 10 0 0 {name=cw_n0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 40 0 0 {name=l21 sig_type=std_logic lab=vss}
C {ring_stage.sym} 500 0 0 0 {name=x1}
N 460 -280 460 -120 {lab=vdd_ring}
N 500 -280 500 -120 {lab=vdd_ring}
N 540 -280 540 -120 {lab=vdd_ring}
N 500 120 500 180 {lab=vss}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l23 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l24 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 400 20 0 0 {name=l25 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 400 40 0 0 {name=l26 sig_type=std_logic lab=range[1:0]}
C {devices/lab_pin.sym} 400 60 0 0 {name=l27 sig_type=std_logic lab=vdd_ring}
C {devices/lab_pin.sym} 400 80 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l29 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l30 sig_type=std_logic lab=n1}
N 600 -60 650 -60 {lab=p1}
N 650 -60 750 -60 {lab=p1}
N 750 -60 750 -80 {lab=p1}
N 750 -80 900 -80 {lab=p1}
N 600 -20 700 -20 {lab=n1}
N 700 -20 780 -20 {lab=n1}
N 780 -20 780 -60 {lab=n1}
N 780 -60 900 -60 {lab=n1}
C {devices/capa.sym} 650 -90 0 0 {name=cw_p1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 650 -120 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 10 0 0 {name=cw_n1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 40 0 0 {name=l32 sig_type=std_logic lab=vss}
C {ring_stage.sym} 1000 0 0 0 {name=x2}
N 960 -280 960 -120 {lab=vdd_ring}
N 1000 -280 1000 -120 {lab=vdd_ring}
N 1040 -280 1040 -120 {lab=vdd_ring}
N 1000 120 1000 180 {lab=vss}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l33 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l34 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 900 0 0 0 {name=l35 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 900 20 0 0 {name=l36 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 900 40 0 0 {name=l37 sig_type=std_logic lab=range[1:0]}
C {devices/lab_pin.sym} 900 60 0 0 {name=l38 sig_type=std_logic lab=vdd_ring}
C {devices/lab_pin.sym} 900 80 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l40 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l41 sig_type=std_logic lab=n2}
N 1100 -60 1150 -60 {lab=p2}
N 1150 -60 1250 -60 {lab=p2}
N 1250 -60 1250 -80 {lab=p2}
N 1250 -80 1400 -80 {lab=p2}
N 1100 -20 1200 -20 {lab=n2}
N 1200 -20 1280 -20 {lab=n2}
N 1280 -20 1280 -60 {lab=n2}
N 1280 -60 1400 -60 {lab=n2}
C {devices/capa.sym} 1150 -90 0 0 {name=cw_p2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1150 -120 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 10 0 0 {name=cw_n2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 40 0 0 {name=l43 sig_type=std_logic lab=vss}
C {ring_stage.sym} 1500 0 0 0 {name=x3}
N 1460 -280 1460 -120 {lab=vdd_ring}
N 1500 -280 1500 -120 {lab=vdd_ring}
N 1540 -280 1540 -120 {lab=vdd_ring}
N 1500 120 1500 180 {lab=vss}
C {devices/lab_pin.sym} 1400 -40 0 0 {name=l44 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l45 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l46 sig_type=std_logic lab=vbn_ring}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l47 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l48 sig_type=std_logic lab=range[1:0]}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l49 sig_type=std_logic lab=vdd_ring}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -60 0 1 {name=l51 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1600 -20 0 1 {name=l52 sig_type=std_logic lab=n3}
N 1600 -60 1650 -60 {lab=p3}
N 1650 -60 1750 -60 {lab=p3}
N 1600 -20 1700 -20 {lab=n3}
N 1700 -20 1850 -20 {lab=n3}
C {devices/capa.sym} 1650 -90 0 0 {name=cw_p3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1650 -120 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 10 0 0 {name=cw_n3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l54 sig_type=std_logic lab=vss}
T {cw_*: 20 um of route on every stage output} 150 110 0 0 0.2 0.2 {}
C {devices/ammeter.sym} 1750 -90 0 0 {name=Vinj_p savecurrent=false}
C {devices/ammeter.sym} 1850 -50 0 0 {name=Vinj_n savecurrent=false}
T {Vinj_p, Vinj_n: zero-volt ties, inj_p and inj_n are p3 and n3 brought out as ports of their own} 1600 -180 0 0 0.2 0.2 {}
C {band_bank.sym} 100 320 0 0 {name=xb_p0}
C {devices/lab_pin.sym} 20 320 0 0 {name=l82 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 20 300 0 0 {name=l55 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 20 340 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 320 0 1 {name=l57 sig_type=std_logic lab=p0}
C {band_bank.sym} 100 440 0 0 {name=xb_n0}
C {devices/lab_pin.sym} 20 440 0 0 {name=l83 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 20 420 0 0 {name=l58 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 20 460 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 440 0 1 {name=l60 sig_type=std_logic lab=n0}
C {band_bank.sym} 600 320 0 0 {name=xb_p1}
C {devices/lab_pin.sym} 520 320 0 0 {name=l84 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 520 300 0 0 {name=l61 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 520 340 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 320 0 1 {name=l63 sig_type=std_logic lab=p1}
C {band_bank.sym} 600 440 0 0 {name=xb_n1}
C {devices/lab_pin.sym} 520 440 0 0 {name=l85 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 520 420 0 0 {name=l64 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 520 460 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 440 0 1 {name=l66 sig_type=std_logic lab=n1}
C {band_bank.sym} 1100 320 0 0 {name=xb_p2}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l86 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l67 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l69 sig_type=std_logic lab=p2}
C {band_bank.sym} 1100 440 0 0 {name=xb_n2}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l87 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l70 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 440 0 1 {name=l72 sig_type=std_logic lab=n2}
C {band_bank.sym} 1600 320 0 0 {name=xb_p3}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l88 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l73 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 1520 340 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 320 0 1 {name=l75 sig_type=std_logic lab=p3}
C {band_bank.sym} 1600 440 0 0 {name=xb_n3}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l89 sig_type=std_logic lab=vkeep}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l76 sig_type=std_logic lab=band[4:0]}
C {devices/lab_pin.sym} 1520 460 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 440 0 1 {name=l78 sig_type=std_logic lab=n3}
T {One band bank on every output, so the eight nodes carry the same load} 100 520 0 0 0.2 0.2 {}
