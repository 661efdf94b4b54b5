SR latch and trim driver
========================

Two small leaves sit beside the comparator core. ``sr_latch`` holds the comparator's decision
while the strong-arm resets and hands it to the logic through a kit buffer. ``trim_driver`` holds
the plates of the comparator's two trim arrays at a rail, one inverter a trim bit. Both are
drawn from the kit's PCells, pass DRC and LVS, and have their own configuration of kind analog
(``signoff/latch.toml``, ``signoff/trim_driver.toml``) with one row each on the block alone.
Their schematics no longer carry estimated wire loads, because the extracted netlists hold the
real ones.

SR latch
--------

Each comparator output drives one inverter, and the two inverters set and reset a NOR latch.
While the comparator resets, both outputs are high, so ``set`` and ``reset`` are low and the NOR
pair holds its state. When ``outn`` falls (``s_n``), ``set`` rises, ``qb`` falls and ``q`` rises.
When ``outp`` falls (``r_n``), ``reset`` rises and pulls ``q`` low directly. The set direction
therefore has one stage more than the reset direction, and it is the slower one.

.. list-table:: sr_latch ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - s_n, r_n
     - in
     - from outn and outp of the comparator, a low s_n sets q
   * - q, qb
     - out
     - q drives the logic's sg13g2_buf_4 (xdecbuf in the converter), qb is unloaded
   * - vdd, vss
     - supply
     -

The inverters exist for the comparator's sake. An inverter gate loads the comparator output with
the same capacitance whatever the latch holds, whereas a NAND input, as in the first latch, loads
it by an amount that follows the stored state and gave about 2 mV of hysteresis (Comparator,
Design failures).

.. list-table:: sr_latch sizes (all L = 0.13 um)
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - input inverters
     - NMOS 0.3u, PMOS 1u
     - Skewed towards the PMOS so that the inverter answers early on a falling input. It trips at
       0.52 to 0.55 vdd over the three corners, and its output stays under 0.1 vdd until the
       input is below 0.54 to 0.61 vdd. Both comparator outputs sag together to about 0.62 vdd
       (0.69 vdd at ff_1v32_85c) before one of them regenerates, so the inverter on the losing
       side does not switch.
   * - NOR pull-downs on set and reset
     - 0.7u
     - They start the flip.
   * - cross-coupled pull-downs
     - 0.2u
     - They only hold a low output. A smaller device loads the other output less, and the set
       delay at ss_1v08_m40c was 16 ps longer with 0.5u.
   * - NOR PMOS stacks
     - 1u each
     - Wider stacks drive q faster but load the inverters more, and the set delay grew
       (0.475 ns with 2u against 0.440 ns with 1u, first sizes).

The sizes come from scratch runs of the latch bench on the schematic at ss_1v08_m40c with the
widths edited in the netlist, two runs at a time. The trip points are DC sweeps of the inverter
alone at the three corners.

Layout
~~~~~~

``layout/sr_latch.py`` draws the block in 9.7 by 6.3 um (60.7 um2). The s_n half (left) and the
r_n half (right) are mirror images about the centre line, drawn once in u, the distance from that
line, with the mirror factor s as in the comparator core. In each half the NMOS row sits above the
substrate tie, the PMOS row below the n-well tie and vdd rail, and the gates run in poly from one
row to the other. The NOR sits next to the centre line and the inverter outside it. Each input
arrives on Metal2 at the outer edge, so s_n and r_n have the same wiring (0.55 fF each).

.. image:: sr_latch_layout.png

- The NOR's PMOS stack is one two-finger device, with the output strip towards the centre. Its
  NMOS are two devices of their own widths: the cross-coupled one under the PMOS, the one driven
  by the inverter outside the PMOS, its gate jogging on the pad track to the PMOS finger above.
  Their drains are joined under the NMOS row, so that the cross-coupled drain does not run up
  beside the cross-coupled gate.
- The cross-coupling is the only place where the mirror breaks. Each output leaves its inner
  PMOS strip on a Metal2 track at y 3.15 um and reaches the other half's cross-coupled gate on a
  track at y 2.1 um. q steps down at the centre line on Metal2, and qb passes under it on a Metal1
  bridge halfway between the tracks, so that the two nets overlap only at the crossing.

Extracted wiring, from ``make build/extracted/sr_latch_merged.spice``: s_n 0.55, r_n 0.55, q 1.73,
qb 1.78, vdd 1.79 and vss 3.71 fF. q and qb are 0.05 fF apart because of the crossing. The netlist
holds 12 devices, one a schematic device.

Delay row
~~~~~~~~~

