# ---------------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extracted netlist
# ---------------------------------------------------------------------------
import pytest

from layout.merge_fingers import NetlistError, merge

FINGER_A = "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.6\n"
FINGER_B = "X2 s g d vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.58 ps=4.29 w=6 l=0.6\n"


def fields(line):
    words = line.split()
    return words[:6], dict(item.split("=") for item in words[6:])


def test_swapped_fingers_merge_with_summed_junctions():
    text = merge(["* head\n", FINGER_A, FINGER_B, "C1 d s 1f\n"])
    assert text[0] == "* head\n" and text[-1] == "C1 d s 1f\n"
    assert len(text) == 3
    nets, params = fields(text[1])
    assert nets == ["X1", "d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8"]
    assert params["m"] == "2"
    # one mismatch draw for both fingers, scaled as for their total area
    assert params["mult"] == "2"
    # d holds 1.74 from X1 and 0.58 from X2, s holds 0.87 and 0.87
    assert float(params["ad"]) == pytest.approx((1.74 + 0.58) / 2)
    assert float(params["as"]) == pytest.approx((0.87 + 0.87) / 2)
    assert float(params["pd"]) == pytest.approx((12.58 + 4.29) / 2)


def test_other_gate_or_size_stays_apart():
    other_gate = FINGER_B.replace(" g ", " h ")
    other_length = FINGER_B.replace("l=0.6", "l=1")
    assert len(merge([FINGER_A, other_gate])) == 2
    assert len(merge([FINGER_A, other_length])) == 2


def test_shorted_dummy_keeps_its_area():
    dummy = "X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=1\n"
    _, params = fields(merge([dummy])[0])
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(4)


@pytest.mark.parametrize("line", [
    "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 w=6 l=0.6\n",
    "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.6 m=2\n",
    "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.6 mult=4\n",
    "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd pd=1 as=1 ps=1 w=6 l=0.6\n",
    "+ ad=1\n",
])
def test_garbled_lines_fail(line):
    with pytest.raises(NetlistError):
        merge([line])
