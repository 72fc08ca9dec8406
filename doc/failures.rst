.. ---------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------------------

=========================
tupchop design failures
=========================

Each entry is a failure met while designing, with its cause and the fix. Every
figure is from the schematic unless it is marked extracted. Entries in sections 1 and 2 come from block
runs made while the bias and OTAs were sized, which are not kept, and from
the ``startup`` and ``loop`` benches where those are named. Entries in
sections 3 and 4 name the deck and corner of their runs.

1 Bias
======

1.1 Slow diode start-up
   A diode-connected PMOS from the mirror gate to the NMOS gate stops
   conducting once the gate difference falls below the PMOS threshold, while
   the core still runs at nanoamperes. Start-up from en took 7.9 us at tt
   (block run, schematic), and a supply ramp never started the core. The
   start-up now charges a kick node that holds its charge through that gap and
   is cleared once the core runs. Start-up is 0.13 to 0.29 us over tt, ss and
   ff (``startup`` bench, schematic).

1.2 False settling tail from trapezoidal integration
   The trapezoidal method left a slowly decaying 2% error in the sensed bias
   current while every node was steady, which read as 3.2 us of start-up
   (block run, schematic). The benches use the Gear method.

1.3 Mirror ratios off by bin
   PMOS mirror devices of 4, 8, 12 and 24 um width fall into different model
   bins, which gave ib2/ib1 = 0.534 and a slow-mode ib2 20% high (block runs,
   schematic). Every mirror PMOS is now built from 4 um fingers, and the
   ratios are within 0.3%.

1.4 Slow common-mode levels
   5 pF of decoupling on a 188 kohm divider took 4.9 us to settle to 1 mV at
   ss (block runs, schematic). 3 pF on a 142 kohm divider settles in 2.6 us,
   at 3 uA more.

2 OTAs
======

2.1 Model bin abort in OTA2
   One OTA2 device width fell into a model bin whose saturation-velocity
   parameter check stops ngspice at one corner. The device was resized into
   a bin that holds at every corner.

2.2 OTA2 cascode starved at ss
   At ss and -40 C the fold current left the NMOS cascodes too little
   headroom, and OTA2's gain collapsed. The cascode bias diodes and fold
   currents were resized for ss.

2.3 OTA1 phase margin in phi1
   The input chopper's switch capacitance on the summing nodes lowered the
   feedback factor's pole and cost phase margin in phi1. The input chopper
   was made smaller, as its on-resistance allows (about 1 kohm at ss), and
   phi1 now has 74 degrees at ss (block runs, schematic).

2.4 Output chopper resistance
   The output chopper had 2.2 kohm of on-resistance, which put a pole with
   the load inside the loop. The switches were widened to under 460 ohm over
   the output range at ss (block runs, schematic).

2.5 Common-mode offset from the CMFB sink ratio
   The CMFB-controlled sink did not carry its share of the fold current at
   the nominal output level, so the output common mode sat tens of millivolts
   from VCMO (block run, schematic). The sink ratio now matches the fold
   current.

2.6 Loop gain overstated by an L/C break
   Breaking the loop with a large inductor and capacitor ignored the loading
   of the summing node and overstated the loop gain. The loop bench now
   injects voltage and current at the break and combines both.

2.7 OTA1 phase margin at ss with low resistors and capacitors
   At ss, -40 C, 1.7 V with resistors and capacitors low, OTA1 reads 52.8 deg
   of phase margin in phi1 in fast mode (``loop`` at that crossing, schematic
   integ1, see the crossings table). Low resistors raise the bias current
   and low capacitors lighten the load, so the crossover in phi1 reaches
   192.5 MHz. The nfet-heavy summing-node switches of note 4.8 had already
   taken the margin at the ss corner from 68.2 to 63.4 deg (``loop`` at ss,
   schematic). Either more load at OTA1's outputs or a bias current that
   depends less on the resistor corner would mend it, and both change
   integ1's layout or the bias cell.

   On the extracted integ1 (``loop`` at ss_rc_low, ``signoff sim``) the
   margin reads 55.96 deg at a crossover of 100 MHz, against 61.84 deg at
   64.3 MHz at the ss corner in the sign-off run, which differs only in its
   typical resistors and capacitors. The kit's low corner takes the sheet
   resistance of res_high_po from 325 to 277 ohm (-14.8%) and the MIM
   capacitance per area by -11%. The bias cell is a beta multiplier on
   res_high_po, whose current goes as 1/R^2, about +38%. The crossover
   rises by 1.56 times, more than the 1.32 times that a gm going as 1/R
   and an 11% lighter load would give, so OTA1's gm follows the current
   more closely than in strong inversion (the pair's inversion level was
   not read). The fold poles, set by MOS capacitance, stay. A bias current that tracked the MIM capacitance (a
   switched-capacitor resistor in the multiplier) would hold the crossover
   over both corners, but at 4 MHz the multiplier's 35 kohm would need
   about 7 pF; a wider fold cascode raises the fold pole but changes
   integ1's layout.

   The cure taken is a load switched onto v1p and v1n in phi1 only: one
   1 pF MIM unit per side to vss through an lvt transmission gate (nfet
   4/0.15, pfet 8/0.35) driven by p1 and p1b. It needs no clock-derived
   bias, tracks the capacitor corner of the load it adds to, and is off in
   phi2, where OTA1's step is slew-limited. The table gives OTA1's margin
   in phi1 in fast mode at ss_rc_low (``loop``, ``signoff sim`` of copies
   of the crossing configuration with the devices added to both views of
   integ1; the first three rows on the extraction before the load was
   drawn, with the devices appended to it, the last on the redrawn
   layout).

   .. list-table::
      :header-rows: 1

      * - Load per side
        - phi1 crossover
        - phi1 margin
        - phi2 crossover
      * - none
        - 100.0 MHz
        - 55.96 deg
        - 90.3 MHz
      * - 0.5 pF in phi1
        - 75.9 MHz
        - 65.26 deg
        - 90.1 MHz
      * - 0.5 pF in both phases
        - 76.2 MHz
        - 62.20 deg
        - 64.6 MHz
      * - 1 pF in phi1
        - 62.6 MHz
        - 73.58 deg
        - 90.1 MHz
      * - 1 pF in phi1, drawn
        - 54.6 MHz
        - 73.16 deg
        - 74.6 MHz

   A fixed load costs phi2 as much crossover as phi1, so the switched unit
   was kept. With 1 pF the phi1 margins at the locked corners read
   81.3 deg at tt, 77.4 deg at ss and 80.9 deg at ff (same copies, fast
   mode, before drawing), and 75.33 deg in slow mode at ss_rc_low on the
   drawn layout. The crossing is now held by its own configuration
   (signoff/crossing.toml), which ``make check`` runs. With the widened ib1
   mirror of note 8.6 it reads 72.28 deg in fast mode and 75.05 deg in slow
   mode, and the locked corners' worst is 76.45 deg at ss (``loop`` in the
   sign-off run, extracted integ1).

2.8 OTA1's output range against v1 (three attempts, open)
   OTA1's output range, read where the block deck's ramp has lost 6 dB of
   incremental gain, was 0.740 V differential at tt (``model`` bench at tt
   with the phi1 load of note 2.7, extracted integ1), and the model's
   largest v1 over its 2^16-cycle records at -6 dBFS was 0.812 V there, so
   the range sat 8.8 % below v1 against the 10 % above it that row v1_range
   asks for. The ramp showed the low side limiting: the fold cascode nc
   leaves saturation once its drain falls below vbcn less its threshold
   (vbcn 1.07 V at tt), while the sinks below it still had about 0.1 V to
   spare. At ff, where VCMO follows the supply and the output common mode
   sits near 0.93 V, the high side limits: the fold cascode pc leaves
   saturation above vbcp plus its threshold, and vbcp (0.34 V) hardly
   moves with the corner.

   The runs are ngspice on copies of the ``model`` bench's integ1_blocks
   deck at each corner, with the device sizes changed in the extracted
   netlist and OTA1's bias and fold nodes saved. The figures are the 6 dB
   range, the centre gain and OTA1's slew as meas.blocks reads them. The
   first seven rows ran with the bias cell as signed off, the last two with
   the widened ib1 mirror of note 8.6, which raises every OTA1 current by
   1.16 times.

   .. list-table::
      :header-rows: 1

      * - Change (cumulative unless named)
        - Range tt
        - Range ss
        - Range ff
        - Gain tt, ss
      * - none
        - 0.740 V
        - 0.800 V
        - not run
        - 75.1, 71.5 dB
      * - vbcn diode L 6 to 4 um, nc twice as wide
        - 0.795 V
        - 0.902 V
        - not run
        - 74.0, 71.0 dB
      * - the same with the CMFB sinks twice as wide
        - 0.745 V
        - 0.761 V
        - not run
        - 75.3, 71.2 dB
      * - vbcn diode L 3 um, nc three times as wide
        - 0.825 V
        - 0.909 V
        - 0.618 V
        - 72.1, 70.4 dB
      * - vbcp diode L 4 to 2.5 um
        - 0.931 V
        - 0.970 V
        - 0.783 V
        - 66.0, 60.6 dB
      * - vbcp diode L 2 um, pc twice as wide
        - 0.938 V
        - 0.967 V
        - 0.845 V
        - 67.9, 62.3 dB
      * - vbcn diode L 2.5 um, top sources and their diode 1.5 times as
          wide, 1/8 mirror of vbp 1.5 times as wide
        - 0.963 V
        - 0.982 V
        - 0.915 V
        - 66.1, 63.1 dB
      * - the same, drawn, with the widened ib1 mirror
        - 0.942 V
        - 0.936 V
        - 0.828 V
        - 65.8, 63.5 dB
      * - vbcn diode L 2.15 um, vbcp diode L 1.7 um
        - 0.982 V
        - 0.962 V
        - 0.901 V
        - 62.1, 60.1 dB

   Twice as wide sinks moved the output common mode down by 80 mV at tt,
   because the CMFB's sink ratio sets it (note 2.5), and were dropped. A
   lower vbcn and wider nc extend the low side until the sinks near
   saturation. A stronger vbcp diode raises vbcp most at ff, where its
   overdrive is largest (0.7 V against 0.3 V at ss), and wider pc and top
   devices keep the fold nodes in saturation at ss, where the top sources
   have 0.16 V of headroom. The centre gain falls to about 60 to 66 dB,
   which the model carries. OTA1's slew at ss, which sets the gain error of
   note 8.6, is the limit of this trade: each step of vbcp that widens ff
   narrows the top sources' headroom at ss and costs slew there
   (22.9 V/us drawn with vbcp's diode at 2 um, 21.2 V/us at 1.7 um).

   The sizes of the last row, with the vbcp diode at 1.6 um and the vbcn
   diode at 2.15 um, were drawn (DRC and LVS clean, 74012 um2) and run.
   OTA1's margins held (78.8, 75.4 and 79.5 deg in phi1 at tt, ss and ff,
   71.5 and 74.4 deg at ss_rc_low in fast and slow mode, ``loop``,
   ``signoff sim``), and row v1_range read 18.5 % at ss and 14.3 % at ff
   (``modulator`` at ss and ``model`` at ff, ``signoff sim``, extracted
   integ1). But the transistor modulator at ss read densities of 0.69664,
   0.12933 and -0.36827, the gain error of note 8.1 back at 0.337 % FS,
   and v1 peaked at 0.462 V per side against row v1_swing's 0.40 V (v2 at
   0.272 V): the block deck read OTA1's slew at 20.5 V/us at ss, against
   22.9 V/us with the vbcp diode at 2 um, and the large steps again left
   charge on C1. The resize was therefore taken back, and OTA1 keeps the
   sizes of its first pass beside the phi1 load and the widened ib1
   mirror. Row v1_range stays listed with its figure. Widening the range
   without costing slew at ss needs the top sources' headroom at ss kept
   while vbcp rises at ff, for example a vbcp that follows the top
   sources' own gate rather than a diode from vdd, which was not run.

3 Clock generator and benches
=============================

3.1 Run time of the modulator deck
   The first modulator deck took about 12 s per clock cycle at tt
   (``modulator``, schematic), so its 513 cycles needed over 100 minutes.
   Three changes bring it near 3 s per cycle: the clock drivers are single
   sized transistor pairs in place of multi-finger library inverters, which
   removed about 250 devices, the global reltol of 1e-4 was moved into the
   transition and loop decks, and the deck keeps only the recorded nodes and
   uses the KLU solver. The settling before the windows went from 48 and
   40 cycles to 24 and 8.

3.2 Multi-finger devices in bad model bins
   The first single-pair drivers used nf equal to the library cell's finger
   count. With W = 5.2 um and nf = 8 the nfet_01v8 model stopped the
   modulator run with a negative mobility. The drivers use one finger, and
   every leaf passes the model's parameter check at tt, ss and ff.

3.3 Time step collapse at a clock edge
   The transition deck stopped at the first phi1 edge with a time step of
   1e-21 s on the schematic. Its charge tolerance of 1e-18 C could not be met
   on nodes left floating in power-down. The deck keeps reltol 1e-6 with the
   default charge tolerance. The clkgen deck met the same failure with a 10 ps
   print step and runs with 20 ps.