``benches/latch.sp`` drives s_n and r_n through 100 ohm with the waveforms that the comparator's
outputs have at ss_1v08_m40c: both fall together to about 0.75 vdd in the first 0.55 ns, then
they split, outn falling to zero over the next 0.6 ns while outp turns at 0.62 vdd and returns to
vdd, and both rise again in the next reset. The points were read every 25 to 100 ps from the
comparator bench at ss_1v08_m40c with the extracted core and the extracted latch, and are scaled
to each corner's vdd. The slowest corner's
waveform is used at every corner, which is pessimistic at tt_1v20_27c and ff_1v32_85c. q is loaded
by sg13g2_buf_4 as in the converter. r_n clears the latch, s_n sets it and r_n resets it again.
The deck measures from the falling input at vdd/2 to q at vdd/2 in both directions, fails unless
q ends each phase on the right side (below 0.1 vdd after r_n, above 0.9 vdd with qb below 0.1 vdd
after s_n), and prints the worse as ``delay_ns``. It also prints the charge drawn from each input
while it falls, divided by vdd, as the input capacitance.

The limit is 0.4 ns, the whole share of the clock's high phase that the architecture of
cumulative-trim-adc gives to the sr_latch and the bridge (Budgets, Decision at 0.8 mV). The buffer
and the logic's input bridge that follow are not inside that figure, so the block takes the whole
allowance by itself (Budget, below).

From ``signoff run signoff/latch.toml`` (SIGNOFF PASS, extracted latch, one run of 15 s wall time
with two cores):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_m40c
     - ff_1v32_85c
   * - delay_ns, set (limit 0.4)
     - 0.225
     - 0.396
     - 0.119
   * - reset, ns
     - 0.159
     - 0.292
     - 0.073
   * - input capacitance s_n, r_n (fF)
     - 2.422, 2.423
     - 2.351, 2.351
     - 2.497, 2.493
   * - difference (fF)
     - -0.0008
     - +0.0008
     - +0.004

One bench run at ss_1v08_m40c took 3.7 s of CPU, user plus system (``signoff sim signoff/latch.toml
latch``).

Budget
~~~~~~

At ss_1v08_m40c the latch uses 0.396 of its 0.4 ns. More than half of it is the comparator's own
edge: outn still takes about 0.23 ns to fall from 0.5 to 0.2 vdd, and the latch's inverter only
switches in that part of the edge. The sg13g2_buf_4 after it adds 0.16 ns from q to its output
(rising, in a scratch copy of the same run, without the 20 fF that the logic's input adds in the
converter), so the sr_latch and the bridge together take about 0.56 ns, and the budget line is not
met once the buffer is counted. In the converter this is covered by the comparator, whose
decision at ss_1v08_m40c takes 1.83 ns against its 3.0 ns budget, so the decision reaches the
logic about 2.4 ns after the clock edge, well inside the 4.17 ns high phase. A buffer with a
smaller input, or a latch stage that drives q without a PMOS stack, would be the next step.

Trim driver
-----------

Each trim bit drives one inverter, whose output is the plate of that bit's units in the
comparator's trim array (Comparator, Trim array). A set bit pulls its plate to vss, which
inverts the units' channels and adds their capacitance to the integration node. The logic drives
the inverter gates directly through its bridges, because the bits are static through every
conversion.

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
     - the inverted bits, to the comparator core's plates
   * - vdd, vss
     - supply
     -

Bit k has 2^k fingers of 0.15u/0.13u in each device, one finger a unit (bit 6 is 9.6u with 64
fingers). With one inverter driving a whole bit, bit 6 counted 0.4 units short at the carry into it,
because its plate moved with the integration node through the driver's resistance (Comparator,
Design failures). One finger a unit gives every unit the same driver impedance and keeps the binary
ratio.

Layout
~~~~~~

``layout/trim_driver.py`` draws the block in 47.9 by 12.7 um (605.9 um2). The trimp half (left) and
the trimn half (right) are mirror images about the centre line, so both arrays' plates see the same
wiring. Each half holds four rows of inverters in two pairs, and each pair shares its n-well tie:
bit 6 in rows A and B (32 fingers each), bits 5 and 0 in row C, bits 4 to 1 in row D. In a row the
NMOS sit above their substrate tie and the PMOS below the n-well tie. The drains meet on a Metal1
strap between the two devices, which is the plate, and the sources run on over the gates' poly bars
to the ties. The two poly bars of an inverter are joined at its outer end by a poly column that
carries the gate contact. Bit 6's two rows are joined on Metal2, gate and plate. The substrate ties
are joined by Metal1 at both outer edges, the n-well ties by Metal2 on the centre line.

.. image:: trim_driver_layout.png

