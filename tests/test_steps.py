# ---------------------------------------------------------------------------
# test_steps.py  fit of v1's per-cycle steps
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import chopseq, modulator_bench, modulator_post, steps
from meas.steps import StepError

TERMS = {"gain": -1.5e-3, "square": 2.0e-3, "cube": -1.2e-3, "flip_gain": -2.5e-4,
         "flip_delta": 1.0e-4, "flip_input": -1.0e-4, "flip_ref": 5.0e-4}


def integrator(terms, cycles=200, noise=0.0, seed=3):
    """v1 of the loop equations with the fit's terms, from a -6 dBFS tone."""
    rng = np.random.default_rng(seed)
    n = np.arange(cycles)
    x = 0.45 * np.cos(2 * np.pi * (n - 56) / 256)
    ch = 2 * chopseq.sequence(cycles) - 1
    v1, v2 = np.zeros(cycles), 0.0
    y = np.zeros(cycles)
    for k in range(cycles - 1):
        y[k] = 0.9 if x[k] + 4 * v1[k] + 8 * v2 >= 0 else -0.9
        u = x[k] - y[k]
        transfer = 0.5 * u
        step = transfer * (1 + terms["gain"] + terms["square"] * abs(u) + terms["cube"] * u * u)
        if ch[k + 1] != ch[k]:
            gain = terms["flip_gain"] + terms["flip_delta"] * ch[k + 1]
            step += gain * (v1[k] + transfer) \
                + 0.5 * (terms["flip_input"] * x[k] + terms["flip_ref"] * y[k])
        v2 += 0.25 * v1[k]
        v1[k + 1] = v1[k] + step + noise * rng.standard_normal()
    y[-1] = 0.9
    return {"x": x, "y": y, "ch": ch, "v1": v1}


def test_fit_finds_every_term():
    found, left = steps.fit(integrator(TERMS))
    for name, value in TERMS.items():
        assert found[name] == pytest.approx(value, rel=0.03, abs=2e-6), name
    assert left < 1e-9


@pytest.mark.parametrize("name", ["flip_ref", "flip_gain", "square"])
def test_fit_keeps_the_sign(name):
    flipped = dict(TERMS, **{name: -TERMS[name]})
    found, _ = steps.fit(integrator(flipped))
    assert found[name] == pytest.approx(-TERMS[name], rel=0.03)


def test_fit_reads_an_ideal_integrator_as_zero():
    found, _ = steps.fit(integrator(dict.fromkeys(TERMS, 0.0)))
    assert max(abs(value) for value in found.values()) < 1e-9


def test_fit_through_read_noise():
    found, left = steps.fit(integrator(TERMS, noise=20e-6))
    assert found["flip_ref"] == pytest.approx(TERMS["flip_ref"], rel=0.2)
    assert 10e-6 < left < 40e-6


def test_shortfall_of_known_terms():
    terms = {"gain": -1e-3, "square": 0.0, "cube": 0.0}
    assert steps.shortfall(terms, 1.0) == pytest.approx(0.5e-3)
    terms = {"gain": 0.0, "square": -2e-3, "cube": 0.0}
    assert steps.shortfall(terms, 0.5) == pytest.approx(0.25e-3)
    assert steps.shortfall(terms, -0.5) == pytest.approx(-0.25e-3)


def test_short_record_fails():
    record = {key: value[:60] for key, value in integrator(TERMS).items()}
    with pytest.raises(StepError):
        steps.fit(record)


def test_narrow_input_fails():
    record = integrator(TERMS)
    record["x"] = np.zeros_like(record["x"])
    record["y"] = np.full_like(record["x"], 0.9)
    with pytest.raises(StepError):
        steps.fit(record)


def test_unchopped_record_fails():
    record = integrator(TERMS)
    record["ch"] = np.ones_like(record["ch"])
    with pytest.raises(StepError):
        steps.fit(record)


def test_garbled_columns_fail():
    record = integrator(TERMS)
    with pytest.raises(StepError):
        steps.fit(dict(record, v1=record["v1"][:-1]))
    with pytest.raises(StepError):
        steps.fit(dict(record, ch=record["ch"] * 0.5))


