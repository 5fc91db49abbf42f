* detector FD pulses over 18 quadrant steps, both directions, two-quadrant steps, mode and gates
.param period=20n shift=1.3n edge=0.2n
.param level=1.3 swing=0.15
.param high={level+swing} low={level-swing}
.csparam stop_time={29*period}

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

** logic outputs
* mode_fd low in periods 22 and 23, fd_gate_dn low in period 24, fd_gate_up low from period 26
vrst rst_source 0 pwl(0 {vdd} {5*period+shift} {vdd} {5*period+shift+edge} 0)
rrst rst_source rst 50
vmode mode_source 0 pwl(0 {vdd} {22*period+shift} {vdd} {22*period+shift+edge} 0
+ {24*period+shift} 0 {24*period+shift+edge} {vdd})
rmode mode_source mode_fd 50
vgatedn gate_dn_source 0 pwl(0 {vdd} {24*period+shift} {vdd} {24*period+shift+edge} 0
+ {25*period+shift} 0 {25*period+shift+edge} {vdd})
rgatedn gate_dn_source fd_gate_dn 50
vgateup gate_up_source 0 pwl(0 {vdd} {26*period+shift} {vdd} {26*period+shift+edge} 0)
rgateup gate_up_source fd_gate_up 50
vpdup pd_up 0 0
vpddn pd_dn 0 0
vvrst vrst_source 0 0.9
rvrst vrst_source vrst 1k

** held I and Q by period, from period 10
* I: 1 0 0 1 1 1 0 0 1 0 0 1 0 0 1 0 1 0
* Q: 1 1 0 0 1 0 0 0 1 0 1 1 1 0 0 0 0 0
vip ip_source 0 pwl(0 {high}
+ {11*period+shift} {high} {11*period+shift+edge} {low} {13*period+shift} {low} {13*period+shift+edge} {high}
+ {16*period+shift} {high} {16*period+shift+edge} {low} {18*period+shift} {low} {18*period+shift+edge} {high}
+ {19*period+shift} {high} {19*period+shift+edge} {low} {21*period+shift} {low} {21*period+shift+edge} {high}
+ {22*period+shift} {high} {22*period+shift+edge} {low} {24*period+shift} {low} {24*period+shift+edge} {high}
+ {25*period+shift} {high} {25*period+shift+edge} {low} {26*period+shift} {low} {26*period+shift+edge} {high}
+ {27*period+shift} {high} {27*period+shift+edge} {low})
vin in_source 0 pwl(0 {low}
+ {11*period+shift} {low} {11*period+shift+edge} {high} {13*period+shift} {high} {13*period+shift+edge} {low}
+ {16*period+shift} {low} {16*period+shift+edge} {high} {18*period+shift} {high} {18*period+shift+edge} {low}
+ {19*period+shift} {low} {19*period+shift+edge} {high} {21*period+shift} {high} {21*period+shift+edge} {low}
+ {22*period+shift} {low} {22*period+shift+edge} {high} {24*period+shift} {high} {24*period+shift+edge} {low}
+ {25*period+shift} {low} {25*period+shift+edge} {high} {26*period+shift} {high} {26*period+shift+edge} {low}
+ {27*period+shift} {low} {27*period+shift+edge} {high})
vqp qp_source 0 pwl(0 {high}
+ {12*period+shift} {high} {12*period+shift+edge} {low} {14*period+shift} {low} {14*period+shift+edge} {high}
+ {15*period+shift} {high} {15*period+shift+edge} {low} {18*period+shift} {low} {18*period+shift+edge} {high}
+ {19*period+shift} {high} {19*period+shift+edge} {low} {20*period+shift} {low} {20*period+shift+edge} {high}
+ {23*period+shift} {high} {23*period+shift+edge} {low})
vqn qn_source 0 pwl(0 {low}
+ {12*period+shift} {low} {12*period+shift+edge} {high} {14*period+shift} {high} {14*period+shift+edge} {low}
+ {15*period+shift} {low} {15*period+shift+edge} {high} {18*period+shift} {high} {18*period+shift+edge} {low}
+ {19*period+shift} {low} {19*period+shift+edge} {high} {20*period+shift} {high} {20*period+shift+edge} {low}
+ {23*period+shift} {low} {23*period+shift+edge} {high})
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

* the pulse of period k lies between k*20 + 8 ns and (k+1)*20 + 8 ns
* expected: 1 pump up, 2 pump down, 0 no pulse
compose expected values 0 2 2 2 2 1 1 0 0 0 1 1 0 0 0 1 2 0
let fd_sequence_errors = 0
let step = 0
while step lt 18
  let start_time = (step + 10) * 20e-9 + 8e-9
  let end_time = start_time + 20e-9
  meas tran start_value find v(vctrl) at=$&start_time > /dev/null
  meas tran end_value find v(vctrl) at=$&end_time > /dev/null
  let move_mv = 1000 * (end_value - start_value)
  if expected[step] eq 0
    if abs(move_mv) gt 1
      let fd_sequence_errors = fd_sequence_errors + 1
    end
  else
    let direction = 1
    if expected[step] eq 2
      let direction = -1
    end
    let along = move_mv * direction
    if (along lt 2.5) or (along gt 5)
      let fd_sequence_errors = fd_sequence_errors + 1
    end
  end
  let step = step + 1
end

echo "fd_sequence_errors = $&fd_sequence_errors"
.endc
.end
