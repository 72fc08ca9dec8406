.. ---------------------------------------------------------------------------
.. datasheet.rst  tupchop modulator datasheet
.. ---------------------------------------------------------------------------

=====================================================
tupchop second-order chopped delta-sigma modulator
=====================================================

1 Description
=============

tupchop is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the sensor ADC of a SKY130 microcontroller. It
samples at 4.096 MHz with an OSR of 128 for a 16 kHz band, or at 1.024 MHz
with a quarter of the bias for a 4 kHz band, and its output is the bit
stream. Two delaying integrators sample on phi1 and integrate on phi2. The
input is fed forward to the quantizer, so the integrators carry only shaped
quantization error, and the loop gives NTF = (1 - z^-1)^2 and STF = 1.

The first integrator's amplifier (OTA1) is chopped at its input and output
by random-signed [+1, +1, -1, -1] blocks from a 10-bit LFSR, which puts
spectral zeros at DC and fs/2. The chopper changes state only in the
interphase after phi2 and holds for whole periods. The chopper generator
(chopgen) is the only logic, and it sits behind a header switch that enable
turns off.

The block diagram shows the signal path and the control path.

::

    refp refn (1 kohm)
        |  |
    inp-+--[dac]--C1--+--chop--OTA1--chop--+-- v1 --C3--+--OTA2--+-- v2
    inn-+--[dac]--C1--+   |                |            |   C4   |
     (1 kohm)  |      '---C2 (crossed)-----'            '--------'
               |          integ1                          integ2
               '---------- x ---+---- 4 v1 ----+---- 8 v2 ----'
                                '--[adder]--[comp]--D--> bs, dac
    phi1 phi2 en speed --> [clkgen] --> phases, comparator clock, chclk --> [chopgen] --> ch
                           [bias]   --> currents x1 or x1/4, VCMI, VCMO, logic rail

The loop equations, with b1 = C1/C2 = 1/2 and b2 = C3/C4 = 1/4, are these.

::

    q(n)    = x(n) + 4 v1(n) + 8 v2(n)          y(n) = sign(q(n)) Vref
    v1(n+1) = v1(n) + b1 (x(n) - y(n))          v2(n+1) = v2(n) + b2 v1(n)

The blocks are listed in the table.

=======  ===========================================================================
Block    Contents
=======  ===========================================================================
integ1   OTA1 (folded cascode, switched-capacitor CMFB, crossed chopper switches at
         input and output), C1 = 2 pF and C2 = 4 pF per side on cap_mim_m3_1,
         summing-node switches, drawn and extracted
integ2   OTA2 (the same topology scaled down, no chopper), C3 = 0.25 pF and
         C4 = 1 pF per side
comp     passive adder (Cx : Cv1 : Cv2 = 1 : 4 : 8), StrongARM comparator, SR latch
         forced by en, bs buffer
dac      transmission-gate bottom-plate network of C1
bias     beta multiplier on an n-diffusion resistor with start-up, 4:1 switched
         output mirrors, VCMI, VCMO,
         header of the logic rail
clkgen   pin buffers gated by en, delayed phases, comparator clock, chclk, chopgen
         reset, chopper driver with dead time
chopgen  10-bit LFSR, 2-bit block counter, sign and ch registers, reset
         synchroniser (SystemVerilog, sky130hd cells)
=======  ===========================================================================

2 Pins
======

The top-level pins are these.

====================  =========  ==================================================
Pin                   Direction  Description
====================  =========  ==================================================
vdd, vss              supply     1.7 to 1.9 V
inp, inn              in         differential input, common mode 0.9 V
refp, refn            in         reference, 1.35 V and 0.45 V, which set full scale
phi1, phi2            in         non-overlapping clocks, each pin loaded by one
                                 small gate
speed                 in         1 selects 4.096 MHz and full bias, 0 selects
                                 1.024 MHz and a quarter of the bias
en                    in         1 runs, 0 powers down
bs                    out        bit stream, valid from 5 ns after phi1 falls
                                 until its next fall
chclk, chrst_n, vddl  out        clock, reset and switched supply of chopgen
ch                    in         chopper state from chopgen, gated by en inside
                                 clkgen
====================  =========  ==================================================

3 Operating conditions
======================

