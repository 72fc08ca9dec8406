# ---------------------------------------------------------------------------
# test_waves.py  table reading and edge times
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import waves


def test_crossings_find_known_edges():
    time = np.linspace(10e-9, 990e-9, 9801)
    value = np.sin(2 * np.pi * 4e6 * time)
    rising = waves.crossings(time, value, 0.0, True)
    falling = waves.crossings(time, value, 0.0, False)
    assert np.allclose(rising, [250e-9, 500e-9, 750e-9], atol=1e-10)
    assert np.allclose(falling, [125e-9, 375e-9, 625e-9, 875e-9], atol=1e-10)


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = waves.read_table(path, ["time", "a", "b"])
    assert table["b"][1] == 4


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1 5\n", "time v(a)\n1e-9 1\n0 1\n",
                                  "time v(a)\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_table(path, ["time", "a"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "none.dat", ["time"])


def test_sampling_outside_the_record_fails():
    with pytest.raises(waves.WaveError):
        waves.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])
