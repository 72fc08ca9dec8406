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
that crossing, made once on the landed design (the bias cell's R1 on
n-diffusion) by ``make -j8 crossings``. bench/crossings.toml includes
signoff/tupchop.toml, so integ1 is simulated from its extraction
(capacitance only) and the other cells as schematics; the logs are in
``build/crossings/`` and the run folders in ``build/signoff/cross_*``.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - tt_rc_low
     - ss_rc_low
     - ff_rc_high
   * - model_bins (bins)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup (startup)
     - 0.228 us
     - 0.209 us
     - 0.258 us
     - 0.228 us
     - 0.223 us
     - 0.282 us
   * - chop_margin (clkgen)
     - 3.08 ns
     - 4.28 ns
     - 4.82 ns
     - 4.29 ns
     - 2.72 ns
     - 4.90 ns
   * - ipd, latch_levels (powerdown)
     - 0.94 nA, 0
     - 5.92 nA, 0
     - 0.88 nA, 0
     - 0.81 nA, 0
     - 0.43 nA, 0
     - 7.53 nA, 0
   * - pm_ota1, both speeds (loop)
     - 80.9 deg
     - 80.5 deg
     - 77.6 deg
     - 79.1 deg
     - 72.2 deg
     - 81.0 deg
   * - pm_ota2 (loop)
     - 83.7 deg
     - 84.4 deg
     - 80.4 deg
     - 81.3 deg
     - 75.7 deg
     - 85.4 deg
   * - cm_ota1, cm_ota2 (loop)
     - 91.8, 85.0 deg
     - 91.3, 84.6 deg
     - 91.0, 83.6 deg
     - 91.5, 84.7 deg
     - 92.8, 84.7 deg
     - 90.7, 84.1 deg
   * - delta, limit 0.01 (transition)
     - 2.22e-4
     - 1.70e-4
     - 1.81e-4
     - 2.51e-4
     - 2.39e-4
     - 1.28e-4
   * - wakeup, limit 10 us (wakeup)
     - 6.70 us
     - 6.70 us
     - aborted
     - 6.70 us
     - not read
     - 6.21 us

Every row that was read is met. Two wake-up runs gave no figure:

- At ff_cold_high (ff, -40 C, 1.9 V) ngspice stopped 1 ns into the run
  with a time step too small at the bias cell's node speedb. A copy of
  the same run folder with the bias cell of the landing before (R1 on
  high-resistance poly) ran past that point. Why the n-diffusion resistor
  makes the start of this run fail was not run.
- At ss_rc_low (ss, -40 C, 1.7 V, resistors and capacitors low) the
  reading failed its own check, "still moving in the final cycles": the
  common mode of v1, read at the end of each phi1, moves by about 6 mV from
  cycle to cycle over the last 20 cycles and by 10 mV in the last, with
  VCMI 4 mV. Whether the common-mode loop is still settling there or
  whether the deck is too short was not run.

Both are listed in signoff/pending as wakeup_crossings. The specification's
wake-up row is held at ss, -40 C and 1.7 V, where the sign-off run reads
8.66 us.

Before this landing the crossings were run on integ1's schematic, where
OTA1's margin in phi1 at ss_rc_low read 52.8 deg in fast mode; the phi1
load of failure note 2.7 mends it, and that crossing is held by its own
configuration, signoff/crossing.toml, which ``make check`` runs beside the
other two.
