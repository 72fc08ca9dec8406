# ---------------------------------------------------------------------------
# test_records.py  level sweep reading, spectrum and records table
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from conftest import ROOT
from meas import modulator_bench, modulator_post, records_bench

LEVELS = np.array(records_bench.LEVELS_DBFS, dtype=float)


def measured_line(zero_level=-88.0, peak=82.0, floor=-12.0):
    """SNDR of a modulator whose noise-limited part reaches 0 dB at zero_level,
    held under peak, overloaded above -6 dBFS, and read no lower than floor."""
    values = np.maximum(np.minimum(LEVELS - zero_level, peak), floor)
    overload = {-3.0: 2.0, -1.0: 12.0, 0.0: 37.0}
    return np.array([value - overload.get(level, 0.0) for level, value in zip(LEVELS, values)])


# ---------------------------------------------------------------------------
# SNDR against level
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("zero_level, peak, peak_level", [
    (-88.0, 88.0 + records_bench.HALF_SCALE_DBFS, records_bench.HALF_SCALE_DBFS),
    (-75.0, 70.0, -3.0),
])
def test_reading_finds_the_zero_crossing(zero_level, peak, peak_level):
    found = records_bench.reading(LEVELS, measured_line(zero_level))
    assert found["zero_level_dbfs"] == pytest.approx(zero_level)
    assert found["dynamic_range_db"] == pytest.approx(-zero_level)
    assert found["linear_slope"] == pytest.approx(1.0)
    assert found["peak_sndr_db"] == pytest.approx(peak)
    assert found["peak_level_dbfs"] == pytest.approx(peak_level)


def test_reading_leaves_out_the_floor_and_the_top():
    # a floor near 0 dB and a compressed top would both pull a free fit
    values = measured_line(floor=5.0)
    found = records_bench.reading(LEVELS, values)
    assert found["dynamic_range_db"] == pytest.approx(88.0)
    assert found["linear_points"] == 6


def test_reading_in_both_orders():
    values = measured_line()
    order = np.arange(len(LEVELS))[::-1]
    forward = records_bench.reading(LEVELS, values)
    backward = records_bench.reading(LEVELS[order], values[order])
    assert forward == backward


def test_reading_takes_the_larger_peak_in_both_orders():
    values = measured_line()
    for first, second in ((83.0, 82.5), (82.5, 83.0)):
        values[LEVELS == -3.0] = first
        values[LEVELS == -1.0] = second
        found = records_bench.reading(LEVELS, values)
        assert found["peak_sndr_db"] == 83.0
        assert found["peak_level_dbfs"] == (-3.0 if first > second else -1.0)


def test_reading_refuses_a_slope_of_two():
    with pytest.raises(records_bench.RecordError, match="per dB"):
        records_bench.reading(LEVELS, np.minimum(2 * LEVELS + 170, 82.0))


@pytest.mark.parametrize("levels, values", [
    ([], []),
    ([-60, -50, -40], [30, 40, 50]),
    ([-60, -50, -40, -30, -20], [30, 40, 50, 60]),
    ([-60, -50, -50, -30, -6], [30, 40, 40, 60, 82]),
    ([-60, -50, -40, -30, -6], [30, float("nan"), 50, 60, 82]),
    ([-20, -10, -6, -3, 0], [5, 8, 9, 9, 2]),
])
def test_reading_refuses_garbled_records(levels, values):
    with pytest.raises(records_bench.RecordError):
        records_bench.reading(levels, values)


# ---------------------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------------------
def test_levels_are_against_the_reference():
    assert records_bench.amplitude(0.0) == pytest.approx(0.9)
    assert records_bench.amplitude(-20.0) == pytest.approx(0.09)
    assert records_bench.amplitude(records_bench.HALF_SCALE_DBFS) == pytest.approx(0.45)


def test_half_scale_is_the_modulator_bench_tone():
    x, frequency = records_bench.tone(records_bench.HALF_SCALE_DBFS)
    bench_x, bench_frequency = modulator_bench.tone(1)
    assert frequency == bench_frequency
    assert np.array_equal(x, bench_x)
    assert np.max(records_bench.tone(-40.0)[0]) == pytest.approx(0.009, rel=1e-4)


def test_dc_record_follows_the_modulator_deck():
    deck = (ROOT / "bench" / "modulator.sp").read_text()
    inputs = [float(value) for value in
              re.search(r"\.param x1 = (\S+)\s+x2 = (\S+)\s+x3 = (\S+)", deck).groups()]
    x = records_bench.dc_record() / records_bench.FULL_SCALE
    windows = modulator_post.WINDOWS
    assert len(x) == windows[-1][1]
    for (first, last), value in zip(windows, inputs):
        assert np.allclose(x[first - 8:last], value)
    assert [n for n in range(1, len(x)) if x[n] != x[n - 1]] == [first - 8 for first, _ in windows[1:]]


# ---------------------------------------------------------------------------
# spectrum and pooling
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.0206)])
def test_spectrum_reads_a_sine_against_full_scale(amplitude, expected):
    count, fs, cycles = 4096, 4.096e6, 47
    bits = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    frequency, power = records_bench.spectrum(bits, fs)
    assert int(np.argmax(power)) == cycles
    assert frequency[cycles] == pytest.approx(cycles * fs / count)
    assert power[cycles] == pytest.approx(expected, abs=1e-3)
    assert np.median(power) < -200


@pytest.mark.parametrize("bits", [np.ones(8), np.array([1.0, np.nan] * 32), np.ones((2, 64))])
def test_spectrum_refuses_garbled_records(bits):
    with pytest.raises(records_bench.RecordError):
        records_bench.spectrum(bits, 4.096e6)



# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
def test_table_reads_back(tmp_path):
    rows = [("level", -100.0, -9.5, -5.4), ("level", records_bench.HALF_SCALE_DBFS, 83.2, 83.7),
            ("delta", 2.5e-4, 83.0, 82.1), ("offset", 5.0, 81.9, 82.0)]
    path = tmp_path / records_bench.TABLE
    records_bench.write_records(path, rows)
    found = records_bench.read_records(path)
    assert sorted(found) == ["delta", "level", "offset"]
    settings, pooled, first = found["level"]
    assert settings == pytest.approx([-100.0, -6.0206])
    assert pooled == pytest.approx([-9.5, 83.2])
    assert first == pytest.approx([-5.4, 83.7])
    assert found["delta"][0] == pytest.approx([2.5e-4])


@pytest.mark.parametrize("text", [
    "",
    "sweep setting sndr_db\nlevel -6 83.2\n",
    "sweep setting sndr_db sndr_seed1_db\nlevel -6 83.2\n",
    "sweep setting sndr_db sndr_seed1_db\nlevel -6 83.2 x\n",
    "sweep setting sndr_db sndr_seed1_db\nlevel -6 nan 83.0\n",
    "sweep setting sndr_db sndr_seed1_db\nloudness -6 83.2 83.0\n",
    "sweep setting sndr_db sndr_seed1_db\ndelta 0.001 83.2 83.0\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / records_bench.TABLE
    path.write_text(text)
    with pytest.raises(records_bench.RecordError):
        records_bench.read_records(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(records_bench.RecordError):
        records_bench.read_records(tmp_path / "none.txt")
