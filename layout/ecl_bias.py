import sys

import klayout.db as db

from ecl import devices, draw, route, row, tables

PINS = {
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
    "VTT": ("INOUT", "POWER"),
    "VREF": ("OUTPUT", "ANALOG"),
    "VCS": ("OUTPUT", "ANALOG"),
}

# hbts by tier, left to right: name, Nx, collector, base, emitter
TIERS = [
    [("QRAIL3", 1, "rail1", "rail1", "VEE"),
     ("QREP", 1, "vcsi", "vcsi", "flat"),
     ("QSRC", 1, "level", "VCS", "srce"),
     ("QCA", 1, "vcsb", "vcsb", "ctail"),
     ("QCB", 1, "cdio", "cref", "ctail"),
     ("QLOAD", 4, "VCS", "VCS", "load")],
    [("QRAIL2", 1, "rail2", "rail2", "rail1"),
     ("QRAIL1", 1, "rail", "rail", "rail2"),
     ("QTOP", 1, "vcsb", "vcsb", "vcsi"),
     ("QOUT", 4, "vcsc", "vcsb", "VCS"),
     ("QOUT2", 1, "vcsc", "vcsb", "VCS"),
     ("QSW", 1, "casc", "VREF", "swe"),
     ("QCAS", 1, "half", "VCC", "casc")],
    [("QFOL1", 4, "VCC", "half", "VREF"),
     ("QFOL2", 4, "VCC", "half", "VREF"),
     ("QODIO", 1, "VCC", "VCC", "vcsd"),
     ("QCD", 1, "VCC", "VCC", "cdio"),
     ("QCM", 1, "VCC", "cmb", "cref")],
]

# resistors left to right: name, w, l, plus, minus
RESISTORS = [
    ("RLOAD", 2.0, 2.70, "load", "VEE"),
    ("RSRC", 1.0, 5.68, "srce", "VEE"),
    ("RFLAT", 1.0, 5.68, "flat", "VEE"),
    ("RLEVEL", 0.5, 17.68, "level", "swe"),
    ("RTOP1", 0.5, 10.85, "rail", "rtop"),
    ("RTOP2", 0.5, 10.85, "vcsb", "rtop"),
    ("RFEED", 1.0, 17.91, "rail", "VCC"),
    ("RBYP1", 0.5, 18.8, "byp", "VCC"),
    ("RBYP2", 0.5, 18.8, "byp", "vcsd"),
    ("ROUT", 1.0, 7.47, "vcsc", "vcsd"),
    ("RTERM", 1.0, 5.88, "VREF", "VTT"),
    ("RHALF", 1.0, 8.36, "half", "VCC"),
    ("RBLEED", 0.5, 18.8, "VEE", "VCS"),
    ("RCT", 0.5, 11.40, "VEE", "ctail"),
    ("RCB", 0.5, 18.8, "VEE", "cref"),
    ("RCM2", 0.5, 18.8, "cref", "cmb"),
    ("RCM1", 0.5, 9.2, "cmb", "VCC"),
]

# decoupling capacitors: name, w, l, top plate, bottom plate
CAPACITORS = [
    ("CCS", 10.0, 10.0, "VCS", "VEE"),
    ("CREF", 10.0, 10.0, "VREF", "VCC"),
]

RING_SHARE = 0.5
RESISTOR_GAP = 1.6
RESISTOR_BOTTOM = 1.9

# free Metal3 heights for buses, between the rails and the bias tracks
BANDS = [1.92, 2.4, 2.88, 3.36, 3.84, 4.32, 4.8, 5.28, 5.76, 7.44,
         8.88, 9.36, 9.84, 10.32, 10.8, 11.28, 11.76, 12.24, 12.72,
         16.08, 18.24, 18.72, 19.2, 19.68, 20.16, 20.64, 21.12]


def ring_width(rules, nx):
    table = rules.device("npn13G2")
    outer = table["stretched"]["tie_activ_outer"]
    return outer[2] - outer[0] + (nx - 1) * table["pitch"]


def place_hbts(canvas, rules, template, pins):
    right = 0.0
    outer_left = -rules.device("npn13G2")["stretched"]["tie_psd_outer"][0]
    ring_left = -rules.device("npn13G2")["stretched"]["tie_activ_outer"][0]
    for tier, (y, flip) in zip(TIERS, template.tiers()):
        x = template.row["tiers"]["edge_margin"] + outer_left
        for name, nx, collector, base, emitter in tier:
            placed = canvas.place(devices.npn(canvas.layout, nx, tie=(), rules=rules), x, y, mirror_x=flip)
            pins[name] = (placed, {"c": collector, "b": base, "e": emitter})
            width = ring_width(rules, nx)
            right = max(right, x - ring_left + width)
            x += width - RING_SHARE
    return right


def place_resistors(canvas, rules, pins, left):
    x = left
    for name, w, l, plus, minus in RESISTORS:
        placed = canvas.place(devices.rppd(canvas.layout, w, l, rules=rules), x, RESISTOR_BOTTOM)
        pins[name] = (placed, {"plus": plus, "minus": minus})
        x += w + RESISTOR_GAP
    return x


