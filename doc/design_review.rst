Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it by hand and
ran no simulation. A second review of the plan added cases S1 and S2, and a
review of the first cut (the whole converter on schematic netlists) added
cases C1 to C6. A review of the signed-off converter, by reading the model,
the benches and the layout code against the circuits, added cases S3 to S6
and X1, which the drawn-blocks work covers. The table keeps each fault they could show, its severity, the
fix and the test or run that covers it. "Exists" says whether that test is in
the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - The logic outputs were packed into one 64-bit cosim port. The Verilator
       shim tests bits with ``1 << i`` on an int, so comp_en read another
       bit, the comparator never fired and the code walked to a rail.
     - serious
     - No cosim port wider than 32 bits. Every d_cosim and bridge delay is set.
     - walking_one bench (every output bit through its bridge, checked at its
       analog node); adc bench at typical
     - yes
   * - R2
     - A trim search that re-ran calibration with a DC trial input let the loop
       null the trial input, so the decision at cycle 128 flipped at every step.
     - serious
     - Calibrate once per sample with both inputs at VCM, then find the offset
       at the held code by forced-code bisection on the same mismatch draw,
       without calibrating again.
     - trim bench; trim_case bench, which holds +10 mV during calibration and
       must end within one trim step (1.0 mV, the largest step of the budget)
       of it
     - yes
   * - R3
     - A 7-bit code sized for 30 mV at ss, 1.08 V, -40 C gives steps of 1.7 to
       2.1 mV at ff, 1.32 V, 85 C, beyond the offset limit.
     - serious
     - 8-bit code moving one unit on one side per step, coarse steps of 8
       until the first reversal, step budget 0.28 to 1.0 mV, input-pair
       length as the lever on the spread.
     - trim_range bench (prints the step) at every corner; offset_after_trim
       at every corner
     - yes
   * - R4
     - The CI budget left out the planted faults and a replayed calibration,
       about 51 minutes against the 30-minute aim.
     - serious
     - One calibration per trim sample; a budget by phase.
     - .ci/run prints the wall time of each phase; bench CPU times in the CPU
       time note. The first whole sign-off took 43.5 minutes, so the 30-minute
       aim is still missed.
     - yes
   * - R5
     - At power-up the VREFN halves start on VREFP and then drop, pulling the
       top plates about 0.37 V below VCM, where an NMOS cm_short stops
       conducting and the code walks to a rail.
     - serious
     - cm_short is a transmission gate (at most 3 kohm at ss, -40 C); the loop
       waits 16 cycles; the code clamps at the rails and raises cal_error.
     - adc bench from a supply ramp, printing the held code, at every corner
     - yes
   * - R6
     - With the clock high at DC the strong-arm sits latched, so .noise sees no
       integration operating point and reads huge or NaN.
     - serious
     - A noise deck that holds the integration bias with bench sources and
       fails on a transient fallback. The model bench exposes the netlist's
       integration nodes as ports of a copy of comparator_core, holds them at
       their mid-swing from a transient with the clock high and both outputs
       at 0 (latch NMOS off), and refers the drain current noise to the input
       over the integration time from the same transient.
     - model bench at every corner and sample (noise_estimate_mv), known-answer
       tests of the referral (tests/test_noise.py)
     - yes
   * - R7
     - trim_range.low_mv passes only by being negative, which signoff refuses
       for a lone maximum unless the bench lists it.
     - serious
     - trim_range sets ``as_printed = ["low_mv"]``.
     - trim_range_low row
     - yes
   * - S1
     - A DAC with tau of 1.0 ns is 11 LSB short at the D8 decision. The eight
       DC levels miss every such threshold and the model has no settling term,
       so no row fails while SNDR falls to about 50 dB.
     - serious
     - Measure each DAC step's differential error at the next comparator edge
       at every corner, with a stated reference impedance, and feed those
       errors into the model's decisions.
     - dac_settling bench and its row at every corner; the model bench
       measures the unsettled fraction of pairs 8, 7 and 6 at the next rising
       edge and the model's comparator sees it at that decision
     - yes
   * - S2
     - The flow has no port delays and the d_cosim delay is not tied to the
       routed logic, so a 1.5 ns clock-to-output at the slow corner would
       leave the DAC 2.7 ns and pass every slack row.
     - serious
     - The flow's SDC takes decision as arriving 3.4 ns plus the clock gate
       after the rising edge, captured on the falling edge, and the DAC, trim
       and sample controls within the d_cosim output delay after the falling
       edge. The routed logic needed 0.93 ns from the clk port at the slow
       corner, so the delay is 1.0 ns in every converter bench, and
       dac_settling still passes with it.
     - flow bench (rows flow_violations, flow_setup_slack, flow_hold_slack and
       the own row flow_control_delay), dac_settling at every corner
     - yes

   * - C1
     - At ff, 1.32 V, -40 C with a 1.0 V input, xn_off pulled gate_low down
       before the switch gate fell, so xn_cascode saw 1.67 V drain to source
       while it conducted and xp_park 1.98 V gate to well. The kit allows
       1.5 V drain to source and 1.6 V across every other terminal pair of
       an sg13_lv device, and ngspice never warns.
     - serious
     - xn_off is weaker (2 um) against a 10 um cascode, and a small PMOS
       holds gate_low on vdd while tracking, so the cascode holds at most
       1.40 V. The stress bench found one more fault: the cascode's drain is
       the boosted gate, 2.13 V over the substrate, so the cascode sits in
       an isolated p-well tied to its source. xp_park's well moved to vdd.
       The boosted gate over the substrate of the switch devices while their
       channel is inverted stays an exception (DAC design note, Device
       voltages).
     - stress bench, rows switch_stress_vds and switch_stress_pairs at
       ff_1v32_m40c and ff_1v32_85c
     - yes
   * - C2
     - The adc bench ran without mismatch, so the held code was always 127 and
       converter_offset was exactly 0.00 LSB at every corner. The row could
       not fail and the trim was never seen at work inside the converter.
     - serious
     - The adc bench also runs two fixed-seed mismatch draws at typical and
       prints the held code.
     - rows converter_offset_mismatch and dc_linearity_mismatch
     - yes
   * - C3
     - The adc bench drove vrefp, vrefn and vcm from ideal sources while
       dac_settling assumed 10 ohm, so reference bounce never reached a
       converted code.
     - moderate
     - The adc bench feeds the references through 10 ohm and prints each
       reference's mean and peak current.
     - adc bench at every corner
     - yes
   * - C4
     - sr_latch, clk_cmp and the decision net had no wire load, so the
       decision and the clock edges were optimistic.
     - minor
     - Estimates in sr_latch and in the top level. The drawn comparator core
       gets extracted capacitance instead of estimates.
     - comparator, decision_trim and adc benches
     - yes
   * - C5
     - decision_ns was measured only at code 127. Away from it the trim
       units load one integration node more than the other, which slows that
       side.
     - moderate
     - The decision is also measured 0.8 mV beyond the offset at codes 82 and
       172, about 45 codes either side, which a 4-sigma offset before trim
       reaches at ss, -40 C.
     - decision_trim bench, row decision_time_trimmed at ss_1v08_m40c
     - yes
   * - C6
     - The whole sign-off cost about 295 CPU-minutes, so a 2-core machine
       could not finish it inside CI's 120-minute limit.
     - serious
     - Fewer devices (trim drivers, small DAC drivers), a short calibration
       transient plus bisection in the trim bench, a looser tolerance only in
       the offset search, step limits in the DAC decks, and an extraction of
       the drawn core with its parallel fingers merged. The budget is not met
       yet.
     - CPU time note, with the sum of the last whole run; pending row ci_time
     - part
   * - S3
     - The block decks dac_settling.sp and tracking.sp loaded the DAC with an
       estimated 15 fF for the comparator, while the model's block simulations
       rebuilt the same stimuli in Python with the real comparator and other
       loads, so the row and the model could disagree unseen.
     - moderate
     - One deck a block. Both decks load the top plates with the comparator
       core. The model bench runs the same two decks for its gain, settling
       and tracking table, and the rows dac_settling and tracking_tau read
       those runs.
     - model bench at every corner and sample; rows dac_settling and
       tracking_tau
     - yes
   * - S4
     - The clock period was defined in four Python files and the logic's frame
       grid was copied into the converter bench, so a change of either would
       leave some benches on the old timing.
     - minor
     - sarbench/frames.py holds the period, and reads the frame length and the
       first frame's cycle from the logic's own localparams.
     - unit tests of frames.py (a garbled localparam fails); adc bench
     - yes
   * - S5
     - The layout script drew on import with module globals, so no second cell
       could reuse its placement and wiring code.
     - moderate
     - layout/cells.py holds the placement, wiring, via and label code and
       draws nothing on import. Each cell has a short script of its own, one
       extraction and one picture script serve every cell, and the Makefile
       builds them by pattern rules. The comparator core draws the same GDS as
       before (layer by layer XOR empty).
     - lvs and drc of every drawn cell; decision_time_extracted
     - yes
   * - S6
     - The comparator note had grown into a 551-line log with commit hashes and
       run folders that a clean clone does not have.
     - minor
     - The note now keeps the design, the figures with their runs and each
       design failure with its cause and fix.
     - none (a document)
     - yes
   * - X1
     - At the crossed corner ss, 1.32 V, -40 C the switch's cascode held
       1.496 V drain to source against the kit's 1.5 V, on the sampling edge
       at the end of tracking a 1.0 V input: xn_off pulled gate_low to 0.59 V
       before the cascode conducted, with the gate still at 2.09 V.
     - serious
     - Cascode widened from 10 to 16 um, and xp_pass from 0.3 to 0.6 um for
       the top plate's return, which the extracted switch showed at 1.442 V
       on xp_top. Every figure keeps 50 mV of margin on the drawn switch:
       vds at most 1.402 V, the other pairs at most 1.528 V.
     - switch_stress_vds on the extracted switch (signoff/switch.toml);
       switch_stress_pairs; the crossed case in signoff/crossed.toml (make
       crossed, Crossed corners note)
     - yes
   * - X2
     - The extracted switch carries 1.69 fF from vin to vout, mostly between
       the source and drain strips of its own fingers, which the transistor
       model leaves out. In hold, an input that moves passes 4.5e-4 of its
       change to the held top plate: the tracking deck's droop reads 0.34 to
       0.42 LSB over 83 ns with the input swinging 1.2 V differentially,
       against 0.004 LSB with the schematic switch.
     - moderate
     - None yet. The real-number model has no such feedthrough, so the sine's
       SNDR and SFDR do not include it; the model work that follows is the
       place to add it or to show it harmless.
     - tracking deck (droop_lsb, printed by the model bench at every corner
       and sample)
     - part

Minor findings
--------------

These were fixed in the plan before design work: tracking lasts 16.7 ns
(sample rises at the falling edge of cycle 11); code 127 balances the trim
arrays; the common mode of a monotonic scheme would fall by 0.4 V; the
converter clips near 0.74 V and its gain is reported; the trim bench reads the
decision only in cycles where the comparator fired; the pair 8 driver is sized
for slew plus settling; references ramp with the supply; the sampling switch
is sized for 3.8 pF at cap wcs.
