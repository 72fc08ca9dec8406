# ---------------------------------------------------------------------------
# test_offset_post.py  offset extraction on an ideal chopped integrator
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import chopseq, offset_post, waves


RELEASE = offset_post.CHOPPED[0] - 5


def chopped_run(off, residual, b=0.5, cycles=offset_post.CHOPPED[1] + 10, release=RELEASE):
    """End-of-phi1 samples of an integrator with a chopped offset and a fixed one."""
    ch = np.ones(cycles, dtype=int)
    seq = 2 * chopseq.sequence(cycles - release) - 1
    ch[release:] = seq
    v = np.zeros(cycles)
    for n in range(cycles - 1):
        v[n + 1] = v[n] + b * off * ch[n] + b * residual + off * (ch[n + 1] - ch[n])
    return v, ch


@pytest.mark.parametrize("off, residual", [(5e-3, 100e-6), (-3e-3, 40e-6), (2e-3, -150e-6)])
def test_known_offsets_are_recovered(off, residual):
    v, ch = chopped_run(off, residual)
    unchopped, found = offset_post.offsets(v, ch)
    assert unchopped == pytest.approx(off + residual, rel=1e-9)
    assert found == pytest.approx(residual, rel=0.1)


def test_chopped_offset_alone_leaves_no_residual():
    v, ch = chopped_run(5e-3, 0.0)
    assert abs(offset_post.offsets(v, ch)[1]) < 1e-9


def test_ideal_drift_of_one_flip():
    ch = np.array([1, 1, -1, -1, -1])
    assert offset_post.ideal_drift(1e-3, ch) == pytest.approx(1e-3 * 0 + 2e-3 * -2)


def test_misaligned_window_fails():
    v, ch = chopped_run(5e-3, 0.0, release=RELEASE + 1)
    with pytest.raises(waves.WaveError):
        offset_post.offsets(v, ch)
