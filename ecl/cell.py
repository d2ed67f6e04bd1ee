import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from ecl import devices, draw, route, row, tables
from ecl.paths import ROOT

RING_SHARE = 0.5
RESISTOR_GAP = 1.6
RESISTOR_BOTTOM = 1.9
RESISTOR_MARGIN = 1.5
RIGHT_MARGIN = 1.0
# Metal1 pins of resistors stacked in one column keep this apart, so that each reaches its riser
STACK_SPACE = 1.0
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
# metal kept free either side of a signal pin, so that a router can drop vias onto it from above
SIGNAL_KEEP = 0.6
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")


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
        its island, and reaches the router there; a bottom plate on a net of neither rail nor track
        takes a sixth, the height of a pad on the plate's right edge (the fifth may then be None)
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
    passing: row tracks drawn across the cell that no device of it touches
    signals: Metal2 pins of signal nets, as net: (column of the pin grid, bottom, top); Metal3 stays
        free over them, and their nets reach them from a bus outside that span
    shelf: resistors placed over the first tier's hbts right of the upper tiers, left to right, as in
        resistors; the resistor row starts right of them
    gap: space between resistor columns; the kit's rules need 0.82 um (Sal.b on the salicide blocks)
    right_margin: room right of the last resistor column and its gap
    pads: resistor ends, as NAME.plus (the bottom end) or NAME.minus, whose Metal1 pin grows to a pad
        as tall as its way, away from the body where the rails leave room and over it elsewhere, so
        that a lifted way holds two rows of Via1

    An entry of resistors, shelf or a section's resistors may be a list of short resistors, drawn
    one above the other in one column from the bottom up (a stack).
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
    passing: tuple = ()
    signals: dict = field(default_factory=dict)
    shelf: list = field(default_factory=list)
    gap: float = RESISTOR_GAP
    right_margin: float = RIGHT_MARGIN
    pads: tuple = ()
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


def schematic_device(found, cell, name, model):
    """nodes and values of XNAME in the devices of read_cdl, which must be a model"""
    try:
        nets, kind, values = found["X" + name]
    except KeyError:
        raise CellError(f"{cell}: the schematic has no X{name}") from None
    if kind != model:
        raise CellError(f"{cell}: X{name} is a {kind}, placed as a {model}")
    return nets, values


def _sizes(cell, name, values, keys):
    if not all(key in values for key in keys):
        raise CellError(f"{cell}: X{name} gives no {' or '.join(keys)}")
    return [values[key] for key in keys]


def schematic_hbt(found, cell, name):
    """(name, Nx, collector, base, emitter) of an npn13G2 whose substrate is VEE"""
    nets, values = schematic_device(found, cell, name, "npn13G2")
    if len(nets) != 4 or nets[3] != "VEE":
        raise CellError(f"{cell}: X{name} has nodes {nets}, not c b e VEE")
    nx = values.get("nx", 1)
    if nx != int(nx):
        raise CellError(f"{cell}: X{name} has Nx={nx}")
    return (name, int(nx), *nets[:3])


def schematic_rppd(found, cell, name):
    """(name, w, l, plus, minus) of a straight rppd whose body is on VEE"""
    nets, values = schematic_device(found, cell, name, "rppd")
    if len(nets) != 3 or nets[2] != "VEE" or values.get("b", 0) != 0:
        raise CellError(f"{cell}: X{name} is not a straight rppd on VEE")
    return (name, *_sizes(cell, name, values, ("w", "l")), nets[0], nets[1])


def schematic_capacitors(found, cell):
    """every cap_cmim of the schematic, as (name, w, l, top plate, bottom plate)"""
    capacitors = []
    for key, (nets, kind, values) in found.items():
        if kind == "cap_cmim":
            if len(nets) != 2:
                raise CellError(f"{cell}: {key} has nodes {nets}, not two plates")
            capacitors.append((key[1:], *_sizes(cell, key[1:], values, ("w", "l")), *nets))
    return capacitors


