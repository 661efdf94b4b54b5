Real-number model
=================

The model in model/ runs the real ``sar_logic`` (rtl/sar_logic.sv) against real-valued
stand-ins for the analog blocks: a sampler and a DAC on each side and one comparator. The
logic runs its own calibration after reset and then converts, so the model shows the trim,
the DAC mismatch and gain, the settling, the comparator noise and the switch's tracking
distortion and pedestal together, in 8192 conversions of a few CPU-seconds. Every block takes its
figures from a parameter file that the model bench writes from block simulations of the
same run, so a changed netlist moves the model.

=========================  ======================  ================================================
File                       Module                  Stands for
=========================  ======================  ================================================
model/sampler.sv           ``sampler``             bootstrap_switch on one side, tracking the input
model/cap_dac_model.sv     ``cap_dac_model``       cap_dac on one side, charge conservation
model/comparator_model.sv  ``comparator_model``    comparator_core, trim arrays and sr_latch
model/sar_adc_model.sv     ``sar_adc_model``       the converter, with the blocks above and sar_logic
=========================  ======================  ================================================

Sampler
-------

While ``sample`` is high the top plate follows its input through the switch,

    dv/dt = (vin(t) - v) / tau(vin),

where tau is interpolated linearly in a table of single-ended levels (V) and time constants
(ns), and held at the end values beyond it. The top plate holds at the falling edge of
``sample`` plus the sample instant D(vin), and ``held`` takes its value. The P side sees
vcm + vd/2 and the N side vcm - vd/2, and each side looks up tau and D at its own level.

