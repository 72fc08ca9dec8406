# ---------------------------------------------------------------------------
# test_cmbreak.py  CMFB sink gates moved onto their own net
# ---------------------------------------------------------------------------
import pytest

from meas import cmbreak

SCHEMATIC = """\
.subckt ota1 vdd vss en ib inp inn outp outn
XMoffc cmfb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMsink1 xn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=11 nf=2
+ ps=1 pd=1
XMsink2 xp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=11 nf=2
XCcp op cmfb sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XMs4p cbp p2 cmfb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
.subckt ota2 vdd vss
XMsink1 xn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.2
XMsink2 xp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.2
.ends
"""

EXTRACTED = """\
.subckt integ1 vdd vss en
X0 vss xota_cmfb xota_xn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.5 l=1
X1 xota_xn xota_cmfb vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.5 l=1
X2 xota_xp xota_cmfb vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.5 l=1
X3 vss xota_cmfb xota_xp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.5 l=1
X4 xota_cmfb xota_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 xota_cmfb vss 2.1f
.ends
"""


def test_schematic_sinks_only_move():
    text, prefix = cmbreak.split_sink_gates(SCHEMATIC, "ota1")
    assert prefix == ""
    lines = text.splitlines()
    assert lines[2].split()[:3] == ["XMsink1", "xn", "cmbrk"]
    assert lines[4].split()[:3] == ["XMsink2", "xp", "cmbrk"]
    assert "XMoffc cmfb enb" in text
    assert "XCcp op cmfb" in text
    assert "XMs4p cbp p2 cmfb" in text
    assert lines[3] == "+ ps=1 pd=1"


def test_other_subcircuit_untouched():
    text, _ = cmbreak.split_sink_gates(SCHEMATIC, "ota1")
    ota2 = text[text.index(".subckt ota2"):]
    assert "cmbrk" not in ota2


def test_extracted_fingers_in_either_orientation():
    text, prefix = cmbreak.split_sink_gates(EXTRACTED, "integ1")
    assert prefix == "xota_"
    assert text.count("xota_cmbrk") == 4
    assert "X4 xota_cmfb xota_enb" in text
    assert "C0 xota_cmfb vss" in text


def test_break_node_names():
    assert cmbreak.break_nodes("xint1.xota", "") == ("xint1.xota.cmfb", "xint1.xota.cmbrk")
    assert cmbreak.break_nodes("xint1", "xota_") == ("xint1.xota_cmfb", "xint1.xota_cmbrk")


def test_missing_subcircuit_fails():
    with pytest.raises(cmbreak.BreakError):
        cmbreak.split_sink_gates(SCHEMATIC, "ota3")


def test_one_sink_fails():
    with pytest.raises(cmbreak.BreakError):
        cmbreak.split_sink_gates(".subckt ota1 a\nXM1 xn cmfb vss vss nfet\n.ends\n", "ota1")


def test_empty_netlist_fails():
    with pytest.raises(cmbreak.BreakError):
        cmbreak.split_sink_gates("", "ota1")
