Comparator
==========

The comparator is a strong-arm latch with an NMOS input pair. Each integration node (the drain
of an input device) carries a fixed MOS capacitor and a 7-bit binary array of MOS trim
capacitors, and an SR latch holds the decision while the strong-arm resets. The core is drawn
(Layout, below), and every bench of the converter simulates its extracted netlist. Figures
marked schematic come from ``circuits/comparator_core.spice`` before the layout existed, with
its estimated wire loads.

Operation
---------

While ``clk`` is low, four PMOS devices precharge ``outp``, ``outn`` and the integration nodes
``intp`` and ``intn`` to vdd, and the tail is off. When ``clk`` rises, the pair discharges the
integration nodes at rates set by its input. Once a node has fallen by about one threshold, the
cross-coupled NMOS devices conduct, the outputs start to fall and the latch regenerates. With
``inp`` above ``inn``, ``intp`` falls faster, so ``outn`` falls and ``outp`` returns to vdd.
The latch then sets ``q`` high. More capacitance on ``intp`` slows that node, so more trimp units
raise the offset, the differential input at which the decision changes.

.. list-table:: comparator_core ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - inp, inn
     - in
     - inputs, common mode 0.6 V
   * - clk
     - in
     - low resets, high evaluates (about 10 fF, driven by sg13g2_buf_4)
   * - outp, outn
     - out
     - high in reset, outn falls when inp > inn
   * - platep6..platep0, platen6..platen0
     - in
     - plates of the trim units on intp and intn, low adds a bit's units (from trim_driver)
   * - vdd, vss
     - supply
     -

.. list-table:: trim_driver ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - trimp6..trimp0, trimn6..trimn0
     - in
     - unit counts of the two arrays, from the logic
   * - platep6..platep0, platen6..platen0
     - out
     - the inverted bits, one inverter a bit with one finger a unit
   * - vdd, vss
     - supply
     -

.. list-table:: sr_latch ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - s_n, r_n
     - in
     - from outn and outp, a low s_n sets q
   * - q, qb
     - out
     - q drives the kit buffer that the logic reads
   * - vdd, vss
     - supply
     -

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - input pair
     - 4u/0.5u, 4 fingers
     - Offset sigma near 4 mV from the pair alone. The long channel keeps the pair in moderate inversion at ss,
       -40 C, so I/gm, and with it the trim step, changes only by 2.1 times over the corners.
   * - tail
     - 4u/0.13u
     - Integration time about 1 ns at ss, -40 C, which leaves the decision at 1.6 ns.
   * - cross-coupled NMOS and PMOS
     - 1u/0.13u
     - The NMOS contribute about 3 mV of the offset sigma (0.2 mV of offset for each mV of
       threshold). The PMOS contribute almost nothing.
   * - reset PMOS
     - 0.5u (outputs), 1u (integration nodes)
     - The integration nodes recover from 0 V in well under the 4.17 ns low phase.
   * - fixed capacitor
     - NMOS 4u/1u, gate on the node
     - About 50 fF, nearly half of each node (about 110 fF at code 127). It sets the
       integration time, so the noise, and the size of one trim unit against the node.
   * - latch input inverters
     - 0.5u NMOS, 0.6u PMOS
     - The only load on the comparator outputs. They trip at vdd/2, below the lowest point of
       the losing output (0.65 vdd at ss, -40 C).
   * - latch NOR pair
     - 0.5u NMOS, 1u PMOS
     - q reaches vdd/2 0.39 ns after outn at ss, -40 C.

The node names ``intp``, ``intn`` and ``tail`` inside ``comparator_core`` are fixed, so that a
noise bench can hold them.

Trim array
----------

The unit is an NMOS of 0.15u/0.32u whose gate is the integration node and whose source and
drain (the plate) are driven by the trim bit. With the bit set, the plate sits at vss and the
channel is inverted over the whole integration swing. With the bit clear, the plate sits at vdd
and the channel stays depleted. The difference is 0.46 fF at typical (0.64 against 0.18 fF), far
below the kit's smallest MIM capacitor of about 2 fF, which is why a MOS unit is used.

