* vbn_ring settling after the bias is enabled, with the ring starting at the same edge
.include $ROOT/design/joniq.spice
.param t_enable=10n
.param t_stop=310n
.csparam enable_time={t_enable}
.csparam stop_time={t_stop}

** supply, enable of the bias and the ring at one edge
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})

** ring code near 800 MHz at typical: range 2, band 16, vctrl 0.9 V
vr1 r1 0 {vdd}
vr0 r0 0 0
vb4 b4 0 {vdd}
vband low 0 0
vctrl vctrl 0 0.9

** sampling clock held low through 50 ohm, pulse and beta low
vclock clock 0 0
rclock clock ck_s 50

** bias and ring core
xbias vdd 0 en vbn vbp vbn_ring vbn_pulse bias
xcore vdd 0 en vbn_ring vbn vctrl r1 r0 b4 low low low low low low low ck_s low
+ hi_p hi_n hq_p hq_n p0 p1 p2 p3 n0 n1 n2 n3 tap_p0 tap_p1 tap_p2 tap_p3 tap_n0 tap_n1 tap_n2 tap_n3 ring_core

** the front end's tail DAC mirrors vbn_ring with the range fingers: the gate area of one stage's
** starve units (17 units of W=2.5u L=1), its drain held where a tail sits
xdac tail vbn_ring dac_source 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=17 m=17
xdac_degeneration 0 dac_source 0 sky130_fd_pr__res_high_po W=1 L=24 mult=17 m=17
vtail tail 0 0.5

.options method=trap klu
.control
set num_threads=1
save v(vbn_ring) v(p0)
tran 20p $&stop_time 0 20p

* The final value is the mean over the last 50 ns, with the ring's ripple on it. vbn_ring has
* settled at the last time that it leaves a band of 1% of that value.
meas tran final avg v(vbn_ring) from=260n to=310n > /dev/null
let outside = abs(v(vbn_ring) - final) gt 0.01 * final
let last_outside = vecmax(time * outside)
let vbn_ring_settle_ns = 1e9 * (last_outside - enable_time)
let vbn_ring_v = final
meas tran ring_edge when v(p0)=0.9 rise=100 > /dev/null
let ring_edge_100_ns = 1e9 * ring_edge
echo "vbn_ring_v = $&vbn_ring_v"
echo "vbn_ring_settle_ns = $&vbn_ring_settle_ns"
echo "ring_edge_100_ns = $&ring_edge_100_ns"
.endc
.end
