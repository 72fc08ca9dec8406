# ---------------------------------------------------------------------------
# test_density.py  triangular density against known inputs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import density


def second_order(x_fs, cycles):
    v1 = v2 = 0.0
    bits = []
    for _ in range(cycles):
        y = 1.0 if x_fs + 4 * v1 + 4 * v2 >= 0 else -1.0
        bits.append(int(y > 0))
        v1, v2 = v1 + 0.5 * (x_fs - y), v2 + 0.5 * v1
    return np.array(bits)


def test_weights_are_a_symmetric_triangle():
    weights = density.triangle(6)
    assert np.allclose(weights * 12, [1, 2, 3, 3, 2, 1])


@pytest.mark.parametrize("x_fs", [0.70, 0.13, -0.37])
def test_second_order_stream_reads_its_input(x_fs):
    bits = second_order(x_fs, 400)[48:176]
    assert density.error_pct_fs(bits, x_fs) < 0.2


def test_pattern_of_three_ones_in_four_is_half():
    bits = np.tile([1, 1, 1, 0], 32)
    assert density.density(bits) == pytest.approx(0.5, abs=0.01)


def test_sign_follows_the_bits():
    assert density.density(np.ones(16, int)) == pytest.approx(1.0)
    assert density.density(np.zeros(16, int)) == pytest.approx(-1.0)


def test_error_is_in_percent_of_full_scale():
    bits = np.tile([1, 1, 1, 0], 32)
    assert density.error_pct_fs(bits, 0.25) == pytest.approx(25.0, abs=1.0)
    assert density.error_pct_fs(bits, 0.75) == pytest.approx(25.0, abs=1.0)


@pytest.mark.parametrize("bits", [[1, 0, 2, 1], [1], [[1, 0], [0, 1]]])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        density.density(bits)
