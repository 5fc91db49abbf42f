* injector transconductance at every tail code, on the ranges of the 800 and 600 MHz codes, window held open
.csparam vdd_v={vdd}
.csparam range_800={2 * a_r1 + a_r0}
.csparam range_600={2 * b_r1 + b_r0}

** supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vdd vbn vbp vbn_ring vbn_pulse bias

** codes, set by the control loop
vrange1 range1 0 0
vrange0 range0 0 0
vbeta2 beta2 0 0
vbeta1 beta1 0 0
vbeta0 beta0 0 0

** held I near lock, a differential step about the sample-and-hold's common mode
vcommon common 0 1.3
vstep in_p common 0
estep common in_n in_p common 1

** The window is held open: pulse and n2 high, and p3 low on its own pin, which the front end ties to
** out_p. The outputs sit at the ring's crossing level.
vpulse pulse 0 {vdd}
vn2 n2 0 {vdd}
vp3 p3 0 0
vout_p out_p_hold 0 {vdd/2}
vout_n out_n_hold 0 {vdd/2}
vsense_p out_p_hold out_p 0
vsense_n out_n_hold out_n 0
xinjector vdd 0 pulse beta2 beta1 beta0 range1 range0 vbn_ring in_p in_n out_p out_n n2 p3 injector

.options method=trap
.control
set num_threads=1
foreach target 800 600
  let range = range_{$target}
  echo "range_{$target}mhz = $&range"
  let level = vdd_v * floor(range / 2)
  alter vrange1 dc = $&level
  let level = vdd_v * (range - 2 * floor(range / 2))
  alter vrange0 dc = $&level
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        let level = vdd_v * $bit2
        alter vbeta2 dc = $&level
        let level = vdd_v * $bit1
        alter vbeta1 dc = $&level
        let level = vdd_v * $bit0
        alter vbeta0 dc = $&level
        let code = 4 * $bit2 + 2 * $bit1 + $bit0

* Differential input of -10, 0 and +10 mV. At a small held I the charge of one window goes as this
* transconductance, so its ratio between codes stands in for the ratio of beta.
        dc vstep -5m 5m 5m
        let output = i(vsense_p) - i(vsense_n)
        let gm_us = 1e6 * (output[2] - output[0]) / 20m
        if code eq 0
          set gm_code0 = "$&gm_us"
        end
        let ratio = gm_us / $gm_code0
        set code_name = "$&code"
        echo "gm_{$target}mhz_code{$code_name}_us = $&gm_us"
        echo "gm_ratio_{$target}mhz_code{$code_name} = $&ratio"
        destroy all
      end
    end
  end
end
.endc
.end
