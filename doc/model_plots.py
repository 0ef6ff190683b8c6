#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_plots.py   Datasheet plots from the loop model's runs
# ------------------------------------------------------------------------------
"""Usage: python3 doc/model_plots.py MODEL_FOLDER

MODEL_FOLDER is build/model as `make model-records` leaves it: one model
bench run a corner, each with blocks.json and noise_bands.json. The plots
are written next to this script.
"""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from model import blocks as block_runs  # noqa: E402
from model.loop import Loop  # noqa: E402

CORNERS = ["tt_027C_1v80", "ss_000C_1v62", "ff_085C_1v98"]
STYLE = {"tt_027C_1v80": "C0", "ss_000C_1v62": "C1", "ff_085C_1v98": "C2"}


def corner_folders(root):
    found = {}
    for corner in CORNERS:
        folder = Path(root) / corner / "spec" / "model" / corner
        if not (folder / "blocks.json").is_file():
            raise SystemExit(f"model_plots: no {folder / 'blocks.json'}")
        found[corner] = folder
    return found


def finish(figure, axes, name):
    for axis in np.atleast_1d(axes):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / name)
    plt.close(figure)


def loop_plot(loops):
    capacitances = np.linspace(1e-12, 10e-12, 19)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    for corner, loop in loops.items():
        left.plot(capacitances * 1e12, [loop.fstar(1e6, c) / 1e3 for c in capacitances], STYLE[corner], label=corner)
        for frequency, dash in ((1e6, "-"), (10e6, "--")):
            right.plot(capacitances * 1e12, [loop.phase_margin(frequency, c) for c in capacitances], STYLE[corner],
                       linestyle=dash, label=f"{corner}, {frequency / 1e6:g} MHz")
    left.set_xlabel("input capacitance (pF)")
    left.set_ylabel("f* at 1 MHz (kHz)")
    right.set_xlabel("input capacitance (pF)")
    right.set_ylabel("phase margin (deg)")
    right.axhline(45, color="k", linewidth=0.8)
    figure.suptitle("Loop bandwidth and phase margin (model)", fontsize=10)
    finish(figure, (left, right), "model_loop.png")


def recovery_plot(loops):
    frequencies = np.logspace(np.log10(0.5e6), np.log10(20e6), 13)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner, loop in loops.items():
        for cin, dash in ((1e-12, ":"), (5e-12, "-"), (10e-12, "--")):
            axes.semilogx(frequencies / 1e6, [loop.cap_error_pct(f, cin) for f in frequencies], STYLE[corner],
                          linestyle=dash, label=f"{corner}, {cin * 1e12:.0f} pF")
    axes.set_xlabel("excitation (MHz)")
    axes.set_ylabel("calibrated error of 200 fF (%)")
    axes.set_title("Recovery against frequency (model)", fontsize=10)
    finish(figure, axes, "model_recovery.png")


def transfer_plot(data):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    for corner, blocks in data.items():
        levels = np.array(blocks["upconv"]["levels"])
        first = np.array([complex(a, b) for a, b in blocks["upconv"]["f1"]])
        swing = np.abs(first - first[np.argmin(np.abs(levels))])
        left.plot(levels, swing, STYLE[corner], label=corner)
        inside = np.abs(levels) >= 0.05
        gain = swing[inside] / np.abs(levels[inside])
        middle = gain[np.argmin(np.abs(np.abs(levels[inside]) - 0.1))]
        right.plot(levels[inside], 100 * (gain / middle - 1), STYLE[corner], marker=".", label=corner)
    left.set_xlabel("differential input (V)")
    left.set_ylabel("fbp fundamental (V peak)")
    right.set_xlabel("differential input (V)")
    right.set_ylabel("gain against 0.1 V (%)")
    right.set_ylim(-10, 3)
    figure.suptitle("Up-converter transfer curve at 1 MHz (upconv block runs of the model)", fontsize=10)
    finish(figure, (left, right), "upconv_curve.png")


def noise_plot(folders):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner, folder in folders.items():
        path = folder / "noise_bands.json"
        if not path.is_file():
            raise SystemExit(f"model_plots: no {path}; run make model-records")
        rows = json.loads(path.read_text())
        highs = [row[0] for row in rows]
        axes.loglog(highs, [row[1]["total"] for row in rows], STYLE[corner], label=f"{corner}, total")
        axes.loglog(highs, [row[1]["upconv_input"] for row in rows], STYLE[corner], linestyle="--", label=f"{corner}, up-converter input")
        axes.loglog(highs, [row[1]["integrator"] for row in rows], STYLE[corner], linestyle=":", label=f"{corner}, integrator")
    axes.axhline(10, color="k", linewidth=0.8)
    axes.set_xlabel("upper band edge (Hz), from 0.1 Hz")
    axes.set_ylabel("rms resolution (aF)")
    axes.set_title("Resolution against averaging band, 1 MHz, 5 pF (model, .noise estimate)", fontsize=9)
    finish(figure, axes, "model_noise.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folders = corner_folders(argv[1])
    data = {corner: block_runs.load(folder / "blocks.json") for corner, folder in folders.items()}
    loops = {corner: Loop(blocks) for corner, blocks in data.items()}
    loop_plot(loops)
    recovery_plot(loops)
    transfer_plot(data)
    noise_plot(folders)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
