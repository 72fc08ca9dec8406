# ---------------------------------------------------------------------------
# test_blocks.py  block-run parameters on known waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import blocks, waves


def step_response(slew, tau, step, length=112e-9, dt=0.25e-9, delay=2e-9):
    """An output that slews at slew until within slew * tau, then settles with tau."""
    time = np.arange(0, length, dt)
    moved = np.zeros_like(time)
    linear = slew * tau
    ts = max(0.0, abs(step) / slew - tau) if abs(step) > linear else 0.0
    for k, t in enumerate(time - delay):
        if t <= 0:
            continue
        if abs(step) > linear and t < ts:
            moved[k] = slew * t
        else:
            start = linear if abs(step) > linear else abs(step)
            moved[k] = abs(step) - start * np.exp(-(t - ts) / tau)
    return time, np.sign(step) * moved


@pytest.mark.parametrize("step", [0.675, -0.675])
def test_slewing_step_reads_its_slew_and_tau(step):
    time, value = step_response(20e6, 12e-9, step)
    slew, tau = blocks.settling(time, value, time[0], time[-1])
    assert slew == pytest.approx(20e6, rel=0.03)
    assert tau == pytest.approx(12e-9, rel=0.08)


def test_small_step_reads_tau_and_its_initial_slope():
    time, value = step_response(100e6, 8e-9, 0.1)
    slew, tau = blocks.settling(time, value, time[0], time[-1])
    assert tau == pytest.approx(8e-9, rel=0.08)
    assert slew == pytest.approx(0.1 / 8e-9, rel=0.15)


def test_flat_window_fails():
    time = np.arange(0, 100e-9, 0.25e-9)
    with pytest.raises(waves.WaveError):
        blocks.settling(time, np.zeros_like(time), time[0], time[-1])


def ota(levels, gain=2000.0, edge=1.0):
    """Summing-node voltage of an OTA whose incremental gain halves at the output edge."""
    # gain(v) = gain / (1 + (v / edge)^4), so it is half at |v| = edge
    levels = np.asarray(levels)
    return -(levels + levels ** 5 / (5 * edge ** 4)) / gain


def test_ramp_reads_gain_and_range():
    levels = np.r_[np.arange(0, 1.5, 0.15), np.arange(1.5, -1.51, -0.15)]
    gain, edge = blocks.gain_and_range(levels, ota(levels))
    assert gain == pytest.approx(2000, rel=0.05)
    assert edge == pytest.approx(1.0, abs=0.05)


def test_deeper_drop_reads_further_out():
    levels = np.r_[np.arange(0, 1.6, 0.1), np.arange(1.6, -1.61, -0.1)]
    sums = ota(levels, edge=0.45)
    _, six = blocks.gain_and_range(levels, sums, 6.0, central=0.2)
    _, forty = blocks.gain_and_range(levels, sums, 40.0, central=0.2)
    # gain / (1 + (v / edge)^4) falls by 40 dB at v = 99^(1/4) edge
    assert six == pytest.approx(0.45, abs=0.05)
    assert forty == pytest.approx(0.45 * 99 ** 0.25, abs=0.08)


def test_range_takes_the_nearer_edge_in_both_orders():
    levels = np.r_[np.arange(0, 1.5, 0.1), np.arange(1.5, -1.51, -0.1)]
    sums = np.where(levels > 0, ota(levels, edge=0.8), ota(levels, edge=1.2))
    assert blocks.gain_and_range(levels, sums)[1] == pytest.approx(0.8, abs=0.05)
    sums = np.where(levels > 0, ota(levels, edge=1.2), ota(levels, edge=0.8))
    assert blocks.gain_and_range(levels, sums)[1] == pytest.approx(0.8, abs=0.05)


def test_ramp_short_of_the_edge_fails():
    levels = np.arange(-0.5, 0.5, 0.1)
    with pytest.raises(waves.WaveError):
        blocks.gain_and_range(levels, ota(levels))


def test_clip_level_reads_the_forty_db_point():
    levels = np.r_[np.arange(0, 1.6, 0.1), np.arange(1.6, -1.61, -0.1)]
    sums = ota(levels, edge=0.45)
    assert blocks.clip_level(levels, sums, central=0.2) == pytest.approx(0.45 * 99 ** 0.25, abs=0.08)


def test_clip_level_falls_back_to_the_largest_level_held():
    levels = np.r_[np.arange(0, 1.2, 0.1), np.arange(1.2, -0.91, -0.1)]
    assert blocks.clip_level(levels, ota(levels, edge=2.0)) == pytest.approx(1.2, abs=0.01)
    assert blocks.clip_level(-levels, ota(-levels, edge=2.0)) == pytest.approx(1.2, abs=0.01)


def test_clip_level_of_a_flat_ramp_fails():
    levels = np.r_[np.arange(0, 1.2, 0.1), np.arange(1.2, -0.91, -0.1)]
    with pytest.raises(waves.WaveError):
        blocks.clip_level(levels, np.zeros_like(levels))


def test_schedule_chops_whole_blocks_and_steps_v1_back():
    x, y, ch = blocks.schedule()
    first, last = blocks.CHOPPED
    assert list(ch[first:first + 4]) == [1, 1, -1, -1]
    assert ch[last] == 1 and np.all(ch[:first] == 1)
    assert sum(0.5 * (x[k] - y[k]) for k in blocks.STEPS1) == pytest.approx(0.0)
    assert abs(0.5 * (x[blocks.STEPS1[0]] - y[blocks.STEPS1[0]])) == pytest.approx(0.675)


def test_bottom_plates_are_mirrored():
    x, y, _ = blocks.schedule()
    plus, minus = blocks.level_pwl(x, y, 1), blocks.level_pwl(x, y, -1)
    values_plus = [float(p.split()[-1]) for p in plus.split("\n+ ")]
    values_minus = [float(p.split()[-1]) for p in minus.split("\n+ ")]
    assert np.allclose(np.add(values_plus, values_minus), 1.8)
    assert max(values_plus) == pytest.approx(1.35)


def test_missing_record_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        blocks.analyse(tmp_path / "blocks.dat")
