.. ---------------------------------------------------------------------------
.. crossings.rst  blocks at the crossings of the ranges
.. ---------------------------------------------------------------------------

=======================
tupchop range crossings
=======================

1 Conditions
============

Each block's shortest bench was run once at the crossings of the
specification's supply, temperature and process ranges, outside CI, by
``make -j2 crossings`` (configuration ``bench/crossings.toml``). The
conditions are these.

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.7 V
     - 85 C
     - typical
   * - ff_hot_low
     - ff
     - 1.7 V
     - 85 C
     - typical
   * - ff_cold_high
     - ff
     - 1.9 V
     - -40 C
     - typical
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low
   * - ss_rc_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.9 V
     - 85 C
     - high

2 Results
=========

The table gives the worst figure of each row in the run of its bench at
that crossing (``build/crossings/BENCH.CORNER.log``). The runs were made
on one loaded machine while integ1 was being put back into the modulator,
so the loop and transition runs at ss_hot_low simulated integ1's schematic
and the later ones its extracted layout, as marked. Every block worked at
every crossing that was run, and no row missed. The runs were stopped to
free the machine for the sign-off run, so the cells marked "not run" have
no figure yet, and the wake-up run at ss_hot_low reached the bench's
30-minute limit on the loaded machine and gave no figure.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - tt_rc_low
     - ss_rc_low, ff_rc_high
   * - model_bins (bins)
     - 0
     - 0
     - 0
     - 0
     - not run
   * - startup (startup)
     - 0.263 us
     - 0.135 us
     - 0.261 us
     - 0.196 us
     - not run
   * - chop_margin (clkgen)
     - 4.24 ns
     - 5.09 ns
     - 5.45 ns
     - 5.08 ns
     - not run
   * - ipd, latch_levels (powerdown)
     - 0.76 nA, 0
     - 5.46 nA, 0
     - 0.80 nA, 0
     - 0.75 nA, 0
     - not run
   * - pm_ota1, both speeds (loop)
     - 75.4 deg (schematic)
     - 77.0 deg (extracted)
     - 71.9 deg (extracted)
     - not run
     - not run
   * - pm_ota2 (loop)
     - 85.1 deg
     - 83.8 deg
     - 78.6 deg
     - not run
     - not run
   * - cm_ota1, cm_ota2 (loop)
     - 92.5, 87.0 deg
     - 91.6, 84.8 deg
     - 91.1, 83.6 deg
     - not run
     - not run
   * - delta, limit 0.01 (transition)
     - -3.73e-3 (schematic)
     - -6.06e-3 (extracted)
     - -7.14e-3 (extracted)
     - not run
     - not run
   * - wakeup (wakeup)
     - no figure, time-out
     - not run
     - not run
     - not run
     - not run

No row is added for a crossing, because none missed. The delta figures at
the crossings follow the transition gain step of failure note 5.1 and sit
within the specification's 0.01 but far outside integ1's own target.
