Comparator
==========

The comparator is a strong-arm latch with an NMOS input pair. Each integration node (the drain
of an input device) carries a fixed MOS capacitor and a 7-bit binary array of MOS trim
capacitors, and an SR latch holds the decision while the strong-arm resets. The core is drawn,
and every bench of the converter simulates its extracted netlist. The trim drivers and the
latch are leaves of their own (SR latch and trim driver note).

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

The node names ``intp``, ``intn`` and ``tail`` inside ``comparator_core`` are fixed, so that the
noise deck can hold them.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - input pair
     - 4u/0.5u, 4 fingers
     - Offset sigma near 4 mV from the pair alone. The long channel keeps the pair in moderate
       inversion at ss, -40 C, so I/gm, and with it the trim step, changes only by about 2 times
       over the corners.
   * - tail
     - 4u/0.13u
     - Integration time about 1 ns at ss, -40 C.
   * - cross-coupled NMOS and PMOS
     - 1u/0.13u
     - The NMOS contribute about 3 mV of the offset sigma (0.2 mV of offset for each mV of
       threshold). The PMOS contribute almost nothing.
   * - reset PMOS
     - 0.5u (outputs), 1u (integration nodes)
     - The integration nodes recover from 0 V in well under the 4.17 ns low phase.
   * - fixed capacitor
     - NMOS 4u/1u, gate on the node
     - About 50 fF, nearly half of each node. It sets the integration time, so the noise, and
       the size of one trim unit against the node.

Trim array
----------

The unit is an NMOS of 0.15u/0.32u whose gate is the integration node and whose source and
drain (the plate) are driven by the trim bit. With the bit set, the plate sits at vss and the
channel is inverted over the whole integration swing. With the bit clear, the plate sits at vdd
and the channel stays depleted. The difference is 0.46 fF at typical (0.64 against 0.18 fF), far
below the kit's smallest MIM capacitor of about 2 fF, which is why a MOS unit is used.

Bit k has 2^k units. Bits 0 to 2 are one device of 2^k fingers, and bits 3 to 6 are groups of
8-finger devices, because the kit's mismatch model draws one length error for each instance.
The 8-bit code sets the unit counts as ``trimp = (code + 1) >> 1`` and
``trimn = 127 - (code >> 1)``. Code 127 puts 64 units on each side, and one code step adds or
removes one unit on one side only. For example, code 126 is trimp 63 and trimn 64, and code 128
is trimp 64 and trimn 63, so the step at code 127 crosses the carry into bit 6 on both sides.

Offset search
-------------

``sarbench/offset.py`` finds the offset at a list of forced codes in one ngspice session, with
the comparator instantiated first so that its mismatch draws do not depend on the rest of the
deck. The comparator is loaded by ``sr_latch`` and a kit buffer, driven through 100 ohm into
3.4 pF of cap_cmim at VCM on each side, and clocked at 120 MHz through sg13g2_buf_4.

Each trial starts from the operating point at full supply with the clock low, which is the
comparator's reset state, so its first decision serves. It reads ``outp`` and ``outn`` 0.1 ns
before the first falling edge and counts the way they have split, once they are 1% of the
supply apart. ``q`` is read 0.3 ns before the next rising edge, and every trial more than 0.5 mV
from the offset found must find the latch set the comparator's way. The code is set with
``alterparam`` and ``reset``, and the input moves by ``alter`` on the differential sources. The
search halves its window until the bracket is below 0.01 mV. It fails when the decision never
changed inside the window, when decisions are not monotonic or when a measure failed.

Trim bench
----------

``benches/trim.py`` runs the power-up calibration once for each mismatch sample and then finds
the offset at code 127 and at the code that the logic held. It needs two ngspice sessions,
because the co-simulated logic cannot be trusted across a ``reset`` or a second ``tran``.

