# ---------------------------------------------------------------------------
# test_loop_equations.py  adder weights of the feed-forward loop
# ---------------------------------------------------------------------------
import numpy as np


def loop(weight2, x, cycles, v1=0.0, v2=0.0, vref=0.9):
    v1s, v2s, ys = [], [], []
    for n in range(cycles):
        xn = x[n] if np.ndim(x) else x
        y = vref if xn + 4 * v1 + weight2 * v2 >= 0 else -vref
        v1s.append(v1)
        v2s.append(v2)
        ys.append(y)
        v1, v2 = v1 + 0.5 * (xn - y), v2 + 0.5 * v1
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