3.4 Chopper stuck at mid-rail
   A copy of the modulator deck, run by hand outside its sign-off folder,
   pointed d_cosim at a file that was not the compiled chopper logic.
   ngspice only warned of a port count mismatch and ran with ch at mid-rail,
   which held both chopper phases off. The sign-off decks reach the logic
   through $ROOT, and the modulator deck counts chopper transitions (row
   chop_count), so such a run fails.

3.5 Wake-up read through the chopper step
   The wake-up deck first read the output common modes just before phi1
   rises, which is also just after the chopper switches. Each transition
   steps v1's common mode by up to 17 mV at that instant, and the step is
   gone by the end of phi1 (1.4 mV peak to peak there, modulator run at tt,
   schematic). The ``wakeup`` deck read 26.9 us at ss (schematic) although the
   levels had settled. It now reads them just before phi1 falls, where the
   adder and C3 sample v1 and v2.

3.6 Decks that ran twice
   The supply, powerdown and transition decks measured with .meas cards
   beside a .control block that also ran the analysis. ngspice then ran the
   circuit a second time, d_cosim could not restart its Icarus run, and the
   second pass gave no figures and doubled the run time. Every deck now
   measures inside its .control block after a single run.

3.7 Offset deck run time
   The offset deck took 18 minutes per run with reltol 1e-5 (schematic), too
   long for 30 mismatch samples. Its windows now start at cycle 12, and one
   mismatch sample at tt (seed 7) gave a residual of 22.60 uV at reltol 1e-4
   and 22.50 uV at the default 1e-3, in 379 s and 194 s. The deck runs at the
   default tolerances.

3.8 Invalid model bins at ss, -40 C
   The ``powerdown`` deck read 233 nA at ss against 0.7 nA at tt (schematic).
   It flowed in clkgen's dlygate4sd3 delay cells, whose 0.42/0.5 um hvt PMOS
   falls in a model bin with negative Pclm and Dsub at ss and -40 C. The kit's
   ngspice start-up file skips the parameter check, so the run went on with
   that bin. The delay cells are now clkdlybuf4s50, of the same delay, and the
   ``powerdown`` reads 0.35 nA at ss. A check of every leaf with the parameter check
   on found one more such device, OTA2's 1/6 um vbcp diode, now 0.84/5 um.

3.9 Chopper count off by one at tt
   With the new delay cells the tt modulator run (schematic) read one
   transition fewer than the seed gives. chrst_n rises 0.4 ns after the chclk
   edge that releases it, and on the 2 ns grid of the recorded table both
   crossings fell 15 fs apart, so the releasing edge was counted as the first
   edge of the sequence. The count now starts a quarter period after the
   release, and a test puts the release crossing 1.5 ns before that edge.

3.10 Transition deck read one cycle of leakage
   The first transition deck read v1 at the end of phi1 in the cycle that
   starts just after the chopper flip and again one cycle later, so both
   readings lay after the flip, and its figure (-1.3e-4 at tt, -2.3e-4 at
   ss, schematic) was the integrator's leakage over one phi2. A run at tt with
   1 fF added from op to sump and its mirror from on to sumn moved that figure
   by 2e-7. The deck now reads v1 in the cycle before each flip and in the
   cycle after it, and divides out the leakage of the cycle before. On the
   schematic at tt (``transition`` run of this section, reltol 1e-4) the
   mirrored 1 fF pair moves delta from -4.691e-3 to -4.133e-3, that is by
   5.6e-4 against 2 Ca / C2 = 5e-4, and 1 fF from op to sump alone moves it
   by 2.8e-4, half as much, because the differential gain follows the mean
   of the two halves. The leakage reads 1.25e-4 per cycle.

3.11 Transition deck run time
   At reltol 1e-6 and a 0.5 ns step the transition deck took 15 minutes at
   tt (``transition`` at tt, schematic, ``signoff sim``). The figures below
   come from ngspice runs of the deck that run wrote, with only the options
   changed. The same deck at reltol 1e-4 and a 1 ns step read -1.3233e-4 where
   the tight run read -1.3266e-4, in 4.7 minutes, and a 2 ns step changed
   nothing. The deck runs at reltol 1e-4.

3.12 Common-mode margin read from overshoot
   The loop deck turned the overshoot of a common-mode charge injection into
   a margin through a second-order model, which reads 76.35 deg whenever the
   response does not overshoot. The loop bench now moves the CMFB sink gates
   of OTA1 and OTA2 onto a net of their own in a copy of the netlist and
   injects a series voltage and a shunt current there, as at the
   differential break. At tt in fast mode it reads 97.5 deg for OTA1 and
   91.6 deg for OTA2 (``loop`` run at tt, schematic). A charge left on the
   floating CMFB node made the records settle to a new level rather than
   decay, so every record is differenced before its transform.

3.13 Run time of the modulator deck, second pass
   By the time the summing nodes moved to the top plates of C2, the deck took
   about 9 s of CPU per cycle at tt (``modulator``, fast mode, schematic), and
   ``signoff sim`` stopped both tt runs at the 30-minute time-out. ngspice
   lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is
   present, so every clock edge took about twice the time points it needs. The
   deck now sets xtrtol to 7, bypasses idle devices and allows 10 ns steps
   between edges. That halves the time points and halves the load time of each
   iteration, but the cost is still about 3.6 s per cycle, because about 45
   points of 20 to 40 ps remain at each of the four phase edges. A trtol of
   20, or a charge tolerance of 1e-13 with abstol 1e-10, reaches about 1.3 to
   1.9 s per cycle and gives a different bitstream within 30 cycles, so
   neither is used. The settling before the first window is back to 48 cycles.

   .. list-table::
      :header-rows: 1

      * - Run
        - Cycles
        - CPU s per cycle
        - Density 1, 2, 3
        - Chopper transitions
      * - ``modulator`` at tt, fast mode, before (ngspice on the
          ``signoff sim`` deck)
        - 425
        - 8.7
        - 0.700481, 0.129808, -0.369712
        - 166
      * - ``modulator`` at tt, fast mode, after (``signoff sim``)
        - 425
        - 3.6
        - 0.700481, 0.130288, -0.369712
        - 166

   With 48 settling cycles (449 cycles, ``modulator`` in ``signoff sim``,
   schematic) the deck took 4.9 s per cycle at tt in slow mode (37.9 minutes)
   and 4.7 s per cycle at ss in fast mode (36.3 minutes), so the bench's
   time-out is 45 minutes. Both met every row, with 176 chopper transitions
   each and no count error, and density errors of 0.048 and 0.192 % FS. No run
   of the earlier deck exists at those two points to compare with. The other
   decks took, at tt from ``signoff sim`` on the schematic, 367.8 s
   (``clkgen``), 35.6 s (``powerdown``) and 3.7 s (``startup``) of CPU per
   run.

   The two runs in the table still had 24 settling cycles. The figures are from the
   schematic. The first and third windows read the
   same bits. In the second window the density moved by 0.048 % FS, which is
   one step of a 128-cycle triangular window (2/4160), so no smaller change
   than this exists. The bits agree up to cycle 165, but v1 differs by about
   4 mV and v2 by up to 150 mV by then, because integrator 2 sums every
   residual charge error, and the earlier run had a decision only 0.5 mV
   from the threshold at cycle 142.

