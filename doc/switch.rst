Bootstrapped sampling switch
============================

Each input reaches its DAC through ``bootstrap_switch``, a 14 um sg13_lv NMOS whose gate is
held near vin + vdd while ``sample`` is high, so that its on-resistance hardly depends on the
input. A 16 x 16 um ``cap_cmim`` (about 390 fF) is charged to vdd while the switch holds and is
then placed between ``vin`` and the gate. The cell is drawn from the kit's PCells and passes
DRC, and every figure below marked extracted comes from its Magic extraction with the wiring
capacitance (layout/extract.py). signoff cannot judge its LVS yet (Design failures below).

Operation
---------

While ``sample`` is low (hold), the gate is at ground, the bottom plate of the boost capacitor
is grounded through ``xn_bottom``, and ``xp_charge`` with ``xp_park`` and ``xp_pass`` charge
the top plate to vdd. When ``sample`` rises, ``hold`` falls first and then ``boost`` rises.
``boost`` ties the gate of ``xp_top`` to the bottom plate, so ``xp_top`` connects the top plate
to the gate, and the gate rises. About 0.4 ns later ``release`` falls and frees the bottom
plate, which ``xn_input`` then lifts to vin. The gate settles at about vin + 0.88 vdd, because
the gate node (about 60 fF) shares the capacitor's charge.

When ``sample`` falls, ``boost`` falls first and parks the gate of ``xp_top`` on vdd through
``xp_park``. Then ``hold`` rises, and ``xn_off`` pulls the gate down through the cascode
``xn_cascode``. That edge is the sampling instant. ``release`` rises about 0.4 ns after
``boost`` fell and grounds the bottom plate again.

.. list-table:: control signals inside the cell
   :header-rows: 1

   * - Signal
     - Logic
     - Function
   * - ``hold``
     - ``sample`` through three inverters
     - pulls the gate down through the cascode and ``xn_off``, holds ``gate_low`` on vdd
       while low
   * - ``boost``
     - nor(``sample_b``, ``hold``)
     - connects the top plate to the gate; starts last and stops first
   * - ``release``
     - not(``boost``) through two stages, each loaded by a 3 x 3 um ``cap_cmim``
     - grounds the bottom plate; about 0.4 ns late on both edges

.. list-table:: bootstrap_switch ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vin
     - in
     - input, 0.2 to 1.0 V, through 100 ohm in the benches
   * - vout
     - out
     - to the DAC's top plate (3.2 pF array, 3.7 pF with parasitics)
   * - sample
     - in
     - high tracks, low holds; the falling edge is the sampling instant
   * - vdd, vss
     - supply
     - vss is the only substrate tie

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - ``xn_switch``
     - 14u/0.13u, 4 fingers
     - About 150 ohm at ss with a 1.0 V input, which with the 100 ohm source gives a tracking
       time constant under 1 ns on 3.7 pF.
   * - ``xc_boost``
     - 16 x 16 um
     - About 390 fF against about 60 fF on the gate.
   * - ``xn_cascode``
     - 16u/0.13u, 4 fingers, isolated p-well
     - Holds the gate's voltage off ``xn_off``; wide so that its gate-source voltage at
       ``xn_off``'s current stays small (Design failures below).
   * - ``xn_off``
     - 2u/0.13u
     - A weaker one slows the fall at low inputs and adds to the differential pedestal.
   * - ``xp_top``
     - 1u/0.13u, well on top
     - Stays on at high inputs until ``release``, so it is kept weak against the gate
       pull-down.
   * - ``xp_pass``
     - 0.6u/0.13u, well on top
     - Returns the top plate to vdd once the gate is down (Design failures below).
   * - ``xp_park``
     - 0.5u/0.13u, well on vdd
     - Keeps ``pass`` within 0.11 V of vdd against ``xp_pass``, so its drain junction stays off.
   * - ``xp_charge``
     - 0.3u/1u, well on top
     - The hold phase is 83 ns long, so a long, weak device recharges the capacitor and leaks
       little while the gate rises.
   * - ``xp_low``
     - 0.6u/0.13u
     - Charges the cascode's p-well from vdd while tracking; at 0.3 um it cost about 20 mV of
       boost.
   * - delay capacitors
     - 3 x 3 um each
     - About 0.4 ns of ``release`` delay at ss.

The logic inverters are 0.3 to 1.5 um NMOS with PMOS twice as wide.

Layout
------

.. image:: bootstrap_switch_layout.png

