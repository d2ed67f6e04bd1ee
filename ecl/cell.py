import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from ecl import devices, draw, route, row, tables

RING_SHARE = 0.5
RESISTOR_GAP = 1.6
RESISTOR_BOTTOM = 1.9
RESISTOR_MARGIN = 1.5
RIGHT_MARGIN = 1.0
RAILS = ("VEE", "VCC")
# shunt strips and pins stay inside the cell's top and bottom edges, so rows can meet
SHUNT_EDGE = 0.25
SHUNT_PIN_EDGE = 0.4
# both Metal4 pins of a shunt are wider than 10 um, which needs the kit's Mn.f space of 0.6 um
SHUNT_PIN_GAP = 1.0
SHUNT_SPINE = 0.5
SHUNT_STRIP = 0.6
# the name of the shunt's base spine among the pins
SPINE = "SHUNT.b"


class CellError(Exception):
    pass


@dataclass
class Plan:
    """what a bias-type cell holds and where; the tables follow layout/ecl_bias.py

    tiers: hbts by tier, left to right, as (name, Nx, collector, base, emitter)
    resistors: left to right, as (name, w, l, plus, minus); one too long for the row is drawn as
        pieces in series
    capacitors: (name, w, l, top plate, bottom plate)
    spots: capacitor name to (x from the left of the resistor row, y, island, offset); the island
        of the top plate sits "beside" the bottom plate or "over" the top plate, offset from the
        left edge of that plate; a top plate on a net of no track takes a fifth item, the height of
        its island, and reaches the router there
    tracks: nets joined to the row template's Metal3 tracks
    own_tracks: nets joined to full-width Metal3 pins of their own, as net: (center, width)
    reserved: row tracks kept free of other nets, all of them in a row cell
    shunt: hbts in parallel right of the resistors, strapped to two Metal4 pins (see Shunt)
    sections: further groups of hbt tiers and resistors, as (tiers, resistors), each placed right
        of the one before, so that the nets of a group stay within it
    wires: net to the width of its risers, stubs and bus, in um; its via pads are as wide and hold
        as many cuts as fit, and its Metal1 pins are lifted to Metal2 straps as tall (see
        route.Router.lift); a join between pieces of a resistor is as tall as the wider of its ends
    pin_wires: "DEVICE.terminal" to the width of one pin's way, in place of its net's
    buses: net to the width of its bus, in place of its width in wires
    first: inner nets routed before the others, in this order, where others would take every height
        their pins can reach
    local: track net to the pins, as "DEVICE.terminal", that pass a large current among themselves;
        they join on a bus of the net's width in wires, clear of the track, and the first of them
        alone reaches the track, by a way of the narrow width labelled with the net's name (a tap),
        so that the current stays off the track
    net_bands: inner net to the bus heights it may take, in place of bands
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
    shunt: "Shunt" = None
    sections: list = field(default_factory=list)
    wires: dict = field(default_factory=dict)
    pin_wires: dict = field(default_factory=dict)
    buses: dict = field(default_factory=dict)
    first: tuple = ()
    net_bands: dict = field(default_factory=dict)
    local: dict = field(default_factory=dict)
    # filled by build: the router's report of each pin's way, the height of each resistor join, the
    # contacts at each resistor end, the width of each track, the tapped pin of each local bus and
    # the height of each inner net's bus
    wiring: dict = field(default=None, init=False, repr=False)


@dataclass
class Shunt:
    """hbts in parallel that carry a large current; their collectors go up to a Metal4 pin over them,
    their emitters along Metal2 and Metal3 strips to a Metal4 pin of the given width beside them,
    and their bases join a Metal1 spine on the left that the router reaches

    tiers: hbts by tier, left to right, as (name, Nx, collector, base, emitter), all on the same nets
    column: width of the emitter's Metal4 pin
    """

    tiers: list
    column: float
    # filled by build: the Metal4 pins, the strips and the via counts on the current path
    report: dict = field(default=None, init=False, repr=False)

    def nets(self):
        found = {(c, b, e) for tier in self.tiers for _, _, c, b, e in tier}
        if len(found) != 1:
            raise CellError(f"shunt hbts on more than one set of nets: {sorted(found)}")
        return found.pop()


def read_cdl(text, name):
    """devices of one subcircuit of a CDL text as name: (nodes, model, {parameter: value}), w and l in um"""
    found, inside = {}, False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper() == ".SUBCKT":
            inside = len(fields) > 1 and fields[1] == name
            continue
        if fields[0].upper() == ".ENDS":
            inside = False
            continue
        if not inside:
            continue
        if fields[0][:1].upper() != "X":
            raise CellError(f"{name}: line not read: {line.strip()!r}")
        words = [field for field in fields[1:] if "=" not in field]
        values = {}
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                match = re.fullmatch(r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(u?)", value)
                if not match or (key.lower() in ("w", "l")) != (match[2] == "u"):
                    raise CellError(f"{name}: {fields[0]} has {field}, not a number (w and l in um)")
                values[key.lower()] = float(match[1])
        if len(words) < 2 or fields[0] in found:
            raise CellError(f"{name}: device line garbled or repeated: {line.strip()!r}")
        found[fields[0]] = (words[:-1], words[-1], values)
    if not found:
        raise CellError(f"no devices of {name} in the text")
    return found


def ring_width(rules, nx):
    table = rules.device("npn13G2")
    outer = table["stretched"]["tie_activ_outer"]
    return outer[2] - outer[0] + (nx - 1) * table["pitch"]


def place_hbts(canvas, rules, template, tiers, pins, left=None):
    """places hbts by tier from the cell's left edge, or with their tie rings from left"""
    if len(tiers) > len(template.tiers()):
        raise CellError(f"{len(tiers)} tiers of hbts, the row template has {len(template.tiers())}")
    right = 0.0
    outer_left = -rules.device("npn13G2")["stretched"]["tie_psd_outer"][0]
    ring_left = -rules.device("npn13G2")["stretched"]["tie_activ_outer"][0]
    for tier, (y, flip) in zip(tiers, template.tiers()):
        x = template.row["tiers"]["edge_margin"] + outer_left if left is None else left + ring_left
        for name, nx, collector, base, emitter in tier:
            placed = canvas.place(devices.npn(canvas.layout, nx, tie=(), rules=rules), x, y, mirror_x=flip)
            pins[name] = (placed, {"c": collector, "b": base, "e": emitter})
            width = ring_width(rules, nx)
            right = max(right, x - ring_left + width)
            x += width - RING_SHARE
    return right


