* detector v_ctrl flags, both thresholds of each flag on a slow ramp of the loop capacitor
.param ramp_current=0.2u
.param start=0.9 top=1.6 bottom=0.3 finish=0.8
.param loop_cap=10p
.param rise_up={(top-start)*loop_cap/ramp_current}
.param fall_down={(top-bottom)*loop_cap/ramp_current}
.param rise_end={(finish-bottom)*loop_cap/ramp_current}
.param t_release=1u t_ramp=1.2u
.param t_top={t_ramp+rise_up} t_bottom={t_top+fall_down} t_finish={t_bottom+rise_end}
.csparam stop_time={t_finish+0.2u}
.csparam supply_volts={vdd}
.csparam t_top={t_top}
.csparam t_bottom={t_bottom}
.csparam t_finish={t_finish}

** supply
vdd vdd 0 {vdd}
vss vss 0 0
vlogic vdd_logic 0 {vdd}

** bias line, the diode of the bias cell at 10 uA
ibias vdd_logic vbn_diode 10u
xdiode vbn_diode vbn_diode vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
rbias vbn_diode vbn 1k

** clocks and logic outputs at rest
* The flags are continuous-time, so the clocks are held: ck_s high makes no FD pulse, and pd_up and pd_dn are low.
vck ck_source 0 {vdd}
rck ck_source ck_s 50
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 50
vmode mode_source 0 0
rmode mode_source mode_fd 50
rgateup mode_source fd_gate_up 50
rgatedn mode_source fd_gate_dn 50
vpdup pd_up 0 0
vpddn pd_dn 0 0
vrst rst_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.1n} 0)
rrst rst_source rst 50
vvrst vrst_source 0 {start}
rvrst vrst_source vrst 1k

** held I and Q at rest, through the slave switch
vip ip_source 0 1.45
vin in_source 0 1.15
vqp qp_source 0 1.45
vqn qn_source 0 1.15
rip ip_source hi_p 10k
rin in_source hi_n 10k
rqp qp_source hq_p 10k
rqn qn_source hq_n 10k

** ramp of v_ctrl, a current into the loop capacitor: up, down through both flags, up again
iramp 0 vctrl pwl(0 0 {t_ramp} 0 {t_ramp+1n} {ramp_current} {t_top} {ramp_current}
+ {t_top+1n} {-ramp_current} {t_bottom} {-ramp_current} {t_bottom+1n} {ramp_current}
+ {t_finish} {ramp_current} {t_finish+1n} 0)

** detector
xdut vdd vss ck_s strobe mode_fd fd_gate_up fd_gate_dn pd_up pd_dn hi_p hi_n hq_p hq_n
+ vrst rst vctrl i_sign q_sign pd_sign vctrl_high vctrl_low vbn detector

** logic inputs as loads
xload_high ck_s vctrl_high vss vss vdd_logic vdd_logic load_high sky130_fd_sc_hd__dfxtp_1
xload_low ck_s vctrl_low vss vss vdd_logic vdd_logic load_low sky130_fd_sc_hd__dfxtp_1

.options method=trap
.control
set num_threads=1
tran 2n $&stop_time 0 20n

* thresholds, v_ctrl where each flag crosses half the supply
let half = $&supply_volts / 2
meas tran high_set_v find v(vctrl) when v(vctrl_high)=$&half rise=1 > /dev/null
meas tran high_clear_v find v(vctrl) when v(vctrl_high)=$&half fall=1 > /dev/null
meas tran low_set_v find v(vctrl) when v(vctrl_low)=$&half rise=1 > /dev/null
meas tran low_clear_v find v(vctrl) when v(vctrl_low)=$&half fall=1 > /dev/null
let high_hysteresis_mv = 1000 * (high_set_v - high_clear_v)
let low_hysteresis_mv = 1000 * (low_clear_v - low_set_v)

* flag states at the turning points and half-way, against the ramp's direction
let flag_state_errors = 0
meas tran top_high find v(vctrl_high) at=$&t_top > /dev/null
meas tran top_low find v(vctrl_low) at=$&t_top > /dev/null
meas tran bottom_high find v(vctrl_high) at=$&t_bottom > /dev/null
meas tran bottom_low find v(vctrl_low) at=$&t_bottom > /dev/null
meas tran start_high find v(vctrl_high) at=1.1u > /dev/null
meas tran start_low find v(vctrl_low) at=1.1u > /dev/null
meas tran end_high find v(vctrl_high) at=$&t_finish > /dev/null
meas tran end_low find v(vctrl_low) at=$&t_finish > /dev/null
if (start_high gt half) or (start_low gt half)
  let flag_state_errors = flag_state_errors + 1
end
if (top_high lt half) or (top_low gt half)
  let flag_state_errors = flag_state_errors + 1
end
if (bottom_high gt half) or (bottom_low lt half)
  let flag_state_errors = flag_state_errors + 1
end
if (end_high gt half) or (end_low gt half)
  let flag_state_errors = flag_state_errors + 1
end

* kickback, the step of v_ctrl across each flag edge less the ramp over the same time
meas tran edge_1 when v(vctrl_high)=$&half rise=1 > /dev/null
meas tran edge_2 when v(vctrl_high)=$&half fall=1 > /dev/null
meas tran edge_3 when v(vctrl_low)=$&half rise=1 > /dev/null
meas tran edge_4 when v(vctrl_low)=$&half fall=1 > /dev/null
let kick_uv = 0
foreach edge edge_1 edge_2 edge_3 edge_4
  let t_edge = $edge
  let t_before = t_edge - 400e-9
  let t_early = t_edge - 1200e-9
  let t_after = t_edge + 400e-9
  meas tran v_early find v(vctrl) at=$&t_early > /dev/null
  meas tran v_before find v(vctrl) at=$&t_before > /dev/null
  meas tran v_after find v(vctrl) at=$&t_after > /dev/null
  let kick = 1e6 * abs((v_after - v_before) - (v_before - v_early))
  if kick gt kick_uv
    let kick_uv = kick
  end
end

echo "high_set_v = $&high_set_v"
echo "high_clear_v = $&high_clear_v"
echo "low_set_v = $&low_set_v"
echo "low_clear_v = $&low_clear_v"
echo "high_hysteresis_mv = $&high_hysteresis_mv"
echo "low_hysteresis_mv = $&low_hysteresis_mv"
echo "flag_state_errors = $&flag_state_errors"
echo "kick_uv = $&kick_uv"
.endc
.end
