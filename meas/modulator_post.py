# ---------------------------------------------------------------------------
# modulator_post.py  densities, swings and chopper count of a run
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

from meas import chopseq, density, waves

COLUMNS = ["time", "phi1", "en", "x", "ref", "bs", "choa", "v1p", "v1n",
           "v2p", "v2n", "vcmo", "chclk", "chrst_n"]
WINDOWS = [(48, 176), (184, 312), (320, 448)]
FIRST_FROM_ZERO = (0, 128)


def cycles(table):
    """Start of every phi1 from the first one after en rises, and the period."""
    vdd = table["phi1"].max()
    t_en = waves.crossings(table["time"], table["en"], vdd / 2)
    if len(t_en) != 1:
        raise waves.WaveError(f"en rises {len(t_en)} times")
    starts = waves.crossings(table["time"], table["phi1"], vdd / 2)
    starts = starts[starts > t_en[0]]
    if len(starts) < 3:
        raise waves.WaveError("fewer than three clock cycles after en")
    period = float(np.median(np.diff(starts)))
    return starts, period, vdd, t_en[0]


def window_inputs(table, at, first, last):
    x = waves.sample(table["time"], table["x"], at[first:last])
    ref = waves.sample(table["time"], table["ref"], at[first:last])
    if np.ptp(x) > 1e-6 or np.ptp(ref) > 1e-6:
        raise waves.WaveError(f"input moves inside window {first}..{last}")
    return float(x.mean() / ref.mean())


def chopper_count(table, vdd, period, t_stop):
    time = table["time"]
    release = waves.crossings(time, table["chrst_n"], vdd / 2)
    if len(release) != 1:
        raise waves.WaveError(f"chrst_n rises {len(release)} times")
    # chrst_n rises just after the chclk edge that releases it, and a coarse
    # record can put both crossings at one instant. Count edges from a
    # quarter period after the release, so that edge is never counted.
    edges = waves.crossings(time, table["chclk"], vdd / 2)
    edges = edges[(edges > release[0] + period / 4) & (edges < t_stop - 20e-9)]
    if len(edges) < 2:
        raise waves.WaveError(f"chclk rises {len(edges)} times after the release")
    expected = chopseq.transitions(np.concatenate([[1], chopseq.sequence(len(edges))]))
    seen = 0
    for rising in (True, False):
        flips = waves.crossings(time, table["choa"], vdd / 2, rising)
        seen += int(np.count_nonzero((flips > release[0]) & (flips < edges[-1] + 15e-9)))
    return seen, expected, len(edges)


def analyse(path):
    table = waves.read_table(path, COLUMNS)
    starts, period, vdd, _ = cycles(table)
    last_needed = max(last for _, last in WINDOWS)
    if len(starts) < last_needed + 1:
        raise waves.WaveError(f"{len(starts)} cycles after en, {last_needed + 1} needed")
    bit_at = starts + 0.75 * period
    input_at = starts + 0.25 * period
    bits = (waves.sample(table["time"], table["bs"], bit_at[:last_needed]) > vdd / 2).astype(int)
    settled_at = starts[1:last_needed + 1] - 1e-9
    figures = {}

    errors = []
    for number, (first, last) in enumerate(WINDOWS, 1):
        x_fs = window_inputs(table, input_at, first, last)
        errors.append(density.error_pct_fs(bits[first:last], x_fs))
        figures[f"density{number}"] = density.density(bits[first:last])
        figures[f"input{number}_fs"] = x_fs
    figures["density_error_pct"] = max(errors)

    first, last = FIRST_FROM_ZERO
    figures["density_error_from0_pct"] = density.error_pct_fs(
        bits[first:last], window_inputs(table, input_at, WINDOWS[0][0], WINDOWS[0][1]))

    begin = WINDOWS[0][0]
    vcmo = waves.sample(table["time"], table["vcmo"], settled_at[begin:])
    for name in ("v1", "v2"):
        sides = [waves.sample(table["time"], table[name + side], settled_at[begin:]) - vcmo
                 for side in ("p", "n")]
        figures[f"{name}_peak_v"] = float(max(np.abs(side).max() for side in sides))

    seen, expected, edges = chopper_count(table, vdd, period, table["time"][-1])
    figures["chop_transitions"] = seen
    figures["chop_count_error"] = seen - expected
    figures["ct_rate"] = seen / max(edges, 1)
    figures["period_ns"] = period * 1e9
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = analyse(os.path.join(folder, "modulator.dat"))
    except waves.WaveError as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
