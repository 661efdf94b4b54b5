Capacitive DAC
==============

Each side of the converter samples its input on the top plates of a 512-unit MIM
capacitor array (``cap_dac``) through a bootstrapped NMOS switch
(``bootstrap_switch``). After sampling, the array's bottom plates are switched between
VREFP (1.0 V) and VREFN (0.2 V) so that the two top plates move towards each other while
their common mode stays at VCM (0.6 V).

Capacitor array
---------------

The unit is a 2.0 x 2.0 um ``cap_cmim``, about 6.3 fF (1.5 fF/um2 plus 40 aF/um of
edge), so a side holds 3.24 pF. Every unit is its own instance, so units mismatch
independently. The netlist builds a group of 2^k units from two groups of 2^(k-1).

Pair k (1 to 8) has two halves of 2^(k-1) units. Half A starts on VREFP and half B on
VREFN. With all controls low (the start state, held while tracking), the lsb unit sits
on VREFP and one termination unit sits on VREFN for good, so 510 + 1 + 1 = 512 units.

.. list-table::
   :header-rows: 1

   * - Control high
     - Half that moves
     - Top plate
   * - ``down<k>``
     - A, VREFP to VREFN
     - falls by 0.8 V x 2^(k-1) / 512
   * - ``up<k>``
     - B, VREFN to VREFP
     - rises by the same
   * - ``lsb``
     - lsb unit, VREFP to VREFN
     - falls by 1.56 mV

For example, after D9 = 1 the logic raises ``down8`` on the P side and ``up8`` on the N
side: top_p falls 0.2 V, top_n rises 0.2 V, the difference moves 256 LSB and the common
mode does not move. The top-plate parasitic attenuates every step (see below).

Bottom-plate drivers
~~~~~~~~~~~~~~~~~~~~

