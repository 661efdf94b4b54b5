CPU time
========

The first whole ``signoff run signoff/adc.toml`` of this revision took 43.5 minutes of wall time
and 295 CPU-minutes on 8 cores, while other simulations shared the machine. The last CI run on a clean
clone took 35.3 minutes (install 2 s, build 15 s, unit tests under 1 s, sign-off 35.0
minutes). Both miss the 30-minute aim for CI. The times below are the wall time
of one run while eight ran side by side (one ngspice thread each), read from the run folders.

==============  ================================  ====================
Bench           Runs in a whole sign-off          Time of one run
==============  ================================  ====================
adc             5 corners                         18 to 19 min
trim            5 corners x 8 samples             4.3 min
trim_case       1                                 about 4 min
trim_range      5 corners, and 5 more for a fault 1.0 to 1.1 min
comparator      1 corner                          8 s
dac_settling    5 corners                         1.5 min
tracking        5 corners                         1.7 to 2.4 min
walking_one     1 corner                          40 s
logic           1                                 about 5 s
logic_reset     1                                 about 1 s
==============  ================================  ====================

The adc runs set the floor: the five start together once the trim samples are done and take
about 19 minutes. Each cap_cmim carries an internal 55 mohm resistor, so the two DACs alone add
about 2,000 nodes, and the converter has about 400 PSP devices. The trim samples cost most in
total (about 170 CPU-minutes) because each simulates about 260 clock cycles, most of them in
calibration and in the idle cycles up to the fixed first frame.

Ways to reach the aim that have not been tried yet: fewer devices in the trim-bit drivers of
the comparator and in the small DAC drivers, the offset before trim found by bisection in a
short session of its own instead of a 60-cycle ramp, and reltol 1e-3 for the long transients,
which first needs a check that the offsets and codes do not move.
