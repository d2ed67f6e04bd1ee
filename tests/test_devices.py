import klayout.db as db
import pytest

from ecl import devices, tables

RULES = tables.load()
UM = 1000


def region(device, layer, purpose="drawing"):
    index = device.cell.layout().find_layer(*RULES.layer(layer, purpose))
    return db.Region(device.cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def um(value):
    return round(value * UM)


@pytest.fixture
def layout():
    made = db.Layout()
    made.dbu = 1 / UM
    return made


@pytest.mark.parametrize("nx", [1, 2, 3, 4])
def test_npn_emitters(layout, nx):
    device = devices.npn(layout, nx, rules=RULES)
    table = RULES.device("npn13G2")
    windows = region(device, "EmWind") & region(device, "Activ", "mask") & region(device, "nSD", "block")
    boxes = sorted((shape.bbox() for shape in windows.each()), key=lambda box: box.left)
    assert len(boxes) == nx
    assert {(box.width(), box.height()) for box in boxes} == {(um(table["emitter_width"]), um(table["emitter_length"]))}
    assert {b.center().x - a.center().x for a, b in zip(boxes, boxes[1:])} <= {um(table["pitch"])}
    assert windows.inside(region(device, "TRANS")).count() == nx


@pytest.mark.parametrize("nx", [1, 4])
def test_npn_tie(layout, nx):
    device = devices.npn(layout, nx, rules=RULES)
    trans, implant, active = region(device, "TRANS"), region(device, "pSD"), region(device, "Activ")
    tie = active & implant
    assert tie.count() == 1 and (trans - tie.holes()).is_empty()
    assert (tie.sized(um(RULES["npnG2_c"])) - implant).is_empty()
    contacts = region(device, "Cont").outside(trans)
    assert contacts.count() > 4
    assert contacts.inside(tie.sized(-um(RULES["Cnt_c"]))).count() == contacts.count()
    assert trans.separation_check(contacts, um(RULES["npnG2_e"])).is_empty()
    assert (contacts - region(device, "Metal1")).is_empty()
    metal = region(device, "Metal1")
    for _, box in device.pins["sub"]:
        assert db.Region(box.to_itype(1 / UM)).inside(metal).count() == 1
        assert not db.Region(box.to_itype(1 / UM)).overlapping(trans).count()


def test_npn_pins(layout):
    device = devices.npn(layout, 2, rules=RULES)
    trans = region(device, "TRANS")
    for terminal, layer in (("c", "Metal1"), ("b", "Metal1"), ("e", "Metal2")):
        [(found, box)] = device.pins[terminal]
        assert found == layer
        shape = db.Region(box.to_itype(1 / UM))
        assert (shape - region(device, layer)).is_empty() and (shape - trans).is_empty()


def test_npn_tie_sides(layout):
    device = devices.npn(layout, 1, tie=("bottom",), rules=RULES)
    assert device.cell.name == "ecl_npn_x1_tie_b" and len(device.pins["sub"]) == 1
    assert device.pins["sub"][0][1].top < RULES.device("npn13G2")["stretched"]["TRANS"][1]


def test_npn_tie_uncontacted(layout):
    device = devices.npn(layout, 2, tie=(), rules=RULES)
    assert device.cell.name == "ecl_npn_x2_tie_none" and device.pins["sub"] == []


@pytest.mark.parametrize("nx, tie", [(0, devices.SIDES), (5, devices.SIDES), (1, ("bottom", "under"))])
def test_npn_refuses(layout, nx, tie):
    with pytest.raises(ValueError):
        devices.npn(layout, nx, tie=tie, rules=RULES)


@pytest.mark.parametrize("w, l", [(0.5, 0.5), (2.0, 8.0)])
def test_rppd(layout, w, l):
    device = devices.rppd(layout, w, l, rules=RULES)
    body = region(device, "PolyRes")
    assert body.bbox() == db.Box(0, 0, um(w), um(l))
    assert region(device, "SalBlock").bbox() == db.Box(-um(RULES["Sal_c"]), 0, um(w + RULES["Sal_c"]), um(l))
    assert (body - region(device, "EXTBlock")).is_empty() and (body - region(device, "pSD")).is_empty()
    contacts = region(device, "Cont")
    assert {(box.width(), box.height()) for box in (shape.bbox() for shape in contacts.each())} == {(um(RULES["Cnt_a"]),) * 2}
    gaps = {min(abs(box.top), abs(box.bottom - um(l))) for box in (shape.bbox() for shape in contacts.each())}
    assert gaps == {um(RULES["Rppd_c"])}
    assert (contacts - region(device, "GatPoly").sized(-um(RULES["Cnt_d"]))).is_empty()
    ends = region(device, "Metal1")
    assert ends.count() == 2 and (contacts - ends).is_empty()
    assert (contacts.sized(0, um(RULES["M1_c1"])) - ends).is_empty()


@pytest.mark.parametrize("w, l", [(0.495, 2.0), (0.5, 0.495), (0.5, 2.001)])
def test_rppd_refuses(layout, w, l):
    with pytest.raises(ValueError):
        devices.rppd(layout, w, l, rules=RULES)


@pytest.mark.parametrize("w, l", [(1.14, 1.145), (5.0, 5.0), (12.0, 8.0)])
def test_cmim(layout, w, l):
    device = devices.cmim(layout, w, l, rules=RULES)
    mim, vias, plate = region(device, "MIM"), region(device, "Vmim"), region(device, "TopMetal1")
    assert mim.bbox() == db.Box(0, 0, um(w), um(l))
    assert (mim.sized(um(RULES["Mim_c"])) - region(device, "Metal5")).is_empty()
    assert vias.count() > 0 and (vias.sized(um(RULES["Mim_d"])) - mim).is_empty()
    assert (vias.sized(um(RULES["TV1_d"])) - plate).is_empty()
    assert plate.width_check(um(RULES["TM1_a"])).is_empty()
    assert [layer for layer, _ in device.pins["plus"]] == ["TopMetal1"] and [layer for layer, _ in device.pins["minus"]] == ["Metal5"]


@pytest.mark.parametrize("w, l", [(1.14, 1.14), (1.135, 2.0), (75.0, 75.005)])
def test_cmim_refuses(layout, w, l):
    with pytest.raises(ValueError):
        devices.cmim(layout, w, l, rules=RULES)
