* detector pump steps for the model bench, the pump bench's four pulses 40 ns apart
.param tstop=280n
.param level=1.3 swing=0.15
.param vreset=0.9
.csparam stop_time={tstop}

** supply
vdd vdd 0 {vdd}
vss vss 0 0
vlogic vdd_logic 0 {vdd}

** bias line, the diode of the bias cell at 10 uA
ibias vdd_logic vbn_diode 10u
xdiode vbn_diode vbn_diode vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
rbias vbn_diode vbn 1k

** clocks from pulse_gen, 50 ohm and 100 ps edges
vref ref_source 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rref ref_source ref 50
vck ck_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rck ck_source ck_s 50
vstrobe strobe_source 0 pulse(0 {vdd} 2.2n 100p 100p 12n 20n)
rstrobe strobe_source strobe 50

** logic outputs, changing 0.3 ns after ck_s rises
vrst rst_source 0 pwl(0 {vdd} 61.3n {vdd} 61.4n 0)
rrst rst_source rst 50
vpdup pd_up_source 0 pwl(0 0 101.3n 0 101.4n {vdd} 121.3n {vdd} 121.4n 0)
rpdup pd_up_source pd_up 50
vpddn pd_dn_source 0 pwl(0 0 141.3n 0 141.4n {vdd} 161.3n {vdd} 161.4n 0)
rpddn pd_dn_source pd_dn 50
vmode mode_source 0 pwl(0 0 181.3n 0 181.4n {vdd})
rmode mode_source mode_fd 50
rgateup mode_source fd_gate_up 50
rgatedn mode_source fd_gate_dn 50
vvrst vrst_source 0 {vreset}
rvrst vrst_source vrst 1k

** held I and Q, through the slave switch and its capacitor
* I changes sign for two periods from 200 ns: one quadrant ahead, then back
vip ip_source 0 pwl(0 {level+swing} 201.3n {level+swing} 201.5n {level-swing} 241.3n {level-swing} 241.5n {level+swing})
vin in_source 0 pwl(0 {level-swing} 201.3n {level-swing} 201.5n {level+swing} 241.3n {level+swing} 241.5n {level-swing})
vqp qp_source 0 {level+swing}
vqn qn_source 0 {level-swing}
rip ip_source hi_p 10k
rin in_source hi_n 10k
rqp qp_source hq_p 10k
rqn qn_source hq_n 10k
xcip hi_p vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xcin hi_n vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xcqp hq_p vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xcqn hq_n vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1

** detector
xdut vdd vss ck_s strobe mode_fd fd_gate_up fd_gate_dn pd_up pd_dn hi_p hi_n hq_p hq_n
+ vrst rst vctrl i_sign q_sign pd_sign vctrl_high vctrl_low vbn detector

** logic inputs as loads
xload_i ref i_sign vss vss vdd_logic vdd_logic load_i sky130_fd_sc_hd__dfxtp_1
xload_q ref q_sign vss vss vdd_logic vdd_logic load_q sky130_fd_sc_hd__dfxtp_1
xload_pd ref pd_sign vss vss vdd_logic vdd_logic load_pd sky130_fd_sc_hd__dfxtp_1
xload_high ref vctrl_high vss vss vdd_logic vdd_logic load_high sky130_fd_sc_hd__dfxtp_1
xload_low ref vctrl_low vss vss vdd_logic vdd_logic load_low sky130_fd_sc_hd__dfxtp_1

.options method=trap
.control
set num_threads=1
tran 10p $&stop_time 0 20p

* each step less the drift of the 20 ns before it
meas tran up_before find v(vctrl) at=88n > /dev/null
meas tran up_start find v(vctrl) at=108n > /dev/null
meas tran up_end find v(vctrl) at=128n > /dev/null
meas tran dn_before find v(vctrl) at=128n > /dev/null
meas tran dn_start find v(vctrl) at=148n > /dev/null
meas tran dn_end find v(vctrl) at=168n > /dev/null
meas tran fd_dn_before find v(vctrl) at=188n > /dev/null
meas tran fd_dn_start find v(vctrl) at=208n > /dev/null
meas tran fd_dn_end find v(vctrl) at=228n > /dev/null
meas tran fd_up_before find v(vctrl) at=228n > /dev/null
meas tran fd_up_start find v(vctrl) at=248n > /dev/null
meas tran fd_up_end find v(vctrl) at=268n > /dev/null
let pd_up_mv = 1000 * (up_end - 2 * up_start + up_before)
let pd_dn_mv = 1000 * (dn_end - 2 * dn_start + dn_before)
let fd_dn_mv = 1000 * (fd_dn_end - 2 * fd_dn_start + fd_dn_before)
let fd_up_mv = 1000 * (fd_up_end - 2 * fd_up_start + fd_up_before)

echo "pd_step_up_mv = $&pd_up_mv"
echo "pd_step_dn_mv = $&pd_dn_mv"
echo "fd_step_up_mv = $&fd_up_mv"
echo "fd_step_dn_mv = $&fd_dn_mv"
.endc
.end
