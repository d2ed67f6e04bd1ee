import tomllib

import klayout.db as db

from ecl.paths import TECH

TRACKS = ("VCS", "VREF", "VTT", "VDD")


class RowError(Exception):
    pass


def load(path=TECH / "row.toml"):
    try:
        with open(path, "rb") as handle:
            row = tomllib.load(handle)
    except FileNotFoundError:
        raise RowError(f"row template missing: {path}")
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"row template garbled: {path}: {error}")
    for key in ("site", "pin_grid", "rail", "substrate_tie", "track"):
        if key not in row:
            raise RowError(f"row template has no [{key}]")
    return row


class Row:
    """draws the fixed parts of a row cell: rails, substrate tie, tracks and their pins"""

    def __init__(self, canvas, template=None):
        self.canvas = canvas
        self.rules = canvas.rules
        self.row = template or load()
        self.site = self.row["site"]
        self.height = self.site["height"]

    def width_of(self, sites):
        return round(sites * self.site["width"], 3)

    def draw(self, sites, tracks=("VCS", "VREF", "VTT")):
        canvas = self.canvas
        width = self.width_of(sites)
        height = self.height

        # rails
        for net, rail in self.row["rail"].items():
            if rail["edge"] == "bottom":
                canvas.pin(rail["layer"], net, db.DBox(0, 0, width, rail["width_in_cell"]))
            else:
                canvas.pin(rail["layer"], net, db.DBox(0, height - rail["width_in_cell"], width, height))

        # substrate tie under VEE
        tie = self.row["substrate_tie"]
        inset = tie["activ_inset"]
        canvas.rect("Activ", db.DBox(inset, tie["activ_bottom"], width - inset, tie["activ_top"]))
        canvas.rect("pSD", db.DBox(0, tie["psd_bottom"], width, tie["psd_top"]))
        size = self.rules["Cnt_a"]
        middle = (tie["activ_bottom"] + tie["activ_top"]) / 2
        x = tie["contact_offset"]
        while x <= width - tie["contact_offset"] + 1e-6:
            canvas.rect("Cont", db.DBox(x - size / 2, middle - size / 2, x + size / 2, middle + size / 2))
            x += tie["contact_pitch"]

        # bias tracks
        for net in tracks:
            track = self.row["track"][net]
            half = track["width"] / 2
            canvas.pin(track["layer"], net, db.DBox(0, track["center"] - half, width, track["center"] + half))

        canvas.rect("prBoundary", db.DBox(0, 0, width, height), "boundary")
        return width, height

    def rail_center(self, net):
        rail = self.row["rail"][net]
        inside = rail["width_in_cell"]
        return inside / 2 if rail["edge"] == "bottom" else self.height - inside / 2

    def claim(self, router, width, tracks=TRACKS):
        """hands the rails and the tracks, VDD too unless left out, to a router as metal of their nets"""
        for net, rail in self.row["rail"].items():
            center, half = self.rail_center(net), rail["width_in_cell"] / 2
            router.claim(rail["layer"], net, db.DBox(0, center - half, width, center + half))
        for net in tracks:
            track = self.track(net)
            half = track["width"] / 2
            router.claim(track["layer"], net, db.DBox(0, track["center"] - half, width, track["center"] + half))

    def tiers(self):
        tiers = self.row["tiers"]
        return list(zip(tiers["heights"], tiers["flipped"]))

    def pin_x(self, column):
        grid = self.row["pin_grid"]
        return grid["offset"] + column * grid["pitch"]

    def track(self, net):
        return self.row["track"][net]
