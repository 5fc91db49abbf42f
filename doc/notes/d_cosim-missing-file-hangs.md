# d_cosim hangs on a missing compiled file

When the compiled Icarus file named in `sim_args` is not found, ngspice 45 does not stop. The Icarus library loads no module, d_cosim prints two warnings and the transient waits without using CPU time. A run under `timeout 30` was still waiting when it was stopped:

```
Instance: afilter   Message: Warning: mismatched XSPICE/co-simulator input counts: 10/0.
Instance: afilter   Message: Warning: mismatched XSPICE/co-simulator output counts: 2/0.
```

We met it when the deck was run from a folder other than the project root. The path in `sim_args` is opened from the working folder of ngspice, not from the folder of the deck.

The PD filter deck now moves to `$ROOT` and tests for the file in its `.control` section before the transient, and quits with status 1 where the file is missing:

```
setcs root = "$ROOT"
cd $root
set found = `test -f build/rtl/pd_filter.vvp && echo yes || echo no`
if $found eq no
  echo "error: build/rtl/pd_filter.vvp not found under the project root"
  quit 1
end
```

A deck written by a Python bench can check the file itself and put its absolute path in the model line. Note that the same warning appears, and the run goes on, whenever the number of bits on the instance differs from the module's ports, so a changed port width must be carried into every deck that instances the module.