The first session is the calibration. The comparator is clocked from ``comp_en`` through
sg13g2_and2_1 and sg13g2_buf_4 as in the converter, its inputs sit at VCM through 100 ohm
into 3.4 pF, and rst_n is released 5.25 cycles after the clock starts, just after the 50 ns
supply ramp. The run stops about 2 ns after cal_done rises, and at the 128th falling edge after
release at the latest, where the logic holds its code by design. The logic freezes the code on
the edge that raises cal_done, so the code read at the stop is the code of cycle 128. cal_done
low, or a trim bit between 20% and 80% of vdd, fails the bench.

The second session is the offset search, at code 127 over +-40 mV and at the held code over
+-5 mV. Both sessions build the comparator, the trim drivers, the latch and its read buffer first
and in the same order, so they draw the same mismatch for these blocks. Each session prints the
drawn thresholds of the read buffer's four devices, and the bench fails unless they agree to all
ten digits. The trim_case bench holds +10 mV between the inputs during calibration and prints
``residue_mv``, the offset after trim less the held input.

The calibration runs at reltol 1e-4 on the trapezoidal rule with a 200 ps limit on the time
step, and the search at reltol 1e-3 with a 50 ps limit. At reltol 1e-3 the calibration took
decisions against the offset at ff_1v32_85c and held another code, while the search moved by
at most 0.03 mV.

Drift and retrim bench
----------------------

The trim step follows I/gm of the input pair and grows with temperature, so a code held cold
leaves an offset hot. ``benches/trim_drift.py`` shows this and the retrim that removes it, on
one mismatch draw in three ngspice sessions. ngspice cannot change the temperature inside a
transient, and the logic restarts from reset in every session, so the hot session gets the
cold code through the test load.

1. At -40 C the calibration of the trim bench holds a code.
2. At 85 C the logic calibrates at power-up as always. When cal_done rises, trim_load is held
   high over the next falling edge with trim_in at the cold code. When the first frame starts,
   recal rises a cycle later, so the retrim starts where that frame ends. The run goes on to
   the retrim's hold and to the first frame after it.
3. At 85 C the offset search finds the offset at the cold code (offset_hot_mv, the stretch row
   offset_drift) and at the retrimmed code (offset_after_retrim_mv, row offset_after_retrim,
   +-1.6 mV).

The second session saves cal_done, sample, valid, the trim words and trim_code. From them the
bench checks that the loaded code is the cold code, that the retrim starts from it and moves by
single steps, that trim_code equals trimp + 127 - trimn at every rising edge of the retrim,
that sample, valid and cal_done stay low after the frame that was running, and that the frame
after the retrim lies on the grid of the first frame. retrim_errors counts the failed checks
(row retrim_sequence). All three sessions print the read buffer's drawn thresholds, which must
agree.

Layout
------

``layout/comparator_core.py`` places the kit's nmos, pmos, ptap1 and ntap1 PCells and wires
them by coordinates with the helpers of ``layout/cells.py``. ``signoff/comparator.toml`` signs
the extracted core off alone, and its ``[[cell]]`` entry in ``signoff/adc.toml`` makes every
converter bench simulate the extracted core.

.. image:: comparator_core_layout.png

The core is 53 um by 16 um. Everything is drawn once as a distance from the centre line and
placed on both sides, so the intp half (left) and the intn half (right) are mirror images.

- The input pair is a common-centroid quad in two rows, A B over B A (A: inputp, B: inputn), each
  device a 2u/0.5u half with two fingers, and a 1u/0.5u dummy with all terminals on vss at both
  ends of each row, beside a substrate tie. The tail strap runs between the rows, and the tail
  device sits below. LVS merges each pair of halves into the schematic's 4u/0.5u instance.
- Above the quad, each side's latch NMOS and PMOS share one poly gate. The reset PMOS and the
  n-well tie sit in one n-well under the vdd rail.
- Outwards on each side are the fixed capacitor and then the trim array, eight rows of two
  8-finger slots (bit 6 in rows 1 to 4, bit 5 in rows 5 and 6, bit 4 in row 7, bits 0 to 3 in
  row 0). Rows are paired, the upper row turned over, so that a pair shares one poly gate bar,
  contacted only at the inner end where a Metal2 spine joins the four bars, and facing rows share
  one plate strap.
