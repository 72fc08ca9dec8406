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
