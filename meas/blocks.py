# ---------------------------------------------------------------------------
# blocks.py  integ1 block runs and the model's parameters
# ---------------------------------------------------------------------------
import numpy as np

from meas import chopseq, offset_post, waves

COLUMNS = ["time", "phi1", "en", "v1", "v2", "sum1", "sum2", "choa"]
CYCLES = 62
UNCHOPPED = (10, 16)
CHOPPED = (18, 30)
STEPS1 = (32, 33, 34, 35)
STEPS2 = (33, 35)
RAMP = (36, 60)
RAMP_UP = 8
CENTRAL = 0.3
B1 = 0.5

# The output range is where the incremental gain has fallen by 6 dB. The
# model clips where it has fallen by 40 dB, because OTA1 still has about
# 67 dB at its 6 dB point and holds the summing node well past it. An OTA
# that never falls that far over the ramp clips at the ramp's largest level.
RANGE_DB = 6.0
CLIP_DB = 40.0

# differential level sampled in phi1 and applied in phi2, per cycle
STEP = {32: (-0.45, 0.9), 33: (0.45, -0.9), 34: (0.45, -0.9), 35: (-0.45, 0.9)}
RAMP_STEP = 0.4


def schedule():
    """Bottom-plate levels x (phi1) and y (phi2), and the chopper state, per cycle."""
    x, y = np.zeros(CYCLES), np.zeros(CYCLES)
    ch = np.ones(CYCLES, dtype=int)
    first, last = CHOPPED
    ch[first:last] = np.tile([1, 1, -1, -1], (last - first) // 4)
    for cycle, (phi1, phi2) in STEP.items():
        x[cycle], y[cycle] = phi1, phi2
    up, top, bottom = RAMP[0] + 1, RAMP[0] + 1 + RAMP_UP, RAMP[1]
    x[up:top], y[up:top] = RAMP_STEP / 2, -RAMP_STEP / 2
    x[top:bottom], y[top:bottom] = -RAMP_STEP / 2, RAMP_STEP / 2
    return x, y, ch


# ---------------------------------------------------------------------------
# waveforms for the deck
# ---------------------------------------------------------------------------
def level_pwl(x, y, sign):
    """PWL points of one bottom plate, 0.9 V plus or minus half the level, moved in the gaps."""
    points = ["0 0.9"]
    level = 0.0
    for cycle in range(CYCLES):
        for value, at in ((x[cycle], f"tdel + {cycle}*tper - 4n"),
                          (y[cycle], f"tdel + {cycle}*tper + tper/2 - 4n")):
            if value != level:
                points.append(f"{{{at} - 1n}} {0.9 + sign * level / 2:.6g}")
                points.append(f"{{{at}}} {0.9 + sign * value / 2:.6g}")
                level = value
    return "\n+ ".join(points)


def chopper_pwl(ch):
    points = [f"0 {{{'vdd' if ch[0] > 0 else '0'}}}"]
    for cycle in range(1, CYCLES):
        if ch[cycle] != ch[cycle - 1]:
            before, after = ("vdd", "0") if ch[cycle] < 0 else ("0", "vdd")
            at = f"tdel + {cycle}*tper - 7n"
            points.append(f"{{{at}}} {{{before}}} {{{at} + 0.2n}} {{{after}}}")
    return "\n+ ".join(points)


def deck_names():
    x, y, ch = schedule()
    return {"BOTP": level_pwl(x, y, 1), "BOTN": level_pwl(x, y, -1),
            "CH": chopper_pwl(ch), "CYCLES": str(CYCLES)}


# ---------------------------------------------------------------------------
# settling, gain and range
# ---------------------------------------------------------------------------
def settling(time, value, begin, end):
    """Slew rate (V/s) and time constant (s) of one phi2 step between begin and end."""
    inside = (time >= begin) & (time <= end)
    t, v = time[inside], value[inside]
    if t.size < 40:
        raise waves.WaveError("too few points in a settling window")
    step = v[-1] - v[0]
    if abs(step) < 1e-3:
        raise waves.WaveError(f"no step in the settling window ({step:.3g} V)")
    direction = np.sign(step)
    width = max(1, int(round(1e-9 / np.median(np.diff(t)))))
    slope = np.convolve(np.gradient(v, t), np.ones(width) / width, mode="same")
    fastest = int(np.argmax(direction * slope))
    slew = float(direction * slope[fastest])
    error = direction * (v[-1] - v)
    tail = (np.arange(t.size) > fastest) & (error < 0.3 * abs(step)) & (error > 0.02 * abs(step))
    if tail.sum() < 5:
        raise waves.WaveError("no exponential tail in a settling window")
    fit = np.polyfit(t[tail], np.log(error[tail]), 1)
    if fit[0] >= 0:
        raise waves.WaveError("the settling tail does not decay")
    return slew, -1.0 / fit[0]


def gain_and_range(levels, sums, drop_db=6.0, central=CENTRAL):
    """DC gain from the middle of a ramp, and the output level where it has fallen by drop_db."""
    levels, sums = np.asarray(levels), np.asarray(sums)
    middle = np.abs(levels) < central
    if middle.sum() < 3:
        raise waves.WaveError("fewer than three ramp points in the middle of the range")
    slope = np.polyfit(levels[middle], sums[middle], 1)[0]
    if slope == 0:
        raise waves.WaveError("the summing node does not follow the output")
    gain = 1.0 / abs(slope)
    moved = np.diff(levels)
    keep = np.abs(moved) > 0.02
    local = np.abs(moved[keep] / np.where(np.diff(sums)[keep] == 0, 1e-30, np.diff(sums)[keep]))
    at = ((levels[:-1] + levels[1:]) / 2)[keep]
    edges = []
    for side in (1, -1):
        order = np.argsort(side * at)
        reach, points = side * at[order], local[order]
        wanted = reach > 0
        reach, points = reach[wanted], points[wanted]
        limit = gain * 10 ** (-drop_db / 20)
        low = np.nonzero(points < limit)[0]
        if low.size == 0:
            continue
        k = low[0]
        if k == 0:
            edges.append(float(reach[0]))
            continue
        # linear in dB between the last point above the limit and the first below
        g0, g1 = np.log(points[k - 1]), np.log(points[k])
        share = (g0 - np.log(limit)) / (g0 - g1)
        edges.append(float(reach[k - 1] + share * (reach[k] - reach[k - 1])))
    if not edges:
        raise waves.WaveError("the ramp never reached the end of the output range")
    return gain, min(edges)


def clip_level(levels, sums, drop_db=CLIP_DB, central=CENTRAL):
    """Output level where the model clips: the drop_db point, or the largest level of
    the ramp where the OTA never fell that far, which it is known to hold."""
    try:
        return gain_and_range(levels, sums, drop_db, central)[1]
    except waves.WaveError as error:
        if "never reached" not in str(error):
            raise
        return float(np.abs(levels).max())


# ---------------------------------------------------------------------------
# whole record
# ---------------------------------------------------------------------------
def cycle_starts(table):
    """phi1 rises from cycle 0, with en rising inside cycle 0, and the period."""
    vdd = table["phi1"].max()
    starts = waves.crossings(table["time"], table["phi1"], vdd / 2)
    t_en = waves.crossings(table["time"], table["en"], vdd / 2)
    if len(t_en) != 1 or len(starts) < 2 or not starts[0] < t_en[0] < starts[1] + 1e-9:
        raise waves.WaveError("en does not rise at the start of cycle 1")
    if len(starts) < CYCLES:
        raise waves.WaveError(f"{len(starts)} cycles, {CYCLES} needed")
    return starts, float(np.median(np.diff(starts))), vdd


def analyse(path):
    table = waves.read_table(path, COLUMNS)
    starts, period, vdd = cycle_starts(table)
    time = table["time"]
    _, _, planned = schedule()

    ch = np.where(waves.sample(time, table["choa"], starts[:CYCLES] + period / 4) > vdd / 2, 1, -1)
    if np.any(ch[2:] != planned[2:]):
        raise waves.WaveError("the chopper did not follow the schedule")
    end_phi1 = waves.sample(time, table["v1"], starts[:CYCLES] + period / 2 - 13e-9)
    offset, residual = offset_post.offsets(end_phi1, ch, B1, UNCHOPPED, CHOPPED)
    first, last = CHOPPED
    flips = chopseq.transitions((ch[first:last + 1] > 0).astype(int))
    injection = residual * (last - first) / flips

    phi2 = [(starts[k] + period / 2, starts[k] + period - 13e-9) for k in range(CYCLES)]
    first_steps = [settling(time, table["v1"], *phi2[k]) for k in STEPS1]
    second_steps = [settling(time, table["v2"], *phi2[k]) for k in STEPS2]

    end_phi2 = starts[:CYCLES] + period - 13e-9
    first, last = RAMP
    # v2 ramps as v1 does; the cycles of OTA1's steps are left out, because at
    # ss OTA2's summing node had not settled there by the end of phi2
    ramps = {"1": slice(first, last + 1), "2": slice(first, last + 1)}
    ota = {}
    for name, cycles in ramps.items():
        levels = waves.sample(time, table["v" + name], end_phi2)[cycles]
        sums = waves.sample(time, table["sum" + name], end_phi2)[cycles]
        ota["a" + name], ota["range" + name] = gain_and_range(levels, sums, RANGE_DB)
        ota["clip" + name] = clip_level(levels, sums)
    return {
        "off": offset, "inj": injection,
        "sr1": float(np.mean([s for s, _ in first_steps])),
        "tau1": float(np.mean([t for _, t in first_steps])),
        "sr2": float(np.mean([s for s, _ in second_steps])),
        "tau2": float(np.mean([t for _, t in second_steps])),
        **ota, "period": period,
    }


def noise_floor(freq, density):
    """White input noise density (V^2/Hz): the lowest value from 100 kHz to 10 MHz."""
    span = (freq >= 1e5) & (freq <= 1e7)
    if not span.any():
        raise waves.WaveError("the noise record does not reach 100 kHz to 10 MHz")
    return float(np.min(density[span]))
