* starve current noise, bias cell and the base starve units of one ring stage
.param foot_voltage=0.3

** supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vdd vbn vbp vbn_ring vbn_pulse bias

** the base starve units of a ring stage (MS, RS), drain held at the foot's mean voltage at slow
xstarve drain vbn_ring source 0 sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
+ nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=10 m=10
xdegeneration 0 source 0 sky130_fd_pr__res_high_po W=1 L=24 mult=10 m=10
vfoot foot 0 dc {foot_voltage} ac 1
vsense foot drain 0

** noiseless transimpedance of 1 ohm, so that v(sense) is the drain current in amperes
hsense sense 0 vsense 1

* The default sparse solver is kept on purpose, because KLU breaks .noise.
.options method=trap
.control
set num_threads=1
op
let current = abs(i(vsense))
set current_amps = "$&current"
noise v(sense) vfoot dec 10 10k 1meg
setplot noise1
let last = length(onoise_spectrum) - 1
let starve_noise_10khz_db_hz = db(onoise_spectrum[0] / $current_amps)
let starve_noise_1mhz_db_hz = db(onoise_spectrum[last] / $current_amps)
let low_end = frequency[0]
let high_end = frequency[last]
if (abs(low_end - 10e3) gt 1) or (abs(high_end - 1e6) gt 1)
  echo "bias_noise: the noise points are not at 10 kHz and 1 MHz"
  quit 1
end
let current_ua = 1e6 * $current_amps
echo "starve_current_ua = $&current_ua"
echo "starve_noise_1mhz_db_hz = $&starve_noise_1mhz_db_hz"
echo "starve_noise_10khz_db_hz = $&starve_noise_10khz_db_hz"
.endc
.end