The plates are driven by ``trim_driver``, a leaf of its own that stays schematic. It holds one
inverter a bit with one finger for each unit, so every unit sees the same driver impedance.
Bit k has 2^k units. Bits 0 to 2 are one device of 2^k fingers, and bits 3 to 6 are groups of
8-finger devices. The two polarity inverters that once stood ahead of each driver were
removed to save 56 devices in every comparator bench. The logic's bridge now drives the
driver's gate directly (about 20 fF for bit 6), which breaks the rule that a bridge only
drives a minimum first stage. We accept it here because the trim bits are static through every
conversion, so the edge that the bridge gives them never reaches a decision.

The drivers stay out of the drawn core because they set neither offset nor speed: they are
logic-level, static after calibration, and their only link to the integration nodes is the
plate voltage, which sits on a rail.

The 8-bit code sets the unit counts as ``trimp = (code + 1) >> 1`` and
``trimn = 127 - (code >> 1)``. Code 127 puts 64 units on each side, and one code step adds or
removes one unit on one side only. For example, code 126 is trimp 63 and trimn 64, and code 128
is trimp 64 and trimn 63, so the step at code 127 crosses the carry into bit 6 on both sides.

Offset search
-------------

``sarbench/offset.py`` finds the offset at a list of forced codes in one ngspice session, with
the comparator instantiated first so that its mismatch draws do not depend on the rest of the
deck. The comparator is loaded by ``sr_latch`` and a kit buffer, driven through 100 ohm into
3.4 pF of cap_cmim at VCM on each side, and clocked at 120 MHz through sg13g2_buf_4. Each trial
starts from the operating point at full supply with the clock low, which is the comparator's reset
state, and reads ``outp`` and ``outn`` 0.1 ns before the first falling edge and ``q`` 0.3 ns
before the next rising edge (Offset search from the reset state, below). A trial counts the
way the comparator's outputs have split, once they are 1% of the supply apart, and every trial
more than 0.5 mV from the offset found must find the latch set that way (Late decisions from the
reset state, under Design failures). The code is set with ``alterparam`` and ``reset``. The
input moves by ``alter`` on the differential sources, which saves the reset time of every trial.
The search halves its window until the bracket is below 0.01 mV, and fails when the decision
never changed inside the window, when decisions are not monotonic or when a measure failed.

Offset search from the reset state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until commit 178d060 each trial started from a supply ramp, ran two clock cycles with the same
input and read the second decision, 13.9 ns of transient a trial. Starting from the operating
point at full supply puts the comparator in the state that a full reset phase leaves, so the
first decision serves, in 5.6 ns. Both decks were run side by side with ``signoff sim`` on the
same draws (schematic netlists with the drawn core extracted):

- the model bench's three codes (windows +-160, +-40 and +-160 mV, 0.05 mV bracket) at
  tt_1v20_27c, samples 1 and 2: -66.738, -5.293, 56.660 mV and -63.027, -1.309, 60.605 mV with
  two cycles, -66.856, -5.332, 56.777 mV and -63.184, -1.309, 60.723 mV from the reset state,
  in 46 and 42 against 21 and 23 CPU seconds. At code 127 with a 0.01 mV bracket the two ways
  differ by 0.016 mV in both samples;
- the trim bench at ff_1v32_85c, 8 samples: the same held codes, offsets before and after trim
  within 0.02 mV of the clean-clone CI run of 458e4a3;
- trim_range and decision_trim at ss_1v08_m40c: ends of the range -38.589 and 38.843 mV against
  -38.491 and 38.774, the same step of 0.3008 mV, and a decision time of 1.844 against
  1.839 ns.

The ends of the range read up to 0.16 mV (0.3%) wider from the reset state. In the two-cycle
search the first decision, with the same input, came just before the one that was read.

These runs read the decision from the latch at the read time. After the failure at
ss_1v08_m40c (Late decisions from the reset state, under Design failures) the decision comes
from the comparator's outputs and the latch is read at the end of the reset phase. At
ss_1v08_m40c the trim bench then gave the same eight held codes as the CI run of 458e4a3 with
offsets before and after trim within 0.03 mV, trim_range the same figures as above, and the
model bench the same held codes with SNDR within 0.02 dB (60.733, 60.820 and 60.782 dB).