The modulator is specified over the conditions in the table. Full scale
(0 dBFS) is a differential input of 0.9 V peak, equal to the differential
reference.

=============================================  =====  =====  =====  ======
Parameter                                      Min    Typ    Max    Unit
=============================================  =====  =====  =====  ======
Supply voltage vdd                             1.7    1.8    1.9    V
Temperature                                    -40    27     85     C
Input common mode                                     0.9           V
Differential input                             -0.9          0.9    V
Input and reference source resistance                 1             kohm
Clock edges (phi1, phi2)                              1             ns
Gap between phi1 and phi2                      10                   ns
=============================================  =====  =====  =====  ======

4 Modes
=======

The speed pin selects one of two modes. Both run at OSR 128, and the slow
mode scales every OTA bias by 1/4.

=====  =========  =========  =========  ==========  ======  ========
Mode   speed pin  fs         Period     Phase high  Band    OTA bias
=====  =========  =========  =========  ==========  ======  ========
fast   1          4.096 MHz  244.14 ns  112.07 ns   16 kHz  1
slow   0          1.024 MHz  976.56 ns  478.28 ns   4 kHz   1/4
=====  =========  =========  =========  ==========  ======  ========

The specification's rows apply to the fast mode unless a row names both.
In slow mode the model's SNDR is read in the 4 kHz band (table in
section 5.4). The supply current is measured in fast mode only, and no run
has read it in slow mode.

5 Electrical characteristics
============================

5.1 Conditions and sources
--------------------------

Every figure is taken at one of the three corners in the table, and says
whether it comes from the real-number model, a schematic or the extracted
layout.

======  =======  ======  ===========  ================================
Corner  Process  Supply  Temperature  Resistors and capacitors
======  =======  ======  ===========  ================================
tt      tt       1.8 V   27 C         typical
ss      ss       1.7 V   -40 C        high
ff      ff       1.9 V   85 C         low
======  =======  ======  ===========  ================================

"Extracted" means that integ1 is simulated from its extracted layout
(capacitance only, parallel fingers merged) while the other cells are
schematics, which is how the sign-off configuration runs every bench that
instantiates integ1. "Model" figures come from the real-number
SystemVerilog model in Icarus, with the parameters that the same bench's
block decks measure at that corner (OTA gains, ranges, slew and settling,
offset, injection, delta and noise, and in fast mode OTA1's step error and
transition terms from the open-loop step deck, section 5.7). The model's SNDR is the lower of two
figures, one at the corner's own parameters and one at the bounds (OTA1's
unchopped offset at 5 mV and an injection that gives the 200 uV residual),
each pooled over noise seeds 1 to 4, because one record's SNDR moves by
about 1 dB with the seed.
Row sndr_steps runs the same model with the step error and the transition
terms fitted to the transistor modulator's own steps at a -6 dBFS tone in
place of the step deck's (section 5.7).
ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise figures are estimates from .noise.

The run named "sign-off run" is a whole clean-clone ``.ci/run`` of the
landing (``make check``), whose folders are ``build/signoff/tupchop``,
``build/signoff/integ1`` and ``build/signoff/crossing``. The "records run" is ``make records`` (section 5.5).
A status of "unmet, pending" marks a row that stands in ``signoff/pending``,
with the figure that it reads.

5.2 Specification rows
----------------------

.. include:: characteristics.rst
   :start-after: .. begin specification rows
   :end-before: .. end specification rows

5.3 Own rows
------------

.. include:: characteristics.rst
   :start-after: .. begin own rows
   :end-before: .. end own rows

delta_tt is met by its figure, and it stays listed because the cells around
integ1 are schematics without layout. The same target at every corner is
met as delta_target. The tracking rows compare the model, driven by the
transistors' own bits, with the transistors' v1 and v2 cycle by cycle. v2
misses at every corner (tupchop design failures, sections 7.6 and 10.2),
and v1_range misses at every corner (tupchop design failures, sections 2.8
and 10.2).

5.4 Model parameters and SNDR by corner
---------------------------------------

.. include:: characteristics.rst
   :start-after: .. begin block figures
   :end-before: .. end block figures

5.5 SNDR against input level
----------------------------

