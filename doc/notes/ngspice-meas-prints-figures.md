# meas prints its own name = value line

A `meas` command in `.control` prints its result as `name = value`. Sign-off judges every such line that a bench prints, so an intermediate measure would be taken for a figure. In the PD filter deck the pulse areas are measured with the output redirected (`meas tran up_area integ v(pd_up) from=0 to=$&tstop > /dev/null`), and only the counts are printed with `echo`.

A failed `meas` keeps the value that the vector had before. We set each measured vector to -1 first and quit with status 1 if it is still negative, because an area under a 0 to 1.8 V output cannot be negative. This was checked by measuring a node that does not exist, which ended the run with status 1.
