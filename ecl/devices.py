import math
from dataclasses import dataclass

import klayout.db as db

from ecl import tables

SIDES = ("bottom", "top", "left", "right")
NX = range(1, 5)


@dataclass
class Device:
    cell: db.Cell
    pins: dict  # terminal: [(layer name, db.DBox)]

    @property
    def box(self):
        return self.cell.dbbox()


def _token(value):
    return f"{value:g}".replace(".", "p")


def _box(values, dx=0.0, stretch=0.0):
    left, bottom, right, top = values
    return db.DBox(left + dx, bottom, right + dx + stretch, top)


def _polygon(points, dx=0.0):
    return db.DPolygon([db.DPoint(x + dx, y) for x, y in points])


class _Sheet:
    def __init__(self, layout, rules, name):
        self.layout, self.rules = layout, rules
        self.cell = layout.create_cell(name)

    def draw(self, layer, shape, purpose="drawing"):
        self.cell.shapes(self.layout.layer(*self.rules.layer(layer, purpose))).insert(shape)

    def text(self, layer, text, point, purpose="drawing"):
        self.cell.shapes(self.layout.layer(*self.rules.layer(layer, purpose))).insert(db.DText(text, point.x, point.y))


def _row(low, high, size, space, grid):
    count = max(0, math.floor((high - low + space) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    start = low + math.floor((high - low - used) / 2 / grid + 1e-9) * grid
    return [round(start + n * (size + space), 6) for n in range(count)]


def _check_grid(rules, *values):
    for value in values:
        if not rules.on_grid(value):
            raise ValueError(f"{value} um is off the {rules.grid} um grid")


def _existing(layout, name):
    return layout.cell(name) if layout.has_cell(name) else None


def npn(layout, nx, tie=SIDES, rules=None):
    rules = rules or tables.load()
    if nx not in NX:
        raise ValueError(f"npn13G2 is drawn with Nx from {NX.start} to {NX.stop - 1}, not {nx}")
    # a tie contacted on no side must overlap a contacted tie of the row or of another HBT
    if set(tie) - set(SIDES):
        raise ValueError(f"the substrate tie is contacted on some of {', '.join(SIDES)}, not {tie}")
    tie = tuple(side for side in SIDES if side in tie)
    table = rules.device("npn13G2")
    finger, stretched = table["finger"], table["stretched"]
    stretch = (nx - 1) * table["pitch"]
    name = f"ecl_npn_x{nx}" + ("" if tie == SIDES else "_tie_" + ("".join(side[0] for side in tie) or "none"))

    collector = _box(stretched["collector_metal1_single" if nx == 1 else "collector_metal1_multiple"], stretch=stretch)
    base = _box(stretched["base_metal1"], stretch=stretch)
    emitter = _box(stretched["emitter_metal2"], stretch=stretch)
    emitter_pin = _box(stretched["emitter_pin"], stretch=stretch)
    trans = _box(stretched["TRANS"], stretch=stretch)
    inner, outer = (_box(stretched[key], stretch=stretch) for key in ("tie_activ_inner", "tie_activ_outer"))
    implant = _box(stretched["tie_psd_outer"], stretch=stretch)

    # tie sides, the horizontal ones own the corners
    sides = {"bottom": db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             "top": db.DBox(outer.left, inner.top, outer.right, outer.top),
             "left": db.DBox(outer.left, inner.bottom, inner.left, inner.top),
             "right": db.DBox(inner.right, inner.bottom, outer.right, inner.top)}
    pins = {"c": [("Metal1", collector)], "b": [("Metal1", base)], "e": [("Metal2", emitter)],
            "sub": [("Metal1", sides[side]) for side in tie]}
    if found := _existing(layout, name):
        return Device(found, pins)

    sheet = _Sheet(layout, rules, name)
    size, space = rules["Cnt_a"], rules["Cnt_b"]
    for index in range(nx):
        dx = index * table["pitch"]
        sheet.draw("EmWind", _box(finger["EmWind"], dx))
        sheet.draw("HeatTrans", _box(finger["HeatTrans"], dx))
        sheet.draw("Activ", _box(finger["collector_activ"], dx))
        sheet.draw("Activ", _polygon(finger["activ_mask"], dx), "mask")
        sheet.draw("nSD", _polygon(finger["nsd_block"], dx), "block")
        sheet.draw("Cont", _box(finger["collector_cont"], dx))
        sheet.draw("Cont", _box(finger["base_cont"], dx))
        sheet.draw("Metal1", _box(finger["emitter_metal1"], dx))
        columns = finger["via1_columns"]
        for bottom, top in finger["via1_rows"]:
            for left, right in (columns[:2], columns[2:]):
                sheet.draw("Via1", db.DBox(left + dx, bottom, right + dx, top))

    sheet.draw("Metal1", collector)
    sheet.draw("Metal1", base)
    sheet.draw("Metal2", emitter)
    sheet.draw("TRANS", trans)
    dbu = layout.dbu
    sheet.draw("Activ", (db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))))
    sheet.draw("pSD", (db.Region(implant.to_itype(dbu)) - db.Region(trans.to_itype(dbu))))

    margin = (inner.left - outer.left - size) / 2
    for side in tie:
        box = sides[side]
        sheet.draw("Metal1", box)
        if side in ("bottom", "top"):
            ys = [box.bottom + margin]
            xs = _row(box.left + margin, box.right - margin, size, space, rules.grid)
        else:
            xs = [box.left + margin]
            ys = _row(box.bottom - margin + space, box.top + margin - space, size, space, rules.grid)
        for x in xs:
            for y in ys:
                sheet.draw("Cont", db.DBox(x, y, x + size, y + size))

    # pins and texts as the predefined layout has them, which the kit's DRC needs to know the device
    sheet.draw("Metal1", collector, "pin")
    sheet.draw("Metal1", base, "pin")
    sheet.draw("Metal2", emitter_pin, "pin")
    for text, box in (("C", collector), ("B", base), ("E", emitter_pin)):
        sheet.text("TEXT", text, box.center())
    sheet.text("TEXT", "npn13G2", db.DPoint(*table["label"]))
    return Device(sheet.cell, pins)


