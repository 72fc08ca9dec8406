# ---------------------------------------------------------------------------
# modulator_bench.py  block runs, transistors and model at one corner
# ---------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import sys

import numpy as np

from meas import blocks, chopseq, decks, density, model, modulator_post, sndr, steps, waves

BOLTZMANN = 1.380649e-23
C1 = 2e-12
C3 = 0.25e-12
VREF = 0.9
RATE = {1: 4.096e6, 0: 1.024e6}
BAND = {1: 16e3, 0: 4e3}
OFFSET_BOUND = 5e-3
RESIDUAL_BOUND = 200e-6
TONE_AMPLITUDE = 0.45
TONE_BIN = 47
RECORD = 2 ** 16
WARM_UP = 1024
SEED = 1
# One record's SNDR moves by about 1 dB with the noise seed, as much as the
# sndr row's margin, so every SNDR is pooled over four seeds.
SEEDS = (1, 2, 3, 4)

# transition deck's stimulus: C1 input per cycle and the chopper state
TRANSITION_INPUT = {21: 0.6, 33: -0.6, 34: -0.6}
TRANSITION_CYCLES = 40
# the step deck's terms that are printed
STEP_PRINTED = ("gain", "square", "cube", "flip_gain", "flip_delta", "flip_input", "flip_ref")
TRANSITION_READS = (23, 24, 25, 35, 36, 37)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# block runs
# ---------------------------------------------------------------------------
def block_parameters(folder, temperature, with_steps=True):
    """Model parameters from the block decks at this corner, their printed
    forms, and (with_steps, fast mode) OTA1's step error and transition terms
    fitted to the open-loop step deck, or None."""
    block_deck = decks.prepare("integ1_blocks", folder / "blocks", blocks.deck_names())
    transition_deck = decks.prepare("transition", folder / "transition")
    noise_deck = decks.prepare("flicker", folder / "noise")
    runs = [block_deck, transition_deck, noise_deck]
    if with_steps:
        runs.append(decks.prepare("steps", folder / "steps", steps.stimulus_names()))

    log = decks.run_all(runs)[1]
    measured = blocks.analyse(folder / "blocks" / "blocks.dat")
    delta = decks.echoed(log, "delta")
    leak = decks.echoed(log, "leak_per_cycle")
    noise = waves.read_table(folder / "noise" / "flicker.dat", ["frequency", "inoise"])
    floor = blocks.noise_floor(noise["frequency"], noise["inoise"] ** 2)

    kelvin = temperature + 273.15
    params = dict(model.DEFAULTS)
    params.update({key: measured[key] for key in
                   ("a1", "a2", "sr1", "tau1", "sr2", "tau2", "off", "inj")})
    params.update({
        "range1": measured["clip1"],
        "range2": measured["clip2"],
        "delta": delta,
        "t2": measured["period"] / 2 - 11e-9,
        "ktc1": math.sqrt(4 * BOLTZMANN * kelvin / C1),
        "vn1": math.sqrt(floor / (4 * measured["tau1"])),
        "ktc2": math.sqrt(4 * BOLTZMANN * kelvin / C3),
        "seed": SEED,
    })
    printed = {
        "ota1_gain_db": 20 * math.log10(params["a1"]),
        "ota2_gain_db": 20 * math.log10(params["a2"]),
        "ota1_range_v": measured["range1"],
        "ota2_range_v": measured["range2"],
        "ota1_clip_v": measured["clip1"],
        "ota2_clip_v": measured["clip2"],
        "ota1_slew_v_per_us": params["sr1"] * 1e-6,
        "ota1_tau_ns": params["tau1"] * 1e9,
        "ota2_slew_v_per_us": params["sr2"] * 1e-6,
        "ota2_tau_ns": params["tau2"] * 1e9,
        "ota1_offset_mv": params["off"] * 1e3,
        "injection_uv": params["inj"] * 1e6,
        "transition_delta": delta,
        "leak_per_cycle": leak,
        "ota1_noise_nv_rthz": math.sqrt(floor) * 1e9,
        "ota1_noise_uv": params["vn1"] * 1e6,
        "ktc1_uv": params["ktc1"] * 1e6,
        "settling_ns": params["t2"] * 1e9,
    }
    terms = None
    if with_steps:
        terms, left = steps.fit(steps.record(folder / "steps" / "steps.dat"))
        printed.update({f"block_step_{name}": terms[name] for name in STEP_PRINTED})
        printed["block_step_fit_rms_mv"] = left * 1e3
        printed["block_step_shortfall_high_mv"] = steps.shortfall(terms, TONE_AMPLITUDE + VREF) * 1e3
    return params, printed, terms


