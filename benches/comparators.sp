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

** Schmitt comparator on a slow ramp, -80 mV to +80 mV and back over 2 us
vramp ramp_source 0 pwl(0 {level-0.08} 1u {level+0.08} 2u {level-0.08})
rramp ramp_source ramp 10k
vmid mid_source 0 {level}
rmid mid_source mid 10k
xramp vdd vss ramp mid vbn ramp_out schmitt

** Schmitt comparator stepped from -80 mV to +80 mV
vstep_p step_p_source 0 pwl(0 {level-0.04} 2.1u {level-0.04} 2.1001u {level+0.04})
vstep_n step_n_source 0 pwl(0 {level+0.04} 2.1u {level+0.04} 2.1001u {level-0.04})
rstep_p step_p_source step_p 10k
rstep_n step_n_source step_n 10k
xstep vdd vss step_p step_n vbn step_out schmitt

** PD comparator, +-0.25 mV held from 1.3 ns after each reference edge
vstrobe strobe_source 0 pulse(0 {vdd} 2.2n 100p 100p 12n 20n)
rstrobe strobe_source strobe 50
* signs by period: + - + + - - + - - +
vheld_p held_p_source 0 pwl(0 {level+tiny}
+ 21.3n {level+tiny} 21.4n {level-tiny} 41.3n {level-tiny} 41.4n {level+tiny}
+ 81.3n {level+tiny} 81.4n {level-tiny} 121.3n {level-tiny} 121.4n {level+tiny}
+ 141.3n {level+tiny} 141.4n {level-tiny} 181.3n {level-tiny} 181.4n {level+tiny})
vheld_n held_n_source 0 pwl(0 {level-tiny}
+ 21.3n {level-tiny} 21.4n {level+tiny} 41.3n {level+tiny} 41.4n {level-tiny}
+ 81.3n {level-tiny} 81.4n {level+tiny} 121.3n {level+tiny} 121.4n {level-tiny}
+ 141.3n {level-tiny} 141.4n {level+tiny} 181.3n {level+tiny} 181.4n {level-tiny})
rheld_p held_p_source held_p 10k
rheld_n held_n_source held_n 10k
xcap_p held_p vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xcap_n held_n vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xpd vdd vss strobe held_p held_n pd_sign pd_comparator

** latch and logic inputs as loads
xload_ramp ramp_out vss vss vdd_logic vdd_logic load_ramp sky130_fd_sc_hd__inv_1
xload_step step_out vss vss vdd_logic vdd_logic load_step sky130_fd_sc_hd__inv_1
xload_pd strobe pd_sign vss vss vdd_logic vdd_logic load_pd sky130_fd_sc_hd__dfxtp_1

.options method=trap
.control
set num_threads=1
tran 10p 2.12u 0 100p

* trip points, where the output crosses half the supply
let half = $&supply_volts / 2
meas tran up_time when v(ramp_out)=$&half rise=1 > /dev/null
meas tran down_time when v(ramp_out)=$&half fall=1 > /dev/null
let schmitt_trip_up_mv = 1000 * (-0.08 + 0.16 * up_time / 1e-6)
let schmitt_trip_dn_mv = 1000 * (0.08 - 0.16 * (down_time - 1e-6) / 1e-6)
meas tran step_time when v(step_out)=$&half rise=1 > /dev/null
let schmitt_delay_ns = 1e9 * (step_time - 2.1e-6)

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