Trim bench
----------

``benches/trim.py`` runs the power-up calibration once for each mismatch sample and then finds
the offset at code 127 and at the code that the logic held. It needs two ngspice sessions,
because the co-simulated logic cannot be trusted across a ``reset`` or a second ``tran``.

The first session is the calibration. The comparator is clocked from ``comp_en`` through
sg13g2_and2_1 and sg13g2_buf_4 as in the converter, its inputs sit at VCM through 100 ohm
into 3.4 pF as in the search, and rst_n is released 5.25 cycles after the clock starts,
just after the 50 ns supply ramp. The run stops about 2 ns after cal_done rises (``stop when``
on an RC copy of cal_done with a 1 ns time constant), and at the 128th falling edge after
release at the latest, where the logic holds its code by design. The logic freezes the code on
the edge that raises cal_done and moves the trim bits on the same edge through the same
bridges, so the code read at the stop is the code of cycle 128. The bench reads ``cal_done``,
``cal_error`` and the 14 trim bits there. cal_done low, or any of these between 20% and 80% of
vdd, fails the bench. Stopping at cal_done instead of cycle 128 cut the calibration to about a
third of its cycles at the same figures (two samples at ss_1v08_m40c: offsets after trim
-0.0537 and -0.1416 mV before and after the change).

The second session is the offset search above, at code 127 over +-40 mV and at the held code
over +-5 mV (one search when the held code is 127). Both sessions build the comparator, the
trim drivers, the latch and its read buffer first and in the same order, so they draw the same
mismatch for these blocks. Each session prints the drawn thresholds of the read buffer's four
devices, which agree only if the same seed drew the same number of values before them, and the
bench fails unless they agree to all ten digits. The trim_case bench holds +10 mV between the
inputs during calibration and centres the search at the held code on +10 mV. It prints
``residue_mv``, the offset after trim less the held input.

The calibration runs at the configuration's reltol 1e-4 with a 200 ps limit on the time step,
and the search at reltol 1e-3 with its 50 ps limit. At reltol 1e-3 the calibration took
decisions against the offset at ff_1v32_85c and held another code on both samples tried, while
the search moved by at most 0.03 mV. The checks of this bench against the single transient it
replaced are in the CPU time note.

Measured figures
----------------

All from the schematic of the first cut, before the core was drawn, with the trim drivers
still inside the core and its estimated wire loads. The figures with the extracted core are
in the Layout section below and in the README's results.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - ss_1v08_m40c
     - tt_1v20_27c
     - ss_1v08_85c
     - ff_1v32_85c
     - ff_1v32_m40c
   * - decision_ns (limit 3.0 at ss_1v08_m40c)
     - comparator
     - 1.61
     - 1.19
     - 1.53
     - 0.96
     - 0.92
   * - low_mv (limit -30)
     - trim_range
     - -47.16
     - -75.09
     - -69.79
     - -99.54
     - -76.58
   * - high_mv (limit 30)
     - trim_range
     - 47.16
     - 75.09
     - 69.79
     - 99.54
     - 76.58
   * - step_mv (0.28 to 1.0)
     - trim_range
     - 0.363
     - 0.582
     - 0.543
     - 0.770
     - 0.590

Other figures, from scratch decks built like the comparator bench:

- Latch delay from outn (or outp) at vdd/2 to q at vdd/2: 0.39 ns (set) and 0.29 ns (reset) at
  ss_1v08_m40c, 0.20 and 0.14 ns at tt_1v20_27c.
- Supply power of the comparator, its sg13g2_buf_4 clock buffer, the latch and the read buffer,
  over two 120 MHz cycles: 44.5 uW at tt_1v20_27c, 32.6 uW at ss_1v08_m40c, 59.8 uW at
  ff_1v32_85c.
- Hysteresis: with the cycle before the trial at -5 mV or +5 mV, the offset at code 127 moved by
  less than 2 uV (tt_1v20_27c).
