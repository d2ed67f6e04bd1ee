import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ecl import devices, tables  # noqa: E402
from ecl.paths import BUILD  # noqa: E402

NPN = [1, 2, 3, 4]
RPPD = [(0.5, 2.0), (2.0, 8.0)]
CMIM = [(5.0, 5.0), (12.0, 8.0)]


def build(draw, rules):
    layout = db.Layout()
    layout.dbu = 0.001
    device = draw(layout)
    name = device.cell.name.replace("ecl_", "test_", 1)
    top = layout.create_cell(name)
    top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans()))
    for terminal, shapes in device.pins.items():
        layer, box = shapes[0]
        top.shapes(layout.layer(*rules.layer(layer, "text"))).insert(db.DText(terminal, box.center().x, box.center().y))
    path = BUILD / "gds" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main():
    rules = tables.load()
    drawn = [lambda layout, nx=nx: devices.npn(layout, nx, rules=rules) for nx in NPN]
    drawn += [lambda layout, w=w, l=l: devices.rppd(layout, w, l, rules=rules) for w, l in RPPD]
    drawn += [lambda layout, w=w, l=l: devices.cmim(layout, w, l, rules=rules) for w, l in CMIM]
    for draw in drawn:
        print(build(draw, rules).relative_to(BUILD.parent))


if __name__ == "__main__":
    main()
