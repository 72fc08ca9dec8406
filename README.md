# tupchop

tupchop is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the sensor ADC of a SKY130 microcontroller. It is
designed for 80 dB SNDR in a 16 kHz band at 4.096 MHz and OSR 128 (or 4 kHz at
1.024 MHz with a quarter of the bias), and it wakes from power-down within
microseconds. The first integrator's OTA is chopped at its input and output by
random-signed [+1, +1, -1, -1] blocks from a 10-bit LFSR, which puts spectral
zeros at DC and fs/2. The chopper changes state only in the interphase after
phi2.

```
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
```

The input is fed forward to the quantizer (q = x + 4 v1 + 8 v2, with
b1 = C1/C2 = 1/2 and b2 = C3/C4 = 1/4), so NTF = (1 - z^-1)^2 and the
integrators carry only shaped quantization error. The leaf cells are xschem schematics in
`xschem/`, the integrators and the top level are SPICE in `spice/`, and the
chopper generator is SystemVerilog in `rtl/`, simulated inside every transistor
bench through ngspice's d_cosim with Icarus.

A real-number model in `model/` (SystemVerilog, run by Icarus outside
ngspice) carries the loop equations with what the transistors add: each
integrator's finite-gain leakage, slew-limited and exponential settling and
clipping, OTA1's offset through the chopper as off (2 ch(n) - ch(n-1)),
the charge injected at each transition (inj ct(n), with
ct(n) = (1 - ch(n) ch(n-1))/2), the gain step (1 + delta) at each
transition, kT/C and OTA1 noise as seeded samples, and the comparator with
its adder weights. It instantiates `rtl/chopgen.sv`, so the model and the
circuit run one chopper sequence. The first integrator also carries an odd
step error in x - y and, at each transition, a gain step of v1 in either
direction, one by the state entered and steps in proportion to the last
input and reference. Its parameters come from block decks
(`bench/integ1_blocks.sp`, `bench/transition.sp`, `bench/flicker.sp`, and in
fast mode `bench/steps.sp`) run by the same bench at the same corner. The
step deck drives integ1, the DAC and their loads open-loop with -6 dBFS
inputs, the ideal loop's bits and chopgen's sequence, and `meas/steps.py`
fits the step terms to v1's step in every cycle. The modulator bench also
fits the same terms to the transistor modulator's own steps over half a
period of a -6 dBFS tone (`bench/tone.sp`) and runs the model with those
for row sndr_steps.

## Results

The table gives the rows of the specification and the project's own rows
with the latest figure of each and the run that made it (tt: 1.8 V, 27 C;
ss: 1.7 V, -40 C; ff: 1.9 V, 85 C). integ1 is drawn (`layout/integ1.tcl`),
and every configuration simulates its extracted netlist (capacitance only,
parallel fingers merged by `layout/merge_fingers.py`). The other cells are
schematics. Figures marked "sign-off run" come from a whole clean-clone
`.ci/run` of this landing. Figures marked
"schematic integ1" were taken while integ1's layout was being redrawn for its
new switches. Figures marked model come from the real-number model with the
parameters of the block decks at that corner, and every unmet row is listed
in `signoff/pending`. The chopping technique and the layout of integ1 are
described in `doc/design_review.rst` and `doc/failures.rst`. The datasheet,
`doc/datasheet.rst`, gives every row with its source and run beside the pins,
modes and timing (`make datasheet` refreshes its tables and plots from a
sign-off run), and `doc/records.rst` holds the long model records of
`make records`.

