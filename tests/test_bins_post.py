# ---------------------------------------------------------------------------
# test_bins_post.py  parameter-check counts from ngspice logs
# ---------------------------------------------------------------------------
import pytest

from meas import bins_post

# ngspice 45 output for a dlygate4sd3 cell at ss and -40 C with the check on;
# its stderr lands ahead of its stdout in the log
REJECTED = """\
Checking parameters for BSIM 4.5 model x2.x6:phighvt_model.45
Fatal: Dsub = -0.0586198 is negative.
Fatal: Pclm = -0.145303 is not positive.
Warning: A2 = 1.1991 is larger than 1. A2 is set to 1 and A1 is set to 0.
Warning: Pdibl2 = -0.000340201 is negative.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model x2.x6:phighvt_model.45 of device instance m.x2.x6.msky130_fd_pr__pfet_01v8_hvt
tran simulation(s) aborted
parameter check on
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
parameter check done
"""

WARNED = """\
Checking parameters for BSIM 4.5 model xdut.xrst2.x27:nshort_model.48
Warning: Eta0 = -0.0286127 is negative.
Checking parameters for BSIM 4.5 model xdut.xrst2.x22:nshort_model.48
Warning: Eta0 = -0.0286127 is negative.
parameter check on
parameter check done
"""


def test_rejected_device_counts_once():
    assert bins_post.count(REJECTED.splitlines()) == (1, 0)


def test_warnings_alone_are_not_invalid():
    assert bins_post.count(WARNED.splitlines()) == (0, 2)


def test_two_rejected_devices():
    lines = ("Checking parameters for BSIM 4.5 model a:n.1\nFatal: Pclm = -1 is not positive.\n"
             "Checking parameters for BSIM 4.5 model b:p.2\nWarning: Eta0 = -1 is negative.\n"
             "Fatal: Dsub = -1 is negative.\nparameter check on\nparameter check done\n")
    assert bins_post.count(lines.splitlines()) == (2, 0)


def test_check_left_off_fails():
    with pytest.raises(bins_post.LogError):
        bins_post.count(["parameter check off", "parameter check done"])


def test_run_cut_short_fails():
    with pytest.raises(bins_post.LogError):
        bins_post.count(["parameter check on"])


def test_empty_log_fails():
    with pytest.raises(bins_post.LogError):
        bins_post.count([])


def test_fatal_without_device_fails():
    with pytest.raises(bins_post.LogError):
        bins_post.count(["Fatal: Pclm = -1 is not positive.", "parameter check on", "parameter check done"])


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bins_post.main() == 1
