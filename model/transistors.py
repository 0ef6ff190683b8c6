# ------------------------------------------------------------------------------
# transistors.py   Whole-loop recovery on transistors for the model's agreement
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path

from .loop import RECOVERY_DECK, readings
from .spice import BlockError, run

ROOT = Path(__file__).resolve().parent.parent


def deck(folder):
    """benches/recovery.sp on the corner's header and netlist, the top level added."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        raise BlockError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")

    # the top level only connects blocks, which the netlist already holds
    top = Path(folder) / "umbel_top.spice"
    top.write_text("".join(line for line in (ROOT / "circuits" / "umbel.spice").read_text().splitlines(True)
                           if not line.lower().startswith(".include")))

    text = RECOVERY_DECK.read_text()
    replaced = []
    for pattern, setting in ((r"^\.lib .*$", f".include {header}"),
                             (r"^\.include \.\./circuits/umbel\.spice$", f".include {netlist}\n.include {top}"),
                             (r"^\.include lo\.inc$", f".include {ROOT / 'benches' / 'lo.inc'}"),
                             (r"^\.include chop\.inc$", f".include {ROOT / 'benches' / 'chop.inc'}"),
                             (r"^(\.param .*\bvdd=)\S+", rf"\g<1>{vdd}")):
        text, count = re.subn(pattern, setting, text, count=1, flags=re.MULTILINE)
        replaced.append(count)
    if replaced != [1] * 5:
        raise BlockError("benches/recovery.sp no longer has the lines that the model replaces")
    return text


def recovery(folder):
    """Calibrated reading X of the transistor loop at 1 MHz and 5 pF."""
    folder = Path(folder) / "recovery"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "recovery.sp"
    path.write_text(deck(folder))
    where, _ = run(path, folder.parent, tag=None, timeout=3600)
    try:
        table = readings.read_table(where / "recovery.dat")
        figures = readings.recovery(table, readings.deck_params(where / "run.sp"))
    except readings.BadInput as error:
        raise BlockError(f"transistor recovery: {error}") from None
    return figures
