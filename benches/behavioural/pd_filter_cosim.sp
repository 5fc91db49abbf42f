* PD filter in d_cosim under Icarus, 29 pump pulses in 2 us with pd_sign held low
.param tstop=2u
.csparam tstop={tstop}

** reference clock and control through 50 ohm, 100 ps edges
* Reset and enable change on falling clock edges, clear of the sampling edge.
vclk clk_source 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 40n 0 40.1n 1.8)
rrst rst_source rst_n 50
ven enable_source 0 pwl(0 0 100n 0 100.1n 1.8)
ren enable_source enable 50

** detector signs
vpd pd_source 0 0
rpd pd_source pd_sign 50
vq q_source 0 0
rq q_source q_sign 50

** bridges and threshold 16
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1p t_rise=100p t_fall=100p)
.model logic_one d_pullup(load=1p)
.model logic_zero d_pulldown(load=1p)
ainputs [clk rst_n enable pd_sign q_sign] [d_clk d_rst_n d_enable d_pd_sign d_q_sign] to_digital
athreshold_4 d_threshold_4 logic_one
athreshold_3 d_threshold_3 logic_zero
athreshold_2 d_threshold_2 logic_zero
athreshold_1 d_threshold_1 logic_zero
athreshold_0 d_threshold_0 logic_zero

** PD filter
* The bits follow the module's port order, MSB first within the threshold.
.model pd_filter d_cosim(simulation="ivlng" sim_args=["build/rtl/pd_filter.vvp"] delay=10p)
afilter [d_clk d_rst_n d_enable d_pd_sign d_q_sign
+ d_threshold_4 d_threshold_3 d_threshold_2 d_threshold_1 d_threshold_0] [d_pd_up d_pd_dn] pd_filter
aoutputs [d_pd_up d_pd_dn] [pd_up pd_dn] to_analog

.control
set num_threads=1

* The simulation path is opened from the working folder, and a missing file
* hangs the run instead of stopping it, so we move to the project root and check first.
setcs root = "$ROOT"
cd $root
set found = `test -f build/rtl/pd_filter.vvp && echo yes || echo no`
if $found eq no
  echo "error: build/rtl/pd_filter.vvp not found under the project root"
  quit 1
end

tran 50p $&tstop

* Every pulse is one 20 ns period at 1.8 V, so the area counts merged pulses too.
* A failed measure keeps its old value, so a negative start marks a failure.
let up_area = -1
let dn_area = -1
meas tran up_area integ v(pd_up) from=0 to=$&tstop > /dev/null
meas tran dn_area integ v(pd_dn) from=0 to=$&tstop > /dev/null
if up_area < 0 or dn_area < 0
  echo "error: pulse area not measured"
  quit 1
end
let up_pulses = floor(up_area / (1.8 * 20n) + 0.5)
let dn_pulses = floor(dn_area / (1.8 * 20n) + 0.5)
echo "pd_up_pulses = $&up_pulses"
echo "pd_dn_pulses = $&dn_pulses"
.endc
.end