3.14 Run time of the modulator deck, third pass
   A profile of the deck at tt in fast mode (ngspice on the ``signoff sim``
   deck, schematic) gives 266 time points per cycle, of which about 215 lie
   at the four phase edges. A quarter of all points are rejected on
   truncation error and each point takes 4.6 Newton iterations. None reaches
   the iteration limit, since itl4 of 20 and 50 gave the same counts. The
   short steps follow the logic stages that switch in turn after each edge,
   namely the nand, inverter and clkdlybuf4s50 chains and drivers in clkgen,
   comp's latch and its set-reset gates and the DAC select gates. The
   breakpoints at the ends of the 1 ns source ramps add about four points
   each. A trtol in .options has no effect, because xtrtol overrides it.

   The densities of the present deck are fixed by its own numerics only to
   one step of the 128-cycle window. The same deck at xtrtol 1, ngspice's
   own value with XSPICE devices, reads one step higher in the first window
   and one step lower in the third. Its bits part from cycle 35 onwards,
   where the present deck decides with 1.4 mV of margin. The smallest
   margin of the present deck is 0.3 mV at cycle 407 (estimated from v1, v2
   and the input with comp's capacitor weights), so any setting that moves
   the trajectory by a fraction of a millivolt moves a density by a step.
   The v2 peak of 0.470 V comes from one excursion at cycles 118 to 122 of
   the first window, which no other run in the table below repeats. Over
   these runs the v1 peak ranges from 0.331 to 0.554 V and the v2 peak from
   0.296 to 0.544 V, so both swing rows read one trajectory of many.

   The table lists the present deck and the settings tried on it, all at
   tt in fast mode over 449 cycles. The CPU times are from ngspice on the
   ``signoff sim`` deck with one setting changed, on a shared machine, and
   the present deck took 10.5 minutes (1.4 s per cycle) in its own
   ``signoff sim`` run when the machine was quieter.

   .. list-table::
      :header-rows: 1

      * - Setting
        - CPU s per cycle
        - Density 1, 2, 3
        - v1 and v2 peak (V)
        - Chopper transitions
      * - gear, xtrtol 7, bypass (present deck, ``modulator`` at tt,
          ``signoff sim``)
        - 1.81
        - 0.699519, 0.129808, -0.370192
        - 0.365, 0.470
        - 176
      * - xtrtol 1
        - 2.95
        - 0.700481, 0.129808, -0.370673
        - 0.331, 0.323
        - 176
      * - xtrtol 10
        - 1.36
        - 0.699519, 0.129327, -0.369231
        - 0.554, 0.544
        - 176
      * - trapezoidal method
        - 0.91
        - 0.700481, 0.129808, -0.369712
        - 0.348, 0.296
        - 176
      * - chgtol 1e-13
        - 0.80
        - 0.700481, 0.130288, -0.371154
        - 0.457, 0.326
        - 176

   Both fast settings part from the Gear runs at start-up, while vcmo is
   still near 0.89 V. In cycle 1 comp sees +23 mV between tp and tn when
   clkc rises. The Gear runs resolve outa low, as they should, but the
   trapezoidal run resolves outb low and rings by 2 mV on the latch nodes.
   chgtol 1e-13 parts from them one cycle later and raises the v1 peak to
   0.457 V, over the row's 0.40 V. A maxord of 3 gave no fewer points. ngspice could
   not resume a stopped run with the d_cosim logic, so a change of
   tolerance after start-up was not possible either. The deck keeps its
   settings, and no setting was found that meets 1 s per cycle with the
   densities unchanged.

   The offset deck had no maximum step, so ngspice held every step to the
   1 ns print step, and 227 of its 668 points per cycle were such steps. It
   now allows 10 ns steps, uses KLU and keeps only the recorded nodes. The
   table below compares the first three mismatch samples at tt. The figures
   after the change are from ``offset`` at tt with three samples (``signoff
   sim``, schematic), and ngspice on the same decks read the same. The
   figures before and every CPU time are from ngspice on the ``signoff sim``
   decks.

   .. list-table::
      :header-rows: 1

      * - Seed
        - CPU s per cycle, before and after
        - Unchopped (mV), before and after
        - Residual (uV), before and after
      * - 1
        - 2.51, 1.76
        - 1.28672, 1.28657
        - -34.933, -35.578
      * - 2
        - 2.68, 1.94
        - -0.82322, -0.82259
        - 32.588, 32.850
      * - 3
        - 2.33, 1.69
        - 0.66618, 0.66640
        - -39.808, -39.767

   Bypass is left off in this deck. On seed 1 (``offset`` at tt, schematic) it
   moved the residual from -34.9 to +0.2 uV and the unchopped offset by
   0.04 mV. The deck keeps its 94 cycles. In seed 1 the drift per cycle, which
   the unchopped window averages to 643.4 uV, reads 671.4 uV in cycle 8,
   647.0 uV in cycle 10 and 641.9 uV in cycle 12. A window from cycle 10 reads
   0.0003, 0.0032 and 0.0001 mV from the present one over seeds 1 to 3, and
   one from cycle 8 up to 0.0062 mV, so the unchopped window could start two
   cycles earlier. That saves 2% of the run, and the shift of the chopped
   window that would go with it has not been run against the residual, so it
   is not made.
3.15 Extracted integ1 run time
   Simulated from Magic's extraction, one nominal offset run took 331 s of
   CPU at tt against 234 s from the schematic (``offset`` at tt, no
   mismatch, one run each on the same machine), and on the loaded machine of
   an earlier sign-off run each sample took about 14 minutes. Magic writes
   every finger as its own device, so OTA1 has 134 MOSFETs in place of the
   schematic's 58 multi-finger ones. ``layout/merge_fingers.py`` writes the
   parallel fingers of each device once, with m set to their count and
   drain and source areas summed per net, and the configurations simulate
   that netlist. The merged run took 260 s and read 21.075 uV residual and
   -0.00640 mV unchopped, against 21.079 uV and -0.00642 mV from Magic's
   own netlist (extracted).

   The first sign-off run with the merged netlist read OTA1's raw offset at
   -8.89 to 8.60 mV over 30 samples (3 sigma, row offset_raw, ``offset`` at
   tt, extracted), against -2.28 to 2.34 mV from the schematic over 10
   (``offset`` copy at tt, note 4.8). The kit draws one mismatch value per
   instance and scales it by 1/sqrt(l w mult), so with m alone every finger of
   a merged device took the spread of a single finger. The merged devices now
   carry mult equal to m, which gives the spread of their total area. Over
   seeds 1 to 3 the raw offset then read -0.46 to 1.25 mV (``offset`` at tt,
   three samples, extracted).

3.16 Run times of the supply, wake-up and clkgen decks
   The supply and wake-up decks simulate the whole modulator and had kept
   ngspice's defaults. With the modulator deck's settings (xtrtol 7, bypass,
   KLU, 10 ns steps between edges and only the recorded nodes saved) the
   supply deck took 111 s of CPU at tt against 421 s and read 234.44 uA
   against 234.64 uA, and the wake-up deck took 203 s at ss against 866 s
   and read 7.191 us against 7.435 us (``supply`` at tt and ``wakeup`` at
   ss, ``signoff sim``, schematic but for the extracted integ1). The
   wake-up figure is read at the end of each cycle, so the two runs differ
   by one 244 ns cycle.

   The clkgen deck held every step to 50 ps over 16 periods. With steps of
   up to 200 ps between edges it took 63 s of CPU at ss and read a chopper
   margin of 2.81 ns, against 2.78 ns from the 50 ps deck (``clkgen`` at
   ss, ``signoff sim``, schematic). At tt the two read 5.089 and 5.075 ns
   in 49 and 111 s of CPU (ngspice on the ``signoff sim`` deck, before the
   separate chopper phases).

3.17 Run time of the modulator, transition and loop decks, fourth pass
   With the extracted integ1 the modulator deck at tt in fast mode reads
   the same three densities at xtrtol 1, ngspice's own value with XSPICE
   devices, as at its present xtrtol 7. The table lists the settings tried
   on that deck, each run over 449 cycles by ngspice on the ``signoff
   sim`` deck with one setting changed and up to eight runs side by side.
   The first column's CPU times come from two batches, so they compare
   only roughly.

   .. list-table::
      :header-rows: 1

      * - Setting
        - CPU s per cycle
        - Density 1, 2, 3
        - v1 and v2 peak (V)
      * - xtrtol 7, bypass (present deck)
        - 1.89
        - 0.7, 0.130288, -0.369712
        - 0.364, 0.137
      * - xtrtol 1
        - 3.98
        - 0.7, 0.130288, -0.369712
        - 0.354, 0.156
      * - xtrtol 10
        - 1.56
        - 0.7, 0.129808, -0.369712
        - 0.353, 0.157
      * - xtrtol 14
        - 1.44
        - 0.700481, 0.130288, -0.370673
        - 0.346, 0.159
      * - chgtol 3e-14
        - 1.53
        - 0.700481, 0.130288, -0.370673
        - 0.362, 0.148
      * - chgtol 5e-14
        - 1.29
        - 0.699519, 0.129808, -0.370192
        - 0.392, 0.138
      * - chgtol 1e-13
        - 1.26
        - 0.699519, 0.130288, -0.370192
        - 0.360, 0.149
      * - chgtol 1e-13, xtrtol 3
        - 1.44
        - 0.700481, 0.129327, -0.370192
        - 0.363, 0.162
      * - chgtol 1e-13, xtrtol 1
        - 2.04
        - 0.700481, 0.130288, -0.370192
        - 0.373, 0.158

   Every faster setting moves at least one density by a step of the
   triangular window (0.048 % FS), more than the 0.02 % FS that a change
   of the deck may move it, so the deck keeps its settings and the 1 s per
   cycle is not met. chgtol 1e-13 was also run at ss and ff in fast mode
   and at tt in slow mode, four runs side by side, in 0.91, 1.00 and
   1.08 s per cycle. There it read v1's peak at 0.396, 0.425 and 0.411 V
   against 0.347, 0.380 and 0.367 V from the present deck (note 6.2).

   The transition deck had no KLU. With it, delta reads 2.24801e-4,
   6.63797e-5 and 2.50329e-4 at tt, ss and ff against 2.24134e-4,
   6.6213e-5 and 2.50329e-4, and the tt run took 145 s of CPU against
   228 s (ngspice on the ``signoff sim`` decks, extracted integ1). The
   deck takes KLU. In the loop deck KLU failed the operating point, whose
   gmin and source stepping both failed, so that deck keeps the default
   solver.

3.18 Run time of the modulator deck judged against reference runs
   A faster setting of the modulator deck is judged against a reference
   run at xtrtol 1 and reltol 1e-4 without bypass (design review finding
   28): each density within two steps of the 128-cycle window
   (0.048 % FS), the chopper count unchanged, and differential v1 and v2
   within 10 mV at every sampling instant of the first 30 cycles after en
   (the end of phi1 and the end of phi2 of each cycle). The runs are the
   modulator deck of ``signoff sim`` at speed 1 with one setting changed
   (extracted integ1, the other cells schematics), up to eight side by
   side; CPU is ngspice's user and system time over the 449 cycles. Steps
   are each density's difference from the reference in window steps, at
   +0.7, +0.13 and -0.37 FS. The largest v1 and v2 differences are over
   the first 30 cycles.

   .. list-table::
      :header-rows: 1

      * - Setting
        - Corner
        - CPU s
        - Steps
        - Largest v1, v2 difference (mV)
        - Holds
      * - reference: xtrtol 1, reltol 1e-4, no bypass
        - tt, ss, ff
        - 5165, 5566, 4613
        - densities 0.7, 0.129808, -0.370192 (tt); 0.698077, 0.129327,
          -0.369231 (ss); 0.699519, 0.130288, -0.370192 (ff)
        - v1 peak 0.330, 0.385, 0.418 V
        -
      * - present: xtrtol 7, bypass
        - tt
        - 999
        - 0, +1, +1
        - 10.4, 12.0
        - no
      * - present
        - ss
        - 1022
        - -4, +1, +1
        - 3.5, 2.1
        - no
      * - present
        - ff
        - 1054
        - +1, 0, 0
        - 2.1, 3.8
        - yes
      * - xtrtol 10
        - tt
        - 848
        - 0, 0, +1
        - 10.4, 8.0
        - no
      * - xtrtol 10
        - ss
        - 843
        - -4, +1, +2
        - 3.8, 3.8
        - no
      * - xtrtol 10
        - ff
        - 907
        - +2, 0, 0
        - 901, 217
        - no
      * - chgtol 3e-14
        - tt
        - 754
        - +1, +1, -1
        - 652, 285
        - no
      * - chgtol 5e-14
        - tt
        - 675
        - -1, 0, 0
        - 653, 283
        - no
      * - chgtol 1e-13
        - tt
        - 599
        - -1, +1, 0
        - 928, 420
        - no
      * - chgtol 1e-13
        - ss
        - 545
        - -2, +2, 0
        - 7.1, 16.4
        - no
      * - chgtol 1e-13
        - ff
        - 642
        - +1, 0, -1
        - 1.3, 4.3
        - yes
      * - chgtol 1e-13, xtrtol 3
        - tt
        - 743
        - +1, -1, 0
        - 653, 236
        - no

   No setting holds at tt, ss and ff, the present one included. At tt the
   present deck and xtrtol 10 read v1 10.4 mV from the reference at the
   end of phi1 of the first cycle after en, while the bias is still
   waking (3.0 against 13.3 mV), and the present deck reads v2 up to
   12.0 mV off around cycle 10, where v2 swings by 230 mV. Every chgtol
   setting at tt takes a different first decision in cycle 1, made on
   v2 within 4 mV of zero, and follows another trajectory from there;
   the densities still agree within two steps. xtrtol 10 at ff follows
   another trajectory from cycle 23, and at ss it reads the density at
   +0.7 FS four steps low, as the present deck does. chgtol 1e-13 at ss
   drifts steadily in v2, 0.9 mV a cycle from cycle 17, to 16.4 mV by
   cycle 29.
   At ss the present deck reads the density at +0.7 FS four steps below
   the reference (0.696154 against 0.698077): half of the gain error of
   finding 31 at that input comes from the deck's tolerances, and the
   reference still reads a gain of about 0.997 there, whose cause is
   found in note 8.1. The reference reads v1's peak at 0.418 V at ff,
   above the row's 0.40 V that the present deck meets at 0.380 V (note
   6.2, v1_swing_spread).

   The deck keeps its settings. The criterion over the first 30 cycles
   falls inside the wake-up (7.44 us, ``wakeup`` at ss in the sign-off run,
   extracted integ1, 30 cycles), where the first decisions are taken on v2
   near zero, so the solver's tolerance picks the trajectory there.
   modulator_speed stays in ``signoff/pending`` with this table. Slow mode was
   not judged against a reference: a reference run in slow mode would take
   several hours.

4 Offset under mismatch
=======================

4.1 Raw and residual offset over 30 samples (attempt 1)
   The ``offset`` deck's 30 mismatch samples at tt, in the sign-off run on the
   schematic, gave a raw OTA1 offset of sigma 1.97 mV (3 sigma -6.24 to
   5.56 mV, against 5 mV) and a chopped residual of sigma 72.6 uV (3 sigma
   -223.6 to 211.8 uV, against 200 uV). The input pair was sized for 3.5 mV at
   3 sigma by hand, without the fold current sources and the CMFB devices,
   which add their own mismatch. The residual does not follow the raw offset
   (correlation -0.02). Charge injected by switches outside the chopper, such
   as C1's top-plate switches, is never chopped and is the suspect, but no run
   has separated it yet. Both rows are listed as unmet.

4.2 Fold sources and CMFB sinks resized (raw offset, attempt 2)
   At the tt operating point of the schematic the fold sources had nearly the
   input pair's transconductance (0.76 against 0.77 mS) and the sinks half of
   it, so with the pair's own 1.25 mV the expected sigma was 1.74 mV. The pair
   is now 48/0.6 um, the fold sources 110/1.5 um at the same current and the
   sinks 22/3 um, which carry the fold current at the ib gate voltage so the
   CMFB level is unchanged. The expected sigma is 1.08 mV. The unchopped
   window of the ``offset`` deck (cycles 12 to 24), run alone at tt over seeds 1 to 10 of the sign-off draw, gave a
   sigma of 0.76 mV, 3 sigma -2.26 to 2.28 mV (schematic). Seed 1 reads
   the same 1.289 mV as the whole deck. The ``loop`` bench at ss (schematic)
   gives pm_ota1 68.2 degrees (fast, phi1) and 78.1 degrees (slow), and
   cm_ota1 74.2 degrees.

4.3 Residual offset by device group
   Each run confines the mismatch to one group of devices. The deck is a
   copy of the one that ``signoff sim`` writes for the ``offset`` bench, in
   which every FET, MIM capacitor and high-po resistor uses a copy of the
   kit's subcircuit with an own factor on its threshold or value shift. The
   global switch stays on, so every instance draws the same numbers as in
   the sign-off deck, and the factor is 0 outside the chosen group. With
   every factor at 1 the copy reproduces seed 1 of the sign-off run exactly
   (1.28672 mV raw, -34.93 uV residual). The runs are at tt on seeds of
   the sign-off draw, from seed 1 up (schematic). The output chopper and
   the core were stopped after four seeds, because they stay two orders
   below the switches.

   The table gives the residual of each group. Ten seeds estimate sigma
   only to about 25%, and these seeds hold seed 4, whose residual is
   three times the sign-off run's sigma of 72.6 uV. The sum holds the
   core and the output chopper at seeds 1 to 4 only.

   ========================  =======  ========  =========  ===============
   Group                     Seeds    Mean, uV  Sigma, uV  3 sigma, uV
   ========================  =======  ========  =========  ===============
   C1 top-plate switches     1 to 10  -16.2     71.6       -230.9 to 198.4
   Input chopper             1 to 10  -15.0     48.4       -160.3 to 130.2
   Output chopper            1 to 4   -0.4      1.2        -4.1 to 3.3
   OTA1 core, bias and CMFB  1 to 4   2.8       5.4        -13.4 to 18.9
   Every device              1 to 10  -36.5     91.0       -309.3 to 236.4
   Sum of the groups         1 to 10  -30.3     95.1       -315.7 to 255.1
   ========================  =======  ========  =========  ===============

   The groups add up seed by seed: at seed 4 they sum to -241.8 uV against
   -242.7 uV with every device drawn, and at seed 3 to -41.6 against
   -39.8 uV. Bias, clkgen, the logic and the MIM capacitors therefore add
   no more than a few microvolts. C1's top-plate switches and the input
   chopper carry the residual between them, and in both the
   pfet_01v8_lvt devices carry most of the random charge, because their
   mismatch coefficient is 10.89 mV um against 5.456 mV um for
   nfet_01v8_lvt and their length is 0.35 um against 0.15 um.

4.4 Offset deck tolerance
   A run of the deck with ngspice's trtol left at 7 for the XSPICE logic
   (set xtrtol) took a third less CPU, but moved the residual of seed 1 at
   tt (``offset``, schematic), with the resized OTA1, from -36.6 to -49.5 uV,
   so the deck keeps the default of 1.

4.5 Offset deck loads and length (not adopted)
   A version of the deck loaded v1 with integ2 and comp in place of the
   ideal 0.7 pF capacitors, so that C3 and the adder's inputs load v1
   through their own switches in phi1 only. The drift per cycle is within 1% of its final value from cycle 10,
   so the unchopped window is cycles 10 to 22 and the chopped window 24 to
   88, in 90 cycles in place of 94. One nominal run at tt (no mismatch,
   schematic) took 17.5 minutes of CPU against 9.5 minutes for the earlier
   deck on the same shared machine, so the next stage's devices cost more than
   the shorter window saves. Over 30 samples that exceeded the CI budget, so
   the deck kept the ideal loads at the time. Note 4.9 brings the loads in.

