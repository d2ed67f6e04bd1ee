import importlib

import klayout.db as db
import pytest

from ecl import cell, draw, row, tables
from ecl.paths import ROOT
from plans import compare, either_side, way

CDL = ROOT / "cdl" / "ecl_vtt.cdl"
RULES = tables.load()
DENSITY = row.load()["current_density"]
vtt = importlib.import_module("layout.ecl_vtt")


def test_layout_takes_the_schematic():
    compare(vtt.plan(), CDL.read_text())


EDITS = [
    ("XQSU c1a st t1 VEE npn13G2 Nx=2", "XQSU c1a st t1 VEE npn13G2 Nx=3"),
    ("XQSH6 VTT sbb VEE VEE npn13G2 Nx=4", "XQSH6 VTT sbb VEE VEE npn13G2 Nx=3"),
    ("XRT1 t1 VEE VEE rppd w=0.5u l=", "XRT1 t1 VEE VEE rppd w=0.5u l=1"),
    ("XRPU VCC dc VEE rppd w=1u", "XRPU VCC dc VEE rppd w=0.5u"),
    ("XQDSU2 su su VTT VEE", "XQDSU2 su su dc VEE"),
    ("XCM1 sb VTT cap_cmim w=49u", "XCM1 sb VTT cap_cmim w=48u"),
    ("XCD1 VTT VEE cap_cmim w=25u l=16u", "XCD1 VTT VEE cap_cmim w=25u l=15u"),
    ("XQD dc sb sbb VEE", "XQD dc sbb sb VEE"),
]


@pytest.mark.parametrize("old, new", EDITS)
def test_a_changed_schematic_is_caught(old, new):
    text = CDL.read_text()
    assert old in text
    changed = text.replace(old, new, 1)
    with pytest.raises(AssertionError, match="differ"):
        compare(vtt.plan(), changed)
    # and the layout script follows the change
    compare(vtt.plan(changed), changed)


def test_a_device_left_out_of_the_placement_is_refused():
    text = CDL.read_text().replace(".ENDS ecl_vtt", "XQNEW a b c VEE npn13G2 Nx=1\n.ENDS ecl_vtt")
    with pytest.raises(cell.CellError, match="not placed"):
        vtt.plan(text)


def test_a_device_missing_from_the_schematic_is_refused():
    text = "\n".join(line for line in CDL.read_text().splitlines() if not line.startswith("XQSH6 "))
    with pytest.raises(cell.CellError, match="no XQSH6"):
        vtt.plan(text)


def test_a_size_without_its_unit_is_refused():
    old = "XRST VTT VEE VEE rppd w=1u"
    assert old in CDL.read_text()
    text = CDL.read_text().replace(old, "XRST VTT VEE VEE rppd w=1")
    with pytest.raises(cell.CellError, match="XRST"):
        vtt.plan(text)


def test_long_resistors_split_into_pieces_that_fit():
    template = row.Row(draw.Canvas(db.Layout(), RULES, "probe"))
    longest = cell.longest_resistor(RULES, template)
    assert 18.8 <= longest < template.height
    assert cell.pieces(RULES, longest, longest) == [longest]
    just_past = cell.pieces(RULES, longest + RULES.grid, longest)
    assert len(just_past) == 2
    for length in (longest + RULES.grid, 35.43, 58.11, 46.44):
        parts = cell.pieces(RULES, length, longest)
        assert sum(parts) == pytest.approx(length, abs=1e-6)
        assert max(parts) <= longest and max(parts) - min(parts) <= RULES.grid + 1e-9
        assert all(RULES.on_grid(part) for part in parts)


# current path of the shunt

def metal4_pins(path, name):
    """Metal4 pin shapes by label, as boxes in um"""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    index = layout.find_layer(*RULES.layer("Metal4", "pin"))
    if top is None or index is None:
        raise ValueError(f"{path}: no {name} or no Metal4 pins")
    shapes = db.Region(top.shapes(index)).merged()
    found = {}
    for text in top.shapes(index).each(db.Shapes.STexts):
        hit = shapes.interacting(db.Region(db.Box(text.text.trans.disp, text.text.trans.disp).enlarged(1, 1)))
        if hit.count() != 1:
            raise ValueError(f"{path}: label {text.text.string} on {hit.count()} Metal4 pin shapes")
        found[text.text.string] = hit.bbox().to_dtype(layout.dbu)
    return found


