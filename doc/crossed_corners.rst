Crossed corners
===============

The locked corners pair slow devices with the low supply and fast devices with the high
supply, and each with the passives of the same side. Before the corners were counted as closed
we ran each block's shortest bench once at four crossings that the specification's ranges
also allow. They are defined in signoff/crossed.toml and run by ``make crossed`` (two benches at
a time, outside CI, about 25 CPU-minutes). The locked corners are unchanged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - x_ss_1v32_m40c
     - ss, 1.32 V, -40 C, wcs
   * - x_ff_1v08_85c
     - ff, 1.08 V, 85 C, bcs
   * - x_ss_1v08_m40c_bcs
     - ss, 1.08 V, -40 C, bcs (small capacitors against slow devices)
   * - x_ff_1v32_85c_wcs
     - ff, 1.32 V, 85 C, wcs (large capacitors against fast devices)

Results
-------

All from the run of 2026-12-20 on the working tree of this change, with the extracted
comparator core and the schematics of the other blocks. Every row held at every crossing.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - x_ss_1v32_m40c
     - x_ff_1v08_85c
     - x_ss_1v08_m40c_bcs
     - x_ff_1v32_85c_wcs
   * - decision_time (3.0 ns)
     - 1.900 ns
     - 1.074 ns
     - 1.845 ns
     - 1.065 ns
   * - trim_range_low (-30 mV)
     - -45.7 mV
     - -78.1 mV
     - -38.5 mV
     - -82.9 mV
   * - trim_range_high (30 mV)
     - 46.1 mV
     - 78.5 mV
     - 38.8 mV
     - 83.4 mV
   * - trim_step (0.28 to 1.0 mV)
     - 0.356 mV
     - 0.609 mV
     - 0.301 mV
     - 0.648 mV
   * - dac_settling (0.25 LSB)
     - 0.00006 LSB
     - 0.0031 LSB
     - 0.00006 LSB
     - 0.00045 LSB
   * - tracking_tau (1.2 ns)
     - 0.677 ns
     - 0.669 ns
     - 0.773 ns
     - 0.669 ns
   * - switch_stress_vds (1.5 V)
     - 1.496 V
     - 1.274 V
     - 1.435 V
     - 1.365 V
   * - switch_stress_pairs (1.6 V)
     - 1.524 V
     - 1.531 V
     - 1.537 V
     - 1.519 V

What failed and what it showed
------------------------------

- The trim_range search stopped at x_ss_1v08_m40c_bcs. One bisection trial at code 0 landed
  within a few microvolts of the offset (-38.486 mV). The comparator resolved late there, and
  the SR latch was still moving at the read, so the search refused the trial. The circuit was
  right. The search now takes the comparator's resolved outputs when the latch is still between
  the rails, and refuses a latch that holds the opposite. Rerun, the crossing gave the figures
  above. The same can happen at any corner, so the change is in every offset search.
- The switch's worst drain-source voltage was highest at x_ss_1v32_m40c (1.496 V against the
  kit's 1.5 V), not at the locked fast corners (1.401 V). It was the cascode at the sampling
  edge with a 1.0 V input, and the cascode is now wider (Bootstrapped sampling switch note,
  Design failures). The stress rows stay at the locked fast corners, so a change of the switch
  must still be checked at this crossing by hand (``make crossed``).

Switch stress after the fix
---------------------------

We ran the stress bench at each crossing on the switch as now drawn. The schematic figures are
``signoff sim signoff/crossed.toml stress --corner CORNER --samples 0``. The extracted ones ran
the same bench on the extracted switch, at x_ss_1v32_m40c as ``signoff sim signoff/switch.toml
stress --corner x_ss_1v32_m40c --samples 0``. Our target is 50 mV of margin to the kit's limits
at x_ss_1v32_m40c and the fast corners.

.. list-table::
   :header-rows: 1

   * - Figure (limit, target)
     - x_ss_1v32_m40c
     - x_ff_1v08_85c
     - x_ss_1v08_m40c_bcs
     - x_ff_1v32_85c_wcs
   * - vds_max_v (1.5 V, 1.45 V), schematic
     - 1.402 V
     - 1.184 V
     - 1.351 V
     - 1.364 V
   * - vds_max_v, extracted
     - 1.391 V
     - 1.140 V
     - 1.290 V
     - 1.361 V
   * - pair_max_v (1.6 V, 1.55 V), schematic
     - 1.523 V
     - 1.530 V
     - 1.537 V
     - 1.517 V
   * - pair_max_v, extracted
     - 1.528 V
     - 1.535 V
     - 1.539 V
     - 1.523 V

At x_ss_1v32_m40c the worst device is now ``xp_top`` (extracted, 247.12 ns, once the gate is
down) and the cascode holds 1.336 V. Every worst pair is the switch's gate to bulk as its
channel vanishes. The other benches were not rerun at the crossings.
