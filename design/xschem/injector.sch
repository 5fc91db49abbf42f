v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=pulse}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=beta[2:0]}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=in_p}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=in_n}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=out_p}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=out_n}
C {sky130_stdcells/and2_1.sym} 0 0 0 0 {name=x_base VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 sig_type=std_logic lab=en_base}
T {same gate delay on every slice} -60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 400 0 0 0 {name=x_b0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 -20 0 0 {name=l4 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 340 20 0 0 {name=l5 sig_type=std_logic lab=beta[0]}
C {devices/lab_pin.sym} 460 0 0 0 {name=l6 sig_type=std_logic lab=en_b0}
T {same gate delay on every slice} 340 50 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 800 0 0 0 {name=x_b1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 -20 0 0 {name=l7 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 740 20 0 0 {name=l8 sig_type=std_logic lab=beta[1]}
C {devices/lab_pin.sym} 860 0 0 0 {name=l9 sig_type=std_logic lab=en_b1}
T {same gate delay on every slice} 740 50 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1200 0 0 0 {name=x_b2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l10 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l11 sig_type=std_logic lab=beta[2]}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l12 sig_type=std_logic lab=en_b2}
T {same gate delay on every slice} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M1p_base L=0.15 W=0.42 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l13 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 sig_type=std_logic lab=sp_base}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M2p_base L=0.15 W=0.42 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 sig_type=std_logic lab=sp_base}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=en_base}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=tp_base}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M3p_base L=1 W=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=tp_base}
C {devices/lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 350 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tail from vbn, 5 uA per um} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 320 0 0 {name=M1n_base L=0.15 W=0.42 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l25 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 380 320 0 0 {name=l26 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 420 350 0 0 {name=l27 sig_type=std_logic lab=sn_base}
C {devices/lab_pin.sym} 420 320 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M2n_base L=0.15 W=0.42 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l29 sig_type=std_logic lab=sn_base}
C {devices/lab_pin.sym} 780 320 0 0 {name=l30 sig_type=std_logic lab=en_base}
C {devices/lab_pin.sym} 820 350 0 0 {name=l31 sig_type=std_logic lab=tn_base}
C {devices/lab_pin.sym} 820 320 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M3n_base L=1 W=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l33 sig_type=std_logic lab=tn_base}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l36 sig_type=std_logic lab=vss}
T {tail from vbn, 5 uA per um} 1140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 320 0 0 {name=R_base W=0.35 L=240 model=res_high_po spiceprefix=X mult=7}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l37 sig_type=std_logic lab=sp_base}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l38 sig_type=std_logic lab=sn_base}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l39 sig_type=std_logic lab=vss}
T {sets the slice transconductance} 1540 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 320 0 0 {name=M1p_b0 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l40 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l41 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l42 sig_type=std_logic lab=sp_b0}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M2p_b0 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l44 sig_type=std_logic lab=sp_b0}
C {devices/lab_pin.sym} -20 640 0 0 {name=l45 sig_type=std_logic lab=en_b0}
C {devices/lab_pin.sym} 20 670 0 0 {name=l46 sig_type=std_logic lab=tp_b0}
C {devices/lab_pin.sym} 20 640 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=M3p_b0 L=1 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l48 sig_type=std_logic lab=tp_b0}
C {devices/lab_pin.sym} 380 640 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 670 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 640 0 0 {name=M1n_b0 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l52 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 780 640 0 0 {name=l53 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 820 670 0 0 {name=l54 sig_type=std_logic lab=sn_b0}
C {devices/lab_pin.sym} 820 640 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M2n_b0 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l56 sig_type=std_logic lab=sn_b0}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l57 sig_type=std_logic lab=en_b0}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l58 sig_type=std_logic lab=tn_b0}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=M3n_b0 L=1 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l60 sig_type=std_logic lab=tn_b0}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 640 0 0 {name=R_b0 W=0.35 L=240 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 2000 610 0 0 {name=l64 sig_type=std_logic lab=sp_b0}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l65 sig_type=std_logic lab=sn_b0}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=M1p_b1 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} -20 960 0 0 {name=l68 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 990 0 0 {name=l69 sig_type=std_logic lab=sp_b1}
C {devices/lab_pin.sym} 20 960 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M2p_b1 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l71 sig_type=std_logic lab=sp_b1}
C {devices/lab_pin.sym} 380 960 0 0 {name=l72 sig_type=std_logic lab=en_b1}
C {devices/lab_pin.sym} 420 990 0 0 {name=l73 sig_type=std_logic lab=tp_b1}
C {devices/lab_pin.sym} 420 960 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=M3p_b1 L=1 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l75 sig_type=std_logic lab=tp_b1}
C {devices/lab_pin.sym} 780 960 0 0 {name=l76 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 990 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 960 0 0 {name=M1n_b1 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l79 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l80 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l81 sig_type=std_logic lab=sn_b1}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=M2n_b1 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l83 sig_type=std_logic lab=sn_b1}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l84 sig_type=std_logic lab=en_b1}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l85 sig_type=std_logic lab=tn_b1}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=M3n_b1 L=1 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l87 sig_type=std_logic lab=tn_b1}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1280 0 0 {name=R_b1 W=0.35 L=240 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l91 sig_type=std_logic lab=sp_b1}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l92 sig_type=std_logic lab=sn_b1}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1280 0 0 {name=M1p_b2 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l94 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l95 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l96 sig_type=std_logic lab=sp_b2}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=M2p_b2 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l98 sig_type=std_logic lab=sp_b2}
C {devices/lab_pin.sym} 780 1280 0 0 {name=l99 sig_type=std_logic lab=en_b2}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l100 sig_type=std_logic lab=tp_b2}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=M3p_b2 L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l102 sig_type=std_logic lab=tp_b2}
C {devices/lab_pin.sym} 1180 1280 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 1310 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1280 0 0 {name=M1n_b2 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l106 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 1580 1280 0 0 {name=l107 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1620 1310 0 0 {name=l108 sig_type=std_logic lab=sn_b2}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1280 0 0 {name=M2n_b2 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l110 sig_type=std_logic lab=sn_b2}
C {devices/lab_pin.sym} 1980 1280 0 0 {name=l111 sig_type=std_logic lab=en_b2}
C {devices/lab_pin.sym} 2020 1310 0 0 {name=l112 sig_type=std_logic lab=tn_b2}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M3n_b2 L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l114 sig_type=std_logic lab=tn_b2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l115 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1600 0 0 {name=R_b2 W=0.35 L=240 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l118 sig_type=std_logic lab=sp_b2}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l119 sig_type=std_logic lab=sn_b2}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=M4p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l121 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l122 sig_type=std_logic lab=en_base}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l123 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {off between pulses: no held-I load on the ring} 740 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=M4n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l125 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l126 sig_type=std_logic lab=en_base}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l127 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {off between pulses: no held-I load on the ring} 1140 1650 0 0 0.2 0.2 {}