def rppd(layout, w, l, rules=None):
    rules = rules or tables.load()
    _check_grid(rules, w, l)
    if w < rules["Rppd_a"] or l < rules["Rppd_e"]:
        raise ValueError(f"rppd w {w} and l {l} um must be at least {rules['Rppd_a']} and {rules['Rppd_e']} um")
    name = f"ecl_rppd_w{_token(w)}_l{_token(l)}"
    size, space, poly_over = rules["Cnt_a"], rules["Cnt_b"], rules["Cnt_d"]
    gap, over = rules["Rppd_c"], rules.device("rppd")["metal1_over_cont"]
    head = gap + size + poly_over
    edge = poly_over - rules["M1_c1"]

    plus = db.DBox(edge, -(gap + size + over), w - edge, -(gap - over))
    minus = db.DBox(edge, l + gap - over, w - edge, l + gap + size + over)
    implant = db.DBox(-rules["Rppd_b"], -head - rules["Rppd_b"], w + rules["Rppd_b"], l + head + rules["Rppd_b"])
    pins = {"plus": [("Metal1", plus)], "minus": [("Metal1", minus)]}
    if found := _existing(layout, name):
        return Device(found, pins)

    sheet = _Sheet(layout, rules, name)
    body = db.DBox(0, 0, w, l)
    sheet.draw("PolyRes", body)
    sheet.draw("HeatRes", body)
    sheet.draw("SalBlock", body.enlarged(rules["Sal_c"], 0))
    sheet.draw("pSD", implant)
    sheet.draw("EXTBlock", implant)
    sheet.draw("GatPoly", db.DBox(0, -head, w, 0))
    sheet.draw("GatPoly", db.DBox(0, l, w, l + head))
    # square contacts, as Magic's 'bar 0'
    for x in _row(poly_over, w - poly_over, size, space, rules.grid):
        sheet.draw("Cont", db.DBox(x, -(gap + size), x + size, -gap))
        sheet.draw("Cont", db.DBox(x, l + gap, x + size, l + gap + size))
    sheet.draw("Metal1", plus)
    sheet.draw("Metal1", minus)
    return Device(sheet.cell, pins)


def cmim(layout, w, l, rules=None):
    rules = rules or tables.load()
    _check_grid(rules, w, l)
    if min(w, l) < rules["Mim_a"] or not rules["Mim_f"] <= w * l <= rules["Mim_g"]:
        raise ValueError(f"cap_cmim {w} x {l} um is outside MIM.a, MIM.f or MIM.g")
    name = f"ecl_cmim_w{_token(w)}_l{_token(l)}"
    size, space, inside = rules["TV1_a"], rules.device("cap_cmim")["via_space"], rules["Mim_d"]
    xs = _row(inside, w - inside, size, space, rules.grid)
    ys = _row(inside, l - inside, size, space, rules.grid)
    if not xs or not ys:
        raise ValueError(f"cap_cmim {w} x {l} um holds no Vmim")

    plate = db.DBox(xs[0], ys[0], xs[-1] + size, ys[-1] + size).enlarged(rules["TV1_d"], rules["TV1_d"])
    grow = [max(0.0, (rules["TM1_a"] - extent) / 2) for extent in (plate.width(), plate.height())]
    plate = plate.enlarged(*(math.ceil(value / rules.grid - 1e-9) * rules.grid for value in grow))
    bottom = db.DBox(0, 0, w, l).enlarged(rules["Mim_c"], rules["Mim_c"])
    pins = {"plus": [("TopMetal1", plate)], "minus": [("Metal5", bottom)]}
    if found := _existing(layout, name):
        return Device(found, pins)

    sheet = _Sheet(layout, rules, name)
    sheet.draw("MIM", db.DBox(0, 0, w, l))
    sheet.draw("Metal5", bottom)
    for x in xs:
        for y in ys:
            sheet.draw("Vmim", db.DBox(x, y, x + size, y + size))
    sheet.draw("TopMetal1", plate)
    return Device(sheet.cell, pins)