4.6 Smaller pfets in every summing-node switch (residual, attempt 2)
   The pfets of C1's top-plate switches were cut from 8/0.35 to 2/0.35 um
   and those of the input chopper from 16/0.35 to 4/0.35 um. The ``loop``
   bench at ss gave pm_ota1 51.8 degrees in phi2 and 58.4 degrees in phi1
   (fast, schematic), against 60. The phi2 top-plate switch in series with
   C1 puts a pole near 11 MHz, so above it C1 no longer loads the summing
   node, and the feedback factor and the crossover rise (155 MHz). No
   offset run was made with these sizes.

4.7 Smaller phi1 top-plate pfets and input chopper (residual, attempt 3)
   Only the phi1 top-plate pfets went to 2/0.35 um, which sit outside
   OTA1's loop, and the input chopper pfets to 8/0.35 um with one finger.
   pm_ota1 at ss is 62.8 degrees (``loop``, fast, phi1, schematic). Over
   seeds 1 to 4 at tt the residual moved from -34.9, 32.6, -39.8 and
   -242.7 uV to -27.4, 5.6, -45.0 and -208.6 uV (``offset`` copy, all
   devices, schematic). Seed 4 stayed near -200 uV, so most of its charge
   comes from the phi2 switches, and the runs were stopped there.

4.8 Nfet-heavy summing-node switches (residual, attempt 4)
   At the summing-node level (0.94 V at ss, -40 C and 1.7 V) the
   nfet_01v8_lvt gives about twice the conductance of the pfet_01v8_lvt for
   the same spread of injected charge, so every summing-node switch now
   conducts mainly through its nfet. The sizes and their on-resistance at
   ss, -40 C and 1.7 V (schematic devices, from a sweep whose deck is not
   recorded) are given in the table, with the charge spread in units of
   Cox x 1 mV um.

   =====================  ==============  ===============  ==========  ======
   Switch                 nfet_01v8_lvt   pfet_01v8_lvt    R at ss     Spread
   =====================  ==============  ===============  ==========  ======
   Top plate, phi1, was   4/0.15          8/0.35           2.19 kohm   18.7
   Top plate, phi1        12/0.15         2/0.35           3.26 kohm   11.7
   Top plate, phi2, was   4/0.15          8/0.35           2.19 kohm   18.7
   Top plate, phi2        24/0.15, 3 f.   2/0.35           1.91 kohm   13.8
   Input chopper, was     8/0.15          16/0.35, 2 f.    1.04 kohm   26.5
   Input chopper          24/0.15, 3 f.   2/0.35           1.91 kohm   13.8
   =====================  ==============  ===============  ==========  ======

   Over seeds 1 to 10 at tt the residual has a mean of -6.9 uV and a
   sigma of 37.6 uV, 3 sigma -119.8 to 106.0 uV (``offset`` copy, all
   devices, schematic), with seed 4 at -89.3 uV in place of -242.7 uV.
   With every device drawn the same seeds gave a sigma of 91.0 uV before
   the change, so the spread fell by about 2.4 times, and
   the sign-off run's 30 samples must confirm it. The raw offset over the
   same seeds has a sigma of 0.77 mV, 3 sigma -2.28 to 2.34 mV. The
   ``loop`` bench gives pm_ota1 63.4 degrees (fast, phi1) and 75.7
   degrees (slow) at ss, and 82.9 and 78.7 degrees at tt (schematic),
   against 68.2 degrees at ss before. The output chopper is unchanged
   (456 ohm at 0.95 V, the highest of a sweep from 0.4 to 1.35 V in
   0.05 V steps at ss, -40 C and 1.7 V). The layout followed these sizes
   in note 5.4. Over 30 samples on the extracted integ1 the sign-off run
   read the residual at -143.9 to 124.8 uV and the raw offset at -3.11 to
   2.95 mV (3 sigma, ``offset`` at tt), so both rows are met. The input
   chopper's nfet gates now load their drive lines
   more and the pfet gates less (nfet gate area 3.6 against 1.2 um2 per
   switch). The clkgen deck's input chopper lines now carry 90 fF (nfet)
   and 55 fF (pfet), the gate charge of note 5.2 scaled by gate area plus
   50 fF of wire, and the chopper margin at ss reads 2.72 ns against 2.81 ns
   with the loads of the earlier sizes (``clkgen`` at ss, ``signoff sim``,
   schematic).