def top_plate_to_track(canvas, router, plate, net, track_y, x):
    """joins a capacitor's TopMetal1 plate, left of or above the point, to a Metal3 track
    through a Metal5 island"""
    rules = canvas.rules
    cut = rules["TV1_a"]
    half = max(rules["TM1_a"], cut + 2 * rules["TV1_d"]) / 2 + 0.1
    tab = db.DBox(x - half, track_y - half, x + half, track_y + half)
    if plate.bottom <= track_y <= plate.top:
        bridge = db.DBox(tab.left, tab.bottom, plate.left + 2 * half, tab.top)
    else:
        bridge = db.DBox(tab.left, tab.bottom, tab.right, plate.bottom + 2 * half)
    canvas.rect("TopMetal1", bridge)
    canvas.rect("TopVia1", db.DBox(x - cut / 2, track_y - cut / 2, x + cut / 2, track_y + cut / 2))
    island = cut / 2 + rules["TV1_c"] + 0.05
    canvas.rect("Metal5", db.DBox(x - island, track_y - island, x + island, track_y + island))
    stack = db.DBox(x - 0.35, track_y - 0.25, x + 0.35, track_y + 0.25)
    canvas.stack("Metal3", "Metal5", stack)
    router.claim("Metal3", net + "/stack", stack)


def bottom_plate_to_rail(canvas, router, plate, net, rail_y, x):
    """joins a capacitor's Metal5 plate to a Metal1 rail with a tab and a via stack"""
    stack = db.DBox(x - 0.5, rail_y - 0.35, x + 0.5, rail_y + 0.35)
    if rail_y < plate.bottom:
        canvas.rect("Metal5", db.DBox(x - 1.0, stack.bottom, x + 1.0, plate.bottom + 0.5))
    else:
        canvas.rect("Metal5", db.DBox(x - 1.0, plate.top - 0.5, x + 1.0, stack.top))
    canvas.stack("Metal1", "Metal5", stack)
    # claimed apart from its net, so that risers of the rail keep their via spacing from it
    for layer in ("Metal1", "Metal2", "Metal3"):
        router.claim(layer, net + "/stack", stack)


def place_capacitors(canvas, router, left, template):
    # the VCS capacitor sits low and reaches its track from the left, the VREF one sits
    # high with its island under its lower edge
    spots = {"CCS": (left + 2.4, 2.5), "CREF": (left + 16.0, 9.9)}
    for name, w, l, top, bottom in CAPACITORS:
        x, y = spots[name]
        placed = canvas.place(devices.cmim(canvas.layout, w, l, rules=canvas.rules), x, y)
        plate_top = placed.pin("plus")
        plate_bottom = placed.pin("minus")
        if name == "CCS":
            top_plate_to_track(canvas, router, plate_top, top, template.track(top)["center"], plate_bottom.left - 1.3)
        else:
            top_plate_to_track(canvas, router, plate_top, top, template.track(top)["center"], plate_top.left + 2.0)
        bottom_plate_to_rail(canvas, router, plate_bottom, bottom, template.rail_center(bottom), plate_bottom.left + 2.0)


def close_gaps(canvas, router):
    """fills gaps narrower than the spacing rule between routed shapes of one net, which the
    router leaves where a riser runs beside a pin of its own net"""
    layout = canvas.layout
    for layer, shapes in router.shapes.items():
        gap = canvas.rules["M1_b" if layer == "Metal1" else "Mn_b"]
        by_net = {}
        for net, box in shapes:
            if net != "obstruction" and "/" not in net:
                by_net.setdefault(net, db.Region()).insert(box.to_itype(layout.dbu))
        half = int(round(gap / 2 / layout.dbu)) + 1
        for region in by_net.values():
            region.merge()
            fill = region.sized(half).sized(-half) - region
            if not fill.is_empty():
                canvas.cell.shapes(canvas.index(layer)).insert(fill)


def build(path):
    rules = tables.load()
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = draw.Canvas(layout, rules, "ecl_bias")
    template = row.Row(canvas)
    pins = {}
    hbt_right = place_hbts(canvas, rules, template, pins)
    resistor_left = hbt_right + 1.5
    resistor_right = place_resistors(canvas, rules, pins, resistor_left)

    sites = int(-(-(resistor_right + 1.0) // template.site["width"]))
    width, height = template.draw(sites)
    router = route.Router(canvas, width, height)

    template.claim(router, width)
    for placed, nets in pins.values():
        router.claim_device(placed, nets)
    place_capacitors(canvas, router, resistor_left, template)

    nets = {}
    for placed, terminals in pins.values():
        for terminal, net in terminals.items():
            nets.setdefault(net, []).extend(placed.pins[terminal])

    # rails and tracks first, then the inner nets
    for net in ("VEE", "VCC"):
        router.to_track(net, nets.pop(net), "Metal1", template.rail_center(net))
    for net in ("VTT", "VREF", "VCS"):
        router.to_track(net, nets.pop(net), "Metal3", template.track(net)["center"])

    # widest nets first, so that short ones fill the gaps between them
    def span(net):
        xs = [pin.center().x for _, pin in nets[net]]
        return max(xs) - min(xs)

    for net in sorted(nets, key=lambda n: (-span(n), n)):
        router.to_bus(net, nets[net], BANDS)
    close_gaps(canvas, router)

    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1])