- Offset before trim, code 127, tt_1v20_27c with mismatch: 32 seeds gave a sigma of 4.1 mV
  (mean -0.8 mV). Threshold shifts put in one device at a time predict 5.1 mV, mostly from the
  pair (3.9 mV) and the cross-coupled NMOS (3.1 mV).
- Step under mismatch at tt_1v20_27c: over the same eight seeds, the single-code steps on either
  side of code 127 ranged from 0.21 to 0.79 mV (0.58 mV without mismatch).
- Noise, a first estimate: the white input-referred noise density of the pair from .noise
  (7.3e-17 V^2/Hz at ss_1v08_85c, 5.0e-17 at ff_1v32_85c), averaged over the time the
  integration nodes take to fall to vdd/2 (0.89 and 0.62 ns), gives 0.20 mV rms at both corners.
  Counting the pair's flicker noise above 1 MHz raises it to 0.26 and 0.28 mV. This is no
  substitute for the noise bench.

Planted fault
-------------

``tests/faults/trim_arrays_swapped.patch`` wires the trimp units to ``intn`` and the trimn units
to ``intp``. Applied to a copy of the project, trim_range at ss_1v08_m40c gave
low_mv = +47.16 mV and high_mv = -47.16 mV, so trim_range_low and trim_range_high both fail.

Design failures
---------------

NAND latch hysteresis
   With the first NAND latch, the offset at code 127 was +2.1 mV after a 0 and -2.1 mV after a
   1 (tt). A NAND input's gate capacitance follows the stored state, and the strong-arm outputs
   are light. Moving the input devices to the bottom of the NMOS stacks left 0.23 mV through the
   PMOS overlap. The latch now takes each output into an inverter, followed by a NOR pair.

Shared trim drivers
   With one inverter driving all the units of a bit, the step at code 127 was 0.27 mV against
   0.44 mV elsewhere (tt). The 64 units of bit 6 coupled the integration swing into their plate
   through one inverter's resistance, so bit 6 counted 0.4 units short. The driver now has a
   finger for each unit, and the step at code 127 matches its neighbours within 2 uV.

Mismatch of the trim units
   Units made as ``m`` copies share one width and length draw, which gave bit 6 an error with
   a sigma of about 1.7 units. On two seeds the step from code 127 to 128 came out at 1.34 and -0.57 mV.
   One multi-finger device per bit still draws one length error (2 nm on 0.32 um) for all 64
   units, and over six seeds the single-code steps ran from -0.10 to 0.94 mV. Bits 3 to 6 are now
   groups of 8-finger devices (0.21 to 0.79 mV over eight seeds).

Noise and step
   The first arrays (0.15u/0.13u units, no fixed capacitor, 2u pair) gave about 36 fF a node, a
   noise estimate of 0.45 mV and a step of 0.25 mV at ss_1v08_m40c. Adding the fixed capacitor,
   lengthening the unit to 0.32u and doubling the pair brought the node to about 110 fF, the step
   to 0.36 mV and the estimate to about 0.25 mV, at 45 uW instead of 21 uW.

First decision after power-up
   In the first decision_trim deck the comparator decided its first cycle, 1 ns after the end of
   the supply ramp, at code 172 and ss_1v08_m40c with the input 0.8 mV below the offset that the
   search then found in its second cycle, and the decision came out high. The deck now holds the low
   input for two cycles and measures the decisions in cycles 3 and 4. The converter never
   decides that early, because the logic waits 16 cycles after reset release.

Search time step
   With a 100 ps limit on the time step, the offsets at codes 126 and 128 moved by up to 0.09 mV at
   ff_1v32_85c, and the step depended on the order of the netlist (0.727 or 0.750 mV against
   0.770 mV at 20 ps). The search holds the step to 50 ps, which agrees with 20 ps.

Search window
   At ff_1v32_85c the ends of the range reach about 100 mV. trim_range searches codes 0 and 254
   over +-160 mV and codes 126 and 128 over +-8 mV.

