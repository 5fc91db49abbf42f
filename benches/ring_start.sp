* ring start-up from all-low, all-high and alternating outputs, slowest code
.param enable_time=1n
.param check_from=5n
.param stop_time=25n
.csparam check_time={check_from}
.csparam end_time={stop_time}

** supply, enable, codes
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {enable_time} 0 {enable_time+100p} {vdd})
vctrl vctrl 0 0.4
vhigh high 0 {vdd}

** sampling clock held low
vck clock 0 0
rck clock ck_s 50

** three rings at range 0, band 31, each with its bias and real loads
xbias_low vdd 0 vdd vbn_low vbp_low vbn_ring_low vbn_pulse_low bias
xring_low vdd 0 en vbn_ring_low vctrl 0 0 high high high high high
+ p0_low p1_low p2_low p3_low n0_low n1_low n2_low n3_low inj_p_low inj_n_low ring
* front ends as loads, pulse low: the real one on stages 0 and 2 with its injector on stage 3, a dummy on 1 and 3
xsh0_low vdd 0 ck_s 0 0 0 0 vbn_low p0_low n0_low p2_low n2_low h0p_low h0n_low h2p_low h2n_low p3_low n3_low frontend
xsh1_low vdd 0 ck_s 0 0 0 0 vbn_low p1_low n1_low p3_low n3_low h1p_low h1n_low h3p_low h3n_low vdd vdd frontend
xtp0_low p0_low 0 0 vdd vdd tp0_low sky130_fd_sc_hd__inv_2
xtp1_low p1_low 0 0 vdd vdd tp1_low sky130_fd_sc_hd__inv_2
xtp2_low p2_low 0 0 vdd vdd tp2_low sky130_fd_sc_hd__inv_2
xtp3_low p3_low 0 0 vdd vdd tp3_low sky130_fd_sc_hd__inv_2
xtn0_low n0_low 0 0 vdd vdd tn0_low sky130_fd_sc_hd__inv_2
xtn1_low n1_low 0 0 vdd vdd tn1_low sky130_fd_sc_hd__inv_2
xtn2_low n2_low 0 0 vdd vdd tn2_low sky130_fd_sc_hd__inv_2
xtn3_low n3_low 0 0 vdd vdd tn3_low sky130_fd_sc_hd__inv_2

xbias_high vdd 0 vdd vbn_high vbp_high vbn_ring_high vbn_pulse_high bias
xring_high vdd 0 en vbn_ring_high vctrl 0 0 high high high high high
+ p0_high p1_high p2_high p3_high n0_high n1_high n2_high n3_high inj_p_high inj_n_high ring
* front ends as loads, pulse low: the real one on stages 0 and 2 with its injector on stage 3, a dummy on 1 and 3
xsh0_high vdd 0 ck_s 0 0 0 0 vbn_high p0_high n0_high p2_high n2_high h0p_high h0n_high h2p_high h2n_high p3_high n3_high frontend
xsh1_high vdd 0 ck_s 0 0 0 0 vbn_high p1_high n1_high p3_high n3_high h1p_high h1n_high h3p_high h3n_high vdd vdd frontend
xtp0_high p0_high 0 0 vdd vdd tp0_high sky130_fd_sc_hd__inv_2
xtp1_high p1_high 0 0 vdd vdd tp1_high sky130_fd_sc_hd__inv_2
xtp2_high p2_high 0 0 vdd vdd tp2_high sky130_fd_sc_hd__inv_2
xtp3_high p3_high 0 0 vdd vdd tp3_high sky130_fd_sc_hd__inv_2
xtn0_high n0_high 0 0 vdd vdd tn0_high sky130_fd_sc_hd__inv_2
xtn1_high n1_high 0 0 vdd vdd tn1_high sky130_fd_sc_hd__inv_2
xtn2_high n2_high 0 0 vdd vdd tn2_high sky130_fd_sc_hd__inv_2
xtn3_high n3_high 0 0 vdd vdd tn3_high sky130_fd_sc_hd__inv_2

xbias_alternate vdd 0 vdd vbn_alternate vbp_alternate vbn_ring_alternate vbn_pulse_alternate bias
xring_alternate vdd 0 en vbn_ring_alternate vctrl 0 0 high high high high high
+ p0_alternate p1_alternate p2_alternate p3_alternate n0_alternate n1_alternate n2_alternate n3_alternate
+ inj_p_alternate inj_n_alternate ring
* front ends as loads, pulse low: the real one on stages 0 and 2 with its injector on stage 3, a dummy on 1 and 3
xsh0_alternate vdd 0 ck_s 0 0 0 0 vbn_alternate p0_alternate n0_alternate p2_alternate n2_alternate h0p_alternate h0n_alternate h2p_alternate h2n_alternate p3_alternate n3_alternate frontend
xsh1_alternate vdd 0 ck_s 0 0 0 0 vbn_alternate p1_alternate n1_alternate p3_alternate n3_alternate h1p_alternate h1n_alternate h3p_alternate h3n_alternate vdd vdd frontend
xtp0_alternate p0_alternate 0 0 vdd vdd tp0_alternate sky130_fd_sc_hd__inv_2
xtp1_alternate p1_alternate 0 0 vdd vdd tp1_alternate sky130_fd_sc_hd__inv_2
xtp2_alternate p2_alternate 0 0 vdd vdd tp2_alternate sky130_fd_sc_hd__inv_2
xtp3_alternate p3_alternate 0 0 vdd vdd tp3_alternate sky130_fd_sc_hd__inv_2
xtn0_alternate n0_alternate 0 0 vdd vdd tn0_alternate sky130_fd_sc_hd__inv_2
xtn1_alternate n1_alternate 0 0 vdd vdd tn1_alternate sky130_fd_sc_hd__inv_2
xtn2_alternate n2_alternate 0 0 vdd vdd tn2_alternate sky130_fd_sc_hd__inv_2
xtn3_alternate n3_alternate 0 0 vdd vdd tn3_alternate sky130_fd_sc_hd__inv_2

** initial outputs, held through the operating point and released at time zero
.ic v(p0_low)=0 v(p1_low)=0 v(p2_low)=0 v(p3_low)=0 v(n0_low)=0 v(n1_low)=0 v(n2_low)=0 v(n3_low)=0
.ic v(p0_high)={vdd} v(p1_high)={vdd} v(p2_high)={vdd} v(p3_high)={vdd}
.ic v(n0_high)={vdd} v(n1_high)={vdd} v(n2_high)={vdd} v(n3_high)={vdd}
.ic v(p0_alternate)={vdd} v(p1_alternate)=0 v(p2_alternate)={vdd} v(p3_alternate)=0
.ic v(n0_alternate)={vdd} v(n1_alternate)=0 v(n2_alternate)={vdd} v(n3_alternate)=0

.options method=trap klu
.control
set num_threads=1
save v(p0_low) v(n0_low) v(p0_high) v(n0_high) v(p0_alternate) v(n0_alternate)
tran 20p $&end_time 0 20p

* A ring runs when I = p0 - n0 rises through zero at least 8 times after check_from.
foreach state low high alternate
  let above = (v(p0_$state) - v(n0_$state)) gt 0
  let rising = above[1,length(above)-1] * (1 - above[0,length(above)-2])
  let window = time[1,length(time)-1] gt $&check_time
  let count = mean(rising * window) * length(rising)
  let start_$state = count ge 8
end
echo "start_low = $&start_low"
echo "start_high = $&start_high"
echo "start_alternate = $&start_alternate"
.endc
.end