The switch opens when its gate has fallen to about vin plus a threshold, and the gate falls
from vin + 0.88 vdd at a rate that depends on the input, so the instant moves with the level.
A late instant of D at the ends of the swing and none in the middle gives a third harmonic of
about D w / 4 (w the tone's angular frequency), which is -68 dBc for 50 ps at 4.9 MHz. D is a
second table against the single-ended level (ps), interpolated like tau. It also holds the
constant part of the delay (the buffer and the gate's fall, about 280 ps at typical), which
only shifts the phase of the converted tone.

When the switch opens, its channel charge and the gate's fall through the overlap capacitance
leave the top plate a few millivolts below the input. This pedestal grows with the level
(about -3.7 mV at 0.2 V and -4.8 mV at 1.0 V at typical), so it changes the gain by about
-1.4 mV/V and leaves out the common mode. The sampler adds the pedestal at the level of its
top plate to ``held`` at the instant, on the DC path and on the sine path alike. It is a third
table against the single-ended level (mV), interpolated like tau and D. Left out, the model's
gain was 0.17 % above the transistor converter's, enough to move the codes at -0.7, -0.5 and
+0.7 V by one.

In hold the input still reaches the top plate through the switch's own capacitance (1.69 fF
from vin to vout in the extraction, against about 3.7 pF). The sampler adds f x (vin(t) -
vin(instant)) to ``held`` at every rising clock edge of the hold, 50 ps before the edge so that
the comparator reads the new value, with f the feedthrough share (about 4.8e-4). A DC level
does not move in hold, so only the sine path carries it.

The input is computed from the frame index n and the time inside the tracking window,
never from ``$realtime``: sample instant n lies exactly n x 12 clock periods after instant 0.
The model's clock runs on a 1 ps grid (4167 ps half period), and 12 x 8334 ps is 80 ppm
off 100 ns, which would smear the spectrum of a coherent sine. The bench gives the clock
period as 1000/120 ns at full precision, so the frame is 100 ns to within a rounding error.

Each sub-step (``sampler_step_ns``, 0.25 ns unless given) is the exact exponential update
for an input that moves linearly across it, with tau taken at its middle level:

    v1 = u1 + (v0 - u0) e^(-h/tau) - (u1 - u0) tau (1 - e^(-h/tau)) / h

To stay inside the CPU budget a sine is integrated only over the last five of the largest
tau before the sample instant (4.85 ns for a largest tau of 0.97 ns), starting from the
linear steady state of a first-order lowpass with the local tau. Whatever that start misses
has decayed by e^-5 at the sample instant. The sub-step coefficients are read from a grid of
8192 levels, 0.24 mV apart over vcm +-1 V, because a table search costs about 7 us in
Icarus. A DC input (the levels run and the logic testbench) takes one exact step over the
whole 16.7 ns window from the top plate's previous value. While ``cm_short`` is high the top
plate is vcm.

DAC
---

Every unit capacitor has its own value (fF). They are summed into elements, named as in
circuits/cap_dac.spice:

==============  ==============  ===========  ===========================
Element         Nominal units   Start state  Moved by
==============  ==============  ===========  ===========================
pair k half a   2^(k-1)         VREFP        ``down[k]``, to VREFN
pair k half b   2^(k-1)         VREFN        ``up[k]``, to VREFP
lsb             1               VREFP        ``lsb``, to VREFN
term            1               VREFN        never moves
==============  ==============  ===========  ===========================

The P side's DAC takes down_p, up_p and lsb_p, and the N side's takes down_n, up_n and
lsb_n. The top-plate parasitic (fF to ground) counts in the total. After the sample opens,

    top = held + sum over elements of dVbottom x C_element / (C_total + C_parasitic),

with dVbottom the element's bottom-plate move from the start state. While ``cm_short`` is
high the top is vcm. The unit counts follow from the parameter file alone, so a DAC with
pair 7 at 32 units a half is modelled as drawn.

Pairs 8, 7 and 6 can carry a residual fraction r_k, the part of the step not yet done at the
next comparator rising edge. At that one decision the comparator sees the final value less
r_k times the step, and the residue is cleared right after the edge. For example, with r8 =
0.1 an input of 250.5 LSB, whose residue after pair 8 is -5.5 LSB, is seen at +20.1 LSB, so
D8 becomes 1 and the code is 768 instead of 762.

Comparator
----------

At every rising clock edge with ``comp_en`` high the comparator decides

    decision = (top_p - top_n) > offset(code) + noise,

with code = trimp + 127 - trimn, so code 127 balances the arrays and a higher code moves the
offset up. offset(code) is interpolated linearly in a table of (code, mV), and held at the end
values beyond it. The noise is Gaussian with the given rms, drawn with ``$dist_normal`` from
the given seed, so a run is reproducible. The decision reaches the logic 1 ns after the edge,
well before the falling edge that registers it.

Top level and files
-------------------

``sar_adc_model`` reads ``+params=FILE`` at time zero, holds reset for four cycles, releases
it on a rising edge (cycle 0) and lets the logic calibrate. The sine conversions start with
the first frame (cycle 129). A levels run converts one warm-up frame at the first level and
then one frame a level, as the converter bench does. The model writes one code a line to
``+codes=FILE`` and the calibration to ``+calibration=FILE``.

The parameter file holds one key a line and ends with ``end``. A missing key, an unknown
key, a word where a number belongs or a file that ends early stops the run with ``$fatal``.

=============================  ===========================================================
Line                           Meaning
=============================  ===========================================================
``vdd``                        supply (V), only to check the references against
``vrefp``, ``vrefn``           references (V)
``vcm``                        common mode (V), with 0 <= vrefn < vcm < vrefp <= vdd
``clock_period_ns``            clock period, 12 make a frame
``sampler_step_ns``            integration sub-step
``sampler_tau L T``            one table point: level L (V), tau T (ns), levels rising
``sampler_instant L D``        one table point: level L (V), instant D (ps) after the
                               falling edge of ``sample``, levels rising
``sampler_pedestal L P``       one table point: level L (V), pedestal P (mV), levels rising
``sampler_feedthrough F``      share of an input move in hold that reaches the top plate
``dac S E N v1 .. vN``         side S (p or n), element E (8a .. 1b, lsb, term), N units (fF)
``dac S parasitic_ff C``       top-plate parasitic of side S
``settling K R``               residual fraction R of pair K (6, 7, 8)
``comparator_offset C O``      one table point: trim code C, offset O (mV), codes rising
``comparator_noise_mv_rms``    input-referred noise
``comparator_seed``            seed of the noise
``input sine A F N P``         differential amplitude A (V peak), F (Hz), N conversions,
                               phase P (rad)
``input levels N x1 .. xN``    N differential DC levels (V)
=============================  ===========================================================

==================  ============================================================
Calibration line    Meaning
==================  ============================================================
``held_code``       trimp + 127 - trimn when cal_done was first seen
``cal_done_cycle``  cycle at whose rising edge cal_done was first seen high
``cal_error``       cal_error at the end of the run
``decisions``       comparator decisions in the whole run
==================  ============================================================

Running it
----------

sarbench/model.py writes the parameter file from a dictionary, compiles the model with
Icarus (``iverilog -g2012``) and runs it in the folder it is given. It raises ``ModelError``
on a missing or malformed parameter, a compile or run error, a missing or short codes file,
and any line it cannot read.

.. code-block:: python

   from sarbench import model
   result = model.run(params, Path("build/work/model/example"))
   result["codes"], result["held_code"], result["cal_done_cycle"], result["cal_error"]

``params`` has the keys vdd, vrefp, vrefn, vcm, clock_period_ns, sampler (levels_v, tau_ns,
instant_levels_v, instant_ps, pedestal_levels_v, pedestal_mv, feedthrough and an optional
step_ns), dac (p and n, each with units_ff by element and parasitic_ff),
settling (``"8"``, ``"7"``, ``"6"``), comparator (codes, offset_mv, noise_mv_rms, seed) and
input. The unit counts follow from the lengths of the unit lists.

``model.code_gain(params)`` gives the converter's code gain from the DAC parameters, the mean
over both sides of (C_total + C_parasitic) / C_total. ``model.run_sampler(params, folder)``
runs both samplers alone in model/sampler_tb.sv on a sine (amplitude_v, frequency_hz, phase and
a number of frames, one each ``frame_period_ns``) and returns the differential held value at
the first and at the last decision of each frame (0.5 and 9.5 clock periods after the falling
edge), or with ``sides=True`` each side's. ``model.run`` also returns the compiled model as
``image``, which a second run of the same sources can take instead of compiling again.

Verification
------------

tests/test_model.py runs the model on known answers: ideal codes at DC levels of both signs
(code = floor(vd / LSB) + 512, clipped), a +6.1 and a -9.4 mV offset trimmed to within one
step, the gain of 8% and 16% parasitic, pair 7 with 32 units a half against a plain SAR of
the same DAC (codes 704 to 831 never appear), a pedestal of -4 mV + 20 mV/V (v - vcm) giving
exactly the codes of a gain of 1.02, the settling example above in both
polarities, the tracking lag of a sine with a constant tau of 3 ns against the lowpass
response at instants exactly 100 ns apart, the noise seed, and files that are missing,
truncated or garbled. Planted into scratch copies of the model, a settling residue of the
wrong sign, a time base of 12 x 8.333 ns, a parasitic left out of the total, a steady state
with the wrong phase and an lsb unit moving the wrong way each failed at least one test.

tests/test_sampler.py runs both samplers alone (model/sampler_tb.sv, 1024 frames of a -1 dBFS
sine at 501/1024 x 10 MHz) against the lag of a first-order tracker, e = -tau(vin) dvin/dt.
With A the single-ended amplitude, w the tone's angular frequency and x the level less vcm
(+-A sin on the two sides):

==============================================  ==============================================
Table                                           Known answer
==============================================  ==============================================
tau = 0.8 ns + 0.4 ns/V x (vin - vcm)           each side has a second harmonic, the same on
                                                both, so HD2 of the difference is below -90 dBc
tau = 0.8 ns + k (vin - vcm)^2, k = 1 ns/V^2    HD3 = k w A^2 / 4 (-60.2 dBc) within 1 dB, from
                                                sin^2 cos = (cos - cos 3) / 4
D = 250 ps + d (vin - vcm)^2, d = 400 ps/V^2    HD3 = d w A^2 / 4 (-68.2 dBc) within 1 dB
pedestal -4 mV + c x, c = 0.02, tau 1 ps        difference 2 x (1 + c) within 2 uV, gain 1 + c
                                                within 1e-5, HD2 below -110 dBc
pedestal -4 mV + q x^2, q = 0.05/V              each side's HD2 = q A / 2 (-41.0 dBc) within
                                                0.1 dB and mean shift p0 + q A^2 / 2, the
                                                difference's HD2 below -110 dBc
pedestal -4 mV + r x^3, r = 0.2/V^2             HD3 = r A^2 / 4 (-43.9 dBc) within 0.2 dB
feedthrough 4.8e-4, tau 1 ps                    held value at the first and last decision
                                                within 2 uV of the input at the edge plus
                                                4.8e-4 of its move since
==============================================  ==============================================

A pedestal p(x) holds x + p(x) on the P side and -x + p(-x) on the N side, so the difference
is 2x plus the odd part of p twice. The even part (the constant and the square) is common mode:
each side carries the square's second harmonic, and the difference none. The pedestal tests use
a table of 31 points, because the chords of q x^2 lie up to q h^2 / 4 (9 uV) above the curve at
a spacing h.

tests/faults/sampler_mirrored_level.patch is a deliberate test bug. It lays out the sampler's
grid of tracking coefficients with the side's sign, so the N side reads the time constant of
the mirrored level. Every test of tests/test_model.py still passes with it. On the parameter
file of the model bench's run at tt_1v20_27c below (extracted cells), the model with the
patched sampler gave an SFDR of 69.9 dBc (second harmonic) against 84.6 dBc. The last test of
tests/test_sampler.py applies it to a copy of model/sampler.sv and shows that the linear test
then fails (HD2 = c w A / 2, -53 dBc). This costs one Icarus run of a second, where a
``[[fault]]`` on the sfdr row would rerun the model bench (about 2.5 CPU-minutes a run).

The figures below are from scratch runs of 8192 conversions of a -1 dBFS sine at 4013/8192 x
10 MHz (4.8987 MHz), phase 0.3 rad, with SNDR from a plain numpy FFT (all bins but DC and the
signal bin counted as noise). All are model figures.

=====================================================  =========  =========
Parameters                                             SNDR (dB)  Held code
=====================================================  =========  =========
ideal (equal units, no parasitic, no noise, tau 1 ps)  60.97      127
ideal with 0.3 mV rms noise                            59.39      128
made up, as below                                      59.94      120
=====================================================  =========  =========

An ideal 10-bit quantizer gives 60.96 dB at -1 dBFS, and 0.3 mV of noise beside its 0.45 mV
of quantization noise gives 59.37 dB. The made-up case has units with a 0.5% sigma, a 240 fF
parasitic (a gain of 1.074, which raises the signal against the quantization step), tau of
0.85 to 0.97 ns, residues of 0.002, 0.001 and 0.0005 on pairs 8, 7 and 6, 0.25 mV rms of noise
and an offset of +1.9 mV at code 127.

The sampler was also run alone (a scratch testbench, 400 frames of the same sine) against a
numpy integration of the same equation over the whole window with 5 ps steps. The largest
error of a held value was 0.35 uV at 0.1 ns steps, 1.6 uV at 0.25 ns and 6.6 uV at 0.5 ns,
and the same with every tau scaled to a largest of 1.2 ns. At 0.25 ns the error is 0.001 LSB.

Logic testbench
~~~~~~~~~~~~~~~

tb/sar_logic_tb.sv drives ``sar_logic`` with the model's two samplers, two DACs and
comparator in place of its own behavioural comparator and DAC. The blocks are ideal (equal
6.3 fF units, no parasitic, no settling error, no noise, tau 0.85 to 0.97 ns), so every
code is known, and the comparator's offset table is a line of 0.25 mV a code through the
offset of each run. Every check of the earlier testbench stays. ``make -s logic-bench``
printed ``checks = 13786`` and ``failures = 0``, with the same held codes, cal_done cycles
and residues as before. With tests/faults/accumulator_direction.patch applied to a copy it
printed ``failures = 2021``. Once the first frame moved onto the grid after calibration
(fewer idle cycles to check) the same testbench printed ``checks = 11986`` and
``failures = 0``.

Model bench
-----------

benches/model.py is the bench behind the sndr and sfdr rows. It runs at every corner and
mismatch sample of those rows, and takes every parameter from the netlist and from short
block simulations of its own run (sarbench/blocks.py), through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST:

==================================  ==========================================================
Parameter                           Source
==================================  ==========================================================
units of every element              cap_cmim instances under each bottom-plate net of cap_dac in
                                    the netlist, valued from the kit's model (1.5 fF/um2 times
                                    the corner's area factor, 40 aF/um of perimeter)
unit mismatch                       1% over the square root of the area in um2 (the kit's
                                    figure), drawn from the sample's seed, one stream a side
top-plate gain, parasitic           the pair 8 step of benches/dac_settling.sp (both DACs, their
                                    switches in hold, the comparator core in reset), against the
                                    step that pair 8's share of the units gives without a parasitic
settling of pairs 8, 7, 6           the unsettled fraction at the next rising edge in the same
                                    run, controls 1.0 ns after the falling edges, 10 ohm references
tracking time constant              benches/tracking.sp (both switches into their DACs and the
                                    comparator), 10% to 1% of each side's step in three tracking
                                    windows, which end at 0.2, 0.4, 0.6, 0.8 and 1.0 V
sample instant                      the same deck, three more windows at the same levels on
                                    ramps of 11 mV/ns (below)
pedestal                            the same deck, the top plate 2 ns after the instant less the
                                    input in the three steady windows, as the least-squares line
                                    through the five levels (below)
feedthrough                         the same deck, the held value's move over the first hold
                                    against the differential input's move (-1.2 V)
offset against trim code            bisection at codes 0, 127 and 254 on one draw (0.05 mV)
noise                               .noise estimate below
==================================  ==========================================================

The comparator's noise is a .noise estimate, and the bench prints it as noise_estimate_mv. A
transient with 1 mV in gives the integration time, from the clock edge to the moment the
outputs' mean has fallen 5% (the latch taking over), and the integration nodes' mean half-way
through it. The noise deck then holds that bias with bench sources: a copy of the netlist's
comparator_core with intp and intn as ports, those nodes on sources at the mid-swing value,
the clock high, and both outputs at 0, which turns the latch NMOS off. The output is the
difference of the two holding sources' currents, and ngspice refers it to the input. The
input-referred density is integrated with the sinc^2 of the integration time
(sarbench/noise.py), and the deck fails if ngspice fell back to a transient operating point.
The model then converts 8192 samples of a 4013/8192 x 10 MHz sine, and sarbench/spectrum.py
gives SNDR and SFDR. The input amplitude is -1 dBFS of the nominal full scale divided by the
code gain of the run's DAC parameters (``model.code_gain``, about 1.035), so that the tone is
-1 dBFS of the codes. At the nominal amplitude the SNDR read 0.25 to 0.30 dB high. A second
Icarus run with the same parameters and twice the comparator's noise estimate gives
sndr_2x_noise_db, the margin that the stretch row sndr_2x_noise shows. It takes the compiled
model of the first run, which saves only the compile (0.3 s); the run itself is about 9 s.

The instant is found from ramps. On a ramp of slope s the held value lies s (D - tau) from the
level that the input passes at the nominal instant, plus the pedestal. The deck's last three
windows repeat the levels of the first three on ramps of 11 mV/ns (the steepest slope of the
-1 dBFS tone), rising on the P side and falling on the N side, and the steady window at the
same level gives the pedestal, which drops out of the difference. With the window's own tau
added back, D is the delay that makes the model's sampler hold the same value on that ramp.
The deck prints instant_level0_ps to instant_level4_ps and pedestal_level0_mv to
pedestal_level4_mv at the levels of the tau table, instant_spread_ps and feedthrough, and the
model bench prints them again.

The pedestal points of one window move together by up to 0.07 mV with the input swing of the
hold before it. The window at 0.4 and 0.8 V follows the hold in which the input swung by 1.2 V,
and its points lie about 0.07 mV off the line through the others, which is more than the
curvature over the whole range. The model therefore takes the least-squares line through the
five points (sarbench/blocks.py, ``pedestal_line``), a gain and a common-mode shift. With the
points themselves as the table the sampling bench's error at typical grew from 0.004 to
0.024 LSB (on a deck with the default time step control, below), because the bend between the
windows is a third harmonic that the tone does not show.

To keep the deck's cost the step is short only where the time constants are taken: a 1 GHz
sine on a spare RC, switched on from the opening of each step window until its step has
settled, holds the step near 30 ps through its truncation error, and the rest runs on steps of
up to 2 ns. Against the former deck, which also kept the step short around every instant and
ran on steps of up to 0.5 ns, the time constants at typical moved by under 0.03 %, the
instants by under 1 ps and the switches' power (bootstrap_uw) by 0.8 %, in 72 % of the time.
The two block decks are the very decks of the block rows, so their stimuli are written once,
and the model bench prints their own figures too (settle_lsb, track_tau_ns and the rest),
which the rows dac_settling and tracking_tau of signoff/adc.toml judge. Most of a sample's
time goes into those two decks (CPU time note).

The adc bench runs the same block simulations, without the noise deck and the tracking deck,
and the model on its eight DC levels, and prints the largest code difference as
model_error_lsb. In a run without mismatch it runs them before the transistor deck and places
each level at the centre of the model's own code nearest the nominal level (-0.7 to 0.7 V in
0.2 V steps): the model converts a sweep of 1/16 LSB steps over +-2.5 LSB around each nominal
level, and the level goes half-way between the two edges of that code. A code of difference
then means that the transistor transfer differs by half an LSB or more. The centres are found
again at every corner, because the code gain moves by about 0.007 between corners. The bench
prints each level as level_m700mv_v and so on, and keeps the figure names of the nominal
levels. Each DC level holds for a whole frame and tracks for 16.7 ns, so there the
sampler takes the tracking budget's 1.2 ns at every level, which cannot move a code (the codes
came out the same with the tracking table at typical). The pedestal, which does move codes,
comes from the three steady windows of the sampling bench's deck alone (deck model_pedestal,
about 10 % of the tracking deck's time), as the same least-squares line. It does so only in
runs without mismatch, because the block simulations and the model draw their mismatch apart
from the converter deck.