The cell is 34.8 by 28.5 um (992.8 um2). The small devices stand in one row of columns along
the bottom, each NMOS under its PMOS on one poly gate where the two share it, with the
substrate tie below and the vdd rail and its n-well tap above. The gate pads and four Metal2
tracks run in the gap between the NMOS and the PMOS. From the left, the columns hold the three
inverters to ``hold``, the two columns of the nor to ``boost``, ``xp_park`` over ``xn_pass1``,
``xp_low`` over ``xn_off``, the three stages to ``release``, and then ``xn_bottom``,
``xn_pass2``, ``xp_top`` and ``xn_input`` with ``xp_charge``. ``xp_pass``, ``xp_top`` and
``xp_charge`` share an n-well of their own, tied to ``top``, 2.17 um from the vdd well and 2.24
um from the buried layer of the vdd tap (the rules ask 1.8 and 2.2 um). Under the row,
``bottom`` and ``vin`` run on Metal2 at y = 0.45 um.

The cascode stands in the kit's isolbox PCell to the right of the row: a 4.5 x 6.1 um p-well
over nBuLay, inside an n-well ring with its contact ring on vdd, 6.6 x 8.2 um outside. The
p-well is tied to ``gate_low`` by a p+ tap beside the cascode, and the cascode's gate bar goes
straight to the contact ring. Every diffusion in the p-well stays 1.24 um inside the nBuLay
(rule nmosi.b), which sets the well's width. The switch stands to the right of the isolbox
with its own substrate tie, and ``vin`` and ``vout`` leave it to the right on Metal2.

The delay capacitors sit above the left half of the row with their Metal5 plates on
``delay1`` and ``delay2`` and their TopMetal1 tops joined to vss. The boost capacitor sits
above the right half. Its TopMetal1 top comes down to the Metal1 strap of the top well, and its
Metal5 plate is ``bottom``. The gate runs on one Metal2 track (y = 3.9 um) from ``xp_top`` over
the cascode's drains to the switch's gate bar. Outside the switch itself it stays 1.9 um or
more from the ``vin`` and ``vout`` tracks.

The extraction (``make build/extracted/bootstrap_switch_merged.spice``) gives 28 devices from
34 fingers, the three capacitors and the isolbox, with every inner net named as in the
schematic. Magic has no isolbox device, so layout/extract.py makes one for each isolbox ring
in the layout, with the ring's outline as its size, the node that Magic finds in the hole as
its p-well and the node of the buried layer under it. The schematic's ``xiso`` carries the same
size.

.. list-table:: extracted wiring capacitance, to all other nets
   :header-rows: 1

   * - Net
     - Wiring
   * - vin
     - 4.06 fF
   * - vout
     - 2.11 fF
   * - sample
     - 0.61 fF
   * - vdd
     - 9.66 fF
   * - vss
     - 23.13 fF
   * - gate, top, bottom, gate_low
     - 6.83, 5.18, 8.74, 6.99 fF (bottom includes 5.9 fF from the Metal5 plate to the substrate)

Device voltages
---------------

The kit allows sg13_lv devices 1.5 V drain to source and 1.6 V across every other pair, and
ngspice never checks them. The ``stress`` bench reads every terminal of every MOS device of the
switch over a supply ramp and three tracking and hold cycles at 1.0, 0.2 and 1.0 V and prints
the worst drain-source voltage, the worst other pair, and apart from them the gate-bulk voltage
of the NMOS devices on the boosted gate while their channel is inverted (Capacitive DAC and
sampling switch note, section Device voltages). On an extracted switch the devices are
renumbered, so the bench prints each device's nets beside its name. Our design target is 50 mV
of margin at ff_1v32_m40c, ff_1v32_85c and the crossing x_ss_1v32_m40c: ``vds_max_v`` at most
1.45 V and ``pair_max_v`` at most 1.55 V. The row ``switch_stress_vds`` in signoff/switch.toml
keeps the kit's 1.5 V.

.. list-table:: stress figures (V); the worst device, then the time of the worst value
   :header-rows: 1

   * - Corner
     - Figure
     - first cut, schematic
     - now, schematic
     - now, extracted
   * - x_ss_1v32_m40c
     - vds_max_v
     - 1.496 (xn_cascode, 246.96 ns)
     - 1.402 (xn_cascode, 246.96 ns)
     - 1.391 (xp_top, 247.12 ns)
   * -
     - pair_max_v
     - 1.524
     - 1.523
     - 1.528
   * - ff_1v32_m40c
     - vds_max_v
     - 1.401 (xn_cascode)
     - 1.376 (xp_hold)
     - 1.367 (xp_boost2, first tracking cycle)
   * -
     - pair_max_v
     - 1.513
     - 1.511
     - 1.519
   * - ff_1v32_85c
     - vds_max_v
     - 1.366 (xp_hold)
     - 1.364 (xp_hold)
     - 1.361 (xn_buffer)
   * -
     - pair_max_v
     - 1.519
     - 1.517
     - 1.524

Every worst pair is the switch's gate to bulk at the moment its channel vanishes, which the
bench counts at 0.55 V over the input, so it stays near 1.0 + 0.55 V less the input's dip.
``gate_bulk_on_v`` is 2.145, 2.104 and 2.096 V at the three corners (extracted).

