import math
from dataclasses import dataclass

import klayout.db as db

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


@dataclass
class Placed:
    instance: db.Instance
    pins: dict  # terminal: [(layer name, db.DBox)]

    def pin(self, terminal, index=0):
        return self.pins[terminal][index][1]


class Canvas:
    """a top cell with placement, wires, vias and labelled pins on the kit's layers"""

    def __init__(self, layout, rules, name):
        self.layout = layout
        self.rules = rules
        self.cell = layout.create_cell(name)

    def index(self, layer, purpose="drawing"):
        return self.layout.layer(*self.rules.layer(layer, purpose))

    def rect(self, layer, box, purpose="drawing"):
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} box {box}")
        self.cell.shapes(self.index(layer, purpose)).insert(box)
        return box

    def place(self, device, x, y, mirror_x=False, rotate=0):
        """places a device cell; mirror_x flips it about the x axis, rotate turns it by 90 degree steps"""
        trans = db.DCplxTrans(1.0, rotate * 90.0, mirror_x, x, y)
        instance = self.cell.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        pins = {name: [(layer, trans * box) for layer, box in shapes] for name, shapes in device.pins.items()}
        return Placed(instance, pins)

    def cuts(self, lower, box, upper_box=None):
        """fills box with cuts between lower and the metal above, with the metals around them"""
        cut = CUTS[lower]
        prefix = "V1" if cut == "Via1" else "Vn"
        size, space = self.rules[f"{prefix}_a"], self.rules[f"{prefix}_b1"]
        end, side = self.rules[f"{prefix}_c1"], self.rules[f"{prefix}_c"]
        # the end enclosure goes on the two long sides of a thin pad
        ex, ey = (end, side) if box.height() < size + 2 * end else (end, end)
        inner = box.enlarged(-ex, -ey)
        columns = _fit(inner.left, inner.right, size, space, self.rules.grid)
        rows = _fit(inner.bottom, inner.top, size, space, self.rules.grid)
        if not columns or not rows:
            raise ValueError(f"{cut} does not fit in {box}")
        for x in columns:
            for y in rows:
                self.rect(cut, db.DBox(x, y, x + size, y + size))
        upper = STACK[STACK.index(lower) + 1]
        self.rect(lower, box)
        self.rect(upper, upper_box or box)
        return len(columns) * len(rows)

    def stack(self, lower, upper, box):
        for metal in STACK[STACK.index(lower):STACK.index(upper)]:
            self.cuts(metal, box)

    def pin(self, layer, net, box):
        box = self.rect(layer, box)
        self.rect(layer, box, "pin")
        center = box.center()
        self.cell.shapes(self.index(layer, "pin")).insert(db.DText(net, center.x, center.y))


def _fit(low, high, size, space, grid):
    count = max(0, math.floor((high - low + space) / (size + space) + 1e-9))
    if count == 0:
        return []
    used = count * size + (count - 1) * space
    start = low + math.floor((high - low - used) / 2 / grid + 1e-9) * grid
    return [round(start + n * (size + space), 6) for n in range(count)]
