# ------------------------------------------------------------------------------
# spice.py   Block decks run in ngspice, and their printed results
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import readings  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
BENCHES = Path(__file__).resolve().parent.parent / "benches"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BlockError(Exception):
    """A block run that failed or left a result that can't be read."""


def value(text, where):
    try:
        number = float(text)
    except ValueError:
        raise BlockError(f"{where}: not a number: {text!r}") from None
    if not np.isfinite(number):
        raise BlockError(f"{where}: not finite: {text!r}")
    return number


def compose(deck, header, netlist, params):
    """Deck text with the corner's header and netlist and some .params set."""
    text = (DECKS / deck).read_text()
    text = text.replace(".include header.spice", f".include {header}")
    text = text.replace(".include cells.spice", f".include {netlist}")
    text = text.replace(".include chop.inc", f".include {BENCHES / 'chop.inc'}")
    for name, setting in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}\s*=\s*)(\S+)", re.MULTILINE)
        text, count = pattern.subn(lambda match: match[1] + str(setting), text, count=1)
        if count != 1:
            raise BlockError(f"{deck}: no .param {name}")
    return text


def run(deck, folder, params=None, tag=None, timeout=1800):
    """Runs one deck in its own folder and returns that folder and its log."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    name = Path(deck).stem + (f"-{tag}" if tag else "")
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(compose(deck, header, netlist, params or {}))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (where / "run.log").write_text(log)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {done.returncode}")
    for line in log.splitlines():
        if line.startswith("Error") or "fatal" in line.lower() or "Error:" in line:
            raise BlockError(f"{name}: {line.strip()}")
    return where, log


def figures(log, where="run"):
    """The 'name = number' lines that a deck echoes, by name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1].lower()] = value(match[2], f"{where}: {match[1]}")
    return found


def need(found, *names, where="run"):
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{where}: printed no {', '.join(missing)}")
    return [found[name] for name in names]


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return readings.read_table(path)
    except readings.BadInput as error:
        raise BlockError(str(error)) from None


def raw_table(path):
    """Vectors of a real ASCII rawfile written with 'write', by name."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no rawfile {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BlockError(f"{path}: not an ASCII rawfile of real vectors") from None

    # each point is its index followed by one value a vector
    if len(numbers) != points * (count + 1):
        raise BlockError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    values = np.array([value(word, str(path)) for word in numbers]).reshape(points, count + 1)[:, 1:]
    return {name.lower(): values[:, column] for column, name in enumerate(names)}
