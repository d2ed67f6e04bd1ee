import importlib

import klayout.db as db
import pytest

from ecl import cell, design, row, tables
from ecl.paths import ROOT
from plans import compare, either_side, schematic, way

RULES = tables.load()
TEMPLATE = row.load()
DENSITY = TEMPLATE["current_density"]
MODULES = {name: importlib.import_module(f"layout.{name}") for name in ("ecl_buf_conv_p1", "ecl_buf_conv_p3")}


def text(name):
    return (ROOT / "cdl" / f"{name}.cdl").read_text()


@pytest.mark.parametrize("name", MODULES)
def test_layout_takes_the_schematic(name):
    compare(MODULES[name].plan(), text(name))


EDITS = [
    ("ecl_buf_conv_p1", "XQS src VCS es VEE npn13G2 Nx=1", "XQS src VCS es VEE npn13G2 Nx=2"),
    ("ecl_buf_conv_p1", "XRLEV tail src VEE rppd w=0.5u l=12.96u", "XRLEV tail src VEE rppd w=0.5u l=12.9u"),
    ("ecl_buf_conv_p1", "XFY VCC nr Y VEE", "XFY VCC na Y VEE"),
    ("ecl_buf_conv_p1", "XRPY Y VEE VEE rppd w=0.5u", "XRPY Y_N VEE VEE rppd w=0.5u"),
    ("ecl_buf_conv_p3", "XQA ca A tail VEE npn13G2 Nx=3", "XQA ca A tail VEE npn13G2 Nx=2"),
    ("ecl_buf_conv_p3", "XRCR VCC nr VEE rppd w=2u", "XRCR VCC nr VEE rppd w=1u"),
    ("ecl_buf_conv_p3", "XKR nr VCC cr VEE", "XKR cr VCC nr VEE"),
    ("ecl_buf_conv_p3", "XRE es VEE VEE rppd w=2u l=2.36u", "XRE es VEE VEE rppd w=2u l=2.4u"),
]


@pytest.mark.parametrize("name, old, new", EDITS)
def test_a_changed_schematic_is_caught(name, old, new):
    original = text(name)
    assert old in original
    changed = original.replace(old, new, 1)
    with pytest.raises(AssertionError, match="differ"):
        compare(MODULES[name].plan(), changed)
    # and the script follows the change
    compare(MODULES[name].plan(changed), changed)


@pytest.mark.parametrize("name", MODULES)
def test_a_device_left_out_of_the_placement_is_refused(name):
    changed = text(name).replace(f".ENDS {name}", f"XQNEW a b c VEE npn13G2 Nx=1\n.ENDS {name}")
    with pytest.raises(cell.CellError, match="not placed \\['QNEW'\\]"):
        MODULES[name].plan(changed)


@pytest.mark.parametrize("name", MODULES)
def test_a_device_missing_from_the_schematic_is_refused(name):
    changed = "\n".join(line for line in text(name).splitlines() if not line.startswith("XRPN "))
    with pytest.raises(cell.CellError, match="no XRPN"):
        MODULES[name].plan(changed)


# sizes the schematic had before the layout, kept within 0.2 % in value
FORMER = {("ecl_buf_conv_p3", "XRPY"): (2.0, 62.19), ("ecl_buf_conv_p3", "XRPN"): (2.0, 62.19)}


@pytest.mark.parametrize("name, device", FORMER)
def test_resized_resistors_keep_their_values(name, device):
    sizes = schematic(text(name), name)[device][2]
    assert design.rppd_ohm(sizes["w"], sizes["l"]) == pytest.approx(design.rppd_ohm(*FORMER[name, device]), rel=2e-3)


# the drawn cells

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    found = {}
    for name, module in MODULES.items():
        plan = module.plan()
        path = tmp_path_factory.mktemp(name) / f"{name}.gds"
        layout = cell.build(plan, path)
        found[name] = (plan, layout)
    return found