- Metal3 trunks run at these distances from the centre line: inp and inn 6.5 um, intp and intn
  7.3 um, clk 2.0 um from the tail's gate to the reset gates (reached from above the vdd rail),
  tail 2.8 um.
- The two crossings that a mirror cannot avoid, the quad's bottom row and the cross-coupled
  outputs, are twisted. Each net runs on the lower track on its own side and on the upper track
  on the other, and one of the two passes under the other on a Metal1 bridge at the centre.

Extraction
~~~~~~~~~~

The cost of a transient follows the number of PSP instances, so every configuration simulates
the project's own extraction (``layout/extract.py``, the same for every drawn cell) through the
``extracted`` key. It extracts the GDS with Magic, capacitance only, and merges the fingers that
share model, length, finger width and nets into devices of at most 8 fingers, summing w, ng and
the junction areas and perimeters. Magic's own merge writes m, which shares one mismatch draw
among the copies, so it is not used. The inner nets get the schematic's names (intp, intn,
tail), and the 280 fingers become 50 devices.

The kit's wrapper divides the outer gate fringe by ng, so every instance carries one fringe
whatever its fingers. Each finger merged away would take its fringe with it (6.1 fF from the trim
arrays on each integration node), so the extraction puts these back as gate-drain and
gate-source capacitors (15.8 fF in all), and the merged core simulates as Magic's netlist does.

The extraction gives comparator_core.area_um2 = 852.9 and 94.4 fF of wiring, fringes included.
Each integration node carries about 19.3 fF of wiring, 13.6 fF of it in the trim array and its
spine. The wiring is why the step at ss_1v08_m40c falls from 0.379 mV (schematic) to 0.301 mV and
the decision time rises by 0.30 ns.

Figures
-------

.. list-table:: Extracted core, ``signoff run signoff/comparator.toml`` and ``signoff/adc.toml`` (README, Results)
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - decision_time_extracted, ss_1v08_m40c
     - at most 3.0 ns
     - 1.846 ns
   * - trim_range low_mv and high_mv, ss_1v08_m40c
     - -30 and +30 mV
     - -38.6 and +38.8 mV
   * - trim step at code 127
     - 0.28 to 1.0 mV
     - 0.301 (ss_1v08_m40c) to 0.648 mV (ff_1v32_85c)
   * - offset at code 127 without mismatch
     - reported
     - +0.20 mV (tt_1v20_27c), +0.14 mV (ss_1v08_m40c), from a search with sarbench.offset

Figures of the first cut, from the schematic with estimated wire loads (``signoff sim
signoff/adc.toml`` and scratch decks built like the comparator bench):

- Supply power of the comparator, its sg13g2_buf_4 clock buffer, the latch and the read buffer,
  over two 120 MHz cycles: 44.5 uW at tt_1v20_27c, 32.6 uW at ss_1v08_m40c, 59.8 uW at
  ff_1v32_85c.
- Hysteresis: with the cycle before the trial at -5 mV or +5 mV, the offset at code 127 moved by
  less than 2 uV (tt_1v20_27c).
- Offset before trim, code 127, tt_1v20_27c with mismatch: 32 seeds gave a sigma of 4.1 mV
  (mean -0.8 mV). Threshold shifts put in one device at a time predict 5.1 mV, mostly from the
  pair (3.9 mV) and the cross-coupled NMOS (3.1 mV).

Planted faults
--------------

``tests/faults/trim_arrays_swapped.patch`` wires the trimp bits to the plates of the trimn
array and the trimn bits to those of the trimp array, in the drawn trim driver and its schematic
alike, so trim_range_low_slow reads +39.0 mV and fails. Patched into the schematic alone, as
before the driver was drawn, the fault was no longer caught: the benches simulate the extracted
driver, and signoff refused the extraction as no longer matching the patched schematic. ``tests/faults/input_quad_finger.patch``
puts the gate of one half of inputp on inn in the layout script, so LVS of
``signoff/comparator.toml`` fails.

Design failures
---------------

