* ring quadrature error at the code table's 600 and 800 MHz codes, five cycles at 10 ps
* benches/ring_deck.py sets the codes of ring a (600 MHz) and ring b (800 MHz) as a_r1 to a_vctrl and
* b_r1 to b_vctrl, from the table's row for this run's corner and temperature.
.include $ROOT/design/joniq.spice
.param settle=16n
.param stop_time=30n
.param step=10p
.param trim_stop_time=23n
.param trim_step_time=25p
.csparam settle_time={settle}
.csparam stop={stop_time}
.csparam step_time={step}
.csparam trim_stop={trim_stop_time}
.csparam trim_step={trim_step_time}
.csparam supply={vdd}

.csparam a_vctrl_table={a_vctrl}
.csparam b_vctrl_table={b_vctrl}

** supply and enable
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})

** sampling clock held low through 50 ohm, pulse and beta low
vclock clock 0 0
rclock clock ck_s 50
vlow low 0 0

** code sources
va_r1 a_r1 0 {vdd*a_r1}
va_r0 a_r0 0 {vdd*a_r0}
va_b4 a_b4 0 {vdd*a_b4}
va_b3 a_b3 0 {vdd*a_b3}
va_b2 a_b2 0 {vdd*a_b2}
va_b1 a_b1 0 {vdd*a_b1}
va_b0 a_b0 0 {vdd*a_b0}
va_vctrl a_vctrl 0 {a_vctrl}
vb_r1 b_r1 0 {vdd*b_r1}
vb_r0 b_r0 0 {vdd*b_r0}
vb_b4 b_b4 0 {vdd*b_b4}
vb_b3 b_b3 0 {vdd*b_b3}
vb_b2 b_b2 0 {vdd*b_b2}
vb_b1 b_b1 0 {vdd*b_b1}
vb_b0 b_b0 0 {vdd*b_b0}
vb_vctrl b_vctrl 0 {b_vctrl}

** ring a with its bias, loaded as in the top level
xbias_a vdd 0 vdd vbn_a vbp_a vbn_ring_a vbn_pulse_a bias
xcore_a vdd 0 en vbn_ring_a vbn_a a_vctrl a_r1 a_r0 a_b4 a_b3 a_b2 a_b1 a_b0 low low low ck_s low
+ a_hi_p a_hi_n a_hq_p a_hq_n p0_a p1_a p2_a p3_a n0_a n1_a n2_a n3_a
+ a_tap_p0 a_tap_p1 a_tap_p2 a_tap_p3 a_tap_n0 a_tap_n1 a_tap_n2 a_tap_n3 ring_core

** ring b with its bias, loaded as in the top level
xbias_b vdd 0 vdd vbn_b vbp_b vbn_ring_b vbn_pulse_b bias
xcore_b vdd 0 en vbn_ring_b vbn_b b_vctrl b_r1 b_r0 b_b4 b_b3 b_b2 b_b1 b_b0 low low low ck_s low
+ b_hi_p b_hi_n b_hq_p b_hq_n p0_b p1_b p2_b p3_b n0_b n1_b n2_b n3_b
+ b_tap_p0 b_tap_p1 b_tap_p2 b_tap_p3 b_tap_n0 b_tap_n1 b_tap_n2 b_tap_n3 ring_core

.options method=trap klu
.control
set num_threads=1
save v(p0_a) v(n0_a) v(p2_a) v(n2_a) v(p0_b) v(n0_b) v(p2_b) v(n2_b) i(v.xcore_b.xring.vsupply)

* VCTRL TRIM
* Mismatch moves each ring by about 1.5%, so two short runs at the table's vctrl and 0.1 V above it
* give one secant step to the target, bounded to 0.3 V. The table must still bring the ring within 3%.
* Vectors live in the plot of their run, so the frequencies pass between runs as variables.
tran $&trim_step $&trim_stop 0 $&trim_step
meas tran ta1 when v(p0_a)=v(n0_a) rise=1 td=$&settle_time > /dev/null
meas tran ta4 when v(p0_a)=v(n0_a) rise=4 td=$&settle_time > /dev/null
meas tran tb1 when v(p0_b)=v(n0_b) rise=1 td=$&settle_time > /dev/null
meas tran tb4 when v(p0_b)=v(n0_b) rise=4 td=$&settle_time > /dev/null
let fa = 3 / (ta4 - ta1)
let fb = 3 / (tb4 - tb1)
set fa0 = "$&fa"
set fb0 = "$&fb"
let va = a_vctrl_table + 0.1
let vb = b_vctrl_table + 0.1
alter va_vctrl dc = $&va
alter vb_vctrl dc = $&vb

