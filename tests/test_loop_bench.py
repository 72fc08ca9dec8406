# ---------------------------------------------------------------------------
# test_loop_bench.py  deck assembly of the command benches
# ---------------------------------------------------------------------------
import pytest

from meas import decks

TEMPLATE = """title
.param vdd=1.8 speed=1
.include @ROOT@/spice/integ2.sp
vc1s @CM1_SENSE@ c1s 0
.end
"""
NAMES = {"ROOT": "/r", "CM1_SENSE": "xint1.xota.cmfb"}


def test_header_follows_the_defaults():
    lines = decks.build_deck(TEMPLATE, "h.spice", "n.spice", NAMES).splitlines()
    assert lines[1] == ".param vdd=1.8 speed=1"
    assert lines[2:4] == [".include h.spice", ".include n.spice"]
    assert "vc1s xint1.xota.cmfb c1s 0" in lines
    assert ".include /r/spice/integ2.sp" in lines


def test_unfilled_name_fails():
    with pytest.raises(decks.DeckError):
        decks.build_deck(TEMPLATE, "h", "n", {"ROOT": "/r"})


def test_missing_defaults_fail():
    with pytest.raises(decks.DeckError):
        decks.build_deck("title\n.end\n", "h", "n", {})