| Row | Figure | Limit | Worst figure | Source | Run | Status |
|---|---|---|---|---|---|---|
| sndr | model SNDR at -6 dBFS, fast mode, the lower of the corner's own parameters and the bounds (5 mV unchopped offset, 200 uV residual), each pooled over four noise seeds, with OTA1's step terms from the open-loop step deck | >= 80 dB | 80.88 dB at ff; 81.05 dB at tt, 81.08 dB at ss | model | sign-off run, modulator, tt, ss, ff | met |
| sndr_steps | the same with OTA1's step error and transition terms fitted to the transistor modulator's own steps at a -6 dBFS tone (own) | >= 80 dB | 80.82 dB at ss; 80.96 dB at tt, 81.00 dB at ff | model and extracted | sign-off run, modulator, tt, ss, ff | met (failure notes 9.4, 9.5 and 10.1) |
| offset | residual offset, chopped, 3 sigma | +/-200 uV | -128.2 to 116.0 uV (30 samples) | extracted | sign-off run, offset, tt | met |
| offset_raw | OTA1 unchopped offset, 3 sigma (own) | +/-5 mV | -3.21 to 3.41 mV (30 samples) | extracted | sign-off run, offset, tt | met |
| pm_ota1 | OTA1 phase margin, both speeds | >= 60 deg | 76.19 deg at ss, fast mode; 72.16 deg at the ss_rc_low crossing, fast mode | extracted | sign-off run, loop, and loop of signoff/crossing.toml | met |
| pm_ota2 | OTA2 phase margin, both speeds | >= 60 deg | 78.06 deg at ss, slow mode; 75.70 deg at ss_rc_low | extracted | sign-off run, loop, and signoff/crossing.toml | met |
| cm_ota1 | OTA1 common-mode loop margin, by injection | >= 45 deg | 91.10 deg at ff, slow mode | extracted | sign-off run, loop, and signoff/crossing.toml | met |
| cm_ota2 | OTA2 common-mode loop margin, by injection | >= 45 deg | 84.03 deg at ss, slow mode | extracted | sign-off run, loop, and signoff/crossing.toml | met |
| wakeup | wake-up, fast mode | <= 10 us | 8.66 us | extracted | sign-off run, wakeup, ss | met |
| idd | supply current, fast mode | <= 300 uA | 276.3 uA | extracted | sign-off run, supply, tt | met |
| ipd | power-down current | <= 200 nA | 7.53 nA | extracted | sign-off run, powerdown, ff | met |
| delta | transition gain step, specification limit | +/-0.01 | 2.15e-4 at ff | extracted | sign-off run, transition | met |
| delta_target | transition gain step, design target (own) | +/-5e-4 | 2.15e-4 at ff | extracted | sign-off run, transition | met; as delta_tt (1.94e-4) in signoff/integ1.toml, listed while the cells around are schematics |
| flicker | flicker residual, estimate from .noise | stretch | 3.37 uV | schematic | sign-off run, flicker | printed |
| function_tt | density error, both speeds | <= 1 % FS | 0.115 % FS (slow mode) | extracted | sign-off run, modulator, tt, both speeds | met |
| function | density error, fast mode | <= 1 % FS | 0.096 % FS at ss | extracted | sign-off run, modulator, tt, ss, ff | met |
| startup | bias start-up | <= 5 us | 0.263 us at ss | schematic | sign-off run, startup | met |
| model_bins | devices rejected by the parameter check (own) | 0 | 0 | schematic integ1 | bins, tt and six crossings | met |
| chop_count | chopper transitions less the seed's (own) | 0 | 0 | extracted | sign-off run, modulator, tt, ss, ff | met |
| v1_swing, v2_swing | v1 and v2 peak per side (own) | <= 0.40 V | 0.375 V at ff (v1), 0.196 V at ss (v2) | extracted | sign-off run, modulator, tt, ss, ff | met (failure note 10.2) |
| v1_range | OTA1's 6 dB output range beyond the model's largest v1 at -6 dBFS (own) | >= 10 % | -15.1 % at tt, -30.7 % at ss, -29.1 % at ff | model and extracted | sign-off run, modulator | pending, three attempts (failure notes 2.8 and 10.2) |
| latch_levels | latch outputs at mid-rail in power-down (own) | 0 | 0 | schematic integ1 | powerdown, six crossings | met |
| chop_margin | chopper settled before phi1 (own) | >= 2 ns | 2.72 ns | schematic | sign-off run, clkgen, ss | met |
| chopgen_bench, chopgen_reset | self-check failures, unknowns after reset | 0, 0 | 0, 0 | RTL | sign-off run, chopgen | met |
| chopflow_* | flow violations, setup and hold slack | 0, >= 0, >= 0 | 0, 0.660 ns, 0.141 ns | routed logic | sign-off run, chopflow | met |
| integ1 DRC, LVS | KLayout and Magic rules, netgen match | clean | clean, 73558 um^2 | layout | sign-off run, signoff/integ1.toml | met |
| agreement | model against transistors, triangular-weighted densities at three DC inputs | <= 2 % FS | 0.096 % FS | model and extracted | sign-off run, modulator, tt both speeds, ss, ff | met |
| offset_path_fs4, offset_path_fs8 | model offset-path spectrum against off abs(2 - exp(-jwT)) abs(CH(w)) | +/-0.5 dB | 7.0e-5 dB, -4.6e-4 dB | model | sign-off run, modelcheck | met |
| ct_rate | model's count of ct less the sequence's transitions | 0 | 0 (rate 0.37488 over 262144 cycles) | model | sign-off run, modelcheck | met |
| model_sndr | model SNDR from the model bench's own block runs, pooled over four noise seeds (own) | >= 80 dB | 81.05 dB | model | sign-off run, model, tt | met; the planted bias fault reads 38.59 dB (failure note 10.3) |
| delta_model | model's delta from the transition stimulus against the deck's, over 10 % or 2e-5 (own) | <= 1 | 0.00108 at ff | model | sign-off run, modulator, tt, ss, ff | met |
| track_v1, track_v1_peak | model driven by the transistors' bits, rms and largest difference of v1 per window over the transistors' rms (own) | <= 3 %, <= 10 % | 1.77 %, 3.19 % at ss; 0.39 %, 0.87 % at tt | model and extracted | sign-off run, modulator | met |
| track_v2, track_v2_peak | the same for v2 (own) | <= 3 %, <= 10 % | 10.2 %, 24.2 % at tt; 38.5 %, 84.0 % at ss | model and extracted | sign-off run, modulator | pending (failure notes 7.6 and 10.2) |

