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

Speed changes and their checks
------------------------------

Every change below was checked on copies of commit bb031a1 outside the tree, one with the
change and one without, with ``signoff sim`` on the schematic netlists at ss_1v08_m40c and
ff_1v32_85c (and trim_case also at tt_1v20_27c, its row's corner). CPU is the user time of the
``signoff sim`` command in seconds, for both samples where a run has two. The machine was
shared with other simulations, and the same bench read 1.3 to 1.9 times the CPU time of the
table above, so compare times within a row only (walking_one, which none of these changes
touches, read 95 and 102 s).

Trim bench
~~~~~~~~~~

The single 262-cycle transient became a calibration session of 134 cycles and an offset search
in a second session (Comparator note, Trim bench). The calibration keeps reltol 1e-4 and
its 200 ps step limit, and the search runs at reltol 1e-3. The figures are held code, offset
before trim and offset after trim (mV) for each sample, and the held code, offset after trim and
residue (mV) for trim_case, which runs without mismatch.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before (one transient)
     - After (two sessions)
     - CPU before, after
   * - trim
     - ss_1v08_m40c
     - 1: 126, 0.205, 0.118; 2: 129, -0.777, -0.048
     - 1: 126, 0.659, 0.220; 2: 129, -0.913, -0.064
     - 669, 296
   * - trim
     - ff_1v32_85c
     - 1: 127, 0.183, -0.052; 2: 126, 1.167, 0.281
     - 1: 127, -0.073, -0.073; 2: 126, 0.835, 0.259
     - 712, 268
   * - trim_case
     - ss_1v08_m40c
     - 153, 9.951, -0.049
     - 153, 9.888, -0.112
     - 400, 142
   * - trim_case
     - ff_1v32_85c
     - 139, 9.614, -0.386
     - 139, 9.575, -0.425
     - 392, 147
   * - trim_case
     - tt_1v20_27c
     - 143, 9.616, -0.385
     - 143, 9.644, -0.356
     - 388, 155

Every held code is the same, and on the four samples the codes took the same steps, cycle by
cycle, in both versions. The old figures are the middle of a ramp's band of 0.98 mV (before
trim) and 0.17 mV (after trim), and every new offset lies inside that band except sample 1
after trim at ss_1v08_m40c (0.220 against a band of 0.035 to 0.201). For a closer check, the
old bench was run at ss_1v08_m40c with its ramps narrowed to +-1.5 mV and +-1 mV (0.05 and 0.03
mV a cycle). It gave 0.650 and 0.190 mV for sample 1 and -0.875 and -0.043 mV for sample 2,
within 0.04 mV of the search. The two sessions print the drawn thresholds of the read buffer,
which agreed to all ten digits in every run, and the same held for the input pair, a
cross-coupled device and a trim unit while the bench printed those. At ss_1v08_85c the search
at reltol 1e-3 ran through on both samples without 'timestep too small' (held codes 126 and
127, 240 s for the two).

Tried and not kept:

- reltol 1e-3 in the calibration. At ss_1v08_m40c it halved the session (67 against about
  125 s) with the same codes, but at ff_1v32_85c both samples took decisions against their
  offset and held another code (128 for 127 and 127 for 126), which moved their offsets after
  trim by 0.68 and 0.55 mV.
- A 1 ns step limit in the calibration. With reltol 1e-3 it cut the session to 50 s, but sample
  2 at ss_1v08_m40c held 128 instead of 129 (offset after trim -0.444 against -0.064 mV). With
  reltol 1e-4 it held the codes and saved under 3% at ff_1v32_85c.

The search at reltol 1e-3 moved the offsets by at most 0.01 mV at ss_1v08_m40c and 0.03 mV at
ff_1v32_85c against 1e-4, and took 25 instead of 37 s (ff_1v32_85c, sample 2).

DAC drivers and the DAC decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drivers of pairs 1 to 4 and the lsb unit lost their two polarity inverters (36 devices a
DAC, Capacitive DAC and sampling switch note, Bottom-plate drivers). dac_settling and tracking then got a step limit of their own, 20 ps and
50 ps, because without one ngspice holds the step to the 10 ps tstep. The figures are
settle_lsb, settle_ns, settle_tau_ns, dac_gain and cm_short_ohm for dac_settling, and track_lsb,
track_tau_ns, pedestal_lsb, droop_lsb and bootstrap_uw for tracking.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before
     - Drivers
     - Drivers and step limit
     - CPU before, drivers, both
   * - dac_settling
     - ss_1v08_m40c
     - 0, 1.5947, 0.1194, 0.96946, 1979
     - the same
     - 6e-5, 1.5932, 0.1190, 0.96946, 1979
     - 162, 135, 81
   * - dac_settling
     - ff_1v32_85c
     - 4.5e-4, 0.7969, 0.0933, 0.96407, 52.8
     - the same
     - 5.8e-4, 0.7933, 0.0925, 0.96407, 52.8
     - 173, 142, 76
   * - tracking
     - ss_1v08_m40c
     - 5.5e-5, 0.8961, 0.5784, 0.0003, 3.059
     - the same
     - 4.5e-5, 0.8955, 0.5797, 0.0009, 3.055
     - 259, 196, 50
   * - tracking
     - ff_1v32_85c
     - 4.1e-4, 0.5661, 0.6730, 0.0170, 4.840
     - the same
     - 4.2e-4, 0.5647, 0.6715, 0.0183, 4.841
     - 267, 213, 53
   * - walking_one
     - tt_1v20_27c
     - 0
     - 0
     -
     - 95, 102

With the drivers alone no figure moved by more than 0.1%. The step limits move the time
figures by at most 0.9% and the LSB figures by at most 0.0015 LSB. The droop at ff_1v32_85c
read 0.0170, 0.0188 and 0.0183 LSB at 10, 20 and 50 ps, so its last digit does not follow the
step in one direction. The dac_settling
bench does not step pairs 1 to 4, so the new drivers were only checked there as static loads,
and walking_one has no DAC. The converter bench will be their first dynamic check.

Tried and not kept: dac_settling at 30 ps (settle_tau_ns -2.8% at ff_1v32_85c, 56 s) and
50 ps (-3.3% at ss_1v08_m40c, 38 s), tracking at 100 ps (track_tau_ns -0.45% and 32 s at
ss_1v08_m40c), kept back for margin.

Projection
~~~~~~~~~~

Scaled by the ratios above from the times of the first whole run, the benches changed here go
from about 192 to about 77 CPU-minutes: trim from 170 to 70 (40 samples), trim_case from 4 to
1.5, dac_settling from 7.5 to 3.5 and tracking from 10 to 2. The trim samples still miss their
1.2 minutes (about 1.8 minutes each). More than half of the calibration session is the idle
cycles between cal_done and cycle 128, in which the logic no longer changes the code. The same
session stopped at cycle 40 after release took 56 s instead of about 120 s (ss_1v08_m40c,
sample 1, the same code).

The drawn comparator core changes this. Its extracted netlist holds 280 devices against 49 in
the schematic, because every finger of the trim units and of the pair comes out as a device of
its own. With it, in the working tree after commit 4a309c0, the trim bench took 896 s for the
two samples at ss_1v08_m40c and trim_case 440 s at tt_1v20_27c, three times the schematic
figures above (build/work/runtime/tree_trim_ss and tree_case_tt). trim_range, decision_trim and
the converter bench carry the same core.
