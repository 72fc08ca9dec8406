# ---------------------------------------------------------------------------
# test_wakeup_post.py  settling time of known exponentials
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import wakeup_post, waves

TIME = np.arange(400) * 244e-9


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_exponential_settles_at_its_time_constant(tau):
    values = 0.9 - 0.5 * np.exp(-TIME / tau)
    expected = tau * np.log(0.5 / 10e-3)
    assert wakeup_post.settle_time(TIME, values) == pytest.approx(expected, abs=250e-9)


def test_falling_and_rising_settle_alike():
    rise = 0.9 - 0.5 * np.exp(-TIME / 1e-6)
    fall = 0.9 + 0.5 * np.exp(-TIME / 1e-6)
    assert wakeup_post.settle_time(TIME, rise) == wakeup_post.settle_time(TIME, fall)


def test_a_late_disturbance_counts():
    values = np.full(TIME.size, 0.9)
    values[200] = 0.95
    assert wakeup_post.settle_time(TIME, values) == pytest.approx(TIME[201])


def test_still_moving_fails():
    with pytest.raises(waves.WaveError):
        wakeup_post.settle_time(TIME, 1.0 * TIME / TIME[-1])


def write_record(path, glitch_before_rise=0.0, glitch_before_fall=0.0, glitch_cycle=80):
    """phi1 high for the first 45% of each cycle, en at cycle 1, levels steady."""
    period = 244e-9
    time = np.arange(0, 120 * period, 1e-9)
    phase = (time % period) / period
    phi1 = np.where(phase < 0.45, 1.8, 0.0)
    en = np.where(time > period, 1.8, 0.0)
    v1sum = np.full(time.size, 1.7)
    cycle = (time // period).astype(int)
    v1sum[(cycle == glitch_cycle) & (phase > 0.96)] += glitch_before_rise
    v1sum[(cycle == glitch_cycle) & (phase > 0.42) & (phase < 0.45)] += glitch_before_fall
    columns = [time, phi1, en, np.full(time.size, 0.7), np.full(time.size, 0.7),
               np.full(time.size, 0.95), np.full(time.size, 0.85), v1sum, np.full(time.size, 1.7)]
    header = "time " + " ".join(f"v({name})" for name in wakeup_post.COLUMNS[1:])
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_chopper_step_before_phi1_rises_is_not_read(tmp_path):
    write_record(tmp_path / "wakeup.dat", glitch_before_rise=-0.04)
    assert wakeup_post.analyse(tmp_path / "wakeup.dat")["cmfb_us"] < 0.5


def test_step_at_the_end_of_phi1_is_read(tmp_path):
    write_record(tmp_path / "wakeup.dat", glitch_before_fall=-0.04)
    figures = wakeup_post.analyse(tmp_path / "wakeup.dat")
    assert figures["cmfb_us"] == pytest.approx(80 * 0.244 + 0.244 * 0.45, abs=0.3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        wakeup_post.analyse(tmp_path / "wakeup.dat")
