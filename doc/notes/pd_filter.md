# PD filter

The PD filter is the part of `joniq_ctrl` that turns the detector's PD sign into pump pulses. It runs on the reference clock. At every rising edge the direction adds +1 or -1 to a signed accumulator. The direction is up when pd_sign equals q_sign: I below zero at the rising crossing of I (q_sign 0), or above zero at the falling crossing (q_sign 1), means a late ring, which needs a higher v_ctrl. When the accumulator reaches +N, `pd_up` is asserted for the next period and the accumulator clears. At -N the same happens on `pd_dn`. Taking q_sign into the direction is the fix for finding D2 of the design review (the differential ring realigns at both crossings of I, and the held Q tells which one it is).

N is 1 for the first 25 periods after `enable` rises (0.5 us), so the PD path pulls hard right after the change from FD mode, and then takes the `threshold` input (16 in every bench until the register block exists). While `enable` is low the accumulator is held at zero, no pulse is made and the 25-period count starts again.

The signs are used directly at the clock edge. There is no synchroniser, because each extra period of latency in the PD path feeds the limit cycle of finding D4. The detector must therefore hold pd_sign and q_sign stable around the reference rising edge.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | reference clock, 50 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| enable | in | 1 | PD mode |
| pd_sign | in | 1 | PD comparator output |
| q_sign | in | 1 | sign of the held Q |
| threshold | in | 5 | N after the first 25 periods (0 acts as 1) |
| pd_up | out | 1 | pump up for one reference period |
| pd_dn | out | 1 | pump down for one reference period |

The ports are declared in this order, and d_cosim takes its bits in the same order (threshold MSB first).

Two pulses in consecutive periods merge into one high level lasting two periods, which happens in every period of the N = 1 phase with a steady sign. The pump must therefore gate its current by level and not by edge. The outputs are registered, and they are never asserted together.

## Testbench

`rtl/tb/pd_filter_tb.sv` counts pulses against answers worked out by hand. It checks the reset values and that no output is X or Z after reset, the 25 periods at N = 1, the first pulse on the 16th period at N = 16, both directions, all four pairs of pd_sign and q_sign, alternating signs (no pulse), `enable` low with a count held, thresholds of 0, 5 and 31, one-period pulses and the asynchronous reset. It ends with the line `N passed, N failed` and calls `$fatal` on any failure.

```
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/pd_filter_tb.vvp rtl/pd_filter.sv rtl/tb/pd_filter_tb.sv
vvp -n build/rtl/pd_filter_tb.vvp
TMPDIR=/tmp yosys -p "read_slang rtl/pd_filter.sv; synth -top pd_filter"
```

The testbench run with Icarus 13 printed `57 passed, 0 failed`. Yosys 0.69 synthesises the filter to 13 flip-flops and 131 generic cells and counts no warning (abc adds its usual remark that the network is combinational). The filter has not been through the OpenROAD flow yet.

## Co-simulation in ngspice

`benches/behavioural/pd_filter_cosim.sp` runs the compiled filter inside ngspice 45 through the d_cosim model with the Icarus library (`simulation="ivlng"`). The ngspice build on this machine carries `ivlng.so` and `ivlng.vpi` in `/usr/local/lib/ngspice`, and the model line needs nothing beyond the compiled file. The deck drives clk, rst_n, enable, pd_sign and q_sign from 50 ohm sources with 100 ps edges through `adc_bridge`, ties the threshold to 16 with `d_pullup` and `d_pulldown`, and brings pd_up and pd_dn back through `dac_bridge`. Every delay is set explicitly: 10 ps in the input bridges and in d_cosim, 100 ps edges out of the output bridges.

```
mkdir -p build/rtl
iverilog -g2012 -o build/rtl/pd_filter.vvp rtl/pd_filter.sv
ROOT=$PWD ngspice -b benches/behavioural/pd_filter_cosim.sp
```

Icarus compiles the module with its own `timescale 1ns/1ps`, which d_cosim needs to map Verilog time onto SPICE time. No VPI flag is needed at compile time.

The deck counts pulses from the area under each output, since every pulse is one 20 ns period at 1.8 V. With pd_sign and q_sign held low, `enable` rises at 100 ns and 95 reference edges follow before 2 us, so 25 + floor(70 / 16) = 29 up pulses are expected.

| Run | pd_up_pulses | pd_dn_pulses | CPU time |
|---|---|---|---|
| behavioural deck, threshold 16 | 29 | 0 | 0.6 s |
| same deck with q_sign high (scratch copy) | 0 | 29 | 0.6 s |
| same deck with threshold 8 (scratch copy) | 33 | 0 | 0.6 s |

The first up pulse crossed 0.9 V 75 ps after the clock edge that caused it (10 ps per bridge, 10 ps in d_cosim and half of the 100 ps output edge), which shows that the time scale is mapped right.

## Paths

d_cosim hands `sim_args` to the Icarus runtime, which opens the file from the working folder of ngspice, not from the folder of the deck. The compiled file must lie at `build/rtl/pd_filter.vvp` under the project root. The deck reads `$ROOT` (the project root, which sign-off sets for every run folder), moves there with `cd` and checks that the file exists before the transient. Where the file is missing, it prints an error and exits with status 1. Without `ROOT` ngspice complains and stays in its working folder, so the deck then runs only from the project root. Benches that write their own decks from Python (the loop bench) put the absolute path of the file in the model line instead.
