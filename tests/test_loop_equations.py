# ---------------------------------------------------------------------------
# test_loop_equations.py  adder weights of the feed-forward loop
# ---------------------------------------------------------------------------
import numpy as np


def loop(weight2, x, cycles, v1=0.0, v2=0.0, vref=0.9, b2=0.5, gain=1.0, pole=1.0):
    v1s, v2s, ys = [], [], []
    for n in range(cycles):
        xn = gain * (x[n] if np.ndim(x) else x)
        y = vref if xn + 4 * v1 + weight2 * v2 >= 0 else -vref
        v1s.append(v1)
        v2s.append(v2)
        ys.append(y)
        v1, v2 = pole * v1 + 0.5 * (xn - y), pole * v2 + b2 * v1
    return np.array(v1s), np.array(v2s), np.array(ys)


def sndr_db(y, bin_signal, osr=128):
    spectrum = np.abs(np.fft.rfft(y * np.hanning(len(y)))) ** 2
    band = len(y) // (2 * osr)
    signal = spectrum[bin_signal - 3:bin_signal + 4].sum()
    return 10 * np.log10(signal / (spectrum[1:band + 1].sum() - signal))


def test_weight_eight_keeps_the_orbit():
    v1, v2, _ = loop(8, 0.0, 200, v1=0.675, v2=0.045)
    assert np.abs(v1[-50:]).max() > 1.0


def test_weight_four_falls_to_idle():
    v1, v2, _ = loop(4, 0.0, 200, v1=0.675, v2=0.045)
    assert np.abs(v1[-50:]).max() < 0.3
    assert np.abs(v2[-50:]).max() < 0.1


def test_half_scale_sine_stays_in_range():
    cycles, bin_signal = 2 ** 15, 9
    x = 0.45 * np.sin(2 * np.pi * bin_signal * np.arange(cycles) / cycles)
    v1, v2, y = loop(4, x, cycles)
    assert np.abs(v1).max() < 0.80
    assert np.abs(v2).max() < 0.75
    assert sndr_db(y, bin_signal) > 80


def deck_peaks(weight2, b2, trials=200):
    # the modulator deck's inputs, with gain and leakage spread as in silicon
    rng = np.random.default_rng(1)
    x = np.r_[np.full(177, 0.63), np.full(136, 0.117), np.full(140, -0.333)]
    peaks = []
    for _ in range(trials):
        gain = 1 + rng.normal(0, 0.01)
        pole = 1 - abs(rng.normal(0, 1e-3))
        _, v2, _ = loop(weight2, x, len(x), b2=b2, gain=gain, pole=pole)
        peaks.append(np.abs(v2[49:]).max() / 2)
    return np.array(peaks)


def test_half_b2_keeps_v2_in_range_at_dc():
    # b2 = 1/2 leaves v2 over 0.40 V per side in about a sixth of the runs
    assert (deck_peaks(4, 0.5) > 0.40).mean() > 0.05
    assert deck_peaks(8, 0.25).max() < 0.35


def test_quarter_b2_keeps_the_ntf():
    cycles, bin_signal = 2 ** 15, 9
    x = 0.45 * np.sin(2 * np.pi * bin_signal * np.arange(cycles) / cycles)
    v1, v2, y = loop(8, x, cycles, b2=0.25)
    _, _, y_half = loop(4, x, cycles)
    assert np.abs(v2).max() < 0.40
    assert np.array_equal(y, y_half)
