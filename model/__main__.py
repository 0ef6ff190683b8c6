# ------------------------------------------------------------------------------
# __main__.py   Loop model bench and records
# ------------------------------------------------------------------------------
"""Usage:
    python3 -m model                      block runs and the transistor loop at the
                                          corner that signoff gives, then the figures
    python3 -m model figures FOLDER       the figures again from FOLDER's saved runs
    python3 -m model record OUT FOLDER... linearity, recovery against frequency and
                                          resolution against band into OUT, from
                                          the bench's run folders
"""
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks as block_runs
from .blocks import SETTINGS, integrator_key
from . import records, transistors
from .loop import Loop
from .noise import current_density, resolution
from .spice import BlockError

CAPACITANCES = [1e-12, 2e-12, 5e-12, 10e-12]
MARGIN_FREQUENCIES = [0.5e6, 1e6, 2e6, 5e6, 10e6]


def agreement_pct(model_error_pct, transistor_error_pct):
    """Model's calibrated capacitance against the transistors', in percent."""
    return 100 * ((1 + model_error_pct / 100) / (1 + transistor_error_pct / 100) - 1)


def worst_margin(loop, frequencies, capacitances):
    """Smallest phase margin over the grid, with where it falls."""
    worst = None
    for frequency in frequencies:
        for cin in capacitances:
            margin = loop.phase_margin(frequency, cin)
            if worst is None or margin < worst[0]:
                worst = (margin, frequency, cin)
    return worst


def setting_loops(blocks):
    """The loop in each bandwidth setting; blocks["integrator"] is the 00 run."""
    loops = {}
    for setting in SETTINGS:
        if integrator_key(setting) not in blocks:
            raise BlockError(f"no integrator run in bandwidth setting {setting}")
        loops[setting] = Loop(blocks | {"integrator": blocks[integrator_key(setting)]})
    return loops


def figures(blocks, transistor):
    loops = setting_loops(blocks)

    # the transistor loop and the accuracy rows run in the fast setting
    loop = loops["01"]
    found = {
        "cap_error_1mhz_pct": loop.cap_error_pct(1e6, 5e-12),
        "cap_error_10mhz_pct": loop.cap_error_pct(10e6, 5e-12),
        "cap_error_20mhz_pct": loop.cap_error_pct(20e6, 5e-12),
    }
    worst = min((worst_margin(each, MARGIN_FREQUENCIES, CAPACITANCES) + (setting,) for setting, each in loops.items()),
                key=lambda item: item[0])
    margin, frequency, cin, setting = worst
    found["phase_margin_deg"] = margin
    found["phase_margin_at_mhz"] = frequency / 1e6
    found["phase_margin_at_pf"] = cin * 1e12
    found["phase_margin_setting"] = int(setting, 2)
    for setting, each in loops.items():
        for cin in (1e-12, 5e-12, 10e-12):
            found[f"fstar_{setting}_{cin * 1e12:.0f}p_khz"] = each.fstar(1e6, cin) / 1e3
    for cin in (1e-12, 5e-12, 10e-12):
        found[f"fsettle_{cin * 1e12:.0f}p_khz"] = loop.settling(1e6, cin) / 1e3
    for frequency in (0.5e6, 1e6, 10e6):
        found[f"dcloop_noise_{frequency / 1e6:g}mhz_fa".replace(".", "p")] = \
            current_density(blocks["dcloop_noise"], frequency) * 1e15
    found["psi_1mhz_deg"] = loop.psi_deg(1e6, 5e-12)
    found["psi_10mhz_deg"] = loop.psi_deg(10e6, 5e-12)
    found["k_loop"] = abs(loop.product(1e6, 5e-12))
    found["harmonic_factor"] = abs(loop.harmonic_factor(1e6))
    found["chop_gain"] = abs(loop.chop_gain)
    found["chb_edge_deg"] = loop.chb_edge_deg
    # resolution in the specification's setting, and its total in the others
    for setting, each in loops.items():
        lines = resolution(each, blocks["downconv_noise"], blocks["upconv_noise"], blocks[integrator_key(setting)],
                           blocks["preamp"], blocks["dcloop_noise"])
        if setting == "00":
            for line, value in lines.items():
                found["resolution_af" if line == "total" else f"noise_{line}_af"] = value * 1e18
        else:
            found[f"resolution_{setting}_af"] = lines["total"] * 1e18
    found["transistor_cap_error_pct"] = transistor["cap_error_pct"]
    found["agreement_pct"] = agreement_pct(found["cap_error_1mhz_pct"], transistor["cap_error_pct"])
    return found


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # one ngspice run for each worker: the transistor loop and three block chains
    with ThreadPoolExecutor(max_workers=4) as pool:
        transistor = pool.submit(transistors.recovery, folder)
        blocks = block_runs.measure(folder, pool)
        transistor = transistor.result()
    block_runs.save(blocks, folder / "blocks.json")
    (folder / "transistors.json").write_text(json.dumps(transistor, indent=1))
    return figures(blocks, transistor)


def saved(folder):
    folder = Path(folder)
    path = folder / "transistors.json"
    if not path.is_file():
        raise BlockError(f"no transistor results {path}")
    return figures(block_runs.load(folder / "blocks.json"), json.loads(path.read_text()))


def main(argv):
    try:
        if len(argv) == 1:
            found = bench()
        elif argv[1] == "figures" and len(argv) == 3:
            found = saved(argv[2])
        elif argv[1] == "record" and len(argv) >= 4:
            records.write(argv[2], argv[3:])
            return 0
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    unread = [name for name, value in found.items() if not math.isfinite(value)]
    if unread:
        print(f"model: no finite value for {', '.join(unread)}", file=sys.stderr)
        return 1
    print("* The switching cells' noise lines are estimates from .noise with the LO held at a peak and at balance.")
    print("* The chopped up-converter line is an estimate from the V-to-I's .noise density at f_ch and its odd harmonics.")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
