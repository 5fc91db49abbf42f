v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=ck_s}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=in_p}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=in_n}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=out_p}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=out_n}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ck_s}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=ckb}
T {master and slave phases} -60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 0 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=ck}
T {aligned with ckb} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 sig_type=std_logic lab=m_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W=0.42u: least load on the ring} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l9 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l11 sig_type=std_logic lab=m_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pfet half carries the upper swing} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1p W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 sig_type=std_logic lab=m_p}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {about 2 fF: light ring load} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l15 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l16 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l17 sig_type=std_logic lab=m_n}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {W=0.42u: least load on the ring} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} -20 320 0 0 {name=l20 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=m_n}
C {devices/lab_pin.sym} 20 320 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {pfet half carries the upper swing} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=C1n W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 290 0 0 {name=l23 sig_type=std_logic lab=m_n}
C {devices/lab_pin.sym} 400 350 0 0 {name=l24 sig_type=std_logic lab=vss}
T {about 2 fF: light ring load} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M7p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l25 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 780 320 0 0 {name=l26 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 350 0 0 {name=l27 sig_type=std_logic lab=twin_p}
C {devices/lab_pin.sym} 820 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {ring sees the same load in both halves} 740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=M8p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l29 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l31 sig_type=std_logic lab=twin_p}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 320 0 0 {name=C3p W=1.36 L=1.36 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l33 sig_type=std_logic lab=twin_p}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l34 sig_type=std_logic lab=vss}
T {master capacitor and buffer gate} 1540 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=M7n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l35 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l36 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l37 sig_type=std_logic lab=twin_n}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l38 sig_type=std_logic lab=vss}
T {ring sees the same load in both halves} 1940 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M8n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l39 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} -20 640 0 0 {name=l40 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 610 0 0 {name=l41 sig_type=std_logic lab=twin_n}
C {devices/lab_pin.sym} 20 640 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 640 0 0 {name=C3n W=1.36 L=1.36 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 610 0 0 {name=l43 sig_type=std_logic lab=twin_n}
C {devices/lab_pin.sym} 400 670 0 0 {name=l44 sig_type=std_logic lab=vss}
T {master capacitor and buffer gate} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 640 0 0 {name=M3p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l45 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 780 640 0 0 {name=l46 sig_type=std_logic lab=m_p}
C {devices/lab_pin.sym} 820 670 0 0 {name=l47 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 820 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {lvt: tail headroom at ss} 740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M4p L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l49 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l52 sig_type=std_logic lab=vss}
T {50 uA from vbn} 1140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 640 0 0 {name=R1p W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 610 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l54 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l55 sig_type=std_logic lab=vss}
T {10k: CM near 1.3 V} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 640 0 0 {name=M3n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l56 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l57 sig_type=std_logic lab=m_n}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l58 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l59 sig_type=std_logic lab=vss}
T {lvt: tail headroom at ss} 1940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M4n L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l60 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} -20 960 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 990 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l63 sig_type=std_logic lab=vss}
T {50 uA from vbn} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 960 0 0 {name=R1n W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 930 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 990 0 0 {name=l65 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 380 960 0 0 {name=l66 sig_type=std_logic lab=vss}
T {10k: CM near 1.3 V} 340 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 960 0 0 {name=R2 W=0.35 L=29 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 930 0 0 {name=l67 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 800 990 0 0 {name=l68 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 780 960 0 0 {name=l69 sig_type=std_logic lab=vss}
T {30k: linear over +-1.5 V in} 740 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M5p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l70 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l71 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l72 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M6p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l74 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l75 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l76 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {pfet does most at 1.3 V, settles 30 fF of load} 1540 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 960 0 0 {name=C2p W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l78 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2000 990 0 0 {name=l79 sig_type=std_logic lab=vss}
T {about 2 fF: the load holds too} 1940 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M5n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l80 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l81 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l82 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1280 0 0 {name=M6n L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l84 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l85 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l86 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {pfet does most at 1.3 V, settles 30 fF of load} 340 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1280 0 0 {name=C2n W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l88 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l89 sig_type=std_logic lab=vss}
T {about 2 fF: the load holds too} 740 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1280 0 0 {name=cw_in_p m=1 value=1.0f}
C {devices/lab_pin.sym} 1200 1250 0 0 {name=l90 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1200 1310 0 0 {name=l91 sig_type=std_logic lab=vss}
T {10 um route} 1140 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1280 0 0 {name=cw_in_n m=1 value=1.0f}
C {devices/lab_pin.sym} 1600 1250 0 0 {name=l92 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1600 1310 0 0 {name=l93 sig_type=std_logic lab=vss}
T {10 um route} 1540 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1280 0 0 {name=cw_out_p m=1 value=1.0f}
C {devices/lab_pin.sym} 2000 1250 0 0 {name=l94 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2000 1310 0 0 {name=l95 sig_type=std_logic lab=vss}
T {10 um route} 1940 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1600 0 0 {name=cw_out_n m=1 value=1.0f}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l96 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l97 sig_type=std_logic lab=vss}
T {10 um route} -60 1650 0 0 0.2 0.2 {}
