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
- The switch's worst drain-source voltage is highest at x_ss_1v32_m40c (1.496 V against the
  kit's 1.5 V), not at the locked fast corners (1.401 V). It holds, with 4 mV of margin, and
  its cause has not been traced. The stress rows stay at the locked fast corners, so a change
  of the switch must be checked at this crossing by hand (``make crossed``).