def schematic_plan(name, groups, bands, text=None, shunt=(), shunt_column=None, shelf=(), spots=None, turned=(),
                   **options):
    """a plan whose nets, Nx and sizes come from the schematic, cdl/NAME.cdl or text; the script
    places the devices by name: groups left to right as (hbt names by tier, resistor names), the
    first of them at the cell's left edge and the others as sections, shunt hbt names by tier with
    the width of its pin column, and shelf resistor names; resistors in turned are drawn with their
    second node at the bottom end; every device is placed exactly once and every capacitor of the
    schematic is drawn at its spot; options go to Plan"""
    if text is None:
        path = ROOT / "cdl" / f"{name}.cdl"
        if not path.is_file():
            raise CellError(f"{name}: no schematic at {path}")
        text = path.read_text()
    found = read_cdl(text, name)
    unknown = sorted(set(turned) - set(flat([entry for _, resistors in groups for entry in resistors] + list(shelf))))
    if unknown:
        raise CellError(f"{name}: turned names no placed resistor: {unknown}")

    def rppd(resistor):
        entry = schematic_rppd(found, name, resistor)
        return (*entry[:3], entry[4], entry[3]) if resistor in turned else entry

    def row_of(names):
        return [[rppd(one) for one in entry] if isinstance(entry, list) else rppd(entry) for entry in names]

    placed_groups = [([[schematic_hbt(found, name, hbt) for hbt in tier] for tier in tiers],
                      row_of(resistors))
                     for tiers, resistors in groups]
    if not placed_groups:
        raise CellError(f"{name}: no group of devices to place")
    shunt_tiers = [[schematic_hbt(found, name, hbt) for hbt in tier] for tier in shunt]
    shelf_resistors = row_of(shelf)
    capacitors = schematic_capacitors(found, name)

    tiers = [tier for hbts, _ in placed_groups for tier in hbts]
    resistors = [resistor for _, group in placed_groups for resistor in flat(group)]
    placed = [entry[0] for group in (*tiers, *shunt_tiers, resistors, flat(shelf_resistors), capacitors) for entry in group]
    missing = sorted(set(key[1:] for key in found) - set(placed))
    twice = sorted({device for device in placed if placed.count(device) > 1})
    if missing or twice:
        raise CellError(f"{name}: devices not placed {missing}, placed twice {twice}")

    (first_tiers, first_resistors), *rest = placed_groups
    if shunt_tiers:
        options["shunt"] = Shunt(shunt_tiers, shunt_column)
    return Plan(name, first_tiers, first_resistors, capacitors, spots or {}, bands, sections=rest,
                shelf=shelf_resistors, **options)


