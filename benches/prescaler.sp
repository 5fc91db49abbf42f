* prescaler, divide by 8 of a ring output at 600 and 850 MHz
.param tstop=160n
.param check_from=40n
.param slow_period={1/600e6} fast_period={1/850e6}
.param edge=150p
.csparam stop_time={tstop}
.csparam start_time={check_from}
.csparam slow_value={1/600e6}
.csparam fast_value={1/850e6}
.csparam supply_volts={vdd}

** supplies, one for each prescaler
vdd_slow vdd_slow 0 {vdd}
vdd_fast vdd_fast 0 {vdd}
vlogic vdd_logic 0 {vdd}
vss vss 0 0

** ring outputs, 1 kohm and 150 ps edges
vslow slow_source 0 pulse(0 {vdd} 0.2n {edge} {edge} {slow_period/2-edge} {slow_period})
rslow slow_source in_slow 1k
vfast fast_source 0 pulse(0 {vdd} 0.2n {edge} {edge} {fast_period/2-edge} {fast_period})
rfast fast_source in_fast 1k

** prescalers
xslow vdd_slow vss in_slow div_slow prescaler
xfast vdd_fast vss in_fast div_fast prescaler

** count gate flip-flops as loads
xload_slow div_slow vss vss vss vdd_logic vdd_logic load_slow sky130_fd_sc_hd__dfxtp_1
xload_fast div_fast vss vss vss vdd_logic vdd_logic load_fast sky130_fd_sc_hd__dfxtp_1

.options method=trap
.control
set num_threads=1
tran 5p $&stop_time 0 10p

* every output period after start-up must hold exactly 8 input periods
let half = $&supply_volts / 2
let div_ok = 1
let period_slow = $&slow_value
let period_fast = $&fast_value
foreach name slow fast
  let period = period_$name
  let above = v(div_$name) gt half
  let rising = above[1,length(above)-1] * (1 - above[0,length(above)-2])
  let window = time[1,length(time)-1] gt $&start_time
  let edges = mean(rising * window) * length(rising)
  if edges lt 6
    let div_ok = 0
  else
    meas tran first when v(div_$name)=$&half rise=1 td=$&start_time > /dev/null
    let previous = first
    let count = 2
    while count lt 7
      meas tran next when v(div_$name)=$&half rise=$&count td=$&start_time > /dev/null
      if abs(next - previous - 8 * period) gt period / 2
        let div_ok = 0
      end
      let previous = next
      let count = count + 1
    end
  end
end

let supply_slow = -i(vdd_slow)
let supply_fast = -i(vdd_fast)
meas tran current_slow avg supply_slow from=$&start_time to=$&stop_time > /dev/null
meas tran current_fast avg supply_fast from=$&start_time to=$&stop_time > /dev/null
let idd_600_ua = 1e6 * current_slow
let idd_850_ua = 1e6 * current_fast
let power_850_uw = idd_850_ua * $&supply_volts

echo "div_ok = $&div_ok"
echo "idd_600_ua = $&idd_600_ua"
echo "idd_850_ua = $&idd_850_ua"
echo "power_850_uw = $&power_850_uw"
.endc
.end
