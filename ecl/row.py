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

    def __init__(self, layout, rules, template=None):
        self.layout = layout
        self.rules = rules
        self.row = template or load()
        self.dbu = layout.dbu
        self.site = self.row["site"]

    def um(self, value):
        return int(round(value / self.dbu))

    def index(self, name, purpose="drawing"):
        number, datatype = self.rules.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def box(self, cell, name, left, bottom, right, top, purpose="drawing"):
        shape = db.Box(self.um(left), self.um(bottom), self.um(right), self.um(top))
        cell.shapes(self.index(name, purpose)).insert(shape)
        return shape

    def pin(self, cell, name, net, left, bottom, right, top):
        self.box(cell, name, left, bottom, right, top)
        self.box(cell, name, left, bottom, right, top, "pin")
        x = self.um((left + right) / 2)
        y = self.um((bottom + top) / 2)
        cell.shapes(self.index(name, "pin")).insert(db.Text(net, db.Trans(x, y)))

    def width_of(self, sites):
        return round(sites * self.site["width"], 3)

    def draw(self, cell, sites, tracks=("VCS", "VREF", "VTT")):
        width = self.width_of(sites)
        height = self.site["height"]

        # rails
        for net, rail in self.row["rail"].items():
            if rail["edge"] == "bottom":
                self.pin(cell, rail["layer"], net, 0, 0, width, rail["width_in_cell"])
            else:
                self.pin(cell, rail["layer"], net, 0, height - rail["width_in_cell"], width, height)

        # substrate tie under VEE
        tie = self.row["substrate_tie"]
        self.box(cell, "Activ", 0, tie["activ_bottom"], width, tie["activ_top"])
        self.box(cell, "pSD", 0, tie["psd_bottom"], width, tie["psd_top"])
        size = self.rules.value("Cnt_a")
        middle = (tie["activ_bottom"] + tie["activ_top"]) / 2
        x = tie["contact_offset"]
        while x + size / 2 <= width - tie["contact_offset"] + size / 2 + 1e-9:
            self.box(cell, "Cont", x - size / 2, middle - size / 2, x + size / 2, middle + size / 2)
            x += tie["contact_pitch"]

        # bias tracks
        for net in tracks:
            track = self.row["track"][net]
            half = track["width"] / 2
            self.pin(cell, track["layer"], net, 0, track["center"] - half, width, track["center"] + half)

        self.box(cell, "prBoundary", 0, 0, width, height, "boundary")
        return width, height

    def pin_x(self, column):
        grid = self.row["pin_grid"]
        return grid["offset"] + column * grid["pitch"]

    def track(self, net):
        return self.row["track"][net]
