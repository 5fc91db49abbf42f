* ring quadrature error at band codes for 600 and 800 MHz searched in the run
.include $ROOT/design/joniq.spice
* Every run measures after 16 ns, when vbn_ring has recovered from the ring's start. Search windows
* hold five rising crossings above 320 MHz, the final run the twelve that the quadrature count needs
* above 600 MHz.
.param search_stop=32n
.param final_stop=36n
.param final_step=5p
.param final_settle_time=16n
.csparam search_stop_time={search_stop}
.csparam final_stop_time={final_stop}
.csparam final_step_time={final_step}
.csparam final_settle={final_settle_time}

** codes of ring a (600 MHz) and ring b (800 MHz), set by the search below
.param a_range1=0 a_range0=0 a_band4=0 a_band3=0 a_band2=0 a_band1=0 a_band0=0
.param b_range1=0 b_range0=0 b_band4=0 b_band3=0 b_band2=0 b_band1=0 b_band0=0

** supply, enable, fine control
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
vctrl vctrl 0 0.9

** sampling clock held low through 50 ohm, pulse and beta low
vclock clock 0 0
rclock clock ck_s 50
vlow low 0 0

** code sources
va_r1 a_r1 0 {vdd*a_range1}
va_r0 a_r0 0 {vdd*a_range0}
va_b4 a_b4 0 {vdd*a_band4}
va_b3 a_b3 0 {vdd*a_band3}
va_b2 a_b2 0 {vdd*a_band2}
va_b1 a_b1 0 {vdd*a_band1}
va_b0 a_b0 0 {vdd*a_band0}
vb_r1 b_r1 0 {vdd*b_range1}
vb_r0 b_r0 0 {vdd*b_range0}
vb_b4 b_b4 0 {vdd*b_band4}
vb_b3 b_b3 0 {vdd*b_band3}
vb_b2 b_b2 0 {vdd*b_band2}
vb_b1 b_b1 0 {vdd*b_band1}
vb_b0 b_b0 0 {vdd*b_band0}

** ring a with its bias, loaded as in the top level
xbias_a vdd 0 vdd vbn_a vbp_a vbn_ring_a vbn_pulse_a bias
xcore_a vdd 0 en vbn_ring_a vbn_a vctrl a_r1 a_r0 a_b4 a_b3 a_b2 a_b1 a_b0 low low low ck_s low
+ a_hi_p a_hi_n a_hq_p a_hq_n p0_a p1_a p2_a p3_a n0_a n1_a n2_a n3_a
+ a_tap_p0 a_tap_p1 a_tap_p2 a_tap_p3 a_tap_n0 a_tap_n1 a_tap_n2 a_tap_n3 ring_core

** ring b with its bias, loaded as in the top level
xbias_b vdd 0 vdd vbn_b vbp_b vbn_ring_b vbn_pulse_b bias
xcore_b vdd 0 en vbn_ring_b vbn_b vctrl b_r1 b_r0 b_b4 b_b3 b_b2 b_b1 b_b0 low low low ck_s low
+ b_hi_p b_hi_n b_hq_p b_hq_n p0_b p1_b p2_b p3_b n0_b n1_b n2_b n3_b
+ b_tap_p0 b_tap_p1 b_tap_p2 b_tap_p3 b_tap_n0 b_tap_n1 b_tap_n2 b_tap_n3 ring_core

.options method=trap klu
.control
set num_threads=1
save v(p0_a) v(n0_a) v(p2_a) v(n2_a) v(p0_b) v(n0_b) v(p2_b) v(n2_b)