The extracted figures come from ``signoff sim signoff/switch.toml stress --corner CORNER
--samples 0``. The schematic ones come from the same command with ``--schematic`` at the ff
corners, and from ``signoff sim signoff/crossed.toml stress --corner x_ss_1v32_m40c
--samples 0`` at the crossing, run while signoff/adc.toml still simulated the schematic
switch (signoff/crossed.toml includes it, so the crossing now runs the extracted switch). The
first cut's figures are from ``signoff sim signoff/adc.toml stress`` and the same crossed run
before the changes below. At typical the extracted switch gives 1.256 V (signoff/switch.toml),
and at ss_1v08_m40c 1.320 V (the same bench on the extracted netlist), against 1.46 V for the
first cut's schematic. One stress run takes about 10 s of CPU time.

Tracking
--------

The ``tracking`` deck drives both switches into their DACs and the comparator. The model
bench runs it at every corner and sample, and the row tracking_tau of signoff/adc.toml reads
those runs. At ss_1v08_85c, its worst corner, with the deck run alone:

.. list-table::
   :header-rows: 1

   * - Figure
     - first cut, schematic
     - now, schematic
     - now, extracted switch
   * - track_tau_ns (max 1.2)
     - 0.945
     - 0.967
     - 0.995
   * - pedestal_lsb
     - 0.645
     - 0.674
     - 0.695
   * - droop_lsb
     - 0.004
     - 0.004
     - 0.344

The middle column is ``signoff sim signoff/adc.toml tracking --corner ss_1v08_85c
--samples 0``. The other two ran the deck and cells that this command writes, with the
switch's subcircuit replaced by the first cut's schematic or by the extracted netlist. The
wider cascode adds drain capacitance on the gate, which costs a little boost. A tracking run
takes about 60 s of CPU time.

The droop grows because the extracted switch carries 1.69 fF from ``vin`` to ``vout``,
almost all of it between the source and drain strips of its own fingers, which the
transistor model leaves out. In hold, the bench moves the differential input from +0.8 to
-0.4 V, and 1.69 fF against about 3.7 pF passes 4.5e-4 of that step to the held value
(-67 dB). The converter's real-number model has no such feedthrough.

Design failures
---------------

**Cascode at the slow, high-supply crossing.** At x_ss_1v32_m40c the first cut's cascode held
1.496 V drain to source at 246.96 ns, at the end of the third tracking cycle with a 1.0 V
input. When ``hold`` rises, ``xn_off`` pulls ``gate_low`` down until the cascode carries its
current, and only then does the gate start to fall. With 10 um, ``gate_low`` dropped to
0.59 V while the gate was still at 2.09 V. The drop is vdd less the cascode's gate-source
voltage at ``xn_off``'s current, which is largest at ss and -40 C, so the crossing was worse
than the fast corners (1.401 V). With 16 um the cascode holds 1.402 V there (schematic),
1.336 V extracted. In schematic runs with 20 um the worst device became ``xp_hold`` at
1.393 V, not worth the larger well and gate load, and a weaker ``xn_off`` (1.5 um) gave only
1.472 V.

**xp_top in the extracted switch.** The first extraction, with the wider cascode, put
``xp_top`` at 1.442 V drain to source at x_ss_1v32_m40c (1.381 V at ff_1v32_m40c). Once the
gate is down and before ``release`` grounds the bottom plate, the top plate stands above the
grounded gate across ``xp_top``. Only ``xp_pass`` and ``xp_park`` bring it back to vdd, and
the bottom plate's 5.9 fF to the substrate, which the schematic had as 3 fF, slows its fall.
Widening ``xp_pass`` from 0.3 to 0.6 um brings it to 1.391 V. Widening ``xp_park`` to 1 um
did nothing, and a faster ``release`` edge at the end of tracking gained only 11 mV, because
the peak comes as the gate reaches ground, before ``release``.

**Drawing.** The first placement of the isolbox had the cascode 1.16 um inside the nBuLay
(nmosi.b asks 1.24 um), so the well grew by 0.1 um a side. The PMOS implants of neighbouring
columns stood 0.13 um apart (pSD.b), so one implant now covers each PMOS row. The switch's gate
bar stood 0.15 um above its strips (M1.b) and moved up by 0.05 um.

**Extraction.** Magic named the nets of the p-well and the top well after the taps' PCells
(``ptap1$1_0.sub``), and layout/extract.py took the ``$`` for a comment. Only a ``$`` after
a space starts a comment now. Magic has no isolbox device, which layout/extract.py now adds
from the layout as described above. The comparator core's extraction is unchanged.

**LVS (open).** signoff's DRC passes, but its LVS stops at the schematic with "xiso uses
isolbox, which is neither a defined subcircuit nor a device of the kit", although signoff
sends a cell with an isolbox to the kit's KLayout deck for that reason. The ``pex`` check of
signoff/switch.toml, which takes the project's extraction only if it matches the schematic,
passes. The item stands as a pending row whose reason starts with "tool:".