In slow mode the model reads 80.87 dB SNDR in the 4 kHz band at tt, the
lower of its own parameters (84.01 dB) and the bounds, pooled over four
noise seeds, with the block decks' parameters and no step deck (sign-off
run, modulator, tt, speed 0); the sndr row applies to fast mode. The crossing of
the ranges at ss, -40 C, 1.7 V with resistors and capacitors low runs in
CI as its own configuration, signoff/crossing.toml, with the four loop rows
at both speeds (SIGNOFF PASS in the sign-off run).

The delta rows read the step of v1's gain across a chopper flip, that is
2 (Cpp - Cpn) / C2 with Cpp and Cpn taken per half. A mirrored 1 fF pair
from op to sump and from on to sumn reads 5.6e-4 on the schematic
(`transition` at tt with the pair added, failure note 3.10), and
1 fF on one side alone half of that. Crossings of the specification's
ranges (`make -j2 crossings`, outside CI) are recorded in `doc/crossings.rst`:
every row read there is met, but the wake-up deck stopped at ff, -40 C,
1.9 V and gave no settled reading at ss, -40 C, 1.7 V with low passives
(listed as wakeup_crossings).

## Use

Two commands do all the work on a fresh machine of this kind:

| Command      | What it does |
|--------------|--------------|
| `make`       | netlists the leaf cells, compiles chopgen, and runs the modulator at the typical corner in both speeds |
| `make check` | runs the tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs jq and the Python packages, calls `make check`, and prints
`signoff/pending`. `make check` runs signoff/tupchop.toml,
signoff/integ1.toml and signoff/crossing.toml side by side. The whole run must stay within 40 minutes
on 8 cores and 200 CPU-minutes, so that a 2-core machine still finishes it
within CI's 120 minutes. The table gives clean-clone runs of `.ci/run` (user
and system time from `/usr/bin/time` or the shell's `time` around it).

