# ---------------------------------------------------------------------------
# test_flicker_post.py  chopped noise power against known spectra
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import flicker_post, waves

FS = 4.096e6
BAND = 16e3
FREQ = np.logspace(0, 8, 801)


def test_white_noise_unchopped_keeps_its_band_power():
    path = np.zeros(flicker_post.POINTS)
    path[0] = 1.0
    power = flicker_post.residual_power(FREQ, np.full(FREQ.size, 1e-16), FS, BAND, path)
    assert power == pytest.approx(1e-16 * BAND, rel=0.02)


def test_white_noise_chopped_scales_by_the_path_power():
    path = flicker_post.path_spectrum()
    assert path.sum() == pytest.approx(4.0, rel=0.02)
    power = flicker_post.residual_power(FREQ, np.full(FREQ.size, 1e-16), FS, BAND, path)
    assert power == pytest.approx(4 * 1e-16 * BAND, rel=0.05)


def test_chopping_moves_low_flicker_out_of_band():
    flicker = np.where(FREQ < 2e3, 1e-10 / FREQ, 0.0)
    unit = np.zeros(flicker_post.POINTS)
    unit[0] = 1.0
    plain = flicker_post.residual_power(FREQ, flicker, FS, BAND, unit)
    chopped = flicker_post.residual_power(FREQ, flicker, FS, BAND)
    assert chopped < plain / 100
    doubled = flicker_post.residual_power(FREQ, 2 * flicker, FS, BAND)
    assert doubled == pytest.approx(2 * chopped, rel=1e-6)


def test_white_floor_is_removed():
    psd = 1e-16 + 1e-10 / FREQ
    assert flicker_post.flicker_part(FREQ, psd)[-1] == pytest.approx(0.0, abs=1e-18)


def test_record_without_high_frequencies_fails():
    with pytest.raises(waves.WaveError):
        flicker_post.flicker_part(np.logspace(0, 4, 10), np.ones(10))
