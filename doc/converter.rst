Converter
=========

circuits/sar_adc.spice joins the blocks. Each input goes through its own bootstrapped switch
onto the top plate of its cap_dac, the two top plates drive the comparator, and the comparator
outputs set an sr_latch whose q reaches the logic through a kit buffer. The logic runs in
ngspice through d_cosim behind XSPICE bridges (circuits/sar_logic_cosim.spice). The clock
enters through sg13g2_buf_4, and the comparator clock is clk AND comp_en (sg13g2_and2_1), then
sg13g2_buf_4. comp_en only moves on the falling edge, so the gate never clips a comparator
clock pulse.

Each side's DAC switches away from the common mode in opposite directions, so both top plates
sit near VCM at every comparison and the trimmed offset is the offset the conversion sees. The
top-plate parasitic attenuates every step (dac_gain about 0.967 at typical), so the converter's
gain is slightly above one and it clips near 0.77 V differential.

Testbenches
-----------

Every transistor bench starts from a supply ramp (50 ns for vdd, vrefp, vrefn and vcm
together), clocks the circuit through 100 ohm and a kit buffer with 100 ps edges, and releases
rst_n a quarter cycle after a rising edge. Bench buffers run from their own supply, so the
power figure counts only the converter.

The benches integrate with gear at reltol 1e-4, from the configuration, except the adc deck,
which sets the trapezoidal rule for itself: at ff_1v32_85c and ss_1v08_m40c it gave the same
codes, held code, first frame and INL as gear in 63 and 73% of the transient's time, with the
power 0.24 and 0.11% higher (CPU time note, attempt 8).

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - What it prints
   * - adc
     - sar_adc, calibration, then a warm-up frame and one frame at each of -0.7 to +0.7 V in
       0.2 V steps
     - the eight codes, held_code, inl_lsb, offset_lsb, gain, power_uw, each reference's mean
       and peak current
   * - trim
     - comparator_core, sr_latch and the logic, inputs through 100 ohm into 3.4 pF
     - offset_before_mv (code 127), offset_after_mv (held code), held_code
   * - trim_case
     - the trim bench with +10 mV held between the inputs during calibration
     - residue_mv, the offset after trim less 10 mV
   * - trim_range
     - comparator_core and sr_latch at forced codes
     - low_mv (code 0), high_mv (code 254), step_mv (at code 127)
   * - comparator
     - comparator_core at code 127, loaded by sr_latch
     - decision_ns, the worse of +0.8 and -0.8 mV
   * - decision_trim
     - comparator_core at codes 82 and 172, loaded by sr_latch
     - the offset at each code, then decision_ns 0.8 mV either side of it
   * - stress
     - one bootstrap_switch into a DAC-sized load, 1.0, 0.2 and 1.0 V
     - vds_max_v, pair_max_v and gate_bulk_on_v over every device of the switch
   * - dac_settling, tracking
     - two cap_dac, bootstrap_switch with a cap_dac load
     - settle_lsb, dac_gain, cm_short_ohm; track_lsb, track_tau_ns, droop_lsb
   * - adc_retrim
     - the adc bench with ``--retrim``: after the eight levels, recal rises inside the last
       level's frame, and the run goes on to the first frame after the retrim
     - everything the adc bench prints, then start_code, retrim_code, retrim_cycles,
       code_after_retrim, retrim_code_shift and retrim_errors
   * - walking_one, logic, logic_reset
     - the bridges with a walking-one library; the RTL in Icarus
     - walk_errors; failures; unknowns

The adc bench follows the frame grid of the logic. Frames start on the falling edges 9 + 12k
after reset release, at the first one after cal_done. The bench holds the first level from the
start, pauses the transient when cal_done rises (``stop when``), picks the first frame from
that time, alters both input sources to the schedule of that frame and stops the run after the
last conversion. Each level is applied 2.5 cycles before its frame starts tracking, and when
the bench reads the result it checks that exactly one conversion was sampled inside each
level's window and at least 1.5 cycles after the level changed. Python repeats the choice of
frame from the printed cal_done time and refuses a run where the two differ. The code is
read half a cycle after valid rises. The line fit, INL, offset and gain come from
sarbench/linearity.py: the offset is the fitted line at zero input less code 511.5, and INL is
the worst distance of a code from that line. Power is the mean of each supply and reference
source's power over the eight converted frames, each counted at its magnitude.

The references reach the converter through 10 ohm each, the output impedance that the
dac_settling bench assumes for an on-chip buffer with decoupling, and the bench prints each
reference's mean and peak current over the eight frames. The run starts from zero with ``uic``:
every supply and reference is zero at t = 0, and at ss, 1.08 V, -40 C the operating point failed
on the isolation-well diodes of the sampling switch's cascode.

The corners run without mismatch, so their held code is 127 and their offset is the
converter's systematic one. Two fixed-seed mismatch samples at typical give the trim an offset
to remove (rows converter_offset_mismatch and dc_linearity_mismatch), and the held code must
then move away from 127. These two runs are the adc_retrim bench. Once the eight levels are
converted, recal rises four cycles into the last level's frame, so the logic starts the retrim
where that frame ends. The run pauses when the retrim raises cal_done again, then runs until
valid rises once more and half a cycle beyond. The input stays at the last level, so the code
of the frame after the retrim should equal the code before it, give or take the change of the
held code (one step is about 0.3 LSB at typical). The bench reads the trim words and trim_code
at every rising edge of the retrim and checks that they agree, that the code moved by single
steps, that sample and valid stayed low after the frame that was running, and that the next
frame sits on the grid of the frames before. Rows retrim_code_shift (at most one code) and
converter_retrim_sequence (no failed check) read these runs. The held code of the rows before
is read inside the last level's frame, before the retrim lowers cal_done.

