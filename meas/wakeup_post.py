# ---------------------------------------------------------------------------
# wakeup_post.py  settling milestones after en rises
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

from meas import waves

COLUMNS = ["time", "phi1", "en", "ib1", "ib2", "vcmi", "vcmo", "v1sum", "v2sum"]
TOLERANCE = 10e-3
FINAL_CYCLES = 8
GROUPS = {"bias_us": ["ib1", "ib2"], "vcm_us": ["vcmi", "vcmo"], "cmfb_us": ["v1cm", "v2cm"]}


def settle_time(times, values, tolerance=TOLERANCE, final_count=FINAL_CYCLES):
    """First time after which every sample stays within tolerance of the final mean."""
    if len(values) < 2 * final_count:
        raise waves.WaveError("too few cycles to judge settling")
    final = values[-final_count:].mean()
    if abs(final - values[-2 * final_count:-final_count].mean()) > tolerance / 2:
        raise waves.WaveError("still moving in the final cycles")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size and outside[-1] >= len(values) - final_count:
        raise waves.WaveError("still moving in the final cycles")
    return times[outside[-1] + 1] if outside.size else times[0]


def analyse(path):
    table = waves.read_table(path, COLUMNS)
    vdd = table["phi1"].max()
    t_en = waves.crossings(table["time"], table["en"], vdd / 2)
    if len(t_en) != 1:
        raise waves.WaveError(f"en rises {len(t_en)} times")
    # Read each level just before phi1 falls, where the adder and C3 take v1
    # and v2. The chopper switches just before phi1 rises, and its
    # common-mode step on v1 is gone by the end of phi1.
    ends = waves.crossings(table["time"], table["phi1"], vdd / 2, rising=False)
    at = ends[ends > t_en[0]] - 1e-9
    signals = {name: waves.sample(table["time"], table[name], at) for name in ("ib1", "ib2", "vcmi", "vcmo")}
    signals["v1cm"] = waves.sample(table["time"], table["v1sum"], at) / 2
    signals["v2cm"] = waves.sample(table["time"], table["v2sum"], at) / 2
    figures = {}
    for figure, names in GROUPS.items():
        figures[figure] = max(settle_time(at, signals[name]) - t_en[0] for name in names) * 1e6
    figures["wake_us"] = max(figures.values())
    figures["v1cm_v"] = float(signals["v1cm"][-1])
    figures["v2cm_v"] = float(signals["v2cm"][-1])
    return figures


def main():
    try:
        figures = analyse(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wakeup.dat"))
    except waves.WaveError as error:
        print(f"wakeup_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
