.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and their coverage
.. ---------------------------------------------------------------------------

=============================
tupchop design review results
=============================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it, and
again later against the specification. Each finding below was shown with a
failing case. The table gives the case, its severity, the fix, and the test or
run that covers it. A run listed in ``signoff/pending`` is not built yet.
The figures in the failing cases are the reviewers' hand calculations on the
plan, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Feedback-only loop: v1 carries the signal and reaches 1.23 V
       differential at -6 dBFS, twice what a folded cascode holds. Clipping
       gives 41 dB.
     - serious
     - Input fed forward to the quantizer, q = x + 4 v1 + 4 v2.
     - ``modulator`` prints v1 and v2 peaks per side (rows v1_swing,
       v2_swing). The model clips each integrator at its OTA's output
       level where the gain has fallen by 40 dB, from the block deck at
       the same corner (``tests/test_model.py``, range case).
   * - 2
     - Random chopping spreads OTA1's raw offset into the band. A 3-sigma
       offset of 12 mV passes every row at a corner without mismatch.
     - serious
     - OTA1 uses an NMOS input pair sized for 5 mV at 3 sigma.
     - ``offset`` prints the unchopped offset over 30 samples (row
       offset_raw). Row sndr takes the lower of the model's SNDR at the
       corner's own offset and at the 5 mV bound (``modulator``).
   * - 3
     - Slewing left out of phi2 settling. At 25 uA per side the slew takes
       55 ns of the 112 ns phase.
     - serious
     - OTA1 tail at least 70 uA at ss.
     - OTA1 sizing runs at ss. The model settles each phi2 step with
       OTA1's slew rate and time constant from the block deck's step of
       the size that phi2 brings (35.6 V/us and 4.35 ns, ``model`` bench
       at tt in the sign-off run, extracted integ1).
   * - 4
     - SNDR budget low by about 2 dB (var(v1), tone dependence, offset
       spread missing).
     - serious
     - Budget rebuilt on the feed-forward loop, 82 dB computed with the
       offset at its bound and abs(delta) at 3e-4.
     - Row sndr (model SNDR at -6 dBFS at each corner, own parameters and
       bounds). SNDR against delta and against OTA1's offset are longer
       records outside CI and have not been run.
   * - 5
     - A layout slip cannot move the delta row: 0.01 needs 20 fF, a wire
       crossing gives 0.01 to 0.13 fF. The transition bench must resolve
       0.3 mV.
     - serious
     - integ1's own configuration holds delta to 5e-4 (finding 24), the
       layout fault is an unshielded overlap of about 6 fF from op to sump
       (a step of 1.41e-3 at tt, ``transition`` on the patched copy, extracted,
       failure note 5.5), so it fails delta_tt from any
       baseline within the target, and the transition bench reads v1 across the flip and resolves 1e-6
       (reltol 1e-4 against 1e-6, ``transition`` at tt on the schematic,
       failure note 3.11).
     - ``transition`` on the extracted integ1 in integ1's own configuration
       (rows delta and delta_tt), and the planted layout fault
       ``crossed_overlap`` on delta_tt. A mirrored 1 fF pair from op to sump
       and on to sumn reads 5.6e-4 on the schematic (``transition`` at tt
       with the pair added, failure note 3.10).
   * - 6
     - The modulator deck measured during start-up and read 2 to 6.5% FS off.
     - serious
     - Every deck starts with en low for one cycle, and the modulator deck
       measures after 48 settling cycles.
     - ``modulator`` prints density_error_from0_pct beside the row's figure.
   * - 7
     - In power-down the SR latch sits at its metastable point and draws 20
       to 40 uA.
     - serious
     - en enters one NAND of the latch and forces its state.
     - ``powerdown`` prints latch_midrail (row latch_levels).
   * - 8
     - chopgen is never reset, and a stuck chopper passes every row.
     - moderate
     - chrst_n held low for two chclk cycles after en rises, every deck
       starts with en low, and the modulator deck counts transitions.
     - ``modulator`` row chop_count; the swapped d_cosim fault stops the
       chopper in the ``clkgen`` deck, which then prints no margin (row
       chop_margin).
   * - 9
     - Interphase timing checked with no logic delay.
     - moderate
     - The clock bridge into chopgen carries the slow corner's clock-to-output
       delay at every corner (0.91 ns, the library's figure for dfrtp_1 at
       ss_n40C_1v60).
     - ``clkgen`` prints the chopper settling margin before phi1 (row
       chop_margin); ``chopflow`` holds ch to 3 ns after chclk at the slow
       and fast corners with a 5% derate.
   * - 10
     - CI time left out the fault reruns.
     - moderate
     - Faults aim at short benches, and the model and agreement are command
       benches of their own.
     - Bench minutes recorded in the datasheet from the sign-off run.
   * - 11
     - Wake-up allotments summed to the limit.
     - moderate
     - 2 + 3 + 3 us.
     - ``wakeup`` prints bias_us, vcm_us and cmfb_us beside wake_us.

