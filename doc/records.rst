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
(integ1_blocks, transition, flicker and the open-loop step deck) on the
extracted integ1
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

The records run was made once, on the landed design (the bias cell's R1 on
n-diffusion, the model with the step deck's terms), at tt and at ss side by
side, by these two commands.

::

    make records RECORDS_CORNERS=tt
    make records RECORDS_CORNERS=ss

Both corners finished without error. The table gives their cost (wall
time from the run folder's first file to its last).

======  ====================  ==========================  ==========
Corner  Wall time             CPU-minutes (bench's own)   Exit
======  ====================  ==========================  ==========
tt      17.5 min              25.7                        0
ss      17.6 min              27.3                        0
======  ====================  ==========================  ==========

The block runs read the same parameters, to the six digits printed, as the
modulator bench of the sign-off run at the same corner. Seed 1 at -6 dBFS
gives that run's seed-1 SNDR exactly (82.44 dB at the corner's own
parameters and 80.29 dB at the bounds at tt, 84.38 and 80.18 dB at ss), and
the model's densities at the three DC inputs give that run's agreement
figures (section 5).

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
-100       -8.2        -7.3        -14.6       -7.5        -6.5        -14.8
-90        -0.5        2.9         -4.4        0.4         3.8         -3.6
-80        11.8        13.1        6.2         11.8        13.7        6.9
-70        21.2        19.3        16.4        22.5        24.1        16.7
-60        31.8        31.9        25.7        30.7        30.5        26.6
-50        37.7        38.3        34.2        37.1        37.7        34.5
-40        47.1        47.3        45.8        45.1        45.1        45.7
-30        59.9        60.5        57.2        60.2        60.9        57.6
-20        70.0        70.7        67.5        71.2        71.2        68.1
-10        80.4        81.5        77.9        81.4        80.8        77.8
-6.02      83.1        82.4        81.0        84.3        84.4        81.1
-3         83.5        83.0        82.1        83.7        83.6        82.1
-1         73.6        73.8        73.6        73.4        73.2        72.7
0          46.9        46.8        45.3        46.1        46.1        45.3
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
Peak SNDR                   83.5 dB     82.1 dB     84.3 dB     82.1 dB
Level of the peak           -3 dBFS     -3 dBFS     -6.02 dBFS  -3 dBFS
Level at 0 dB SNDR          -89.9 dBFS  -86.1 dBFS  -89.8 dBFS  -86.5 dBFS
Dynamic range               89.9 dB     86.1 dB     89.8 dB     86.5 dB
Free slope                  0.956       1.033       0.958       1.032
Noise-limited points        7           6           7           6
==========================  ==========  ==========  ==========  ==========

SNDR peaks between -6 and -3 dBFS, falls to about 73 dB at -1 dBFS, and
the loop overloads at full scale (45 to 47 dB). Pooled over four seeds, the
bounds read 81.0 dB at -6 dBFS at tt and 81.1 dB at ss, against 80.29 and
80.18 dB from seed 1 alone. One record's spread is of the order of the sndr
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
0             83.1        83.4        83.8        83.5
2.5e-4        82.5        82.8        83.9        83.3
5e-4          83.1        84.0        83.6        83.3
1e-3          83.0        81.5        83.0        82.7
2e-3          82.6        83.5        84.6        85.6
5e-3          82.7        82.1        83.5        83.7
1e-2          83.5        82.7        82.9        82.7
============  ==========  ==========  ==========  ==========

Over the whole range up to the specification's limit of 0.01, delta moves
the pooled SNDR by at most 1.7 dB, no more than the spread between seeds. In tupchop the input is fed forward, so v1 carries
only shaped quantization error, and the gain step has no signal-dependent
part to modulate (see "Random chopping in Sigma-Delta modulators",
section III). The design target of 5e-4 on delta is therefore not set by
SNDR in this model.

SNDR against OTA1's unchopped offset reads as follows.

============  ==========  ==========  ==========  ==========
Offset (mV)   tt (dB)     tt seed 1   ss (dB)     ss seed 1
============  ==========  ==========  ==========  ==========
0             83.2        82.7        83.7        83.7
1             83.4        84.1        83.8        84.9
2             83.1        82.1        84.1        85.6
5             82.0        81.9        82.2        81.7
10            79.7        80.0        79.9        80.5
20            75.4        75.4        75.2        75.3
============  ==========  ==========  ==========  ==========

The offset costs about 1 to 2 dB at its 5 mV bound, and SNDR reaches 80 dB
near 10 mV. The bounds, which add the injection of the 200 uV residual to
the 5 mV offset, read a further 1.0 to 1.1 dB lower (section 2).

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
tt      +0.13         0.129808      0.129808      0
tt      -0.37         -0.370192     -0.371154     0.096 % FS
ss      +0.70         0.700962      0.700000      0.096 % FS
ss      +0.13         0.129808      0.129808      0
ss      -0.37         -0.369712     -0.370673     0.096 % FS
======  ============  ============  ============  ============

The largest differences are the sign-off run's agreement figures at both
corners (0.096 % FS, two steps of the window).

6 What was not run
==================

The records were not run at ff or in slow mode, and no mismatch samples
were run (the offset sweep stands in for OTA1's offset). The delta and
offset sweeps were run at the corner's own injection only, not at the
bounds. The records carry the step deck's step error and transition terms,
not those that row sndr_steps fits to the transistor modulator's steps at a
-6 dBFS tone. No run of the records has failed.
