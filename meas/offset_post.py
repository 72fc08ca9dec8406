# ---------------------------------------------------------------------------
# offset_post.py  unchopped and residual offset of integ1
# ---------------------------------------------------------------------------
# The run holds ch = 1 for the unchopped window, so its drift per cycle is
# du = b off. A chopped cycle n adds du ch(n) in phi2, and a flip into cycle n
# moves the output by the offset step (du / b)(ch(n) - ch(n-1)) through C2.
import os
import sys

import numpy as np

from meas import waves

COLUMNS = ["time", "phi1", "en", "v1d", "choa"]
B1 = 0.5
UNCHOPPED = (13, 21)
CHOPPED = (24, 88)


def ideal_drift(du, ch, b=B1):
    """Output drift of an ideal chopped integrator from samples ch(n0) .. ch(n0 + N)."""
    ch = np.asarray(ch, dtype=float)
    return du * ch[:-1].sum() + (du / b) * (ch[-1] - ch[0])


def check_blocks(ch):
    blocks = ch[:-1].reshape(-1, 4)
    if not (np.all(blocks[:, 0] == blocks[:, 1]) and np.all(blocks[:, 2] == blocks[:, 3])
            and np.all(blocks[:, 0] == -blocks[:, 2])):
        raise waves.WaveError("the chopped window is not aligned to [+1,+1,-1,-1] blocks")


def offsets(v_end_phi1, ch, b=B1, unchopped=UNCHOPPED, chopped=CHOPPED):
    """Unchopped offset and residual, both referred to the input, in volts."""
    first, last = unchopped
    du = (v_end_phi1[last] - v_end_phi1[first]) / (last - first)
    first, last = chopped
    window = ch[first:last + 1]
    check_blocks(window)
    drift = v_end_phi1[last] - v_end_phi1[first]
    residual = (drift - ideal_drift(du, window, b)) / ((last - first) * b)
    return du / b, residual


def analyse(path):
    table = waves.read_table(path, COLUMNS)
    vdd = table["phi1"].max()
    t_en = waves.crossings(table["time"], table["en"], vdd / 2)
    if len(t_en) != 1:
        raise waves.WaveError(f"en rises {len(t_en)} times")
    starts = waves.crossings(table["time"], table["phi1"], vdd / 2)
    starts = starts[starts > t_en[0]]
    period = float(np.median(np.diff(starts)))
    if len(starts) < CHOPPED[1] + 1:
        raise waves.WaveError(f"{len(starts)} cycles after en, {CHOPPED[1] + 1} needed")
    end_phi1 = starts + period / 2 - 13e-9
    v = waves.sample(table["time"], table["v1d"], end_phi1)
    ch = np.where(waves.sample(table["time"], table["choa"], starts + period / 4) > vdd / 2, 1, -1)
    if np.any(ch[UNCHOPPED[0]:UNCHOPPED[1] + 1] != 1):
        raise waves.WaveError("the chopper moved in the unchopped window")
    unchopped, residual = offsets(v, ch)
    return {"unchopped_mv": unchopped * 1e3, "residual_uv": residual * 1e6}


def main():
    try:
        figures = analyse(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.dat"))
    except waves.WaveError as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