The records bench runs the model at tt and ss with the parameters of its own
block decks at that corner, over 2^16 cycles in fast mode, and pools four
noise seeds at each level. The dynamic range is read from a line of unit
slope through the noise-limited points, extrapolated to 0 dB of SNDR, and is
given against full scale (tupchop long model records, section 2).

.. include:: characteristics.rst
   :start-after: .. begin records
   :end-before: .. end records

The plot gives SNDR against input level at both corners, at the corners' own
parameters and at the bounds (model, records run).

.. image:: sndr_level.png
   :alt: SNDR against input level at tt and ss

The output spectrum at -6 dBFS and tt shows the second-order shaped
quantization noise above the 16 kHz band (model, records run, seed 1).

.. image:: spectrum.png
   :alt: bit stream spectrum at -6 dBFS, tt

5.6 Density at DC inputs
------------------------

The modulator bench runs the whole modulator at +0.70, +0.13 and -0.37 FS
and reads the triangular-weighted density over 128 cycles at each. The plot
gives the density less the input for the transistors (extracted, sign-off
run, fast mode) and for the model at the same inputs and chopper sequence
(records run, tt and ss). One step of the 128-cycle window is 0.048 % FS.
With R1 of the bias cell on high-resistance poly, OTA1's bias current fell to
about 0.7 of its typical value at ss (bias cell alone, schematic, run r04),
and before the bias cell's ib1 mirror was widened OTA1 left charge on C1
after the large steps, which read as a gain of 0.9952 there (extracted, run
r01; tupchop design failures, sections 8.1 and 8.6). R1 is now an
n-diffusion resistor, which holds ib1 at 0.83 of tt at ss (bias cell alone,
schematic, run u01 of section 10.1 there).

.. image:: density.png
   :alt: density less input at the three DC inputs

5.7 OTA1's steps at -6 dBFS
---------------------------

In fast mode the block decks include an open-loop step deck
(``bench/steps.sp``): integ1, the DAC, the bias cell and clkgen, with the
next stage as load, take 80 cycles of inputs drawn within -6 dBFS after 40
cycles of wake-up, the bits that the ideal loop gives for them and
chopgen's sequence, so that x - y spans 0.45 to 1.35 V in both signs.
``meas/steps.py`` fits the step of v1 in every cycle from the 40th with an
odd step error in x - y, a leak, the chopped offset, and at each chopper
transition a gain step of v1 in either direction, a gain step by the state
entered and steps in proportion to the last input and reference. The model
carries these terms in the sndr, model_sndr, agreement and tracking rows,
and the signed gain step takes the place of the transition deck's delta
there.

The modulator bench also runs the whole modulator over half a period of a
16 kHz tone at -6 dBFS (``bench/tone.sp``), fits the same terms to its
steps and runs the model with them (row sndr_steps). The fitted shortfall
of the largest step, the transition terms and the model's SNDR from both
decks are in the table of section 5.4. The shortfall is largest at ss,
where OTA1 slews back from the kick of the bottom plates with the cascode
branches' current, so the step error is third-order distortion (tupchop
design failures, sections 9.5 and 10.1).

6 Timing
========

The bench drives phi1 and phi2 through 1 kohm with 1 ns edges and a 10 ns
gap between phases. One cycle runs as follows.

1. phi1 rises. C1 samples x, C3 samples v1, and the adder's bottom plates
   follow x, v1 and v2 while its top node floats. OTA1 and OTA2 hold their
   outputs.
2. phi1 falls and opens the top-plate switches. The comparator evaluates the
   adder node, and the SR latch holds D within 5 ns at the slow corner.
   phi1d falls 1 to 2 ns after phi1 and opens the bottom-plate switches.
3. phi2 rises, then phi2d. The DAC connects C1's bottom plates to refp or
   refn by D, C3's bottom plates go to VCMO, both integrators transfer
   charge, and the adder node is reset.
4. phi2 falls, then phi2d. chclk rises from phi2d, chopgen updates ch, and
   the chopper driver switches break-before-make.

The timing is given in the table. Figures marked "design" are the
clock generator's design values, which no bench reads as a figure of its
own.