Late decisions from the reset state
   In the clean-clone CI run of commit d3858c4, the first with the search from the reset state,
   five runs at ss_1v08_m40c (trim samples 1, 2, 3 and 8, model sample 2) stopped on a trial
   within about 10 uV of the offset whose outputs were still regenerating at the read (for
   example outp 0.448 V and outn 0.608 V at -5.2148 mV, code 127, with the neighbouring trials
   at -5.2344 and -5.1953 mV resolved), and whose latch had not yet moved. A trial now counts
   the way its outputs have split once they are 1% of the supply apart, in the bisection loop
   and in the reading alike, and fails below that. The latch is read 0.3 ns before the next
   rising edge, after it has had the reset phase to follow, and every trial more than 0.5 mV
   from the offset found must find it set the comparator's way.

Layout
------

``layout/comparator_core.py`` places the kit's nmos, pmos, ptap1 and ntap1 PCells (SG13_dev)
and wires them by coordinates; ``make gds`` (part of ``make all``) writes
``build/gds/comparator_core.gds``. ``signoff/comparator.toml`` signs the extracted core off alone,
and its ``[[cell]]`` entry in ``signoff/adc.toml`` makes every converter bench simulate the
extracted core (capacitance only). The layout picture (``doc/comparator_core_layout.png``) is drawn from the GDS by
``layout/plot_comparator_core.py`` (``make layout-picture``).

.. image:: comparator_core_layout.png

Floorplan, 53 um by 16 um. Everything is drawn once as a distance from the centre line and placed
on both sides, so the intp half (left) and the intn half (right) are mirror images.

- The input pair is a common-centroid quad in two rows, A B over B A (A: inputp, B: inputn), each
  device a 2u/0.5u half with two fingers, and a 1u/0.5u dummy with all terminals on vss at both
  ends of each row, beside a substrate tie. The tail strap runs between the rows, the tail
  device sits below. LVS merges each pair of halves into the schematic's 4u/0.5u instance, so
  the schematic is unchanged.
- Above the quad, each side's latch NMOS and PMOS share one poly gate; the reset PMOS and the
  n-well tie sit in one n-well under the vdd rail.
- Outwards on each side: the fixed capacitor, then the trim array, eight rows of two 8-finger
  slots (bit 6 in rows 1 to 4, bit 5 in rows 5 and 6, bit 4 in row 7, bits 0 to 3 in row 0).
  Rows are paired, the upper row turned over, so that a pair shares one poly gate bar, contacted
  only at the inner end where a Metal2 spine joins the four bars, and facing rows share one
  plate strap. The plates leave at the outer edge, where they are labelled. A bar is up to
  14 um of 0.3 um poly, about 330 ohm if it is silicided like the kit's rsil (7 ohm a square),
  against about 20 fF of gates: a time constant of a few ps. The extraction is capacitance
  only and does not hold it.
- Metal3 trunks, at this distance either side of the centre line: inp and inn 6.5 um, intp and
  intn 7.3 um, clk 2.0 um from the tail's gate to the reset gates (reached from above the vdd
  rail), tail 2.8 um.
- The two crossings that a mirror cannot avoid, the quad's bottom row (gates and drains) and the
  cross-coupled outputs, are twisted: each net runs on the lower track on its own side and on
  the upper track on the other, and one of the two passes under the other on a Metal1 bridge
  about 1 um long at the centre.

The trim bits' plate drivers live in ``circuits/trim_driver.spice`` and stay schematic. The bits
are static through every conversion and sit at logic levels, so the drivers only hold each plate
at a rail, one finger a unit as the schematic has it. Their wiring would load only the plates,
which the drivers hold at a rail through every conversion, and no node that the comparator
swings. In ``signoff/comparator.toml`` their
schematic and sr_latch's come in through ``[spice] include``: listed as cells with no layout they
would turn the extracted row into a failure ("has no layout yet").

