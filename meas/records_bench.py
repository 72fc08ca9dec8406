# ---------------------------------------------------------------------------
# records_bench.py  long model records at one corner
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import sys

import numpy as np

from meas import decks, density, model, modulator_bench, modulator_post, sndr, waves

SPEED = 1
FULL_SCALE = modulator_bench.VREF
HALF_SCALE_DBFS = 20 * math.log10(modulator_bench.TONE_AMPLITUDE / FULL_SCALE)
LEVELS_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, HALF_SCALE_DBFS, -3, -1, 0)
DELTAS = (0.0, 2.5e-4, 5e-4, 1e-3, 2e-3, 5e-3, 1e-2)
OFFSETS_MV = (0.0, 1.0, 2.0, 5.0, 10.0, 20.0)
SEEDS = modulator_bench.SEEDS

# modulator deck's DC record: inputs, the cycles at which they change, and the
# cycle at which chopgen leaves reset there (the same at tt, ss and ff)
DC_INPUTS_FS = (0.70, 0.13, -0.37)
DC_CHANGES = (176, 312)
DC_RELEASE = 2

# noise-limited points of a level sweep
LINEAR_FLOOR_DB = 10.0
LINEAR_MARGIN_DB = 10.0
SLOPE_TOLERANCE = 0.1
FEWEST_LINEAR = 3

SWEEPS = ("level", "bound", "delta", "offset")
COLUMNS = ("sweep", "setting", "sndr_db", "sndr_seed1_db")
TABLE = "records.txt"
SPECTRUM = "spectrum.npz"


class RecordError(ValueError):
    pass


# ---------------------------------------------------------------------------
# stimulus and runs
# ---------------------------------------------------------------------------
def amplitude(level_dbfs):
    """Peak differential input in V for a level in dB below the reference."""
    return FULL_SCALE * 10 ** (level_dbfs / 20)


def tone(level_dbfs, speed=SPEED):
    """The modulator bench's own tone, scaled to the level."""
    x, frequency = modulator_bench.tone(speed)
    return x * (amplitude(level_dbfs) / modulator_bench.TONE_AMPLITUDE), frequency


def bitstream(folder, params, level_dbfs, speed=SPEED):
    x, frequency = tone(level_dbfs, speed)
    run = model.run_loop(folder, dict(params, cycles=len(x)), x)
    return 2.0 * run["bit"][modulator_bench.WARM_UP:] - 1.0, frequency


def analyse(bits, frequency, speed=SPEED):
    return sndr.analyse(bits, modulator_bench.RATE[speed], modulator_bench.BAND[speed],
                        tone_hz=frequency)


def point(folder, params, level_dbfs):
    """Pooled SNDR over SEEDS, seed 1's own SNDR, and seed 1's bit stream.

    One record's SNDR moves by about 1 dB with the noise seed or with a
    change of a parameter in its sixth digit, so every point is also read
    over four seeds."""
    results, first = [], None
    for seed in SEEDS:
        bits, frequency = bitstream(folder, dict(params, seed=seed), level_dbfs)
        results.append(analyse(bits, frequency))
        if first is None:
            first = bits
    return sndr.pooled(results), results[0]["sndr_db"], first


def dc_record():
    """Differential input per cycle of the modulator deck's three DC windows."""
    cycles = max(last for _, last in modulator_post.WINDOWS)
    edges = (0,) + DC_CHANGES + (cycles,)
    x = np.empty(cycles)
    for value, first, last in zip(DC_INPUTS_FS, edges[:-1], edges[1:]):
        x[first:last] = value * FULL_SCALE
    return x


def dc_densities(folder, params):
    x = dc_record()
    run = model.run_loop(folder, dict(params, cycles=len(x), release=DC_RELEASE), x)
    return [density.density(run["bit"][first:last]) for first, last in modulator_post.WINDOWS]