def region(layout, layer, purpose="drawing"):
    index = layout.find_layer(*RULES.layer(layer, purpose))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def signal_pins(layout):
    """Metal2 pin shapes by label, in um"""
    top = layout.top_cell()
    index = layout.find_layer(*RULES.layer("Metal2", "pin"))
    shapes = db.Region(top.shapes(index)).merged()
    found = {}
    for text in top.shapes(index).each(db.Shapes.STexts):
        hit = shapes.interacting(db.Region(db.Box(text.text.trans.disp, text.text.trans.disp).enlarged(1, 1)))
        found[text.text.string] = hit.bbox().to_dtype(layout.dbu)
    return found


@pytest.mark.parametrize("name", MODULES)
def test_signal_pins_sit_on_the_grid_with_free_metal_above(built, name):
    plan, layout = built[name]
    pins = signal_pins(layout)
    assert set(pins) == {"A", "Y", "Y_N"}
    grid = TEMPLATE["pin_grid"]
    outline = layout.top_cell().dbbox()
    metal3 = region(layout, "Metal3")
    metal4 = region(layout, "Metal4")
    for net, pin in pins.items():
        steps = (pin.center().x - grid["offset"]) / grid["pitch"]
        assert abs(steps - round(steps)) < 1e-6, net
        assert pin.width() == pytest.approx(grid["width"]), net
        assert outline.contains(pin.p1) and outline.contains(pin.p2), net
        # at least five Metal3 heights of the routing pitch over the pin, clear of the cell's Metal3
        assert pin.height() >= 5 * grid["pitch"], net
        keep = db.DBox(pin.center().x - cell.SIGNAL_KEEP, pin.bottom, pin.center().x + cell.SIGNAL_KEEP, pin.top)
        assert metal3.interacting(db.Region(keep.to_itype(layout.dbu))).is_empty(), net
    assert metal4.is_empty()


@pytest.mark.parametrize("name", MODULES)
def test_vtt_passes_through(built, name):
    plan, layout = built[name]
    track = TEMPLATE["track"]["VTT"]
    width = layout.top_cell().dbbox().width()
    box = db.DBox(0, track["center"] - track["width"] / 2, width, track["center"] + track["width"] / 2)
    vtt = region(layout, "Metal3").interacting(db.Region(box.to_itype(layout.dbu)).sized(-10))
    assert vtt.merged().count() == 1
    assert vtt.merged().bbox().to_dtype(layout.dbu) == box
    assert region(layout, "Via2").interacting(vtt).is_empty()
    assert region(layout, "Via3").interacting(vtt).is_empty()


# wire widths against the currents they were sized for

@pytest.mark.parametrize("name", MODULES)
def test_every_way_carries_its_current(built, name):
    plan, _ = built[name]
    assert MODULES[name].shortfalls(plan.wiring) == []


@pytest.mark.parametrize("name, label", [("ecl_buf_conv_p1", "FY.c"), ("ecl_buf_conv_p1", "QA.c"),
                                         ("ecl_buf_conv_p3", "RPY.minus"), ("ecl_buf_conv_p3", "FN.c"),
                                         ("ecl_buf_conv_p3", "KR.e")])
def test_a_current_just_past_a_way_is_caught(built, name, label):
    plan, _ = built[name]
    module = MODULES[name]
    limit = cell.carries(name, way(plan, label), DENSITY) / module.MARGIN
    device = label.split(".")[0]
    below, past = either_side(module, plan.wiring, device, limit)
    assert not [line for line in below if line.startswith(label)]
    assert [line for line in past if line.startswith(label)]


@pytest.mark.parametrize("name, device, count", [("ecl_buf_conv_p1", "RPY", 1), ("ecl_buf_conv_p3", "RPY", 3),
                                                 ("ecl_buf_conv_p3", "RCA", 6)])
