#-------------------------------------------------------------------------------
# test_tables.py   Results tables written from a sign-off run
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import tables


def test_folder_suffixes_follow_the_at_table():
    assert tables.suffixes(None) == [""]
    assert tables.suffixes({"temp": 85, "vdd": 1.62}) == ["_temp_85_vdd_1.62"]
    assert tables.suffixes({"cin": "5p", "lo_phase": [90, 45]}) == ["_cin_5p_lo_phase_90", "_cin_5p_lo_phase_45"]


def test_range_in_either_order():
    assert tables.cell([2.5, -1.25]) == "-1.25 to 2.5"
    assert tables.cell([-1.25, 2.5]) == "-1.25 to 2.5"
    assert tables.cell([7.0]) == "7"
    assert tables.cell([]) == ""


def test_limit_text():
    assert tables.limit_text({"min": -2, "max": 2, "unit": "%"}) == "-2 to 2 %"
    assert tables.limit_text({"min": 60, "unit": "deg"}) == "at least 60 deg"
    assert tables.limit_text({"max": 10}) == "at most 10"


def test_values_read_each_run_folder(tmp_path):
    for folder, value in [("tt_027C_1v80_vdd_1.98", "1.5"), ("tt_027C_1v80", "-0.25")]:
        path = tmp_path / "spec" / "recovery" / folder
        path.mkdir(parents=True)
        (path / "run.log").write_text(f"cap_error_pct = {value}\n")
    row = {"figure": "recovery.cap_error_pct", "at": {"vdd": 1.98}}
    assert tables.values(tmp_path, row, "tt_027C_1v80") == [1.5]
    assert tables.values(tmp_path, {"figure": "recovery.cap_error_pct"}, "tt_027C_1v80") == [-0.25]
    assert tables.values(tmp_path, row, "ss_000C_1v62") == []


def test_run_without_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        tables.main(["tables.py", str(tmp_path), "abc1234"])


def test_measure_lines_and_later_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ipd_ua              =  1.19e+00 from=  6.0e-05 to=  6.2e-05\n"
                   "a_pre = 7.5\nnot a figure\na_pre = 7.25\n")
    assert tables.figures(log) == {"ipd_ua": 1.19, "a_pre": 7.25}


def test_command_bench_figures(tmp_path):
    path = tmp_path / "spec" / "model" / "tt_027C_1v80"
    path.mkdir(parents=True)
    (path / "command.log").write_text("* an estimate\nphase_margin_deg = 76.7\n")
    assert tables.values(tmp_path, {"figure": "model.phase_margin_deg"}, "tt_027C_1v80") == [76.7]


def test_mismatch_spread_both_orders(tmp_path):
    base = tmp_path / "tt_027C_1v80" / "upconv" / "spec" / "upconv"
    for sample, value in (("1", "42.5"), ("2", "13.1"), ("3", "80")):
        (base / f"tt_027C_1v80_sample_{sample}").mkdir(parents=True)
        (base / f"tt_027C_1v80_sample_{sample}" / "run.log").write_text(f"margin_mv = {value}\n")
    row = {"figure": "upconv.margin_mv"}
    assert tables.spread(tmp_path, row) == "13.1 to 80 (3)"
    assert tables.spread(tmp_path, {"figure": "recovery.cap_error_pct"}) == ""
    assert tables.spread(None, row) == ""
    assert tables.spread(tmp_path, {"figure": "upconv.margin_mv", "at": {"temp": 85}}) == ""


def test_stretch_status_both_orders():
    row = {"max": 3}
    assert tables.stretch_status(row, [135.1, 2.5]) == "stretch, missed"
    assert tables.stretch_status(row, [2.5, 135.1]) == "stretch, missed"
    assert tables.stretch_status(row, [2.5, 1.0]) == "stretch, met"
    assert tables.stretch_status({"min": -5, "max": 5}, []) == "stretch, not measured"
