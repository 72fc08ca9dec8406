# ---------------------------------------------------------------------------
# test_modulator_bench.py  model figures of the modulator bench
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from conftest import ROOT
from meas import modulator_bench


def stepped_integrator(delta, leak=1e-3, b=0.5):
    """v1 under the transition stimulus, with the deck's definition of delta."""
    x, _, ch = modulator_bench.transition_stimulus()
    v, out = 0.0, []
    for n in range(len(x)):
        if n and ch[n] != ch[n - 1]:
            # straight to crossed divides the gain by 1 + delta
            v = v / (1 + delta) if ch[n] < 0 else v * (1 + delta)
        out.append(v)
        v = (1 - leak) * v + b * x[n]
    return np.array(out)


@pytest.mark.parametrize("delta", [3e-4, -2e-4, 1e-2])
def test_delta_reads_the_step(delta):
    found = modulator_bench.delta_from_samples(stepped_integrator(delta))
    assert found == pytest.approx(delta, rel=0.02)


def test_delta_reads_zero_through_leakage():
    assert abs(modulator_bench.delta_from_samples(stepped_integrator(0.0, leak=5e-3))) < 1e-12


def test_stimulus_follows_the_transition_deck():
    deck = (ROOT / "bench" / "transition.sp").read_text()
    steps = [int(c) for c in re.findall(r"\.param t\d+ = \{tdel \+ (\d+)\*tper\}", deck)[:3]]
    flips = sorted({int(c) for c in re.findall(r"tdel \+ (\d+)\*tper - 7n", deck)})
    x, y, ch = modulator_bench.transition_stimulus()
    assert steps == [21, 33, 34]
    assert [n for n in range(len(x)) if x[n]] == steps
    assert [n for n in range(1, len(ch)) if ch[n] != ch[n - 1]] == flips
    assert ch[0] == 1 and not y.any()


def test_misfit_takes_the_larger_allowance():
    assert modulator_bench.delta_misfit(2.2e-4, 2.0e-4) == pytest.approx(1.0)
    assert modulator_bench.delta_misfit(7e-5, 6e-5) == pytest.approx(0.5)
    assert modulator_bench.delta_misfit(-2e-4, 2e-4) > 1


def test_lowest_in_both_orders():
    assert modulator_bench.lowest(81.5, 80.2) == 80.2
    assert modulator_bench.lowest(80.2, 81.5) == 80.2


def test_range_margin_reads_percent_beyond_the_peak():
    assert modulator_bench.range_margin(0.88, 0.80) == pytest.approx(10.0)
    assert modulator_bench.range_margin(0.80, 0.88) == pytest.approx(-9.0909, rel=1e-4)


@pytest.mark.parametrize("peak", [0.0, -0.1, float("nan")])
def test_range_margin_refuses_an_empty_record(peak):
    with pytest.raises(modulator_bench.BenchError):
        modulator_bench.range_margin(0.74, peak)


def test_bounds_move_offset_and_injection_only():
    params = {"off": 1e-4, "inj": 2e-6, "delta": 2e-4}
    bound = modulator_bench.bound_parameters(params)
    assert bound["off"] == 5e-3 and bound["delta"] == 2e-4
    assert bound["inj"] * 0.375 == pytest.approx(200e-6, rel=0.01)


# ---------------------------------------------------------------------------
# tracking: a record made by the model's own loop has a known answer
# ---------------------------------------------------------------------------
def loop_record(tmp_path):
    cycles = max(last for _, last in modulator_bench.modulator_post.WINDOWS)
    x = np.full(cycles, 0.27)
    params = modulator_bench.model.parameters(cycles=cycles, release=3, a1=3000.0, a2=3000.0)
    run = modulator_bench.model.run_loop(tmp_path / "loop", params, x)
    record = {"x": x, "ref": np.full(cycles, 0.9), "bit": run["bit"], "ch": run["ch"],
              "v1": np.array(run["v1"]), "v2": np.array(run["v2"])}
    return params, record


def test_tracking_of_its_own_loop_reads_zero(tmp_path):
    params, record = loop_record(tmp_path)
    figures = modulator_bench.tracking(tmp_path / "track", params, record)
    assert set(figures) == {"track_v1_rms_pct", "track_v1_peak_pct", "track_v2_rms_pct", "track_v2_peak_pct"}
    assert all(value < 1e-6 for value in figures.values())


@pytest.mark.parametrize("name", ["v1", "v2"])
def test_tracking_reads_a_known_error_in_one_window(tmp_path, name):
    params, record = loop_record(tmp_path)
    first, last = modulator_bench.modulator_post.WINDOWS[1]
    error = 0.01
    record[name][first + 1:last] += error
    figures = modulator_bench.tracking(tmp_path / "track", params, record)
    scale = np.sqrt(np.mean(record[name][first + 1:last] ** 2))
    assert figures[f"track_{name}_rms_pct"] == pytest.approx(100 * error / scale, rel=1e-6)
    assert figures[f"track_{name}_peak_pct"] == pytest.approx(100 * error / scale, rel=1e-6)
    other = "v2" if name == "v1" else "v1"
    assert figures[f"track_{other}_rms_pct"] < 1e-6


def test_model_sndr_pools_every_seed(monkeypatch, tmp_path):
    seen = []
    powers = {1: 1e-8, 2: 3e-8, 3: 1e-8, 4: 3e-8}

    def run_loop(folder, params, x):
        seen.append(params["seed"])
        v1 = np.zeros(len(x))
        v1[5] = 0.1 * params["seed"]
        return {"bit": np.zeros(len(x), dtype=int), "v1": v1}

    def analyse(bits, fs, band, tone_hz=None):
        noise = powers[seen[-1]]
        return {"signal_power": 1.0, "noise_power": noise, "sndr_db": 10 * np.log10(1 / noise)}

    monkeypatch.setattr(modulator_bench.model, "run_loop", run_loop)
    monkeypatch.setattr(modulator_bench.sndr, "analyse", analyse)
    pooled, first, peak = modulator_bench.model_sndr(tmp_path, {"seed": 9}, 1, 16e3)
    assert seen == list(modulator_bench.SEEDS)
    assert pooled == pytest.approx(10 * np.log10(4 / 8e-8))
    assert first == pytest.approx(80.0)
    assert peak == pytest.approx(0.4)