Each half has its own inverter whose PMOS source is ``vrefp`` and NMOS source is
``vrefn``. On pairs 5 to 8 its input comes from the control through a minimum inverter
(0.3/0.6 um, the only load the logic's bridge sees) and a buffer. Half A has two inverters
ahead of the reference inverter and half B has three, which sets the polarity in the table
above. On pairs 1 to 4 and the lsb unit the reference inverter is at most 0.75/1.25 um, small
enough to be the bridge's first stage itself, so half A has no inverter ahead of it and half B
one minimum inverter (``cap_dac_drive_down_small`` and ``cap_dac_drive_up_small``). This
saves 36 devices a side, which every transient of the arrays pays at each time step. The
reference PMOS sits in its own well on ``vrefp``, so the well never forward biases while the
supply and references ramp.

The drivers are scaled with the half they drive, so every pair settles with about the
same time constant. Pair 8 is the hard one: its half (128 units) sees about 96 units in
series with the rest of the array plus its own bottom-plate wiring, about 0.73 pF at
typical and 0.8 pF at cap wcs, and it slews over most of 0.8 V. At 12/20 um it is about
150 ohm on each rail at ss, -40 C, which gives 0.12 ns after the slew (budget 0.45 ns).

.. list-table::
   :header-rows: 1

   * - Pair
     - Units a half
     - Reference inverter N/P (um)
     - Buffer N/P (um)
   * - 8
     - 128
     - 12 / 20, 8 fingers
     - 2 / 4 (half B: 0.6/1.2 then 2/4)
   * - 7
     - 64
     - 6 / 10, 4 fingers
     - 1 / 2 (half B: 0.4/0.8 then 1/2)
   * - 6
     - 32
     - 3 / 5, 2 fingers
     - 0.5 / 1
   * - 5
     - 16
     - 1.5 / 2.5
     - minimum
   * - 4
     - 8
     - 0.75 / 1.25
     - none (half B: one minimum inverter)
   * - 3
     - 4
     - 0.4 / 0.6
     - none (half B: one minimum inverter)
   * - 2, 1, lsb
     - 2, 1, 1
     - 0.3 / 0.5
     - none (half B: one minimum inverter)

Top-plate short
~~~~~~~~~~~~~~~

``cm_short`` high ties the top plate to ``vcm`` through a transmission gate (NMOS 30 um,
PMOS 60 um, all L = 0.13 um), driven through its own chain of four inverters. At ss,
1.08 V, -40 C both devices are near threshold when the top plate is about 70 mV below
VCM, which sets the size. A DC sweep of the array's gate at that corner gives 156 ohm
at 0.2 V, 2.03 kohm at 0.53 V (the worst point) and 96 ohm at 1.0 V, against the
3 kohm allowed. The PMOS is twice the NMOS because it carries most of the current near
the worst point, which gave the least total width for 3 kohm.

Parasitic estimates
~~~~~~~~~~~~~~~~~~~

Until the array was drawn, the schematic carried estimated wire loads, because the
``cap_cmim`` model has no bottom-plate capacitance to substrate. They are gone now that
the extraction carries the real ones (see Layout below); the estimates were these. The
``cw_bottom*`` capacitors used the kit's Magic extraction rules. The
Metal5 plate of a unit is 3.2 x 3.2 um (0.6 um enclosure), about 0.43 fF to substrate
(7.1 aF/um2 and 27.5 aF/um of edge). Its share of the Metal3/Metal4 strapping and the
coupling to neighbouring plates add about 0.5 fF. We use 0.9 fF a unit plus 2 fF of
route to the driver, so a pair 8 half gets 117 fF. This load costs driver current and
power but does not change the DAC's transfer.

The top plate got ``cw_top`` = 40 fF. About 12 fF is the TopMetal1 strapping over a
16 x 32 array at 3.5 um pitch (1.8 mm of 1.64 um wide strap, exposed to the substrate in
the plate gaps only), about 15 fF is the route to the switch, the short and the
comparator, and the rest is margin. With the devices on the node (short, switch) and
15 fF for the comparator's input, ``dac_gain`` reads 0.967 at typical, so the top-plate
parasitic is about 110 fF or 3.4% of 3.2 pF (budget 8%).

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - ``top``
     - top plates, sampled input
   * - ``down8`` ... ``down1``, ``up8`` ... ``up1``, ``lsb``
     - logic-level controls, one minimum gate each
   * - ``cm_short``
     - logic-level, high ties ``top`` to ``vcm``
   * - ``vrefp``, ``vrefn``, ``vcm``
     - references; ``vrefp`` also biases the driver PMOS wells
   * - ``vdd``, ``vss``
     - supply of the inverter chains

Layout
------

.. figure:: cap_dac_layout.png

   ``cap_dac`` as drawn (``make doc/cap_dac_layout.png``, layout/plot.py on
   build/gds/cap_dac.gds): the array with its dummy ring at the top, the Metal3 channel
   under it, the reference inverters, the logic inverters, and the ``cm_short`` chain and
   transmission gate at the bottom right.

The cell is 126.6 x 98.1 um (12413 um2), drawn by layout/cap_dac.py from the kit's PCells.
The 512 units (one ``cmim`` PCell each, 2 x 2 um) sit in 32 columns by 16 rows at a 3.5 um
pitch, which leaves 0.3 um between the 3.2 um Metal5 plates that the PCell draws. A ring of
99 dummy units, drawn the same way, surrounds them. Their bottom plates are joined by Metal5
bars outside the ring, and each top plate reaches a bar through a TopMetal1 stub and a TopVia1
placed off the MIM, so both plates of every dummy sit on ``vss``. The ring has one gap, at
row 7 on the right, where the top plate leaves. LVS drops the dummies as shorted devices, and
layout/extract.py drops every kit device whose terminals all sit on one net, so the schematic
needs no dummies and a converter bench still simulates 512 units a side.

Under the array, from the top down, are a channel of 18 Metal3 tracks (one a bottom-plate
net and one for the termination unit on ``vrefn``), the reference inverters with their
PMOS in an n-well on ``vrefp``, and the logic inverters with their PMOS in an n-well on
``vdd``. Each half has its own slice, pair 8 at the left and the lsb unit at the right, in
the order of the schematic. The ``cm_short`` chain and the transmission gate sit at the right
end, under the top plate's way down. A substrate tie runs along the whole bottom edge, and
each n-well has its tie (1 um) along its top.

Common centroid
~~~~~~~~~~~~~~~

Every half of pairs 3 to 8 is point-symmetric about the array's centre, so a linear gradient
in x or y moves no pair's ratio to first order. Pairs 6 to 8 take whole columns, each with
its mirror column. Pair 5 takes alternate rows of columns 14 and 17, and pairs 1 to 4 with
the lsb and termination units fill the middle columns 15 and 16, with the four single units
in the centre.

.. list-table::
   :header-rows: 1

   * - Columns (and 31 - column)
     - Units
   * - 0, 3, 10, 13
     - pair 8 half a
   * - 1, 2, 11, 12
     - pair 8 half b
   * - 4, 9 / 5, 8
     - pair 7 half a / b
   * - 6 / 7
     - pair 6 half a / b
   * - 14, 17
     - pair 5, a on the even rows of column 14 and the odd rows of column 17
   * - 15, 16
     - rows 0-3 and 12-15: pair 4 (a, b alternating); rows 4, 5, 10, 11: pair 3;
       rows 6 and 9: pair 2; rows 7 and 8: 1a, lsb (column 15), termination, 1b (column 16)

The columns of pairs 8 and 7 alternate in the pattern a b b a from the edge inwards, so that
both halves of a pair also see about the same quadratic gradient.

Top plate and bottom plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The top plate is one TopMetal1 strap (1.64 um, the minimum) along each row over the PCells'
own top-plate pads, and a strap over column 31 joins the rows. It leaves the array on the
right side, which is the side where the switch and the comparator will sit, through the gap
in the dummy ring at row 7. Outside the ring it runs down on TopMetal1, 1.75 um clear of the
dummies' stubs, to a TopVia1 and a Metal3 riser onto the transmission gate's drains. The
``top`` port is labelled on that TopMetal1 at the right edge (x = 118.8 um, y = 63.6 um). The
N-side instance is mirrored at the top level, so both exits face the middle. Nothing of the
bottom-plate routing runs under the exit: the channel tracks end at column 31, and the
drivers sit to the left of the short.

Each unit's bottom plate drops through one Via4 to a Metal4 track under its column: one wide
track in the columns of pairs 6 to 8 (0.6 to 1.0 um), two in the pair 5 columns and eight
(0.2 um) in the middle columns. The tracks end on their Metal3 channel track, which every
bottom-plate net also carries as its label (``bottom8a`` ... ``bottom1b``, ``bottomlsb``), so
that the extraction and the model's unit count read the schematic's names. Each reference
inverter reaches its channel track on Metal2.

.. list-table::
   :header-rows: 1

   * - Ports
     - Where
   * - ``top``
     - TopMetal1, right edge, 63.6 um up
   * - ``down8`` ... ``down1``, ``up8`` ... ``up1``, ``lsb``, ``cm_short``
     - Metal2, bottom edge, one a slice
   * - ``vcm``
     - Metal3, bottom edge, beside the transmission gate
   * - ``vss``, ``vdd``, ``vrefn``, ``vrefp``
     - Metal1 rails from the left edge, 0.8, 10.7, 12.3 and 19.1 um up

Extracted parasitics
~~~~~~~~~~~~~~~~~~~~

From ``make build/extracted/cap_dac_merged.spice`` (layout/extract.py: Magic, capacitance
only), the top plate carries 203.6 fF of wiring. Of that, 155.7 fF couples to the bottom
plates, mostly from the row straps to the Metal5 rim of each unit's own plate. It comes to
0.30 to 0.31 fF a unit on every element but pair 2 (0.33), and the sums of the two halves of
pairs 3 to 8 agree within 2%, so it adds to each element in proportion and scales the DAC
rather than attenuating it. The remaining 48.0 fF goes to fixed nets: 34.0 fF to ``vss`` (the
dummy ring, the way down and the substrate), 12.1 fF to ``vcm`` (mostly the transmission
gate's own Metal1 strips) and 1.9 fF to the short's gates and the supplies. The extracted
netlist holds 92 MOS devices (the schematic's, each a merged multi-finger device) and 512
units.

The gain follows from the ``dac_settling`` bench on the extracted DAC, the extracted
comparator core and the schematic switch, in the whole run of ``signoff run
signoff/dac.toml`` (SIGNOFF PASS, the planted unit swap caught by LVS), whose figures the
table below gives: ``dac_gain`` is 0.9671 at tt_1v20_27c, 0.9695 at ss_1v08_m40c and
0.9643 at ff_1v32_85c. Against the units' own capacitance at each corner that is a
top-plate parasitic of 108 to 112 fF (3.4 to 3.5% of 3.2 pF), wiring, devices and comparator
together, well inside the budget of 8% (256 fF). The schematic with ``cw_top`` gave 0.967
at typical as well.

.. list-table::
   :header-rows: 1

   * - Figure (extracted DAC)
     - tt_1v20_27c
     - ss_1v08_m40c
     - ff_1v32_85c
   * - dac_settling.settle_lsb (max 0.25)
     - 0.0012
     - 0.0024
     - 0.0010
   * - dac_settling.settle_ns (budget 3.3)
     - 1.01
     - 1.76
     - 0.82
   * - dac_settling.settle_tau_ns (budget 0.45)
     - 0.11
     - 0.15
     - 0.11
   * - dac_settling.dac_gain
     - 0.9671
     - 0.9695
     - 0.9643
   * - dac_settling.cm_short_ohm (max 3000 at ss, -40 C)
     - 151
     - 1980
     - 53

The bottom plates carry far more wiring than the estimates, because every channel track
runs beside its neighbours from its columns to its driver. All wiring on each net, to
``vss``, to the top plate and to the other bottom plates, in fF:

.. list-table::
   :header-rows: 1

   * - Half
     - 8
     - 7
     - 6
     - 5
     - 4
     - 3
     - 2
     - 1
   * - a
     - 268.8
     - 149.1
     - 82.3
     - 73.8
     - 77.1
     - 63.9
     - 41.8
     - 24.0
   * - b
     - 196.6
     - 146.5
     - 77.4
     - 72.5
     - 79.5
     - 57.6
     - 44.6
     - 25.9

The lsb unit's net carries 25.1 fF. The two halves of pair 8 couple 98.6 fF to each other.
Half 8a holds the outermost columns, beside the dummy ring, and two columns beside pair 7a,
so it couples more to ``vss`` (62.7 against 38.5 fF) and to 7a (41.3 against 12.9 fF) than
half 8b does.
This load costs driver current but does not change the transfer, and the three steps still
settle within 1.76 ns at ss_1v08_m40c, against 1.59 ns with the estimates. One
``dac_settling`` run took 63 to 68 s of user time on one thread (``time signoff sim``, one
corner a run).

Sampling switch
---------------

The switch, its device voltages and its layout are described in the Bootstrapped sampling
switch note.

Testbenches
-----------

``dac_settling`` and ``tracking`` ramp the supply and the references together from zero in
20 ns, with 10 ohm of reference impedance and logic inputs from bench pulses (100 ps
edges) through 100 ohm and ``sg13g2_buf_1``. Every measure starts from a marker value and
the deck stops with an error if any marker survives.

``dac_settling`` holds two arrays with their top plates loaded by a sampling switch in
hold and the extracted comparator core in reset. Clock falling edges are at
30 ns + n x 8.333 ns and controls move 1.0 ns later, the d_cosim output delay (0.6 ns before the logic's flow gave
its clock-to-output figure). In cycles 1 to 5 pair 8 steps with ``cm_short`` high, and
the short's resistance is read from the ``vcm`` current at 60%, 35% and 10% of the top
plates' excursion. ``cm_short`` falls in cycle 11 and pairs 8, 7 and 6 step in cycles 12
to 14. It prints the error at the next rising edge (``settle8_lsb`` ... ``settle_lsb``),
the last time a step is more than 1/4 LSB off (``settle_ns``, from the control pulse
through the kit buffer), the pair 8 time constant from 1% to 0.1% (``settle_tau_ns``),
``dac_gain`` and ``cm_short_ohm``.

``tracking`` drives two switches, each loaded by an array in its start state, and the
extracted comparator core. Frame 1 tracks a step from VCM to full scale (1.0 V and 0.2 V).
5 ns into its hold the inputs move to 0.4 and 0.8 V, which frame 2 tracks, and 5 ns into the
next hold both move to VCM, which frame 3 tracks. Each side's time constant from 10% to 1% of
its step is taken in each frame, so the three frames give it at the five levels 0.2, 0.4, 0.6,
0.8 and 1.0 V (both sides at 0.6 V, averaged). The deck prints these as the model's tracking
table (``level0_v`` ... ``tau_level4_ns``), the worst of the six (``track_tau_ns``), the
differential error at the end of tracking (``track_lsb``), the hold pedestal, the droop over
the hold with the input swinging (``droop_lsb``) and the two switches' supply power.

Both decks are the model bench's block simulations too. It runs them at every corner and
sample for its gain, settling and tracking table, and the rows dac_settling and tracking_tau
of ``signoff/adc.toml`` read those runs, so each stimulus is written once.

``stress`` (a command bench, ``benches/stress.py``, with ``sarbench/stress.py``) drives one
switch into a 46.5 x 46.5 um ``cap_cmim`` (3.24 pF, one side's array) and 55 fF (top-plate
wiring and comparator) from 100 ohm, with the supply ramped from zero in 20 ns and
``sample`` through 100 ohm and ``sg13g2_buf_1`` with 100 ps edges, high for 16.667 ns
every 100 ns. It tracks 1.0 V, 0.2 V and 1.0 V (the ends of the input's range), and 3.3 ns
into each hold the input steps to the other end. The devices and their nodes come from
the cells netlist, so a device added to the switch is checked too. It saves those nodes,
fails if the top plate misses the input by more than 2 mV at the end of a tracking phase,
if the gate is boosted less than 0.6 vdd or if it is not back below 0.05 V in hold, and
prints ``vds_max_v``, ``pair_max_v`` and ``gate_bulk_on_v``, each followed by the device,
pair and time of the worst. Its 20 ps print step gives the same figures as 5 ps within
8 mV. Inputs of 0.8, 0.4 and 0.6 V stress every pair less than the ends.

Measured figures
----------------

All figures are from the schematic with the estimated wire loads. The ``tracking`` and
``stress`` rows are from the switch with its reworked gate discharge (one ``signoff sim``
a corner); the ``dac_settling`` rows are from the first cut, whose switch only loads the
arrays in hold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_m40c
     - ss_1v08_85c
     - ff_1v32_85c
     - ff_1v32_m40c
   * - dac_settling.settle_lsb (max 0.25)
     - 6e-5
     - 0
     - 2e-4
     - 4e-4
     - 6e-5
   * - dac_settling.settle_ns (budget 3.3)
     - 1.01
     - 1.59
     - 1.50
     - 0.80
     - 0.76
   * - dac_settling.settle_tau_ns (budget 0.45)
     - 0.11
     - 0.12
     - 0.13
     - 0.09
     - 0.08
   * - dac_settling.dac_gain
     - 0.967
     - 0.969
     - 0.969
     - 0.964
     - 0.964
   * - dac_settling.cm_short_ohm (max 3000 at ss, -40 C)
     - 150
     - 1979
     - 430
     - 53
     - 67
   * - tracking.track_lsb
     - 1e-5
     - 1e-5
     - 8e-5
     - 1e-3
     - 1e-5
   * - tracking.track_tau_ns (budget 1.2)
     - 0.67
     - 0.89
     - 0.91
     - 0.57
     - 0.53
   * - tracking.pedestal_lsb
     - 0.70
     - 0.67
     - 0.66
     - 0.76
     - 0.75
   * - tracking.droop_lsb
     - 0.001
     - 0.000
     - 0.005
     - 0.017
     - 0.001
   * - tracking.bootstrap_uw (two switches)
     - 4.7
     - 3.7
     - 3.8
     - 5.9
     - 5.7
   * - stress.vds_max_v (max 1.5 at ff)
     - 1.39
     - 1.46
     - 1.38
     - 1.37
     - 1.40
   * - stress.pair_max_v (max 1.6 at ff)
     - 1.53
     - 1.54
     - 1.54
     - 1.52
     - 1.51
   * - stress.gate_bulk_on_v (exception)
     - 2.05
     - 1.96
     - 1.96
     - 2.14
     - 2.14

The settling error at the rising edge is below what the deck resolves (1e-4 LSB), so
``settle_ns`` is the useful margin. ``cm_short_ohm`` is read at 0.54 V at ss, -40 C,
close to the 0.53 V worst point of the DC sweep.

DAC power was estimated at tt_1v20_27c outside the signoff benches, from a transient
of four conversions with an ideal decision sequence (inputs +0.31, -0.52, +0.07 and
-0.7 V): 27 uW from VREFP, 5.4 uW into VREFN and 5.0 uW from vdd for the inverter chains,
37 uW in all (budget 40 uW). The converter bench measures it properly.

CPU time, one thread, ``signoff sim`` user time at ss_1v08_m40c: ``dac_settling`` 84 to
88 s, ``tracking`` 101 to 145 s (the spread follows the load on the machine).
``stress`` takes 10 to 15 s of user time at ff_1v32_m40c and ff_1v32_85c (one switch, about
13,000 time points), with the machine loaded by eight other simulations.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - What failed
     - Cause
     - Fix
   * - First switch, ss_1v08_m40c: the gate stuck near 0.2 V after tracking and the two
       switches drew 15 uW (4 uW at tt)
     - the bottom plate was grounded while ``xn_pass2`` still conducted, which pulled the
       gate of ``xp_top`` below ground and fed the gate from vdd
     - bottom plate released only after the gate falls, stronger gate pull-down
   * - Gate boosted to only vin + 0.78 V at ss
     - with a weak ``xp_top`` the charging PMOS stayed on while the capacitor rose and
       leaked its charge to vdd
     - charging PMOS made long and weak (0.3/1 um)
   * - No turn-on at ss, -40 C
     - ``xp_pass`` (1 um) out-fought ``xn_pass1`` (1 um)
     - ``xp_pass`` 0.3 um
   * - Tracking time constant 1.17 ns at ss_1v08_m40c, at the 1.2 ns budget
     - 10 um switch about 215 ohm at 1.0 V input
     - 14 um switch, boost capacitor 12 to 16 um square: 0.90 ns
   * - Capacitor bottom plate at -0.56 V and ``xn_pass1`` gate-source 1.56 V at
       ff_1v32 while the switch turned on or off
     - the floating capacitor supplied the gate's charge and was dragged below ground
     - ``release`` overlaps the start of boosting, ``xp_park`` holds ``xp_top`` off at
       the end
   * - Long-channel delay stages kicked 0.5 V beyond the rails
     - their own gate-drain capacitance into a lightly loaded node
     - minimum inverters loaded by 3 x 3 um capacitors
   * - Review of the first cut, ff_1v32_m40c, 1.0 V input: the cascode held 1.68 V drain to
       source for about 16 ps, its drain 2.13 V to the substrate through the whole tracking
       phase, and ``xp_park`` 1.99 V gate to well for about 0.4 ns (kit limits 1.5 and
       1.6 V)
     - ``xn_off`` (3 um) pulled ``gate_low`` to ground before the gate fell; the cascode's
       drain junction is the boosted gate; ``boost`` fell 0.4 ns before the top plate
     - cascode 10 um in an isolated p-well tied to its source, ``xn_off`` 2 um,
       ``xp_low`` holds ``gate_low`` on vdd while tracking, ``xp_park``'s well on vdd;
       ``stress`` bench and rows
   * - ``dac_settling`` failed at ff_1v32_85c (measure out of interval)
     - the short is 50 ohm there, so the top plate never reached the fixed 0.5 V level
     - levels taken relative to the first excursion
   * - Layout, first DRC run: pSD.b between the PMOS of each logic chain
     - the PCells' own implants leave a 0.04 um sliver between PMOS placed 0.4 um apart
     - one pSD drawn between neighbours, up to the shorter one's top
   * - Layout, first DRC run: M1.d at the gate contacts
     - a 0.26 um square Metal1 pad over one contact is 0.068 um2, under the 0.09 um2 minimum
     - pad widened to 0.38 um
   * - Layout, first DRC run: V2.c and V2.c1 where a driver's Metal2 meets its channel track
     - the via array filled the Metal3 track's width, past the end of the narrower Metal2
     - both metals drawn over the whole crossing before the cuts
   * - Layout, first DRC run: M2.b at the transmission gate's NMOS gate
     - a 0.29 um via pad on a 0.2 um wire left a 0.2 um notch under the wire beside it
     - that wire 0.3 um wide
   * - First LVS run of the drawn DAC refused the schematic
     - the ``cw_*`` wire loads are ideal capacitors, which cannot be drawn
     - removed from the schematic, since the extraction carries the real wiring
