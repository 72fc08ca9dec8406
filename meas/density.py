# ---------------------------------------------------------------------------
# density.py  triangular-weighted bitstream density
# ---------------------------------------------------------------------------
import numpy as np


def triangle(length):
    """Weights 1, 2, ... rising to the middle and falling back, summing to one."""
    if length < 2:
        raise ValueError("a window needs at least two bits")
    index = np.arange(length)
    weights = np.minimum(index + 1, length - index).astype(float)
    return weights / weights.sum()


def density(bits):
    """Weighted mean of the bitstream as +1/-1, the DC input over the reference."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    return float(np.dot(triangle(len(bits)), 2.0 * bits - 1.0))


def error_pct_fs(bits, x_fs):
    """Density error against the input, in percent of full scale."""
    return 100.0 * abs(density(bits) - x_fs)
