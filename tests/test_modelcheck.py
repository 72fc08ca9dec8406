# ---------------------------------------------------------------------------
# test_modelcheck.py  offset-path estimator and the modelcheck bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from meas import chopseq, model, modelcheck_bench
from meas.model import ModelError

OFF = 1e-3


def reference_ch(cycles):
    return 2.0 * chopseq.sequence(cycles) - 1


def shape_db(now, before, k, segment=1024):
    z = np.exp(-2j * np.pi * k / segment)
    return 10 * np.log10(np.abs(now - before * z) ** 2 / np.abs(2 - z) ** 2)


# ---------------------------------------------------------------------------
# estimator
# ---------------------------------------------------------------------------
def test_white_noise_reads_its_variance():
    noise = np.random.default_rng(3).normal(0, 0.2, 2 ** 17)
    psd = model.welch(noise, 1024)
    assert psd[1:-1].mean() == pytest.approx(0.04, rel=0.02)


def test_true_offset_path_reads_zero():
    ch = reference_ch(2 ** 16)
    path = OFF * (2 * ch[1:] - ch[:-1])
    ratio = model.path_ratio_db(path, ch[1:], OFF)
    assert abs(ratio["fs4"]) < 0.02
    assert abs(ratio["fs8"]) < 0.02


@pytest.mark.parametrize("now, before", [(3, 2), (2, -1), (1, 2)])
def test_other_paths_read_their_own_shape(now, before):
    ch = reference_ch(2 ** 16)
    path = OFF * (now * ch[1:] - before * ch[:-1])
    ratio = model.path_ratio_db(path, ch[1:], OFF)
    assert ratio["fs4"] == pytest.approx(shape_db(now, before, 256), abs=0.03)
    assert ratio["fs8"] == pytest.approx(shape_db(now, before, 128), abs=0.03)


def test_three_two_path_is_off_by_known_decibels():
    assert shape_db(3, 2, 256) == pytest.approx(10 * np.log10(13 / 5))
    assert shape_db(3, 2, 128) == pytest.approx(10 * np.log10((13 - 6 * 2 ** 0.5) / (5 - 2 * 2 ** 0.5)))


def test_offset_scale_counts_squared():
    ch = reference_ch(2 ** 15)
    path = 2 * OFF * (2 * ch[1:] - ch[:-1])
    ratio = model.path_ratio_db(path, ch[1:], OFF)
    assert ratio["fs4"] == pytest.approx(20 * np.log10(2), abs=0.02)


def test_estimator_needs_a_record_and_an_offset():
    ch = reference_ch(2 ** 12)
    with pytest.raises(ModelError):
        model.welch(ch[:1500], 1024)
    with pytest.raises(ModelError):
        model.path_ratio_db(ch, ch, 0.0)


# ---------------------------------------------------------------------------
# model output
# ---------------------------------------------------------------------------
def write_table(path, rows, header="n bit x v1 v2 ch ct path"):
    path.write_text(header + "\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))


ROWS = [[n, 1, 0.0, 0.1, 0.2, 1, 0, OFF] for n in range(4)]


def test_table_reads_back(tmp_path):
    write_table(tmp_path / "loop.txt", ROWS)
    table = model.read_table(tmp_path / "loop.txt", model.LOOP_COLUMNS, 4)
    assert np.array_equal(table["v2"], np.full(4, 0.2))


@pytest.mark.parametrize("fault", ["missing", "garbled", "short", "header", "order", "nan"])
def test_bad_table_fails(tmp_path, fault):
    path = tmp_path / "loop.txt"
    rows = [list(row) for row in ROWS]
    if fault == "garbled":
        rows[2][3] = "0.1x"
    elif fault == "short":
        rows = rows[:3]
    elif fault == "order":
        rows[1][0], rows[2][0] = 2, 1
    elif fault == "nan":
        rows[1][4] = "nan"
    if fault != "missing":
        write_table(path, rows, "n bit x v1 v2 ch path" if fault == "header" else "n bit x v1 v2 ch ct path")
    with pytest.raises(ModelError):
        model.read_table(path, model.LOOP_COLUMNS, 4)


# ---------------------------------------------------------------------------
# offset_path_check and the bench
# ---------------------------------------------------------------------------
def fake_loop(slip=None):
    """run_loop stand-in that writes the ideal offset path, optionally with one fault."""
    def run_loop(folder, params, x):
        cycles, release, off = params["cycles"], params["release"], params["off"]
        ch = np.ones(cycles, dtype=int)
        ch[release:] = 2 * chopseq.sequence(cycles - release) - 1
        if slip == "ch":
            ch[release + 40] *= -1
        ct = chopseq.transition_signal((ch + 1) // 2)
        if slip == "ct":
            ct[np.nonzero(ct)[0][-1]] = 0
        path = off * (ch + 2 * ch * ct)
        return {"n": np.arange(cycles), "ch": ch, "ct": ct, "path": path}
    return run_loop


def test_check_of_a_right_model(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "run_loop", fake_loop())
    result = model.offset_path_check(tmp_path, OFF, 2 ** 15)
    assert abs(result["offset_path_fs4_db"]) < 0.02
    assert abs(result["offset_path_fs8_db"]) < 0.02
    assert result["ct_count_error"] == 0
    assert result["ct_rate"] == pytest.approx(0.375, abs=0.005)


def test_missed_transition_counts(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "run_loop", fake_loop("ct"))
    assert model.offset_path_check(tmp_path, OFF, 2 ** 13)["ct_count_error"] == -1


def test_wrong_chopper_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "run_loop", fake_loop("ch"))
    with pytest.raises(ModelError, match="reference sequence"):
        model.offset_path_check(tmp_path, OFF, 2 ** 13)


def test_model_passes_a_short_check(tmp_path):
    result = model.offset_path_check(tmp_path, OFF, 2 ** 14)
    assert abs(result["offset_path_fs4_db"]) < 0.1
    assert abs(result["offset_path_fs8_db"]) < 0.1
    assert result["ct_count_error"] == 0


def test_bench_prints_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(model, "run_loop", fake_loop())
    monkeypatch.setattr(modelcheck_bench, "CYCLES", 2 ** 14)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modelcheck_bench.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"offset_path_fs4_db", "offset_path_fs8_db", "ct_count_error", "ct_rate", "cycles"}
    assert lines["ct_count_error"] == "0"
    assert lines["cycles"] == str(2 ** 14)


def test_bench_fails_on_garbled_output(monkeypatch, tmp_path, capsys):
    def garbled(folder, params, x):
        write_table(tmp_path / "loop.txt", ROWS[:2])
        return model.read_table(tmp_path / "loop.txt", model.LOOP_COLUMNS, params["cycles"])
    monkeypatch.setattr(model, "run_loop", garbled)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modelcheck_bench.main() == 1
    assert capsys.readouterr().out == ""
