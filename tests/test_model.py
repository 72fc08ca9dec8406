# ---------------------------------------------------------------------------
# test_model.py  behavioural modulator against its loop equations
# ---------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from meas import chopseq, model
from meas.model import ModelError


def loop_equations(x, vref=0.9):
    v1 = v2 = 0.0
    bits, v1s, v2s = [], [], []
    for xn in x:
        q = xn + 4 * v1 + 8 * v2
        y = vref if q >= 0 else -vref
        bits.append(int(y > 0))
        v1s.append(v1)
        v2s.append(v2)
        v1, v2 = v1 + 0.5 * (xn - y), v2 + 0.25 * v1
    return np.array(bits), np.array(v1s), np.array(v2s)


def track(folder, x, ch, y=None, **changes):
    x = np.asarray(x, dtype=float)
    y = np.zeros(len(x)) if y is None else y
    params = model.parameters(cycles=len(x), **changes)
    return model.run_track(folder, params, x, y, ch)


# ---------------------------------------------------------------------------
# ideal loop
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["dc", "sine"])
def test_ideal_loop_is_the_loop_equations(tmp_path, kind):
    cycles = 3000
    if kind == "dc":
        x = np.full(cycles, 0.117)
    else:
        x = 0.45 * np.sin(2 * np.pi * 7 * np.arange(cycles) / cycles)
    table = model.run_loop(tmp_path, model.parameters(cycles=cycles), x)
    bits, v1, v2 = loop_equations(x)
    assert np.array_equal(table["bit"], bits)
    assert np.array_equal(table["v1"], v1)
    assert np.array_equal(table["v2"], v2)
    assert np.array_equal(table["x"], x)
    assert table["ct"].sum() > cycles / 4


