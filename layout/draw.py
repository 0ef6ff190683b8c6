#-------------------------------------------------------------------------------
# draw.py   Writes the drawn cells to build/gds
#-------------------------------------------------------------------------------
import importlib
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ["bias", "preamp"]


def draw(name):
    if not (ROOT / "layout" / f"{name}.py").is_file():
        raise SystemExit(f"draw.py: no layout/{name}.py for cell {name}")
    module = importlib.import_module(name)
    layout = db.Layout()
    layout.dbu = 0.001
    top = module.draw(layout)
    if top.name != name:
        raise SystemExit(f"draw.py: layout/{name}.py drew {top.name}, not {name}")
    target = ROOT / "build" / "gds" / f"{name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = top.dbbox()
    print(f"{target.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


def main(names):
    sys.path.insert(0, str(ROOT / "layout"))
    for name in names or DEFAULT:
        draw(name)


if __name__ == "__main__":
    main(sys.argv[1:])
