# ---------------------------------------------------------------------------
# steps.py  per-cycle steps of v1 and their error terms
# ---------------------------------------------------------------------------
import numpy as np

from meas import chopseq, modulator_post, waves

B1 = 0.5
FIRST = 40
PHASE_HIGH = {1: 111.07e-9, 0: 477.28e-9}
# v1 and x are read 4 ns before phi1 falls, so that the linearised record's
# 2 ns points never straddle the latch's kick at the fall. The slope term
# takes up where x was really sampled.
READ_BEFORE_FALL = 4e-9

# Regressors of the step v1(k+1) - v1(k), with u = x(k) - y(k), ch and ct of
# cycle k + 1 (the chopper moves after phi2 of cycle k) and w = v1(k) + b1 u,
# the state that the transition meets:
#   gain        b1 u                 transfer gain (1 + error)
#   square      b1 u |u|             odd step error
#   cube        b1 u^3               odd step error
#   signed      ch(k) b1 u           transfer gain by chopper state
#   slope       b1 dx/dn             instant at which x is sampled, in cycles
#   leak        v1                   leakage per cycle (negative)
#   offset      ch(k)                chopped offset in the transfer
#   static      1                    unchopped residue
#   flip        ct                   injection at a transition
#   flip_sign   ct ch                offset step at a transition
#   flip_gain   ct w                 gain step on v1, either direction
#   flip_delta  ct ch w              gain step on v1, by the state entered
#   flip_input  ct b1 x              step by the last input at a transition
#   flip_ref    ct b1 y              step by the last reference at a transition
TERMS = ("gain", "square", "cube", "signed", "slope", "leak", "offset", "static", "flip", "flip_sign",
         "flip_gain", "flip_delta", "flip_input", "flip_ref")


class StepError(ValueError):
    pass


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------
def record(path, speed=1):
    """Input, reference, bit, chopper state and v1 (end of phi1) per cycle of a run."""
    table = waves.read_table(path, modulator_post.COLUMNS)
    starts, period, vdd, _ = modulator_post.cycles(table)
    time = table["time"]
    starts = starts[starts + period < time[-1]]
    read = starts + PHASE_HIGH[speed] - READ_BEFORE_FALL
    v1 = waves.sample(time, table["v1p"], read) - waves.sample(time, table["v1n"], read)
    bit = waves.sample(time, table["bs"], starts + 0.75 * period) > vdd / 2
    ref = waves.sample(time, table["ref"], read)
    return {
        "x": waves.sample(time, table["x"], read),
        "y": np.where(bit, 1.0, -1.0) * ref,
        "ch": np.where(waves.sample(time, table["choa"], starts + period / 4) > vdd / 2, 1, -1),
        "v1": v1,
    }


# ---------------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------------
def regressors(x, y, ch, v1):
    """Columns of TERMS for the steps from cycle k to k + 1, and the steps."""
    x, y, ch, v1 = (np.asarray(values, dtype=float) for values in (x, y, ch, v1))
    if len({len(x), len(y), len(ch), len(v1)}) != 1:
        raise StepError("the record's columns have unequal lengths")
    if not np.all(np.abs(ch) == 1):
        raise StepError("ch must be +1 or -1")
    u = (x - y)[:-1]
    now, after, state, last_x, last_y = ch[:-1], ch[1:], v1[:-1], x[:-1], y[:-1]
    ct = (1 - now * after) / 2
    met = state + B1 * u
    columns = {
        "gain": B1 * u, "square": B1 * u * np.abs(u), "cube": B1 * u ** 3,
        "signed": now * B1 * u, "slope": B1 * np.gradient(x)[:-1], "leak": state, "offset": now, "static": np.ones_like(u),
        "flip": ct, "flip_sign": ct * after, "flip_gain": ct * met,
        "flip_delta": ct * after * met, "flip_input": ct * B1 * last_x,
        "flip_ref": ct * B1 * last_y,
    }
    return np.column_stack([columns[name] for name in TERMS]), np.diff(v1)