2 Second review
===============

A second reading of the plan and the specification gave four cases. They are
entered here as they stood against the plan. The figures in the failing
cases were computed on the plan, those of finding 12 in the loop equations,
and none comes from a circuit run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Adder weights 1 : 4 : 8 put the NTF poles on the unit circle. From
       v1 = 0.675 V and v2 = 0.045 V the loop orbits for ever with v1 at
       1.125 V. A -6 dBFS sine diverges in the loop equations.
     - serious
     - Adder weights 1 : 4 : 4, which give NTF = (1 - z^-1)^2. In
       ``tests/test_loop_equations.py`` the loop equations fall to idle from
       the same start, and a half-scale sine keeps v1 under 0.80 V and v2
       under 0.75 V differential with SNDR above 80 dB.
     - ``tests/test_loop_equations.py``; ``modulator`` swing rows.
   * - 13
     - The sndr row reads a corner without mismatch, so a 12 mV offset passes
       it, and the offset row subtracts the ideal term.
     - serious
     - model.sndr_db is the lower of the two model results, and an own row
       holds the 3-sigma unchopped offset to 5 mV.
     - Row offset_raw, and row sndr, which reads the lower of the two
       model results printed by ``modulator``.
   * - 14
     - Sinc3 decimation by the OSR reads SNDR about 4 dB high.
     - serious
     - Decimate by at most 16 with sinc3, divide out the droop, and sum noise
       to 16 kHz. Test with a tone in second-order-shaped noise.
     - ``tests/test_sndr.py``: a tone in second-order-shaped noise of
       known in-band power, the same tone off-bin and with 200 uV of DC,
       and short, missing and garbled records.
   * - 15
     - With C3's bottom plates shorted in phi2, OTA2's summing nodes have no
       common-mode path and drift after power-down.
     - serious
     - C3's bottom plates go to VCMO in phi2.
     - ``wakeup`` (cmfb_us on v2) and ``modulator`` (v2_swing).

4 Review of the first cut, and of the layout and model plan
===========================================================

The first cut was read as netlists and as waveforms of its sign-off run at
tt, ss and ff, and the plan for drawing integ1 and for the model was read
against the specification. Every cell of the first cut was a schematic, and
the figures in the failing cases below come from that run. The faults found
are below, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - OTA1's unchopped offset is 6.24 mV at 3 sigma. The fold sources and
       CMFB sinks were left out of the pair's sizing.
     - serious
     - Input pair 48/0.6 um, fold sources 110/1.5 um, sinks 22/3 um
       (failure note 4.2).
     - Row offset_raw over 30 samples.
   * - 17
     - The chopped residual offset is 224 uV at 3 sigma and does not follow
       the raw offset, so it is not the ideal chopped term.
     - serious
     - Runs with mismatch confined to one device group put the residual on
       C1's top-plate switches and the input chopper (failure note 4.3).
       Both now conduct mainly through their nfets (failure note 4.8).
     - Row offset over 30 samples on the extracted integ1: -140.0 to
       121.7 uV at 3 sigma (sign-off run, offset, tt).
   * - 18
     - The kit's start-up file skips the model parameter check, and a device
       in an invalid bin ran silently.
     - serious
     - The ``bins`` deck runs the whole modulator with the check on and
       counts the devices it rejects.
     - Row model_bins at tt, ss and ff; ``tests/test_bins_post.py``.
   * - 19
     - offset, transition and loop load v1 with ideal capacitors or
       switches.
     - moderate
     - transition, loop and offset load v1 with integ2 and comp. The
       offset deck runs at xtrtol 5, which reads the residual within
       3.9 uV of reltol 1e-4 runs on seven seeds (``offset`` at tt,
       extracted integ1, failure notes 4.5, 4.9 and 4.10).
     - ``transition``, ``loop`` and ``offset``.
   * - 20
     - C2's bottom plate was on the summing node.
     - moderate
     - The summing nodes are on the top plates of C1 and C2.
     - LVS of the drawn integ1 (``signoff/integ1.toml``).
   * - 21
     - CI takes 45 minutes, and a modulator run costs about 3 s per cycle.
     - moderate
     - xtrtol 7, device bypass and 10 ns steps between edges in the
       modulator deck (failure notes 3.13, 3.14 and 3.17). It costs about
       1.9 s per cycle (``modulator`` at tt, fast mode, extracted integ1,
       failure note 3.17), and no setting tried reaches 1 s with the
       densities held.
       The offset, supply, wake-up, clkgen and transition decks were made
       faster (notes 3.14 and 3.16), and the extracted integ1 has its
       fingers merged (note 3.15). The offset deck went to xtrtol 5 and
       the transition deck to KLU (notes 3.17 and 4.10). The three
       clean-clone runs of those decks stayed within 40 minutes of wall
       time, but their CPU time moved with the machine's speed about the
       200 CPU-minute budget (README, Use), so the budget and the
       modulator's 1 s per cycle are listed.
     - Bench minutes of the whole sign-off run.
   * - 22
     - A half-width input chopper switch cannot move the model's SNDR.
     - serious
     - The model carries inj ct(n), with inj from a chopped drift of
       integ1 at the same corner. The circuit fault became OTA1's bias
       branch with a quarter of its units (finding 37).
     - Planted fault ``bias_quarter`` on row model_sndr (failure note
       7.4).
   * - 23
     - Mirror symmetry balances the wrong pair of capacitances.
     - serious
     - Chopped tracks (op, on, gp, gn) run between vss shields, apart from
       the unchopped pairs.
     - Rows delta and delta_tt of ``signoff/integ1.toml`` and the layout
       fault.
   * - 24
     - The schematic already uses most of the delta target.
     - serious
     - Read across the flip, the schematic's step is not a capacitance
       across C2 but charge that the chopper's common break carries between
       the halves (failure note 5.1). The input and output choppers now
       have separate phases, and the gate links are shielded from the
       output links in the layout (notes 5.2 to 5.4). The extracted integ1
       reads 2.25e-4 at tt, 6.64e-5 at ss and 2.50e-4 at ff (sign-off run,
       transition).
     - Row delta of ``signoff/integ1.toml``, listed only while the cells
       around integ1 have no layout.
   * - 25
     - Faults run last on a share of the cores.
     - moderate
     - The layout fault aims at delta_tt, held at tt alone.
     - Bench minutes of the whole sign-off run.
   * - 26
     - The agreement row cannot see the chopper terms.
     - moderate
     - Own rows on the model's delta and, in place of swings, on the
       model's v1 and v2 driven by the transistors' bits (finding 36).
     - Rows delta_model, track_v1, track_v2, track_v1_peak and
       track_v2_peak.
   * - 27
     - cm_ota1 and cm_ota2 read the 76.35 deg floor of the overshoot
       conversion.
     - moderate
     - The loop bench breaks each CMFB loop at its sink gates and injects
       there (failure note 3.12).
     - Rows cm_ota1 and cm_ota2.