tran $&trim_step $&trim_stop 0 $&trim_step
meas tran ta1 when v(p0_a)=v(n0_a) rise=1 td=$&settle_time > /dev/null
meas tran ta4 when v(p0_a)=v(n0_a) rise=4 td=$&settle_time > /dev/null
meas tran tb1 when v(p0_b)=v(n0_b) rise=1 td=$&settle_time > /dev/null
meas tran tb4 when v(p0_b)=v(n0_b) rise=4 td=$&settle_time > /dev/null
let fa1 = 3 / (ta4 - ta1)
let fb1 = 3 / (tb4 - tb1)
let va_trim = 0.1 * (600e6 - $fa0) / (fa1 - $fa0)
let vb_trim = 0.1 * (800e6 - $fb0) / (fb1 - $fb0)
let va_trim = (va_trim gt 0.3) * 0.3 - (va_trim lt -0.3) * 0.3 + (abs(va_trim) le 0.3) * va_trim
let vb_trim = (vb_trim gt 0.3) * 0.3 - (vb_trim lt -0.3) * 0.3 + (abs(vb_trim) le 0.3) * vb_trim
let va = a_vctrl_table + va_trim
let vb = b_vctrl_table + vb_trim
let va = (va gt 1.4) * 1.4 + (va lt 0.4) * 0.4 + (va le 1.4) * (va ge 0.4) * va
let vb = (vb gt 1.4) * 1.4 + (vb lt 0.4) * 0.4 + (vb le 1.4) * (vb ge 0.4) * vb
let vctrl_trim_600_mv = 1e3 * (va - a_vctrl_table)
let vctrl_trim_800_mv = 1e3 * (vb - b_vctrl_table)
set trim_600 = "$&vctrl_trim_600_mv"
set trim_800 = "$&vctrl_trim_800_mv"
alter va_vctrl dc = $&va
alter vb_vctrl dc = $&vb

tran $&step_time $&stop 0 $&step_time

* QUADRATURE AND FREQUENCY
* Six rising crossings of I after the settling time, each with the next rising crossing of Q,
* give five delays in degrees of their own cycle.
foreach ring a b
  let sum = 0
  let cycle = 1
  while cycle le 5
    let next = cycle + 1
    meas tran i_now when v(p0_$ring)=v(n0_$ring) rise=$&cycle td=$&settle_time > /dev/null
    meas tran i_next when v(p0_$ring)=v(n0_$ring) rise=$&next td=$&settle_time > /dev/null
    meas tran q_next when v(p2_$ring)=v(n2_$ring) rise=1 td=$&i_now > /dev/null
    let sum = sum + 360 * (q_next - i_now) / (i_next - i_now)
    let cycle = cycle + 1
  end
  meas tran i_first when v(p0_$ring)=v(n0_$ring) rise=1 td=$&settle_time > /dev/null
  meas tran i_last when v(p0_$ring)=v(n0_$ring) rise=6 td=$&settle_time > /dev/null
  let error_$ring = sum / 5 - 90
  let f_$ring = 5 / (i_last - i_first)
end
meas tran i_ring avg i(v.xcore_b.xring.vsupply) from=$&settle_time to=$&stop > /dev/null
let ring_power_mw = 1e3 * supply * i_ring

* FREQUENCY AGAINST THE TABLE
* A trimmed ring more than 3% off the frequency that its code was tuned for fails frequency_error_pct,
* its own row, so a wiring fault that moves the ring is caught there even where its quadrature holds.
let f_600_error_pct = 100 * (f_a / 600e6 - 1)
let f_800_error_pct = 100 * (f_b / 800e6 - 1)
if abs(f_600_error_pct) gt abs(f_800_error_pct)
  let frequency_error_pct = f_600_error_pct
else
  let frequency_error_pct = f_800_error_pct
end
echo "f_600_error_pct = $&f_600_error_pct"
echo "f_800_error_pct = $&f_800_error_pct"
echo "frequency_error_pct = $&frequency_error_pct"

if abs(error_a) gt abs(error_b)
  let quad_error_deg = error_a
else
  let quad_error_deg = error_b
end
echo "vctrl_trim_600_mv = $trim_600"
echo "vctrl_trim_800_mv = $trim_800"
echo "quad_error_600_deg = $&error_a"
echo "quad_error_800_deg = $&error_b"
echo "ring_power_mw = $&ring_power_mw"
echo "quad_error_deg = $&quad_error_deg"
.endc
.end