def longest_resistor(rules, template):
    """the longest straight rppd between the resistor row's bottom and the VCC rail"""
    rail = template.height - template.row["rail"]["VCC"]["width_in_cell"]
    head = rules["Rppd_c"] + rules["Cnt_a"] + rules.device("rppd")["metal1_over_cont"]
    return rules.snap(rail - route.SPACE["Metal1"] - head - RESISTOR_BOTTOM)


def pieces(rules, length, longest):
    """lengths of the straight pieces, in series, that draw a resistor too long for the row"""
    count = math.ceil(length / longest - 1e-9)
    steps = round(length / rules.grid)
    base, extra = divmod(steps, count)
    return [round((base + (index < extra)) * rules.grid, 6) for index in range(count)]


def place_resistors(canvas, rules, resistors, pins, left, longest=None, joins=None, ends=None, join_heights=None,
                    room=None):
    """places resistors left to right; one longer than longest goes into neighbouring columns that
    Metal1 joins at alternate ends, and joins collects those Metal1 boxes by resistor; a join grows
    away from the bodies to the height in join_heights, or over the bodies where that would leave
    room, the span (bottom, top) left free by the rails; ends maps each placed pin to its schematic
    terminal, as NAME.plus or NAME.minus"""
    x = left
    join_heights = join_heights or {}
    for name, w, l, plus, minus in resistors:
        lengths = [l] if longest is None or l <= longest else pieces(rules, l, longest)
        previous = None
        for index, length in enumerate(lengths):
            placed = canvas.place(devices.rppd(canvas.layout, w, length, rules=rules), x, RESISTOR_BOTTOM)
            nets = {}
            key = name if index == 0 else f"{name}.{index}"
            if index == 0:
                nets["plus"] = plus
                if ends is not None:
                    ends[(key, "plus")] = f"{name}.plus"
            if index == len(lengths) - 1:
                terminal = "minus" if index % 2 == 0 else "plus"
                nets[terminal] = minus
                if ends is not None:
                    ends[(key, terminal)] = f"{name}.minus"
            pins[key] = (placed, nets)
            if previous is not None:
                end = "minus" if index % 2 else "plus"
                one, other = previous.pin(end), placed.pin(end)
                join = db.DBox(one.left, min(one.bottom, other.bottom), other.right, max(one.top, other.top))
                grow = join_heights.get(name, 0.0) - join.height()
                if grow > 1e-9:
                    low, high = grow * (end == "plus"), grow * (end == "minus")
                    away = db.DBox(join.left, join.bottom - low, join.right, join.top + high)
                    if room is None or room[0] - 1e-6 <= away.bottom and away.top <= room[1] + 1e-6:
                        join = away
                    else:
                        join = db.DBox(join.left, join.bottom - high, join.right, join.top + low)
                canvas.rect("Metal1", join)
                if joins is not None:
                    joins.append((name, join))
            previous = placed
            x += w + RESISTOR_GAP
    return x


