.. ---------------------------------------------------------------------------
.. records.rst  long model records at tt and ss
.. ---------------------------------------------------------------------------

==========================
tupchop long model records
==========================

1 Runs
======

The records are too long for CI, so they are made on the real-number model
by the records bench (``meas/records_bench.py``), a command bench of its own
configuration (``bench/records.toml``, copied into ``build/`` and run by
``signoff sim``). At each corner the bench first runs the block decks
(integ1_blocks, transition and flicker) on the extracted integ1
(capacitance only) with the other cells as schematics, and takes the
model's parameters from them as the modulator bench does. It then runs the
model in Icarus over 2^16 cycles after 1024 cycles of warm-up, in fast
mode, with the modulator bench's tone at bin 47 (2.94 kHz) scaled to each
level. Every figure in this record therefore comes from the model with the
block runs' parameters at that corner.

One record's SNDR moves by about 1 dB with the noise seed, and by as much
with a change of a parameter in its sixth digit. Each point is therefore
run at noise seeds 1 to 4, and its SNDR is read from the four records'
signal and noise powers taken together. Seed 1 alone is the modulator
bench's own record, and its SNDR is given beside the pooled one.

The records run was made once, on the landed design (OTA1 with its phi1
load and the widened ib1 mirror), at tt and at ss side by side, by these
two commands.

::

    make records RECORDS_CORNERS=tt
    make records RECORDS_CORNERS=ss

