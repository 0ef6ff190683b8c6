#-------------------------------------------------------------------------------
# tables.py   Results tables of the README and the datasheet from a sign-off run
#-------------------------------------------------------------------------------
"""Writes the row tables of README.md and doc/datasheet.rst from the run
folders of `signoff run signoff/umbel.toml` (build/signoff/umbel), and the
mismatch spread from those of `make mismatch` (build/mismatch) where a row's
bench is among them.

    python3 doc/tables.py build/signoff/umbel REVISION [build/mismatch]

REVISION names the commit that the sign-off run was made at.

A table stands between a begin and an end marker in each file:
    README.md            <!-- tables.py KIND -->  ...  <!-- tables.py end -->
    doc/datasheet.rst    .. tables.py KIND        ...  .. tables.py end
where KIND is `locked` (rows of the locked limits) or `own` (the project's
rows). A figure is read from the `name = value` lines of each run folder.
Status is the one that the run's report gives the row.

Every figure is written in fixed notation, with the decimals that resolve
about a thousandth of the row's limit (decimals()).
"""
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))
from collect import figures  # noqa: E402

CORNERS = ["tt_027C_1v80", "ss_000C_1v62", "ff_085C_1v98"]
HEADINGS = ["Row", "Limit", "tt 27 C 1.80 V", "ss 0 C 1.62 V", "ff 85 C 1.98 V", "Mismatch at tt", "Netlist", "Run", "Status"]

# what each bench simulates: the drawn preamp and bias enter as extracted
NETLISTS = {"model": "model", "preamp": "extracted", "startup": "extracted", "ramp1us": "extracted",
            "downconv": "schematic", "integrator": "schematic", "upconv": "schematic", "level": "schematic",
            "chop": "schematic", "chopgain": "schematic", "ramp": "schematic"}
WHOLE_LOOP = "extracted and schematic"


def rows(config):
    """(kind, row) for every [[spec]] row of the configuration and its includes."""
    data = tomllib.loads(config.read_text())
    found = []
    include = data.get("include")
    if include:
        found += [("locked", row) for row in tomllib.loads((ROOT / include).read_text()).get("spec", [])]
    found += [("own", row) for row in data.get("spec", [])]
    return found


def suffixes(at):
    """Folder suffixes of every combination of a row's `at` table, keys sorted
    by name as signoff names the run folders."""
    combos = [""]
    for key, value in sorted((at or {}).items()):
        values = value if isinstance(value, list) else [value]
        combos = [f"{c}_{key}_{v}" for c in combos for v in values]
    return combos


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def values(run, row, corner):
    """The row's figure in each of its run folders at one corner."""
    bench, name = row["figure"].split(".", 1)
    if row.get("samples"):
        folders = sorted((run / "spec" / bench).glob(f"{corner}*_sample_*"))
    else:
        folders = [run / "spec" / bench / f"{corner}{s}" for s in suffixes(row.get("at"))]
    found = []
    for folder in folders:
        # a deck's figures are in run.log, a command bench's in command.log
        for log in (folder / "run.log", folder / "command.log"):
            if log.exists():
                value = figures(log).get(name)
                if value is not None:
                    found.append(value)
                break
    return found


def decimals(row, found=()):
    """Decimals for a step of about a thousandth of the limit, to the nearest power of ten."""
    scale = max(abs(row.get("min", 0)), abs(row.get("max", 0)))
    if scale == 0:
        # a bound at zero has no size of its own, so the row's figures set the scale
        scale = max((abs(v) for v in found), default=0)
    if not 0 < scale < math.inf:
        return 3
    return max(0, 3 - round(math.log10(scale)))


def number(value, places):
    if not math.isfinite(value):
        raise ValueError(f"figure {value} is not a finite number")
    text = f"{value:.{places}f}"
    return text.lstrip("-") if float(text) == 0 else text


def cell(found, places):
    if not found:
        return ""
    texts = [number(value, places) for value in sorted(found)]
    low, high = texts[0], texts[-1]
    return low if low == high else f"{low} to {high}"