| Decks | Wall time | CPU-minutes |
|-------|-----------|-------------|
| offset at xtrtol 3, transition without KLU | 37.7 min | 235.6 |
| offset at xtrtol 5, transition with KLU | 28.6 min | 172.2 |
| the same decks | 33.1 min | 190.8 |
| the same decks | 34.9 min | 210.8 |
| with the model: modulator bench with block decks and model, model and modelcheck benches | 43.1 min | 246.5 |
| the same decks, with the locked limits beside the clone | 45.0 min | 237.3 |
| the same, on a machine about 3.5 times slower | 127.1 min | 742.5 |
| phi1 load, widened ib1 mirror and the crossing configuration (the landing before) | 42.7 min | 247.5 |
| the same decks, after v1_swing at ff was listed | 38.7 min | 212.6 |
| the same decks, with the figure printing shared (`time` around `.ci/run`) | 37.0 min | 203.6 |
| the tone deck in the modulator bench and the crossed phi2-switch dummies (SIGNOFF FAIL on seed 1's SNDR at tt) | 61.0 min | 374.7 |
| the same, with the model's SNDR pooled over four seeds (the landing before) | 60.3 min | 354.4 |
| R1 of the bias on n-diffusion and the open-loop step deck in the fast block runs (this landing) | 96.2 min | 570.0 |

The last row is the clean-clone run of this landing (`time` around
`.ci/run`). Each fast-mode modulator point runs the step deck (120 cycles)
with the block decks and the tone deck (196 cycles, no bypass) beside the
DC deck, and printed 72.7, 76.8 and 79.0 CPU-minutes (cpu_min) at tt, ss
and ff, against 47.1 to 49.0 in the landing before and about 20 before the
tone deck; the slow-mode point printed 41.3 and the model bench 23.9. Under
that load the step deck took 27 minutes of wall time against 10 to 11
minutes with few runs beside it (runs u06, failure note 10.3), and the three fast points 49 to 52 minutes. The
sign-off command started the slow-mode modulator point at tt 56 minutes in,
it ran 30 minutes, and the faults ran 10 minutes after it. In these runs
the deck benches' folders were written when the run started and filled
when a core was free, so their folder times hold the wait, and the table
below is not extended to them.

The three runs of the same decks read the same figures, but the machine's
speed moved between them: the 30 offset samples took 94, 93 and 117 minutes
of run-folder time, and the unchanged modulator runs 49, 64 and 60 minutes.

With the model in, the modulator bench runs the block decks, the transistor
modulator and the model at each of its four points, and the model and
modelcheck benches run at tt. The table below splits the CPU of the runs
before this landing by bench. Deck benches are timed from the sign-off run folders (first
file written to last, one ngspice thread each, so wall time is CPU time
with up to eight runs side by side); command benches print their own CPU
(cpu_min: the bench's process and the runs it waited for).

CPU-minutes per bench:

| Bench | Points | 43.1-minute run | 45.0-minute run | 127.1-minute run | 42.7-minute run | 38.7-minute run |
|---|---|---|---|---|---|---|
| offset | residual offset, chopped, 3 sigma | +/-200 uV | -128.2 to 116.0 uV (30 samples) | extracted | sign-off run, offset, tt | met |
| modulator (command) | 4 | 93.4 | 89.0 | 278.1 | 94.8 | 79.7 |
| transition | 3 | 10.2 | 13.3 | 38.8 | 10.9 | 10.0 |
| loop (command) | 6 | 10.1 | 9.6 | 32.9 | 9.8 | 9.2 |
| model (command) | 1 | 6.7 | 9.0 | 21.2 | 7.0 | 6.5 |
| wakeup | wake-up, fast mode | <= 10 us | 8.66 us | extracted | sign-off run, wakeup, ss | met |
| clkgen | 3 | 3.2 | 4.6 | 11.3 | 3.9 | 3.5 |
| supply | 1 | 2.7 | 3.1 | 9.4 | 2.4 | 2.3 |
| chopflow (folder time) | 1 | 1.8 | 2.0 | 4.1 | 2.1 | 1.8 |
| powerdown | 3 | 0.8 | 0.9 | 2.7 | 0.8 | 0.9 |
| bins | 3 | 0.2 | 0.3 | 0.5 | 0.2 | 0.2 |
| modelcheck (folder time) | 1 | 0.2 | 0.2 | 0.4 | 0.1 | 0.1 |
| flicker, startup, chopgen | 7 | 0.2 | 0.1 | 0.2 | 0.1 | 0.1 |
| tupchop faults: bias_quarter, swapped_cosim, startup_tied_off, lfsr_wrong_tap | 4 | 9.8 (6.7, 3.1, 0.0, 0.0) | 10.3 (7.2, 3.1, 0.0, 0.0) | 25.1 (17.9, 7.1, 0.1, 0.0) | 8.2 (5.6, 2.6, 0.0, 0.0) | 7.6 (5.2, 2.4, 0.0, 0.0) |
| integ1 transition | 1 | 6.3 | 5.2 | 17.7 | 7.3 | 5.6 |
| integ1 fault crossed_overlap | 1 | 4.4 | 3.5 | 10.8 | 4.6 | 2.9 |
| crossing loop (command) | 2 | | | | 4.9 | 3.6 |

The splits sum to about 275, 264 and 827 minutes against the 246.5, 237.3
and 742.5 measured: folder time is wall time, and early in each run more
than eight ngspice runs went side by side (load about 15), because the
modulator bench runs its block decks beside its transistor deck. In every
run the sign-off command started the slow-mode modulator point at tt late
(24 and 21 minutes in, in the 43.1- and 45.0-minute runs, and about 65
minutes in, running 44 minutes alone, in the longest), and the faults ran
after it, which sets the wall time.

The 127.1-minute run was made on a machine about 3.5 times slower (AMD EPYC
family 23 model 1 at 2.0 GHz, 8 cores, no steal); the 43.1- and
45.0-minute runs on an AMD EPYC family 25 model 1 with 8 cores. The 30
offset samples took 120.4, 106.3 and 356.7 minutes of run-folder time,
against 94, 93 and 117 in the earlier rows, and the four modulator points
73.8, 69.9 and 221 minutes of folder time against 49, 64 and 60 for the
transistor runs alone before the model. All three runs read the same
figures. On the slower machine the run exceeds CI's 120-minute
cut as well as the 40-minute and 200 CPU-minute budgets.

The three rows before the last two are clean-clone runs of the landing
before, made one after the other on the same machine, and all three read
the same figures.
The first two are compared here (the second with v1_swing at ff listed,
so that it ended SIGNOFF OPEN and `.ci/run` returned 0; the first ended
SIGNOFF FAIL on that row alone). They read the same figures, and the
second ran about 15 % faster on every deck, the machine's speed moving
between them as in the earlier rows.

The CPU budget is not held, so ci_budget stays in `signoff/pending` with
these figures. On the earlier machines the modulator deck cost 2.2 to 2.3 s
of CPU per clock cycle with up to eight runs side by side (the present
settings at tt, ss and ff in the runs of failure note 3.18), and no faster
setting holds against the reference runs. A cheaper offset deck with the
comparator's clock held moved the residual by hundreds of microvolts and
was dropped (failure note 4.11). Failure notes
3.17, 3.18, 4.10 and 4.11 give the settings tried and their errors.

Outside CI, `make records` runs the model's long records at tt and ss
(`doc/records.rst`), and `make datasheet` writes the datasheet's tables
(`doc/characteristics.rst`, by `doc/characteristics.py`) and plots (by
`doc/plots.py`, which needs matplotlib) from a sign-off run and the
records.

The project needs these tools from the machine: ngspice 45 with d_cosim and
Icarus (`iverilog`, `vvp`), xschem and Magic with the sky130A PDK in
`$PDK_ROOT`, Netgen and KLayout for the drawn integ1,
OpenROAD-flow-scripts in `$FLOW_HOME` for the chopper logic, Python 3.11 with
numpy and pytest, and `signoff`, the project's sign-off command.
`signoff run` prints one verdict as its last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Layout of the repository

| Folder    | Contents |
|-----------|----------|
| `xschem`  | leaf schematics: ota1, ota2, comp, dac, bias, clkgen |
| `spice`   | integ1, integ2, tupchop |
| `rtl`     | chopgen.sv and its self-checking testbench |
| `layout`  | Magic Tcl script of integ1 |
| `flow`    | chopgen through the stock OpenROAD flow, and its timing script |
| `bench`   | ngspice decks, one per bench, their shared includes, and the configurations of the crossings and the long records |
| `meas`    | Python measurement code used by the benches |
| `signoff` | configurations of the modulator, integ1 and the ss crossing, the copied limits, the pending list |
| `tests`   | pytest, cases, fixtures, fault patches |
| `model`   | real-number SystemVerilog model of the loop, closed-loop and open-loop tops |
| `doc`     | datasheet and its generated tables and plots (with their generators), long records, crossings, design review, failure notes |
