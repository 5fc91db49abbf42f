v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -1140 0 0 {name=p3 lab=in}
C {devices/opin.sym} 0 -1110 0 0 {name=p4 lab=clk_div}
C {sky130_stdcells/inv_2.sym} 300 -1200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -1200 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 340 -1200 0 1 {name=l2 sig_type=std_logic lab=tap}
T {tap buffer, the same load on every ring output} 240 -1140 0 0 0.2 0.2 {}
C {tspc_div2.sym} 300 -900 0 0 {name=x2}
C {devices/lab_pin.sym} 400 -920 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -900 0 0 {name=l5 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 400 -880 0 1 {name=l6 sig_type=std_logic lab=div_2}
T {up to 950 MHz} 240 -840 0 0 0.2 0.2 {}
C {tspc_div2.sym} 300 -600 0 0 {name=x3}
C {devices/lab_pin.sym} 400 -620 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l9 sig_type=std_logic lab=div_2}
C {devices/lab_pin.sym} 400 -580 0 1 {name=l10 sig_type=std_logic lab=div_4}
T {up to 475 MHz} 240 -540 0 0 0.2 0.2 {}
C {tspc_div2.sym} 300 -300 0 0 {name=x4}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l13 sig_type=std_logic lab=div_4}
C {devices/lab_pin.sym} 400 -280 0 1 {name=l14 sig_type=std_logic lab=div_8}
T {up to 240 MHz} 240 -240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 0 0 0 {name=l15 sig_type=std_logic lab=div_8}
C {devices/lab_pin.sym} 340 0 0 1 {name=l16 sig_type=std_logic lab=clk_div}
T {static drive for the count gate} 240 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 300 0 0 {name=cw_tap m=1 value=1f}
C {devices/lab_pin.sym} 300 270 0 0 {name=l17 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 300 330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {10 um} 240 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 600 0 0 {name=cw_div_2 m=1 value=1f}
C {devices/lab_pin.sym} 300 570 0 0 {name=l19 sig_type=std_logic lab=div_2}
C {devices/lab_pin.sym} 300 630 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 um} 240 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 900 0 0 {name=cw_div_4 m=1 value=1f}
C {devices/lab_pin.sym} 300 870 0 0 {name=l21 sig_type=std_logic lab=div_4}
C {devices/lab_pin.sym} 300 930 0 0 {name=l22 sig_type=std_logic lab=vss}
T {10 um} 240 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 -1200 0 0 {name=cw_div_8 m=1 value=1f}
C {devices/lab_pin.sym} 720 -1230 0 0 {name=l23 sig_type=std_logic lab=div_8}
C {devices/lab_pin.sym} 720 -1170 0 0 {name=l24 sig_type=std_logic lab=vss}
T {10 um} 660 -1140 0 0 0.2 0.2 {}
