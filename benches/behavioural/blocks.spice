* JONIQ behavioural blocks, same names and ports as the transistor cells
* Used only to close the loop before the transistor cells; never signed off.

** BIAS
* Ideal currents into diode devices of the bias convention sizes.
.subckt bias vdd vss en vbn vbp vbn_ring vbn_pulse
ien_n vdd vbn dc 10u
xmn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
ien_p vbp vss dc 10u
xmp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
ien_r vdd vbn_ring dc 200u
xmr vbn_ring vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
ien_q vdd vbn_pulse dc 5u
xmq vbn_pulse vbn_pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bias

** RING
* Phase is carried as the offset from fnom, so that the integrator node stays small.
* Injected current acts through the slope of the injected stage, as an impulse sensitivity.
.subckt ring vdd vss en vbn_ring vctrl r1 r0 b4 b3 b2 b1 b0 p0 p1 p2 p3 n0 n1 n2 n3 inj_p inj_n
+ fnom=800e6 fcentre=800e6 kv=0.12 step=0.015 rstep=1.2 rcentre=2 bcentre=12 sharp=3 cnode=60f
bfreq offset 0 v = -fnom/1e6 + fcentre/1e6 * exp(ln(rstep)*(2*(v(r1)>0.9) + (v(r0)>0.9) - rcentre))
+ / (1 + step*(16*(v(b4)>0.9) + 8*(v(b3)>0.9) + 4*(v(b2)>0.9) + 2*(v(b1)>0.9) + (v(b0)>0.9) - bcentre))
+ * (1 + kv*(v(vctrl)-0.9))
* Frequency offset in MHz on node offset; phi in cycles.
cphi phi 0 1n
rphi phi 0 1e15
* Every current into the injected nodes moves the phase, wire loads included, as in a real stage.
bphi 0 phi i = 1n * (1e6*v(offset) + (i(vinjp) - i(vinjn)) * v(slope3) / (cnode * 0.9 * 2 * pi * sharp))
bslope3 slope3 0 v = -2*pi*sharp*cos(2*pi*((fnom*time + v(phi))-0.375)) * (1 - pwr(tanh(sharp*sin(2*pi*((fnom*time + v(phi))-0.375))), 2)) / (2*pi*sharp)
bp0 p0 0 v = 0.9*(1 + tanh(sharp*sin(2*pi*((fnom*time + v(phi))))))
bn0 n0 0 v = 0.9*(1 - tanh(sharp*sin(2*pi*((fnom*time + v(phi))))))
bp1 p1 0 v = 0.9*(1 - tanh(sharp*sin(2*pi*((fnom*time + v(phi))-0.125))))
bn1 n1 0 v = 0.9*(1 + tanh(sharp*sin(2*pi*((fnom*time + v(phi))-0.125))))
bp2 p2 0 v = 0.9*(1 + tanh(sharp*sin(2*pi*((fnom*time + v(phi))-0.25))))
bn2 n2 0 v = 0.9*(1 - tanh(sharp*sin(2*pi*((fnom*time + v(phi))-0.25))))
bp3 p3x 0 v = 0.9*(1 - tanh(sharp*sin(2*pi*((fnom*time + v(phi))-0.375))))
bn3 n3x 0 v = 0.9*(1 + tanh(sharp*sin(2*pi*((fnom*time + v(phi))-0.375))))
rp3 p3x p3 1
rn3 n3x n3 1
vinjp inj_p p3x 0
vinjn inj_n n3x 0
.ends ring

** SAMPLE AND HOLD
.subckt sample_hold vdd vss ck_s vbn in_p in_n out_p out_n
.model swbeh sw vt=0.9 vh=0.01 ron=200 roff=1e12
bin inbuf 0 v = v(in_p) - v(in_n)
bckb ckb 0 v = 1.8 - v(ck_s)
smaster inbuf master ckb 0 swbeh off
cmaster master 0 50f
* The loop bench probes ck, m_p and m_n, as in the transistor cell.
bck ck 0 v = v(ck_s)
bm_p m_p 0 v = 0.9 + v(master)/2
bm_n m_n 0 v = 0.9 - v(master)/2
bmbuf mbuf 0 v = v(master)
sslave mbuf slave ck_s 0 swbeh off
cslave slave 0 50f
bout_p out_p 0 v = 0.9 + v(slave)/4
bout_n out_n 0 v = 0.9 - v(slave)/4
.ends sample_hold