Both corners finished without error. The table gives their cost (wall
time from the run folder's first file to its last).

======  ====================  ==========================  ==========
Corner  Wall time             CPU-minutes (bench's own)   Exit
======  ====================  ==========================  ==========
tt      10.1 min              12.2                        0
ss      10.4 min              12.8                        0
======  ====================  ==========================  ==========

The block runs read the same parameters, to the six digits printed, as the
modulator bench of the sign-off run at the same corner. Seed 1 at -6 dBFS
gives that run's SNDR exactly (84.26 dB at the corner's own parameters and
81.36 dB at the bounds at tt, 83.37 and 81.07 dB at ss), and the model's
densities at the three DC inputs give that run's agreement figures
(section 5). An earlier run of the same bench on the design before the
phi1 load and the bias change read 83.74 and 81.68 dB at tt and 84.13 and
81.03 dB at ss.

2 SNDR against input level
==========================

The level is the tone's peak against the 0.9 V differential reference, so
-6.02 dBFS is the modulator bench's 0.45 V peak. The table gives the pooled
SNDR at the corner's own parameters, seed 1's SNDR at the same parameters,
and the pooled SNDR at the bounds (OTA1's unchopped offset at 5 mV and an
injection that gives the 200 uV residual).

=========  ==========  ==========  ==========  ==========  ==========  ==========
Level      tt own      tt seed 1   tt bounds   ss own      ss seed 1   ss bounds
(dBFS)     (dB)        (dB)        (dB)        (dB)        (dB)        (dB)
=========  ==========  ==========  ==========  ==========  ==========  ==========
-100       -6.1        -5.3        -13.2       -4.5        -4.5        -13.2
-90        3.5         4.5         -2.6        4.0         4.0         -2.5
-80        12.0        13.5        7.6         14.4        15.5        7.6
-70        21.0        20.5        17.7        24.3        24.9        18.2
-60        31.9        32.3        27.4        32.5        32.6        28.1
-50        39.0        39.0        35.8        39.4        39.4        36.3
-40        49.2        48.4        47.4        49.4        48.5        47.3
-30        61.3        62.1        58.1        62.3        62.4        58.3
-20        70.9        71.0        68.1        72.0        72.6        68.1
-10        80.1        79.4        77.6        82.1        81.5        77.8
-6.02      83.6        84.3        80.8        84.7        85.3        81.6
-3         82.7        83.7        82.7        83.4        83.8        81.9
-1         73.5        72.6        73.7        73.6        73.8        73.3
0          46.9        46.8        45.4        45.1        45.0        44.2
=========  ==========  ==========  ==========  ==========  ==========  ==========

The dynamic range is read from the pooled SNDR. The noise-limited points
are those at least 10 dB below the level of the peak and with at least
10 dB of SNDR. A line of unit slope is fitted through them, and the level
at which it reaches 0 dB of SNDR is the smallest input, whose distance from
full scale is the dynamic range. The free slope of the same points is
given as a check, and a slope more than 0.1 from unity fails the bench.
Points under 10 dB are left out because the noise in the tone's window
lobe holds the reading up there. The readings are these.

==========================  ==========  ==========  ==========  ==========
Reading                     tt own      tt bounds   ss own      ss bounds
==========================  ==========  ==========  ==========  ==========
Peak SNDR                   83.6 dB     82.7 dB     84.7 dB     81.9 dB
Level of the peak           -6.02 dBFS  -3 dBFS     -6.02 dBFS  -3 dBFS
Level at 0 dB SNDR          -90.8 dBFS  -87.4 dBFS  -92.0 dBFS  -87.7 dBFS
Dynamic range               90.8 dB     87.4 dB     92.0 dB     87.7 dB
Free slope                  0.980       1.016       0.949       1.003
Noise-limited points        7           6           7           6
==========================  ==========  ==========  ==========  ==========

SNDR peaks between -6 and -3 dBFS, falls to about 73 dB at -1 dBFS, and
the loop overloads at full scale (44 to 47 dB). Pooled over four seeds, the
bounds read 80.8 dB at -6 dBFS at tt and 81.6 dB at ss, against 79.81 and
81.89 dB from seed 1 alone. One record's spread is of the order of the sndr
row's margin, so the modulator bench pools the same four seeds.

3 SNDR against delta and offset
===============================

The bench also sweeps the transition gain step delta and OTA1's unchopped
offset at -6.02 dBFS, each with the corner's other parameters unchanged
(its own injection included). The sweeps ran at both corners. SNDR against
delta reads as follows.

============  ==========  ==========  ==========  ==========
delta         tt (dB)     tt seed 1   ss (dB)     ss seed 1
============  ==========  ==========  ==========  ==========
0             83.0        82.5        84.6        83.9
2.5e-4        83.6        84.1        84.0        83.5
5e-4          83.6        83.8        83.9        82.7
1e-3          83.4        83.4        84.0        83.4
2e-3          83.6        83.1        84.0        83.7
5e-3          83.8        83.8        83.7        82.7
1e-2          83.5        83.8        83.4        82.9
============  ==========  ==========  ==========  ==========

Over the whole range up to the specification's limit of 0.01, delta moves
the pooled SNDR by at most 1.2 dB, no more than the spread between seeds. In tupchop the input is fed forward, so v1 carries
only shaped quantization error, and the gain step has no signal-dependent
part to modulate (see "Random chopping in Sigma-Delta modulators",
section III). The design target of 5e-4 on delta is therefore not set by
SNDR in this model.

SNDR against OTA1's unchopped offset reads as follows.

============  ==========  ==========  ==========  ==========
Offset (mV)   tt (dB)     tt seed 1   ss (dB)     ss seed 1
============  ==========  ==========  ==========  ==========
0             84.6        84.0        83.9        84.7
1             83.6        82.4        84.3        84.6
2             83.2        83.0        83.9        84.0
5             81.4        81.4        82.1        82.8
10            79.6        79.3        79.8        79.8
20            75.5        75.8        75.6        75.4
============  ==========  ==========  ==========  ==========

The offset costs about 2 to 3 dB at its 5 mV bound, and SNDR reaches 80 dB
near 10 mV. The bounds, which add the injection of the 200 uV residual to
the 5 mV offset, read a further 0.5 to 0.6 dB lower (section 2).

4 Output spectrum
=================

The bench saves seed 1's bit stream spectrum at -6.02 dBFS in
``spectrum.npz`` of its run folder (``frequency_hz`` and ``power_dbfs``,
power per bin against a full-scale sine, 7-term Blackman-Harris window over
the 65536 cycles, 32769 bins up to fs/2). The records run's file at tt is
the one that the datasheet plots (tupchop second-order chopped
delta-sigma modulator, section 5.5). ss was
saved the same way and is not plotted.

5 Densities at the DC inputs
============================

The bench runs the model over the modulator deck's DC record (+0.70, +0.13
and -0.37 FS, the second and third windows 8 cycles after their changes,
chopgen released at cycle 2) and reads the triangular-weighted density over the same three
128-cycle windows. The table sets these beside the transistors' densities
from the sign-off run (extracted).

======  ============  ============  ============  ============
Corner  Input (FS)    Transistors   Model         Difference
======  ============  ============  ============  ============
tt      +0.70         0.700000      0.700000      0
tt      +0.13         0.129808      0.130288      0.048 % FS
tt      -0.37         -0.369712     -0.369712     0
ss      +0.70         0.699038      0.700000      0.096 % FS
ss      +0.13         0.130288      0.129808      0.048 % FS
ss      -0.37         -0.369712     -0.369712     0
======  ============  ============  ============  ============

The largest differences are the sign-off run's agreement figures at both
corners (0.048 % FS at tt and 0.096 % FS at ss, one and two steps of the
window).

6 What was not run
==================

The records were not run at ff or in slow mode, and no mismatch samples
were run (the offset sweep stands in for OTA1's offset). The delta and
offset sweeps were run at the corner's own injection only, not at the
bounds. The records carry the block decks' parameters only, not the step
error and transition terms that row sndr_steps fits to the transistor
modulator's steps at a -6 dBFS tone. No run of the records has failed.
