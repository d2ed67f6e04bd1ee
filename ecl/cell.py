from dataclasses import dataclass, field

import klayout.db as db

from ecl import devices, draw, route, row, tables

RING_SHARE = 0.5
RESISTOR_GAP = 1.6
RESISTOR_BOTTOM = 1.9
RESISTOR_MARGIN = 1.5
RIGHT_MARGIN = 1.0
RAILS = ("VEE", "VCC")


class CellError(Exception):
    pass


@dataclass
class Plan:
    """what a bias-type cell holds and where; the tables follow layout/ecl_bias.py

    tiers: hbts by tier, left to right, as (name, Nx, collector, base, emitter)
    resistors: left to right, as (name, w, l, plus, minus)
    capacitors: (name, w, l, top plate, bottom plate)
    spots: capacitor name to (x from the left of the resistor row, y, island, offset); the island
        of the top plate sits "beside" the bottom plate or "over" the top plate, offset from the
        left edge of that plate
    tracks: nets joined to the row template's Metal3 tracks
    own_tracks: nets joined to full-width Metal3 pins of their own, as net: (center, width)
    reserved: row tracks kept free of other nets, all of them in a row cell
    """

    name: str
    tiers: list
    resistors: list
    capacitors: list
    spots: dict
    bands: list
    tracks: tuple = ("VTT", "VREF", "VCS")
    own_tracks: dict = field(default_factory=dict)
    reserved: tuple = row.TRACKS


def ring_width(rules, nx):
    table = rules.device("npn13G2")
    outer = table["stretched"]["tie_activ_outer"]
    return outer[2] - outer[0] + (nx - 1) * table["pitch"]


def place_hbts(canvas, rules, template, tiers, pins):
    if len(tiers) > len(template.tiers()):
        raise CellError(f"{len(tiers)} tiers of hbts, the row template has {len(template.tiers())}")
    right = 0.0
    outer_left = -rules.device("npn13G2")["stretched"]["tie_psd_outer"][0]
    ring_left = -rules.device("npn13G2")["stretched"]["tie_activ_outer"][0]
    for tier, (y, flip) in zip(tiers, template.tiers()):
        x = template.row["tiers"]["edge_margin"] + outer_left
        for name, nx, collector, base, emitter in tier:
            placed = canvas.place(devices.npn(canvas.layout, nx, tie=(), rules=rules), x, y, mirror_x=flip)
            pins[name] = (placed, {"c": collector, "b": base, "e": emitter})
            width = ring_width(rules, nx)
            right = max(right, x - ring_left + width)
            x += width - RING_SHARE
    return right


def place_resistors(canvas, rules, resistors, pins, left):
    x = left
    for name, w, l, plus, minus in resistors:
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


def spot(plan, name):
    try:
        dx, y, island, offset = plan.spots[name]
    except KeyError:
        raise CellError(f"{plan.name}: no spot for {name}") from None
    if island not in ("beside", "over"):
        raise CellError(f"{plan.name}: island of {name} is {island!r}, not beside or over")
    return dx, y, island, offset


def capacitor_right(rules, plan, left):
    right = left
    for name, w, l, top, bottom in plan.capacitors:
        right = max(right, left + spot(plan, name)[0] + w + rules["Mim_c"])
    return right


def place_capacitors(canvas, router, template, plan, left, track_center):
    for name, w, l, top, bottom in plan.capacitors:
        dx, y, island, offset = spot(plan, name)
        placed = canvas.place(devices.cmim(canvas.layout, w, l, rules=canvas.rules), left + dx, y)
        plate_top = placed.pin("plus")
        plate_bottom = placed.pin("minus")
        x = (plate_bottom if island == "beside" else plate_top).left + offset
        top_plate_to_track(canvas, router, plate_top, top, track_center(top), x)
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


def claim_rails_and_tracks(template, router, width, tracks):
    for net, rail in template.row["rail"].items():
        center, half = template.rail_center(net), rail["width_in_cell"] / 2
        router.claim(rail["layer"], net, db.DBox(0, center - half, width, center + half))
    for net in tracks:
        track = template.track(net)
        half = track["width"] / 2
        router.claim(track["layer"], net, db.DBox(0, track["center"] - half, width, track["center"] + half))


def draw_own_tracks(canvas, router, plan, width):
    for net, (center, size) in plan.own_tracks.items():
        box = db.DBox(0, center - size / 2, width, center + size / 2)
        canvas.pin("Metal3", net, box)
        router.claim("Metal3", net, box)


def build(plan, path=None):
    """draws the cell of a plan and returns its layout; writes it to path if one is given"""
    rules = tables.load()
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = draw.Canvas(layout, rules, plan.name)
    template = row.Row(canvas)
    pins = {}
    hbt_right = place_hbts(canvas, rules, template, plan.tiers, pins)
    resistor_left = hbt_right + RESISTOR_MARGIN
    resistor_right = place_resistors(canvas, rules, plan.resistors, pins, resistor_left)
    right = max(resistor_right, capacitor_right(rules, plan, resistor_left))

    sites = int(-(-(right + RIGHT_MARGIN) // template.site["width"]))
    width, height = template.draw(sites, tracks=plan.tracks)
    router = route.Router(canvas, width, height)

    claim_rails_and_tracks(template, router, width, plan.reserved)
    draw_own_tracks(canvas, router, plan, width)
    for placed, nets in pins.values():
        router.claim_device(placed, nets)

    def track_center(net):
        if net in plan.own_tracks:
            return plan.own_tracks[net][0]
        return template.track(net)["center"]

    place_capacitors(canvas, router, template, plan, resistor_left, track_center)

    nets = {}
    for placed, terminals in pins.values():
        for terminal, net in terminals.items():
            nets.setdefault(net, []).extend(placed.pins[terminal])

    # rails and tracks first, then the inner nets
    for net in RAILS:
        router.to_track(net, nets.pop(net), "Metal1", template.rail_center(net))
    for net in list(plan.tracks) + list(plan.own_tracks):
        if net not in nets:
            raise CellError(f"{plan.name}: no device on track {net}")
        router.to_track(net, nets.pop(net), "Metal3", track_center(net))

    # widest nets first, so that short ones fill the gaps between them
    def span(net):
        xs = [pin.center().x for _, pin in nets[net]]
        return max(xs) - min(xs)

    for net in sorted(nets, key=lambda n: (-span(n), n)):
        router.to_bus(net, nets[net], plan.bands)
    close_gaps(canvas, router)

    if path is not None:
        layout.write(str(path))
    return layout