** INJECTOR AND FRONT END
* Tanh pair: differential current gm*vin below saturation, tail split evenly at zero input.
.subckt frontend vdd vss ck_s pulse bt2 bt1 bt0 vbn i_p i_n q_p q_n hi_p hi_n hq_p hq_n inj_p inj_n
+ gm=104u tail=100u
x_i vdd vss ck_s vbn i_p i_n hi_p hi_n sample_hold
x_q vdd vss ck_s vbn q_p q_n hq_p hq_n sample_hold
bcode code 0 v = 4*(v(bt2)>0.9) + 2*(v(bt1)>0.9) + (v(bt0)>0.9)
bgate gate 0 v = (v(pulse)>0.9) * (3.5 + v(code)) / 6.5
binj_p inj_p 0 i = v(gate) * (tail/2) * (1 + tanh(gm*(v(hi_p)-v(hi_n))/tail))
binj_n inj_n 0 i = v(gate) * (tail/2) * (1 - tanh(gm*(v(hi_p)-v(hi_n))/tail))
.ends frontend

** PULSE GENERATOR
* The pulse opens at the first rising edge of the tap after the settling delay and closes on its falling edge.
.subckt pulse_gen vdd vss ref vbn_pulse tap ck_s pulse strobe
.model adcbeh adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dacbeh dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model settle d_buffer(rise_delay=600p fall_delay=600p)
.model invbeh d_inverter(rise_delay=10p fall_delay=10p)
.model ffbeh d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model andbeh d_and(rise_delay=10p fall_delay=10p)
.model bufbeh d_buffer(rise_delay=50p fall_delay=50p)
aref [ref tap] [dref dtap] adcbeh
awin dref dwin settle
atapb dtap dtapb invbeh
aff_a dwin dtap zero zero da dan ffbeh
aff_b da dtapb zero zero db dbn ffbeh
apulse [da dbn] dpulse andbeh
acks dref dcks bufbeh
aout [dpulse db dcks] [pulse strobe ck_s] dacbeh
azero zero zerogen
.model zerogen d_pulldown
.ends pulse_gen

** DETECTOR
* PD and quadrant signs latched at the strobe, PD charge 2.6 fC an assertion, FD path and v_ctrl flags left out.
.subckt detector vdd vss ck_s strobe mode_fd fd_gate_up fd_gate_dn pd_up pd_dn hi_p hi_n hq_p hq_n vrst rst vctrl i_sign q_sign pd_sign vctrl_high vctrl_low vbn
.model adcbeh adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dacbeh dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model ffbeh d_dff(clk_delay=50p set_delay=50p reset_delay=50p)
.model swbeh sw vt=0.9 vh=0.01 ron=100 roff=1e12
bsign_i sign_i 0 v = 1.8*(v(hi_p) > v(hi_n))
bsign_q sign_q 0 v = 1.8*(v(hq_p) > v(hq_n))
aadc [strobe sign_i sign_q] [dstrobe dsi dsq] adcbeh
aff_i dsi dstrobe zero zero di din ffbeh
aff_q dsq dstrobe zero zero dq dqn ffbeh
azero zero zerogen
.model zerogen d_pulldown
aout [di dq di zero zero] [i_sign q_sign pd_sign vctrl_high vctrl_low] dacbeh
cloop vctrl 0 10p
srst vrst vctrl rst 0 swbeh off
bpump 0 vctrl i = 0.13u*((v(pd_up)>0.9) - (v(pd_dn)>0.9))
.ends detector

** PRESCALER
.subckt prescaler vdd vss in clk_div
.model adcbeh adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dacbeh dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model tffbeh d_tff(clk_delay=50p set_delay=50p reset_delay=50p)
.model onegen d_pullup
aadc [in] [din] adcbeh
aone one onegen
azero zero zerogen
.model zerogen d_pulldown
at1 one din zero zero q1 q1n tffbeh
at2 one q1n zero zero q2 q2n tffbeh
at3 one q2n zero zero q3 q3n tffbeh
aout [q3] [clk_div] dacbeh
.ends prescaler

** OUTPUT BUFFER
.subckt out_buffer vdd vss in out
bout outx 0 v = 0.9*(1 - tanh(20*(v(in)-0.9)))
rout outx out 100
.ends out_buffer
