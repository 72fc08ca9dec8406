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
       v2_swing); the model's clipping is pending with the model.
   * - 2
     - Random chopping spreads OTA1's raw offset into the band. A 3-sigma
       offset of 12 mV passes every row at a corner without mismatch.
     - serious
     - OTA1 uses an NMOS input pair sized for 5 mV at 3 sigma.
     - ``offset`` prints the unchopped offset over 30 samples (row
       offset_raw). SNDR at the 5 mV bound is pending with the model.
   * - 3
     - Slewing left out of phi2 settling. At 25 uA per side the slew takes
       55 ns of the 112 ns phase.
     - serious
     - OTA1 tail at least 70 uA at ss.
     - OTA1 sizing runs at ss; the model's slew-limited settling is pending
       with the model.
   * - 4
     - SNDR budget low by about 2 dB (var(v1), tone dependence, offset
       spread missing).
     - serious
     - Budget rebuilt on the feed-forward loop, 82 dB with the offset at its
       bound and abs(delta) at 3e-4.
     - Model SNDR at three tones and the delta/offset sweep, pending with the
       model.
   * - 5
     - A layout slip cannot move the delta row: 0.01 needs 20 fF, a wire
       crossing gives 0.01 to 0.13 fF. The transition bench must resolve
       0.3 mV.
     - serious
     - integ1's own configuration holds delta to 5e-4 (finding 24), the
       layout fault is an unshielded overlap of about 2 fF from op to sump,
       and the transition bench reads v1 across the flip and resolves 1e-6.
     - ``transition`` on the extracted integ1 in integ1's own configuration
       (rows delta and delta_tt), and the planted layout fault
       ``crossed_overlap`` on delta_tt. A mirrored 1 fF pair from op to sump
       and on to sumn reads 5.6e-4 on the schematic (failure note 3.10).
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
       delay (0.91 ns) at every corner.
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
entered here as they stood against the plan.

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
     - Row offset_raw. The model rule is listed with the model in
       ``signoff/pending``.
   * - 14
     - Sinc3 decimation by the OSR reads SNDR about 4 dB high.
     - serious
     - Decimate by at most 16 with sinc3, divide out the droop, and sum noise
       to 16 kHz. Test with a tone in second-order-shaped noise.
     - Listed with the SNDR code in ``signoff/pending``.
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
against the specification. The faults found are below, in the same form.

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
       121.7 uV at 3 sigma in the sign-off run.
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
       3.9 uV of reltol 1e-4 runs on seven seeds (failure notes 4.5, 4.9
       and 4.10).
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
       1.9 s per cycle, and no setting tried reaches 1 s with the
       densities held.
       The offset, supply, wake-up, clkgen and transition decks were made
       faster (notes 3.14 and 3.16), and the extracted integ1 has its
       fingers merged (note 3.15). The offset deck went to xtrtol 5 and
       the transition deck to KLU (notes 3.17 and 4.10). The wall time is
       within 40 minutes, but the CPU time of clean-clone runs moves with
       the machine's speed about the 200 CPU-minute budget (README, Use),
       so the budget and the modulator's 1 s per cycle are listed.
     - Bench minutes of the whole sign-off run.
   * - 22
     - A half-width input chopper switch cannot move the model's SNDR.
     - serious
     - The circuit fault is an OTA1 input device with half its fingers, and
       the model carries inj ct(n).
     - Listed with the model in ``signoff/pending``.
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
       reads 2.25e-4 at tt, 6.64e-5 at ss and 2.50e-4 at ff in the sign-off
       run.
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
     - Own rows on the model's delta and swings.
     - Listed with the model in ``signoff/pending``.
   * - 27
     - cm_ota1 and cm_ota2 read the 76.35 deg floor of the overshoot
       conversion.
     - moderate
     - The loop bench breaks each CMFB loop at its sink gates and injects
       there (failure note 3.12).
     - Rows cm_ota1 and cm_ota2.