4.9 Offset deck with integ2 and comp as loads
   The ideal 0.7 pF capacitors on v1 are replaced by integ2 and comp, so
   that C3 and the adder's inputs load v1 through their own switches, and
   the comparator's latch kicks back through its tracking switches as it
   does in the modulator. The runs below are ngspice on the ``signoff sim``
   decks of ``offset`` at tt, with the extracted integ1 and the other cells
   as schematics. CPU times are from ``/usr/bin/time`` with up to eight runs
   side by side.

   The loads cost more than the ideal capacitors. The nominal ``signoff
   sim`` run took 265 s against 186 s. Copies of the nominal deck run
   without signoff's start-up file took 264 s against 193 s; there integ2
   alone added 5 s and comp alone, with v2 held at 0.9 V, 24 s, so the
   rest appears only with both in place, when comp decides on integ2's
   moving output. The mismatch runs below all use signoff's start-up file,
   without which the same seed drew other mismatch values. The deck has the XSPICE chopper logic, so ngspice holds trtol at 1. The
   table compares trtol settings on mismatch seed 1 against two runs with
   reltol 1e-4, which agree within 0.02 uV.

   .. list-table::
      :header-rows: 1

      * - Setting
        - CPU s
        - Unchopped (mV)
        - Residual (uV)
      * - reltol 1e-4, 2 ns maximum step
        - 538
        - 1.25820
        - -15.859
      * - reltol 1e-4
        - 454
        - 1.25788
        - -15.871
      * - xtrtol 1 (ngspice's own with XSPICE)
        - 269
        - 1.25633
        - -15.470
      * - xtrtol 3
        - 189
        - 1.25548
        - -14.902
      * - xtrtol 7
        - 139
        - 1.25741
        - -17.105
      * - xtrtol 7, reltol 1e-4
        - 304
        - 1.25665
        - -15.764

   Over seeds 2 to 5, xtrtol 3 reads -22.134, 17.540, 29.905 and
   -26.227 uV (the sign-off run's samples) against -22.307, 17.009, 29.694
   and -27.293 uV with reltol 1e-4. Over seeds 2 and 3 xtrtol 1 reads
   -21.596 and 17.215 uV and xtrtol 7 -25.931 and 18.642 uV. A deck
   shortened by six cycles (below) read seeds 1 to 3 at -9.389, -21.407
   and 14.590 uV with xtrtol 3 against -10.161, -21.681 and 14.666 uV with
   reltol 1e-4. xtrtol 3 stays within 1.1 uV of the reltol 1e-4 runs,
   against a row of 200 uV, so the deck takes it: with the loads it costs
   about 190 s a sample, as the ideal-load deck did at xtrtol 1.

   Three other settings were tried for speed and dropped. xtrtol 5 read
   seeds 1 to 4 at -13.148, -25.082, 15.941 and 27.417 uV, up to 2.8 uV
   from the reltol 1e-4 runs. Trapezoidal integration took 160 s against
   about 190 s but read seeds 1 and 2 at -18.317 and -29.621 uV, 2.4 and
   7.3 uV off. A maximum step of 20 ns read -15.069 and -22.231 uV in
   230 and 235 s, which showed no saving, and was not kept.

   The six-cycle shorter deck (unchopped window 10 to 18, chopped 22 to 86)
   moved the unchopped offset of seed 1 from 1.256 to 1.326 mV and of
   seed 3 from 0.644 to 0.593 mV. With the loads the drift per cycle of
   seed 1 reads 676, 793 and 702 uV in cycles 10 to 12, then 634 uV in
   cycle 13, falling slowly to 614 uV by cycle 25. The windows that were
   kept first (12 to 24 and 28 to 92) took in the last cycle of that bump.

   With the loads and xtrtol 3, ``offset`` at tt over 30 samples
   (``signoff sim``, extracted integ1) read the residual at -143.4 to
   126.1 uV and the raw offset at -3.13 to 2.97 mV (3 sigma), against
   -143.9 to 124.8 uV and -3.11 to 2.95 mV with the ideal loads, in 93
   CPU-minutes against about 97. Two clean-clone runs of ``.ci/run`` with
   these decks then took 193.6 and 208.6 CPU-minutes, so the whole run
   sits at the 200 CPU-minute budget. The deck now starts its unchopped
   window at cycle 13, after the bump, runs it for 8 cycles, releases the
   chopper in cycle 22 and stops just after phi1 of cycle 88, 89.6 cycles
   against 94. Over 30 samples (``offset`` at tt, ``signoff sim``,
   extracted integ1) it reads the residual at -142.7 to 124.9 uV and the
   raw offset at -3.13 to 2.97 mV. Seed 1 of both decks, run side by side,
   took 227 s against 237 s. The same deck took 189 s to 237 s on this
   machine at different hours, so the CPU total of a whole run moves by
   more than the cut.

4.10 Offset deck tolerance, second pass
   The first clean-clone run of the 89.6-cycle deck took 235.6
   CPU-minutes, over the 200 allowed, and the 30 offset samples were about
   half of it. A profile of seed 1 (ngspice on the ``signoff sim`` deck at
   tt, extracted integ1) gives 346 accepted time points per cycle, a
   quarter as many rejected, 4.3 Newton iterations per point and 72% of
   the time in device evaluation. About 65 points fall in the 2 ns after
   each of the four phase edges, where the logic of clkgen switches stage
   by stage. The comparator decides low in every cycle of this deck, and
   with its x inputs held 0.2 V apart it took the same number of points.

   Seven seeds were rerun with reltol 1e-4 and xtrtol 1 as references
   (about 655 s each). The table gives each reference residual and the
   error of the settings tried, in uV, all from ngspice on the ``signoff
   sim`` decks at tt with the extracted integ1.

   .. list-table::
      :header-rows: 1

      * - Seed
        - Reference
        - xtrtol 3
        - xtrtol 4
        - xtrtol 5
        - xtrtol 7
        - chgtol 1e-13
        - chgtol 1e-12
      * - 1
        - -15.65
        - 1.0
        - 1.7
        - 3.0
        - -1.3
        - 1.1
        - 1.4
      * - 2
        - -23.27
        - 0.1
        - -1.4
        - -2.5
        - -3.5
        - 1.4
        - 1.8
      * - 3
        - 17.88
        - 0.0
        - 0.6
        - -1.4
        - 1.5
        - 3.5
        - 2.0
      * - 5
        - -28.41
        - 0.9
        - 0.2
        - -0.3
        - -0.7
        - -9.3
        - -5.2
      * - 9
        - -29.22
        - 1.2
        - -0.2
        - -1.6
        - -18.1
        - 9.6
        - 18.7
      * - 14
        - -11.47
        - 0.8
        - 2.7
        - 3.9
        - 9.5
        - 12.8
        - 5.0
      * - 23
        - 63.89
        - 2.5
        - 3.2
        - 3.4
        - 16.1
        - 17.0
        - -3.3

   A larger chgtol raises the charge floor of the truncation test, so
   every transistor and, at the small differential levels of this deck, C1
   and C2 themselves are stepped more coarsely. Seed 1 took 120 s and 58 s
   of CPU, where xtrtol 3 took 195 to 264 s on the same machine at other
   hours, but the errors reach 17 and 19 uV with either sign, and over all
   30 samples both settings differed from the sign-off run by 5.7 uV rms.
   Both were dropped, as was xtrtol 7.

   xtrtol 5 stays within 3.9 uV of the references, where xtrtol 3 is
   within 2.5 uV. Run side by side, seed 1 took 157 s against 195 s. Over
   the 30 samples (ngspice on the ``signoff sim`` decks, six side by side)
   xtrtol 5 reads the residual at -140.0 to 121.7 uV (3 sigma) against
   -142.7 to 124.9 uV from the sign-off run at xtrtol 3, the samples
   differ by at most 6.4 uV (2.7 uV rms), and the raw offset stays at
   -3.13 to 2.97 mV. That error is small against the spread of the
   samples (sigma 44 uV) and the row's 200 uV, so the deck takes xtrtol 5.
   Note 4.9 had dropped it on four seeds, before seed 23 showed xtrtol 3
   itself 2.5 uV off.

   With the transition deck on KLU as well (note 3.17), three clean-clone
   runs of ``.ci/run`` read the same -140.0 to 121.7 uV and -3.13 to
   2.97 mV in their sign-off runs. Their CPU times are in the README's
   table (Use), and they straddle the 200 CPU-minute budget.

4.11 Offset deck with the comparator's clock held (not adopted)
   The comparator's latch deciding on integ2's moving output costs the
   offset deck most of what its loads add (note 4.9). A copy of the deck
   with comp's clock input tied low, so that the latch stays in reset and
   the adder still samples v1 on its own switches, was run beside the
   present deck (``offset`` at tt, ``signoff sim`` of the present
   configuration and of a copy with that one change, extracted integ1,
   ten runs side by side on five cores). Over samples 1 to 10 the
   unchopped offset moved by at most 4.6 uV, but the residual read
   -566, -526, +386, -288, -700, -355, -412, -141, -562 and -555 uV
   against -12.7, -25.8, +16.4, +27.2, -28.7, +2.1, -15.4, -0.5, -30.8 and
   -56.8 uV, and the runs took 525 to 638 s against 597 to 679 s of wall
   time. The residual depends on the latch's activity on v1's load, which
   was not analysed further here; the change is far outside the 3 uV rms
   allowed and was dropped after ten samples. The other cheaper decks
   named in architecture section 5.6 (the next stage's input network from
   the kit's capacitors and switches in place of integ2 and comp, fewer
   cycles before the unchopped window, fewer time points at the logic
   edges) were not tried in this pass.

4.12 Offset deck with the comparator cut to its adder (not adopted)
   A copy of the offset deck loaded v1 with integ2 and a copy of the
   comparator's adder in place of the whole comparator. The adder kept
   Cx, Cv1 and Cv2 with their tracking and reset switches, and the
   StrongARM, the latch and the bs buffer were left out. An inverter, a
   buffer and the and3 from clkc stand in for the decision, so the tracking
   switches still opened in the interphase and never into phi2 (note 4.11).
   On sample 1 they open 0.9 to 1.9 ns after phi1 falls, against 1.0 to
   2.0 ns with the latch, and VCMI stays within 0.2 mV of the present
   deck's. The StrongARM's gates stayed on clkc.

   The runs are ngspice on the ``signoff sim`` decks of ``offset`` at tt,
   with signoff's start-up file, the extracted integ1 with the phi1 load
   on OTA1's outputs (before the resize of note 2.8, LVS matching) and the other
   cells as schematics. Both decks ran on one copy of that build, three
   runs at a time, a present and a proposed run of each sample started
   side by side, on a machine shared with other work. CPU is user and
   system time of ngspice from ``/usr/bin/time``.

   .. list-table::
      :header-rows: 1

      * - Sample
        - Unchopped, present (mV)
        - Unchopped, adder (mV)
        - Residual, present (uV)
        - Residual, adder (uV)
        - CPU, present (s)
        - CPU, adder (s)
      * - 1
        - -0.586327
        - -0.586326
        - 24.684
        - 24.687
        - 163.7
        - 153.6
      * - 2
        - 0.061373
        - 0.061908
        - -83.805
        - -83.403
        - 190.2
        - 160.4
      * - 3
        - -0.605646
        - -0.605825
        - -49.236
        - -48.764
        - 189.7
        - 176.8
      * - 4
        - 1.531740
        - 1.530330
        - 18.185
        - 18.111
        - 169.6
        - 162.5
      * - 5
        - 0.610227
        - 0.609972
        - -31.860
        - -31.729
        - 213.4
        - 188.7
      * - 6
        - -1.690040
        - -1.690100
        - 37.038
        - 36.782
        - 195.8
        - 182.9
      * - 7
        - 0.615923
        - 0.615862
        - 29.840
        - 30.713
        - 213.3
        - 198.2
      * - 8
        - 0.746632
        - 0.746710
        - 71.433
        - 71.467
        - 196.1
        - 202.6
      * - 9
        - -0.332461
        - -0.332530
        - -6.592
        - -6.657
        - 185.9
        - 192.8
      * - 10
        - -0.165405
        - -0.165531
        - -19.597
        - -19.276
        - 188.6
        - 179.0
      * - 11
        - 1.262890
        - 1.262690
        - 82.633
        - 82.207
        - 185.3
        - 174.0
      * - 12
        - 0.786776
        - 0.786946
        - -43.518
        - -43.350
        - 179.2
        - 168.2
      * - 13
        - 0.101458
        - 0.101338
        - -27.070
        - -27.178
        - 206.2
        - 176.9
      * - 14
        - 2.489990
        - 2.489990
        - 39.184
        - 39.008
        - 189.1
        - 188.4

   Over samples 1 to 14 the residual differs by 0.34 uV rms and at most
   0.87 uV, and the unchopped offset by 0.42 uV rms and at most 1.41 uV,
   against the 3 uV rms of note 4.10. The 14 samples took 2505 s against
   2666 s, 6.0% less, about 11.5 s a sample or 6 CPU-minutes over the 30
   samples. The pairs scatter by 5.6% (samples 8 and 9 ran slower with the
   adder), so the cut is known to about 1.5%. The solver's own
   counts on sample 1 agree with a small cut: 23527 accepted and 8070
   rejected time points and 140017 iterations, against 23604, 8124 and
   140750, with 138.5 s of device evaluation against 140.9 s. The 34
   transistors left out are few beside clkgen, which holds 294 of the
   deck's 523 and switches stage by stage at each phase edge, so the
   comparator was never the deck's main cost. The cut alone does not bring
   CI within its 200 CPU-minutes, and the copied adder would not follow a
   change of comp's own, so the deck keeps comp whole.

   A copy that also left out OTA2 and C4 (C3 and its switches kept, C3's
   top plates at VCMI in both phases, v2 held at VCMO, ib2 loaded by a
   diode) read the residual of samples 1 and 2 at 25.101 and -84.362 uV,
   within 0.6 uV, but the unchopped offset at -0.571684 and 0.053741 mV,
   14.6 and 7.6 uV off. Sample 1 took 140.5 s against 164 to 173 s for the
   present deck in runs of the same hour, with 115.7 s of device
   evaluation against 140.9 s and nearly the same time points (23539
   accepted against 23604). The unchopped offset moves because VCMI and
   VCMO are still settling in the unchopped window, and OTA2 loads them
   there through C3, its CMFB and the adder's v2 inputs. Which of these
   carries the change was not separated. In the present deck VCMI reads
   0.863 V at the end of phi1 in cycle 13 and 0.968 V in cycle 21, and it
   settles at 0.991 V from about cycle 45. Without OTA2 it read 41 mV
   higher in cycle 13 and 15 mV higher in cycle 21. That copy was dropped
   after two samples.

   For the same reason a deck with fewer cycles before the unchopped window
   or with VCMI and VCMO started settled would move the unchopped offset,
   so neither was run. Two solver changes were tried on sample 1 and
   dropped. itl4 raised from 10 to 40 left every count unchanged, so no
   time point reaches the iteration limit and the rejected points are
   rejected by the truncation test. chgtol 1e-12 up to the start of cycle 11
   and the default after, switched by stop and resume in the control block, failed
   to converge at the stop and left no usable record.

5 Transition gain step
======================

5.1 Level-dependent charge at the chopper transition (attempt 1, analysis)
   Read across the flip, the schematic's delta is -4.69e-3 at tt
   (``transition`` at tt, schematic), nine times the design target of
   5e-4 and about half of the specification's 0.01. It is not a
   capacitance across C2. At +0.3 V the p-side charge on C2 grows by
   5.2 fC at the flip while the n side keeps its own, and at -0.3 V the
   sides swap. The recorded waveforms show why. cha drives the input and
   the output chopper alike, so both break together. The output switches
   (18/0.15 and 36/0.35 um lvt) dump channel charge that depends on the
   output level, v1 floats in the dead time and is kicked by about 0.1 V,
   and C2 carries the kick to the summing nodes while the input switches
   are still closing off. The input gates (about 0.3 pF each) are left
   holding sump and sumn at voltages that differ by about 20 mV in
   proportion to v1, and after the flip each gate joins the other summing
   node, so a charge in proportion to v1 crosses between the halves. The
   fix is a chopper driver that opens the input chopper before the output
   chopper's kick reaches the summing nodes and closes it after the output
   has settled, which needs separate input and output chopper phases from
   clkgen. It is not built yet, and integ1's own delta row is listed as
   unmet.

5.2 Input chopper opened around the output flip (attempt 2)
   clkgen now drives the input chopper (chia, chiab, chib, chibb) and the
   output chopper (choa, choab, chob, chobb) on lines of their own. A flip
   from straight to crossed opens input side A, then output side A, closes
   output side B and closes input side B last, and the reverse flip mirrors
   it. Each step waits until the gates of the step before have passed the
   logic threshold, so the order holds at every corner without a timed
   delay. The output switches' charge now lands on summing nodes that float
   with C2, and the input gates keep the voltages they had before the flip.
   In a netlist copy of the ``transition`` deck at tt (schematic) the two
   gates held within 1 mV of each other at both output levels, against about
   20 mV before. The figures below are from ``signoff sim`` runs of
   signoff/tupchop.toml with the driver of this attempt, on the schematic.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before
        - Attempt 2
      * - delta, ``transition`` at tt
        - -5.25e-3
        - -2.57e-4
      * - delta, ``transition`` at ss
        - not run
        - 2.38e-4
      * - delta, ``transition`` at ff
        - -7.98e-3
        - -6.70e-5
      * - chop_margin, ``clkgen`` at tt
        - 5.07 ns
        - 4.15 ns
      * - chop_margin, ``clkgen`` at ss
        - 3.78 ns
        - 2.50 ns
      * - chop_margin, ``clkgen`` at ff
        - not run
        - 4.79 ns

   The margin falls because a flip takes four steps in place of two. The
   ``clkgen`` deck now loads each line with the gate charge of OTA1's
   switches over the 1.8 V swing, read from ota1's schematic alone at tt (13,
   34, 32 and 61 fF for the input nmos, input pmos, output nmos and output
   pmos lines), plus about 50 fF of wire. Its earlier 150 fF per line held the
   combined lines, which carried 45 and 95 fF of gate charge. The extracted
   integ1 read -2.04e-3 at tt (``transition`` in signoff/integ1.toml,
   extracted), which section 5.3 explains.

5.3 Input links beside the output links (attempt 3, layout)
   In the extracted integ1 the met4 link of gp ran next to that of op in the
   left band, and gn next to on in the right band, giving 4.64 fF from gp to
   op against 0.19 fF from gp to on (and the mirror on the n side). A
   capacitance from a gate to an output node moves with the gate at each
   flip. It holds a charge set by the output's old level, and that charge
   joins the other summing node, so an imbalance between op and on steps
   the gain like the imbalance between sump and sumn of the layout rules.
   The old driver's larger step hid it. Each band now has a grounded link
   between the output link and the gate link, which leaves 0.18 fF from gp
   to op and 0.18 fF from gp to on. DRC, LVS and extraction stay clean, and
   the cell grows from 54237 to 54518 um2. The request gates of the driver
   are now drive 2 (nand3b_2, o21bai_2), which brings chop_margin at ss to
   2.78 ns (``clkgen`` at ss, schematic). The table gives the figures with
   both changes, from ``signoff sim`` runs.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - delta, ``transition`` in signoff/tupchop.toml, schematic
        - -1.99e-4
        - 3.10e-4
        - -4.83e-5
      * - delta, ``transition`` in signoff/integ1.toml, extracted
        - 1.19e-4
        - 5.32e-4
        - 1.28e-4
      * - chop_margin, ``clkgen``
        - 4.33 ns
        - 2.78 ns
        - 4.95 ns

   The extracted integ1 now meets the design target at tt and ff and misses
   it at ss by 3.2e-5. Its layout still adds about 2e-4 to 3e-4 to the
   schematic's figure at every corner, so a further coupling of about 0.5 fF
   between a chopped and an unchopped net is left to find in the extracted
   netlist. The planted layout fault (crossed_overlap) moves the extracted
   figure at tt to 6.23e-4 (``transition`` at tt in signoff/integ1.toml,
   extracted), so it fails row delta_tt, which it could not do while the row
   missed.

5.4 Nfet-heavy switches drawn (attempt 4, layout)
   With the sizes of section 4.8 the phi2 top-plate nfets have three
   fingers, and the script sends the inner stripes of a multi-finger device
   up to channel 4, which holds no topp track. At L 0.15 the kit's generator
   also gives a multi-finger device alternate top and bottom gate contacts,
   and only the top ones reach the gate pin. Every three-finger nfet of row
   3 (phi2 top-plate switches and input chopper) is therefore drawn as
   three single fingers of 8/0.15 um, as the output chopper already was.
   Both stripes of a single finger go down to channel 3, where each of their
   nets has a track, so the channel plan is unchanged.

   The input-chopper pfets are now single 2/0.35 um fingers in the middle of
   row 3. With their summing-node stripes outermost, each gate link faced
   the summing node of the other chopper state, and the coupling from gp
   and gn to sump and sumn differed by 0.52 fF between the two states
   (extracted), against 0.06 fF before the resize. The pfets now keep their
   gp and gn stripes outermost, which leaves 0.12 fF. DRC, LVS and
   extraction stay clean, and the cell grows from 54518 to 56493 um2. The
   table gives delta from ``transition`` runs with the new sizes.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
      * - delta, schematic integ1
        - 2.43e-4
        - not run
      * - delta, extracted, summing-node stripes outermost
        - 2.25e-4
        - 5.87e-5
      * - delta, extracted, gate stripes outermost
        - 2.25e-4
        - 5.97e-5

   The schematic row comes from a copy of signoff/integ1.toml with the
   layout taken away, and the extracted rows from signoff/integ1.toml. The
   rise at tt from 1.19e-4 (section 5.3) comes from the new sizes and not
   from the layout, which now moves delta by less than 2e-5 at tt. The
   pfet orientation did not move delta measurably at either corner. The
   faults check's clean run read 2.50e-4 at ff (extracted), and the planted
   layout fault (crossed_overlap) moves the figure at tt to 7.21e-4, so it
   still fails row delta_tt.

5.5 phi1 load drawn, and the layout fault resized
   The phi1 load of note 2.7 is drawn in row 5 beside the CMFB: the two
   switch pairs, then one 1 pF MIM unit per side outermost, with the
   switched plates (clp, cln) on tracks of their own in channel 5 between
   vss shields. DRC, LVS and extraction are clean and the cell grows from
   56493 to 73558 um2. delta at tt reads 1.71e-4 on the extracted integ1
   (``transition`` at tt in signoff/integ1.toml, ``signoff sim``).

   The planted overlap of about 2 fF from op to sump moved delta at tt by
   about 5e-4, so it failed delta_tt only while delta sat above zero. On a
   patched copy with the new load the extracted coupling from op to sump
   reads 3.91 fF with the strap's overlap widened to 2.8 um, and delta at
   tt 1.091e-3, a step of 9.2e-4 (2.4e-4 per fF, below the 2.8e-4 of note
   3.10), which would not fail the row from a baseline near -5e-4. The
   strap is now 3.5 um by 16 um under the sump plate (5.97 fF extracted),
   and delta at tt reads 1.585e-3, a step of 1.41e-3, which fails the row
   from any baseline within the design target. DRC and LVS of the patched
   copy are clean (``signoff run signoff/integ1.toml --only drc,lvs`` and
   ``transition`` at tt on that copy).

6 Loop scaling
==============

6.1 v2 beyond the OTA range at +0.7 FS
   With b1 = b2 = 1/2 and adder weights 1 : 4 : 4, the sign-off run read
   v2 at 0.470 V per side at tt in fast mode against the 0.40 V that
   OTA2's folded cascode holds at 1.7 V (``modulator`` at tt, speed=1,
   schematic). The peak falls in the +0.7 FS window at cycle 120. It is a
   property of the loop, not of OTA2. At a DC input near +0.7 FS a
   second-order loop settles into one of several limit cycles, and which
   one it takes depends on small gain and leakage errors. In the loop
   equations with 1% gain spread and 0.1% leakage, v2 passed 0.40 V per side
   in about one run in six and reached 0.61 V, while v1 stayed near its
   0.36 V. The fix halves v2 alone: b2 = C3/C4 = 1/4 (C3 becomes one
   0.25 pF unit and C4 four) and the adder weight of v2 doubles to 8 (each
   v2 unit of the comparator's adder gets MF = 2). The product of b2 and the
   weight is unchanged, so NTF = (1 - z^-1)^2 and the loop equations give
   the same bitstream bit for bit. The same run then read v2 at 0.196 V and
   v1 at 0.358 V per side, with a density error of 0.096 % FS and 176
   chopper transitions (``modulator`` at tt, speed=1, schematic). C3's
   kT/C noise doubles in power, but it enters after integrator 1 and is
   shaped by the loop, so it adds nothing measurable in band.
   ``tests/test_loop_equations.py`` holds both scalings at the deck's
   inputs.

6.2 v1 peak across trajectories
   v1's peak depends on which limit cycle the loop settles into, as v2's
   did. Over the nine settings of note 3.17 at tt in fast mode it ranged
   from 0.346 to 0.392 V per side, and with chgtol 1e-13 it read 0.425 V at
   ff, where the sign-off deck reads 0.380 V (``modulator`` decks at ff,
   speed=1, extracted integ1). Both runs are valid trajectories of one
   circuit, so the row v1_swing is met by the one that the sign-off deck
   follows, and not with margin over the spread. Halving v1 as v2 was
   halved would move b1, C1 and the offset and noise budgets of OTA1, and
   has not been tried. The spread is listed in ``signoff/pending``.

7 Model and its benches
=======================

Entries in this section come from ``signoff sim`` runs of the ``model``
and ``modulator`` command benches on the extracted integ1, tt in fast mode
unless named, and from the model (``model/``) run by them.

7.1 OTA range read as a clip
   The model first clipped each integrator at its OTA's output range where
   the incremental gain has fallen by 6 dB (0.740 V differential for OTA1,
   ``model`` bench at tt in the sign-off run, extracted integ1). v1 reaches
   that level at -6 dBFS while OTA1 still has more than 60 dB of gain, so the
   model cut v1 where the circuit does not and read SNDR near 75 dB. The clip
   now sits where the block deck's ramp has lost 40 dB of gain (1.246 V for
   OTA1, 1.264 V for OTA2 at tt, ``model`` bench run, extracted integ1). The
   6 dB range is still printed (ota1_range_v, ota2_range_v), for OTA1's range
   against v1 in the next pass.

