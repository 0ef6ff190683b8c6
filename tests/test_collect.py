#-------------------------------------------------------------------------------
# test_collect.py   Tables of the crossed and mismatch runs
#-------------------------------------------------------------------------------
import sys

import pytest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
import collect


def write_log(root, corner, bench, folder, text):
    path = Path(root) / corner / bench / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_figures_reads_named_numbers(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cap_error_pct = -1.25\nnoise line\nmargin_mv = 3.5e+01\n")
    assert collect.figures(log) == {"cap_error_pct": -1.25, "margin_mv": 35.0}


def test_limits_both_sides():
    assert collect.cell(1.5, (-2, 2)) == "1.5"
    assert collect.cell(-2.5, (-2, 2)) == "**-2.5**"
    assert collect.cell(2.5, (-2, 2)) == "**2.5**"
    assert collect.cell(None, (-2, 2)) == "no result"


def test_crossed_takes_wakeup_at_10p(tmp_path):
    write_log(tmp_path, "ss_085C_1v62", "wakeup", "ss_085C_1v62_cin_5p", "wake_us = 40\n")
    write_log(tmp_path, "ss_085C_1v62", "wakeup", "ss_085C_1v62_cin_10p", "wake_us = 120\n")
    write_log(tmp_path, "ss_085C_1v62", "recovery", "ss_085C_1v62", "garbled\n")
    header, rows = collect.crossed(tmp_path)
    row = dict(zip(header, rows[0]))
    assert row["wake-up 10 pF (us)"] == "**120**"
    assert row["recovery (%)"] == "no result"


def test_crossed_keeps_the_named_benches(tmp_path):
    write_log(tmp_path, "ff_085C_1v98", "wakeup", "ff_085C_1v98_cin_10p", "wake_us = 70\n")
    header, rows = collect.crossed(tmp_path, ["wakeup"])
    assert header == ["corner", "wake-up 10 pF (us)"]
    assert rows == [["ff_085C_1v98", "70"]]
    with pytest.raises(SystemExit):
        collect.crossed(tmp_path, ["nothing"])


def test_mismatch_counts_missing_as_failing(tmp_path):
    write_log(tmp_path, "tt_027C_1v80", "recovery", "tt_027C_1v80_sample_1", "cap_error_pct = 0.5\nreal_ratio_pct = 0.1\n")
    write_log(tmp_path, "tt_027C_1v80", "recovery", "tt_027C_1v80_sample_2", "cap_error_pct = -0.5\nreal_ratio_pct = 0.3\n")
    write_log(tmp_path, "tt_027C_1v80", "recovery", "tt_027C_1v80_sample_3", "crash\n")
    header, rows = collect.mismatch(tmp_path)
    row = dict(zip(header, rows[0]))
    assert row["samples"] == "3"
    assert row["mean"] == "0"
    assert row["failing"] == "1"


def test_figures_include_the_post_log(tmp_path):
    (tmp_path / "run.log").write_text("margin_mv = 12\n")
    (tmp_path / "post.log").write_text("cap_error_pct = 0.25\n")
    assert collect.figures(tmp_path / "run.log") == {"margin_mv": 12.0, "cap_error_pct": 0.25}