Extracted figures, ss_1v08_m40c, with the run folder of each (schematic for comparison):

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
     - Run folders (extracted, schematic)
   * - decision_time_extracted (at most 3.0 ns), signoff/comparator.toml
     - 1.846 ns
     - 1.543 ns (the same deck, next row)
     - build/signoff/comparator/spec/comparator/ss_1v08_m40c
   * - comparator.decision_ns in signoff/adc.toml
     - 1.845 ns
     - 1.543 ns
     - build/work/layout/cmp_ss, build/work/layout/cmp_ss_sch
   * - trim_range low_mv / high_mv (limits -30 / +30)
     - -38.46 / 38.75 mV
     - -49.01 / 49.00 mV
     - build/work/layout/tr_ss, build/work/layout/tr_ss_sch
   * - trim_range step_mv (0.28 to 1.0)
     - 0.301 mV
     - 0.379 mV
     - build/work/layout/tr_ss, build/work/layout/tr_ss_sch

From the same whole run of ``signoff/comparator.toml`` (SIGNOFF PASS, about 75 s of CPU and
41 to 46 s of wall time on the shared machine): comparator_core.area_um2 = 852.9 (the bounding
box) and comparator_core.wiring_fF = 78.7, all nets. Each integration node carries 19.3 fF of
wiring (intp 19.30, intn 19.18 fF), 13.6 fF of it in the trim array and its spine; of the whole,
4.1 fF runs to the node's own plates and 12.1 fF to vss. Each output carries 2.2 fF (outn 2.20,
outp 2.25 fF). The wiring is why the step falls from 0.379 to 0.301 mV, 7% above its limit, and
the decision time rises by 0.30 ns.

The extracted core, with no mismatch, has an offset at code 127 of +0.20 mV at tt_1v20_27c and
+0.14 mV at ss_1v08_m40c (a scratch search with sarbench.offset, not a row;
build/work/layout/off_tt, build/work/layout/off_ss). The extracted netlist holds one device for
each finger, 280 in all, so the benches cost more: at ss_1v08_m40c the comparator bench took
31 to 38 s of analysis against 11 s, trim_range 319 s of CPU against 88 s (runs on the shared
machine).

Merged extraction
~~~~~~~~~~~~~~~~~

The cost of a transient follows the number of PSP instances, so both configurations simulate our
own extraction, ``build/extracted/comparator_core_merged.spice``, through the ``extracted`` key
of the core's cell entry. signoff checks that it matches the schematic and holds at least half
of the wiring capacitance that Magic finds. ``make extract`` (part of ``make all``) runs
``layout/extract_comparator_core.py``. It extracts the GDS with Magic, capacitance only with no
threshold, and merges the fingers that share model, length, finger width and nets into devices
of at most 8 fingers, summing w, ng and the junction areas and perimeters. Magic's own merge
writes m, which shares one mismatch draw among the copies, so it is not used. The limit of 8 is
the size of the schematic's trim devices, because the kit draws one length and width error for
each instance, and a whole bit in one instance would give all its units the same error. The
inner nets get the schematic's names (intp, intn, tail), and the 280 fingers become 50 devices.

Merging alone made the core decide faster than Magic's netlist does. The kit's wrapper divides
the outer gate fringe by ng (cfrw in sg13g2_moslv_parm.lib), so every instance carries one
fringe whatever its fingers, 0.056 fF for a 0.15u finger and 0.40 fF for a 1u NMOS finger. Each
finger merged away took its fringe with it, 6.1 fF from the trim arrays on each integration node
and 0.6 fF from the pair between input and integration node. The generator puts these back as
gate-drain and gate-source capacitors (15.8 fF in all), so the merged core simulates as Magic's
does. signoff counts them as wiring, and comparator_core.wiring_fF reads 94.4 fF in place of
78.7 fF. Note that the schematic has one fringe an instance too, so about 6 fF of the difference
between the schematic's integration node and the extracted one is this fringe and not wiring.

Extracted figures at ss_1v08_m40c, one thread, CPU as user plus system time of the whole
``signoff sim`` (run folders under build/work/extract/):

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist (base_cmp_ss, base_tr_ss)
     - Merged (cmp_ss, tr_ss)
     - Merged without fringe (cmp_ss_nofringe, tr_ss_merged_nofringe)
   * - comparator decision_ns
     - 1.8453
     - 1.8448
     - 1.7347
   * - trim_range low_mv / high_mv
     - -38.462 / 38.745
     - -38.491 / 38.774
     - -40.767 / 41.069
   * - trim_range step_mv
     - 0.3008
     - 0.3008
     - 0.3203
   * - CPU, comparator / trim_range
     - 26.4 s / 320.3 s
     - 12.1 s / 95.4 s
     - 11.2 s / 93.2 s