7.2 Ramp short of the 40 dB point under the bias fault
   With the planted bias fault (note 7.4) OTA1's gain never fell by 40 dB
   over the block deck's ramp, and the bench stopped with "the ramp never
   reached the end of the output range", so the fault read as an error
   rather than as a failed row. ``meas/blocks.py`` (clip_level) now takes
   the ramp's largest level where the 40 dB point is not reached, which
   only moves the clip outward, where the loop with the fault does not go
   (1.59 V under the fault, ``model`` bench at tt on the patched copy,
   extracted integ1). ``tests/test_blocks.py`` holds both cases and a ramp in
   the falling direction.

7.3 Tracking drive one cycle short
   The open-loop top read its drive file for the default 65536 cycles and
   stopped at "drive.txt: no row for cycle 40 of 65536" in the first
   ``model`` bench run. ``meas/model.py`` (run_track) now sets the cycle
   count from the drive's own length; ``tests/test_model.py`` runs a short
   drive and a drive one row short, which must fail.

7.4 Planted bias fault
   ``tests/faults/bias_quarter.patch`` ties the gate of M10 in the bias
   cell, the six units switched in for fast mode, to vdd, so OTA1's bias
   branch keeps two of its eight units. In the
   ``model`` bench at tt on the patched copy (extracted integ1) it moved
   OTA1's slew rate from 35.6 to 9.1 V/us and its DC gain from 75.2 to
   60.0 dB, the injection per transition from -3.5 to -28.3 uV and the noise
   floor from 12.3 to 20.0 nV/sqrt(Hz). The model's SNDR at the bounds fell
   from 81.65 to 79.11 dB, which fails the own row model_sndr (80 dB). The
   first run of the fault stopped on note 7.2, a re-analysis of its saved
   decks after the fix gave these figures, and the sign-off run's faults check
   repeats it.

7.5 Transistor record one cycle short
   The first ``modulator`` bench run stopped at "449 cycles after en, 450
   needed": the record asked for the start of one cycle after the last
   window, which the deck does not reach. The tracking compares states at
   the end of phi2 and needs no extra cycle (note 7.6), so the record now
   ends with the last window.

