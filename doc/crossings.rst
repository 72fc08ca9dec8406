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
that crossing. The clkgen, loop, transition, wake-up, power-down and bins
runs were made with the design as it stands, with separate input and
output chopper phases, the nfet-heavy summing-node switches and b2 = 1/4.
integ1's layout was being redrawn for those switches at the time, so these
runs simulate integ1's schematic (``signoff sim`` with a copy of
signoff/tupchop.toml without integ1's layout, logs in ``build/xc/`` and
``build/crossings/``). The start-up figures at the first four crossings
come from the earlier runs of ``make -j2 crossings``, and the bias cell has
not changed since. The clkgen runs were made before the deck's input
chopper lines took the load of the resized switches, which moved the
margin at ss from 2.81 to 2.72 ns (``clkgen`` at ss, ``signoff sim``,
schematic).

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
     - 0.263 us
     - 0.135 us
     - 0.261 us
     - 0.196 us
     - 0.234 us
     - 0.263 us
   * - chop_margin (clkgen)
     - 3.19 ns
     - 4.36 ns
     - 4.89 ns
     - 4.34 ns
     - 2.81 ns
     - 4.94 ns
   * - ipd, latch_levels (powerdown)
     - 0.85 nA, 0
     - 5.83 nA, 0
     - 0.83 nA, 0
     - 0.77 nA, 0
     - 0.39 nA, 0
     - 7.43 nA, 0
   * - pm_ota1, both speeds (loop)
     - 71.9 deg
     - 74.3 deg
     - 67.3 deg
     - 70.0 deg
     - 52.8 deg, missed
     - 75.2 deg
   * - pm_ota2 (loop)
     - 88.2 deg
     - 87.1 deg
     - 84.4 deg
     - 86.1 deg
     - 84.9 deg
     - 87.1 deg
   * - cm_ota1, cm_ota2 (loop)
     - 91.4, 88.1 deg
     - 91.1, 87.0 deg
     - 89.7, 86.9 deg
     - 91.4, 87.1 deg
     - 91.1, 89.5 deg
     - 89.5, 86.9 deg
   * - delta, limit 0.01 (transition)
     - 2.45e-4
     - 2.43e-4
     - 2.50e-4
     - 1.94e-4
     - 2.23e-4
     - 2.03e-4
   * - wakeup, limit 10 us (wakeup)
     - 6.46 us
     - 6.70 us
     - 6.70 us
     - 7.19 us
     - 7.44 us
     - 5.97 us

One row misses. At ss_rc_low (ss, -40 C, 1.7 V, resistors and capacitors
low) OTA1's phase margin in phi1 reads 52.8 deg in fast mode against 60 deg,
and 60.8 deg in slow mode (``loop`` at that crossing, schematic integ1).
The bias current is set by a resistor, so low resistors raise it, and low
capacitors lighten OTA1's load. The crossover in phi1 reaches 192.5 MHz
there, against 151.3 MHz at ss_hot_low and 106.2 MHz at ff_rc_high in the
same runs, close to the amplifier's higher poles. The case cannot be an own
row of signoff/tupchop.toml, because a row cannot add a corner, so it is
listed in signoff/pending with failure note 2.7. The delta figures are the
schematic's and sit within integ1's own target of 5e-4 at every crossing.

After the layout was drawn, ``loop`` was run again at the two crossings
with low resistors and capacitors on the extracted integ1 (``signoff sim``
of ``build/cross_ss_rc_low.toml`` and ``build/cross_tt_rc_low.toml``, the
other cells schematics). At ss_rc_low OTA1's margin in phi1 reads 55.96 deg
in fast mode at a crossover of 100 MHz, and 63.97 deg in slow mode, so the
row still misses. At tt_rc_low it reads 69.89 deg in fast mode and
70.59 deg in slow mode. The crossover at ss_rc_low is 100 MHz on the
extracted integ1 against 192.5 MHz on the schematic, which has no wire
capacitance.

OTA1 now switches one 1 pF MIM unit per side onto its outputs in phi1
(failure note 2.7), and the bias cell's ib1 mirror was widened for OTA1's
slew at ss (failure note 8.6). The crossing is held by its own
configuration, signoff/crossing.toml, whose one corner is ss_rc_low and
which ``make check`` runs beside the other two. The other crossings were
not run again after these changes.