# ---------------------------------------------------------------------------
# record of a run
# ---------------------------------------------------------------------------
def wrdata(path, levels, kick=2e-3, period=244.140625e-9, dt=0.5e-9):
    """A table in the modulator deck's columns: phi1 from t = 5 ns, en rising in
    cycle 0, v1 at levels[k] through phi1 of cycle k with a kick at each fall."""
    cycles = len(levels)
    time = np.arange(0, (cycles + 1.5) * period, dt)
    phase = (time - 5e-9) % period
    cycle = np.floor((time - 5e-9) / period).astype(int)
    phi1 = np.where((time > 5e-9) & (phase < 111e-9), 1.8, 0.0)
    en = np.where(time > 100e-9, 1.8, 0.0)
    index = np.clip(cycle - 1, 0, cycles - 1)
    v1 = np.asarray(levels)[index] + np.where(phase > 111e-9, kick, 0.0)
    columns = {name: np.zeros_like(time) for name in modulator_post.COLUMNS}
    columns.update(time=time, phi1=phi1, en=en, x=0.1 + 0 * time, ref=0.9 + 0 * time,
                   bs=np.where(index % 2 == 0, 1.8, 0.0), choa=1.8 + 0 * time,
                   v1p=0.85 + v1 / 2, v1n=0.85 - v1 / 2)
    table = np.column_stack([columns[name] for name in modulator_post.COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(modulator_post.COLUMNS) + "\n")
        np.savetxt(handle, table)


def test_record_reads_v1_before_the_kick(tmp_path):
    levels = np.linspace(-0.3, 0.3, 12)
    wrdata(tmp_path / "tone.dat", levels)
    record = steps.record(tmp_path / "tone.dat")
    assert np.allclose(record["v1"][:10], levels[:10], atol=1e-9)
    assert np.allclose(record["x"], 0.1)
    assert np.array_equal(record["y"][:4], [0.9, -0.9, 0.9, -0.9])
    assert np.all(record["ch"] == 1)


def test_record_of_a_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        steps.record(tmp_path / "none.dat")


# ---------------------------------------------------------------------------
# model parameters
# ---------------------------------------------------------------------------
def test_step_parameters_replace_delta():
    params = {"delta": 2e-4, "a1": 5000.0}
    found = modulator_bench.step_parameters(params, dict(TERMS))
    assert found["delta"] == TERMS["flip_delta"]
    assert found["flip_ref"] == TERMS["flip_ref"]
    assert found["flip_input"] == TERMS["flip_input"]
    assert found["flip_gain"] == TERMS["flip_gain"]
    assert found["square1"] == TERMS["square"] and found["cube1"] == TERMS["cube"]
    assert found["a1"] == 5000.0 and params["delta"] == 2e-4


# ---------------------------------------------------------------------------
# tone deck
# ---------------------------------------------------------------------------
def test_tone_deck_sweeps_the_range_after_wake_up():
    from conftest import ROOT
    import re
    deck = (ROOT / "bench" / "tone.sp").read_text()
    crest = float(re.search(r"\.param tcrest = \{tdel \+ ([\d.]+)\*tper\}", deck).group(1))
    stop = float(re.search(r"\.param tstop  = \{tdel \+ ([\d.]+)\*tper\}", deck).group(1))
    tone = float(re.search(r"ftone = \{speed > 0.5 \? ([\d.e]+) :", deck).group(1))
    amplitude = float(re.search(r"\.param vtone = ([\d.]+)", deck).group(1))
    half_period = 4.096e6 / tone / 2
    assert amplitude == modulator_bench.TONE_AMPLITUDE
    assert steps.FIRST + 8 < crest
    assert crest + half_period + 8 < stop


# ---------------------------------------------------------------------------
# stimulus of the open-loop step deck
# ---------------------------------------------------------------------------
def test_ideal_bits_of_known_inputs():
    # zero input idles +1 -1 -1 +1; a large positive input takes +1 first
    assert list(steps.ideal_bits(np.zeros(4))) == [1, -1, -1, 1]
    assert steps.ideal_bits(np.full(3, 0.45))[0] == 1
    assert steps.ideal_bits(np.full(3, -0.45))[0] == -1


def test_ideal_bits_track_the_input():
    x = np.full(4000, 0.3)
    assert steps.ideal_bits(x).mean() * 0.9 == pytest.approx(0.3, abs=2e-3)
    assert steps.ideal_bits(-x).mean() * 0.9 == pytest.approx(-0.3, abs=2e-3)


def test_stimulus_covers_the_range_after_wake_up():
    x, bits, ch = steps.stimulus()
    assert np.all(x[:steps.FIRST] == 0)
    u = np.abs(x - 0.9 * bits)[steps.FIRST:]
    assert u.min() < 0.55 and u.max() > 1.25
    assert np.all(np.abs(x) <= 0.45)
    assert chopseq.transitions((ch[steps.FIRST:] + 1) // 2) >= 20
    # the fit accepts what the stimulus gives an ideal integrator
    v1 = np.concatenate([[0.0], np.cumsum(0.5 * (x - 0.9 * bits))])[:-1]
    found, left = steps.fit({"x": x, "y": 0.9 * bits, "ch": ch, "v1": v1})
    assert abs(found["gain"]) < 1e-9 and left < 1e-9


def test_stimulus_too_short_fails():
    with pytest.raises(StepError):
        steps.stimulus(cycles=steps.FIRST + 10)


def test_pwl_holds_each_value_from_its_time():
    text = steps.pwl([0.0, 1e-6, 2e-6, 3e-6], ["0", "{vdd}", "{vdd}", "0"], 1e-9)
    assert text.split() == ["0.000000e+00", "0", "1.000000e-06", "0", "1.001000e-06", "{vdd}",
                            "3.000000e-06", "{vdd}", "3.001000e-06", "0"]


def test_stimulus_names_time_the_edges():
    names = steps.stimulus_names()
    assert set(names) == {"INP", "INN", "BIT", "BITB", "CH"}
    x, bits, ch = steps.stimulus()
    # the bit of record cycle k changes 6 ns after phi1 of deck cycle k + 1 falls
    k = int(np.nonzero(bits[1:] != bits[:-1])[0][0]) + 1
    edge = steps.TDEL + steps.TPER * (k + 1) + steps.TWIDE + 6e-9
    times = [float(t) for t in names["BIT"].split()[0::2]]
    assert min(abs(t - edge) for t in times) < 1e-12
    # inputs are complementary about 0.9 V
    inp = [float(v) for v in names["INP"].split()[1::2]]
    inn = [float(v) for v in names["INN"].split()[1::2]]
    assert np.allclose(np.add(inp, inn), 1.8)

