# ---------------------------------------------------------------------------
# model.py  behavioural modulator in Icarus, runs and offset path
# ---------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import numpy as np

from meas import chopseq, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / name for name in (
    "loop_pkg.sv", "loop_params.sv", "loop_clock.sv", "integ1_model.sv",
    "integ2_model.sv", "quantizer_model.sv", "tupchop_model.sv", "tupchop_track.sv",
)] + [ROOT / "rtl" / "chopgen.sv"]

# Units are SI, with differential volts, sr in V/s and tau and t2 in s. A gain
# of 0 is an ideal amplifier, and an sr, tau or range of 0 turns that limit off.
# square1 and cube1 bend OTA1's transfer of u = x - y as u (1 + square1 |u| +
# cube1 u^2). At a chopper transition v1 takes the gain step (1 + flip_gain)
# in either direction and the step b1 (flip_input x + flip_ref y) of the
# last transfer's input and reference.
DEFAULTS = {
    "vref":    0.9,
    "b1":      0.5,
    "b2":      0.25,
    "wx":      1.0,
    "w1":      4.0,
    "w2":      8.0,
    "a1":      0.0,
    "a2":      0.0,
    "range1":  0.0,
    "range2":  0.0,
    "sr1":     0.0,
    "tau1":    0.0,
    "sr2":     0.0,
    "tau2":    0.0,
    "t2":      112.07e-9,
    "off":     0.0,
    "inj":     0.0,
    "delta":   0.0,
    "ktc1":    0.0,
    "vn1":     0.0,
    "ktc2":    0.0,
    "cmp_off": 0.0,
    "seed":    1,
    "release": 0,
    "cycles":  65536,
    "square1":   0.0,
    "cube1":     0.0,
    "flip_gain":  0.0,
    "flip_input": 0.0,
    "flip_ref":   0.0,
}
INTEGERS = ("seed", "release", "cycles")

LOOP_COLUMNS = ("n", "bit", "x", "v1", "v2", "ch", "ct", "path")
TRACK_COLUMNS = ("n", "v1", "v2")
SIMULATION_LIMIT_S = 900


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# files
# ---------------------------------------------------------------------------
def parameters(**changes):
    """The defaults with some names changed."""
    unknown = sorted(set(changes) - set(DEFAULTS))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    return {**DEFAULTS, **changes}


def parameter_text(params):
    lines = []
    for name, value in params.items():
        try:
            number = float(value)
        except (TypeError, ValueError) as error:
            raise ModelError(f"{name} is not a number: {value!r}") from error
        if name in INTEGERS:
            if number != int(number):
                raise ModelError(f"{name} must be an integer, not {value}")
            lines.append(f"{name} {int(number)}")
        else:
            lines.append(f"{name} {number!r}")
    return "\n".join(lines) + "\n"


def read_table(path, columns, rows):
    """Output table of the model, checked for its header, row count and values."""
    path = pathlib.Path(path)
    header, data = waves.load_named(path, ModelError)
    if tuple(header) != tuple(columns):
        raise ModelError(f"{path}: header {' '.join(header)}, expected {' '.join(columns)}")
    if data.shape != (rows, len(columns)):
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {rows} of {len(columns)}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: values that are not finite")
    if not np.array_equal(data[:, 0], np.arange(rows)):
        raise ModelError(f"{path}: cycle numbers out of order")
    return {name: data[:, k] for k, name in enumerate(columns)}


