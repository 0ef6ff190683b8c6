#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   Datasheet plots from whole-loop bench waveforms
# ------------------------------------------------------------------------------
"""Usage: python3 doc/plots.py RUN_FOLDER

RUN_FOLDER is the --out folder of 'signoff sim' runs of the recovery and
wakeup benches at one corner (make plots does both). The plots are written
next to this script and name the corner they show.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import readings  # noqa: E402


def period_means(table, name_p, name_n, start=0.0):
    time = table["time"]
    stamps, means = readings.period_series(time, table[name_p] - table[name_n], 1e6, start)
    return stamps * 1e6, means * 1e3


def recovery_plot(folder, corner):
    table = readings.read_table(Path(folder) / f"spec/recovery/{corner}/recovery.dat")
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for name, label in (("vi", "V_I"), ("vr", "V_R")):
        stamps, means = period_means(table, f"{name}_p", f"{name}_n")
        axes.plot(stamps, means, label=label)
    params = readings.deck_params(HERE.parent / "benches" / "recovery.sp")
    for key, text in (("t_zero", "zero"), ("t_ref", "reference"), ("t_test", "200 fF")):
        start = params[key] * 1e6
        axes.axvspan(start, start + params["t_avg"] * 1e6, color="0.85")
        axes.text(start, axes.get_ylim()[1] * 0.9, text, fontsize=8, ha="right")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output, LO-period mean (mV)")
    axes.set_title(f"Recovery bench, preamp and bias extracted, {corner}", fontsize=10)
    axes.legend(loc="center left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "recovery.png")


def wakeup_plot(folder, corner):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for cin in ("1p", "5p", "10p"):
        table = readings.read_table(Path(folder) / f"spec/wakeup/{corner}_cin_{cin}/wakeup.dat")
        stamps, means = period_means(table, "vi_p", "vi_n")
        axes.plot(stamps, means, label=f"cin = {cin}F")
    axes.set_xlabel("time from start, pd released at 2 us (us)")
    axes.set_ylabel("V_I, LO-period mean (mV)")
    axes.set_title(f"Wake-up with 200 fF, preamp and bias extracted, {corner}", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "wakeup.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    corner = "tt_027C_1v80"
    recovery_plot(argv[1], corner)
    wakeup_plot(argv[1], corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
