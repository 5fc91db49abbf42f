# Icarus reads a concatenation as unknown

In Icarus Verilog 13, `$isunknown` on a concatenation returns 1 even when every bit is known. The first run of the PD filter testbench failed its reset check and counted unknown outputs in every period, while the outputs printed as `0`.

| Expression, bits known | Result |
|---|---|
| `$isunknown({a, b})` with a = b = 0 | 1 (wrong) |
| `$isunknown({a, b})` with a = 0, b unset | 1 |
| `$isunknown(v)` with `logic [1:0] v = 2'b00` | 0 |
| `$isunknown(v)` with `v = 2'b0x` | 1 |
| `$isunknown(a)` with a = 0 | 0 |

We assign the outputs to a vector (`assign outputs = {pd_up, pd_dn}`) and pass the vector to `$isunknown`. A testbench that checks for X must not pass a concatenation, or the check reads as a failure on a clean design. The reverse fault, a concatenation holding an X read as known, was not seen.
