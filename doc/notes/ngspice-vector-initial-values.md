# vector(n) counts, it does not clear

In the quadrature deck the band codes were first set up with `let a_code = vector(7)`. In ngspice `vector(7)` is 0, 1, 2 up to 6, not seven zeros, so the bits started at values up to 6 and the code sources drove the switch gates to several times vdd. The run still printed a quadrature error, from codes that did not exist. A scratch deck that printed the code after each step showed it. The deck now builds the vector as `vector(7) gt 1` (0, 0, 1, 1, 1, 1, 1: range bits clear, band 31 for the range search).
