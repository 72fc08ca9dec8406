# ---------------------------------------------------------------------------
# test_sndr.py  in-band SNDR against records of known noise
# ---------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

from meas import sndr

CASES      = pathlib.Path(__file__).resolve().parent / "cases"
FAST_FS    = 4.096e6
FAST_BAND  = 16e3
RECORD     = 2 ** 16


def decibels(ratio):
    return 10 * np.log10(ratio)


def load(name):
    path = CASES / f"sndr_{name}.npz"
    if not path.exists():
        pytest.fail(f"{path} is missing, run make_sndr_cases.py")
    with np.load(path) as case:
        return {key: case[key][()] for key in case.files}


def tones(*pairs, cycles=RECORD, fs=FAST_FS):
    time = np.arange(cycles) / fs
    return sum(amplitude * np.sin(2 * np.pi * frequency * time + 0.4) for amplitude, frequency in pairs)


def modulate(x):
    v1 = v2 = 0.0
    bits = []
    for xn in x.tolist():
        y = 1.0 if xn + 4 * v1 + 8 * v2 >= 0 else -1.0
        bits.append(y)
        v1, v2 = v1 + 0.5 * (xn - y), v2 + 0.25 * v1
    return np.array(bits)


# ---------------------------------------------------------------------------
# shaped noise of known power
# ---------------------------------------------------------------------------
# The sinc3 folds about 2 % of the shaped noise back into the band, which
# moves the reading of one record by up to 0.45 dB (0.13 dB rms).
@pytest.mark.parametrize("name", ["fast_on_bin", "fast_off_bin", "slow"])
def test_tone_in_shaped_noise_reads_its_sndr(name):
    case = load(name)
    signal = case["amplitude"] ** 2 / 2
    result = sndr.analyse(case["record"], case["fs"], case["band"])
    assert result["sndr_db"] == pytest.approx(decibels(signal / case["noise_power"]), abs=0.5)
    assert decibels(result["noise_power"] / case["noise_power"]) == pytest.approx(0, abs=0.5)
    assert decibels(result["signal_power"] / signal) == pytest.approx(0, abs=0.01)
    assert result["tone_hz"] == pytest.approx(case["tone_hz"], abs=0.5)


def test_droop_is_divided_out_of_the_tone():
    # 0.15 dB of droop at 15.3 kHz
    record = tones((0.5, 15301.7))
    corrected = sndr.analyse(record, FAST_FS, FAST_BAND)["signal_power"]
    plain = sndr.analyse(record, FAST_FS, FAST_BAND, correct_droop=False)["signal_power"]
    assert decibels(corrected / 0.125) == pytest.approx(0, abs=0.01)
    assert decibels(plain / 0.125) != pytest.approx(0, abs=0.01)


def test_droop_is_divided_out_of_the_noise():
    case = load("fast_on_bin")
    corrected = sndr.analyse(case["record"], case["fs"], case["band"])
    plain = sndr.analyse(case["record"], case["fs"], case["band"], correct_droop=False)
    frequency = np.arange(8, 257) * 62.5
    gain = sndr.droop(frequency, FAST_FS, 16)
    weighted = decibels(np.sum(frequency ** 4) / np.sum(frequency ** 4 * gain))
    assert weighted == pytest.approx(0.119, abs=0.002)
    assert decibels(corrected["noise_power"] / plain["noise_power"]) == pytest.approx(weighted, abs=0.03)


def test_offset_is_not_noise():
    plain = sndr.analyse(load("fast_on_bin")["record"], FAST_FS, FAST_BAND)
    case = load("fast_dc")
    assert case["offset"] == pytest.approx(0.5 * 200e-6 / 0.45)
    offset = sndr.analyse(case["record"], FAST_FS, FAST_BAND)
    assert offset["sndr_db"] == pytest.approx(plain["sndr_db"], abs=0.1)


def test_offset_stays_out_of_a_low_tone():
    # 0 and 1 bits carry half of full scale as offset, and the lobe of a
    # tone at 650 Hz reaches down into the bins beside DC
    result = sndr.analyse(0.5 + tones((0.25, 650.0)), FAST_FS, FAST_BAND)
    assert decibels(result["signal_power"] / 0.03125) == pytest.approx(0, abs=0.01)


