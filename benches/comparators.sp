* detector comparators, Schmitt trip points and delay, PD comparator at 0.25 mV
.param level=1.3
.param tiny=0.25m
.csparam supply_volts={vdd}

** supply
vdd vdd 0 {vdd}
vss vss 0 0
vlogic vdd_logic 0 {vdd}

** bias line, the diode of the bias cell at 10 uA
ibias vdd_logic vbn_diode 10u
xdiode vbn_diode vbn_diode vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
rbias vbn_diode vbn 1k

** clocks from pulse_gen, 50 ohm and 100 ps edges
* ck_s stays low, so the new-quadrant latch is transparent and i_sign follows the I Schmitt comparator.
vck ck_source 0 0
rck ck_source ck_s 50
* ten strobes, one each reference period up to 200 ns
vstrobe strobe_source 0 pwl(0 0
+ 2.2n 0 2.3n {vdd} 14.3n {vdd} 14.4n 0 22.2n 0 22.3n {vdd} 34.3n {vdd} 34.4n 0
+ 42.2n 0 42.3n {vdd} 54.3n {vdd} 54.4n 0 62.2n 0 62.3n {vdd} 74.3n {vdd} 74.4n 0
+ 82.2n 0 82.3n {vdd} 94.3n {vdd} 94.4n 0 102.2n 0 102.3n {vdd} 114.3n {vdd} 114.4n 0
+ 122.2n 0 122.3n {vdd} 134.3n {vdd} 134.4n 0 142.2n 0 142.3n {vdd} 154.3n {vdd} 154.4n 0
+ 162.2n 0 162.3n {vdd} 174.3n {vdd} 174.4n 0 182.2n 0 182.3n {vdd} 194.3n {vdd} 194.4n 0)
rstrobe strobe_source strobe 50

** logic outputs at rest
vmode mode_source 0 0
rmode mode_source mode_fd 50
rgateup mode_source fd_gate_up 50
rgatedn mode_source fd_gate_dn 50
vpdup pd_up 0 0
vpddn pd_dn 0 0
vrst rst_source 0 0
rrst rst_source rst 50
vvrst vrst_source 0 0.9
rvrst vrst_source vrst 1k

** held I, through the slave switch and its capacitor
* PD signs by period up to 200 ns: + - + + - - + - - +, each input 0.25 mV off the level
* Schmitt ramp from -80 mV at 300 ns to +80 mV at 1.3 us and back at 2.3 us, then a step to +80 mV at 2.4 us
vheld_p held_p_source 0 pwl(0 {level+tiny}
+ 21.3n {level+tiny} 21.4n {level-tiny} 41.3n {level-tiny} 41.4n {level+tiny}
+ 81.3n {level+tiny} 81.4n {level-tiny} 121.3n {level-tiny} 121.4n {level+tiny}
+ 141.3n {level+tiny} 141.4n {level-tiny} 181.3n {level-tiny} 181.4n {level+tiny}
+ 201.3n {level+tiny} 300n {level-0.04} 1.3u {level+0.04} 2.3u {level-0.04}
+ 2.4u {level-0.04} 2.4001u {level+0.04})
vheld_n held_n_source 0 pwl(0 {level-tiny}
+ 21.3n {level-tiny} 21.4n {level+tiny} 41.3n {level+tiny} 41.4n {level-tiny}
+ 81.3n {level-tiny} 81.4n {level+tiny} 121.3n {level+tiny} 121.4n {level-tiny}
+ 141.3n {level-tiny} 141.4n {level+tiny} 181.3n {level+tiny} 181.4n {level-tiny}
+ 201.3n {level-tiny} 300n {level+0.04} 1.3u {level-0.04} 2.3u {level+0.04}
+ 2.4u {level+0.04} 2.4001u {level-0.04})
rheld_p held_p_source hi_p 10k
rheld_n held_n_source hi_n 10k
xcap_p hi_p vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xcap_n hi_n vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1

** held Q at rest
vqp hq_p 0 {level+0.15}
vqn hq_n 0 {level-0.15}

** detector
xdut vdd vss ck_s strobe mode_fd fd_gate_up fd_gate_dn pd_up pd_dn hi_p hi_n hq_p hq_n
+ vrst rst vctrl i_sign q_sign pd_sign vctrl_high vctrl_low vbn detector

** logic inputs as loads
xload_i strobe i_sign vss vss vdd_logic vdd_logic load_i sky130_fd_sc_hd__dfxtp_1
xload_q strobe q_sign vss vss vdd_logic vdd_logic load_q sky130_fd_sc_hd__dfxtp_1
xload_pd strobe pd_sign vss vss vdd_logic vdd_logic load_pd sky130_fd_sc_hd__dfxtp_1
xload_high strobe vctrl_high vss vss vdd_logic vdd_logic load_high sky130_fd_sc_hd__dfxtp_1
xload_low strobe vctrl_low vss vss vdd_logic vdd_logic load_low sky130_fd_sc_hd__dfxtp_1

.options method=trap
.control
set num_threads=1
* At ff, 1.71 V, 100 C a 100 ps step gave 4 wrong PD decisions and a 20 ps step none.
tran 10p 2.42u 0 20p

* Schmitt trip points, where i_sign crosses half the supply on the ramp
let half = $&supply_volts / 2
meas tran up_time when v(i_sign)=$&half rise=1 td=300n > /dev/null
meas tran down_time when v(i_sign)=$&half fall=1 td=1.3u > /dev/null
let schmitt_trip_up_mv = 1000 * (-0.08 + 0.16 * (up_time - 0.3e-6) / 1e-6)
let schmitt_trip_dn_mv = 1000 * (0.08 - 0.16 * (down_time - 1.3e-6) / 1e-6)
meas tran step_time when v(i_sign)=$&half rise=1 td=2.4u > /dev/null
let schmitt_delay_ns = 1e9 * (step_time - 2.4e-6)

* PD decisions in mid-period against the signs applied, the first one after the operating point left out
compose expected values 1 0 1 1 0 0 1 0 0 1
let pd_sign_errors = 0
let period = 1
while period lt 10
  let sample_time = period * 20e-9 + 10e-9
  meas tran decision find v(pd_sign) at=$&sample_time > /dev/null
  if abs(decision / $&supply_volts - expected[period]) gt 0.5
    let pd_sign_errors = pd_sign_errors + 1
  end
  let period = period + 1
end
meas tran pd_fall trig v(strobe) val=$&half rise=5 targ v(pd_sign) val=$&half fall=1 td=80n > /dev/null
meas tran pd_rise trig v(strobe) val=$&half rise=3 targ v(pd_sign) val=$&half rise=1 td=40n > /dev/null
let pd_delay_ps = 1e12 * max(pd_fall, pd_rise)

echo "schmitt_trip_up_mv = $&schmitt_trip_up_mv"
echo "schmitt_trip_dn_mv = $&schmitt_trip_dn_mv"
echo "schmitt_delay_ns = $&schmitt_delay_ns"
echo "pd_sign_errors = $&pd_sign_errors"
echo "pd_delay_ps = $&pd_delay_ps"
.endc
.end
