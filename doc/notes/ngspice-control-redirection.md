# Comparisons in .control are redirections

In an ngspice 45 `.control` section, `>` and `<` redirect output and input wherever they appear, also inside `let`, `if` and `while`. The first prescaler bench wrote `let above = v(div_slow) > half`, which assigned v(div_slow) to `above` and wrote it to a file named `half`. Its edge count came out as -0.001, and it printed div_ok = 0 for a divider that worked. `if edges < 6` and `while count < 7` misbehaved the same way, and each left a file named after its right-hand side in the run folder.

We use the operators `gt`, `lt`, `ge`, `le` and `eq` in every expression and keep `>` for sending a `meas` to `/dev/null`.

A second trap of the same section: `compose expected values 0 -1 -1 1` does not hold four numbers. The values are joined as an expression, so `0 -1` became one element, and the FD sequence bench counted 11 errors on a detector that pumped correctly. The bench now codes the expected directions as 0, 1 and 2.