def top_plate_island(canvas, plate, y, x):
    """brings a capacitor's TopMetal1 plate, left of or above the point, down to a Metal5 island
    at the point, and returns the box of the via stack below the island"""
    rules = canvas.rules
    cut = rules["TV1_a"]
    half = max(rules["TM1_a"], cut + 2 * rules["TV1_d"]) / 2 + 0.1
    tab = db.DBox(x - half, y - half, x + half, y + half)
    if plate.bottom <= y <= plate.top:
        bridge = db.DBox(tab.left, tab.bottom, plate.left + 2 * half, tab.top)
    else:
        bridge = db.DBox(tab.left, tab.bottom, tab.right, plate.bottom + 2 * half)
    canvas.rect("TopMetal1", bridge)
    canvas.rect("TopVia1", db.DBox(x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2))
    island = cut / 2 + rules["TV1_c"] + 0.05
    canvas.rect("Metal5", db.DBox(x - island, y - island, x + island, y + island))
    return db.DBox(x - 0.35, y - 0.25, x + 0.35, y + 0.25)


def top_plate_to_track(canvas, router, plate, net, track_y, x):
    """joins a capacitor's TopMetal1 plate to a Metal3 track through a Metal5 island"""
    stack = top_plate_island(canvas, plate, track_y, x)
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


def top_plate_to_pin(canvas, router, plate, net, y, x):
    """takes a capacitor's TopMetal1 plate down to a Metal2 pad at the point through a Metal5
    island, and returns the pad for the router"""
    stack = top_plate_island(canvas, plate, y, x)
    canvas.stack("Metal2", "Metal5", stack)
    router.claim("Metal2", net, stack)
    # Metal3 is claimed apart from its net, so that the bus keeps its via spacing from the stack
    router.claim("Metal3", net + "/stack", stack)
    router.claim("Metal4", net, stack)
    return ("Metal2", stack)


def bottom_plate_to_track(canvas, router, plate, net, track_y):
    """joins a capacitor's Metal5 plate to a Metal3 track with a via stack on the plate's right edge,
    clear of the MIM"""
    x = plate.right + 0.2
    stack = db.DBox(x - 0.35, track_y - 0.25, x + 0.35, track_y + 0.25)
    canvas.stack("Metal3", "Metal5", stack)
    router.claim("Metal3", net + "/stack", stack)
    router.claim("Metal4", net, stack)


def spot(plan, name):
    try:
        dx, y, island, offset, *rest = plan.spots[name]
    except (KeyError, ValueError):
        raise CellError(f"{plan.name}: no spot for {name}") from None
    if island not in ("beside", "over"):
        raise CellError(f"{plan.name}: island of {name} is {island!r}, not beside or over")
    if len(rest) > 1:
        raise CellError(f"{plan.name}: spot of {name} has {4 + len(rest)} items")
    return dx, y, island, offset, (rest or [None])[0]


def capacitor_right(rules, plan, left):
    right = left
    for name, w, l, top, bottom in plan.capacitors:
        right = max(right, left + spot(plan, name)[0] + w + rules["Mim_c"])
    return right