def test_contacts_just_past_are_caught(built, name, device, count):
    plan, _ = built[name]
    module = MODULES[name]
    assert plan.wiring["contacts"][f"{device}.plus"] == plan.wiring["contacts"][f"{device}.minus"] == count
    limit = count * DENSITY["contact_ma"] / module.MARGIN
    below, past = either_side(module, plan.wiring, device, limit)
    assert not [line for line in below if line.startswith("contacts")]
    assert [line for line in past if line.startswith(f"contacts of {device}.plus: {count} for")]


def test_the_pads_of_the_follower_resistors_hold_two_rows_of_cuts(built):
    plan, layout = built["ecl_buf_conv_p3"]
    via1 = region(layout, "Via1")
    for label in MODULES["ecl_buf_conv_p3"].PADS:
        entry = way(plan, label)
        assert entry["box"].height() == pytest.approx(0.9)
        assert via1.interacting(db.Region(entry["box"].to_itype(layout.dbu))).count() == entry["cuts"][0] == 4
    assert plan.wiring["joins"]["RPY"] == pytest.approx(0.9)


# the pieces that the buffers brought into the cell builder

def probe(**changes):
    base = dict(name="probe", tiers=[[("Q1", 1, "a", "b", "c"), ("Q2", 1, "a", "b", "c")], [("Q3", 1, "a", "b", "c")]],
                resistors=[("R1", 0.5, 2.0, "c", "VEE")], capacitors=[], spots={}, bands=MODULES["ecl_buf_conv_p1"].BANDS,
                tracks=(), reserved=())
    base.update(changes)
    return cell.Plan(**base)


@pytest.mark.parametrize("signals, message", [({"a": (2, 3.0)}, "not \\(column, bottom, top\\)"),
                                              ({"a": (2.0, 3.0, 5.0)}, "column 2.0"),
                                              ({"a": (2, 5.0, 3.0)}, "from 5.0 to 3.0"),
                                              ({"nonet": (2, 3.0, 5.0)}, "net of no device"),
                                              ({"VEE": (2, 3.0, 5.0)}, "rail or a track"),
                                              ({"a": (1, 3.0, 5.0)}, "too near the cell's side")])
def test_a_garbled_signal_pin_is_refused(signals, message):
    with pytest.raises(cell.CellError, match=message):
        cell.build(probe(signals=signals))


def test_a_passing_track_must_be_kept():
    with pytest.raises(cell.CellError, match="passing tracks"):
        cell.build(probe(passing=("VTT",)))
    layout = cell.build(probe(passing=("VTT",), reserved=("VTT",)))
    assert not region(layout, "Metal3", "pin").is_empty()


def test_a_stack_too_tall_for_the_row_is_refused():
    longest = cell.longest_resistor(RULES, row.Row(cell.draw.Canvas(db.Layout(), RULES, "probe")))
    half = RULES.snap(longest / 2)
    with pytest.raises(cell.CellError, match="too tall"):
        cell.build(probe(resistors=[[("R1", 0.5, half, "c", "VEE"), ("R2", 0.5, half, "a", "VEE")]]))
    cell.build(probe(resistors=[[("R1", 0.5, half - 1.0, "c", "VEE"), ("R2", 0.5, half - 1.0, "a", "VEE")]]))


def test_a_shelf_needs_a_second_tier_and_pads_a_taller_way():
    with pytest.raises(cell.CellError, match="more than one tier"):
        cell.build(probe(tiers=[[("Q1", 1, "a", "b", "c")]], shelf=[("R2", 0.5, 2.0, "a", "VCC")]))
    with pytest.raises(cell.CellError, match="no resistor end"):
        cell.build(probe(pads=("R9.plus",)))
    with pytest.raises(cell.CellError, match="no taller than its pin"):
        cell.build(probe(pads=("R1.plus",)))


def test_a_turned_resistor_must_be_placed():
    with pytest.raises(cell.CellError, match="turned names no placed resistor"):
        MODULES["ecl_buf_conv_p1"].buffer("ecl_buf_conv_p1", ["RCA"], ["RCR"], {}, turned=("RNONE",))