The trim bench calibrates once per mismatch sample in a short transient that stops about 2 ns
after cal_done rises, reads the held code there, and then finds the
offset at code 127 and at the held code by bisection in a second ngspice session on the same
draw (Comparator note, Trim bench).

Design failures
---------------

With the isolated p-well of the switch's cascode (Bootstrapped sampling switch note), the adc bench's operating point at t = 0 failed at ss_1v08_m40c ('timestep
too small' on a diode of the isolation box), and at reltol 1e-3 the first time step failed at
ff_1v32_85c as well. Every supply and reference is zero at t = 0, so the bench now starts from
that state with ``uic`` and keeps reltol 1e-4, with which all seven runs of the last whole run
went through.

With the drawn and extracted switch, the trapezoidal rule of the adc deck stopped the second
mismatch sample at typical 645 ns into the run ('timestep too small', with the isolation diode
of the switch's p-well named as the trouble), in a conversion with the switch in hold. The
same deck ran through with gear and with the trapezoidal rule damped a little (xmu 0.4), and
both gave the same eight codes, held code and INL. The deck then took xmu 0.4. Rerun with it,
the typical corner gave the same codes as plain trapezoidal, and ff_1v32_85c one code more at
-0.3 V (313 against 312, INL 0.46 against 0.39 LSB). A shunt of 1 Tohm on every node also ran
through, but moved a code at +0.3 V, and was not kept.

When the logic gained its retrim ports, the same second mismatch sample stopped again with
xmu 0.4, at 745 ns, on the same diode (the bridges' new sources and the logic's changed edges
move the time points). With xmu 0.3 it ran through to the retrim and the frame after it. The
deck now uses xmu 0.3 at every corner. Gear would run it too, at about 1.4 to 1.6 times the
CPU time (CPU time note).

The sr_latch was first a NAND latch. Its input capacitance depends on the stored state, which
gave the comparator about 2.1 mV of hysteresis. In the first trim run at typical the loop walked
seven codes each way before its decision turned, and the offset after trim came out at +2.8 and
+3.1 mV. The latch is now an inverter on each input followed by a NOR pair, which leaves less
than 2 uV.

The first adc and trim decks held a ``.tran`` line and a ``run`` in the control block. ngspice
in batch mode then ran the whole transient twice, which doubled the CPU time and lost the power
measures in the second pass. The analysis now runs once, from the control block.

The logic first started conversions one cycle after the code was held, so the frame phase
depended on how long calibration took and a fixed input schedule could change level during
tracking. The first frame then always started at cycle 129 after reset release, which left
up to 100 idle cycles in every converter run. Frames now start on a grid fixed by reset
release, at the first slot after calibration, and the adc bench follows cal_done.

Results
-------

From the clean-clone CI run of commit 3442e75 (every analog block extracted, no mismatch at the
corners, the trapezoidal rule with xmu 0.3, levels at the centres of the model's codes):

============  ======================================================  =========  ======  =====  =========  =========
Corner        Codes near -0.7 to +0.7 V                               Held code  INL     Gain   Offset     Power
============  ======================================================  =========  ======  =====  =========  =========
tt_1v20_27c   48, 181, 313, 445, 578, 710, 842, 974                   127        0.0005  1.033  -0.11 LSB  99.8 uW
ss_1v08_m40c  50, 182, 313, 445, 577, 709, 841, 973                   127        0.015   1.031  -0.09 LSB  87.5 uW
ss_1v08_85c   50, 181, 313, 445, 577, 709, 841, 973                   127        0.016   1.031  -0.12 LSB  89.1 uW
ff_1v32_85c   47, 180, 312, 445, 578, 710, 843, 976                   127        0.019   1.036  -0.14 LSB  115.7 uW
ff_1v32_m40c  47, 180, 312, 445, 578, 710, 843, 976                   127        0.013   1.036  -0.12 LSB  112.7 uW
============  ======================================================  =========  ======  =====  =========  =========

At ss_1v08_m40c the converter started from the supply ramp, calibrated and held code 127 with
cal_error low, so the top plates reached VCM through the cm_short gate before the loop started
stepping (design review R5). cal_done rose on the 33rd falling edge after reset release at
every corner, and the first frame started on the 45th. The gain of about 1.03 is the top-plate
attenuation of the DAC. Without mismatch the comparator's own offset is far below one trim
step, so the held code is 127 everywhere. The levels sit at the centres of the model's codes,
so INL shows the converter's nonlinearity without quantization, and the model gave the same
eight codes as the transistors at every corner (model_error_lsb 0, limit 1).

On the two mismatch samples at typical (adc_retrim, the fixed levels -0.7 to +0.7 V) the logic
held codes 101 and 127, the converter offset was +0.125 and +0.375 LSB and INL 0.49 and 0.39
LSB. The retrim after the last level took 25 cycles on both, moved the codes to 100 and 128,
and the frame after it gave code 975, as before it.

In the trim bench of the same run, over 8 mismatch samples at each of the 5 corners, the offset
before trim ranged from -5.66 to +5.67 mV and the offset after trim from -0.71 to +0.63 mV. With
+10 mV held between the inputs during calibration, the offset found after trim was 10 mV less
0.12 mV.