def place_capacitors(canvas, router, template, plan, left, track_center):
    """places the capacitors and joins their plates to tracks and rails; returns the pads that
    the router takes plates on other nets from, as (net, (layer, box))"""
    on_track = set(plan.tracks) | set(plan.own_tracks)
    pads = []
    for name, w, l, top, bottom in plan.capacitors:
        dx, y, island, offset, height = spot(plan, name)
        placed = canvas.place(devices.cmim(canvas.layout, w, l, rules=canvas.rules), left + dx, y)
        plate_top = placed.pin("plus")
        plate_bottom = placed.pin("minus")
        x = (plate_bottom if island == "beside" else plate_top).left + offset
        if top in on_track:
            top_plate_to_track(canvas, router, plate_top, top, track_center(top), x)
        elif top in RAILS:
            raise CellError(f"{plan.name}: top plate of {name} on the rail {top}")
        elif height is None:
            raise CellError(f"{plan.name}: {name} has its top plate on {top}, and its spot gives no island height")
        else:
            pads.append((top, top_plate_to_pin(canvas, router, plate_top, top, height, x)))
        if bottom in RAILS:
            bottom_plate_to_rail(canvas, router, plate_bottom, bottom, template.rail_center(bottom), plate_bottom.left + 2.0)
        elif bottom in on_track:
            bottom_plate_to_track(canvas, router, plate_bottom, bottom, track_center(bottom))
        else:
            raise CellError(f"{plan.name}: bottom plate of {name} on {bottom}, neither a rail nor a track")
    return pads


def place_shunt(canvas, rules, template, shunt, left):
    """places the shunt hbts with their tie rings from left; returns them by tier and the right
    edge of the rings"""
    shunt.nets()
    pins = {}
    right = place_hbts(canvas, rules, template, shunt.tiers, pins, left)
    return [[pins[name][0] for name, *_ in tier] for tier in shunt.tiers], right


def _runs(bars, low, high):
    """joins bars, as (bottom, top, net), into strips of one net each, the end strips reaching low and high"""
    runs = []
    for bottom, top, net in sorted(bars):
        if runs and runs[-1][2] == net:
            runs[-1][1] = max(runs[-1][1], top)
        else:
            runs.append([bottom, top, net])
    runs[0][0], runs[-1][1] = min(low, runs[0][0]), max(high, runs[-1][1])
    return [tuple(run) for run in runs]


def _free_heights(bottom, top, keepouts, least):
    """parts of [bottom, top] outside every keep-out interval, each at least least tall"""
    parts = [(bottom, top)]
    for low, high in sorted(keepouts):
        parts = [piece for a, b in parts for piece in ((a, min(b, low)), (max(a, high), b)) if piece[1] - piece[0] > 0]
    return [(a, b) for a, b in parts if b - a >= least]


