* ring frequency drift after en, free-running at the code table's 800 MHz code
* benches/ring_deck.py sets the code as a_r1 to a_vctrl, from the table's row for this run's corner and
* temperature.
.include $ROOT/design/joniq.spice
.param t_enable=0.5n
.param t_stop=401n
.param step=25p
.csparam enable_time={t_enable}
.csparam stop_time={t_stop}
.csparam step_time={step}

** supply, bias on from the start, ring enable
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})

** sampling clock held low through 50 ohm, pulse and beta low
vclock clock 0 0
rclock clock ck_s 50
vlow low 0 0

** code sources
vr1 r1 0 {vdd*a_r1}
vr0 r0 0 {vdd*a_r0}
vb4 b4 0 {vdd*a_b4}
vb3 b3 0 {vdd*a_b3}
vb2 b2 0 {vdd*a_b2}
vb1 b1 0 {vdd*a_b1}
vb0 b0 0 {vdd*a_b0}
vctrl vctrl 0 {a_vctrl}

** ring with its bias, loaded as in the top level
xbias vdd 0 vdd vbn vbp vbn_ring vbn_pulse bias
xcore vdd 0 en vbn_ring vbn vctrl r1 r0 b4 b3 b2 b1 b0 low low low ck_s low
+ hi_p hi_n hq_p hq_n p0 p1 p2 p3 n0 n1 n2 n3
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3 ring_core

.options method=trap klu
.control
set num_threads=1
save v(p0) v(n0)
tran $&step_time $&stop_time 0 $&step_time

* FREQUENCY IN TWO WINDOWS
* The same whole number of cycles, as many as fit in 35 ns, is timed from the first rising crossing
* of I after 40 ns and after 360 ns from en, so both windows lie within 40 to 80 and 360 to 400 ns.
let early_start = enable_time + 40e-9
let late_start = enable_time + 360e-9
meas tran early_0 when v(p0)=v(n0) rise=1 td=$&early_start > /dev/null
meas tran early_1 when v(p0)=v(n0) rise=2 td=$&early_start > /dev/null
let cycles = floor(35e-9 / (early_1 - early_0))
let early_after = early_0 + 10e-12
meas tran early_n when v(p0)=v(n0) rise=$&cycles td=$&early_after > /dev/null
meas tran late_0 when v(p0)=v(n0) rise=1 td=$&late_start > /dev/null
let late_after = late_0 + 10e-12
meas tran late_n when v(p0)=v(n0) rise=$&cycles td=$&late_after > /dev/null
let f_early_mhz = 1e-6 * cycles / (early_n - early_0)
let f_late_mhz = 1e-6 * cycles / (late_n - late_0)
let drift_mhz = f_late_mhz - f_early_mhz
echo "cycles = $&cycles"
echo "f_early_mhz = $&f_early_mhz"
echo "f_late_mhz = $&f_late_mhz"
echo "drift_mhz = $&drift_mhz"
.endc
.end
