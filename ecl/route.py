import klayout.db as db

from ecl.draw import CUTS, STACK

# spacings kept between nets, a little above the kit's wide-metal rules (M1.e, Mn.e)
SPACE = {"Metal1": 0.24, "Metal2": 0.26, "Metal3": 0.26, "Metal4": 0.26}
VIA_PAD = 0.30
WIDTH = 0.3
# a bus reached at one column alone is lengthened to meet the Metal3 minimum area
MIN_BUS = 0.6
LONG_PAD = 0.5
# a strap over a Metal1 pin reaches this far either side of the pin's centre line, to enclose its Via1 row
STRAP_HALF = 0.1
# pads of one net closer than this may put their cuts closer than the kit's via space (V2.b), unless
# they are the same pad
PAD_CLEAR = 0.2


class RouteError(Exception):
    pass


class Router:
    """pin-to-bus routing: a Metal1 or Metal2 stub from each pin, a Metal2 riser, and a Metal3 bus"""

    def __init__(self, canvas, width, height, grid=0.24):
        self.canvas = canvas
        self.width = width
        self.height = height
        self.grid = grid
        self.shapes = {layer: [] for layer in SPACE}
        # per pin: the narrowest metal of each layer and the cut counts on its way to a bus, rail or
        # track, the bus's width as its Metal3, and the layer of the rail or track it lands on
        self.report = []
        self.straps = {}
        # via pads drawn, and those of the bus being tried, as (layer, net, box)
        self.pads = []
        self.planned = []

    # occupancy
    def claim(self, layer, net, box):
        self.shapes[layer].append((net, box))

    def claim_device(self, placed, nets, other="obstruction"):
        """records the metal of a placed device; pins take their nets, the rest blocks every net"""
        layout = self.canvas.layout
        cell = layout.cell(placed.instance.cell_index)
        trans = placed.instance.dcplx_trans
        for layer in SPACE:
            index = layout.find_layer(*self.canvas.rules.layer(layer))
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            for polygon in region.each():
                box = trans * polygon.bbox().to_dtype(layout.dbu)
                owner = other
                for terminal, shapes in placed.pins.items():
                    if any(pin_layer == layer and pin.overlaps(box) for pin_layer, pin in shapes):
                        owner = nets.get(terminal, other)
                self.claim(layer, owner, box)

    def free(self, layer, net, box):
        space = SPACE[layer]
        grown = box.enlarged(space - 1e-4, space - 1e-4)
        for owner, other in self.shapes[layer]:
            if owner != net and grown.overlaps(other):
                return False
        return box.left >= 0 and box.right <= self.width and box.bottom >= 0 and box.top <= self.height

    def snap(self, box):
        grid = self.canvas.rules.grid
        return db.DBox(*(round(round(value / grid) * grid, 4) for value in (box.left, box.bottom, box.right, box.top)))

    def draw(self, layer, net, box):
        box = self.snap(box)
        self.canvas.rect(layer, box)
        self.claim(layer, net, box)

    # pieces
    def pads_at(self, lower, x, y, lower_height=VIA_PAD, size=0.0, across=None):
        """the pads of a via at (x, y) on lower and the metal above, as via draws them"""
        long = {"Metal2": (VIA_PAD, LONG_PAD), "Metal3": (LONG_PAD, VIA_PAD)}
        upper = STACK[STACK.index(lower) + 1]
        found = []
        least = ((lower, long.get(lower, (VIA_PAD, lower_height))), (upper, long.get(upper, (VIA_PAD, VIA_PAD))))
        for layer, (width, height) in least:
            width, height = max(width, size), max(height, size)
            if across is not None:
                height = min(height, across)
            found.append((layer, self.snap(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))))
        return found

    def pads_clear(self, net, pads):
        """whether new pads keep their cuts clear of the other pads of their net"""
        for layer, box in pads:
            grown = box.enlarged(PAD_CLEAR - 1e-4, PAD_CLEAR - 1e-4)
            for other_layer, owner, other in self.pads + self.planned:
                if other_layer == layer and owner == net and _key(other) != _key(box) and grown.overlaps(other):
                    return False
        return True

    def via(self, lower, net, x, y, lower_height=VIA_PAD, size=0.0, across=None):
        """cuts at (x, y) in pads at least size square, or size wide and across tall where across is
        given (a rail); pads on Metal2 and Metal3 run along the layer's direction to meet the minimum
        area; returns the number of cuts"""
        (_, below), (upper, above) = self.pads_at(lower, x, y, lower_height, size, across)
        count = self.canvas.cuts(lower, below, above)
        self.claim(lower, net, below)
        self.claim(upper, net, above)
        self.pads += [(lower, net, below), (upper, net, above)]
        return count

    def lift(self, net, pin, width):
        """covers a Metal1 pin with a Metal2 strap at least width tall and a row of Via1 along the pin,
        so that a wide net leaves the pin on Metal2; returns the strap"""
        y = pin.center().y
        height = max(width, 2 * STRAP_HALF)
        bottoms = (y - STRAP_HALF, y + STRAP_HALF - height, y - height / 2)
        # a pin as tall as the strap takes it centred, with every row of cuts it holds
        if pin.height() >= height - 1e-9:
            bottoms = (y - height / 2,)
        for bottom in bottoms:
            strap = self.snap(db.DBox(pin.left, bottom, pin.right, bottom + height))
            if self.free("Metal2", net, strap):
                self.straps[_key(strap)] = self.canvas.cuts("Metal1", pin & strap, strap)
                self.claim("Metal2", net, strap)
                return strap
        raise RouteError(f"{net}: no room for a Metal2 strap {height:.2f} um tall over the pin at {pin}")

    def xs(self, low=None, high=None):
        low = self.grid if low is None else low
        high = self.width - self.grid if high is None else high
        count = int(round((high - low) / self.grid))
        return [round(low + n * self.grid, 4) for n in range(count + 1)]

    def exit_plan(self, net, pin_layer, pin, x, target_y, width, across=None, lands="Metal2", reach=None):
        """shapes that take a pin to a Metal2 riser at x reaching target_y, or None; a riser to a rail
        ends inside it, across being the rail's width, lands names the metal below the via at target_y,
        and a pad that sticks out further than reach either side of the bus or track must be free"""
        y = pin.center().y
        half = width / 2
        thin = min(VIA_PAD, pin.height())
        pad = max(LONG_PAD, width) / 2
        if across is not None:
            pad = min(pad, across / 2)
        shapes = []
        if pin_layer == "Metal1":
            if x - VIA_PAD / 2 < pin.left or x + VIA_PAD / 2 > pin.right:
                if x > pin.center().x:
                    stub = db.DBox(pin.right - 0.1, y - thin / 2, x + VIA_PAD / 2, y + thin / 2)
                else:
                    stub = db.DBox(x - VIA_PAD / 2, y - thin / 2, pin.left + 0.1, y + thin / 2)
                shapes.append(("Metal1", stub))
            shapes.append(("Metal1", db.DBox(x - VIA_PAD / 2, y - thin / 2, x + VIA_PAD / 2, y + thin / 2)))
            shapes.append(("Metal2", db.DBox(x - VIA_PAD / 2, y - LONG_PAD / 2, x + VIA_PAD / 2, y + LONG_PAD / 2)))
        elif pin_layer == "Metal2":
            thin = min(max(VIA_PAD, width), pin.height())
            if x - half < pin.left or x + half > pin.right:
                if x > pin.center().x:
                    stub = db.DBox(pin.right - 0.1, y - thin / 2, x + half, y + thin / 2)
                else:
                    stub = db.DBox(x - half, y - thin / 2, pin.left + 0.1, y + thin / 2)
                shapes.append(("Metal2", stub))
        else:
            raise RouteError(f"{net}: pins on {pin_layer} are not routed")
        low, high = sorted((y, target_y))
        shapes.append(("Metal2", db.DBox(x - half, low - pad, x + half, high + pad)))
        if not all(self.free(layer, net, box) for layer, box in shapes):
            return None
        pads = self.pads_at(lands, x, target_y, size=width, across=across)
        if not self.pads_clear(net, pads):
            return None
        if reach is not None:
            out = [(layer, box) for layer, box in pads
                   if box.bottom < target_y - reach - 1e-6 or box.top > target_y + reach + 1e-6]
            if not all(self.free(layer, net, box) for layer, box in out):
                return None
        return shapes

    def realise(self, net, pin_layer, pin, x, target_y, shapes, label=None):
        """draws the way from a pin to its riser and returns its entry in the report"""
        y = pin.center().y
        entry = {"net": net, "pin": label, "box": pin, "metal": {}, "cuts": []}
        riser = shapes[-1][1]
        for layer, box in shapes:
            # stubs and the Metal1 pad carry the current along x, the riser along y; the Metal2 pad
            # of a Metal1 pin lies inside the riser
            if box is riser or layer == pin_layer:
                across = box.width() if box is riser else box.height()
                entry["metal"][layer] = min(entry["metal"].get(layer, across), across)
            if abs(box.width() - VIA_PAD) < 1e-6 and box.height() <= VIA_PAD + 1e-6:
                continue
            self.draw(layer, net, box)
        if pin_layer == "Metal1":
            entry["cuts"].append(self.via("Metal1", net, x, y, min(VIA_PAD, pin.height())))
        elif _key(pin) in self.straps:
            entry["metal"]["Metal2"] = min(entry["metal"]["Metal2"], pin.height())
            entry["cuts"].append(self.straps[_key(pin)])
        self.report.append(entry)
        return entry

    def riser(self, net, pin_layer, pin, target_y, width, prefer=None, across=None, lands="Metal2", reach=None):
        """picks the nearest free riser column for one pin"""
        center = pin.center().x if prefer is None else prefer
        candidates = sorted(self.xs(), key=lambda x: abs(x - center))
        for x in candidates:
            plan = self.exit_plan(net, pin_layer, pin, x, target_y, width, across, lands, reach)
            if plan:
                return x, plan
        return None

    # nets
    def to_bus(self, net, pins, bands, width=WIDTH, labels=None, widths=None):
        """joins pins with a Metal3 bus at the nearest height in bands that every pin can reach; the
        bus is width wide, each pin's riser and stubs as wide as in widths (width by default), and
        their cuts fill pads of that size"""
        labels = labels or [None] * len(pins)
        widths = widths or [width] * len(pins)
        heights = sum(pin.center().y for _, pin in pins) / len(pins)
        for y in sorted(bands, key=lambda band: (sum(abs(band - pin.center().y) for _, pin in pins), abs(band - heights))):
            plans = []
            for (pin_layer, pin), size in zip(pins, widths):
                found = self.riser(net, pin_layer, pin, y, size, reach=width / 2)
                if not found:
                    break
                plans.append((pin_layer, pin, found))
                # claim the riser and its pads now, so that the next pin sees them
                x, shapes = found
                for layer, box in shapes:
                    self.claim(layer, net, box)
                self.planned += [(layer, net, box) for layer, box in self.pads_at("Metal2", x, y, size=size)]
            else:
                # the bus covers the Metal3 pad of each via
                ends = [(x - max(LONG_PAD, size) / 2, x + max(LONG_PAD, size) / 2) for (_, _, (x, _)), size in zip(plans, widths)]
                left, right = min(a for a, _ in ends), max(b for _, b in ends)
                if right - left < MIN_BUS:
                    left = min(left, self.width - MIN_BUS)
                    right = left + MIN_BUS
                bus = db.DBox(left, y - width / 2, right, y + width / 2)
                if self.free("Metal3", net, bus):
                    self._unclaim(net, plans)
                    self.planned = []
                    for (pin_layer, pin, (x, shapes)), label, size in zip(plans, labels, widths):
                        entry = self.realise(net, pin_layer, pin, x, y, shapes, label)
                        entry["cuts"].append(self.via("Metal2", net, x, y, size=size))
                        entry["metal"]["Metal3"] = width
                    self.draw("Metal3", net, bus)
                    return bus
            self._unclaim(net, plans)
            self.planned = []
        raise RouteError(f"{net}: no bus height reaches every pin of {[box for _, box in pins]}")

    def to_track(self, net, pins, track_layer, track_y, width=WIDTH, labels=None, across=None):
        """joins each pin to a rail on Metal1 or a track on Metal3 that runs across the cell, across
        wide; a way wider than a rail ends in pads as wide as the way and as tall as the rail, and a
        pad that sticks out of a track must be free"""
        reach = None if across is None else across / 2
        if across is not None and (width <= across or track_layer != "Metal1"):
            across = None
        for (pin_layer, pin), label in zip(pins, labels or [None] * len(pins)):
            lands = "Metal1" if track_layer == "Metal1" else "Metal2"
            found = self.riser(net, pin_layer, pin, track_y, width, across=across, lands=lands, reach=reach)
            if not found:
                raise RouteError(f"{net}: pin at {pin} reaches no riser to {track_y}")
            x, shapes = found
            entry = self.realise(net, pin_layer, pin, x, track_y, shapes, label)
            entry["cuts"].append(self.via(lands, net, x, track_y, size=width, across=across))
            entry["onto"] = track_layer

    def _unclaim(self, net, plans):
        drop = {id(box) for _, _, (_, shapes) in plans for _, box in shapes}
        for layer in self.shapes:
            self.shapes[layer] = [(owner, box) for owner, box in self.shapes[layer] if id(box) not in drop]


def _key(box):
    return (round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))