Sampling agreement
~~~~~~~~~~~~~~~~~~

The DC levels never run the sine path, which makes the harmonics. benches/sampling.py (row
sample_agreement) compares the model's held value with the transistor switches' on the tone
itself, at every corner without mismatch. One deck (sarbench/blocks.py, ``switch_deck``) holds
the same loads as the tracking deck (both extracted switches into the extracted DACs, the
comparator core on the top plates, 100 ohm sources, the sample drive through a kit buffer). It
first runs the tracking deck's windows on the same grid, three steady windows and three ramps
at 0.2 to 1.0 V, for the sampler's tables, and then a -1 dBFS, 4.9 MHz differential sine,
whose top plates it reads at the first and the last decision of 16 frames (0.5 and 9.5 clock
periods after the nominal instant). The model's samplers run on the same frames in
model/sampler_tb.sv. After a common gain and offset (least squares, one pair for each read)
the largest difference must be at most 0.25 LSB (1.6 V / 1024), which is -65 dBc at this
amplitude.

The held value depends only on the two tracking cycles before the instant, so the frames need
not be 100 ns apart. 16 frames of 100 ns step the tone's phase by 0.49 cycles and would cover
only part of it. The frames are 9/16 of the tone's period apart (114.8 ns), which leaves room
for the read at the last decision, and since 9 and 16 have no common factor the 16 instants
fall once on every sixteenth of the cycle. The bench also prints the error with the instant
table replaced by its mean (level dependence left out), with no pedestal and with no
feedthrough, and the fitted gain with and without the pedestal.