# ---------------------------------------------------------------------------
# simulation
# ---------------------------------------------------------------------------
def compile_top(folder, top):
    """Compile one top into the run folder, so that runs in other folders never share it."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp are needed for the model")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", top, "-o", str(image)]
                         + [str(source) for source in SOURCES],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise ModelError(f"iverilog failed on {top}:\n{run.stderr.strip()}")
    return image


def simulate(folder, top, params, input_name, input_text):
    """Write the parameter and input files, run the top and return its log."""
    folder = pathlib.Path(folder)
    image = compile_top(folder, top)
    (folder / "params.txt").write_text(parameter_text(params))
    (folder / input_name).write_text(input_text)
    log = folder / f"{top}.log"
    try:
        with open(log, "w") as handle:
            run = subprocess.run(["vvp", "-n", image.name], cwd=folder, stdout=handle,
                                 stderr=subprocess.STDOUT, timeout=SIMULATION_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{top} did not finish in {SIMULATION_LIMIT_S} s") from error
    text = log.read_text(errors="replace")
    if run.returncode != 0 or "FATAL" in text:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise ModelError(f"{top} failed (exit {run.returncode}):\n{tail}")
    return text


def cycle_count(params):
    try:
        return int(params["cycles"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError("the parameters give no number of cycles") from error


def run_loop(folder, params, x):
    """Closed-loop model over params['cycles'] cycles of the input x (V, differential)."""
    x = np.asarray(x, dtype=float).ravel()
    cycles = cycle_count(params)
    text = "".join(f"{value!r}\n" for value in x.tolist())
    simulate(folder, "tupchop_model", params, "x.txt", text)
    table = read_table(pathlib.Path(folder) / "loop.txt", LOOP_COLUMNS, cycles)
    for name in ("n", "bit", "ch", "ct"):
        table[name] = table[name].astype(int)
    return table


def run_track(folder, params, x, y, ch, loads=None, v1_0=None, v2_0=None):
    """Open-loop integrators driven by x, y (V) and ch (+1/-1) per cycle. Where loads
    is true, v1 and v2 are set to v1_0 and v2_0 at the start of that cycle."""
    x, y, ch = (np.asarray(values, dtype=float).ravel() for values in (x, y, ch))
    count = len(x)
    loads = np.zeros(count, dtype=bool) if loads is None else np.asarray(loads, dtype=bool).ravel()
    v1_0, v2_0 = (np.zeros(count) if values is None else np.asarray(values, dtype=float).ravel()
                  for values in (v1_0, v2_0))
    lengths = {len(values) for values in (x, y, ch, loads, v1_0, v2_0)}
    if lengths != {count}:
        raise ModelError(f"the drive columns have unequal lengths {sorted(lengths)}")
    if not np.all(np.abs(ch) == 1):
        raise ModelError("ch must be +1 or -1")
    params = dict(params, cycles=count)
    rows = "".join(f"{x_n!r} {y_n!r} {int(ch_n)} {int(load)} {a!r} {b!r}\n" for x_n, y_n, ch_n, load, a, b
                   in zip(x.tolist(), y.tolist(), ch.tolist(), loads.tolist(), v1_0.tolist(), v2_0.tolist()))
    simulate(folder, "tupchop_track", params, "drive.txt", rows)
    table = read_table(pathlib.Path(folder) / "track.txt", TRACK_COLUMNS, count)
    table["n"] = table["n"].astype(int)
    return table


def release_for(ch):
    """Cycle at which chopgen leaves reset, so that the closed loop runs the sequence ch (+1/-1)."""
    ch = np.asarray(ch).ravel()
    reference = 2 * chopseq.sequence(16) - 1
    first_crossed = int(np.argmax(reference == -1))
    crossed = np.nonzero(ch != 1)[0]
    if len(crossed) == 0:
        raise ModelError("the chopper never leaves the straight state")
    release = int(crossed[0]) - first_crossed
    if release < 0 or not np.array_equal(ch[release:], 2 * chopseq.sequence(len(ch) - release) - 1):
        raise ModelError("the chopper states are not the reference sequence after any release")
    return release


# ---------------------------------------------------------------------------
# offset path
# ---------------------------------------------------------------------------
def welch(signal, segment):
    """Power spectrum averaged over Hann-windowed segments with half overlap, each
    segment's mean removed, in bins of fs/segment."""
    signal = np.asarray(signal, dtype=float)
    if segment < 8 or segment % 8:
        raise ModelError("the segment must be a multiple of 8 points")
    if len(signal) < 2 * segment:
        raise ModelError(f"{len(signal)} points are too few for {segment}-point segments")
    window = np.hanning(segment)
    starts = np.arange(0, len(signal) - segment + 1, segment // 2)
    frames = signal[starts[:, None] + np.arange(segment)]
    frames = (frames - frames.mean(axis=1, keepdims=True)) * window
    return (np.abs(np.fft.rfft(frames, axis=1)) ** 2).mean(axis=0) / np.sum(window ** 2)


def path_ratio_db(path, ch, off, segment=1024):
    """PSD of path over off^2 |2 - exp(-jwT)|^2 times the PSD of ch, at fs/4 and fs/8."""
    if off == 0:
        raise ModelError("the offset path needs a nonzero offset")
    path_psd = welch(path, segment)
    ch_psd = welch(ch, segment)
    ratio = {}
    for name, divider in (("fs4", 4), ("fs8", 8)):
        k = segment // divider
        omega = 2 * np.pi * k / segment
        shape = off ** 2 * np.abs(2 - np.exp(-1j * omega)) ** 2
        if ch_psd[k] <= 0 or path_psd[k] <= 0:
            raise ModelError(f"no power at {name}")
        ratio[name] = float(10 * np.log10(path_psd[k] / (shape * ch_psd[k])))
    return ratio


def offset_path_check(folder, off, cycles, segment=1024, release=8):
    """Offset-path spectrum and transition count of the closed-loop model at x = 0."""
    params = parameters(off=off, cycles=cycles, release=release)
    table = run_loop(folder, params, np.zeros(cycles))
    ch, ct = table["ch"], table["ct"]

    # the model's chopper against the reference sequence
    reference = chopseq.sequence(cycles - release)
    if np.any(ch[:release] != 1) or not np.array_equal(ch[release:], 2 * reference - 1):
        raise ModelError("the model's ch differs from the reference sequence")

    ratio = path_ratio_db(table["path"][release:], ch[release:], off, segment)
    return {
        "offset_path_fs4_db": ratio["fs4"],
        "offset_path_fs8_db": ratio["fs8"],
        "ct_count_error": int(ct[release:].sum()) - chopseq.transitions(reference),
        "ct_rate": float(ct[release:].mean()),
        "cycles": cycles,
    }