=============================================  ===========  ================================
Parameter                                      Value        Source
=============================================  ===========  ================================
phi1 and phi2 high, fast mode                  112.07 ns    bench clocks
phi1 and phi2 high, slow mode                  478.28 ns    bench clocks
Gap between phases                             >= 10 ns     bench clocks
phi1d and phi2d after phi1 and phi2            1 to 2 ns    design
bs valid after phi1 falls, slow corner         <= 5 ns      design
Chopper state change                           after phi2d  design
Chopper settled before phi1 rises              >= 2 ns      row chop_margin
chrst_n low after en rises                     >= 2 chclk   design
=============================================  ===========  ================================

The chopper margin is held at every corner as the row chop_margin
(section 5.3), with chopgen's clock-to-output delay from its Liberty at the
slow corner. chrst_n covers the rise of vddl, so chopgen leaves reset in a
known state.

7 Power-down and wake-up
========================

With en low every bias gate is tied to a rail, the clock buffers are held,
the SR latch is forced, and the logic rail vddl is off. The power-down
current is specified at ff, 1.9 V and 85 C with the clocks running (row
ipd), and the latch outputs are checked to stay away from mid-rail (row
latch_levels).

The integrators are not reset at wake-up, so the loop falls back to idle
from any state within the OTAs' ranges. From the rise of en, the bias core
starts first, then VCMI and VCMO settle, and then the switched-capacitor
CMFB of both OTAs converges. Wake-up ends when bias and both output common
modes are within 10 mV of their final values, and it is specified in fast
mode at ss and -40 C with the clocks running (row wakeup). Bias start-up
without clocks, from en and from a supply ramp, is the row startup. The
transistor deck of the modulator holds en low for one cycle and measures
only after 48 cycles of settling.

8 Chopping
==========

The chopper sequence ch(n) is made of blocks [+1, +1, -1, -1] whose signs
are set by a 10-bit LFSR, so its spectrum has zeros at DC and fs/2 and the
LFSR repeats after 1023 blocks. The usual model multiplies OTA1's offset by
ch(n) alone. As "Random chopping in Sigma-Delta modulators" (section II)
shows, the charge that restores the virtual ground at each transition adds
a term carried by the transition signal

::

    ct(n) = (1 - ch(n) ch(n-1)) / 2

so that the offset reaches v1 as off (2 ch(n) - ch(n-1)). The mean of ct is
0.375 for this sequence (0.37488 over 262144 cycles of the model, row
ct_rate). The random sequence has only a first-order zero at
DC, so OTA1's unchopped offset is spread into the band, which is why the
SNDR row is also read with that offset at its 5 mV bound. The charge
injected at each transition enters the same way as inj ct(n), and it sets
the residual offset.

Parasitic capacitance across the crossed feedback paths steps the
integrator's gain at each transition by (1 + delta), with
delta = 2 (Cpp - Cpn) / C2 (the same paper, section III). A chopped node
(op, on, gp or gn) is joined to v1n in one chopper state and to v1p in the
other, so mirror symmetry alone does not cancel delta. Each chopped node
must couple equally to both nets of each unchopped pair, which the layout
does by cross-coupled track order and grounded shields (section 10). The
specification limits delta to +/-0.01, and the design holds it to +/-5e-4 on
the extracted integ1 (rows delta, delta_target and delta_tt).

The same section of the paper writes the gain step as a perturbation
delta/b TI(z) [CT(z) * U1(z)] at the modulator output, where U1 is the
first integrator's output. In a loop with feedback only, U1 carries the
input, so the perturbation holds a copy of the signal modulated by ct. In
tupchop the input is fed forward and v1 carries only shaped quantization
error, so only the noise-dependent part remains. The records run gives the
model's SNDR against delta and against OTA1's unchopped offset at -6 dBFS
(tupchop long model records, section 3).

9 Crossings of the ranges
=========================

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's supply, temperature and process ranges with the
passives (``make -j2 crossings``). The crossings are these.

============  ===  ======  ===========  ========================
Name          MOS  Supply  Temperature  Resistors and capacitors
============  ===  ======  ===========  ========================
ss_hot_low    ss   1.7 V   85 C         typical
ff_hot_low    ff   1.7 V   85 C         typical
ff_cold_high  ff   1.9 V   -40 C        typical
tt_rc_low     tt   1.8 V   27 C         low
ss_rc_low     ss   1.7 V   -40 C        low
ff_rc_high    ff   1.9 V   85 C         high
============  ===  ======  ===========  ========================

