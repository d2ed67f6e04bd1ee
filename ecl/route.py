import klayout.db as db

from ecl.draw import CUTS, STACK

# spacings kept between nets, a little above the kit's wide-metal rules (M1.e, Mn.e)
SPACE = {"Metal1": 0.24, "Metal2": 0.26, "Metal3": 0.26, "Metal4": 0.26}
VIA_PAD = 0.30
# a bus reached at one column alone is lengthened to meet the Metal3 minimum area
MIN_BUS = 0.6
LONG_PAD = 0.5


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
    def via(self, lower, net, x, y, lower_height=VIA_PAD):
        """a cut at (x, y); pads on Metal2 and Metal3 run along the layer's direction to meet the minimum area"""
        long = {"Metal2": (VIA_PAD, LONG_PAD), "Metal3": (LONG_PAD, VIA_PAD)}
        upper = STACK[STACK.index(lower) + 1]
        width, height = long.get(lower, (VIA_PAD, lower_height))
        below = self.snap(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
        width, height = long.get(upper, (VIA_PAD, VIA_PAD))
        above = self.snap(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
        self.canvas.cuts(lower, below, above)
        self.claim(lower, net, below)
        self.claim(upper, net, above)

    def xs(self, low=None, high=None):
        low = self.grid if low is None else low
        high = self.width - self.grid if high is None else high
        count = int(round((high - low) / self.grid))
        return [round(low + n * self.grid, 4) for n in range(count + 1)]

    def exit_plan(self, net, pin_layer, pin, x, target_y, width):
        """shapes that take a pin to a Metal2 riser at x reaching target_y, or None"""
        y = pin.center().y
        half = width / 2
        thin = min(VIA_PAD, pin.height())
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
            if x - half < pin.left or x + half > pin.right:
                if x > pin.center().x:
                    stub = db.DBox(pin.right - 0.1, y - thin / 2, x + half, y + thin / 2)
                else:
                    stub = db.DBox(x - half, y - thin / 2, pin.left + 0.1, y + thin / 2)
                shapes.append(("Metal2", stub))
        else:
            raise RouteError(f"{net}: pins on {pin_layer} are not routed")
        low, high = sorted((y, target_y))
        shapes.append(("Metal2", db.DBox(x - half, low - LONG_PAD / 2, x + half, high + LONG_PAD / 2)))
        if all(self.free(layer, net, box) for layer, box in shapes):
            return shapes
        return None

    def realise(self, net, pin_layer, pin, x, target_y, shapes):
        y = pin.center().y
        for layer, box in shapes:
            if abs(box.width() - VIA_PAD) < 1e-6 and box.height() <= VIA_PAD + 1e-6:
                continue
            self.draw(layer, net, box)
        if pin_layer == "Metal1":
            self.via("Metal1", net, x, y, min(VIA_PAD, pin.height()))

    def riser(self, net, pin_layer, pin, target_y, width, prefer=None):
        """picks the nearest free riser column for one pin"""
        center = pin.center().x if prefer is None else prefer
        candidates = sorted(self.xs(), key=lambda x: abs(x - center))
        for x in candidates:
            plan = self.exit_plan(net, pin_layer, pin, x, target_y, width)
            if plan:
                return x, plan
        return None

    # nets
    def to_bus(self, net, pins, bands, width=0.3):
        """joins pins with a Metal3 bus at the nearest height in bands that every pin can reach"""
        heights = sum(pin.center().y for _, pin in pins) / len(pins)
        for y in sorted(bands, key=lambda band: (sum(abs(band - pin.center().y) for _, pin in pins), abs(band - heights))):
            plans = []
            for pin_layer, pin in pins:
                found = self.riser(net, pin_layer, pin, y, width)
                if not found:
                    break
                plans.append((pin_layer, pin, found))
                # claim the riser now, so that the next pin of another column sees it
                x, shapes = found
                for layer, box in shapes:
                    self.claim(layer, net, box)
            else:
                xs = [x for _, _, (x, _) in plans]
                left, right = min(xs) - LONG_PAD / 2, max(xs) + LONG_PAD / 2
                if right - left < MIN_BUS:
                    left = min(left, self.width - MIN_BUS)
                    right = left + MIN_BUS
                bus = db.DBox(left, y - width / 2, right, y + width / 2)
                if self.free("Metal3", net, bus):
                    self._unclaim(net, plans)
                    for pin_layer, pin, (x, shapes) in plans:
                        self.realise(net, pin_layer, pin, x, y, shapes)
                        self.via("Metal2", net, x, y)
                    self.draw("Metal3", net, bus)
                    return bus
            self._unclaim(net, plans)
        raise RouteError(f"{net}: no bus height reaches every pin of {[box for _, box in pins]}")

    def to_track(self, net, pins, track_layer, track_y, width=0.3):
        """joins each pin to a rail on Metal1 or a track on Metal3 that runs across the cell"""
        for pin_layer, pin in pins:
            found = self.riser(net, pin_layer, pin, track_y, width)
            if not found:
                raise RouteError(f"{net}: pin at {pin} reaches no riser to {track_y}")
            x, shapes = found
            self.realise(net, pin_layer, pin, x, track_y, shapes)
            self.via("Metal1" if track_layer == "Metal1" else "Metal2", net, x, track_y)

    def _unclaim(self, net, plans):
        drop = {id(box) for _, _, (_, shapes) in plans for _, box in shapes}
        for layer in self.shapes:
            self.shapes[layer] = [(owner, box) for owner, box in self.shapes[layer] if id(box) not in drop]
