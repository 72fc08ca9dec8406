# ---------------------------------------------------------------------------
# flicker_post.py  in-band flicker residual after random chopping
# ---------------------------------------------------------------------------
# Estimate from .noise, which sees no clock: the OTA's input flicker noise is
# multiplied by the offset path 2 ch(n) - ch(n-1) of the chopper, and the
# product's spectrum is the convolution of the two spectra.
import os
import sys

import numpy as np

from meas import chopseq, waves

BAND = {4.096e6: 16e3, 1.024e6: 4e3}
POINTS = 2 ** 14


def path_spectrum(points=POINTS, blocks=64):
    """Two-sided PSD of 2 ch(n) - ch(n-1) per unit of normalised frequency, summing to its power."""
    ch = 2 * chopseq.sequence(points * blocks + 3)[2:] - 1
    path = 2 * ch[1:] - ch[:-1]
    segments = path[:points * blocks].reshape(blocks, points)
    window = np.hanning(points)
    power = (np.abs(np.fft.fft(segments * window, axis=1)) ** 2).mean(axis=0)
    return power / power.sum() * np.mean(path.astype(float) ** 2)


def residual_power(freq, psd, fs, band, path=None):
    """In-band power of the chopped noise, from a one-sided input PSD in V^2/Hz."""
    path = path_spectrum() if path is None else path
    points = len(path)
    step = fs / points
    bins = np.fft.fftfreq(points, 1 / fs)
    floor = np.interp(np.abs(bins), freq, psd, left=psd[0], right=0.0) / 2
    low = freq <= step / 2
    floor[0] = np.trapezoid(psd[low], freq[low]) / step if low.sum() > 1 else psd[0] / 2
    chopped = np.real(np.fft.ifft(np.fft.fft(floor) * np.fft.fft(path)))
    inside = np.abs(bins) < band
    return float(chopped[inside].sum() * step)


def flicker_part(freq, psd):
    """The PSD less its white floor, the lowest value from 100 kHz to 10 MHz."""
    span = (freq >= 1e5) & (freq <= 1e7)
    if not span.any():
        raise waves.WaveError("the noise record does not reach 100 kHz to 10 MHz")
    return np.clip(psd - psd[span].min(), 0.0, None)


def analyse(path, fs):
    if fs not in BAND:
        raise waves.WaveError(f"no band for fs = {fs}")
    table = waves.read_table(path, ["frequency", "inoise"])
    freq, psd = table["frequency"], table["inoise"] ** 2
    flicker = flicker_part(freq, psd)
    total = residual_power(freq, psd, fs, BAND[fs])
    return {"residual_uv": np.sqrt(residual_power(freq, flicker, fs, BAND[fs])) * 1e6,
            "chopped_total_uv": np.sqrt(total) * 1e6,
            "unchopped_flicker_uv": np.sqrt(np.trapezoid(flicker[freq <= BAND[fs]], freq[freq <= BAND[fs]])) * 1e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    fs = 4.096e6 if float(os.environ.get("SIGNOFF_SPEED", "1")) > 0.5 else 1.024e6
    try:
        figures = analyse(os.path.join(folder, "flicker.dat"), fs)
    except waves.WaveError as error:
        print(f"flicker_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
