import klayout.db as db
import pytest

from ecl import draw, lef, row, tables
from ecl.views import metal_layers

RULES = tables.load()
PINS = {"A": ("INPUT", "SIGNAL"), "VEE": ("INOUT", "GROUND")}


def write(tmp_path, labels=("A", "VEE"), label_on_pin=True):
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = draw.Canvas(layout, RULES, "probe")
    canvas.rect("prBoundary", db.DBox(0, 0, 4.8, 22.68), "boundary")
    canvas.pin("Metal1", "VEE", db.DBox(0, 0, 4.8, 1.2)) if "VEE" in labels else None
    canvas.rect("Metal2", db.DBox(0.83, 5, 1.09, 7))
    canvas.rect("Metal2", db.DBox(0.83, 5, 1.09, 7), "pin")
    if "A" in labels:
        x = 0.96 if label_on_pin else 3.0
        canvas.cell.shapes(canvas.index("Metal2", "pin")).insert(db.DText("A", x, 6))
    if "B" in labels:
        canvas.cell.shapes(canvas.index("Metal2", "pin")).insert(db.DText("B", 0.96, 5.5))
    canvas.rect("Metal1", db.DBox(2, 3, 3, 4))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


def test_lef_pins_and_obstruction(tmp_path):
    text = lef.cell_lef(write(tmp_path), "probe", metal_layers(RULES), PINS, site="ecl_site")
    assert "SIZE 4.800 BY 22.680" in text
    assert "PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal2 ;\n        RECT 0.830 5.000 1.090 7.000 ;" in text
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 2.000 3.000 3.000 4.000 ;\n  END" in text


def test_lef_refuses_missing_label(tmp_path):
    with pytest.raises(lef.LefError, match="no pin label for A"):
        lef.cell_lef(write(tmp_path, labels=("VEE",)), "probe", metal_layers(RULES), PINS)


def test_lef_refuses_label_off_pin(tmp_path):
    with pytest.raises(lef.LefError, match="on no Metal2 pin shape"):
        lef.cell_lef(write(tmp_path, label_on_pin=False), "probe", metal_layers(RULES), PINS)


def test_lef_refuses_unknown_label(tmp_path):
    with pytest.raises(lef.LefError, match="no pin entry: B"):
        lef.cell_lef(write(tmp_path, labels=("A", "B", "VEE")), "probe", metal_layers(RULES), PINS)


def test_lef_refuses_missing_cell(tmp_path):
    with pytest.raises(lef.LefError, match="has no cell"):
        lef.cell_lef(write(tmp_path), "other", metal_layers(RULES), PINS)


def test_site_lef():
    assert "SIZE 0.480 BY 22.680 ;" in lef.site_lef(row.load()["site"])


def test_row_template_refuses_garbled(tmp_path):
    path = tmp_path / "row.toml"
    path.write_text("[site\nwidth = 0.48\n")
    with pytest.raises(row.RowError, match="garbled"):
        row.load(path)


def test_row_template_refuses_missing(tmp_path):
    with pytest.raises(row.RowError, match="missing"):
        row.load(tmp_path / "none.toml")
    path = tmp_path / "row.toml"
    path.write_text("[site]\nwidth = 0.48\n")
    with pytest.raises(row.RowError, match="no \\[pin_grid\\]"):
        row.load(path)


def test_row_tracks_on_grid():
    template = row.load()
    pitch = template["pin_grid"]["pitch"]
    for net in row.TRACKS:
        steps = template["track"][net]["center"] / pitch
        assert abs(steps - round(steps)) < 1e-9
    assert round(template["site"]["height"] / template["site"]["core_site_height"], 9) == 6