* BAND SEARCH
* The codes come from a search in this run, so they follow the corner and the mismatch
* sample. Both rings search at once, so one transient serves both: two runs for the range
* bits at band 27 (the highest range whose band 27 is at or below the target), five for
* the band bits from the most significant down (the slowest band at or above the target,
* where the loop's own search ends), and one final run at the chosen codes.
let target_a = 600e6
let target_b = 800e6
let a_code = 0 * vector(7)
let b_code = 0 * vector(7)
let step = 0
while step lt 7
  if step eq 2
    let a_code = 0 * a_code
    let b_code = 0 * b_code
    let a_code[0] = a_range_bit1
    let a_code[1] = a_range_bit0
    let b_code[0] = b_range_bit1
    let b_code[1] = b_range_bit0
  end
  let a_code[$&step] = 1
  let b_code[$&step] = 1
  if step lt 2
    let a_code[2] = 1
    let a_code[3] = 1
    let a_code[5] = 1
    let a_code[6] = 1
    let b_code[2] = 1
    let b_code[3] = 1
    let b_code[5] = 1
    let b_code[6] = 1
  end
  let a0 = a_code[0]
  let a1 = a_code[1]
  let a2 = a_code[2]
  let a3 = a_code[3]
  let a4 = a_code[4]
  let a5 = a_code[5]
  let a6 = a_code[6]
  let b0 = b_code[0]
  let b1 = b_code[1]
  let b2 = b_code[2]
  let b3 = b_code[3]
  let b4 = b_code[4]
  let b5 = b_code[5]
  let b6 = b_code[6]
  alterparam a_range1=$&a0
  alterparam a_range0=$&a1
  alterparam a_band4=$&a2
  alterparam a_band3=$&a3
  alterparam a_band2=$&a4
  alterparam a_band1=$&a5
  alterparam a_band0=$&a6
  alterparam b_range1=$&b0
  alterparam b_range0=$&b1
  alterparam b_band4=$&b2
  alterparam b_band3=$&b3
  alterparam b_band2=$&b4
  alterparam b_band1=$&b5
  alterparam b_band0=$&b6
  reset
  tran 20p $&search_stop_time 0 20p
  meas tran a_first when v(p0_a)=v(n0_a) rise=1 td=$&final_settle > /dev/null
  meas tran a_last when v(p0_a)=v(n0_a) rise=5 td=$&final_settle > /dev/null
  meas tran b_first when v(p0_b)=v(n0_b) rise=1 td=$&final_settle > /dev/null
  meas tran b_last when v(p0_b)=v(n0_b) rise=5 td=$&final_settle > /dev/null
  let f_a = 4 / (a_last - a_first)
  let f_b = 4 / (b_last - b_first)
  if step lt 2
    let a_code[$&step] = f_a le target_a
    let b_code[$&step] = f_b le target_b
    let a_code[2] = 0
    let a_code[3] = 0
    let a_code[5] = 0
    let a_code[6] = 0
    let b_code[2] = 0
    let b_code[3] = 0
    let b_code[5] = 0
    let b_code[6] = 0
    let a_range_bit1 = a_code[0]
    let a_range_bit0 = a_code[1]
    let b_range_bit1 = b_code[0]
    let b_range_bit0 = b_code[1]
  else
    let a_code[$&step] = f_a ge target_a
    let b_code[$&step] = f_b ge target_b
  end
  let step = step + 1
end

* FINAL RUN
let a0 = a_code[0]
let a1 = a_code[1]
let a2 = a_code[2]
let a3 = a_code[3]
let a4 = a_code[4]
let a5 = a_code[5]
let a6 = a_code[6]
let b0 = b_code[0]
let b1 = b_code[1]
let b2 = b_code[2]
let b3 = b_code[3]
let b4 = b_code[4]
let b5 = b_code[5]
let b6 = b_code[6]
alterparam a_range1=$&a0
alterparam a_range0=$&a1
alterparam a_band4=$&a2
alterparam a_band3=$&a3
alterparam a_band2=$&a4
alterparam a_band1=$&a5
alterparam a_band0=$&a6
alterparam b_range1=$&b0
alterparam b_range0=$&b1
alterparam b_band4=$&b2
alterparam b_band3=$&b3
alterparam b_band2=$&b4
alterparam b_band1=$&b5
alterparam b_band0=$&b6
reset
tran $&final_step_time $&final_stop_time 0 $&final_step_time

* QUADRATURE
* Ten I rising crossings from 16 ns on, when vbn_ring has recovered from the ring's start, each
* with the next Q rising crossing and the next I crossing, give ten delays in degrees of their own cycle.
foreach ring a b
  let sum = 0
  let cycle = 0
  while cycle lt 10
    let edge = cycle + 1
    meas tran i_now when v(p0_$ring)=v(n0_$ring) rise=$&edge td=$&final_settle > /dev/null
    let edge = edge + 1
    meas tran i_next when v(p0_$ring)=v(n0_$ring) rise=$&edge td=$&final_settle > /dev/null
    meas tran q_next when v(p2_$ring)=v(n2_$ring) rise=1 td=$&i_now > /dev/null
    let sum = sum + 360 * (q_next - i_now) / (i_next - i_now)
    let cycle = cycle + 1
  end
  let error_$ring = sum / 10 - 90
end

if abs(error_a) gt abs(error_b)
  let quad_error_deg = error_a
else
  let quad_error_deg = error_b
end
let range_600 = 2 * a0 + a1
let band_600 = 16 * a2 + 8 * a3 + 4 * a4 + 2 * a5 + a6
let range_800 = 2 * b0 + b1
let band_800 = 16 * b2 + 8 * b3 + 4 * b4 + 2 * b5 + b6
echo "range_600 = $&range_600"
echo "band_600 = $&band_600"
echo "range_800 = $&range_800"
echo "band_800 = $&band_800"
echo "quad_error_600_deg = $&error_a"
echo "quad_error_800_deg = $&error_b"
echo "quad_error_deg = $&quad_error_deg"
.endc
.end