# ---------------------------------------------------------------------------
# model against the transition deck
# ---------------------------------------------------------------------------
def transition_stimulus():
    x = np.zeros(TRANSITION_CYCLES)
    for cycle, value in TRANSITION_INPUT.items():
        x[cycle] = value
    cycle = np.arange(TRANSITION_CYCLES)
    ch = np.where((cycle >= 25) & (cycle < 29) | (cycle >= 37), -1, 1)
    return x, np.zeros(TRANSITION_CYCLES), ch


def delta_from_samples(v):
    """delta read as the transition deck reads it, from v1 at cycles 23, 24, 25, 35, 36, 37."""
    a23, a24, a25, b35, b36, b37 = (v[k] for k in TRANSITION_READS)
    leak = (a24 - b36) / (a23 - b35)
    flip = (a25 - b37) / (a24 - b36)
    return leak / flip - 1


def delta_misfit(model_delta, deck_delta):
    """Difference over what is allowed: 10 % of the deck's delta or 2e-5, the larger."""
    return abs(model_delta - deck_delta) / max(0.1 * abs(deck_delta), 2e-5)


def model_delta(folder, params):
    x, y, ch = transition_stimulus()
    loads = np.zeros(TRANSITION_CYCLES, dtype=bool)
    run = model.run_track(folder, dict(params, ktc1=0.0, vn1=0.0, ktc2=0.0),
                          x, y, ch, loads, np.zeros(TRANSITION_CYCLES), np.zeros(TRANSITION_CYCLES))
    return delta_from_samples(run["v1"])


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------
def tone(speed):
    rate = RATE[speed]
    frequency = TONE_BIN * rate / RECORD
    n = np.arange(RECORD + WARM_UP)
    return TONE_AMPLITUDE * np.sin(2 * np.pi * frequency * n / rate), frequency


def model_sndr(folder, params, speed, band):
    """SNDR of the long records pooled over SEEDS, seed 1's own SNDR, and the
    largest differential v1 anywhere in them."""
    x, frequency = tone(speed)
    found, peak = [], 0.0
    for seed in SEEDS:
        run = model.run_loop(folder, dict(params, cycles=len(x), seed=seed), x)
        bits = 2.0 * run["bit"][WARM_UP:] - 1.0
        found.append(sndr.analyse(bits, RATE[speed], band, tone_hz=frequency))
        peak = max(peak, float(np.max(np.abs(run["v1"]))))
    return sndr.pooled(found), found[0]["sndr_db"], peak


def range_margin(ota_range, v1_peak):
    """How far OTA1's 6 dB range lies beyond the model's largest v1, in percent."""
    if not v1_peak > 0:
        raise BenchError("the model's v1 never left zero")
    return 100.0 * (ota_range / v1_peak - 1.0)


def transition_rate(edges=4 * 4092):
    """Mean ct of the chopper sequence, four LFSR periods of blocks."""
    return chopseq.transitions(chopseq.sequence(edges)) / (edges - 1)


def bound_parameters(params):
    """OTA1's unchopped offset at its 5 mV bound and the injection that gives 200 uV."""
    return dict(params, off=OFFSET_BOUND, inj=RESIDUAL_BOUND / transition_rate())