# ---------------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------------
def spectrum(bits, fs):
    """Power per bin of the bit stream in dB of a full-scale sine, 7-term window."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 16 or not np.all(np.isfinite(bits)):
        raise RecordError("the bit stream must be one finite record")
    weights = sndr.window(len(bits))
    power = 4 * np.abs(np.fft.rfft(bits * weights)) ** 2 / weights.sum() ** 2
    frequency = np.arange(len(power)) * fs / len(bits)
    return frequency, 10 * np.log10(np.maximum(power, 1e-30))


# ---------------------------------------------------------------------------
# SNDR against level
# ---------------------------------------------------------------------------
def reading(levels_dbfs, sndr_db):
    """Peak SNDR and dynamic range of an SNDR-against-level record.

    The dynamic range is read from a line of unit slope through the
    noise-limited points, those at least LINEAR_MARGIN_DB below the peak's
    level and at least LINEAR_FLOOR_DB of SNDR. The level at which that line
    reaches 0 dB is the smallest input, and the dynamic range is its distance
    from full scale."""
    levels = np.asarray(levels_dbfs, dtype=float)
    values = np.asarray(sndr_db, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape:
        raise RecordError("levels and SNDR must be two records of one length")
    if len(levels) < FEWEST_LINEAR + 1:
        raise RecordError(f"{len(levels)} levels are too few")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise RecordError("levels or SNDR that are not finite")
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(np.diff(levels) == 0):
        raise RecordError("a level is given twice")

    peak = int(np.argmax(values))
    linear = (levels <= levels[peak] - LINEAR_MARGIN_DB) & (values >= LINEAR_FLOOR_DB)
    if np.count_nonzero(linear) < FEWEST_LINEAR:
        raise RecordError(f"{np.count_nonzero(linear)} noise-limited points, "
                          f"{FEWEST_LINEAR} needed")
    slope = float(np.polyfit(levels[linear], values[linear], 1)[0])
    if abs(slope - 1) > SLOPE_TOLERANCE:
        raise RecordError(f"SNDR rises {slope:.3f} dB per dB below the peak, not 1")
    intercept = float(np.mean(values[linear] - levels[linear]))
    return {
        "peak_sndr_db": float(values[peak]),
        "peak_level_dbfs": float(levels[peak]),
        "zero_level_dbfs": -intercept,
        "dynamic_range_db": intercept,
        "linear_slope": slope,
        "linear_points": int(np.count_nonzero(linear)),
    }


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
def write_records(path, rows):
    lines = [f"{COLUMNS[0]:<8} {COLUMNS[1]:>12} {COLUMNS[2]:>10} {COLUMNS[3]:>14}"]
    for sweep, setting, value, first in rows:
        lines.append(f"{sweep:<8} {setting:>12.6g} {value:>10.4f} {first:>14.4f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_records(path):
    """Settings, pooled SNDR and seed 1's SNDR of each sweep, in the table's order."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise RecordError(f"{path}: header is not {' '.join(COLUMNS)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS) or fields[0] not in SWEEPS:
            raise RecordError(f"{path}: line {number} is not a sweep, a setting and two SNDRs")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise RecordError(f"{path}: line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: line {number} holds a value that is not finite")
        found.setdefault(fields[0], []).append(values)
    if "level" not in found:
        raise RecordError(f"{path}: no level sweep")
    return {sweep: tuple(np.array(column) for column in zip(*rows)) for sweep, rows in found.items()}


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------
def level_name(level_dbfs):
    whole = int(round(level_dbfs))
    return f"m{-whole}" if whole < 0 else f"{whole}"


def level_sweep(folder, params, sweep, rows, result):
    pooled_db = []
    for level in LEVELS_DBFS:
        value, first, bits = point(folder, params, level)
        pooled_db.append(value)
        rows.append((sweep, level, value, first))
        result[f"sndr_{sweep}_{level_name(level)}_db"] = value
        if level == HALF_SCALE_DBFS:
            result[f"sndr_{'own' if sweep == 'level' else sweep}_db"] = first
            half_scale = bits
    return pooled_db, half_scale


def figures(folder):
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    plain, printed, terms = modulator_bench.block_parameters(folder, temperature)
    params = modulator_bench.step_parameters(plain, terms)
    result = dict(printed)
    model_folder = folder / "model"
    rows = []

    # level sweeps at the corner's own parameters and at the bounds
    own_db, bits = level_sweep(model_folder, params, "level", rows, result)
    bound_db, _ = level_sweep(model_folder, modulator_bench.bound_parameters(params), "bound",
                              rows, result)
    result["sndr_db"] = modulator_bench.lowest(result["sndr_own_db"], result["sndr_bound_db"])
    frequency, power = spectrum(bits, modulator_bench.RATE[SPEED])
    np.savez_compressed(folder / SPECTRUM, frequency_hz=frequency.astype(np.float32),
                        power_dbfs=power.astype(np.float32), level_dbfs=HALF_SCALE_DBFS,
                        tone_hz=tone(HALF_SCALE_DBFS)[1])

    # delta and OTA1's unchopped offset at half scale
    for delta in DELTAS:
        value, first, _ = point(model_folder, dict(params, delta=delta), HALF_SCALE_DBFS)
        rows.append(("delta", delta, value, first))
        result[f"sndr_delta_{round(delta * 1e6)}ppm_db"] = value
    for offset in OFFSETS_MV:
        value, first, _ = point(model_folder, dict(params, off=offset * 1e-3), HALF_SCALE_DBFS)
        rows.append(("offset", offset, value, first))
        result[f"sndr_offset_{round(offset)}mv_db"] = value

    # densities at the modulator deck's DC inputs
    for number, value in enumerate(dc_densities(model_folder, params), 1):
        result[f"model_density{number}"] = value

    # The table is written ahead of the readings, so that a record that cannot
    # be read is still kept.
    write_records(folder / TABLE, rows)
    result.update(reading(LEVELS_DBFS, own_db))
    result.update({f"bound_{name}": value for name, value in reading(LEVELS_DBFS, bound_db).items()})
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        result = figures(folder)
    except (decks.DeckError, waves.WaveError, model.ModelError, sndr.SndrError,
            modulator_bench.BenchError, RecordError, OSError) as error:
        print(f"records_bench: {error}", file=sys.stderr)
        return 1
    decks.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