5 Review of the drawn integ1
============================

The drawn integ1 was read in the sign-off runs of its landing: netlists,
waveforms and run times of a clean-clone ``.ci/run`` at tt, ss and ff, and
the loop bench at one crossing of the ranges. The simulated figures in this
section are from the extracted integ1, with the other cells as schematics.
Findings 30 to 32 concern
OTA1 and were taken up in its next pass. A finding still open is listed in
``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The modulator's speed bar asked for densities unchanged within
       0.02 % FS, below one step of the 128-cycle triangular window
       (2/4160 or 0.048 % FS, computed), so any tolerance change failed it.
     - moderate
     - A faster setting is judged against a reference run at xtrtol 1 and
       reltol 1e-4: each density within two steps, the chopper count
       unchanged, v1 and v2 within 10 mV at every sampling instant of the
       first 30 cycles, at tt, ss and ff.
     - The table of settings in failure note 3.18.
   * - 29
     - CI took 227.7 CPU-minutes against 200 before the model was in (the
       clean-clone run of the landing with integ1 drawn, as the tupchop
       design review, section 1, records it), and a separate agreement
       bench would have added three transistor modulator runs.
     - serious
     - The modulator bench runs the model beside the transistors and prints
       the agreement; the transition deck runs once per corner for both
       delta rows (own row delta_target).
     - Each bench's CPU from the sign-off logs and the whole run's user and
       system time (README, Use).
   * - 30
     - At ss, -40 C, 1.7 V with resistors and capacitors low, OTA1's margin
       in phi1 reads 56 degrees at a 100 MHz crossover on the extracted
       integ1 (loop, ``signoff sim`` of build/cross_ss_rc_low.toml).
     - serious
     - A 1 pF MIM unit per side switched onto v1p and v1n in phi1 only,
       which tracks the capacitor corner and needs no clock (failure notes
       2.7 and 5.5).
     - Own configuration signoff/crossing.toml, corner ss, -40 C, 1.7 V
       with resistors and capacitors low, rows pm_ota1, pm_ota2, cm_ota1
       and cm_ota2 at both speeds, run by ``make check``. OTA1 reads
       72.16 deg in fast mode and 75.26 deg in slow mode (``loop`` of that
       configuration in the sign-off run, extracted integ1).
   * - 31
     - The densities at ss read a gain of 0.9952 against 1.000 at tt and
       ff (``modulator`` bench in the sign-off run, computed from the three
       densities), while v1 settles within 0.1 mV over the last 30 ns of
       phi2 at ss (the same run, as the tupchop design review, section 1,
       reads it).
     - moderate
     - The causes were separated by runs (failure notes 8.1 to 8.5): at
       ss OTA1 has not finished the large steps when phi2 ends, because
       ib1 falls to 6.95 uA there. The bias cell's ib1 mirror now uses
       5/2 um units, 1.16 times ib1 (failure note 8.6), and R1 is on
       n-diffusion, which holds ib1 at 0.83 of tt at ss (run u01, failure
       note 10.1).
     - Row function at ss against function_tt: in the sign-off run the
       densities at ss read 0.700962, 0.129808 and -0.369712, within two
       steps of tt's (0.096 % FS against 0.048 % FS). track_v1 at ss reads
       1.77 % (failure note 10.2).
   * - 32
     - v1's peak meets its row on the sign-off trajectory only. It read
       0.380 V at ff in an earlier sign-off run, 0.425 V on another trajectory of
       the same circuit (``modulator`` deck at ff with chgtol 1e-13,
       failure note 6.2) and 0.418 V in the reference run of failure note
       3.18.
     - moderate
     - OTA1's output range at each corner, where its incremental gain has
       fallen by 6 dB, exceeds the largest v1 over the model's long record
       by 10 %.
     - Own row v1_range on the modulator bench at tt, ss and ff. A
       resize of OTA1's fold cascodes and their bias met it at ss and ff
       but brought back the gain error at ss and broke v1_swing there, and
       was taken back (failure note 2.8). Open: ``signoff/pending`` rows
       tupchop:spec:v1_range and v1_swing_spread.
   * - 33
     - integ1's delta rows are judged on a deck whose other cells are
       schematics, so the sign-off command does not count them as
       extracted.
     - note
     - None needed in the circuit; the rows close when those cells are
       drawn.
     - ``signoff/pending`` row integ1:spec:delta_tt, with its figure; the
       same target at every corner is tupchop's own row delta_target.