def carries_ma(box):
    """what a Metal4 shape carries in its narrower direction"""
    return min(box.width(), box.height()) * DENSITY["Metal4_ma_per_um"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    plan = vtt.plan()
    path = tmp_path_factory.mktemp("vtt") / "ecl_vtt.gds"
    cell.build(plan, path)
    return plan, path


def test_metal4_pins_carry_the_shunt_current(built):
    plan, path = built
    pins = metal4_pins(path, "ecl_vtt")
    assert set(pins) == {"VTT", "VEE"}
    for net in ("VTT", "VEE"):
        assert carries_ma(pins[net]) >= vtt.SHUNT_MA, net
    assert pins["VEE"].left > pins["VTT"].right


def test_strips_and_vias_carry_the_shunt_current(built):
    plan, _ = built
    report = plan.shunt.report
    hbts = sum(len(tier) for tier in plan.shunt.tiers)
    each = vtt.SHUNT_MA / hbts
    assert sum(run["hbts"] for run in report["runs"] if run["net"] == "VTT") == hbts
    assert sum(run["hbts"] for run in report["runs"] if run["net"] == "VEE") == hbts
    assert min(report["bars"]) * DENSITY["via_ma"] >= each
    for run in report["runs"]:
        current = run["hbts"] * each
        assert min(run["Via2"], run["Via3"]) * DENSITY["via_ma"] >= current, run
        # emitters run sideways to their pin on Metal2 and Metal3 together
        if run["net"] == "VEE":
            assert (run["Metal2"] + sum(run["Metal3"])) * DENSITY["Metal2_ma_per_um"] >= current, run


def probe(tmp_path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = draw.Canvas(layout, RULES, "probe")
    for net, box in boxes.items():
        canvas.pin("Metal4", net, box)
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("box", [db.DBox(0, 0, 13.9, 20), db.DBox(0, 0, 20, 13.9)])
def test_a_narrow_pin_falls_short_either_way(tmp_path, box):
    pins = metal4_pins(probe(tmp_path, {"VEE": box}), "probe")
    assert carries_ma(pins["VEE"]) < vtt.SHUNT_MA


def test_a_pin_of_the_full_width_is_enough(tmp_path):
    pins = metal4_pins(probe(tmp_path, {"VEE": db.DBox(0, 0, 14.0, 20)}), "probe")
    assert carries_ma(pins["VEE"]) >= vtt.SHUNT_MA


def test_a_layout_without_metal4_pins_is_refused(tmp_path):
    layout = db.Layout()
    draw.Canvas(layout, RULES, "probe").rect("Metal1", db.DBox(0, 0, 1, 1))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no Metal4 pins"):
        metal4_pins(path, "probe")


# wire widths against the currents they were sized for

def test_every_way_carries_its_current(built):
    plan, _ = built
    assert vtt.shortfalls(plan.wiring) == []


@pytest.mark.parametrize("label, device", [("RST.plus", "RST"), ("QFH.c", "QFH"), ("RSON2.minus", "RSON2")])
def test_a_current_just_past_a_way_is_caught(built, label, device):
    plan, _ = built
    limit = vtt.carries(way(plan, label), DENSITY) / vtt.MARGIN
    below, past = either_side(vtt, plan.wiring, device, limit)
    assert not [line for line in below if line.startswith(label)]
    assert [line for line in past if line.startswith(label)]


def test_wide_ways_are_drawn_as_reported(built):
    """Via1 in the GDS under a lifted pin's strap, against the router's count"""
    plan, path = built
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("ecl_vtt")
    entry = way(plan, "RST.minus")
    assert entry["metal"]["Metal2"] == pytest.approx(0.8)

    def cuts(layer, box):
        index = layout.find_layer(*RULES.layer(layer))
        region = db.Region(top.begin_shapes_rec(index))
        return region.interacting(db.Region(box.to_itype(layout.dbu))).count()
    assert cuts("Via1", entry["box"]) == entry["cuts"][0] == 2
    assert entry["cuts"][1] == 4


def test_wide_nets_get_their_widths(built):
    plan, _ = built
    for entry in plan.wiring["pins"]:
        if entry["net"] in vtt.WIRES and entry["pin"] not in vtt.PIN_WIRES:
            assert entry["metal"]["Metal2"] == pytest.approx(vtt.WIRES[entry["net"]]), entry["pin"]
        if entry["net"] in vtt.WIRES:
            assert entry["metal"]["Metal3"] == pytest.approx(vtt.WIRES[entry["net"]]), entry["net"]
    assert plan.wiring["joins"]["RPU"] == pytest.approx(0.8)


def wiring(bus=0.3, join=1.0, contacts=5, metal=1.0, cuts=(5, 5)):
    pins = [{"net": "n", "pin": f"{name}.plus", "box": None, "metal": {"Metal2": metal, "Metal3": bus},
             "cuts": list(cuts)} for name in ("RA", "RB", "RC")]
    return {"pins": pins, "joins": {"RA": join}, "contacts": {"RA.plus": contacts}}


def test_a_bus_just_past_its_width_is_caught():
    # three pins of 0.16 mA put at most 0.24 mA on the bus, 0.3 mA with the margin
    assert vtt.shortfalls(wiring(), [(0.16, "RA RB RC")], margin=1.25) == []
    assert vtt.shortfalls(wiring(), [(0.161, "RA RB RC")], margin=1.25) == ["bus n: 0.30 um for 0.302 mA"]


def test_a_join_and_contacts_just_past_are_caught():
    # 0.3 mA with the margin takes a Metal1 join 0.6 um tall and two contacts
    assert vtt.shortfalls(wiring(join=0.6, contacts=2), [(0.24, "RA")], margin=1.25) == []
    found = vtt.shortfalls(wiring(join=0.595, contacts=1), [(0.24, "RA")], margin=1.25)
    assert found == ["join of RA: 0.59 um for 0.300 mA", "contacts of RA.plus: 1 for 0.300 mA"]


@pytest.mark.parametrize("metal, cuts, expected", [(0.25, (5, 5), 0.25), (1.0, (1, 5), 0.2), (1.0, (5, 1), 0.2)])
def test_a_way_carries_its_narrowest_part(metal, cuts, expected):
    entry = wiring(metal=metal, cuts=cuts)["pins"][0]
    assert vtt.carries(entry, DENSITY) == pytest.approx(expected)


def test_metal1_counts_at_its_own_density():
    entry = {"net": "n", "pin": "RA.plus", "metal": {"Metal1": 0.3, "Metal2": 0.3}, "cuts": [1]}
    assert vtt.carries(entry, DENSITY) == pytest.approx(0.15)


def test_missing_or_garbled_wiring_is_refused():
    with pytest.raises(cell.CellError, match="no wiring"):
        vtt.shortfalls(None)
    with pytest.raises(cell.CellError, match="no metal or no cuts"):
        vtt.shortfalls(wiring(cuts=()), [(0.1, "RA")])
    with pytest.raises(cell.CellError, match="twice"):
        vtt.pin_currents([(0.1, "RA"), (0.2, "RA")])


def test_an_unknown_pin_in_the_widths_is_refused():
    plan = vtt.plan()
    plan.pin_wires = {**plan.pin_wires, "RNONE.plus": 0.8}
    with pytest.raises(cell.CellError, match="RNONE.plus"):
        cell.build(plan)
    plan = vtt.plan()
    plan.wires = {**plan.wires, "dc": 0.2}
    with pytest.raises(cell.CellError, match="narrower"):
        cell.build(plan)


@pytest.mark.parametrize("widths", [(0.3, 1.0), (1.0, 0.3)])
def test_a_bus_is_judged_by_its_narrowest_report(widths):
    report = wiring(bus=1.0)
    for entry, width in zip(report["pins"], widths):
        entry["metal"]["Metal3"] = width
    assert vtt.shortfalls(report, [(0.161, "RA RB RC")], margin=1.25) == ["bus n: 0.30 um for 0.302 mA"]


def bias_clearance(plan):
    """the least distance from a quiet net's bus to the VCS and VREF tracks, um"""
    centers = [row.load()["track"][net]["center"] for net in ("VCS", "VREF")]
    return min(abs(plan.wiring["buses"][net] - center) for net in vtt.QUIET for center in centers)


def test_quiet_nets_keep_off_the_bias_tracks(built):
    plan, _ = built
    assert set(vtt.QUIET) <= set(plan.wiring["buses"])
    assert bias_clearance(plan) >= 1.44 - 1e-9


def test_without_their_bands_the_quiet_nets_come_beside_the_bias_tracks():
    plan = vtt.plan()
    plan.net_bands = {}
    cell.build(plan)
    assert bias_clearance(plan) < 1.44 - 1e-9


def test_bands_for_an_unknown_net_are_refused():
    plan = vtt.plan()
    plan.net_bands = {**plan.net_bands, "nonet": [1.92]}
    with pytest.raises(cell.CellError, match="nonet"):
        cell.build(plan)