This deck takes its time constants from the ramps rather than from steps: while the switch
tracks a ramp of slope s, the top plate lags the input by s tau, read 1 ns before the instant.
That needs no short steps. The ramp's tau is about 12 % below the step's (0.56 to 0.64 ns
against 0.64 to 0.73 ns at typical), and D comes out lower by the same amount, because D is
found with the same tau. The model's held value on the tone depends on D - tau to first order
(at typical the two decks' D - tau agree within 2 ps), and scaling every tau by 1.05 to 1.15
with D moved along changed the error by under 0.0002 LSB.

The deck runs with twice the default truncation error (``.options trtol=15``) and steps of up
to 5 ns, which is what brings the bench under a minute. The accuracy was checked at
tt_1v20_27c on the same deck:

========================================  ========  ====================  =================
Setting                                   ngspice   tone against default  sample_error_lsb
                                          CPU (s)   and 1 ns steps (LSB)
========================================  ========  ====================  =================
default trtol, 1 ns steps                 66        reference             0.005
trtol=10, 5 ns                            43        0.021                 0.029
trtol=15, 5 ns (chosen)                   39        0.022                 0.033
trtol=50, 2 ns                            36        0.010                 0.060
trtol=50, 5 ns                            31        0.049                 0.054
========================================  ========  ====================  =================

At trtol=50 the tone alone is good enough, but each side's pedestal and held ramp move by up to
0.08 mV, which moves D by up to 7 ps, and short steps around the instants, along the tracking
or through the holds did not cure it. On the former two-deck bench, the tone with 0.5 ns and
1 ns steps and short steps around every instant differed by 0.02 LSB from a run at
reltol=1e-5 and 0.5 ns steps. The deck's own error is thus about 0.03 LSB, well inside the
limit. The decks of the table still kept the step short around the six window instants, which
made no difference at trtol=50 and has since been dropped.

The figures below are from ``signoff sim signoff/adc.toml sampling --corner CORNER --samples
0`` on the extracted cells, one run at each corner (model against extracted transistors). The
error is sample_error_lsb:

=================  ==============  ================  ===========  ==================  ===========
Corner             instants, 0.2   feedthrough       error (LSB)  instant table flat  no feedthrough,
                   to 1.0 V (ps)                                  (LSB)               last decision
=================  ==============  ================  ===========  ==================  ===========
tt_1v20_27c        204.9, 197.2,   4.81e-4           0.029        0.042               0.113
                   199.2, 195.3,
                   192.6
ss_1v08_m40c       321.4, 310.4,   4.41e-4           0.015        0.014               0.126
                   311.0, 310.7,
                   298.6
ss_1v08_85c        320.3, 305.8,   4.48e-4           0.038        0.049               0.109
                   305.7, 304.2,
                   296.3
ff_1v32_85c        147.6, 140.9,   5.42e-4           0.036        0.049               0.132
                   140.7, 137.6,
                   137.8
ff_1v32_m40c       140.6, 135.6,   5.26e-4           0.020        0.030               0.134
                   136.1, 134.0,
                   132.7
=================  ==============  ================  ===========  ==================  ===========

The fitted gain between the transistors and the model is 0.99986 to 0.99990 with the pedestal
and 0.99836 to 0.99848 without it, at the first decision. The feedthrough is what the model
misses at the last decision. The instants here are the ramp deck's, which sit lower than the tracking deck's by
the ramp's lower tau.

The model bench at typical after this change (``signoff sim signoff/adc.toml model --corner
tt_1v20_27c --samples 0``, extracted, model):

==============================  ===================================================
Figure                          tt_1v20_27c
==============================  ===================================================
instant_level0_ps to 4 (0.2 V   283.9, 295.1, 281.7, 266.7, 281.5
to 1.0 V)
pedestal_level0_mv to 4         -3.676, -3.925, -4.231, -4.548, -4.807
instant_spread_ps               28.4
feedthrough                     4.81e-4
code_gain, amplitude_v          1.0348, 0.6890 V (signal_dbfs -1.021)
sndr_db, sfdr_dbc               60.21, 83.81 (60.22 and 84.57 before the pedestal)
sndr_2x_noise_db                58.76 (noise estimate 0.173 mV rms doubled)
==============================  ===================================================

The pedestal's gain of about 0.9986 is not in the amplitude's correction, so the tone is
-1.02 dBFS of the codes.

With the pedestal, ``signoff sim signoff/adc.toml adc --corner tt_1v20_27c --samples 0``
(extracted transistors against the model) placed the levels at -0.700732 to 0.699561 V, and
the transistor converter and the model both gave codes 48, 181, 313, 445, 578, 710, 842 and
974, so model_error_lsb is 0. The transistor gain was 1.03327 and the held code 127 in both.
Before the pedestal the model's codes at -0.7, -0.5 and +0.7 V were one off (48, 180 and 975
against 49, 181 and 974 on levels placed without the pedestal), from a model gain 0.17 % above
the transistors'.

