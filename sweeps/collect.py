#-------------------------------------------------------------------------------
# collect.py   Tables of the crossed and mismatch runs
#-------------------------------------------------------------------------------
"""Gathers the figures that `signoff sim` printed into an RST table.

    python3 sweeps/collect.py crossed build/crossed doc/crossed.rst [BENCH...]
    python3 sweeps/collect.py mismatch build/mismatch doc/mismatch.rst

Benches named after the crossed table's output keep only their columns.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

# a deck's figure (`name = value`) or a .meas line (`name = value from= ... to= ...`)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+(from|at|targ)=.*)?\s*$")

# bench, figure, column heading, limit
CROSSED = [
    ("recovery",   "cap_error_pct",  "recovery (%)",      (-2, 2)),
    ("recovery",   "real_ratio_pct", "real part (%)",     (-2, 2)),
    ("wakeup",     "wake_us",        "wake-up 10 pF (us)", (None, 100)),
    ("upconv",     "margin_mv",      "up margin (mV)",    (0, None)),
    ("level",      "level_pm_deg",   "level PM (deg)",    (60, None)),
    ("preamp",     "a_pre",          "A_pre",             (6, 8)),
    ("downconv",   "g_down",         "G_down",            (None, None)),
    ("integrator", "pm_deg",         "int. PM (deg)",     (45, None)),
    ("startup",    "start_us",       "start-up (us)",     (None, 10)),
]

MISMATCH = [
    ("recovery",   "cap_error_pct",  "recovery (%)",            (-2, 2)),
    ("recovery",   "real_ratio_pct", "real part (%)",           (-2, 2)),
    ("downconv",   "offset_mv",      "down-converter offset (mV)", (None, None)),
    ("integrator", "reset_diff_mv",  "integrator reset (mV)",   (None, None)),
    ("upconv",     "fb_cm_mv",       "fbp/fbn midpoint (mV)",   (None, None)),
    ("upconv",     "margin_mv",      "up margin (mV)",          (0, None)),
    ("chop",       "suppression_db", "chop suppression (dB)",   (20, None)),
    ("chopgain",   "gate_pumped_mv", "gate pumping (mV)",       (-2, 2)),
    ("chopgain",   "g_ratio_peak",   "chop gain at a peak",     (0.95, 1.05)),
]


def figures(log):
    """Every `name = number` line of a run log and of the post script's log beside it; a later line wins."""
    found = {}
    text = Path(log).read_text(errors="replace")
    post = Path(log).with_name("post.log")
    if post.exists():
        text += "\n" + post.read_text(errors="replace")
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def meets(value, limit):
    low, high = limit
    if value is None or math.isnan(value):
        return False
    return (low is None or value >= low) and (high is None or value <= high)


def cell(value, limit):
    if value is None:
        return "no result"
    text = f"{value:.3g}"
    return text if meets(value, limit) else f"**{text}**"


def runs(root, bench):
    """Run folders of one bench below root, keyed by their folder name."""
    return {log.parent.name: log for log in sorted(Path(root).glob(f"*/spec/{bench}/*/run.log"))}


def crossed(root, benches=()):
    columns = [c for c in CROSSED if not benches or c[0] in benches]
    if not columns:
        sys.exit(f"collect.py: no crossed column for {', '.join(benches)}")
    corners = sorted({p.name for p in Path(root).iterdir() if p.is_dir()})
    header = ["corner"] + [c[2] for c in columns]
    rows = []
    for corner in corners:
        row = [corner]
        for bench, name, _, limit in columns:
            logs = {f: log for f, log in runs(Path(root) / corner, bench).items() if f.startswith(corner)}
            if bench == "wakeup":
                logs = {f: log for f, log in logs.items() if "cin_10p" in f}
            value = None
            for log in logs.values():
                value = figures(log).get(name)
            row.append(cell(value, limit))
        rows.append(row)
    return header, rows


def mismatch(root):
    header = ["figure", "corner", "samples", "mean", "sigma", "least", "greatest", "failing"]
    rows = []
    for bench, name, heading, limit in MISMATCH:
        for corner_dir in sorted(p for p in Path(root).iterdir() if p.is_dir()):
            values = []
            missing = 0
            for log in runs(corner_dir, bench).values():
                value = figures(log).get(name)
                if value is None:
                    missing += 1
                else:
                    values.append(value)
            if not values and not missing:
                continue
            count = len(values)
            mean = sum(values) / count if count else float("nan")
            sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1)) if count > 1 else float("nan")
            failing = sum(not meets(v, limit) for v in values) + missing
            rows.append([heading, corner_dir.name, str(count + missing), f"{mean:.3g}", f"{sigma:.3g}",
                         f"{min(values):.3g}" if values else "-", f"{max(values):.3g}" if values else "-",
                         str(failing)])
    return header, rows


def rst(header, rows):
    table = [header] + rows
    widths = [max(len(r[i]) for r in table) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, widths)) for r in rows]
    lines.append(rule)
    return "\n".join(lines)


def revision():
    """The checkout's short commit, or 'unknown' outside git."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        return done.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv):
    if len(argv) < 4 or argv[1] not in ("crossed", "mismatch") or (argv[1] == "mismatch" and len(argv) > 4):
        sys.exit(__doc__)
    kind, root, out, benches = argv[1], argv[2], argv[3], argv[4:]
    if not Path(root).is_dir():
        sys.exit(f"collect.py: no run folder {root}")
    header, rows = crossed(root, benches) if kind == "crossed" else mismatch(root)
    if not rows:
        sys.exit(f"collect.py: no runs below {root}")
    title = "Crossed corners" if kind == "crossed" else "Mismatch"
    target = f"{kind}-{'-'.join(benches)}" if benches else kind
    text = [
        f".. Generated by sweeps/collect.py from `make {target}` at revision {revision()}.",
        "",
        title,
        "=" * len(title),
        "",
        f"The table holds the figures of `make {target}`. A figure outside its limit is in bold, and",
        "'no result' marks a run that printed no figure, which counts as a failure.",
        "",
        rst(header, rows),
        "",
    ]
    Path(out).write_text("\n".join(text))
    print(f"wrote {out}: {len(rows)} rows")


if __name__ == "__main__":
    main(sys.argv)
