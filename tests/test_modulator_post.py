# ---------------------------------------------------------------------------
# test_modulator_post.py  post-processing on a synthetic modulator record
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from meas import chopseq, modulator_post, waves

PERIOD = 244.140625e-9
DELAY = 5e-9
VDD = 1.8
INPUTS = (0.70, 0.13, -0.37)


def write_record(path, inputs=INPUTS, swap_logic=False, v1_gain=1.0, step=2e-9, release_delay=0.5e-9):
    """A record shaped like the deck's, from the loop equations and the chopper reference."""
    cycles = 451
    time = np.arange(0, DELAY + (cycles + 1.2) * PERIOD, step)
    start = DELAY + (np.arange(cycles) + 1) * PERIOD
    t_en = DELAY + PERIOD
    phase = ((time - DELAY) % PERIOD) / PERIOD
    phi1 = np.where(phase < 0.45, VDD, 0.0)
    en = np.where(time >= t_en - 3e-9, VDD, 0.0)
    tsw = (DELAY + 176.75 * PERIOD, DELAY + 312.75 * PERIOD)
    x = np.where(time < tsw[0], inputs[0], np.where(time < tsw[1], inputs[1], inputs[2])) * 0.9

    v1 = v2 = 0.0
    bits, v1s, v2s = [], [], []
    for k in range(cycles):
        xk = np.interp(start[k] + 0.25 * PERIOD, time, x)
        y = 0.9 if xk + 4 * v1 + 4 * v2 >= 0 else -0.9
        bits.append(y > 0)
        v1, v2 = v1 + 0.5 * (xk - y), v2 + 0.5 * v1
        v1s.append(v1)
        v2s.append(v2)
    index = np.clip(np.searchsorted(start, time, side="right") - 1, 0, cycles - 1)
    after_fall = (time - start[index]) > 0.5 * PERIOD
    decided = np.where(after_fall, index, index - 1)
    bs = np.where((decided >= 0) & np.array(bits)[np.clip(decided, 0, None)], VDD, 0.0)
    settled = np.where(decided >= 0, np.array(v1s)[np.clip(decided, 0, None)], 0.0)
    settled2 = np.where(decided >= 0, np.array(v2s)[np.clip(decided, 0, None)], 0.0)

    edges = start + 0.95 * PERIOD
    chclk = np.where((phase > 0.55) & (phase < 0.95) & (time > t_en), 0.0, VDD) * (time > t_en)
    release = edges[1] + release_delay
    chrst_n = VDD * np.clip((time - release) / 2e-9 + 0.5, 0.0, 1.0)
    # the chopper starts at the edge after the one that releases chrst_n
    after = edges[2:]
    seq = chopseq.sequence(len(after))
    if swap_logic:
        seq[:] = 1
    cha_state = np.ones(time.size)
    for edge, value in zip(after, seq):
        cha_state[time > edge + 1e-9] = value
    cha = np.where(time > t_en, cha_state * VDD, 0.0)

    vcmo = np.full(time.size, 0.85)
    columns = [time, phi1, en, x, np.full(time.size, 0.9), bs, cha,
               vcmo + v1_gain * settled / 2, vcmo - v1_gain * settled / 2,
               vcmo + settled2 / 2, vcmo - settled2 / 2, vcmo, chclk, chrst_n]
    header = "time " + " ".join(f"v({name})" for name in modulator_post.COLUMNS[1:])
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_ideal_loop_reads_its_inputs(tmp_path):
    write_record(tmp_path / "modulator.dat")
    figures = modulator_post.analyse(tmp_path / "modulator.dat")
    for number, x_fs in enumerate(INPUTS, 1):
        assert figures[f"input{number}_fs"] == pytest.approx(x_fs, abs=1e-9)
        assert figures[f"density{number}"] == pytest.approx(x_fs, abs=0.003)
    assert figures["density_error_pct"] < 0.3
    assert figures["chop_count_error"] == 0
    assert figures["ct_rate"] == pytest.approx(0.375, abs=0.05)


@pytest.mark.parametrize("release_delay", [-1.5e-9, 1e-15, 0.4e-9, 1.9e-9])
def test_release_on_a_coarse_record_is_not_an_edge(tmp_path, release_delay):
    write_record(tmp_path / "modulator.dat", release_delay=release_delay)
    assert modulator_post.analyse(tmp_path / "modulator.dat")["chop_count_error"] == 0


def test_swing_is_per_side(tmp_path):
    write_record(tmp_path / "modulator.dat", v1_gain=1.0)
    one = modulator_post.analyse(tmp_path / "modulator.dat")["v1_peak_v"]
    write_record(tmp_path / "modulator.dat", v1_gain=2.0)
    two = modulator_post.analyse(tmp_path / "modulator.dat")["v1_peak_v"]
    assert 0.1 < one < 0.45
    assert two == pytest.approx(2 * one, rel=1e-6)


def test_a_stuck_chopper_is_counted(tmp_path):
    write_record(tmp_path / "modulator.dat", swap_logic=True)
    assert modulator_post.analyse(tmp_path / "modulator.dat")["chop_count_error"] < -100


def test_wrong_input_sign_shows_as_error(tmp_path):
    write_record(tmp_path / "modulator.dat")
    text = (tmp_path / "modulator.dat").read_text().splitlines()
    header, rows = text[0], np.loadtxt(text[1:])
    rows[:, 3] = -rows[:, 3]
    np.savetxt(tmp_path / "modulator.dat", rows, header=header, comments="")
    assert modulator_post.analyse(tmp_path / "modulator.dat")["density_error_pct"] > 50


def test_garbled_record_fails_the_script(tmp_path):
    (tmp_path / "modulator.dat").write_text("time v(a)\n0 1\n")
    run = subprocess.run([sys.executable, "-m", "meas.modulator_post"], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_missing_record_fails():
    with pytest.raises(waves.WaveError):
        modulator_post.analyse(ROOT / "tests" / "cases" / "no_such_record.dat")
