Comparator
==========

The comparator is a strong-arm latch with an NMOS input pair. Each integration node (the drain
of an input device) carries a fixed MOS capacitor and a 7-bit binary array of MOS trim
capacitors, and an SR latch holds the decision while the strong-arm resets. All figures below
are from the schematic netlists (``circuits/comparator_core.spice``, ``circuits/sr_latch.spice``)
with estimated wire loads.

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
   * - trimp6..trimp0, trimn6..trimn0
     - in
     - unit counts of the two arrays, each into a minimum inverter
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

Each bit passes a minimum inverter (the only load on the logic's bridge), a second minimum
inverter, and a driver with one finger for each unit, so every unit sees the same driver
impedance. Bit k has 2^k units. Bits 0 to 2 are one device of 2^k fingers, and bits 3 to 6 are
groups of 8-finger devices.

The 8-bit code sets the unit counts as ``trimp = (code + 1) >> 1`` and
``trimn = 127 - (code >> 1)``. Code 127 puts 64 units on each side, and one code step adds or
removes one unit on one side only. For example, code 126 is trimp 63 and trimn 64, and code 128
is trimp 64 and trimn 63, so the step at code 127 crosses the carry into bit 6 on both sides.

Offset search
-------------

``sarbench/offset.py`` finds the offset at a list of forced codes in one ngspice session, with
the comparator instantiated first so that its mismatch draws do not depend on the rest of the
deck. The comparator is loaded by ``sr_latch`` and a kit buffer, driven through 100 ohm into
3.4 pF of cap_cmim at VCM on each side, clocked at 120 MHz through sg13g2_buf_4 and started from
a supply ramp. Each trial runs two clock cycles with the same input and reads ``q``, ``outp``
and ``outn`` 0.1 ns before the second falling edge. A trial counts only when the comparator has
resolved and the latch agrees with it. The code is set with ``alterparam`` and ``reset``. The
input moves by ``alter`` on the differential sources, which saves the reset time of every trial.
The search halves its window until the bracket is below 0.01 mV, and fails when the decision
never changed inside the window, when decisions are not monotonic or when a measure failed.

Measured figures
----------------

All from the schematic.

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

Search time step
   With a 100 ps limit on the time step, the offsets at codes 126 and 128 moved by up to 0.09 mV at
   ff_1v32_85c, and the step depended on the order of the netlist (0.727 or 0.750 mV against
   0.770 mV at 20 ps). The search holds the step to 50 ps, which agrees with 20 ps.

Search window
   At ff_1v32_85c the ends of the range reach about 100 mV. trim_range searches codes 0 and 254
   over +-160 mV and codes 126 and 128 over +-8 mV.

CPU time
--------

One thread, on the shared machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU
   * - comparator
     - ss_1v08_m40c
     - 8 s
   * - trim_range
     - ss_1v08_m40c
     - 60 s (52 trials, 56 to 64 s at the other corners)

trim_range spends its time in 52 transients of 14 ns. With reltol 1e-3 in place of 1e-4 it takes
about two thirds of that and gives the same steps, with the ends within 0.09 mV. The planted
fault reruns trim_range at all five corners, about 5 CPU-minutes.
