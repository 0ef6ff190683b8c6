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
    assert tables.suffixes({"chop_on": 0, "chop_hold": 1}) == ["_chop_hold_1_chop_on_0"]


def test_decimals_follow_the_limit():
    assert tables.decimals({"min": -2, "max": 2}) == 3
    assert tables.decimals({"min": 60}) == 1
    assert tables.decimals({"min": 190, "max": 210}) == 1
    assert tables.decimals({"min": 0.85, "max": 1.15}) == 3
    assert tables.decimals({"max": 5}) == 2
    assert tables.decimals({"min": -0.1, "max": 0.1}) == 4
    assert tables.decimals({"max": 1e4}) == 0


def test_decimals_of_a_bound_at_zero_follow_the_figures():
    assert tables.decimals({"min": 0}, [81.28, 31.01]) == 1
    assert tables.decimals({"min": 0}, [31.01, 81.28]) == 1
    assert tables.decimals({"min": 0}, [-0.5, 0.02]) == 3
    assert tables.decimals({"min": 0}, []) == 3


def test_figures_in_fixed_notation():
    assert tables.number(-0.06291, 3) == "-0.063"
    assert tables.number(0.05875, 3) == "0.059"
    assert tables.number(80.69, 1) == "80.7"
    assert tables.number(198.8, 1) == "198.8"
    assert tables.number(0.9988, 3) == "0.999"
    assert tables.number(2.266, 2) == "2.27"
    assert tables.number(12345.6, 0) == "12346"
    assert tables.number(38, 1) == "38.0"


def test_tiny_figures_print_as_zero():
    assert tables.number(8.324e-07, 3) == "0.000"
    assert tables.number(-1.887e-06, 3) == "0.000"
    assert tables.number(4.122e-05, 4) == "0.0000"
    assert tables.cell([0.01408, 8.32e-05], 2) == "0.00 to 0.01"


def test_range_in_either_order():
    assert tables.cell([2.5, -1.25], 2) == "-1.25 to 2.50"
    assert tables.cell([-1.25, 2.5], 2) == "-1.25 to 2.50"
    assert tables.cell([0.0004228, -0.1321, 0.00165], 3) == "-0.132 to 0.002"
    assert tables.cell([7.0], 1) == "7.0"
    assert tables.cell([7.01, 6.99], 1) == "7.0"
    assert tables.cell([], 3) == ""


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        tables.number(float("nan"), 3)
    with pytest.raises(ValueError):
        tables.number(float("inf"), 3)
    with pytest.raises(TypeError):
        tables.number("0.5", 3)
    with pytest.raises(ValueError):
        tables.cell([1.0, float("nan")], 3)
    with pytest.raises(ValueError):
        tables.cell([float("nan"), 1.0], 3)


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
    assert sorted(tables.spread(tmp_path, row)) == [13.1, 42.5, 80.0]
    assert tables.cell(tables.spread(tmp_path, row), 1) == "13.1 to 80.0"
    assert tables.spread(tmp_path, {"figure": "recovery.cap_error_pct"}) == []
    assert tables.spread(None, row) == []
    assert tables.spread(tmp_path, {"figure": "upconv.margin_mv", "at": {"temp": 85}}) == []


def test_stretch_status_both_orders():
    row = {"max": 3}
    assert tables.stretch_status(row, [135.1, 2.5]) == "stretch, missed"
    assert tables.stretch_status(row, [2.5, 135.1]) == "stretch, missed"
    assert tables.stretch_status(row, [2.5, 1.0]) == "stretch, met"
    assert tables.stretch_status({"min": -5, "max": 5}, []) == "stretch, not measured"


def run_folder(tmp_path, figures):
    """A run whose recovery bench prints each corner's given figure line."""
    run = tmp_path / "run"
    for corner, line in figures.items():
        folder = run / "spec" / "recovery" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(line + "\n")
    (run / "report.json").write_text('{"checks": {"spec": {"items": [{"name": "recovery_1mhz", "status": "pass"}]}}}')
    return run


RECOVERY = [("locked", {"name": "recovery_1mhz", "figure": "recovery.cap_error_pct", "min": -2, "max": 2, "unit": "%"})]


def test_row_puts_each_corner_in_its_column(tmp_path):
    run = run_folder(tmp_path, {"tt_027C_1v80": "cap_error_pct = -0.06291",
                                "ss_000C_1v62": "cap_error_pct = 0.05875",
                                "ff_085C_1v98": "cap_error_pct = -0.6674"})
    for sample, value in (("1", "0.1334"), ("2", "-0.4558")):
        folder = tmp_path / "mismatch" / "tt_027C_1v80" / "recovery" / "spec" / "recovery" / f"tt_027C_1v80_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"cap_error_pct = {value}\n")
    lines = tables.table(run, "locked", RECOVERY, tables.statuses(run), "abc1234", tmp_path / "mismatch")
    assert lines == [["recovery_1mhz", "-2 to 2 %", "-0.063", "0.059", "-0.667", "-0.456 to 0.133 (2)",
                      "extracted and schematic", "sign-off abc1234", "met"]]


def test_missing_or_unreadable_figure_leaves_its_cell_empty(tmp_path):
    run = run_folder(tmp_path, {"tt_027C_1v80": "cap_error_pct = -0.06291",
                                "ss_000C_1v62": "cap_error_pct = 0.1.2"})
    lines = tables.table(run, "locked", RECOVERY, tables.statuses(run), "abc1234")
    assert lines[0][2:6] == ["-0.063", "", "", ""]


def test_row_with_a_nan_figure_fails(tmp_path):
    run = run_folder(tmp_path, {"tt_027C_1v80": "cap_error_pct = -0.06291",
                                "ss_000C_1v62": "cap_error_pct = nan"})
    with pytest.raises(SystemExit):
        tables.table(run, "locked", RECOVERY, tables.statuses(run), "abc1234")
