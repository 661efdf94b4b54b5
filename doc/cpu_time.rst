CPU time
========

The whole sign-off, every configuration and every planted fault included, must stay within
230 CPU-minutes as .ci/run prints it on 8 cores, so that a machine with two cores finishes CI
well inside its 120 minutes. A clean-clone CI pinned to two cores took 60 minutes for 110
CPU-minutes, because eight runs side by side inflate each other's CPU time by 1.5 to 2 times.

The last whole run, the clean-clone CI of commit 3442e75 (the model repairs, the retrim mode
and the gated logic), took 39 minutes of wall time and 208 CPU-minutes (206.6 user and 1.5
system, as .ci/run prints them). A second clean-clone CI, of commit 899ac9a (the retrim checks
of the two benches in one place and the sampler's tables in one store, at the same figures),
took 40 minutes and 210 CPU-minutes. The run before this work, of commit 3baeaaf, took 38 minutes
and 199 CPU-minutes, and the runs before that printed 192 to 221 CPU-minutes for their
benches, so the machine's load moves the sum by about 15%.

Benches
-------

The times of one run below were read from the run folders of that CI run
(build/signoff/NAME/spec/BENCH/RUN and build/signoff/NAME/faults/FAULT, from the command file
to the command's log), one ngspice thread each, while up to eight ran side by side. The flow
runs OpenROAD on two threads, so its CPU time is more than its span.

==============================  ===================================  ===============  ==========
Bench                           Runs in a whole sign-off             One run, min     Total, min
==============================  ===================================  ===============  ==========
adc                             5 corners                            14.3 to 15.6     74
adc_retrim                      2 samples at tt                      14.1             28
model                           5 corners x 3 samples                2.1 to 3.0       37
model, pair-7 fault             2 samples at tt                      1.9 to 2.0       4.0
trim                            5 corners x 8 samples                0.48 to 0.84     26
trim_drift                      8 samples at tt                      1.4 to 1.7       13
flow                            1, two threads                       6.0 wall         about 8
sampling                        5 corners                            0.8 to 0.9       4.3
trim_range                      5 corners, and 1 for its fault       0.61 to 0.82     4.2
dac_settling (dac config)       3 corners                            0.9 to 1.0       2.8
walking_one                     1 corner                             1.4              1.4
decision_trim, trim_case        1 each                               0.7              1.4
stress                          2 in adc, 2 in switch config         0.14 to 0.19     0.6
comparator, latch, trim_driver  1 to 3 corners each                  under 0.2        0.5
DRC, LVS, extraction            6 configurations, 3 layout faults    0.1 to 0.5       about 3
==============================  ===================================  ===============  ==========

The dac_settling and tracking decks do not run as benches of their own in the converter's
configuration. The model bench runs them for its parameters, and their rows read those runs.

Changes in the model, retrim and logic-power work
-------------------------------------------------

Against the run of 3baeaaf (199 CPU-minutes):

- The two mismatch runs of the converter became the adc_retrim bench, which asks for a retrim
  after the last level and converts once more. Its runs took 14.1 minutes each, no longer than
  the adc runs at the corners, so the retrim costs little there. The deck's xmu went from 0.4
  to 0.3 (Converter note, Design failures).
- The drift bench's hot session now runs the power-up calibration, the load of the cold code,
  a frame and the retrim, and its search takes two codes: 13 against 4.6 CPU-minutes for 8
  samples.
- The sampling bench is new: 4.3 CPU-minutes for five corners.
- The model bench took 37 against 42 CPU-minutes for its 15 runs, with the instant windows,
  the feedthrough and a second Icarus run at twice the noise added, because the tracking deck
  now takes short steps only where its figures are read.
- The flow took 6.0 minutes of wall time against 4.0, with the clock gates and the post-CTS
  step that moves the trim words' gates to the clock root.

Changes in the drawn-blocks work
--------------------------------

Against the run of 921be14 (192 CPU-minutes):

- The model bench runs the block rows' own decks with the real loads (one stimulus a block):
  42 against 15 CPU-minutes. The separate dac_settling and tracking runs (8.3 CPU-minutes) are
  gone, because the rows read the model's runs.
- The pair-7 fault is judged on a row of the sndr figure with two samples at typical: 5.9
  against 13 CPU-minutes. The trim-array fault is judged on a row of trim_range_low at
  ss_1v08_m40c: one run against five.
- The trapezoidal rule in the trim calibration: 30 against 34 CPU-minutes for 40 samples
  (same held codes at ss_1v08_m40c on two samples, offsets after trim -0.1416 and -0.0537 mV
  as before). The model's offset search uses it too.
- The converter's model agreement takes the tracking budget's time constant for its DC levels
  instead of a run of the tracking deck, which saves about 1 CPU-minute a corner at the same
  model codes (tt_1v20_27c).
- The extracted DAC, switch, latch and trim driver add wiring capacitors, not devices (MOS
  fingers merge, MIM units stay one each, as in the schematics). The adc runs took 13.2 to
  15.5 CPU-minutes against 13 to 15.
- The five new configurations of the drawn cells cost about 8 CPU-minutes together, most of it
  the DAC's three dac_settling runs and its extraction.

Changes in the model work
-------------------------

Measured afterwards with ``signoff sim`` at single corners without mismatch (whole runs, one
ngspice thread, other jobs on the machine), not in a whole sign-off:

- The sampling bench runs one deck, the table windows and the tone together, with a looser
  time-step control (Real-number model note, Sampling agreement): 46 to 55 CPU-seconds a
  corner at the five corners, against 106 to 157 at three corners with two decks, so about
  4.3 CPU-minutes for its five runs against about 10.5.
- The tracking deck keeps short steps only where the time constants are taken and runs on steps
  of up to 2 ns: the model bench at tt_1v20_27c took 158 CPU-seconds against 178, which is
  about 5 CPU-minutes over its 15 runs if the other corners save alike.
- The adc bench adds a deck of the switch's three steady windows for the model's pedestal,
  about 9 seconds a corner without mismatch (831 CPU-seconds for the run at tt_1v20_27c).

Levers left
-----------

- The polarity inverter of each DAC half that starts on vrefn could move into the logic (32 of
  the converter's 352 MOS devices, about 9% of each adc run, about 9 CPU-minutes), at the cost
  of a change to the logic's outputs, the model, the logic bench, the flow, the drawn DAC's
  driver row and the pair-7 fault.
- The trapezoidal rule in the model's block decks (about 12% of the model bench when measured
  on the earlier decks). Plain trapezoidal integration stopped one adc run on the isolation
  diode of the drawn switch (Converter note, Design failures), so the tracking deck, which holds
  two switches, would need the same damping and a check at every corner.
- dac_settling holds its time step to 20 ps. At 50 ps the run would take about half the time,
  with settle_tau_ns 3% off.

Earlier attempts
----------------

The earlier budget of 170 CPU-minutes was recorded as out of reach with the locked runs after
eight attempts, and the architecture set the present 230. What was tried and not kept:

- reltol 1e-3 in the trim calibration. At ff_1v32_85c both samples tried took decisions against
  their offset and held another code, which moved their offsets after trim by 0.68 and 0.55 mV.
  In the adc deck it stopped with 'timestep too small' on the isolation-well diodes of the
  switch. The offset searches keep 1e-3, which moved no offset by more than 0.03 mV.
- ``set xtrtol=7``. ngspice lowers trtol from 7 to 1 in every deck that holds XSPICE devices,
  and this variable keeps 7. At ff_1v32_85c the adc deck then held code 126 instead of 127 and
  three of its eight codes moved (INL 1.29 instead of 0.42 LSB), and in the trim bench five of
  eight samples held a code 2 away. The co-simulated decks keep ngspice's trtol of 1.
- A 1 ns step limit in the trim calibration moved a held code at ss_1v08_m40c (128 for 129).

What was kept, besides the changes above: the trapezoidal rule in the adc deck (the same codes
at every corner in 63 to 73% of gear's time), the offset search from the comparator's reset
state (about half the search time), the trim bench as one calibration and a search on the same
draw in a second session, the calibration stopped at cal_done, the merged extraction of the
drawn cells (the comparator core's 280 fingers simulate as 50 devices), and step limits of
their own in the DAC decks.