@dataclass(frozen=True)
class Script:
    """what a layout script gives the views and the build, as CELL in layout/NAME.py

    name: the cell, as in its schematic and its script's file name
    pins: LEF port to (direction, use)
    plan: the cell's Plan, or a function of no arguments that returns it (a plan read from the
        schematic waits until the cell is drawn)
    row: a row cell on the row's site (LEF CLASS CORE), or a block (CLASS BLOCK)
    obstruct: metal layer to a list of db.Box in database units, added to the LEF's obstructions
    """

    name: str
    pins: dict
    plan: object
    row: bool = True
    obstruct: dict = None

    def __post_init__(self):
        if not isinstance(self.name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", self.name):
            raise CellError(f"cell script: name {self.name!r} is no cell name")
        if not isinstance(self.pins, dict) or not self.pins:
            raise CellError(f"{self.name}: pins must map each port to (direction, use)")
        for port, entry in self.pins.items():
            if not isinstance(port, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", port):
                raise CellError(f"{self.name}: pin name {port!r} is no port name")
            if (not isinstance(entry, tuple) or len(entry) != 2 or entry[0] not in DIRECTIONS
                    or entry[1] not in USES):
                raise CellError(f"{self.name}: pin {port} is {entry!r}, not (direction, use) with a direction "
                                f"of {', '.join(DIRECTIONS)} and a use of {', '.join(USES)}")
        if not isinstance(self.row, bool):
            raise CellError(f"{self.name}: row is {self.row!r}, not True or False")
        if self.row and not {"VCC", "VEE"} <= set(self.pins):
            raise CellError(f"{self.name}: a row cell has pins VCC and VEE")
        if self.obstruct is not None:
            if not isinstance(self.obstruct, dict) or not set(self.obstruct) <= set(draw.STACK):
                raise CellError(f"{self.name}: obstruct must map metal layers of {draw.STACK} to boxes")
        if not (isinstance(self.plan, Plan) or callable(self.plan)):
            raise CellError(f"{self.name}: plan is neither a Plan nor a function that makes one")

    def make_plan(self):
        found = self.plan() if callable(self.plan) else self.plan
        if not isinstance(found, Plan):
            raise CellError(f"{self.name}: the plan function gave {type(found).__name__}, not a Plan")
        if found.name != self.name:
            raise CellError(f"{self.name}: the plan draws {found.name}")
        return found

    def draw(self, path=None):
        return build(self.make_plan(), path)

    def main(self, arguments):
        if len(arguments) != 1:
            raise SystemExit(f"usage: python -m layout.{self.name} OUT.gds")
        self.draw(arguments[0])


def ring_width(rules, nx):
    table = rules.device("npn13G2")
    outer = table["stretched"]["tie_activ_outer"]
    return outer[2] - outer[0] + (nx - 1) * table["pitch"]


def place_hbts(canvas, rules, template, tiers, pins, left=None, rights=None):
    """places hbts by tier from the cell's left edge, or with their tie rings from left; rights
    collects the right edge of each tier's rings"""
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
        if rights is not None:
            rights.append(x + RING_SHARE - ring_left)
    return right


def longest_resistor(rules, template, bottom=RESISTOR_BOTTOM):
    """the longest straight rppd between a resistor row's bottom and the VCC rail"""
    rail = template.height - template.row["rail"]["VCC"]["width_in_cell"]
    return rules.snap(rail - route.SPACE["Metal1"] - resistor_head(rules) - bottom)


def shelf_bottom(rules, template):
    """the bottom of resistors over the first tier, as far above its tie rings as the resistor row
    stands above the substrate tie"""
    y, flip = template.tiers()[0]
    outer = rules.device("npn13G2")["stretched"]["tie_activ_outer"]
    ring_top = y - outer[1] if flip else y + outer[3]
    return round(ring_top + RESISTOR_BOTTOM - template.row["substrate_tie"]["activ_top"], 6)


def pieces(rules, length, longest):
    """lengths of the straight pieces, in series, that draw a resistor too long for the row"""
    count = math.ceil(length / longest - 1e-9)
    steps = round(length / rules.grid)
    base, extra = divmod(steps, count)
    return [round((base + (index < extra)) * rules.grid, 6) for index in range(count)]


def flat(resistors):
    """the resistors of a row, stacks opened"""
    return [resistor for entry in resistors for resistor in (entry if isinstance(entry, list) else [entry])]


def resistor_head(rules):
    return rules["Rppd_c"] + rules["Cnt_a"] + rules.device("rppd")["metal1_over_cont"]


def place_stack(canvas, rules, stack, pins, x, bottom, longest, ends):
    """places short resistors one above the other from bottom; returns the column's width"""
    if not stack:
        raise CellError("an empty resistor stack")
    head = resistor_head(rules)
    y = bottom
    for name, w, l, plus, minus in stack:
        if longest is not None and y + l > bottom + longest + 1e-9:
            raise CellError(f"the stack {[entry[0] for entry in stack]} is too tall for the row at {name}")
        placed = canvas.place(devices.rppd(canvas.layout, w, l, rules=rules), x, y)
        pins[name] = (placed, {"plus": plus, "minus": minus})
        if ends is not None:
            ends[(name, "plus")] = f"{name}.plus"
            ends[(name, "minus")] = f"{name}.minus"
        y = rules.snap(y + l + 2 * head + STACK_SPACE + rules.grid - 1e-9)
    return max(w for _, w, *_ in stack)


def place_resistors(canvas, rules, resistors, pins, left, longest=None, joins=None, ends=None, join_heights=None,
                    room=None, bottom=RESISTOR_BOTTOM, gap=RESISTOR_GAP):
    """places resistors left to right; one longer than longest goes into neighbouring columns that
    Metal1 joins at alternate ends, and joins collects those Metal1 boxes by resistor; a join grows
    away from the bodies to the height in join_heights, or over the bodies where that would leave
    room, the span (bottom, top) left free by the rails; ends maps each placed pin to its schematic
    terminal, as NAME.plus or NAME.minus; a list among resistors is a stack in one column"""
    x = left
    join_heights = join_heights or {}
    for entry in resistors:
        if isinstance(entry, list):
            x += place_stack(canvas, rules, entry, pins, x, bottom, longest, ends) + gap
            continue
        name, w, l, plus, minus = entry
        lengths = [l] if longest is None or l <= longest else pieces(rules, l, longest)
        previous = None
        for index, length in enumerate(lengths):
            placed = canvas.place(devices.rppd(canvas.layout, w, length, rules=rules), x, bottom)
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
            x += w + gap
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


def bottom_plate_to_pin(canvas, router, plate, net, y):
    """takes a capacitor's Metal5 plate down to a Metal2 pad on its right edge at height y, clear of
    the MIM, and returns the pad for the router"""
    if not plate.bottom + 0.25 <= y <= plate.top - 0.25:
        raise CellError(f"bottom plate pin of {net} at {y:.2f} um lies off its plate, {plate.bottom:.2f} to {plate.top:.2f} um")
    x = plate.right + 0.2
    stack = db.DBox(x - 0.35, y - 0.25, x + 0.35, y + 0.25)
    canvas.stack("Metal2", "Metal5", stack)
    router.claim("Metal2", net, stack)
    router.claim("Metal3", net + "/stack", stack)
    router.claim("Metal4", net, stack)
    return ("Metal2", stack)


def spot(plan, name):
    try:
        dx, y, island, offset, *rest = plan.spots[name]
    except (KeyError, ValueError):
        raise CellError(f"{plan.name}: no spot for {name}") from None
    if island not in ("beside", "over"):
        raise CellError(f"{plan.name}: island of {name} is {island!r}, not beside or over")
    if len(rest) > 2:
        raise CellError(f"{plan.name}: spot of {name} has {4 + len(rest)} items")
    rest = rest + [None] * (2 - len(rest))
    return dx, y, island, offset, rest[0], rest[1]


def capacitor_right(rules, plan, left):
    right = left
    for name, w, l, top, bottom in plan.capacitors:
        dx, *_, bottom_height = spot(plan, name)
        # a pad on the bottom plate's right edge reaches 0.55 um past it
        right = max(right, left + dx + w + rules["Mim_c"] + (0.55 if bottom_height is not None else 0))
    return right


def place_capacitors(canvas, router, template, plan, left, track_center):
    """places the capacitors and joins their plates to tracks and rails; returns the pads that
    the router takes plates on other nets from, as (net, (layer, box))"""
    on_track = set(plan.tracks) | set(plan.own_tracks)
    pads = []
    for name, w, l, top, bottom in plan.capacitors:
        dx, y, island, offset, height, bottom_height = spot(plan, name)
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
        elif bottom_height is None:
            raise CellError(f"{plan.name}: bottom plate of {name} on {bottom}, neither a rail nor a track, and its "
                            f"spot gives no pin height")
        else:
            pads.append((bottom, bottom_plate_to_pin(canvas, router, plate_bottom, bottom, bottom_height)))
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


def grow_pads(canvas, plan, pins, ends, labelled, width_of, room):
    """draws the Metal1 pads of plan.pads over their resistor ends and makes them the ends' pins;
    returns them as (net, box)"""
    placed_ends = {label: key for key, label in ends.items()}
    drawn = []
    for label in plan.pads:
        if label not in placed_ends:
            raise CellError(f"{plan.name}: pads names {label}, which is no resistor end")
        key, terminal = placed_ends[label]
        placed, nets = pins[key]
        pin = placed.pin(terminal)
        height = width_of(labelled[label], label)
        if height <= pin.height() + 1e-9:
            raise CellError(f"{plan.name}: the way of {label} is no taller than its pin, so it needs no pad")
        if terminal == "plus":
            pad = db.DBox(pin.left, pin.top - height, pin.right, pin.top)
            if pad.bottom < room[0] - 1e-6:
                pad = db.DBox(pin.left, pin.bottom, pin.right, pin.bottom + height)
        else:
            pad = db.DBox(pin.left, pin.bottom, pin.right, pin.bottom + height)
            if pad.top > room[1] + 1e-6:
                pad = db.DBox(pin.left, pin.top - height, pin.right, pin.top)
        canvas.rect("Metal1", pad)
        placed.pins[terminal] = [("Metal1", pad)]
        drawn.append((nets[terminal], pad))
    return drawn


def signal_pins(plan, template, labelled):
    """the Metal2 pin of each signal net, as "NET.pin": (net, box), on the row's pin grid"""
    grid = template.row["pin_grid"]
    if grid["layer"] != "Metal2":
        raise CellError(f"{plan.name}: signal pins are drawn on Metal2, the pin grid is on {grid['layer']}")
    found = {}
    for net, entry in plan.signals.items():
        try:
            column, bottom, top = entry
        except (TypeError, ValueError):
            raise CellError(f"{plan.name}: signal pin {net} is {entry!r}, not (column, bottom, top)") from None
        if net not in labelled.values():
            raise CellError(f"{plan.name}: signal pin {net} is on a net of no device")
        if net in RAILS or net in row.TRACKS or net in plan.own_tracks:
            raise CellError(f"{plan.name}: signal pin {net} is on a rail or a track")
        if not isinstance(column, int) or column < 1 or not bottom < top:
            raise CellError(f"{plan.name}: signal pin {net} is at column {column!r} from {bottom} to {top}")
        x = template.pin_x(column)
        found[f"{net}.pin"] = (net, db.DBox(x - grid["width"] / 2, bottom, x + grid["width"] / 2, top))
    return found


def draw_signal_pins(canvas, router, signals, width):
    """draws the signal pins and keeps Metal3 over them free of every net, their own too"""
    for label, (net, box) in signals.items():
        if box.right > width - SIGNAL_KEEP or box.left < SIGNAL_KEEP:
            raise CellError(f"{canvas.cell.name}: signal pin {net} at {box.center().x:.2f} um is too near the cell's side")
        canvas.pin("Metal2", net, box)
        router.claim("Metal2", net, box)
        keep = db.DBox(box.center().x - SIGNAL_KEEP, box.bottom, box.center().x + SIGNAL_KEEP, box.top)
        router.claim("Metal3", f"keep/{net}", keep)


def wire_widths(plan, labelled, fixed=None):
    """the width of each pin's way, from plan.wires by net and plan.pin_wires by pin, or as wide as
    the pin for those in fixed; labelled maps "DEVICE.terminal" to its net"""
    fixed = fixed or {}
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
        if label in fixed:
            return fixed[label]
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
    groups = [flat(plan.resistors), flat(plan.shelf), *(flat(resistors) for _, resistors in plan.sections)]
    for resistors in groups:
        for name, _, _, plus, minus in resistors:
            labelled.update({f"{name}.plus": plus, f"{name}.minus": minus})
    if plan.shunt:
        labelled[SPINE] = plan.shunt.nets()[1]
    signals = signal_pins(plan, template, labelled)
    width_of = wire_widths(plan, labelled, {label: box.width() for label, (_, box) in signals.items()})
    join_heights = {}
    for resistors in groups:
        for name, _, _, plus, minus in resistors:
            join_heights[name] = max(width_of(plus, f"{name}.plus"), width_of(minus, f"{name}.minus"))

    rails = [(template.rail_center(net) - template.row["rail"][net]["width_in_cell"] / 2,
              template.rail_center(net) + template.row["rail"][net]["width_in_cell"] / 2) for net in RAILS]
    room = (rails[0][1] + route.SPACE["Metal1"], rails[1][0] - route.SPACE["Metal1"])

    rights = []
    hbt_right = place_hbts(canvas, rules, template, plan.tiers, pins, rights=rights)
    resistor_left = hbt_right + RESISTOR_MARGIN
    longest = longest_resistor(rules, template)
    if plan.shelf:
        if len(rights) < 2:
            raise CellError(f"{plan.name}: a shelf needs hbts in more than one tier")
        bottom = shelf_bottom(rules, template)
        shelf_right = place_resistors(canvas, rules, plan.shelf, pins, max(rights[1:]) + RESISTOR_MARGIN,
                                      longest_resistor(rules, template, bottom), joins, ends, join_heights, room, bottom,
                                      plan.gap)
        resistor_left = max(resistor_left, shelf_right)
    resistor_right = place_resistors(canvas, rules, plan.resistors, pins, resistor_left, longest, joins, ends,
                                     join_heights, room, gap=plan.gap)
    for tiers, resistors in plan.sections:
        hbt_right = place_hbts(canvas, rules, template, tiers, pins, resistor_right - plan.gap + RESISTOR_MARGIN)
        resistor_right = place_resistors(canvas, rules, resistors, pins, hbt_right + RESISTOR_MARGIN, longest, joins, ends,
                                         join_heights, room, gap=plan.gap)
    right = max(resistor_right, capacitor_right(rules, plan, resistor_left))
    end_pads = grow_pads(canvas, plan, pins, ends, labelled, width_of, room)
    if plan.shunt:
        shunt_left = resistor_right - plan.gap + RESISTOR_MARGIN
        # the stacks of a capacitor would meet the shunt's Metal4 pins
        if capacitor_right(rules, plan, resistor_left) + SHUNT_PIN_GAP > shunt_left:
            raise CellError(f"{plan.name}: capacitors reach over the shunt at {shunt_left:.2f} um")
        shunt, shunt_right = place_shunt(canvas, rules, template, plan.shunt, shunt_left)
        right = max(right, shunt_right + SHUNT_PIN_GAP + plan.shunt.column)

    sites = int(-(-(right + plan.right_margin) // template.site["width"]))
    unknown = sorted(set(plan.passing) - set(plan.reserved))
    if unknown:
        raise CellError(f"{plan.name}: passing tracks that the cell does not keep: {unknown}")
    width, height = template.draw(sites, tracks=tuple(plan.tracks) + tuple(plan.passing))
    router = route.Router(canvas, width, height)

    template.claim(router, width, plan.reserved)
    draw_own_tracks(canvas, router, plan, width)
    draw_signal_pins(canvas, router, signals, width)
    for placed, nets in pins.values():
        router.claim_device(placed, nets)
    for name, join in joins:
        space = route.SPACE["Metal1"] - 1e-6
        if any(join.bottom < top + space and join.top > bottom - space for bottom, top in rails):
            raise CellError(f"{plan.name}: the join of {name}, {join.height():.2f} um tall, meets a rail")
        router.claim("Metal1", "obstruction", join)
    for net, pad in end_pads:
        router.claim("Metal1", net, pad)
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
    for label, (net, box) in signals.items():
        nets.setdefault(net, []).append(("Metal2", box))
        labels.setdefault(net, []).append(label)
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
    for net in (net for net in RAILS if net in nets):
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
