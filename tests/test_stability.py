# ---------------------------------------------------------------------------
# test_stability.py  phase margin from overshoot and from injections
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from meas import stability


def second_order_pm(zeta):
    """Margin of wn^2 / (s (s + 2 zeta wn)) found numerically, wn = 1."""
    w = np.logspace(-3, 2, 200001)
    loop = 1 / (1j * w * (1j * w + 2 * zeta))
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[k]))


# ---------------------------------------------------------------------------
# overshoot
# ---------------------------------------------------------------------------
def test_known_answer_zeta_0p6():
    overshoot = math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.36))
    assert overshoot == pytest.approx(0.0948, abs=1e-4)
    assert stability.pm_from_overshoot(overshoot) == pytest.approx(second_order_pm(0.6), abs=0.05)
    assert stability.pm_from_overshoot(overshoot) == pytest.approx(59.2, abs=0.1)


def test_tight_enough_for_factor_two():
    pm = stability.pm_from_overshoot(0.163)
    assert pm == pytest.approx(second_order_pm(0.5), abs=0.2)
    assert stability.pm_from_overshoot(2 * 0.163) < pm - 10
    assert stability.pm_from_overshoot(0.163 / 2) > pm + 5
    assert stability.pm_from_overshoot(0.0) == pytest.approx(76.35, abs=0.05)


@pytest.mark.parametrize("bad", [-0.05, 1.0, 1.3, float("nan"), "garbled", None])
def test_bad_overshoot_raises(bad):
    with pytest.raises(stability.StabilityError):
        stability.pm_from_overshoot(bad)


def test_impulse_overshoot_of_damped_pair():
    zeta, wn = 0.45, 2 * math.pi * 10e6
    t = np.arange(0, 2e-6, 0.1e-9)
    wd = wn * math.sqrt(1 - zeta ** 2)
    phase = math.atan2(zeta, math.sqrt(1 - zeta ** 2))
    x = -3e-3 * np.exp(-zeta * wn * t) * np.sin(wd * t + phase)
    x[0] = 0.0
    ratio = stability.impulse_overshoot(x)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert ratio == pytest.approx(expected, rel=0.01)
    with pytest.raises(stability.StabilityError):
        stability.impulse_overshoot(np.zeros(100))
    with pytest.raises(stability.StabilityError):
        stability.impulse_overshoot([1.0, float("nan")] * 10)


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
