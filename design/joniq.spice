* JONIQ top level, 800 MHz realigned ring synthesizer without its logic

.subckt joniq vdd vss ref en_bias en_ring rst vrst range[1] range[0] band[4] band[3] band[2] band[1] band[0]
+ beta[2] beta[1] beta[0] mode_fd fd_gate_up fd_gate_dn pd_up pd_dn
+ ck_s clk_div out vctrl i_sign q_sign pd_sign

* BIAS
xbias vdd vss en_bias vbn vbp vbn_ring vbn_pulse bias

* RING
xring vdd vss en_ring vbn_ring vctrl range[1] range[0] band[4] band[3] band[2] band[1] band[0]
+ p0 p1 p2 p3 n0 n1 n2 n3 inj_p inj_n ring

* FRONT END
xfrontend vdd vss ck_s pulse beta[2] beta[1] beta[0] vbn p0 n0 p2 n2
+ hi_p hi_n hq_p hq_n inj_p inj_n frontend

* Dummy sample-and-holds keep the load of every ring output equal.
xdummy_sh1 vdd vss ck_s vbn p1 n1 dummy1_p dummy1_n sample_hold
xdummy_sh3 vdd vss ck_s vbn p3 n3 dummy3_p dummy3_n sample_hold

* RING TAPS
xtap_p0 p0 vss vss vdd vdd tap_p0 sky130_fd_sc_hd__inv_2
xtap_n0 n0 vss vss vdd vdd tap_n0 sky130_fd_sc_hd__inv_2
xtap_n1 n1 vss vss vdd vdd tap_n1 sky130_fd_sc_hd__inv_2
xtap_p2 p2 vss vss vdd vdd tap_p2 sky130_fd_sc_hd__inv_2
xtap_n2 n2 vss vss vdd vdd tap_n2 sky130_fd_sc_hd__inv_2

* PULSE GENERATOR
xpulse_gen vdd vss ref vbn_pulse p1 ck_s pulse strobe pulse_gen

* DETECTOR
xdetector vdd vss ck_s strobe mode_fd fd_gate_up fd_gate_dn pd_up pd_dn hi_p hi_n hq_p hq_n
+ vrst rst vctrl i_sign q_sign pd_sign vbn detector

* PRESCALER AND OUTPUT
xprescaler vdd vss p3 clk_div prescaler
xout_buffer vdd vss n3 out out_buffer

* WIRE LOADS
* Estimated at 0.1 fF per um from the floorplan sketch: front end beside stage 0 and 2, detector below it.
cw_hi_p hi_p vss 6f
cw_hi_n hi_n vss 6f
cw_hq_p hq_p vss 6f
cw_hq_n hq_n vss 6f
cw_inj_p inj_p vss 4f
cw_inj_n inj_n vss 4f
cw_ck_s ck_s vss 10f
cw_pulse pulse vss 6f
cw_strobe strobe vss 8f
cw_vctrl vctrl vss 8f
cw_vbn vbn vss 10f
cw_vbn_ring vbn_ring vss 4f
cw_clk_div clk_div vss 5f
.ends joniq
