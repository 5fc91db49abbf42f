* ring start-up from all-low, all-high and alternating outputs, slowest code
.include $ROOT/design/joniq.spice
.param enable_time=1n
.param check_from=20n
.param stop_time=60n
.csparam check_time={check_from}
.csparam end_time={stop_time}

** supply, enable, codes: range 0, band 31, vctrl 0.4 V
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {enable_time} 0 {enable_time+100p} {vdd})
vctrl vctrl 0 0.4
vhigh high 0 {vdd}
vlow low 0 0

** sampling clock held low through 50 ohm, pulse and beta low
vclock clock 0 0
rclock clock ck_s 50

** three ring cores, each with its bias, loaded as in the top level
xbias_low vdd 0 vdd vbn_low vbp_low vbn_ring_low vbn_pulse_low bias
xcore_low vdd 0 en vbn_ring_low vbn_low vctrl low low high high high high high low low low ck_s low
+ hip_low hin_low hqp_low hqn_low p0_low p1_low p2_low p3_low n0_low n1_low n2_low n3_low
+ tp0_low tp1_low tp2_low tp3_low tn0_low tn1_low tn2_low tn3_low ring_core

xbias_high vdd 0 vdd vbn_high vbp_high vbn_ring_high vbn_pulse_high bias
xcore_high vdd 0 en vbn_ring_high vbn_high vctrl low low high high high high high low low low ck_s low
+ hip_high hin_high hqp_high hqn_high p0_high p1_high p2_high p3_high n0_high n1_high n2_high n3_high
+ tp0_high tp1_high tp2_high tp3_high tn0_high tn1_high tn2_high tn3_high ring_core

xbias_alternate vdd 0 vdd vbn_alternate vbp_alternate vbn_ring_alternate vbn_pulse_alternate bias
xcore_alternate vdd 0 en vbn_ring_alternate vbn_alternate vctrl low low high high high high high low low low ck_s low
+ hip_alternate hin_alternate hqp_alternate hqn_alternate
+ p0_alternate p1_alternate p2_alternate p3_alternate n0_alternate n1_alternate n2_alternate n3_alternate
+ tp0_alternate tp1_alternate tp2_alternate tp3_alternate tn0_alternate tn1_alternate tn2_alternate tn3_alternate ring_core

** initial outputs, held through the operating point and released at time zero
.ic v(p0_low)=0 v(p1_low)=0 v(p2_low)=0 v(p3_low)=0 v(n0_low)=0 v(n1_low)=0 v(n2_low)=0 v(n3_low)=0
.ic v(p0_high)={vdd} v(p1_high)={vdd} v(p2_high)={vdd} v(p3_high)={vdd}
.ic v(n0_high)={vdd} v(n1_high)={vdd} v(n2_high)={vdd} v(n3_high)={vdd}
.ic v(p0_alternate)={vdd} v(p1_alternate)=0 v(p2_alternate)={vdd} v(p3_alternate)=0
.ic v(n0_alternate)={vdd} v(n1_alternate)=0 v(n2_alternate)={vdd} v(n3_alternate)=0

.options method=trap klu
.control
set num_threads=1
save v(p0_low) v(n0_low) v(p0_high) v(n0_high) v(p0_alternate) v(n0_alternate)
tran 25p $&end_time 0 25p

* A ring runs when I = p0 - n0 rises through zero at least 8 times in the 40 ns after check_from, 8 cycles at 200 MHz, below the slowest code at ss and -40 C.
foreach state low high alternate
  let above = (v(p0_$state) - v(n0_$state)) gt 0
  let rising = above[1,length(above)-1] * (1 - above[0,length(above)-2])
  let window = time[1,length(time)-1] gt $&check_time
  let count = mean(rising * window) * length(rising)
  let start_$state = count ge 8
end
echo "start_low = $&start_low"
echo "start_high = $&start_high"
echo "start_alternate = $&start_alternate"
.endc
.end
