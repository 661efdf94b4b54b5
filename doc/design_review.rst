Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it by hand and
ran no simulation. A second review of the plan added cases S1 and S2, and a
review of the first cut (the whole converter on schematic netlists) added
cases C1 to C6. A review of the signed-off converter, by reading the model,
the benches and the layout code against the circuits, added cases S3 to S6
and X1, which the drawn-blocks work covers. A review of the plan for the
work beyond the specification, and a reading of the model against the circuits,
added M1 to M4, L1, L2, B4 and B5, which the model, retrim and logic-power work
covers. M5, M6 and L3 were found during that work. The table keeps each fault they could show, its severity, the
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
     - The model carries the feedthrough: a coefficient from the tracking
       deck's first hold (4.4 to 5.4e-4) times the input's move since the
       sampling instant, added to the held value at every decision. Without
       it the model missed the held value at the last decision by 0.13 to
       0.15 LSB.
     - sample_agreement (read at the first and the last decision); the
       sampler's feedthrough test; droop_lsb from the model bench
     - yes

   * - M1
     - model_agreement compared codes at eight DC levels through the model's
       DC path only, so the sine path that makes the harmonics never ran. A
       transistor-only cubic error of 1.66 LSB at 0.7 V (HD3 near -60.6 dBc)
       passed, and the +0.1 V level lay 0.05 LSB from a code edge.
     - serious
     - The eight levels sit at the centres of the model's own codes at each
       corner, so a code of difference means at least half an LSB. A new
       bench (sampling) compares the model's held differential value with
       the extracted switches' and DACs' at 16 instants spread evenly over
       the phase of the 4.9 MHz tone, at the first and the last decision.
     - model_agreement; sample_agreement (at most 0.25 LSB, five corners)
     - yes
   * - M2
     - Nothing tested the level-dependent tracking. A sign error that made the
       N side look up the mirrored level passed every unit test and took the
       SFDR at typical from 84.6 to 69.9 dBc.
     - serious
     - Known-answer tests of the sampler: a time constant linear in level
       gives HD2 below -90 dBc, a quadratic one gives HD3 within 1 dB of
       k w A^2 / 4, and the same for the sampling instant and the pedestal.
     - tests/test_sampler.py, with the planted bug
       sampler_mirrored_level.patch applied to a copy
     - yes
   * - M3
     - The switch's gate falls at a speed that depends on the input, so the
       sampling instant moves with level. Neither was measured nor modelled.
       A late instant of D at the swing's ends gives HD3 of about D w / 4.
     - moderate
     - Ramp windows of +-11 mV/ns in the tracking deck give the instant at
       each level, and the model shifts its sample instant by that table.
     - model bench (instant_level0_ps to instant_level4_ps at every corner
       and sample); sample_agreement
     - yes
   * - M4
     - The test tone was -1 dBFS of the nominal full scale, but the code gain
       is about 1.03, so the SNDR read 0.25 to 0.30 dB high.
     - minor
     - The amplitude is divided by the model's code gain at that corner and
       draw.
     - model bench (code_gain, signal_dbfs)
     - yes
   * - M5
     - The SNDR's noise loss rests on one .noise estimate of the comparator
       (0.125 to 0.220 mV rms), with no margin shown.
     - minor
     - The model bench converts the same tone again with twice that noise.
     - stretch row sndr_2x_noise
     - yes
   * - M6
     - Found while fixing M1: the model had no switch pedestal. The extracted
       switch leaves the top plate 3.7 mV below the input at 0.2 V and 4.8 mV
       at 1.0 V (typical), which made the model's gain 0.17% high and put
       model_agreement at its 1 LSB limit at the code centres.
     - moderate
     - A pedestal against the single-ended level (the least-squares line
       through the steady windows of the switch deck) on each side's held
       value, on the DC and the sine path.
     - model_agreement (codes identical at typical); sample_agreement
       (fitted gain 0.99986 to 0.99990); pedestal tests of the sampler
     - yes
   * - L1
     - The logic testbench's checks took int arguments, so an X read as 0.
       With valid forced to X in 11 of every 12 cycles the bench reported 0
       failures.
     - serious
     - Every check compares four-state values and fails on any X or Z bit.
     - logic_bench, with the planted bug valid_unknown.patch
     - yes
   * - L2
     - The routed logic took 1135 uW at 120 MHz against 99 uW for the analog
       part, and OpenSTA adds the flip-flops' default internal-power group
       on top of the conditional ones.
     - serious
     - A one-flip-flop check showed that OpenSTA adds the default group of
       the CLK and D pins at a duty of 1 (6.215 against 2.497 uW by hand), so
       the flow note gives both figures. Four kit clock gates (sg13g2_lgcp_1,
       allowed in the flow) on the inverted clock take the calibration state,
       data with valid, and each trim word, the last two fed from the clock
       port so that the trim controls stay within 1.0 ns. The result register
       is gone (data loads from the DAC controls), and the tree is buf_2 and
       buf_4. 481 uW as the flow reports it, 354 uW corrected.
     - flow_power_target; logic_power; the one-flip-flop check of the flow
       note
     - yes
   * - B4
     - The gated set is 41 flip-flops, not about 38, and a 600 uW target had
       no margin.
     - minor
     - Target set at 650 uW as the flow reports it.
     - flow_power_target
     - yes
   * - B5
     - The drift bench reads the hot offset in a second ngspice session, which
       restarts the logic from reset, so a retrim there would be a power-up
       calibration and none of the retrim's own steps would run on
       transistors.
     - serious
     - A test load of the held code (trim_load, trim_in). The hot session
       loads the cold code, converts a frame and raises recal, and the bench
       checks the retrim's sequence from the waveforms.
     - offset_after_retrim and retrim_sequence (trim_drift bench, 8
       samples); retrim_code_shift and converter_retrim_sequence (the
       converter's two mismatch runs); logic_bench
     - yes
   * - L3
     - Found while gating: with the gates modelled as latches, Verilator took
       recal and trim_load for clock logic and put them ahead of decision in
       the library's port list. d_cosim maps ports by position, so the
       comparator's decision reached trim_load and the trim loop ran away
       with no error from any tool.
     - serious
     - The gates are clock enables in simulation and kit cells in synthesis.
       A unit test compares d_cosim's input and output lists in
       circuits/sar_logic_cosim.spice with the headers of the library that
       make builds.
     - tests/test_ports.py; the trim bench (held code 127 at typical without
       mismatch)
     - yes

Minor findings
--------------

These were fixed in the plan before design work: tracking lasts 16.7 ns
(sample rises at the falling edge of cycle 11); code 127 balances the trim
arrays; the common mode of a monotonic scheme would fall by 0.4 V; the
converter clips near 0.74 V and its gain is reported; the trim bench reads the
decision only in cycles where the comparator fired; the pair 8 driver is sized
for slew plus settling; references ramp with the supply; the sampling switch
is sized for 3.8 pF at cap wcs.