def lowest(*figures):
    return min(figures)


def model_sndr_pair(folder, params, speed, band, prefix):
    """Pooled and seed 1's SNDR at the corner's own parameters and at the bounds,
    under names that start with prefix, and the largest v1 of all the records."""
    own, own_first, own_peak = model_sndr(folder, params, speed, band)
    bound, bound_first, bound_peak = model_sndr(folder, bound_parameters(params), speed, band)
    figures = {f"{prefix}_own_db": own, f"{prefix}_bound_db": bound,
               f"{prefix}_own_seed1_db": own_first, f"{prefix}_bound_seed1_db": bound_first}
    return figures, max(own_peak, bound_peak)


# ---------------------------------------------------------------------------
# OTA1's own steps at a -6 dBFS tone
# ---------------------------------------------------------------------------
def step_parameters(params, terms):
    """The block runs' parameters with the step error and transition terms of the
    transistors' steps. Their signed step replaces the transition deck's delta,
    which cannot tell a signed step from one of either direction."""
    return dict(params, square1=terms["square"], cube1=terms["cube"],
                flip_gain=terms["flip_gain"], flip_input=terms["flip_input"],
                flip_ref=terms["flip_ref"], delta=terms["flip_delta"])


def step_figures(folder, params, path, speed):
    terms, left = steps.fit(steps.record(path, speed))
    found, _ = model_sndr_pair(folder, step_parameters(params, terms), speed, BAND[speed], "sndr_steps")
    result = {f"step_{name}": value for name, value in terms.items()}
    result.update({
        "step_fit_rms_mv": left * 1e3,
        "step_shortfall_low_mv": steps.shortfall(terms, TONE_AMPLITUDE) * 1e3,
        "step_shortfall_high_mv": steps.shortfall(terms, TONE_AMPLITUDE + VREF) * 1e3,
    })
    result.update(found)
    result["sndr_steps_db"] = lowest(found["sndr_steps_own_db"], found["sndr_steps_bound_db"])
    return result


# ---------------------------------------------------------------------------
# model beside the transistors
# ---------------------------------------------------------------------------
def transistor_record(path):
    """Per-cycle input, bits, chopper state and integrator states of the transistor run."""
    table = waves.read_table(path, modulator_post.COLUMNS)
    starts, period, vdd, _ = modulator_post.cycles(table)
    # cycles 0 .. last-1 of the windows
    count = max(last for _, last in modulator_post.WINDOWS)
    if len(starts) < count:
        raise BenchError(f"{len(starts)} cycles after en, {count} needed")
    time = table["time"]
    starts = starts[:count]
    bits = waves.sample(time, table["bs"], starts + 0.75 * period) > vdd / 2
    state = waves.sample(time, table["choa"], starts + period / 4) > vdd / 2

    def differential(name, at):
        return waves.sample(time, table[name + "p"], at) - waves.sample(time, table[name + "n"], at)

    # states at the end of phi2 of the cycle before, ahead of the interphase
    # in which the output chopper moves and kicks v1
    before = starts - 12e-9
    return {
        "x": waves.sample(time, table["x"], starts + 0.25 * period),
        "ref": waves.sample(time, table["ref"], starts + 0.25 * period),
        "bit": bits.astype(int),
        "ch": np.where(state, 1, -1),
        "v1": differential("v1", before), "v2": differential("v2", before),
    }


def agreement(folder, params, record):
    """Largest density difference of model and transistors over the three windows, % FS."""
    run = model.run_loop(folder, dict(params, cycles=len(record["x"]),
                                      release=model.release_for(record["ch"])), record["x"])
    if np.any(run["ch"] != record["ch"]):
        raise BenchError("the model's chopper sequence differs from the transistors'")
    worst = 0.0
    for first, last in modulator_post.WINDOWS:
        difference = density.density(run["bit"][first:last]) - density.density(record["bit"][first:last])
        worst = max(worst, 100.0 * abs(difference))
    return worst