Bench failures met:

- The planted pair-7 fault first stopped the model bench instead of failing the sndr row. The
  top-plate gain was the pair 8 step over half the reference span, which holds only for the
  DAC as drawn. With pair 7 at 32 units pair 8 is 57% of the array, so the gain read 1.10 and
  the bench refused it as no gain. The ideal step is now pair 8's share of the units in the
  netlist times the span.

CPU time
--------

One thread, measured with /usr/bin/time while other jobs shared the machine, so the spread
is about 15%. The model runs include Python, the compile (0.3 s) and calibration.

===============================================================  ============
Run                                                              CPU (s)
===============================================================  ============
model, made-up parameters, 8192 conversions, 0.25 ns steps       8.2 to 9.3
the same, 0.1 ns steps                                           11.7
model, tau 1 ps (one sub-step a frame), no noise                 4.7
model, tau 1 ps, 0.3 mV rms                                      5.3
tests/test_model.py (21 tests)                                   6.0
tests/test_sampler.py (8 tests)                                  5.1
model bench at tt_1v20_27c, before the instant, feedthrough      150
and 2x-noise run (whole signoff sim)
the same with them                                               178
the same with the pedestal and the lighter tracking deck         158
sampling bench with two decks, whole signoff sim: tt_1v20_27c,   110, 157, 106
ss_1v08_m40c, ff_1v32_85c
sampling bench with one deck: tt_1v20_27c, ss_1v08_m40c,         53, 55, 54, 46, 46
ss_1v08_85c, ff_1v32_85c, ff_1v32_m40c
adc bench at tt_1v20_27c with the pedestal deck (whole run)      831
make -s logic-bench                                              0.4 to 0.5
===============================================================  ============

