# ---------------------------------------------------------------------------
# test_stability.py  phase margin from double injection
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import stability


# ---------------------------------------------------------------------------
# double injection
# ---------------------------------------------------------------------------
def injected_records(gain_of, impedance_ratio, dt=0.05e-9, size=8192):
    """Time records of both injections into a loop with known gain."""
    freq = np.fft.rfftfreq(size, dt)
    t = np.arange(size) * dt
    pulse = np.interp(t, [0, 1e-9, 2e-9], [0, 1, 0], right=0)
    excitation = np.fft.rfft(pulse)
    s = 2j * np.pi * freq
    loop = gain_of(s)
    tv = loop * (1 + impedance_ratio) + impedance_ratio
    ti = loop * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
    vx = excitation / (1 + tv)
    vy = -tv * vx
    ix = excitation / (1 + ti)
    iy = -ti * ix
    return [np.fft.irfft(a, size) for a in (vy, vx, iy, ix)], dt


def test_loop_gain_known_answer():
    a0, p1, p2 = 1e4, 2 * math.pi * 3e3, 2 * math.pi * 80e6

    def gain_of(s):
        return a0 / ((1 + s / p1) * (1 + s / p2))

    records, dt = injected_records(gain_of, impedance_ratio=0.7)
    freq, gain = stability.loop_gain(*records, dt)
    fc, pm = stability.phase_margin(freq, gain)
    w = np.logspace(5, 10, 400001)
    exact = gain_of(1j * w)
    k = np.argmin(np.abs(np.abs(exact) - 1))
    assert fc == pytest.approx(w[k] / (2 * math.pi), rel=0.02)
    assert pm == pytest.approx(180 + math.degrees(np.angle(exact[k])), abs=0.5)
    assert 65 < pm < 75


def test_swapped_currents_fail():
    def gain_of(s):
        return 1e4 / ((1 + s / 2e4) * (1 + s / 5e8))

    (vy, vx, iy, ix), dt = injected_records(gain_of, impedance_ratio=0.7)
    _, good = stability.phase_margin(*stability.loop_gain(vy, vx, iy, ix, dt))
    try:
        _, bad = stability.phase_margin(*stability.loop_gain(vy, vx, ix, iy, dt))
    except stability.StabilityError:
        return
    assert abs(bad - good) > 10


def test_loop_gain_rejects_garbled_records():
    with pytest.raises(stability.StabilityError):
        stability.loop_gain([0.0] * 100, [0.0] * 99, [0.0] * 100, [0.0] * 100, 1e-10)
    with pytest.raises(stability.StabilityError):
        stability.loop_gain([float("nan")] * 100, [0.0] * 100, [0.0] * 100, [0.0] * 100, 1e-10)
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(np.array([1.0, 2.0]), np.array([0.5, 0.2]))


def test_margin_ignores_a_turn_in_the_lowest_bins():
    freq = np.logspace(5, 9, 400)
    gain = 1e3 / (1 + 1j * freq / 1e5) / (1 + 1j * freq / 3e8)
    fc, pm = stability.phase_margin(freq, gain)
    turned = gain * np.exp(2j * np.pi * (freq < 2e5))
    turned[:3] *= np.exp(1j * 2.5)
    fc2, pm2 = stability.phase_margin(freq, turned)
    assert fc2 == pytest.approx(fc)
    assert pm2 == pytest.approx(pm, abs=0.01)
    assert 45 < pm < 135