NAND latch hysteresis
   With the first NAND latch, the offset at code 127 was +2.1 mV after a 0 and -2.1 mV after a
   1 (tt). A NAND input's gate capacitance follows the stored state, and the strong-arm outputs
   are light. The latch now takes each output into an inverter, followed by a NOR pair.

Shared trim drivers
   With one inverter driving all the units of a bit, the step at code 127 was 0.27 mV against
   0.44 mV elsewhere (tt). The 64 units of bit 6 coupled the integration swing into their plate
   through one inverter's resistance, so bit 6 counted 0.4 units short. The driver now has a
   finger for each unit, and the step at code 127 matches its neighbours within 2 uV.

Mismatch of the trim units
   Units made as ``m`` copies share one width and length draw, which gave bit 6 an error with
   a sigma of about 1.7 units, and steps from code 127 to 128 of 1.34 and -0.57 mV on two seeds.
   One multi-finger device a bit still drew one length error for all 64 units (steps of -0.10 to
   0.94 mV over six seeds). Bits 3 to 6 are now groups of 8-finger devices (0.21 to 0.79 mV over
   eight seeds).

Noise and step
   The first arrays (0.15u/0.13u units, no fixed capacitor, 2u pair) gave about 36 fF a node, a
   noise estimate of 0.45 mV and a step of 0.25 mV at ss_1v08_m40c. Adding the fixed capacitor,
   lengthening the unit to 0.32u and doubling the pair brought the node to about 110 fF, the step
   to 0.36 mV and the estimate to about 0.25 mV, at 45 uW instead of 21 uW.

First decision after power-up
   A decision 1 ns after the end of the supply ramp came out high at code 172 and ss_1v08_m40c
   with the input 0.8 mV below the offset found later. The decision_trim deck now holds the low
   input for two cycles and measures the decisions in cycles 3 and 4. The converter never
   decides that early, because the logic waits 16 cycles after reset release.

Search time step
   With a 100 ps limit on the time step, the offsets at codes 126 and 128 moved by up to 0.09 mV at
   ff_1v32_85c, and the step depended on the order of the netlist. The search holds the step to
   50 ps, which agrees with 20 ps.

Search window
   At ff_1v32_85c the ends of the range reach about 100 mV. trim_range searches codes 0 and 254
   over +-160 mV and codes 126 and 128 over +-8 mV.

Late decisions from the reset state
   Trials within about 10 uV of the offset were still regenerating at the read (outp 0.448 V and
   outn 0.608 V at ss_1v08_m40c), and their latch had not yet moved, which stopped five runs. A
   trial now counts the way its outputs have split once they are 1% of the supply apart, and the
   latch is read after the reset phase.

Offset of the first drawn core
   The first extracted core had an offset of -7.66 mV at tt. clk reached the reset gates on
   Metal2 0.55 um above the crossing track of outp, which gave outp 0.59 fF to clk against
   0.26 fF for outn, and a schematic test gave -23.5 mV for each fF from clk to outp. clk now
   comes in from above the vdd rail, and the quad's bottom row and the outputs' crossing are
   twisted. The offset is now +0.20 mV (tt).

Trim step below its limit
   The first arrays, one gate bar a row and every strip run to a plate strap of its own row,
   put 40.6 fF of wiring on each integration node, and the step at ss_1v08_m40c fell to
   0.264 mV (limit 0.28). Pairs of rows that share the gate bar and the plate straps, with the
   bars in poly alone contacted at the spine, brought the node to 19.3 fF (step 0.301 mV).

LVS, tail split in two
   With the tail strap stopped short of the centre, the tail device's two drains were joined
   only through that strap and LVS found 24 NMOS against 21. Metal2 now joins both drains and
   both tail trunks.

DRC on the first drawn core
   A pSD rectangle that started 0.05 um above the PCells' own pSD left notches (pSD.b). Wires
   drawn to the centre line of the wire that they met left 0.08 um steps at the corners (M1.a,
   M2.a), so every wire now ends square by half its width. Via pads of the outputs' bridge came
   0.16 um from the out line's via (M1.b), so the bridge's vias have narrow pads.