Magic writes one device a finger, 508 in all. The extraction merges at most 8 fingers a device
by default, which would give 72 devices. The driver's mismatch plays no part, since its outputs
sit at the rails, so ``layout/extract.py`` lets trim_driver merge up to 64 fingers, and the
extracted netlist holds 28 devices, one a schematic device.

Extracted wiring (both halves alike), from ``make build/extracted/trim_driver_merged.spice``:

.. list-table::
   :header-rows: 1

   * - Bit
     - 6
     - 5
     - 4
     - 3
     - 2
     - 1
     - 0
   * - trim input (fF)
     - 15.34
     - 7.68
     - 4.02
     - 2.18
     - 1.26
     - 0.82
     - 0.65
   * - plate (fF)
     - 10.00
     - 4.63
     - 2.26
     - 1.09
     - 0.50
     - 0.20
     - 0.23

vdd and vss carry 43.5 fF each, most of it between them.

Settling row
~~~~~~~~~~~~

We chose the settling of the heaviest plate over a static row, because it is the one figure
that could move a decision: the logic changes the trim bits on a falling clock edge and the
comparator fires on the next rising edge, 4.17 ns later. A static row (each plate within some mV
of its rail with the comparator clocked) is printed alongside as the ripple.

``benches/trim_driver.sp`` loads the driver with the extracted comparator core at code 127, clocked
at 120 MHz through sg13g2_buf_4, its inputs at VCM through 100 ohm into 3.4 pF. trimp6 comes from
sg13g2_buf_1 behind 100 ohm, falls on a falling clock edge (platep6 rises) and rises again two
cycles later (platep6 falls). The settling time runs from trimp6 at vdd/2 to the last time that
platep6 enters the band of 1% of vdd around its rail before the next change. The deck fails
unless the plate is inside the band at the end of each window. The limit is 4.0 ns, inside the
4.17 ns from the bit's change to the next decision.

From ``signoff run signoff/trim_driver.toml`` (SIGNOFF PASS, extracted driver and core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_m40c
     - ff_1v32_85c
   * - settle_ns (limit 4.0)
     - 0.123
     - 0.220
     - 0.095
   * - platep6 rising, falling (ns)
     - 0.122, 0.123
     - 0.210, 0.220
     - 0.092, 0.095
   * - ripple on the plate over the last two cycles, at vdd and at vss (mV)
     - 4.4, 2.7
     - 3.4, 1.8
     - 5.3, 4.6

One bench run at ss_1v08_m40c took 10.3 s of CPU, user plus system, nearly all of it in the
comparator core.

Effect on the comparator bench
------------------------------

``signoff/comparator.toml`` includes both schematics for its comparator bench. With the latch's
estimated wire loads gone (1.5 fF on each input, 0.5 fF on set and reset) and the new inverter
sizes, ``signoff sim signoff/comparator.toml comparator --corner ss_1v08_m40c`` printed
decision_ns = 1.832 against 1.846 before. A copy of that configuration that includes
``build/extracted/trim_driver_merged.spice`` and ``build/extracted/sr_latch_merged.spice`` in
their place printed 1.833 ns at ss_1v08_m40c and 1.321 ns at tt_1v20_27c (1.322 ns with the
schematics), in about the same CPU time, so the extracted netlists can replace the schematics
there.

Design failures
---------------

Latch delay with the comparator's own edge
   The first bench drove one input with a linear 150 ps edge and gave 0.27 ns at ss_1v08_m40c.
   The comparator's outputs are much slower there: both sag to 0.62 vdd before they split, and
   outn needs 0.55 ns from 0.8 to 0.2 vdd. Driven by those waveforms, the latch with its first
   sizes (inverters 0.5u/0.6u, NOR NMOS 0.5u, PMOS 1u) took 0.445 ns. The bench now replays the
   comparator's waveforms. The skewed inverters, the split NOR pull-downs and the reworked
   crossing (next note) brought the delay to 0.396 ns.

Coupling between q and qb
   In the first crossing the two tracks were 0.55 um apart and qb's Metal1 bridge ran along the
   pad track under q's Metal2. q and qb coupled by 0.73 fF, and because they move in opposite
   directions during a set, removing that capacitor alone from the netlist shortened the set
   delay by 26 ps at ss_1v08_m40c. The tracks are now 1.05 um apart and the bridge crosses q once,
   halfway between them, which leaves 0.42 fF.

Minimum Metal1 area
   The via pads on the gate contacts of the inputs and of the cross-coupled gates had 0.084 um2 of
   Metal1 (M1.d wants 0.09). Each now has a Metal1 pad 0.34 um tall.
