# ngspice control variables from parameters and the environment

Two things we tried in the `.control` section of the PD filter deck did not work in ngspice 45.

- A `.param` value is not a control vector. `tran 50p $&tstop` failed with `Error: &tstop: no such variable` and the transient was aborted. We add `.csparam tstop={tstop}` beside the `.param` line, which makes `tstop` a vector in `.control`.
- ngspice folds control lines to lower case, so `echo $ROOT` and a backquoted `printenv ROOT` both came back empty. `setcs`, which keeps case, reads the environment variable: `setcs root = "$ROOT"`. Where `ROOT` is not set, ngspice prints `Error: ROOT: no such variable` and goes on, so the deck must check for the files it needs afterwards.