def draw_shunt(canvas, router, template, plan, placed, left, right, width):
    """straps the shunt hbts to their Metal4 pins; returns the Metal1 spine of the bases for the
    router, and a report of the pins and of each strip with the hbts it serves and its via counts"""
    collector, base, emitter = plan.shunt.nets()
    height = template.height
    space = route.SPACE["Metal3"]
    hbts = [device for tier in placed for device in tier]
    bars = [(d.pin(t).bottom, d.pin(t).top, net) for d in hbts for t, net in (("c", collector), ("e", emitter))]
    metal_left = min(min(d.pin("c").left, d.pin("e").left) for d in hbts)
    metal_right = max(max(d.pin("c").right, d.pin("e").right) for d in hbts)
    column = db.DBox(right + SHUNT_PIN_GAP, SHUNT_PIN_EDGE, right + SHUNT_PIN_GAP + plan.shunt.column, height - SHUNT_PIN_EDGE)
    over = db.DBox(left, SHUNT_PIN_EDGE, right, height - SHUNT_PIN_EDGE)
    pins = {collector: over, emitter: column}
    report = {"pins": pins, "runs": [], "bars": [], "tracks": {}}

    # strips on Metal2 and Metal3, the emitter's running on under its pin
    tracks = {net: template.track(net) for net in plan.tracks}
    for bottom, top, net in _runs(bars, SHUNT_EDGE, height - SHUNT_EDGE):
        end = column.right if net == emitter else metal_right
        strip = db.DBox(metal_left, bottom, end, top)
        canvas.rect("Metal2", strip)
        router.claim("Metal2", net, strip)
        served = sum(bottom <= b and t <= top for b, t, n in bars if n == net)
        run = {"net": net, "bottom": bottom, "top": top, "hbts": served, "Metal2": top - bottom, "Metal3": [],
               "Via1": 0, "Via2": 0, "Via3": 0}
        keepouts = [(track["center"] - track["width"] / 2 - space, track["center"] + track["width"] / 2 + space)
                    for name, track in tracks.items() if name != net]
        for a, b in _free_heights(bottom, top, keepouts, SHUNT_STRIP):
            piece = db.DBox(metal_left, a, end, b)
            canvas.rect("Metal3", piece)
            router.claim("Metal3", net, piece)
            run["Metal3"].append(b - a)
            run["Via2"] += canvas.cuts("Metal2", piece)
            landing = piece & pins[net]
            if not landing.empty():
                run["Via3"] += canvas.cuts("Metal3", landing)
        if net in RAILS:
            rail = template.rail_center(net)
            half = template.row["rail"][net]["width_in_cell"] / 2
            joint = strip & db.DBox(metal_left, rail - half, end, rail + half)
            if not joint.empty():
                run["Via1"] += canvas.cuts("Metal1", joint)
        report["runs"].append(run)

    # collector bars up to their strip
    for device in hbts:
        report["bars"].append(canvas.cuts("Metal1", device.pin("c")))

    # a track of either net under its pin
    for net, pin in pins.items():
        if net in tracks:
            track = tracks[net]
            landing = pin & db.DBox(0, track["center"] - track["width"] / 2, width, track["center"] + track["width"] / 2)
            report["tracks"][net] = canvas.cuts("Metal3", landing)

    for net, pin in pins.items():
        canvas.pin("Metal4", net, pin)
        router.claim("Metal4", net, pin)

    # bases: a strap along each tier and a spine left of the hbts
    bases = [device.pin("b") for device in hbts]
    spine_right = min(b.left for b in bases) - 0.3
    spine = db.DBox(spine_right - SHUNT_SPINE, min(b.bottom for b in bases), spine_right, max(b.top for b in bases))
    canvas.rect("Metal1", spine)
    router.claim("Metal1", base, spine)
    for tier in placed:
        straps = [device.pin("b") for device in tier]
        strap = db.DBox(spine.left, straps[0].bottom, max(b.right for b in straps), straps[0].top)
        canvas.rect("Metal1", strap)
        router.claim("Metal1", base, strap)
    return ("Metal1", spine), report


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


def draw_own_tracks(canvas, router, plan, width):
    for net, (center, size) in plan.own_tracks.items():
        box = db.DBox(0, center - size / 2, width, center + size / 2)
        canvas.pin("Metal3", net, box)
        router.claim("Metal3", net, box)


def wire_widths(plan, labelled):
    """the width of each pin's way, from plan.wires by net and plan.pin_wires by pin; labelled maps
    "DEVICE.terminal" to its net"""
    for label in plan.pin_wires:
        if label not in labelled:
            raise CellError(f"{plan.name}: pin_wires names {label}, which is no pin of the cell")
    unknown = sorted((set(plan.wires) | set(plan.buses)) - set(labelled.values()))
    if unknown:
        raise CellError(f"{plan.name}: wires name nets of no pin: {unknown}")
    for key, width in [*plan.wires.items(), *plan.pin_wires.items(), *plan.buses.items()]:
        if not width >= route.WIDTH:
            raise CellError(f"{plan.name}: wire of {key} is {width} um, narrower than {route.WIDTH} um")

    def width(net, label=None):
        return plan.pin_wires.get(label, plan.wires.get(net, route.WIDTH))
    return width


def contacts(canvas, placed, box):
    """contacts of a placed device under a pin box"""
    layout = canvas.layout
    cell = layout.cell(placed.instance.cell_index)
    trans = placed.instance.dcplx_trans
    shapes = cell.shapes(canvas.index("Cont"))
    return sum(box.contains((trans * shape.dbbox()).center()) for shape in shapes.each())