Failures met
------------

- With the pedestal table taken point by point, the sampling bench's error at typical doubled,
  as the points of the window after the big hold swing lie 0.07 mV off the others. The model
  takes their least-squares line.
- The first one-deck sampling bench put the inputs at vcm 10 fs after t = 0 (a time in seconds
  read as nanoseconds), which ngspice took with a warning about time points that do not rise.
  The inputs now rise with the supplies over 20 ns.

- The first sine run took 81 CPU-s. Icarus spends about 0.3 us on each real operation and
  7 us on the tau table search. The DAC moves and the comparator offsets are now tabulated
  once, the sampler rotates the sine instead of calling ``$sin`` and reads its coefficients
  from a grid, and a sine is integrated over the last five tau only (8 to 9 s).
- Verilator was tried in place of Icarus. Its compile took 28 CPU-s, mostly its run-time
  library, which left no room for the run, so the model stays in Icarus.
- The DAC zeroed its capacitors in an ``initial`` block, which raced with the parameter
  reading at time zero and sometimes wiped the units. The DAC never moved and the SNDR was
  37 dB. The arrays now rely on the default zero of a real.
- ``sample`` goes from X to 0 at reset, which is a falling edge, so the first frame index was
  1 and every code was one frame late. A sample instant now needs a rising edge first.
- Icarus 13 returned 1 from ``$isunknown`` of the DAC's concatenated control ports while
  every bit was 0, so the top plate stayed at the held value. An XOR reduction compared with
  X replaced it.
- Icarus 13 stopped with ``%cmp/u operand width mismatch`` on a ``case`` over a string, and has
  neither associative arrays nor ``getc``. The parameter reader uses an if chain and looks
  element names up in a list.