def statuses(run):
    """Row name to status, from the spec check of the run's report."""
    report = json.loads((run / "report.json").read_text())
    items = report["checks"]["spec"]["items"]
    words = {"pass": "met", "fail": "failing", "pending": "pending"}
    found = {}
    for item in items:
        status = words.get(item["status"], item["status"])
        if item["status"] == "fail" and item.get("pending"):
            status = "pending"
        found[item["name"]] = status
    return found


def stretch_status(row, found):
    """A stretch row gates nothing, and the report only notes it."""
    if not found:
        return "stretch, not measured"
    inside = all(row.get("min", -float("inf")) <= v <= row.get("max", float("inf")) for v in found)
    return "stretch, met" if inside else "stretch, missed"


def spread(mismatch, row):
    """The row's figure in each mismatch sample at tt, if its bench was run.
    The sweep runs each bench at its deck's own conditions, so a row with `at` gets none."""
    if mismatch is None or row.get("samples") or row.get("at"):
        return []
    bench, name = row["figure"].split(".", 1)
    found = []
    for log in sorted((mismatch / CORNERS[0] / bench / "spec" / bench).glob(f"{CORNERS[0]}_sample_*/run.log")):
        value = figures(log).get(name)
        if value is not None:
            found.append(value)
    return found


def table(run, kind, specs, state, revision, mismatch=None):
    """Table lines of the rows of one kind, with `specs` from rows() and `state` from statuses()."""
    lines = []
    for row_kind, row in specs:
        if row_kind != kind:
            continue
        found = {c: values(run, row, c) for c in CORNERS if c in row.get("corners", CORNERS)}
        measured = [v for corner in found.values() for v in corner]
        samples = spread(mismatch, row)

        # figures
        try:
            places = decimals(row, measured + samples)
            cells = [cell(found.get(c, []), places) for c in CORNERS]
            sampled = f"{cell(samples, places)} ({len(samples)})" if samples else ""
        except (TypeError, ValueError) as error:
            sys.exit(f"tables.py: {row['name']}: {error}")

        status = state.get(row["name"], "not in the report")
        if row.get("stretch"):
            status = stretch_status(row, measured)
        bench = row["figure"].split(".", 1)[0]
        source = NETLISTS.get(bench, WHOLE_LOOP)
        lines.append([row["name"], limit_text(row)] + cells + [sampled, source, f"sign-off {revision}", status])
    return lines


def markdown(lines):
    out = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return out


def list_table(lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [HEADINGS] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {c if c else ' '}" for c in line[1:]]
    return out


def replace(path, begin, end, kind, body):
    text = path.read_text()
    pattern = re.compile(rf"({re.escape(begin.format(kind))}\n).*?(\n{re.escape(end)})", re.S)
    if not pattern.search(text):
        sys.exit(f"tables.py: no {kind} markers in {path}")
    path.write_text(pattern.sub(lambda m: m.group(1) + "\n".join(body) + m.group(2), text))


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    run, revision = Path(argv[1]), argv[2]
    mismatch = Path(argv[3]) if len(argv) == 4 else None
    if not (run / "report.json").exists():
        sys.exit(f"tables.py: no report.json in {run}")
    if mismatch is not None and not (mismatch / CORNERS[0]).is_dir():
        sys.exit(f"tables.py: no {CORNERS[0]} runs in {mismatch}")
    specs = rows(ROOT / "signoff" / "umbel.toml")
    state = statuses(run)
    for kind in ("locked", "own"):
        lines = table(run, kind, specs, state, revision, mismatch)
        if not lines:
            sys.exit(f"tables.py: no {kind} rows")
        replace(ROOT / "README.md", "<!-- tables.py {} -->", "<!-- tables.py end -->", kind, markdown(lines))
        replace(ROOT / "doc" / "datasheet.rst", ".. tables.py {}", ".. tables.py end", kind,
                [""] + list_table(lines) + [""])


if __name__ == "__main__":
    main(sys.argv)