6 Review of the model and CI plan
=================================

The plan for the model and its benches was read against the specification
and the sign-off command's rules for running benches. The findings below
were built into the benches of this landing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - A row with no condition makes runs of its own: an agreement row
       without a speed beside function rows at speed 1 would run the
       merged modulator bench three more times.
     - serious
     - The specification's sndr and agreement rows read the modulator
       bench at speed 1.
     - The modulator bench's run folders in the sign-off run: four (tt at
       both speeds, ss, ff).
   * - 35
     - Every bench that needs the model's parameters runs the block decks
       at each of its points, so a separate model bench at three corners
       doubles them.
     - serious
     - The modulator bench runs the block decks, the transistors and the
       model once per point and prints SNDR; the ``model`` bench runs at tt
       alone, for the circuit fault.
     - Each bench's CPU from the sign-off logs (README, Use).
   * - 36
     - Comparing v1 and v2 peaks cannot judge the model: the same circuit's
       v1 peak moves from 0.346 to 0.392 V at tt and from 0.380 to 0.425 V
       at ff with a solver tolerance alone (``modulator`` deck, extracted
       integ1, failure notes 3.17 and 6.2).
     - serious
     - The model is driven open-loop by the transistor run's own bits,
       input and chopper states, started from its v1 and v2 at each
       window, and compared cycle by cycle.
     - Rows track_v1, track_v2, track_v1_peak and track_v2_peak, and
       delta_model for delta. v1 meets them at tt and misses at ss, where
       the gain error of finding 31 shows (failure note 7.7); v2 misses
       (failure note 7.6).
   * - 37
     - A slip in ota1's schematic cannot be planted, because every bench
       simulates integ1's extraction, which must match its schematic.
     - serious
     - The slip sits in the bias cell, a schematic: OTA1's bias branch with
       a quarter of its units.
     - Planted fault ``bias_quarter`` on row model_sndr of the ``model``
       bench at tt (failure note 7.4).
   * - 38
     - A bias derived from the clock would give slow mode 1/16 to 1/64 of
       the fast bias, and the start-up bench runs without clocks.
     - serious
     - The cure for finding 30 needs no clock.
     - Rows startup and function_tt at speed 0, and the crossing
       configuration at speed 0.
   * - 39
     - sndr met at ss, but OTA1's steps fitted from the transistor
       modulator read 74.2 dB (failure note 9.1).
     - serious
     - Crossed phi2-switch dummies; R1 on n-diffusion; the model's step
       terms from an open-loop step deck (section 10).
     - Rows sndr_steps and sndr; fault bias_quarter.