def tracking(folder, params, record):
    """rms and largest difference of v1 and v2, model driven by the transistors' bits."""
    count = len(record["x"])
    loads = np.zeros(count, dtype=bool)
    for first, _ in modulator_post.WINDOWS:
        loads[first] = True
    y = np.where(record["bit"] > 0, 1.0, -1.0) * record["ref"]
    run = model.run_track(folder, dict(params, ktc1=0.0, vn1=0.0, ktc2=0.0), record["x"], y,
                          record["ch"], loads, record["v1"], record["v2"])
    figures = {}
    for name in ("v1", "v2"):
        rms_pct, peak_pct = 0.0, 0.0
        for first, last in modulator_post.WINDOWS:
            # the model's state entering cycle k against the transistors' at the
            # end of phi2 of cycle k - 1; the first cycle is the loaded one
            model_state = run[name][first + 1:last]
            transistor = record[name][first + 1:last]
            scale = np.sqrt(np.mean(transistor ** 2))
            difference = model_state - transistor
            rms_pct = max(rms_pct, 100.0 * np.sqrt(np.mean(difference ** 2)) / scale)
            peak_pct = max(peak_pct, 100.0 * np.abs(difference).max() / scale)
        figures[f"track_{name}_rms_pct"] = rms_pct
        figures[f"track_{name}_peak_pct"] = peak_pct
    return figures


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------
def transistor_deck(folder, bench="modulator"):
    deck = decks.prepare(bench, folder / bench)
    logic = decks.copy_logic(folder / bench)
    text = deck.read_text().replace(str(decks.ROOT / "build" / "chopgen.vvp"), logic.name)
    deck.write_text(text)
    return deck


def figures(folder, with_transistors):
    speed = 1 if float(os.environ.get("SIGNOFF_SPEED", "1")) > 0.5 else 0
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    result = {}

    # The tone runs in fast mode alone, where the SNDR rows apply.
    transistor_decks = []
    if with_transistors:
        transistor_decks.append(transistor_deck(folder))
        if speed == 1:
            transistor_decks.append(transistor_deck(folder, "tone"))
    running = [(decks.start(deck), deck) for deck in transistor_decks]
    try:
        plain, printed, terms = block_parameters(folder, temperature, with_steps=speed == 1)
    finally:
        for process, deck in running:
            decks.finish(process, deck)
    result.update(printed)

    # the model's delta against the transition deck's, on the block parameters
    model_folder = folder / "model"
    result["delta_model"] = model_delta(model_folder, plain)
    result["delta_misfit"] = delta_misfit(result["delta_model"], plain["delta"])
    params = plain if terms is None else step_parameters(plain, terms)

    # each mode's SNDR in its own band only
    prefix = "sndr" if speed == 1 else "sndr_4k"
    found, peak = model_sndr_pair(model_folder, params, speed, BAND[speed], prefix)
    result.update(found)
    result[f"{prefix}_db"] = lowest(found[f"{prefix}_own_db"], found[f"{prefix}_bound_db"])
    result["v1_model_peak_v"] = peak
    result["v1_range_margin_pct"] = range_margin(printed["ota1_range_v"], peak)

    if with_transistors:
        path = folder / "modulator" / "modulator.dat"
        result.update(modulator_post.analyse(path))
        record = transistor_record(path)
        result["agreement_pct_fs"] = agreement(model_folder, params, record)
        result.update(tracking(model_folder, params, record))
        if speed == 1:
            result.update(step_figures(model_folder, plain, folder / "tone" / "tone.dat", speed))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="block runs and model only")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        result = figures(folder, not arguments.model)
    except (decks.DeckError, waves.WaveError, model.ModelError, sndr.SndrError,
            steps.StepError, BenchError, OSError) as error:
        print(f"modulator_bench: {error}", file=sys.stderr)
        return 1
    decks.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
