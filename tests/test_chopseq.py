# ---------------------------------------------------------------------------
# test_chopseq.py  reference sequence against the RTL
# ---------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from meas import chopseq

BENCH = """`timescale 1ns/1ps
module tb;
  logic clk = 0, rst_n = 0, ch;
  chopgen dut(.clk(clk), .rst_n(rst_n), .ch(ch));
  always #5 clk = ~clk;
  initial begin
    #22 rst_n = 1;
    repeat (EDGES) begin @(posedge clk); #1 $write("%0d", ch); end
    $display(""); $finish;
  end
endmodule
"""


def rtl_sequence(tmp_path, edges):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (tmp_path / "tb.sv").write_text(BENCH.replace("EDGES", str(edges)))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"),
                    str(ROOT / "rtl" / "chopgen.sv"), str(tmp_path / "tb.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], check=True,
                         capture_output=True, text=True).stdout
    return np.array([int(c) for c in out.split()[0]])


def test_reference_equals_rtl(tmp_path):
    # rst_n rises between edges, so the first edge seen counts as the first after release
    assert np.array_equal(rtl_sequence(tmp_path, 300), chopseq.sequence(300))


def test_blocks_are_signed_plus_plus_minus_minus():
    ch = chopseq.sequence(5 + 4 * 200)[5:]
    blocks = ch.reshape(-1, 4)
    assert np.all(blocks[:, 0] == blocks[:, 1])
    assert np.all(blocks[:, 2] == 1 - blocks[:, 0])
    assert np.all(blocks[:, 3] == blocks[:, 2])
    assert 0.4 < blocks[:, 0].mean() < 0.6


def test_transition_rate_is_three_eighths():
    ch = chopseq.sequence(2 + 4 * 1023)[2:]
    assert chopseq.transition_signal(ch).mean() == pytest.approx(0.375, abs=0.01)


def test_transitions_count_both_directions():
    assert chopseq.transitions([1, 1, 0, 0, 1]) == 2
    assert chopseq.transitions([0, 1, 1, 0, 0]) == 2


def test_a_wrong_tap_changes_the_sequence():
    assert not np.array_equal(chopseq.sequence(200), chopseq.sequence(200, taps=(9, 5)))


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        chopseq.sequence(10, seed=0)