# ---------------------------------------------------------------------------
# flat floor, band edges and tone lobe
# ---------------------------------------------------------------------------
def test_flat_floor_reads_exactly_under_the_tone():
    # One sample at mid-record has a flat windowed spectrum, so every bin
    # holds the same known power. Factor 1 leaves the decimator out.
    cycles = 2 ** 14
    record = tones((0.5, 10e3), cycles=cycles)
    record[cycles // 2] += 1e-3
    weights = sndr.window(cycles)
    floor = 2 * (1e-3 * weights[cycles // 2]) ** 2 / (cycles * np.sum(weights ** 2))
    result = sndr.analyse(record, FAST_FS, FAST_BAND, factor=1)
    assert result["bin_hz"] == pytest.approx(250.0)
    # bins 8 to 63 whole and half of bin 64
    assert decibels(result["noise_power"] / (56.5 * floor)) == pytest.approx(0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(decibels(0.125 / (56.5 * floor)), abs=0.01)


# ---------------------------------------------------------------------------
# tone choice and distortion
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("large, small", [(2e3, 6e3), (6e3, 2e3)])
def test_largest_tone_is_the_signal(large, small):
    result = sndr.analyse(tones((0.5, large), (0.25, small)), FAST_FS, FAST_BAND)
    assert result["tone_hz"] == pytest.approx(large, abs=0.5)
    assert result["sndr_db"] == pytest.approx(decibels(4.0), abs=0.01)


def test_named_tone_is_the_signal():
    result = sndr.analyse(tones((0.5, 2e3), (0.25, 6e3)), FAST_FS, FAST_BAND, tone_hz=6e3)
    assert result["tone_hz"] == pytest.approx(6e3, abs=0.5)
    assert result["sndr_db"] == pytest.approx(-decibels(4.0), abs=0.01)


def test_harmonic_counts_as_distortion():
    result = sndr.analyse(tones((0.5, 1e3), (0.5e-4, 3e3)), FAST_FS, FAST_BAND)
    assert result["sndr_db"] == pytest.approx(80.0, abs=0.01)


# ---------------------------------------------------------------------------
# single-bit record
# ---------------------------------------------------------------------------
def test_second_order_bitstream(tmp_path):
    bits = modulate(tones((0.5, 997.0)))
    result = sndr.analyse(bits, FAST_FS, FAST_BAND)
    assert 80 < result["sndr_db"] < 95
    assert result["tone_hz"] == pytest.approx(997.0, abs=0.5)
    inverted = sndr.analyse(-bits, FAST_FS, FAST_BAND)
    assert inverted["sndr_db"] == pytest.approx(result["sndr_db"], abs=1e-6)

    path = tmp_path / "bits.dat"
    table = np.column_stack([np.arange(len(bits)), (bits > 0).astype(int)])
    np.savetxt(path, table, fmt="%d", header="cycle bs", comments="")
    ones = sndr.read_bits(path, "bs")
    assert sndr.analyse(ones, FAST_FS, FAST_BAND)["sndr_db"] == pytest.approx(result["sndr_db"], abs=1e-6)
    assert sndr.analyse(1 - ones, FAST_FS, FAST_BAND)["sndr_db"] == pytest.approx(result["sndr_db"], abs=1e-6)


# ---------------------------------------------------------------------------
# records that must fail
# ---------------------------------------------------------------------------
def test_named_column_is_read(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("cycle bs v1\n0 1 0.25\n1 0 -0.5\n")
    assert np.array_equal(sndr.read_bits(path, "bs"), [1.0, 0.0])
    assert np.array_equal(sndr.read_bits(path, "v1"), [0.25, -0.5])


def test_missing_record_fails(tmp_path):
    with pytest.raises(sndr.SndrError):
        sndr.read_bits(tmp_path / "none.dat", "bs")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["cycle bs\n0 1\n1 x\n", "cycle bs\n0 1\n1 1 1\n", "cycle bs\n0 1\n1 nan\n",
                                  "cycle bs\n", "cycle out\n0 1\n1 0\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(sndr.SndrError):
        sndr.read_bits(path, "bs")


def test_short_record_fails(tmp_path):
    path = tmp_path / "short.dat"
    rows = np.column_stack([np.arange(2 ** 14 - 1), np.arange(2 ** 14 - 1) % 2])
    np.savetxt(path, rows, fmt="%d", header="cycle bs", comments="")
    bits = sndr.read_bits(path, "bs")
    with pytest.raises(sndr.SndrError):
        sndr.analyse(bits, FAST_FS, FAST_BAND)


@pytest.mark.parametrize("options", [{"band": 1e3}, {"band": 200e3}, {"factor": 32}, {"factor": 0},
                                     {"tone_hz": 20e3}, {"tone_hz": 100.0}, {"tone_hz": np.nan}])
def test_unusable_settings_fail(options):
    settings = {"band": FAST_BAND} | options
    with pytest.raises(sndr.SndrError):
        sndr.analyse(tones((0.5, 1e3), cycles=2 ** 14), FAST_FS, **settings)


@pytest.mark.parametrize("samples", [np.full(2 ** 14, np.nan), np.zeros((2, 2 ** 14))])
def test_unusable_samples_fail(samples):
    with pytest.raises(sndr.SndrError):
        sndr.analyse(samples, FAST_FS, FAST_BAND)


def test_error_is_a_value_error():
    assert issubclass(sndr.SndrError, ValueError)


def test_pooled_sums_powers_before_the_ratio():
    results = [{"signal_power": 1.0, "noise_power": 1e-8}, {"signal_power": 1.0, "noise_power": 3e-8}]
    assert sndr.pooled(results) == pytest.approx(10 * np.log10(2 / 4e-8))
    assert sndr.pooled(results[::-1]) == sndr.pooled(results)
    with pytest.raises(sndr.SndrError):
        sndr.pooled([{"signal_power": 1.0, "noise_power": 0.0}])
