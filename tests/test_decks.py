# ---------------------------------------------------------------------------
# test_decks.py  deck assembly and the CPU count of command benches
# ---------------------------------------------------------------------------
import subprocess
import sys

import pytest

from meas import decks

BURN = """
import time
start = time.process_time()
while time.process_time() - start < 0.6:
    pass
print(time.process_time() - start)
"""


def test_cpu_minutes_counts_a_finished_run():
    before = decks.cpu_minutes()
    burned = float(subprocess.run([sys.executable, "-c", BURN], capture_output=True,
                                  text=True, check=True).stdout)
    grown = (decks.cpu_minutes() - before) * 60.0
    # the child's own count plus its interpreter's start, never half or double
    assert burned <= grown < burned + 0.5


def test_header_follows_the_defaults():
    deck = decks.build_deck("title\n.param vdd=1.8 speed=1\n.tran 1n 2n\n", "h.spice", "n.spice", {})
    lines = deck.splitlines()
    assert lines[1].startswith(".param vdd=")
    assert lines[2:4] == [".include h.spice", ".include n.spice"]


def test_unfilled_name_fails():
    with pytest.raises(decks.DeckError):
        decks.build_deck("title\n.param vdd=1.8\n@GONE@\n", "h", "n", {})


def test_missing_include_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.inline(".include absent.inc\n", tmp_path, tmp_path)


def test_figures_print_in_order_with_cpu(capsys):
    decks.print_figures({"delta": 2.07463e-4, "sndr_db": 81.3587})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["delta = 0.000207463", "sndr_db = 81.3587"]
    name, value = lines[2].split(" = ")
    assert name == "cpu_min" and float(value) >= 0 and len(lines) == 3
