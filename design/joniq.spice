* JONIQ top level, 800 MHz realigned ring synthesizer without its logic

* INJECTOR OUTPUT DUMMY
* The injector's two steering switches as a ring output sees them between windows, held off. One end of
* each sits on its rail, because the far side of the real switch is behind an off channel.
.subckt injector_dummy vdd vss out_p out_n
XMWPN vss vss out_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMWPP out_p vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMWNN vss vss out_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMWNP out_n vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
.ends injector_dummy

* RING CORE
* The ring with every load it carries: the front end on stages 0, 2 and 3, dummy sample-and-holds on
* stages 1 and 3, a dummy of the injector's output on stage 1, one window-gate input on every output (the
* front end's own on stages 0, 2 and 3) and one kit inv_2 tap buffer on every output. Blocks that follow
* the ring read the buffered taps, so every output sees the same load, and the ring benches instance this
* same core.
.subckt ring_core vdd vss en vbn_ring vbn vctrl range[1] range[0] band[4] band[3] band[2] band[1] band[0]
+ beta[2] beta[1] beta[0] ck_s pulse hi_p hi_n hq_p hq_n
+ p0 p1 p2 p3 n0 n1 n2 n3 tap_p0 tap_p1 tap_p2 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3

xring vdd vss en vbn_ring vctrl range[1] range[0] band[4] band[3] band[2] band[1] band[0]
+ p0 p1 p2 p3 n0 n1 n2 n3 inj_p inj_n ring

xfrontend vdd vss ck_s pulse beta[2] beta[1] beta[0] range[1] range[0] vbn vbn_ring p0 n0 p2 n2
+ hi_p hi_n hq_p hq_n inj_p inj_n frontend

* Dummy sample-and-holds and window-gate inputs keep the load of every ring output equal.
xdummy_sh1 vdd vss ck_s vbn p1 n1 dummy1_p dummy1_n sample_hold
xdummy_sh3 vdd vss ck_s vbn p3 n3 dummy3_p dummy3_n sample_hold
xload_p1 vdd vss p1 window_load
xload_n1 vdd vss n1 window_load

* A load on stage 1 moves the quadrature error as much as the same load on stage 3 and the other way, while
* stages 0 and 2 hardly move it. Stage 1 therefore carries a held-off copy of the injector's output and the
* injector's route (2 fF in the front end, 4 fF here), as stage 3 does.
xdummy_inj1 vdd vss p1 n1 injector_dummy
cw_dummy_p1 p1 vss 6f
cw_dummy_n1 n1 vss 6f

xtap_p0 p0 vss vss vdd vdd tap_p0 sky130_fd_sc_hd__inv_2
xtap_p1 p1 vss vss vdd vdd tap_p1 sky130_fd_sc_hd__inv_2
xtap_p2 p2 vss vss vdd vdd tap_p2 sky130_fd_sc_hd__inv_2
xtap_p3 p3 vss vss vdd vdd tap_p3 sky130_fd_sc_hd__inv_2
xtap_n0 n0 vss vss vdd vdd tap_n0 sky130_fd_sc_hd__inv_2
xtap_n1 n1 vss vss vdd vdd tap_n1 sky130_fd_sc_hd__inv_2
xtap_n2 n2 vss vss vdd vdd tap_n2 sky130_fd_sc_hd__inv_2
xtap_n3 n3 vss vss vdd vdd tap_n3 sky130_fd_sc_hd__inv_2

cw_hi_p hi_p vss 6f
cw_hi_n hi_n vss 6f
cw_hq_p hq_p vss 6f
cw_hq_n hq_n vss 6f
cw_inj_p inj_p vss 4f
cw_inj_n inj_n vss 4f
cw_vbn_ring vbn_ring vss 4f
.ends ring_core

.subckt joniq vdd vss ref en_bias en_ring rst vrst range[1] range[0] band[4] band[3] band[2] band[1] band[0]
+ beta[2] beta[1] beta[0] mode_fd fd_gate_up fd_gate_dn pd_up pd_dn
+ ck_s clk_div out vctrl i_sign q_sign pd_sign vctrl_high vctrl_low

* BIAS
xbias vdd vss en_bias vbn vbp vbn_ring vbn_pulse bias

* RING AND FRONT END
xcore vdd vss en_ring vbn_ring vbn vctrl range[1] range[0] band[4] band[3] band[2] band[1] band[0]
+ beta[2] beta[1] beta[0] ck_s pulse hi_p hi_n hq_p hq_n
+ p0 p1 p2 p3 n0 n1 n2 n3 tap_p0 tap_p1 tap_p2 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3 ring_core

* PULSE GENERATOR
* tap_p1 rises as p1 falls, half a ring cycle before the stage-2 crossing that opens the window.
xpulse_gen vdd vss ref vbn_pulse tap_p1 ck_s pulse strobe pulse_gen

* DETECTOR
xdetector vdd vss ck_s strobe mode_fd fd_gate_up fd_gate_dn pd_up pd_dn hi_p hi_n hq_p hq_n
+ vrst rst vctrl i_sign q_sign pd_sign vctrl_high vctrl_low vbn detector

* PRESCALER AND OUTPUT
xprescaler vdd vss tap_n3 clk_div prescaler
xout_buffer vdd vss tap_p3 out out_buffer

* WIRE LOADS
* Estimated at 0.1 fF per um from the floorplan sketch: front end beside stage 0 and 2, detector below it.
cw_ck_s ck_s vss 10f
cw_pulse pulse vss 6f
cw_strobe strobe vss 8f
cw_vctrl vctrl vss 8f
cw_vbn vbn vss 10f
cw_clk_div clk_div vss 5f
.ends joniq
