# ---------------------------------------------------------------------------
# stability.py  phase margin from injected loop responses
# ---------------------------------------------------------------------------
import math

import numpy as np


class StabilityError(ValueError):
    pass


def spectrum(signal, dt, pad=4):
    x = np.asarray(signal, dtype=float)
    n = pad * x.size
    return np.fft.rfftfreq(n, dt), np.fft.rfft(x, n)


def loop_gain(vy, vx, iy, ix, dt):
    """Loop gain from voltage and current injections at one break point.

    vy, vx: voltages on the driving and driven sides during the voltage
    injection; iy, ix: currents from the driving side and into the driven
    side during the current injection. Each is a deviation from its baseline
    and settles inside the record.
    """
    arrays = [np.asarray(a, dtype=float) for a in (vy, vx, iy, ix)]
    size = arrays[0].size
    if size < 16 or any(a.shape != (size,) for a in arrays):
        raise StabilityError("records are short or of unequal length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise StabilityError("records are not finite")
    # Difference every record first. The ratios below are unchanged, and a
    # response that settles to a new level (charge left on a floating CMFB
    # node) then decays inside the window as the transform needs.
    arrays = [np.diff(a, prepend=0.0) for a in arrays]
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
    l0, l1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    weight = l0 / (l0 - l1)
    f_cross = math.exp(math.log(freq[k - 1]) + weight * (math.log(freq[k]) - math.log(freq[k - 1])))
    phase_cross = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    # A short window can leave the lowest bins a turn off, so the crossover
    # phase is taken as the lag in [0, 360) deg behind the zero-phase axis.
    phase_cross = math.fmod(phase_cross, 2 * math.pi)
    if phase_cross >= 0:
        phase_cross -= 2 * math.pi
    return f_cross, 180.0 + math.degrees(phase_cross)
