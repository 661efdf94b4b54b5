CPU time
========

The whole sign-off must stay within 170 CPU-minutes, both configurations and every planted
fault included, now that the model and the flow exist, so that a machine with two cores
finishes CI inside its 120 minutes. The architecture's budgets for one run on one thread are 7
CPU-minutes for an adc corner, 1.2 for a trim sample, 2 for a model sample and 10 for the flow.

The last whole run, the clean-clone CI of commit 921be14 on 8 cores, took 38 minutes of wall
time and 192 CPU-minutes (190.7 user and 1.4 system, as .ci/run prints them). The run before
it, of commit 17dfff4, whose benches and figures are the same (only documents changed between
them), took 44 minutes and 221 CPU-minutes, so the machine's load moves the sum by about 15%.
That is 1.1 to 1.3 times the budget. On two cores, if the runs divided evenly, it would take
95 to 110 minutes, close to CI's 120. The budget is not met, and the pending row ci_time says
so. Earlier whole runs took 265 CPU-minutes (commit 458e4a3, the first with the model and the
flow) and 249 (commit 1f1084f, before them).

The times of one run below were read from the folders of the run of 921be14
(build/signoff/adc/spec/BENCH/RUN and build/signoff/adc/faults/NAME/run/spec, from the command
file to the command's log), one ngspice thread each, while up to eight ran side by side on
eight cores. The flow runs OpenROAD on two threads, and its CPU time (7.7 CPU-minutes in a run
outside CI) is more than its span.

==============  ==================================  ===============  ===============  ==========
Bench           Runs in a whole sign-off            Budget, one run  Now, one run     Now, total
==============  ==================================  ===============  ===============  ==========
adc             5 corners and 2 samples at tt       7 min            13.0 to 15.0     98 min
trim            5 corners x 8 samples               1.2 min          0.68 to 1.05     34 min
model           5 corners x 3 samples               2 min            0.92 to 1.20     15 min
model, fault    pair 7 units, 15 runs                                0.79 to 1.09     13 min
trim_drift      8 samples at tt                                      0.66 to 0.91     6.4 min
flow            1, two threads                      10 min           4.6 min wall     about 8
trim_range      5 corners, and 5 more for a fault   1 min            0.66 to 0.89     7.6 min
dac_settling    5 corners                                            0.87 to 1.01     4.7 min
tracking        5 corners                                            0.59 to 0.81     3.6 min
walking_one     1 corner                                             1.1 min          1.1 min
decision_trim   1                                                    0.7 min          0.7 min
trim_case       1                                                    0.9 min          0.9 min
stress          2 corners                                            0.16 to 0.19     0.4 min
comparator      1 corner                                             5 s              0.1 min
comparator      DRC, LVS, extraction, 1 row, fault                   17 s wall        about 1
configuration
==============  ==================================  ===============  ===============  ==========

In the run of 17dfff4 the same benches read 14.3 to 16.6 minutes an adc run (110 in all), 40
for the trim bench, 35 for the model bench with its fault and 10 for trim_range with its fault.

The adc runs set both the sum and the floor of the wall time. One run now simulates about 170
clock cycles: 12 in reset, 16 while the top plates settle, about 17 of calibration, 12 idle
cycles up to the first frame of the grid, 9 frames of 12 cycles and a few to read the last
result. The figures that follow are from the run of commit 1f1084f, when 61 idle cycles
preceded the fixed first frame. In the typical run of the converter with
mismatch (build/work/main/adc_tt2, not committed) ngspice kept 171 to 241 time points a cycle
in reset, calibration and the idle cycles, and 357 a cycle in the frames, which hold 58% of all
points. A 250 ns piece of the same deck spent 87% of its time evaluating devices (ngspice's
matrix load), about 4.1 ms for each Newton iteration of about 360 PSP devices, and the sparse
solver KLU saved nothing.

The whole adc deck of the CI run of 458e4a3 at typical (gear), run again alone in a scratch
folder with ``rusage everything``, took 1160 s of analysis: 53214 accepted and 19563 rejected
time points, 242601 Newton iterations (3.3 a time point), 1020 s of device evaluation (4.2 ms an
iteration for 352 PSP devices, about 1030 cap_cmim units of a resistor and a capacitor each, and
the extracted core's parasitics), 53 s of factoring and 18 s of solving 2430 equations. Over 80
frame cycles of that run, 29% of the time points fall in the first 0.7 ns after the rising clock
edge and 31% after the falling one, 10% when the comparator decides (1.4 to 2.1 ns after the
rising edge) and 14% when a DAC pair switches (1.0 to 1.7 ns after the falling edge).

Attempts at the budget
----------------------

1. Fewer devices. The two polarity inverters of each trim bit (56 devices) and of the small DAC
   halves (72 devices in the two DACs) were removed. The DAC drivers alone took dac_settling
   from 162 to 135 and tracking from 259 to 196 CPU seconds at ss_1v08_m40c (figures below).
   The trim-bit inverters went with the split of the drawn core, and their saving was not
   measured apart here.
2. The trim bench as a 134-cycle calibration plus bisection in a second session on the same
   draw, and step limits in the DAC decks. A trim sample fell from about 5.5 to 2.5 CPU-minutes
   on the schematic (the figures below), tracking from 4.3 to 0.9.
3. reltol 1e-3. It was kept only in the offset search. In the trim calibration at ff_1v32_85c
   both samples took decisions against their offset and held other codes. In the adc bench,
   together with a 500 ps step limit, it stopped with 'timestep too small' on the isolation-well
   diodes of the sampling switch, at the first time point and, with uic, at 1.44 us
   (ff_1v32_85c). reltol 5e-4 also failed at the first time point. The adc bench stays at
   reltol 1e-4 and 200 ps.
4. The extracted core with merged fingers. Magic writes one device a finger, 280 in all, which
   tripled the comparator benches (trim_range 320 against 95 CPU seconds at ss_1v08_m40c). The
   project's own extraction merges them (Comparator note, Merged extraction).

5. Stop at cal_done. The trim bench now stops its calibration about 2 ns after cal_done rises
   (``stop when`` on an RC copy of it), and the logic starts its first frame at the first slot of
   its grid after calibration, which the adc bench follows by pausing at cal_done and altering
   its input schedule. The trim sample fell from 1.45 to 2.22 to 0.77 to 1.25 CPU-minutes in
   the whole run (40 samples, 38 against 73 CPU-minutes), with the same offsets. The adc run fell
   only from 20.2 to 22.4 to 19.9 to 22.0 CPU-minutes, model comparison included: its first
   frame now starts at edge 45 instead of 129, but the idle cycles it no longer simulates were
   cheap, and the nine frames, in which the DAC switches every cycle, cost most of the run.


6. ngspice's trtol for decks with XSPICE devices, not kept. ngspice lowers the
   truncation-error factor trtol from 7 to 1 in every deck that holds XSPICE devices (it prints
   "Reducing trtol to 1 for xspice 'A' devices"), which is every deck with the co-simulated
   logic, and ``set xtrtol=7`` keeps 7. With it in the configuration's start-up lines the adc
   deck took 11.1 instead of about 19.5 CPU-minutes at tt_1v20_27c with the same codes, and
   12.9 at ss_1v08_m40c with the same codes, held code and INL. At ff_1v32_85c it held code 126
   instead of 127, ended calibration at edge 33 instead of 45, and three of the eight codes
   moved by 1 and one by 2 (844 against 842 at +0.5 V), so INL read 1.29 instead of 0.42 LSB
   and the model agreement 2 LSB. In the trim bench at ff_1v32_85c five of the eight samples
   held a code 2 away from the clean-clone CI run of 458e4a3, and the offset after trim reached
   1.42 against 0.59 mV. The decisions near the threshold are not resolved at trtol 7, so the
   co-simulated decks keep ngspice's 1.
7. The offset search from the reset state (Comparator note, Offset search from the reset
   state). Each bisection trial now starts from the operating point at full supply and reads the
   first decision, 5.6 instead of 13.9 ns of transient. The model bench's offset table fell from
   about 44 to 22 CPU seconds a sample, a trim sample's search from about 20 to 10 s, and
   trim_range with decision_trim at ss_1v08_m40c took 72 CPU seconds against about 130 in the
   CI run of 458e4a3, with held codes unchanged and offsets within 0.02 mV at code 127 and
   0.16 mV at the ends of the range. A model sample at tt_1v20_27c took 68 instead of about
   87 CPU seconds. The trim_drift samples took 57 s on average, inside the 49 to 72 s of that
   run, as most of their time is the calibration. In the clean-clone CI run of d3858c4 five runs
   at ss_1v08_m40c stopped on a trial that was still regenerating at the read; the search now
   decides by the comparator's outputs and reads the latch at the end of the reset phase
   (Comparator note, Late decisions from the reset state), 9.5 instead of 5.6 ns a trial, quiet
   after the decision. At ss_1v08_m40c a model sample then took 69 CPU seconds, a trim sample
   55 and trim_range 54.
8. The trapezoidal rule in the adc deck. The configuration integrates with gear (kit notes:
   gear with reltol 1e-4 avoided 'timestep too small' with this kit's MOS models). With
   ``.options method=trap`` in the adc deck alone, the transient took 731 instead of 1165 s at
   ff_1v32_85c and 918 instead of 1251 s at ss_1v08_m40c (scratch runs against the CI run of
   458e4a3, whose eight runs shared the machine), with the same eight codes, held code, first
   frame, INL, offset and gain at both corners, and the power 0.24 and 0.11% higher (104.68
   against 104.43 and 77.19 against 77.10 uW). In the trim bench at ff_1v32_85c the rule saved
   about 4% (380 against 395 CPU seconds for 8 samples, same codes, offsets within 0.02 mV) and
   in the model bench at tt_1v20_27c about 12% (181 against 205 CPU seconds for 3 samples, with
   tracking time constants 0.3% longer); both stay on gear. In the clean-clone CI run of
   d3858c4 all seven adc runs gave the same codes, held codes, first frames and INL as in the
   run of 458e4a3, with the power 0.11 to 0.27% higher, and took 13.9 to 17.0 minutes each
   against 19.9 to 22.0 (109 against 146 in all).

Why the budget stays out of reach
---------------------------------

The runs are fixed by the locked rows: the adc bench at five corners and on two mismatch
samples at typical, 40 trim samples, 15 model runs and 15 more for the pair-7 fault, and the
rest. In the run of 921be14 the adc runs took 98 CPU-minutes, the trim bench 34, the model
bench with its fault 28, trim_drift 6.4, the flow about 8, trim_range with its fault 7.6 and
the other benches, builds and tests about 10.

- The adc run cannot drop to the architecture's 7 CPU-minutes at the accuracy that its rows
  need. Its cycles are fixed by the design and the plan: reset, 16 cycles of top-plate settling,
  calibration, the first slot of the frame grid, a warm-up frame and eight frames of 12 cycles.
  Looser time-step control moved codes at ff_1v32_85c (attempt 6: trtol 7 gave INL 1.29 LSB;
  attempt 3: reltol 1e-3 stopped with 'timestep too small'). The trapezoidal rule (attempt 8)
  is the one cut that kept every code, and a run still takes 13 to 17 CPU-minutes, nearly all of
  it PSP evaluation of 352 devices at every Newton iteration.
- Without the adc bench the rest of the sign-off takes 94 to 111 CPU-minutes, so the seven adc
  runs would have to share 59 to 76, 8 to 11 each.
- Levers that are left and not tried: the polarity inverter of each DAC half that starts on
  vrefn could move into the logic (32 of the converter's 352 MOS devices, about 9% of its device
  evaluation, so about 10 CPU-minutes, at the cost of a change to the logic's outputs, the model,
  the logic bench, the flow and the pair-7 fault), and the trapezoidal rule in the model and trim
  benches (about 12% and 4% there, about 5 CPU-minutes, with the model's tracking time constants
  0.3% longer). Together they would bring the whole run to about 180 to 205 CPU-minutes,
  with the machine's load.

So the 170 CPU-minutes can't be met with these runs on this kit's models by the levers known
here: it would take fewer converter runs or trim samples than the locked rows hold. The best
figure is the 192 CPU-minutes of the run of 921be14.

Speed changes and their checks
------------------------------

Every change below was checked on copies of commit bb031a1 outside the tree, one with the
change and one without, with ``signoff sim`` on the schematic netlists at ss_1v08_m40c and
ff_1v32_85c (and trim_case also at tt_1v20_27c, its row's corner). CPU is the user time of the
``signoff sim`` command in seconds, for both samples where a run has two. The machine was
shared with other simulations, and the same bench read 1.3 to 1.9 times the first cut's
times in the table above, so compare times within a row only (walking_one, which none of these changes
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
figures above (build/work/runtime/tree_trim_ss and tree_case_tt, not committed). The merged
extraction brought a trim sample back to 1.45 to 2.22 minutes in the last whole run.
