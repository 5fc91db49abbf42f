* output buffer into the 300 fF clock tree at 800 MHz, edges and power
.param period={1/800e6}
.param edge=150p
.param tstop=15n
.csparam stop_time={tstop}
.csparam supply_volts={vdd}

** supply
vdd vdd 0 {vdd}
vss vss 0 0

** ring output, 1 kohm and 150 ps edges
vin source 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
rin source in 1k

** buffer and the clock tree
xdut vdd vss in out out_buffer
ctree out vss 300f

.options method=trap
.control
set num_threads=1
tran 2p $&stop_time 0 5p

* 10 to 90 percent, after five cycles
let low = 0.1 * $&supply_volts
let high = 0.9 * $&supply_volts
meas tran rise trig v(out) val=$&low rise=6 targ v(out) val=$&high rise=6 > /dev/null
meas tran fall trig v(out) val=$&high fall=6 targ v(out) val=$&low fall=6 > /dev/null
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall

* eight whole cycles
let supply = -i(vdd)
meas tran current avg supply from=5n to=15n > /dev/null
let power_mw = 1e3 * current * $&supply_volts

echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
.endc
.end
