* ring frequency with its bias at the code table's 800 MHz code and at the fastest and slowest codes
* benches/ring_deck.py sets the 800 MHz code as a_r1 to a_vctrl from the table's row for the corner's own
* temperature (--own-temperature), so a crossing runs the code that the corner itself found.
.include $ROOT/design/joniq.spice
.param t_enable=0.5n
.param t_measure=20n
* The end lies off every corner's step grid, because a run that ends on it can finish on a step of 1e-23 s.
.param t_stop=49.99n
.csparam measure_start={t_measure}
.csparam stop_time={t_stop}

** corner and step, 50 steps a cycle of the fastest code
* The kit's resistor corner tells the corner apart (high at slow, low at fast).
.param is_slow={sw_sky130_fd_pr__res_high_po_rs > 350}
.param is_fast={sw_sky130_fd_pr__res_high_po_rs < 300}
.param step={is_slow ? 20p : is_fast ? 12p : 16p}
.csparam step_time={step}
.csparam supply={vdd}

** supplies, the 800 MHz code's bias on its own source, ring enable
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})

** sampling clock held low through 50 ohm, pulse and beta low
vclock clock 0 0
rclock clock ck_s 50
vlow low 0 0
vhigh high 0 {vdd}

** codes: the table's, range 3 band 0 at 1.4 V, range 0 band 31 at 0.4 V
vr1 r1 0 {vdd*a_r1}
vr0 r0 0 {vdd*a_r0}
vb4 b4 0 {vdd*a_b4}
vb3 b3 0 {vdd*a_b3}
vb2 b2 0 {vdd*a_b2}
vb1 b1 0 {vdd*a_b1}
vb0 b0 0 {vdd*a_b0}
vctrl vctrl 0 {a_vctrl}
vctrl_fastest vctrl_fastest 0 1.4
vctrl_slowest vctrl_slowest 0 0.4

** three ring cores, each with its bias, loaded as in the top level
xbias_code vdd_bias 0 vdd_bias vbn_code vbp_code vbn_ring_code vbn_pulse_code bias
xcore_code vdd 0 en vbn_ring_code vbn_code vctrl r1 r0 b4 b3 b2 b1 b0 low low low ck_s low
+ hip_code hin_code hqp_code hqn_code p0_code p1_code p2_code p3_code n0_code n1_code n2_code n3_code
+ tp0_code tp1_code tp2_code tp3_code tn0_code tn1_code tn2_code tn3_code ring_core

xbias_fastest vdd 0 vdd vbn_fastest vbp_fastest vbn_ring_fastest vbn_pulse_fastest bias
xcore_fastest vdd 0 en vbn_ring_fastest vbn_fastest vctrl_fastest high high low low low low low low low low ck_s low
+ hip_fastest hin_fastest hqp_fastest hqn_fastest p0_fastest p1_fastest p2_fastest p3_fastest
+ n0_fastest n1_fastest n2_fastest n3_fastest
+ tp0_fastest tp1_fastest tp2_fastest tp3_fastest tn0_fastest tn1_fastest tn2_fastest tn3_fastest ring_core

xbias_slowest vdd 0 vdd vbn_slowest vbp_slowest vbn_ring_slowest vbn_pulse_slowest bias
xcore_slowest vdd 0 en vbn_ring_slowest vbn_slowest vctrl_slowest low low high high high high high low low low ck_s low
+ hip_slowest hin_slowest hqp_slowest hqn_slowest p0_slowest p1_slowest p2_slowest p3_slowest
+ n0_slowest n1_slowest n2_slowest n3_slowest
+ tp0_slowest tp1_slowest tp2_slowest tp3_slowest tn0_slowest tn1_slowest tn2_slowest tn3_slowest ring_core

.options method=trap klu
.control
set num_threads=1
save v(p0_code) v(n0_code) v(p0_fastest) v(n0_fastest) v(p0_slowest) v(n0_slowest)
save v(vbn_ring_code) v(vbn_code) v(vbp_code) i(vdd_bias)
tran $&step_time $&stop_time 0 $&step_time

* FREQUENCY
* Each ring is timed over the whole cycles of I that fit between measure_start and 1 ns before the end.
let window_end = stop_time - 1e-9
foreach ring code fastest slowest
  let first = -1
  let second = -1
  let last = -1
  meas tran first when v(p0_$ring)=v(n0_$ring) rise=1 td=$&measure_start > /dev/null
  meas tran second when v(p0_$ring)=v(n0_$ring) rise=2 td=$&measure_start > /dev/null
  let cycles = floor((window_end - first) / (second - first))
  let after_first = first + 10e-12
  meas tran last when v(p0_$ring)=v(n0_$ring) rise=$&cycles td=$&after_first > /dev/null
  if (first lt 0) or (second lt 0) or (last lt 0)
    echo "ring_temperature: ring $ring made too few cycles"
    quit 1
  end
  let frequency_$ring = 1e-6 * cycles / (last - first)
end
let f_code_mhz = frequency_code
let f_fastest_mhz = frequency_fastest
let f_slowest_mhz = frequency_slowest

* BIAS
meas tran vbn_ring_v avg v(vbn_ring_code) from=$&measure_start to=$&window_end > /dev/null
meas tran vbn_v avg v(vbn_code) from=$&measure_start to=$&window_end > /dev/null
meas tran vbp_v avg v(vbp_code) from=$&measure_start to=$&window_end > /dev/null
meas tran bias_current avg i(vdd_bias) from=$&measure_start to=$&window_end > /dev/null
let bias_power_mw = -1e3 * bias_current * supply

echo "f_code_mhz = $&f_code_mhz"
echo "f_fastest_mhz = $&f_fastest_mhz"
echo "f_slowest_mhz = $&f_slowest_mhz"
echo "vbn_ring_v = $&vbn_ring_v"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "bias_power_mw = $&bias_power_mw"
.endc
.end