def fit(rec, first=FIRST):
    """Least-squares terms of the steps from cycle first on, and the rms left over."""
    matrix, steps = regressors(rec["x"], rec["y"], rec["ch"], rec["v1"])
    matrix, steps = matrix[first:], steps[first:]
    if len(steps) < 4 * len(TERMS):
        raise StepError(f"{len(steps)} steps are too few for {len(TERMS)} terms")
    ct = matrix[:, TERMS.index("flip")]
    u = matrix[:, TERMS.index("gain")] / B1
    if ct.sum() < 10:
        raise StepError(f"{int(ct.sum())} chopper transitions, too few to fit")
    if np.ptp(np.abs(u)) < 0.5:
        raise StepError("the steps do not cover the range of x - y")
    scale = np.sqrt(np.mean(matrix ** 2, axis=0))
    if np.any(scale == 0):
        raise StepError("a term never occurs in the record")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, steps, rcond=None)
    if rank < len(TERMS):
        raise StepError("the terms are not separable in this record")
    terms = dict(zip(TERMS, solution / scale))
    terms["gain"] -= 1.0
    terms["leak"] = -terms["leak"]
    left = steps - matrix @ (solution / scale)
    return terms, float(np.sqrt(np.mean(left ** 2)))


def shortfall(terms, u):
    """How far the step at x - y = u falls short of b1 u (V)."""
    return -B1 * u * (terms["gain"] + terms["square"] * abs(u) + terms["cube"] * u ** 2)


# ---------------------------------------------------------------------------
# stimulus of the open-loop block deck (bench/steps.sp)
# ---------------------------------------------------------------------------
# Fast mode only, as in bench/sources.inc: cycle j of the deck starts when
# phi1 rises at TDEL + j TPER, en rises with cycle 1, and cycle k of the
# record is cycle k + 1 of the deck.
TPER = 244.140625e-9
TDEL = 5e-9
TWIDE = TPER / 2 - 12e-9
VREF = 0.9
INPUT_PEAK = 0.45
STIMULUS_CYCLES = 120
STIMULUS_SEED = 19


def ideal_bits(x):
    """Bits (+1/-1) of the datasheet's ideal loop on x:
    q = x + 4 v1 + 8 v2, y = sign(q) Vref, v1 += b1 (x - y), v2 += b2 v1."""
    v1 = v2 = 0.0
    bits = []
    for value in x:
        bit = 1 if value + 4 * v1 + 8 * v2 >= 0 else -1
        v1, v2 = v1 + B1 * (value - bit * VREF), v2 + 0.25 * v1
        bits.append(bit)
    return np.array(bits)


def stimulus(cycles=STIMULUS_CYCLES, first=FIRST, seed=STIMULUS_SEED):
    """Input, bit and chopper state (+1 straight) of each record cycle: no
    input for the first cycles, while the bias and common modes settle, then
    inputs drawn uniformly within -6 dBFS."""
    if cycles < first + 4 * len(TERMS):
        raise StepError(f"{cycles} cycles leave too few steps after cycle {first}")
    x = np.zeros(cycles)
    x[first:] = np.random.default_rng(seed).uniform(-INPUT_PEAK, INPUT_PEAK, cycles - first)
    ch = 2 * chopseq.sequence(cycles) - 1
    return x, ideal_bits(x), ch


def pwl(times, values, edge):
    """A PWL list that holds each value from its time on, with edges of the given length."""
    points = [(0.0, values[0])]
    for time, before, after in zip(times[1:], values[:-1], values[1:]):
        if after != before:
            points += [(time, before), (time + edge, after)]
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def stimulus_names(cycles=STIMULUS_CYCLES):
    """The PWL sources of bench/steps.sp. x changes in the middle of the phi2
    before its cycle, the bit 6 ns after phi1 falls (the latch's output is valid
    from 5 ns), and the chopper 7 ns before phi1 rises, as in the transition deck."""
    x, bits, ch = stimulus(cycles)
    start = TDEL + TPER * (np.arange(cycles) + 1)
    # cycle 0 of the deck (en low) holds the first values
    x_at = np.concatenate([[0.0], start - TPER / 4])
    bit_at = np.concatenate([[0.0], start + TWIDE + 6e-9])
    ch_at = np.concatenate([[0.0], start - 7e-9])
    x, bits, ch = (np.concatenate([[values[0]], values]) for values in (x, bits, ch))
    level = lambda values: ["{vdd}" if value > 0 else "0" for value in values]
    return {
        "INP": pwl(x_at, [f"{0.9 + value / 2:.6f}" for value in x], 1e-9),
        "INN": pwl(x_at, [f"{0.9 - value / 2:.6f}" for value in x], 1e-9),
        "BIT": pwl(bit_at, level(bits), 0.5e-9),
        "BITB": pwl(bit_at, level(-bits), 0.5e-9),
        "CH": pwl(ch_at, level(ch), 0.2e-9),
    }