def test_chopper_is_the_reference_sequence(tmp_path):
    cycles, release = 400, 13
    table = model.run_loop(tmp_path, model.parameters(cycles=cycles, release=release), np.zeros(cycles))
    assert np.all(table["ch"][:release] == 1)
    assert np.array_equal(table["ch"][release:], 2 * chopseq.sequence(cycles - release) - 1)
    assert np.array_equal(table["ct"], chopseq.transition_signal((table["ch"] + 1) // 2))
    assert model.release_for(table["ch"]) == release


@pytest.mark.parametrize("release", [0, 1, 7])
def test_release_is_found_from_the_states(release):
    ch = np.ones(300, dtype=int)
    ch[release:] = 2 * chopseq.sequence(300 - release) - 1
    assert model.release_for(ch) == release


def test_foreign_sequence_has_no_release():
    ch = 2 * chopseq.sequence(300, taps=(9, 5)) - 1
    with pytest.raises(ModelError):
        model.release_for(ch)
    with pytest.raises(ModelError):
        model.release_for(np.ones(20))


# ---------------------------------------------------------------------------
# transition gain step
# ---------------------------------------------------------------------------
def transition_drive():
    cycles = 40
    x = np.zeros(cycles)
    x[21], x[33], x[34] = 0.6, -0.6, -0.6
    ch = np.ones(cycles, dtype=int)
    ch[25:29] = -1
    ch[37:] = -1
    return x, ch


@pytest.mark.parametrize("delta", [3e-4, -3e-4, 0.0])
def test_transition_deck_reads_delta(tmp_path, delta):
    x, ch = transition_drive()
    v = track(tmp_path, x, ch, a1=1000.0, delta=delta)["v1"]
    leak = (v[24] - v[36]) / (v[23] - v[35])
    flip = (v[25] - v[37]) / (v[24] - v[36])
    assert leak == pytest.approx(1 - 0.5 / 1000, rel=1e-12)
    assert leak / flip - 1 == pytest.approx(delta, rel=0.05, abs=1e-9)


def test_finite_gain_scales_the_straight_step(tmp_path):
    x, ch = transition_drive()
    v = track(tmp_path, x, ch, a1=1000.0, delta=3e-4)["v1"]
    gain = 0.5 / (1 - 3e-4 / 2) * (1 - 1.5 / 1000)
    assert v[22] == pytest.approx(gain * 0.6, rel=1e-12)


# ---------------------------------------------------------------------------
# step error and transition terms
# ---------------------------------------------------------------------------
STEP_TERMS = {"square1": 3e-3, "cube1": -2e-3, "flip_gain": -4e-4, "flip_input": 1e-4,
              "flip_ref": 6e-4}


def stepped_equations(x, y, ch, terms):
    """v1 entering each cycle, with the step error and the transition terms."""
    v, out = 0.0, []
    for n in range(len(x)):
        if n and ch[n] != ch[n - 1]:
            v = v * (1 + terms["flip_gain"]) \
                + 0.5 * (terms["flip_input"] * x[n - 1] + terms["flip_ref"] * y[n - 1])
        out.append(v)
        u = x[n] - y[n]
        v += 0.5 * u * (1 + terms["square1"] * abs(u) + terms["cube1"] * u * u)
    return np.array(out)


def test_step_terms_follow_their_equations(tmp_path):
    x, ch = transition_drive()
    x, y = x + 0.1, np.where(np.arange(len(x)) % 3 == 0, 0.9, -0.9)
    v = track(tmp_path, x, ch, y=y, **STEP_TERMS)["v1"]
    assert np.allclose(v, stepped_equations(x, y, ch, STEP_TERMS), rtol=0, atol=1e-12)


@pytest.mark.parametrize("name", sorted(STEP_TERMS))
def test_each_step_term_moves_v1(tmp_path, name):
    x, ch = transition_drive()
    x, y = x + 0.1, np.where(np.arange(len(x)) % 3 == 0, 0.9, -0.9)
    plain = track(tmp_path / "plain", x, ch, y=y)["v1"]
    one = track(tmp_path / "one", x, ch, y=y, **{name: STEP_TERMS[name]})["v1"]
    expected = stepped_equations(x, y, ch, dict.fromkeys(STEP_TERMS, 0.0) | {name: STEP_TERMS[name]})
    assert np.abs(one - plain).max() > 1e-5
    assert np.allclose(one, expected, rtol=0, atol=1e-12)


def test_load_restarts_both_integrators(tmp_path):
    cycles = 12
    x = np.full(cycles, 0.2)
    loads = np.arange(cycles) == 5
    table = model.run_track(tmp_path, model.parameters(cycles=cycles), x, np.zeros(cycles),
                            np.ones(cycles), loads, np.where(loads, 0.3, 9.0), np.where(loads, -0.1, 9.0))
    assert table["v1"][5] == pytest.approx(0.3)
    assert table["v2"][5] == pytest.approx(-0.1)
    assert table["v1"][6] == pytest.approx(0.3 + 0.1)
    assert table["v2"][6] == pytest.approx(-0.1 + 0.25 * 0.3)


# ---------------------------------------------------------------------------
# offset
# ---------------------------------------------------------------------------
def offset_run(folder, release, cycles=600, off=1e-3):
    x = 0.05 * np.sin(2 * np.pi * np.arange(cycles) / 97)
    table = model.run_loop(folder, model.parameters(cycles=cycles, release=release, off=off), x)
    y = np.where(table["bit"] == 1, 0.9, -0.9)
    drift = np.diff(table["v1"]) - 0.5 * (x[:-1] - y[:-1])
    return table, drift


def test_straight_offset_drifts_by_b1_off(tmp_path):
    table, drift = offset_run(tmp_path, release=10 ** 6)
    assert np.all(table["ch"] == 1)
    assert np.allclose(drift, 0.5e-3, rtol=0, atol=1e-12)


def test_chopped_offset_drift_is_the_transition_terms(tmp_path):
    off = 1e-3
    table, drift = offset_run(tmp_path, release=20, off=off)
    ch = table["ch"].astype(float)
    assert np.allclose(drift, 0.5 * off * ch[:-1] + off * np.diff(ch), rtol=0, atol=1e-12)

    # whole blocks from the first block boundary after release
    start = 20 + 5
    stop = start + 4 * ((len(ch) - 1 - start) // 4)
    assert abs(drift[start:stop].sum() - off * (ch[stop] - ch[start])) < 1e-12

    previous = np.r_[ch[0], ch[:-1]]
    assert np.allclose(table["path"], off * (2 * ch - previous), rtol=0, atol=1e-15)


# ---------------------------------------------------------------------------
# settling and range
# ---------------------------------------------------------------------------
SR, TAU, T2 = 5e6, 10e-9, 100e-9


@pytest.mark.parametrize("step, expected", [
    (1.0, 0.5 - SR * TAU * np.exp(-(T2 - (0.5 / SR - TAU)) / TAU)),
    (2.0, SR * T2),
    (0.05, 0.025 * (1 - np.exp(-T2 / TAU))),
])
def test_settling_follows_the_slew_and_tau(tmp_path, step, expected):
    v = track(tmp_path, [step, 0.0, 0.0], np.ones(3), sr1=SR, tau1=TAU, t2=T2)["v1"]
    assert v[1] == pytest.approx(expected, rel=1e-9)


def test_small_step_is_not_slew_limited(tmp_path):
    v = track(tmp_path, [0.05, 0.0], np.ones(2), sr1=SR, tau1=TAU, t2=T2)["v1"]
    slewed = SR * T2
    assert v[1] < slewed
    assert v[1] == pytest.approx(0.025, rel=1e-4)


def test_second_integrator_settles_alike(tmp_path):
    table = track(tmp_path, [1.6, 0.0, 0.0], np.ones(3), sr2=SR, tau2=TAU, t2=T2)
    assert table["v1"][1] == pytest.approx(0.8)
    assert table["v2"][2] == pytest.approx(0.2 - SR * TAU * np.exp(-(T2 - (0.2 / SR - TAU)) / TAU),
                                           rel=1e-9)


def test_range_clips_both_integrators(tmp_path):
    x = np.r_[np.full(10, 1.0), np.full(20, -1.0)]
    table = track(tmp_path, x, np.ones(len(x)), range1=0.3, range2=0.2)
    assert np.abs(table["v1"]).max() == pytest.approx(0.3)
    assert table["v1"].min() == pytest.approx(-0.3)
    assert np.abs(table["v2"]).max() == pytest.approx(0.2)


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------
def noise_run(folder, seed, cycles=8000):
    table = track(folder, np.zeros(cycles), np.ones(cycles), ktc1=3e-3, vn1=4e-3, ktc2=2e-3, seed=seed)
    e1 = np.diff(table["v1"]) / 0.5
    e2 = np.diff(table["v2"]) / 0.25 - table["v1"][:-1]
    return e1, e2


def test_noise_has_its_rms_and_seed(tmp_path):
    e1, e2 = noise_run(tmp_path / "a", seed=11)
    assert np.sqrt(np.mean(e1 ** 2)) == pytest.approx(5e-3, rel=0.05)
    assert np.sqrt(np.mean(e2 ** 2)) == pytest.approx(2e-3, rel=0.05)
    assert abs(np.corrcoef(e1, e2)[0, 1]) < 0.05

    again, _ = noise_run(tmp_path / "b", seed=11)
    other, _ = noise_run(tmp_path / "c", seed=12)
    assert np.array_equal(e1, again)
    assert not np.allclose(e1, other)


# ---------------------------------------------------------------------------
# bad inputs
# ---------------------------------------------------------------------------
def test_missing_parameter_fails(tmp_path):
    params = model.parameters(cycles=10)
    del params["delta"]
    with pytest.raises(ModelError, match="delta is missing"):
        model.run_loop(tmp_path, params, np.zeros(10))


def test_unknown_parameter_fails(tmp_path):
    params = {**model.parameters(cycles=10), "gain": 1.0}
    with pytest.raises(ModelError, match="unknown name gain"):
        model.run_loop(tmp_path, params, np.zeros(10))
    with pytest.raises(ModelError):
        model.parameters(gain=1.0)


def test_short_input_fails(tmp_path):
    with pytest.raises(ModelError, match="no value for cycle 9"):
        model.run_loop(tmp_path, model.parameters(cycles=10), np.zeros(9))
    with pytest.raises(ModelError, match="no row for cycle 9"):
        model.simulate(tmp_path, "tupchop_track", model.parameters(cycles=10), "drive.txt",
                       "0.0 0.0 1 0 0.0 0.0\n" * 9)


def test_track_runs_its_drive_length(tmp_path):
    table = model.run_track(tmp_path, model.parameters(cycles=100), np.zeros(9), np.zeros(9), np.ones(9))
    assert len(table["n"]) == 9


def test_bad_drive_fails(tmp_path):
    with pytest.raises(ModelError):
        model.run_track(tmp_path, model.parameters(cycles=3), np.zeros(3), np.zeros(3), [1, 0, 1])
    with pytest.raises(ModelError):
        model.run_track(tmp_path, model.parameters(cycles=3), np.zeros(3), np.zeros(3), np.ones(3),
                        np.zeros(2, dtype=bool))


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ModelError, match="iverilog"):
        model.run_loop(tmp_path, model.parameters(cycles=4), np.zeros(4))


def test_compile_error_fails(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (;\nendmodule\n")
    monkeypatch.setattr(model, "SOURCES", model.SOURCES + [broken])
    with pytest.raises(ModelError, match="iverilog failed"):
        model.run_loop(tmp_path, model.parameters(cycles=4), np.zeros(4))


def test_hung_simulation_fails(monkeypatch, tmp_path):
    model.compile_top(tmp_path, "tupchop_model")
    real_run = subprocess.run

    def hang(command, **options):
        if command[0] == "vvp":
            raise subprocess.TimeoutExpired(command, options.get("timeout"))
        return real_run(command, **options)
    monkeypatch.setattr(subprocess, "run", hang)
    with pytest.raises(ModelError, match="did not finish"):
        model.run_loop(tmp_path, model.parameters(cycles=4), np.zeros(4))


def test_bad_parameter_values_fail(tmp_path):
    with pytest.raises(ModelError):
        model.run_loop(tmp_path, model.parameters(cycles=4.5), np.zeros(5))
    with pytest.raises(ModelError):
        model.run_loop(tmp_path, model.parameters(cycles=4, off="1 mV"), np.zeros(4))
    with pytest.raises(ModelError, match="tau1 must not be negative"):
        model.run_loop(tmp_path, model.parameters(cycles=4, tau1=-1e-9), np.zeros(4))