7.6 v2 in the tracking rows (attempts 1 to 3)
   The model is driven open-loop by the transistors' bits, input and
   chopper states and loaded with their v1 and v2 at the first cycle of
   each 128-cycle window (``modulator`` bench at tt, speed 1, extracted
   integ1).

   Attempt 1 compared the model's state entering each cycle with v1 and v2
   1 ns before phi1, after the output chopper had moved in the interphase.
   That sample carries the chopper's kick on v1 (up to 15 mV) and read
   11.0 % rms for v1 and 23.4 % for v2.

   Attempt 2 compares with the state 12 ns before phi1, at the end of phi2
   and ahead of the interphase, which is what the model's state holds.
   v1 reads 0.60 % rms and 1.25 % at its largest, within the rows' 3 and
   10 %, and v2 reads 23.4 % rms and 53.1 % at its largest.

   Attempt 3 lowered OTA1's gain in the model to 2500 and 1200, near the
   leakage that a fit of the transistors' per-cycle steps of v1 shows
   (4.7e-4 a cycle against the model's 1e-4). v2 read 23.1 and 22.6 %
   rms: the leakage is not the cause.

   The same fit gives the cause. The transistors' step of v1 scales the
   input and the reference by 0.49972 each, and the model's by 0.49985 and
   0.49986; what remains in the transistors is a per-cycle term of
   -0.16, -0.03 and +0.08 mV at the three inputs. The model's v1 gains
   -0.019 mV a cycle against the transistors' at +0.7 FS, which the
   densities cannot see (2e-5 of full scale, a step of the window is
   4.8e-4), but which the second integrator sums twice in an open loop:
   over 127 cycles it grows to about 2000 times the per-cycle error.
   Scaling the model's input by 1.0001, a diagnosis and not a parameter
   from a block deck, brings v2 to 7.9 % rms. Meeting 3 % would need the
   input and reference paths matched to about 2e-5 in the model, that is
   measured in a block deck to that accuracy. The gain error at ss
   (0.9952, ``modulator`` bench in the sign-off run) is the same kind of
   error, larger, and is separated by runs in OTA1's next pass; track_v2 and
   track_v2_peak stay listed with 23.4 % and 53.1 % until then.

7.7 OTA2's ramp at ss, and tracking at ss
   The first ``modulator`` bench run at ss read OTA2's 6 dB range as
   0.086 V differential. The block deck's second ramp was read from the
   first step cycle on, and at ss OTA2's summing node had not yet settled
   in the step cycles, so the incremental gain of the first points read
   low. ``meas/blocks.py`` now reads OTA2's ramp over the ramp cycles
   alone, as it reads OTA1's; the same saved decks then read 0.297 V for
   the range, 0.627 V for the 40 dB clip and 81.9 dB of gain (re-analysis
   of the ss run's saved decks, extracted integ1).

   At ss the tracking rows miss for v1 too: 43.0 % rms and 77.3 % at its
   largest, and v2 449 % and 838 % (``modulator`` bench at ss, speed 1,
   extracted integ1). A fit of the transistors' per-cycle step of v1 at
   +0.7 FS gives an input gain of 0.489 against the model's 0.4999, with the
   loop's feedback gain at 0.4913 and 1.7 mV left per cycle: this is the gain
   error of finding 31 (the densities' gain of 0.9952 at ss), seen cycle
   by cycle. v2 at ss reaches about 0.29 V differential, at the edge of
   OTA2's 6 dB range there (0.297 V), which is one of the causes the next
   pass separates. The model is not fitted to it; track_v1 and
   track_v1_peak are listed with the ss figures.

8 Gain error at ss
==================

The runs below are named r01 to r22. Except for r04 (the bias cell's
operating point) and r15 (a ``model`` bench at tt on a patched copy) they
are copies of the sign-off run's own decks (``modulator``, ``loop`` and
``supply`` of the clean clone of the model's landing, fast mode), edited as
named and run by ``ngspice -b`` on one thread, and their folders were not
kept. Those decks hold the extracted integ1 (capacitance only) and the
other cells as schematics, so every modulator and loop figure here is from
the extracted integ1. The copies freeze the cells of that run, so the phi1
load of note 2.7 is in none of them before note 8.8. The probe decks stop
after the first window (177 cycles at +0.70 FS, window over cycles 48 to
175) and also save the phases, pins, plates and summing nodes. The full
decks run all 449 cycles. Densities are triangular over 128 cycles, and a
step is 0.048 % FS.

8.1 Charge left on C1 at the end of phi2
   Each cycle at +0.70 FS in which the bit opposes the input moves C1's
   bottom plates by 0.765 V per side (1.53 V differential), and at ss OTA1
   has not finished the transfer when phi2 ends. A probe of the ss deck
   (``r01_ss_probe``) reads the first window at 0.696154, exactly as the
   sign-off run. In the 20 large-step cycles of that window the voltage
   across C1 just before p2 falls is 22.44 mV short of the reference
   (0.014 mV in the other cycles), against -0.05 mV at tt
   (``r02_tt_probe``). The shortfall is lost, because
   the top plate is reset to VCMI in the next phi1. The window's density
   computed from the charges on C1 alone is 0.696200, so this term accounts
   for the whole gain error at +0.70 FS. In one such cycle (cycle 55) v1
   is kicked from -0.26 to -0.96 V differential, ramps at about 16 V/us
   until 90 ns into phi2, and still moves by about 10 mV over the last
   4 ns. 2 ns before p2 falls the summing nodes are 1.9 mV apart and refp
   is 10 mV low. At tt the same ramp runs at about 26 V/us and ends 55 ns
   into phi2.

   The per-cycle step of v1 (end of phi1 to end of phi1) shows the same
   loss as a gain on the large steps alone.

   ==========================  ===========  ===========  ============  ============
   Run                         Step, y=+1   Step, y=-1   b1, input     b1, reference
   ==========================  ===========  ===========  ============  ============
   ``r02_tt_probe``, tt        -134.84 mV   764.23 mV    0.49951       0.49949
   ``r01_ss_probe``, ss        -134.77 mV   753.87 mV    0.49135       0.49369
   ==========================  ===========  ===========  ============  ============

   b1 is read assuming no offset, from the mean step of each bit. The
   small steps (0.27 V differential) match tt to 0.05 %, and the large ones
   are 1.4 % short, which the linear fit reads as an input path 0.5 % weaker
   than the reference path, the gain of 0.9952.

8.2 Phase order at ss
   The clkgen outputs in ``r01_ss_probe`` and ``r02_tt_probe`` keep their
   order and non-overlap (medians over the window).

   ==========================  ========  ========
   Edge                        ss        tt
   ==========================  ========  ========
   p1d fall after p1 fall      1.13 ns   0.88 ns
   clkc rise after p1 fall     0.24 ns   0.23 ns
   p2 rise after p1d fall      9.73 ns   10.18 ns
   p2d rise after p2 rise      0.89 ns   0.62 ns
   p2d fall after p2 fall      1.11 ns   0.85 ns
   p1 rise after p2d fall      9.69 ns   10.18 ns
   ==========================  ========  ========

   The phases are not the cause.

8.3 Pins
   When p1 falls, inp and inn are within 0.1 mV of their sources at ss, and
   C1 holds the input to 0.001 mV (``r01_ss_probe``), so input sampling is
   exact. At the end of phi2 refp is up to 8.1 mV low in the large-step
   cycles, because OTA1's ramp still draws current through the 1 kohm pin.
   With all four pin resistors at 1 mohm (``r03_ss_pins0``) the window reads
   0.699038 and the shortfall falls to 12.52 mV. The pin resistance adds a
   series term to a transfer that OTA1 has not finished. It does not cause
   it, and the specification's 1 kohm stays.

8.4 OTA2's range
   With integ2 alone on a 1.9 V supply (``r07_ss_ota2_1v9``) the window
   reads 0.696429 and the shortfall 22.23 mV, unchanged. v2 reaches 0.260 V
   differential there and 0.265 V in ``r01_ss_probe``, and a fit of v2's
   per-cycle step against v1 gives b2 = 0.2512 at ss and 0.2498 at tt, so
   OTA2 is linear over its swing. v2 does not enter the charge balance of
   C1, and the density from C1's charges alone (note 8.1) leaves nothing
   for it.

8.5 CMFB upset
   Over the large-step cycles at ss the common mode of v1 moves from -120.5
   to +82.8 mV about VCMO and OTA1's CMFB gate from 0.681 to 0.747 V, against
   -81.5 to +87.2 mV at tt (``r01_ss_probe``, ``r02_tt_probe``). It is back
   within 8 mV of VCMO on average (19 mV at worst) when p2 falls, and v2's
   common mode stays within -45 to +33 mV. No run was made with the CMFB
   changed. Its upset lasts as long as the ramp and is part of it, and the
   charge balance of note 8.1 leaves no separate share for it.

8.6 OTA1's slew current at ss
   The bias cell's beta multiplier gives ib1 = 10.17 uA at tt and 6.95 uA
   at ss, -40 C in fast mode (0.683 times, operating point of the bias
   cell alone into a 4/1 nfet diode, ``r04_bias_op``), and OTA1's tail and
   fold currents follow it. The block deck reads OTA1's slew at 35.6 V/us at
   tt and 21.6 V/us at ss, and its time constant at 4.3 and 8.5 ns (sign-off
   run). With the ramp of note 8.1 at ss, about 15 ns of phi2 are left for
   two such time constants. M9 and M10, which mirror ib1, were widened in
   copies of the ss probe.

   ==========================  ==================  =========  ========  =========
   Run                         M9, M10 (pfet L=2)  ib1 at ss  Window    Shortfall
   ==========================  ==================  =========  ========  =========
   ``r01_ss_probe``            8/2, 24/2           6.95 uA    0.696154  22.44 mV
   ``r05_ss_bias10_30``        10/2, 30/2          8.03 uA    0.700000  7.96 mV
   ``r06_ss_bias12_36``        12/2, 36/2          8.96 uA    0.700481  3.46 mV
   ==========================  ==================  =========  ========  =========

   As note 1.3 found for mirror fingers of other widths, the 5 um and
   6 um fingers do not scale with the core's 4 um units. The widths give
   1.16 times ib1 (8.03 against 6.95 uA at ss, 11.83 against 10.17 uA at
   tt) and 1.29 to 1.33 times, not 1.25 and 1.5 times. The fast to slow
   ratio stays 4.00 at ss and 3.99 at tt. At tt the supply deck reads
   265.17 uA with 10/2 and 30/2, against 234.97 uA in the sign-off run
   (``r10_supply_tt_bias10_30``), so the 1.3 times step would take the
   supply near 295 uA against the specification's 300 uA. The bias cell
   now has M9 at 10/2 and M10 at 30/2, and its netlist from xschem matches
   the edited copies device for device.

   The full decks with 10/2 and 30/2 read these densities. The sign-off
   run's figures are given for comparison.

   ==============================  ==========  ==========  ==========  =======
   Run                             +0.70 FS    +0.13 FS    -0.37 FS    Error
   ==============================  ==========  ==========  ==========  =======
   sign-off run, ss                0.696154    0.129808    -0.36875    0.385 %
   ``r12_ss_full_bias``, ss        0.700000    0.129808    -0.369231   0.077 %
   sign-off run, tt                0.700000    0.130288    -0.369712   0.029 %
   ``r13_tt_full_bias``, tt        0.699519    0.130288    -0.370192   0.048 %
   ==============================  ==========  ==========  ==========  =======

   The gain at ss is 0.9993 against 0.9952, and each density at ss is
   within two steps of tt's (+1, -1 and +2 steps). Both runs count 176
   chopper transitions with no error. v1 and v2 peak at 0.355 and 0.165 V
   per side at ss and 0.375 and 0.126 V at tt.

   The extra current costs OTA1 phase margin. In a copy of the sign-off
   run's loop deck at ss (``r09_loop_ss_bias10_30``) OTA1 reads 60.40 deg at
   73.1 MHz in phi1 in fast mode, against 61.84 deg at 64.3 MHz, and 86.5
   deg in phi2. At the ss_rc_low crossing (``r14_loop_ssrclow_base`` and
   ``r14_loop_ssrclow_bias``, the same deck with the kit's low resistor and
   capacitor files) the margin in phi1 falls from 55.96 deg at 100 MHz to
   53.78 deg at 112.6 MHz. That crossing is already listed, and the phi1
   load of note 2.7 must now cover the lower figure.

   The planted bias fault still fails its row. On a copy of the project
   with the new widths and ``tests/faults/bias_quarter.patch`` applied,
   the ``model`` bench at tt (``signoff sim``, run
   ``r15_fault_model_tt``, extracted integ1 as drawn with the phi1 load)
   reads OTA1's slew at 9.62 V/us and model.sndr_db at 79.76 dB against
   the row's 80 dB, where the fault gave 79.11 dB before (note 7.4).

8.7 Summing-node switch of phi2
   6 ns before p2 falls in a large step, the top plate whose bottom plate
   rose (topn for y = -1) sits 27 mV above its summing node, while the
   other side is within 2 mV (cycle 55 of ``r01_ss_probe``). That switch
   conducts mainly through its nfet_01v8_lvt (24/0.15, three fingers),
   1.91 kohm at ss near 0.94 V (note 4.8). During the kick both of its
   terminals sit between 1.2 and 1.47 V, where the nfet is near cut-off and
   the 2/0.35 pfet carries the current.
   Two runs on copies of the extracted integ1 with the bias as signed off
   show the effect. No product file of integ1 was changed.

   =============================  ==============================  ========  =========
   Run                            Change to X49, X58 or X37, X76  Window    Shortfall
   =============================  ==============================  ========  =========
   ``r08_ss_topswitch2``          nfet 24/0.15 to 48/0.15         0.697596  13.94 mV
   ``r11_ss_toppfet4``            pfet 2/0.35 to 8/0.35           0.699519  7.40 mV
   =============================  ==============================  ========  =========

   With the 8/0.35 pfet the full deck at ss (``r16_ss_full_toppfet4``,
   bias as signed off) reads 0.699519, 0.129808 and -0.370192, 0.048 % FS,
   with 176 chopper transitions. Its v1 peaks at 0.404 V per side on that
   trajectory, above the v1_swing row's 0.40 V (note 6.2 gives the spread
   of v1's peak across trajectories).

   In a copy of the loop deck at ss with the 8/0.35 pfet and the bias as
   signed off (``r20_loop_ss_toppfet4``) OTA1 reads 62.17 deg in phi1 and
   98.3 deg in phi2. The pfet cuts the shortfall as much as the 1.16 times
   bias with no supply current, but it adds the pfet's injection spread
   that note 4.8 removed, and the offset samples were not rerun with it.
   It is a change to integ1's schematic and layout and was not made.

8.8 With the phi1 load drawn
   The same decks were run with integ1 replaced by its present extraction,
   which holds the phi1 load of note 2.7 before the output-range resize of
   note 2.8 (the other cells as in note 8.6).

   ===================================  ==========  ==========  ==========  =======
   Run                                  +0.70 FS    +0.13 FS    -0.37 FS    Error
   ===================================  ==========  ==========  ==========  =======
   ``r19_ss_full_integ1now``, ss        0.695673    0.129327    -0.36875    0.433 %
   ``r17_ss_full_bias_integ1now``, ss   0.699038    0.129327    -0.369231   0.096 %
   ``r18_tt_full_bias_integ1now``, tt   0.699519    0.130288    -0.369712   0.048 %
   ===================================  ==========  ==========  ==========  =======

   The first row has the bias as signed off and the other two have M9 at
   10/2 and M10 at 30/2. The phi1 load alone leaves the gain error in
   place (gain 0.9948). With the new widths each density at ss is within
   two steps of tt's (-1, -2 and +1 steps), both runs count 176 chopper
   transitions with no error, and v1 and v2 peak at 0.364 and 0.127 V per
   side at ss and 0.335 and 0.163 V at tt. The loop deck with this integ1
   and the new widths reads OTA1 at 76.45 deg in phi1 and 87.7 deg in phi2
   at ss (``r21_loop_ss_bias_integ1now``), and 72.28 deg in phi1 and
   74.1 deg in phi2 at the ss_rc_low crossing
   (``r22_loop_ssrclow_bias_integ1now``).

8.9 Model
   The model takes OTA1's slew from the block deck, 21.6 V/us at ss, while
   the modulator's large steps ramp at about 16 V/us, so the model settles
   where the transistors do not. Why the block deck reads the faster slew
   was not run, and the block deck was not changed.

9 SNDR on the circuit's own steps
=================================

The runs below are named s01 to s08. s01 (the first form of
``bench/tone.sp``, 265 cycles with the modulator deck's settings) and s03
(the deck as committed) are ``signoff sim`` runs of the tone deck as a deck
bench of a scratch copy of signoff/tupchop.toml. s02, s04 and s05 are
``ngspice -b`` runs of copies of their folders (one thread each), edited as
named. s06 to s08 are ``signoff sim`` runs of the ``modulator`` and
``offset`` benches of signoff/tupchop.toml. None of the folders was kept. Every run holds integ1 extracted (capacitance only)
and the other cells as schematics. Steps are fitted by ``meas/steps.py``
over the cycles from 40 on, and SNDR comes from the model with the fitted
terms and the block decks' parameters of the same corner, as the
``modulator`` bench computes it (row sndr_steps).

9.1 The model's SNDR against the transistors' steps
   The sndr row read 81.07 dB at ss in the sign-off run, from the model with
   the block decks' parameters. The block deck moves C1's bottom plates in
   the gap before phi2 with ideal sources, so it sees neither the kick of
   the DAC's own edges nor a chopper transition after a large transfer, and
   the model settled OTA1's largest steps where the transistors do not (note
   8.9). The ``modulator`` bench now also runs the whole modulator over half
   a period of a 16 kHz tone at -6 dBFS in fast mode, so that x - y sweeps
   +/-1.35 V, fits every cycle's step of v1 and runs the model with the
   fit. With the integ1 of the sign-off run (``s06_mod_ss``, ``modulator``
   at ss) the fit leaves 0.059 mV rms of each step, the step falls
   2.11 mV short of b1 (x - y) at abs(x - y) = 1.35 V against 0.24 mV at
   0.45 V, and at each transition v1 steps by 6.0e-4 of b1 y. The model
   with these terms reads 74.21 dB at the bounds and 74.61 dB at the
   corner's own parameters, against 81.07 and 83.37 dB without them.

9.2 Reading v1 in the record
   The first fits left 0.69, 0.39 and 0.82 mV rms of each step at tt, ss
   and ff (``s01``, 265 cycles). The residuals of neighbouring cycles
   correlated at -0.51, the mark of a reading error. v1 was read 1 ns
   before phi1 falls, and the record is linearised on a 2 ns grid, so the
   point after the read could already hold the latch's kick of up to
   0.7 mV at the fall. v1 and x are now read 4 ns before the fall, and a
   slope term takes up the instant at which C1 really samples x. The same
   records then leave 0.044, 0.091 and 0.056 mV rms, and the fitted terms no
   longer move with the instant at which x is read.

9.3 Solver settings of the tone deck
   Over 110 cycles at tt the fitted step on b1 (x - y) at a transition read
   -4.95e-4 with the modulator deck's settings, -4.28e-4 without bypass,
   -4.90e-4 with xtrtol 1 and -4.13e-4 with reltol 1e-4, no bypass, xtrtol 1
   and a 0.6 ns largest step (``s02``, 5.7, 7.3, 11.2 and 30.0 minutes of
   run time, five runs side by side). The tone deck runs without bypass,
   within 4 % of the finest run at 1.27 times the run time of the
   modulator deck's settings.

9.4 Step at chopper transitions (attempt 1, layout)
   At every corner v1 stepped at a transition by 1.5 to 6.3e-4 of b1 y, the
   last reference (``s03``, the deck as committed, integ1 of the sign-off
   run). Runs of 60 cycles at tt with a DC input of 0.42 V (``s04``) read
   the step of v1 from the end of phi2 to the end of the next phi1 after a
   transfer with y = +0.9 V and y = -0.9 V, less the same step without a
   transition.

   =============================================  ===========  ===========
   Run                                            y = +0.9 V   y = -0.9 V
   =============================================  ===========  ===========
   as drawn                                       +0.197 mV    -0.269 mV
   10 fF from each gate to the other fold node    +0.187 mV    -0.246 mV
   reference pins at 1 mohm                       +0.108 mV    -0.162 mV
   ideal phi2 top-plate switches in parallel      +0.200 mV    -0.278 mV
   1 pF from each bottom plate of C1 to vss       +0.046 mV    -0.114 mV
   topp-sump and topn-sumn couplings removed      +0.023 mV    -0.107 mV
   =============================================  ===========  ===========

   The recorded nodes give the cause. When p2d falls after phi2, the DAC's
   transmission gates put their channel charge on C1's bottom plates,
   which float together with the top plates, and the plates jump by about
   0.13 V per side, of opposite sign on the two sides and set by the bit
   (nfet charge at refn, pfet charge at refp). The phi2 top-plate switch's
   own source and drain stripes couple each top plate to its own summing
   node by 13.7 fF, against 0.5 fF to the other (extracted), so the
   summing nodes are upset by about 3 mV when the input chopper opens
   about 2 ns later, and the gates carry that charge across. The part left
   in the last two rows is the gain step on v1, which grows with v1.

   Off switches from each summing node to the other side's top plate,
   drawn beside the phi2 switches, now make the coupling common-mode: a
   five-finger 40/0.15 um nfet against the switch's three fingers and a
   pfet of the switch's own size, so that they also balance the buses. The
   extraction reads 13.97 and 12.84 fF from sump to topp and topn, and 13.48
   and 13.46 fF from sumn to topn and topp. DRC, LVS and extraction are
   clean. In tone runs with the dummies (``s05``) the step on b1 y reads
   0.76e-4 at tt and 1.0e-5 at ss, against 4.23e-4 and 5.97e-4 (``s03``).
   The sign-off run reads it at 7.6e-5, 9.5e-6 and -2.5e-5 at tt, ss and ff,
   and the gain step of v1 at a transition at -1.8e-4, -3.1e-4 and -4.6e-4
   (``modulator``, fast mode). With these terms sndr_steps reads 80.52 dB
   at tt and 80.57 dB at ff, pooled over four seeds at the bounds.

9.5 Large steps at ss (attempts 2 and 3)
   At ss the shortfall of the step grows faster than the step, so it is
   third-order distortion at -6 dBFS. The large steps kick v1 by about
   0.95 V the wrong way at the start of phi2, and OTA1 slews back at about
   17 V/us until 80 ns into phi2. Whatever the kick, OTA1 must deliver
   (C2 + its load) b1 (x - y) per side, and its output current is held to
   the cascode branches' current, about 21 uA per side at ss against 27 uA
   at tt. The phi2 top-plate switch's nfet is also near cut-off while its
   terminals sit above 1.2 V in the kick (note 8.7). With the crossed
   dummies in place, the table gives tone runs at ss with the switch's pfet
   widened (``s05``) and the model's SNDR with their fits and the block
   decks' parameters of ``s06_mod_ss``.

   ===============  ==============  ================  ============  ===========
   phi2 pfet        Shortfall at    Step on b1 y at   sndr_steps,   sndr_steps,
                    1.35 V          a transition      own           bounds
   ===============  ==============  ================  ============  ===========
   2/0.35 um        2.22 mV         1.0e-5            75.68 dB      74.76 dB
   4/0.35 um        1.48 mV         6.3e-5            78.87 dB      77.45 dB
   8/0.35 um        1.10 mV         1.19e-4           81.59 dB      79.18 dB
   ===============  ==============  ================  ============  ===========

   With the 8/0.35 um pfet drawn and its dummies alike, the ``modulator``
   bench read sndr_steps at 80.31, 79.99 and 80.40 dB at tt, ss and ff
   (``s07_mod``, bounds), track_v1 at ss 2.25 % and its peak 4.20 %, and
   v1_swing 0.398 V at tt and 0.479 V at ff. The phi2 switches' injection
   is never chopped, and with the wider pfet the ``offset`` bench read the
   residual at a sigma of 83.1 uV over the 20 of its 30 samples that had
   finished when it was stopped, 3 sigma -254.0 to 244.6 uV against the
   specification's 200 uV (``s08_offset_tt``). The pfet is back at 2/0.35 um.

   A resistor of 2 or 4 kohm in series with each of C1's bottom plates, to
   spread the kick over the phase, took the shortfall at ss to 5.37 and
   10.72 mV, because the plates then settle more slowly (tone runs at ss
   with the 2/0.35 um pfet). It was not kept.

   The cure is more output current in OTA1 at ss without more at tt: a bias
   whose current holds over the MOS corner and temperature, which has not
   been tried. sndr_steps stays listed at ss.

9.6 One record's SNDR, and the planted bias fault
   With the crossed dummies drawn, the first clean-clone run of this landing
   read the model's SNDR at tt at 79.81 dB at the bounds (noise seed 1),
   against 81.36 dB before, while OTA1's block parameters moved by little
   (slew 37.5 against 38.3 V/us, time constant 3.97 against 3.88 ns, delta
   1.86e-4 against 2.07e-4). Seeds 1 to 8 with the same parameters read
   79.81 to 82.29 dB, 81.06 dB pooled (model, block decks of that run), so
   seed 1 was the lowest of eight. One record is about 1 dB wide, as much as
   the row's margin, so the modulator and model benches now pool the signal
   and noise powers of noise seeds 1 to 4, as the records do, and print seed
   1's figure beside the pooled one. With the same block decks the pooled
   figures at the bounds are 80.82, 81.62 and 81.16 dB at tt, ss and ff.

   The planted bias fault read 80.59 dB at seed 1 and 80.21 dB pooled over
   the four seeds (``model`` bench at tt on a patched copy, ``signoff sim``).
   The model takes a quarter of the slew current (9.4 V/us) and still
   settles, because it carries no kick at the start of phi2, so the fault no
   longer fails model_sndr. It stays planted and is listed in
   ``signoff/pending``. With the step terms taken from a block deck the
   model would see the fault's steps.

10 Bias current at ss, and the model's steps from a block deck
==============================================================

The runs below are named u01 to u09. u01 are ``ngspice -b`` runs of the
``startup`` bench's deck (with the benches' ``.spiceinit``) on copies of the
bias cell alone, edited as named. u02 and u03 are ``ngspice -b`` runs of the
tone deck in copies of the folders of the sign-off run of the landing before (integ1 extracted,
capacitance only) with the bias subcircuit replaced; their model figures use
that run's block decks, so they read the step terms alone. u04, u05 and u08
are ``signoff sim`` runs of signoff/tupchop.toml (u04 also of
signoff/crossing.toml), u06 are ``ngspice -b`` runs of ``bench/steps.sp`` as
``meas/modulator_bench.py`` writes it, on the cells of u05, and u07 is a
``signoff sim`` run of the ``model`` bench at tt on a copy with
``tests/faults/bias_quarter.patch`` applied. u09 is ``make -j8 crossings``
on the committed design. None of the folders was kept.
ib1 is read into the ``startup`` deck's 2/1 um diode at the corner's supply.

10.1 Current of the beta multiplier over the corners (attempt 4)
   With R1 on res_high_po, ib1 read 11.81, 8.02 and 17.42 uA at tt, ss and
   ff (u01): the beta multiplier's current goes as 1/(mu R1^2), R1 is 10 %
   higher at ss and -40 C (+14 % process, -3.4 % from its +0.5e-3/K) and
   the mobility is higher when cold. OTA1's slew current follows, which
   leaves the large steps short at ss (note 9.5) and widens the overdrives
   at ff (v1_swing).

   A threshold-referenced core (vgs of a wide nfet across a resistor,
   with an lvt mirror and follower) read 12.29, 11.13 and 13.59 uA (u01),
   and with it the tone deck read sndr_steps at 81.26, 80.61 and 81.06 dB at
   ss, tt and ff (u02). Its loop through M1 and the follower rang as a
   relaxation oscillator (ib1 between 4 and 90 uA at tt) with no
   capacitor on the follower's gate and still at 0.2 pF with the larger
   M1. It was not kept, because the specification names a beta-multiplier
   bias.

   R1 on res_generic_nd keeps the beta multiplier and turns its resistor's
   drift the other way: the n-diffusion resistor spreads +/-10 % by
   process and falls by 10 % at -40 C (+1.42e-3/K), so R1 moves by -1 % at
   ss and +8 % at ff. R1 sits at about 0.1 V, where its junction's voltage
   coefficient is small. u01 and u03 (tone deck at ss):

   ============  ==========================  ==============  ============
   R1 (1 um)     ib1 at tt, ss, ff           Shortfall at    sndr_steps
                                             1.35 V, ss      at ss
   ============  ==========================  ==============  ============
   L = 300 um    11.80, 9.86, 13.76 uA       0.926 mV        80.54 dB
   L = 293 um    12.28, 10.25, 14.33 uA      0.827 mV        81.13 dB
   L = 287 um    12.73, 10.61, 14.86 uA      0.764 mV        81.31 dB
   ============  ==========================  ==============  ============

   R1 is 1/293 um. ib1 holds at 0.83 of tt at ss against 0.68 (u01), and at ff
   falls to 1.17 of tt against 1.47. At tt it is 4 % above the landing
   before, and the supply deck reads 276.3 uA against 266.4 uA (u04).

10.2 The other rows with the new R1
   u04 read the start-up at 0.249, 0.263 and 0.211 us at tt, ss and ff,
   the power-down current at 7.53 nA at ff, OTA1's margin at 76.19 deg at
   ss and 72.16 deg at the ss_rc_low crossing, and no device in a rejected
   bin. The wake-up at ss reads 8.66 us against 7.68 us in the sign-off run
   of the landing before: VCMI and VCMO take 7.68 us against 6.95 us and
   the common modes 8.66 us against 7.68 us. Why they settle later was not
   run. The sign-off run of this landing reads the same figures.

   The planted start-up fault, with M7's gate on vss, still reads 1e3 us at
   every corner (u01).

   The ``modulator`` bench at ss and ff (u05, before the step deck below
   was in it) read sndr_steps at 80.82 and 81.00 dB, track_v1 at 1.35 %
   and 0.67 % and v1_swing at 0.372 and 0.375 V. OTA1's slew in the block
   deck rose to 29.0 V/us at ss, against 22.7 V/us. v1_range moved from
   -11.8 % to -31.8 % at ss, where OTA1's 6 dB range fell to 0.567 V with
   the larger overdrives, and from -41.3 % to -30.4 % at ff. track_v2 read
   30.5 % and 29.2 % at ss and ff, against 257 % and 7.0 %.

10.3 The model's steps from a block deck
   The model's step error and transition terms came only from the tone
   deck, a run of the whole modulator, so the sndr row and the tracking
   rows were judged without them, and the planted bias fault went unseen
   (note 9.6). ``bench/steps.sp`` now drives integ1, the DAC, the bias cell
   and clkgen with the next stage as load, open loop: 40 cycles of no input
   while the common modes settle, then 80 cycles of inputs drawn uniformly
   within +/-0.45 V, the bits that the datasheet's ideal loop gives for
   them, and chopgen's sequence. ``meas/steps.py`` fits the same terms as
   for the tone deck, and the block runs of fast mode hand them to the
   model. The model's delta row still uses the transition deck's delta.

   ==============================  ========  ========  ========
   u06, step deck                  tt        ss        ff
   ==============================  ========  ========  ========
   Shortfall at 1.35 V             0.600 mV  0.728 mV  0.707 mV
   Step on b1 y at a transition    4.7e-5    7.9e-5    3.9e-5
   Fit left, rms                   0.007 mV  0.029 mV  0.010 mV
   Model SNDR, bounds              81.07 dB  81.06 dB  80.67 dB
   ==============================  ========  ========  ========

   The u06 runs took 10.2 and 11.1 minutes at tt and ff, with a few other
   runs beside them, and 15.6 minutes at ss under a load of about 12 on
   the 8 cores. The model's figures take the other parameters from the block decks of
   the sign-off run of the landing before, as for u02 and u03.
   At ss the tone deck of the same circuit read 0.827 mV and 81.13 dB
   (u03). With the planted bias fault the step deck reads a shortfall of
   186 mV at 1.35 V and the model 38.59 dB at tt (u07), so the fault fails
   model_sndr again.

10.4 Wake-up at two crossings
   ``make -j8 crossings`` on this design (u09, logs in
   ``build/crossings/``, integ1 extracted) met every row that it read, but
   the wake-up deck gave no figure at two crossings. At ff_cold_high
   ngspice stopped 1 ns into the run with a time step too small at the bias
   cell's node speedb; an ``ngspice -b`` copy of that run folder with the
   bias subcircuit of the landing before ran past that point. At ss_rc_low
   the reading failed its check "still moving in the final cycles": v1's
   common mode, read at the end of each phi1, moves by about 6 mV from cycle
   to cycle over the last 20 cycles and by 10 mV in the last. Neither cause
   was run; both are listed as wakeup_crossings.
