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
-100       -10.4       -5.8        -13.5       -4.2        -3.2        -13.0
-90        0.9         3.9         -2.9        4.8         5.7         -2.1
-80        10.1        13.9        7.5         15.0        15.2        8.5
-70        21.1        22.6        18.2        22.5        21.9        17.9
-60        30.5        31.4        27.2        33.7        35.0        27.6
-50        38.5        40.3        36.2        40.2        40.5        36.3
-40        50.5        49.8        47.2        50.1        49.4        47.6
-30        60.8        60.9        57.9        63.1        63.5        58.3
-20        71.4        71.7        68.0        71.9        71.2        68.7
-10        80.4        80.6        77.7        81.0        80.9        78.4
-6.02      83.9        84.3        81.4        84.0        83.4        81.2
-3         83.9        83.5        81.7        83.7        83.3        82.1
-1         73.6        73.8        73.5        73.3        73.1        73.0
0          47.0        46.9        45.4        45.6        45.6        44.2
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
Peak SNDR                   83.9 dB     81.7 dB     84.0 dB     82.1 dB
Level of the peak           -3 dBFS     -3 dBFS     -6.02 dBFS  -3 dBFS
Level at 0 dB SNDR          -90.4 dBFS  -87.4 dBFS  -92.4 dBFS  -87.7 dBFS
Dynamic range               90.4 dB     87.4 dB     92.4 dB     87.7 dB
Free slope                  1.012       1.006       0.958       1.021
Noise-limited points        7           6           7           6
==========================  ==========  ==========  ==========  ==========

SNDR peaks between -6 and -3 dBFS, falls to about 73 dB at -1 dBFS, and
the loop overloads at full scale (44 to 47 dB). Pooled over four seeds, the
bounds read 81.4 dB at -6 dBFS at tt and 81.2 dB at ss, against 81.36 and
81.07 dB from seed 1 alone. The sndr row's margin is therefore of the order
of one record's spread.

3 SNDR against delta and offset
===============================

The bench also sweeps the transition gain step delta and OTA1's unchopped
offset at -6.02 dBFS, each with the corner's other parameters unchanged
(its own injection included). The sweeps ran at both corners. SNDR against
delta reads as follows.

============  ==========  ==========  ==========  ==========
delta         tt (dB)     tt seed 1   ss (dB)     ss seed 1
============  ==========  ==========  ==========  ==========
0             83.1        83.6        83.7        84.2
2.5e-4        83.4        83.4        83.6        83.6
5e-4          83.5        83.0        84.3        84.0
1e-3          83.5        84.0        83.8        83.4
2e-3          82.9        83.0        83.4        83.0
5e-3          83.8        84.9        83.7        83.2
1e-2          83.1        84.3        83.7        83.3
============  ==========  ==========  ==========  ==========

Over the whole range up to the specification's limit of 0.01, delta moves
the pooled SNDR by less than 1 dB, no more than the spread between seeds. In tupchop the input is fed forward, so v1 carries
only shaped quantization error, and the gain step has no signal-dependent
part to modulate (see "Random chopping in Sigma-Delta modulators",
section III). The design target of 5e-4 on delta is therefore not set by
SNDR in this model.

SNDR against OTA1's unchopped offset reads as follows.

============  ==========  ==========  ==========  ==========
Offset (mV)   tt (dB)     tt seed 1   ss (dB)     ss seed 1
============  ==========  ==========  ==========  ==========
0             83.8        83.8        83.8        83.0
1             83.8        83.4        83.7        83.7
2             83.0        82.6        83.4        82.9
5             81.9        81.5        82.3        81.8
10            80.0        80.0        80.0        80.2
20            75.4        75.5        75.6        76.3
============  ==========  ==========  ==========  ==========

The offset costs about 2 dB at its 5 mV bound, and SNDR reaches 80 dB near
10 mV. The bounds, which add the injection of the 200 uV residual to the
5 mV offset, read a further 1.2 to 1.7 dB lower (section 2).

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
tt      +0.70         0.699519      0.700481      0.096 % FS
tt      +0.13         0.130288      0.130288      0
tt      -0.37         -0.369712     -0.369712     0
ss      +0.70         0.699038      0.700000      0.096 % FS
ss      +0.13         0.129327      0.129808      0.048 % FS
ss      -0.37         -0.369231     -0.370192     0.096 % FS
======  ============  ============  ============  ============

The largest differences are the sign-off run's agreement figures at both
corners (0.096 % FS, two steps of the window).

6 What was not run
==================

The records were not run at ff or in slow mode, and no mismatch samples
were run (the offset sweep stands in for OTA1's offset). The delta and
offset sweeps were run at the corner's own injection only, not at the
bounds. No run of the records has failed.
