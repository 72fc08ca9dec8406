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
schematic only. The model rows are not built yet, and every unmet row is
listed in `signoff/pending`.

RESULTS_TABLE

## Use

Two commands do all the work on a fresh machine of this kind:

| Command      | What it does |
|--------------|--------------|
| `make`       | netlists the leaf cells, compiles chopgen, and runs the modulator at the typical corner in both speeds |
| `make check` | runs the tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs jq and the Python packages, calls `make check`, and prints
`signoff/pending`. A whole run takes about 45 minutes on 8 cores, most of it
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
