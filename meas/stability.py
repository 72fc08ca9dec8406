# ---------------------------------------------------------------------------
# stability.py  phase margin from transient loop responses
# ---------------------------------------------------------------------------
import math

import numpy as np


class StabilityError(ValueError):
    pass


def zeta_from_overshoot(overshoot_fraction):
    """Damping of a second-order system with this fractional overshoot."""
    try:
        value = float(overshoot_fraction)
    except (TypeError, ValueError) as error:
        raise StabilityError(f"overshoot fraction {overshoot_fraction!r} is not a number") from error
    if not math.isfinite(value) or value < 0 or value >= 1:
        raise StabilityError(f"overshoot fraction {overshoot_fraction!r} outside [0, 1)")
    if value == 0:
        return 1.0
    log = math.log(value)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def pm_from_zeta(zeta):
    """Phase margin in degrees of the loop wn^2 / (s (s + 2 zeta wn))."""
    if not math.isfinite(zeta) or zeta <= 0:
        raise StabilityError(f"damping {zeta!r} is not positive")
    crossover = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan2(2 * zeta, crossover))


def pm_from_overshoot(overshoot_fraction):
    """Phase margin in degrees from the overshoot of a second-order response.

    No overshoot reads as zeta = 1 (76.3 deg), a lower bound for any
    better-damped loop.
    """
    return pm_from_zeta(zeta_from_overshoot(overshoot_fraction))


def impulse_overshoot(response):
    """Opposite-sign excursion after the peak, as a fraction of the peak.

    The response is a deviation from its baseline after a short charge
    injection. For a damped pair this is the decay over half a period, the
    same number as the step overshoot; a peak that is not a stationary point
    makes it larger, so the margin read from it errs low.
    """
    x = np.asarray(response, dtype=float)
    if x.ndim != 1 or x.size < 8 or not np.all(np.isfinite(x)):
        raise StabilityError("response is empty or not finite")
    peak = int(np.argmax(np.abs(x)))
    height = x[peak]
    if height == 0:
        raise StabilityError("response has no excursion")
    after = -np.sign(height) * x[peak:]
    return max(0.0, float(after.max()) / abs(height))


def spectrum(signal, dt, pad=4):
    x = np.asarray(signal, dtype=float)
    n = pad * x.size
    return np.fft.rfftfreq(n, dt), np.fft.rfft(x, n)


def loop_gain(vy, vx, iy, ix, dt):
    """Loop gain from voltage and current injections at one break point.

    vy, vx: voltages on the driving and driven sides during the voltage
    injection; iy, ix: currents from the driving side and into the driven
    side during the current injection. Each is a deviation from its baseline
    and decays inside the record.
    """
    arrays = [np.asarray(a, dtype=float) for a in (vy, vx, iy, ix)]
    size = arrays[0].size
    if size < 16 or any(a.shape != (size,) for a in arrays):
        raise StabilityError("records are short or of unequal length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise StabilityError("records are not finite")
    freq, fvy = spectrum(arrays[0], dt)
    _, fvx = spectrum(arrays[1], dt)
    _, fiy = spectrum(arrays[2], dt)
    _, fix = spectrum(arrays[3], dt)
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -fvy / fvx
        ti = -fiy / fix
        gain = (tv * ti - 1) / (tv + ti + 2)
    return freq[1:], gain[1:]


def phase_margin(freq, gain):
    """Crossover frequency and phase margin (deg) at the first unity crossing."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)):
        raise StabilityError("loop gain is not finite")
    if magnitude[0] <= 1:
        raise StabilityError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise StabilityError("loop gain never crosses unity")
    k = below[0]
    phase = np.unwrap(np.angle(gain[: k + 1]))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    l0, l1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    weight = l0 / (l0 - l1)
    f_cross = math.exp(math.log(freq[k - 1]) + weight * (math.log(freq[k]) - math.log(freq[k - 1])))
    phase_cross = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return f_cross, 180.0 + math.degrees(phase_cross)
