.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

=========================
tupchop design failures
=========================

Each entry is a failure met while designing, with its cause and the fix.

1 Bias
======

1.1 Slow diode start-up
   A diode-connected PMOS from the mirror gate to the NMOS gate stops
   conducting once the gate difference falls below the PMOS threshold, while
   the core still runs at nanoamperes. Start-up from en took 7.9 us at tt, and
   a supply ramp never started the core. The start-up now charges a kick node
   that holds its charge through that gap and is cleared once the core runs.
   Start-up is 0.13 to 0.29 us over the corners (``startup`` bench).

1.2 False settling tail from trapezoidal integration
   The trapezoidal method left a slowly decaying 2% error in the sensed bias
   current while every node was steady, which read as 3.2 us of start-up.
   The benches use the Gear method.

1.3 Mirror ratios off by bin
   PMOS mirror devices of 4, 8, 12 and 24 um width fall into different model
   bins, which gave ib2/ib1 = 0.534 and a slow-mode ib2 20% high. Every
   mirror PMOS is now built from 4 um fingers, and the ratios are within
   0.3%.

1.4 Slow common-mode levels
   5 pF of decoupling on a 188 kohm divider took 4.9 us to settle to 1 mV at
   ss. 3 pF on a 142 kohm divider settles in 2.6 us, at 3 uA more.
