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
            '---------- x ---+---- 4 v1 ----+---- 4 v2 ----'
                             '--[adder]--[comp]--D--> bs, dac
 phi1 phi2 en speed --> [clkgen] --> phases, comparator clock, chclk --> [chopgen] --> ch
                        [bias]   --> currents x1 or x1/4, VCMI, VCMO, logic rail
```

The input is fed forward to the quantizer (q = x + 4 v1 + 4 v2, with
b1 = C1/C2 = b2 = C3/C4 = 1/2), so NTF = (1 - z^-1)^2 and the integrators carry
only shaped quantization error. The leaf cells are xschem schematics in
`xschem/`, the integrators and the top level are SPICE in `spice/`, and the
chopper generator is SystemVerilog in `rtl/`, simulated inside every transistor
bench through ngspice's d_cosim with Icarus.

## Results

The table below gives the rows of the specification and the project's own
rows as `signoff run` (run by `make check`) measured them on the schematic at
the corners shown (tt: 1.8 V, 27 C; ss: 1.7 V, -40 C; ff: 1.9 V, 85 C). No
block is drawn yet, so no figure comes from an extracted layout, and the
rows that the specification holds on extracted integ1 are judged here on its
schematic only. The chopgen rows come from the RTL in Icarus and the
chopflow rows from the routed logic, timed at the slow and fast library
corners. The model rows are not built yet, and every unmet row is listed in
`signoff/pending`.

| Row | Figure | Limit | Worst case | Where | Bench | Status |
|---|---|---|---|---|---|---|
| sndr | model SNDR at -6 dBFS, fast mode | >= 80 dB | not built |  | model | pending |
| offset | residual offset, chopped, 3 sigma | +/-200 uV | -223.6 to 211.8 uV | tt, 30 samples | offset | missed, listed |
| offset_raw | OTA1 unchopped offset, 3 sigma (own) | +/-5 mV | -6.24 to 5.56 mV | tt, 30 samples | offset | missed, listed |
| pm_ota1 | OTA1 phase margin, both speeds | >= 60 deg | 80.4 deg | ss, fast mode | loop | met |
| pm_ota2 | OTA2 phase margin, both speeds | >= 60 deg | 70.5 deg | ss, slow mode | loop | met |
| cm_ota1 | OTA1 common-mode loop margin | >= 45 deg | 73.7 deg | tt, slow mode | loop | met |
| cm_ota2 | OTA2 common-mode loop margin | >= 45 deg | 75.1 deg | tt, fast mode | loop | met |
| wakeup | wake-up, fast mode | <= 10 us | 6.21 us | ss | wakeup | met |
| idd | supply current, fast mode | <= 300 uA | 234.9 uA | tt | supply | met |
| ipd | power-down current | <= 200 nA | 6.92 nA | ff | powerdown | met |
| delta | transition gain error | +/-0.01 | -2.30e-4 | ss | transition | met |
| flicker | flicker residual, estimate from .noise | stretch | 5.39 uV | ff | flicker | printed |
| function_tt | density error, both speeds | <= 1 % FS | 0.048 % FS | tt, both speeds | modulator | met |
| function | density error, fast mode | <= 1 % FS | 0.077 % FS | ss | modulator | met |
| startup | bias start-up | <= 5 us | 0.293 us | ss | startup | met |
| chop_count | chopper transitions less the seed's (own) | 0 | 0 (166 seen) | tt, ss, ff | modulator | met |
| v1_swing | v1 peak per side (own) | <= 0.40 V | 0.359 V | tt | modulator | met |
| v2_swing | v2 peak per side (own) | <= 0.40 V | 0.315 V | ss | modulator | met |
| latch_levels | latch outputs at mid-rail in power-down (own) | 0 | 0 | tt, ss, ff | powerdown | met |
| chop_margin | chopper settled before phi1 (own) | >= 2 ns | 3.78 ns | ss | clkgen | met |
| chopgen_bench | chopgen self-check failures | 0 | 0 | RTL | chopgen | met |
| chopgen_reset | unknown outputs after reset | 0 | 0 | RTL | chopgen | met |
| chopflow_* | flow violations, setup and hold slack | 0, >= 0, >= 0 | 0, 0.660 ns, 0.141 ns | slow and fast | chopflow | met |
| agreement | model against transistors | <= 2 % FS | not built |  | agreement | pending |
| offset_path_*, ct_rate | model offset path and ct | +/-0.5 dB, 0 | not built |  | modelcheck | pending |

## Use

Two commands do all the work on a fresh machine of this kind:

| Command      | What it does |
|--------------|--------------|
| `make`       | netlists the leaf cells, compiles chopgen, and runs the modulator at the typical corner in both speeds |
| `make check` | runs the tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs jq and the Python packages, calls `make check`, and prints
`signoff/pending`. A whole run takes about 50 minutes on 8 cores, most of it
in the modulator decks (about 25 minutes each) and the 30 mismatch samples of
the offset deck (about 3 minutes each).

The project needs these tools from the machine: ngspice 45 with d_cosim and
Icarus (`iverilog`, `vvp`), xschem with the sky130A PDK in `$PDK_ROOT`,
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
| `flow`    | chopgen through the stock OpenROAD flow, and its timing script |
| `bench`   | ngspice decks, one per bench, and their shared includes |
| `meas`    | Python measurement code used by the benches |
| `signoff` | configuration, the copied limits, the pending list |
| `tests`   | pytest, cases, fixtures, fault patches |
| `doc`     | design review, failure notes |