The table gives the worst figure of each row at each crossing, from the
crossings record (tupchop range crossings, section 2), made on this
landing's design with integ1 extracted.

============================  ==========  ==========  ============  ==========  ==========  ==========
Row (bench)                   ss_hot_low  ff_hot_low  ff_cold_high  tt_rc_low   ss_rc_low   ff_rc_high
============================  ==========  ==========  ============  ==========  ==========  ==========
model_bins (bins)             0           0           0             0           0           0
startup (startup)             0.228 us    0.209 us    0.258 us      0.228 us    0.223 us    0.282 us
chop_margin (clkgen)          3.08 ns     4.28 ns     4.82 ns       4.29 ns     2.72 ns     4.90 ns
ipd, latch_levels             0.94 nA, 0  5.92 nA, 0  0.88 nA, 0    0.81 nA, 0  0.43 nA, 0  7.53 nA, 0
pm_ota1, both speeds (loop)   80.9 deg    80.5 deg    77.6 deg      79.1 deg    72.2 deg    81.0 deg
pm_ota2 (loop)                83.7 deg    84.4 deg    80.4 deg      81.3 deg    75.7 deg    85.4 deg
cm_ota1, cm_ota2 (loop)       91.8, 85.0  91.3, 84.6  91.0, 83.6    91.5, 84.7  92.8, 84.7  90.7, 84.1
delta (transition)            2.22e-4     1.70e-4     1.81e-4       2.51e-4     2.39e-4     1.28e-4
wakeup (wakeup)               6.70 us     6.70 us     aborted       6.70 us     not read    6.21 us
============================  ==========  ==========  ============  ==========  ==========  ==========

The common-mode margins are in degrees. Every row that was read is met. At
ff_cold_high the wake-up run stopped 1 ns in on a time step too small in
the bias cell, and at ss_rc_low its reading found v1's common mode still
moving by 6 to 10 mV in the final cycles; both are listed
(wakeup_crossings in signoff/pending). At ss_rc_low, low resistors raise
the bias current and low capacitors lighten OTA1's load, so OTA1's
crossover in phi1 is highest there. One 1 pF MIM unit per side switched
onto OTA1's outputs in phi1 holds its margin (tupchop design failures,
section 2.7), and that crossing is an own configuration,
signoff/crossing.toml, which CI runs with rows pm_ota1, pm_ota2, cm_ota1
and cm_ota2 at both speeds (section 5.3).

10 Layout of integ1
===================

integ1 is drawn by one Magic Tcl script that places the PDK's device
generators and draws every wire by explicit coordinates. The cell is
mirror-symmetric about a vertical axis. The p-side half of C1 and C2 lies
left of OTA1 and the n-side half right of it, and OTA1's input pair, fold
devices and chopper switches are split about the same axis, with the input
pair as a common-centroid ABBA row with dummies at both ends. Each MIM unit
is 22.2 um square (1 pF), and C1 (2 units) and C2 (4 units) of each side
sit in one array with a ring of dummy units. The summing node is on the top
plate (capm) of C1 and C2, and the low-impedance nodes (DAC side, v1) are
on the bottom plates (met3). The phi1 load, one more 1 pF unit per side with
its transmission gate, sits in the top row of OTA1 beside the CMFB, with
its switched plate on a track of its own between grounded shields.

The chopped pairs run in a cross-coupled ABBA order against the unchopped
pairs, or a grounded shield lies between chopped and unchopped nets, so
that each chopped node couples equally to both nets of each unchopped pair.
The planted layout fault, an unshielded op strap under a sump plate on
the p side alone, fails delta_tt with DRC and LVS clean.

The checks of the drawn cell are these (signoff/integ1.toml, sign-off run,
with the size taken from the cell's GDS).

==========================  ========================================================
Check                       Result
==========================  ========================================================
DRC                         clean in the PDK's KLayout deck and in Magic's full rules
LVS                         netgen match, 99 devices and 48 nets
Extraction                  capacitance only, 2862 fF in all
Size                        454.1 um x 162.0 um, 73558 um^2
==========================  ========================================================

The picture shows the drawn cell (generated by ``doc/integ1_plot.py`` from
the cell's GDS).

.. image:: integ1_layout.png
   :alt: layout of integ1