The baseline ran in a copy of the tree without the ``extracted`` key. A whole
``signoff run signoff/comparator.toml`` on the merged core (build/work/extract/run_comparator)
ended in SIGNOFF PASS with decision_time_extracted at 1.846 ns, and LVS still caught the planted
input-quad fault, whose build is now ``make extract``.

Layout failures met
~~~~~~~~~~~~~~~~~~~

pSD.b
   A pSD rectangle over the PMOS row started 0.05 um above the PCells' own pSD and left four
   notches, at (-1.855, 12.725), (-3.155, 12.725) and their mirror images. It now starts at the
   PCells' edge.

M1.a and M2.a
   Wires drawn to the centre line of the wire that they met left 0.08 um steps at the corners of
   the twisted crossings. Every wire now ends square by half its width.

M1.b and M2.b
   At (0.725, 11.65) the via pads of the outputs' bridge came 0.16 um from the out line's via.
   The bridge's vias now have pads as narrow as the enclosure rules allow across the track, and
   the bridge ends at +-0.45 um.

M1.d
   A trial with a via on every trim strip and the plate straps on Metal2 left strips with
   0.061 um2 of Metal1 (0.09 needed) and pads 0.175 um from the gate bar. It saved only 0.3 fF a
   node and was dropped.

LVS, tail split in two
   With the tail strap stopped short of the centre, LVS found 24 NMOS against 21 and 25 nets
   against 24: the tail device's two drains were joined only through that strap. Metal2 at
   y 1.9 um now joins both drains and both tail trunks.

Offset of the first cut
   The first extracted core failed the comparator bench (q never rose at +0.8 mV) and had an
   offset of -7.66 mV at tt. clk reached the reset gates on Metal2 0.55 um above the crossing
   track of outp, which gave outp 0.59 fF to clk against 0.26 fF for outn; a schematic test gave
   -23.5 mV for each fF from clk to outp. clk now comes in from above the vdd rail. The quad's
   bottom row, crossed plainly on one track a net, gave intn 0.45 fF more to the inputs than
   intp; its crossings were twisted. The intp bridge then ran 0.225 um from the tail's source
   strips and under the tail strap (0.23 fF more intp to tail than intn), so the quad's centre
   gap was widened and the strap stopped at the devices (0.05 fF). That left -0.52 mV: the
   outputs' plain crossing still put 0.02 fF more from clk on the output on the upper track. With
   that crossing twisted too and the clk trunks moved out to 2.0 um, the offset is +0.20 mV (tt).
   What is left: intp 0.12 fF above intn, outp 0.05 fF above outn, outn 0.011 fF more to clk.

Trim step below its limit
   The first arrays, one gate bar a row at 1.9 um pitch and every strip run 0.37 um to a plate
   strap of its own row, put 40.6 fF of wiring on each integration node. trim_range at
   ss_1v08_m40c gave a step of 0.264 mV (limit 0.28), and one search stopped on a trial that had
   not resolved in time (code 126 at -0.094 mV, q at 0.77 V when read). Pairs of rows that share
   the gate bar and the plate straps, with the bar at the fingers' ends, brought the node to
   26.4 fF and the step to 0.285 mV. Metal1 over each poly bar, 0.19 um from the ends of both
   rows' strips, still coupled 7.4 fF more to the plates: the bars are now poly alone, contacted
   at the spine, and the node carries 19.3 fF (step 0.301 mV).

CPU time
--------

With the merged extraction, one run of the comparator bench takes about 7 s and one run of
trim_range 1.2 to 1.3 minutes (52 transients of 14 ns) in the last whole run, where eight runs
shared the machine. The planted fault of the trim arrays reruns trim_range at all five corners.
The CPU time note has every bench.
