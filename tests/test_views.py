import subprocess
import sys

import klayout.db as db
import pytest

from ecl import cell, draw, lef, row, tables, views
from ecl.paths import ROOT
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


# the cell list and the contract of a layout script

CASES = ROOT / "tests" / "cases"


def test_cells_in_order_and_row_cells_without_blocks():
    assert views.cells(CASES / "layout_cells.toml") == ["cell_one", "cell_block", "cell_two"]
    assert views.cells(CASES / "layout_cells.toml", row_only=True) == ["cell_one", "cell_two"]


def test_logic_cells_are_those_without_a_bench_in_place_of_logic():
    assert views.cells(CASES / "layout_cells.toml", logic_only=True) == ["cell_one", "cell_block"]
    assert views.cells(CASES / "layout_cells.toml", row_only=True, logic_only=True) == ["cell_one"]


@pytest.mark.parametrize("name, message", [("layout_none.toml", "no such file"), ("layout_cells_garbled.toml", "Expected"),
                                           ("layout_cells_no_library.toml", "no \\[library\\] cells"),
                                           ("layout_cells_not_a_list.toml", "no \\[library\\] cells"),
                                           ("layout_cells_row_not_bool.toml", "row = 'no'")])
def test_a_missing_or_garbled_cell_list_is_refused(name, message):
    with pytest.raises(views.ViewError, match=message):
        views.cells(CASES / name)


def make(config):
    """the cell lists that make reads from config"""
    show = "show: ; @echo $(CELLS) / $(ROW_CELLS)"
    # make under make prints the folders it enters unless told not to
    return subprocess.run(["make", "--no-print-directory", "--eval", show, "show", f"CELL_CONFIG={config}",
                           f"PYTHON={sys.executable}"], cwd=ROOT, capture_output=True, text=True)


def test_make_reads_the_cell_list():
    done = make(CASES / "layout_cells.toml")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["cell_one", "cell_block", "cell_two", "/", "cell_one", "cell_two"]


@pytest.mark.parametrize("name", ["layout_none.toml", "layout_cells_no_library.toml"])
def test_make_stops_without_a_cell_list(name):
    done = make(CASES / name)
    assert done.returncode != 0
    assert "no cell list" in done.stderr


def test_every_listed_cell_has_a_script_of_its_row_kind():
    rows = views.cells(row_only=True)
    for name in views.cells():
        assert views.script(name).row == (name in rows), name


@pytest.mark.parametrize("name, message", [("layout_none", "no layout script"), ("layout_no_cell", "gives no CELL"),
                                           ("layout_garbled_pins", "pin A is \\('IN', 'SIGNAL'\\)"),
                                           ("layout_other_name", "draws ecl_other")])
def test_a_script_without_its_contract_is_refused(name, message):
    with pytest.raises(views.ViewError, match=message):
        views.script(name, CASES)


SUPPLIES = {"VCC": ("INOUT", "POWER"), "VEE": ("INOUT", "GROUND")}


@pytest.mark.parametrize("changes, message", [
    ({"name": "Bad Name"}, "no cell name"),
    ({"pins": {}}, "pins must map"),
    ({"pins": {**SUPPLIES, "A": ("INPUT",)}}, "pin A is"),
    ({"pins": {**SUPPLIES, "A": ("INPUT", "DATA")}}, "pin A is"),
    ({"pins": {"VCC": ("INOUT", "POWER")}}, "pins VCC and VEE"),
    ({"row": "yes"}, "row is 'yes'"),
    ({"obstruct": {"Metal9": []}}, "obstruct"),
    ({"plan": "plan"}, "neither a Plan"),
])
def test_a_garbled_script_entry_is_refused(changes, message):
    entry = {"name": "probe", "pins": SUPPLIES, "plan": lambda: None, **changes}
    with pytest.raises(cell.CellError, match=message):
        cell.Script(**entry)


def test_a_plan_function_must_give_the_cell_plan():
    with pytest.raises(cell.CellError, match="gave NoneType"):
        cell.Script("probe", SUPPLIES, lambda: None).make_plan()
    bias = views.script("ecl_bias")
    with pytest.raises(cell.CellError, match="draws ecl_bias"):
        cell.Script("probe", SUPPLIES, bias.plan).make_plan()
    assert cell.Script("ecl_bias", SUPPLIES, lambda: bias.plan).make_plan() is bias.plan


def test_lef_takes_the_pins_of_the_script(tmp_path):
    found = views.script("ecl_buf_conv_p1")
    gds = tmp_path / "ecl_buf_conv_p1.gds"
    found.draw(gds)
    out = tmp_path / "ecl_buf_conv_p1.lef"
    views.write_cell("ecl_buf_conv_p1", gds, out)
    text = out.read_text()
    assert "  CLASS CORE ;\n" in text and "  SITE ecl_site ;" in text
    for port, (direction, use) in found.pins.items():
        assert f"  PIN {port}\n    DIRECTION {direction} ;\n    USE {use} ;" in text
