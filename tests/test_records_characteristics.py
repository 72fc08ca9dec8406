# ---------------------------------------------------------------------------
# test_records_characteristics.py  datasheet rows from a run
# ---------------------------------------------------------------------------
import importlib.util
import json

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characteristics)


def run_folder(tmp_path, rows, items):
    (tmp_path / "spec").mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic"
                                               for row, where, value in rows]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    report = {"checks": {"spec": {"items": items}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    return tmp_path


# ---------------------------------------------------------------------------
# worst figure
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("spec, figures, expected", [
    ({"min": 80}, [(81.7, "tt"), (81.0, "ss")], (81.0, "ss")),
    ({"max": 300}, [(235.0, "tt"), (120.0, "ss")], (235.0, "tt")),
    ({"min": -200, "max": 200}, [(-140.0, "a"), (121.7, "b")], (-140.0, "a")),
    ({"min": -200, "max": 200}, [(140.0, "a"), (-121.7, "b")], (140.0, "a")),
    ({"min": 60}, [(55.0, "x"), (61.8, "ss")], (55.0, "x")),
    ({}, [(3.2, "tt"), (3.4, "ff")], (3.4, "ff")),
])
def test_worst_in_both_orders(spec, figures, expected):
    assert characteristics.worst(spec, figures) == expected
    assert characteristics.worst(spec, figures[::-1]) == expected


def test_limits_read_as_the_rows_give_them():
    assert characteristics.limit({"min": 80, "unit": "dB"}) == ">= 80 dB"
    assert characteristics.limit({"max": 10, "unit": "us"}) == "<= 10 us"
    assert characteristics.limit({"min": -0.01, "max": 0.01}) == "+/-0.01"
    assert characteristics.limit({"min": 0, "max": 0}) == "0"
    assert characteristics.limit({"min": -5, "max": 3}) == "-5 to 3"
    assert characteristics.limit({"stretch": True}) == "stretch, none"


def test_status_marks_listed_rows():
    assert characteristics.status({}, {"status": "pass"}, False) == "met"
    assert characteristics.status({}, {"status": "fail", "pending": "why"}, False) == "unmet, pending"
    assert characteristics.status({}, {"status": "fail"}, True) == "unmet, pending"
    assert characteristics.status({}, {"status": "fail"}, False) == "missed"
    assert characteristics.status({}, None, False) == "not run"
    assert characteristics.status({"stretch": True}, None, False) == "printed"


# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------
def test_every_row_of_the_three_files_is_read():
    names = {row["name"] for row in characteristics.rows()}
    assert {"sndr", "offset", "delta", "flicker", "agreement", "delta_tt"} <= names


def test_run_figures_and_statuses(tmp_path):
    folder = run_folder(tmp_path, [("sndr", "tt speed=1", 81.7), ("sndr", "ss speed=1", 81.0)],
                        [{"name": "sndr", "status": "pass"}])
    assert characteristics.values(folder)["sndr"] == [(81.7, "tt speed=1"), (81.0, "ss speed=1")]
    assert characteristics.statuses(folder)["sndr"]["status"] == "pass"


@pytest.mark.parametrize("text", ["row,where\nsndr,tt\n", "row,where,value\nsndr,tt,high\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(characteristics.RowError):
        characteristics.values(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(characteristics.RowError):
        characteristics.values(tmp_path)
    with pytest.raises(characteristics.RowError):
        characteristics.statuses(tmp_path)


def test_printed_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ota1_gain_db = 75.1523\nnot a figure\nsndr_db = 81.68\nname = text\n")
    assert characteristics.printed(log) == {"ota1_gain_db": 75.1523, "sndr_db": 81.68}
    assert characteristics.printed(tmp_path / "none.log") == {}


def test_simple_table_columns_hold_their_text():
    text = characteristics.simple_table(("Row", "Figure"), [("sndr", "81.03 dB"), ("offset_raw", "3 mV")])
    rule, header, _, first, second, last = text.splitlines()
    assert rule == last == "==========  ========"
    assert first.startswith("sndr        81.03 dB")
    assert second.startswith("offset_raw  3 mV")


@pytest.mark.parametrize("figures, expected", [
    ([(81.2, "tt speed=1"), (74.2, "ss speed=1"), (79.9, "ff speed=1")], ["ss", "ff"]),
    ([(79.9, "ff speed=1"), (74.2, "ss speed=1"), (81.2, "tt speed=1")], ["ff", "ss"]),
    ([(81.2, "tt speed=1"), (80.0, "ss speed=1")], []),
])
def test_missed_corners_of_a_checking_row(figures, expected):
    assert characteristics.missed_at({"min": 80}, figures) == expected
    assert characteristics.missed_at({"max": -80}, [(-value, where) for value, where in figures]) == expected