def build(plan, path=None):
    """draws the cell of a plan and returns its layout; writes it to path if one is given"""
    rules = tables.load()
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = draw.Canvas(layout, rules, plan.name)
    template = row.Row(canvas)
    pins = {}
    joins = []
    ends = {}

    # schematic pins and nets, for the widths of their ways
    labelled = {}
    for tiers in [plan.tiers, *(tiers for tiers, _ in plan.sections)] + ([plan.shunt.tiers] if plan.shunt else []):
        for name, _, *nets in (hbt for tier in tiers for hbt in tier):
            labelled.update({f"{name}.{terminal}": net for terminal, net in zip("cbe", nets)})
    for resistors in [plan.resistors, *(resistors for _, resistors in plan.sections)]:
        for name, _, _, plus, minus in resistors:
            labelled.update({f"{name}.plus": plus, f"{name}.minus": minus})
    if plan.shunt:
        labelled[SPINE] = plan.shunt.nets()[1]
    width_of = wire_widths(plan, labelled)
    join_heights = {}
    for resistors in [plan.resistors, *(resistors for _, resistors in plan.sections)]:
        for name, _, _, plus, minus in resistors:
            join_heights[name] = max(width_of(plus, f"{name}.plus"), width_of(minus, f"{name}.minus"))

    rails = [(template.rail_center(net) - template.row["rail"][net]["width_in_cell"] / 2,
              template.rail_center(net) + template.row["rail"][net]["width_in_cell"] / 2) for net in RAILS]
    room = (rails[0][1] + route.SPACE["Metal1"], rails[1][0] - route.SPACE["Metal1"])

    hbt_right = place_hbts(canvas, rules, template, plan.tiers, pins)
    resistor_left = hbt_right + RESISTOR_MARGIN
    longest = longest_resistor(rules, template)
    resistor_right = place_resistors(canvas, rules, plan.resistors, pins, resistor_left, longest, joins, ends,
                                     join_heights, room)
    for tiers, resistors in plan.sections:
        hbt_right = place_hbts(canvas, rules, template, tiers, pins, resistor_right - RESISTOR_GAP + RESISTOR_MARGIN)
        resistor_right = place_resistors(canvas, rules, resistors, pins, hbt_right + RESISTOR_MARGIN, longest, joins, ends,
                                         join_heights, room)
    right = max(resistor_right, capacitor_right(rules, plan, resistor_left))
    if plan.shunt:
        shunt_left = resistor_right - RESISTOR_GAP + RESISTOR_MARGIN
        # the stacks of a capacitor would meet the shunt's Metal4 pins
        if capacitor_right(rules, plan, resistor_left) + SHUNT_PIN_GAP > shunt_left:
            raise CellError(f"{plan.name}: capacitors reach over the shunt at {shunt_left:.2f} um")
        shunt, shunt_right = place_shunt(canvas, rules, template, plan.shunt, shunt_left)
        right = max(right, shunt_right + SHUNT_PIN_GAP + plan.shunt.column)

    sites = int(-(-(right + RIGHT_MARGIN) // template.site["width"]))
    width, height = template.draw(sites, tracks=plan.tracks)
    router = route.Router(canvas, width, height)

    template.claim(router, width, plan.reserved)
    draw_own_tracks(canvas, router, plan, width)
    for placed, nets in pins.values():
        router.claim_device(placed, nets)
    for name, join in joins:
        space = route.SPACE["Metal1"] - 1e-6
        if any(join.bottom < top + space and join.top > bottom - space for bottom, top in rails):
            raise CellError(f"{plan.name}: the join of {name}, {join.height():.2f} um tall, meets a rail")
        router.claim("Metal1", "obstruction", join)
    spine = None
    if plan.shunt:
        collector, base, emitter = plan.shunt.nets()
        for tier in shunt:
            for placed in tier:
                router.claim_device(placed, {"c": collector, "b": base, "e": emitter})
        spine, plan.shunt.report = draw_shunt(canvas, router, template, plan, shunt, shunt_left, shunt_right, width)

    def track_center(net):
        if net in plan.own_tracks:
            return plan.own_tracks[net][0]
        return template.track(net)["center"]

    pads = place_capacitors(canvas, router, template, plan, resistor_left, track_center)

    # pins by net, each with its schematic name where it has one
    nets, labels, ends_contacts = {}, {}, {}
    for key, (placed, terminals) in pins.items():
        for terminal, net in terminals.items():
            label = ends.get((key, terminal), f"{key}.{terminal}")
            for shape in placed.pins[terminal]:
                nets.setdefault(net, []).append(shape)
                labels.setdefault(net, []).append(label)
            if (key, terminal) in ends:
                ends_contacts[label] = contacts(canvas, placed, placed.pin(terminal))
    for net, pad in pads:
        nets.setdefault(net, []).append(pad)
        labels.setdefault(net, []).append(None)
    if spine:
        nets.setdefault(plan.shunt.nets()[1], []).append(spine)
        labels.setdefault(plan.shunt.nets()[1], []).append(SPINE)

    # Metal1 pins of wide ways go up to Metal2 straps before any routing, so that other nets keep clear
    for net, shapes in nets.items():
        for index, ((layer, box), label) in enumerate(zip(shapes, labels[net])):
            if layer == "Metal1" and width_of(net, label) > route.WIDTH:
                shapes[index] = ("Metal2", router.lift(net, box, width_of(net, label)))

    def by_width(net):
        """the net's pins in groups of one width, the widest first"""
        groups = {}
        for shape, label in zip(nets.pop(net), labels.pop(net)):
            shapes, names = groups.setdefault(width_of(net, label), ([], []))
            shapes.append(shape)
            names.append(label)
        return sorted(groups.items(), key=lambda item: -item[0])

    # rails and tracks first, then the inner nets
    for net in RAILS:
        for size, (shapes, names) in by_width(net):
            router.to_track(net, shapes, "Metal1", template.rail_center(net), size, names,
                            template.row["rail"][net]["width_in_cell"])

    def track_width(net):
        return plan.own_tracks[net][1] if net in plan.own_tracks else template.track(net)["width"]

    def local_bus(net):
        """joins the pins of plan.local[net] on a bus of their own and taps the first to the track"""
        wanted = plan.local[net]
        missing = [label for label in wanted if label not in labels[net]]
        if missing or len(set(wanted)) != len(wanted) or len(wanted) < 2:
            raise CellError(f"{plan.name}: local bus of {net} names {list(wanted)}, not two or more of its pins")
        picked = [labels[net].index(label) for label in wanted]
        group = [nets[net][index] for index in picked]
        nets[net] = [shape for index, shape in enumerate(nets[net]) if index not in picked]
        labels[net] = [label for index, label in enumerate(labels[net]) if index not in picked]
        size = plan.buses.get(net, width_of(net))
        center = track_center(net)
        clear = track_width(net) / 2 + size / 2 + route.SPACE["Metal3"]
        bands = [band for band in plan.bands if abs(band - center) >= clear - 1e-9]
        router.to_bus(net, group, bands, size, list(wanted), [width_of(net, label) for label in wanted])
        router.to_track(net, group[:1], "Metal3", center, route.WIDTH, [net], track_width(net))

    unknown = sorted(set(plan.local) - set(plan.tracks) - set(plan.own_tracks))
    if unknown:
        raise CellError(f"{plan.name}: local buses of nets on no track: {unknown}")
    for net in list(plan.tracks) + list(plan.own_tracks):
        if net not in nets:
            raise CellError(f"{plan.name}: no device on track {net}")
        if net in plan.local:
            local_bus(net)
        for size, (shapes, names) in by_width(net):
            router.to_track(net, shapes, "Metal3", track_center(net), size, names, track_width(net))

    # widest nets first, so that short ones fill the gaps between them
    def span(net):
        xs = [pin.center().x for _, pin in nets[net]]
        return max(xs) - min(xs)

    unknown = sorted(set(plan.first) - set(nets))
    if unknown:
        raise CellError(f"{plan.name}: first names nets that are no inner net: {unknown}")
    unknown = sorted(set(plan.net_bands) - set(nets))
    if unknown:
        raise CellError(f"{plan.name}: net_bands names nets that are no inner net: {unknown}")
    heights = {}
    for net in [*plan.first, *sorted(set(nets) - set(plan.first), key=lambda n: (-span(n), n))]:
        bands = plan.net_bands.get(net, plan.bands)
        bus = router.to_bus(net, nets[net], bands, plan.buses.get(net, width_of(net)), labels[net],
                            [width_of(net, label) for label in labels[net]])
        heights[net] = bus.center().y
    close_gaps(canvas, router)
    plan.wiring = {"pins": router.report, "joins": {name: join.height() for name, join in joins},
                   "contacts": ends_contacts,
                   "tracks": {net: track_width(net) for net in list(plan.tracks) + list(plan.own_tracks)},
                   "taps": {net: wanted[0] for net, wanted in plan.local.items()}, "buses": heights}

    if path is not None:
        layout.write(str(path))
    return layout


# wiring against the currents it was sized for

def pin_currents(name, currents):
    """worst current of each listed pin, as "DEVICE.terminal": mA; currents holds (mA, "DEVICE ...")
    rows, and a resistor carries its current at both ends, an hbt at its collector and emitter"""
    found = {}
    for value, names in currents:
        for device in names.split():
            terminals = ("plus", "minus") if device.startswith("R") else ("c", "e")
            for terminal in terminals:
                if f"{device}.{terminal}" in found:
                    raise CellError(f"{name}: {device} listed twice in the currents")
                found[f"{device}.{terminal}"] = value
    return found


def carries(name, entry, density):
    """what a pin's way carries: its narrowest metal and its fewest cuts"""
    metal = [width * density[f"{layer}_ma_per_um"] for layer, width in entry["metal"].items()]
    cuts = [count * density["via_ma"] for count in entry["cuts"]]
    if not metal or not cuts:
        raise CellError(f"{name}: the way of {entry['pin'] or entry['net']} has no metal or no cuts")
    return min(metal + cuts)


def shortfalls(name, wiring, currents, ports, base, floor, margin, density=None):
    """ways, buses, track runs, resistor joins and resistor ends that carry less than margin times
    their current; wiring is the report of build, ports gives the current of each port, base that
    of every hbt base, and floor that of any other pin

    A bus or a track carries at most half of what enters it: the sum of its pins' currents, and the
    port's for a track. A tap carries the port's current and that of the track's other pins, and
    the tapped pin's way to its local bus carries the tap's current on top of its own."""
    if not wiring or not wiring.get("pins"):
        raise CellError(f"{name}: no wiring report; build the cell first")
    density = density or row.load()["current_density"]
    listed = pin_currents(name, currents)

    def current(label):
        if label is None:
            return 0.0
        if label.endswith(".b"):
            return base
        return listed.get(label, floor)

    def on_track(entry):
        return entry.get("onto") == "Metal3"

    tracks = {}
    for entry in wiring["pins"]:
        if on_track(entry) and entry["pin"] != entry["net"]:
            tracks[entry["net"]] = tracks.get(entry["net"], 0.0) + current(entry["pin"])
    taps = {net: ports.get(net, floor) + tracks.get(net, 0.0) for net in wiring.get("taps", {})}

    def load(entry):
        net, label = entry["net"], entry["pin"]
        if label == net:
            if net not in taps:
                raise CellError(f"{name}: a way labelled {net} on a net without a local bus")
            return taps[net]
        tapped = net in taps and wiring["taps"][net] == label
        extra = taps[net] if tapped and not on_track(entry) else 0.0
        return current(label) + extra

    found = []
    buses = {}
    for entry in wiring["pins"]:
        need = margin * load(entry)
        if carries(name, entry, density) < need - 1e-9:
            found.append(f"{entry['pin']} on {entry['net']}: {carries(name, entry, density):.3f} mA for {need:.3f} mA")
        if "Metal3" in entry["metal"]:
            width, total = buses.get(entry["net"], (entry["metal"]["Metal3"], 0.0))
            buses[entry["net"]] = (min(width, entry["metal"]["Metal3"]), total + load(entry))

    for net, (width, total) in buses.items():
        need = margin * total / 2
        if width * density["Metal3_ma_per_um"] < need - 1e-9:
            found.append(f"bus {net}: {width:.2f} um for {need:.3f} mA")
    for net, width in wiring.get("tracks", {}).items():
        total = tracks.get(net, 0.0) + taps.get(net, 0.0) + ports.get(net, floor)
        need = margin * total / 2
        if width * density["Metal3_ma_per_um"] < need - 1e-9:
            found.append(f"track {net}: {width:.2f} um for {need:.3f} mA")
    for device, height in wiring["joins"].items():
        need = margin * current(f"{device}.plus")
        if height * density["Metal1_ma_per_um"] < need - 1e-9:
            found.append(f"join of {device}: {height:.2f} um for {need:.3f} mA")
    for label, count in wiring["contacts"].items():
        need = margin * current(label)
        if count * density["contact_ma"] < need - 1e-9:
            found.append(f"contacts of {label}: {count} for {need:.3f} mA")
    return found
