import dataclasses
import importlib

import klayout.db as db
import pytest

from ecl import cell, design, draw, route, row, tables
from ecl.paths import ROOT
from plans import compare, either_side, schematic, way

RULES = tables.load()
DENSITY = row.load()["current_density"]
bias = importlib.import_module("layout.ecl_bias")
fixed = importlib.import_module("layout.ecl_bias_fixed")
MODULES = {"ecl_bias": bias, "ecl_bias_fixed": fixed}


@pytest.mark.parametrize("name", MODULES)
def test_layout_holds_the_schematic(name):
    compare(MODULES[name].PLAN, (ROOT / "cdl" / f"{name}.cdl").read_text())


EDITS = [
    ("ecl_bias", "XRTERM VREF VTT VEE rppd w=1.4u", "XRTERM VREF VTT VEE rppd w=1u"),
    ("ecl_bias", "XRCB cref VEE VEE rppd w=1u l=37.65u", "XRCB cref VEE VEE rppd w=1u l=37.6u"),
    ("ecl_bias", "XQFOL1 fcol1 half VREF VEE npn13G2 Nx=4", "XQFOL1 fcol1 half VREF VEE npn13G2 Nx=3"),
    ("ecl_bias", "XCSINK sinkb fcol1 cap_cmim", "XCSINK sinkb fcol2 cap_cmim"),
    ("ecl_bias", "XCLB loadb vcsc cap_cmim w=18.5u", "XCLB loadb vcsc cap_cmim w=18u"),
    ("ecl_bias", "XQTOP vcsb vcsb vcsi VEE", "XQTOP vcsb vcsi vcsb VEE"),
    ("ecl_bias_fixed", "XRSTR VCC VREF_FIXED VEE rppd w=3.25u l=11.505u", "XRSTR VCC VREF_FIXED VEE rppd w=1.18u l=4.03u"),
    ("ecl_bias_fixed", "XRSRC srce VEE VEE rppd w=25.55u", "XRSRC srce VEE VEE rppd w=9.24u"),
    ("ecl_bias_fixed", "XQCAS VREF_FIXED tap casce VEE npn13G2 Nx=2", "XQCAS VREF_FIXED tap casce VEE npn13G2 Nx=1"),
]


@pytest.mark.parametrize("name, old, new", EDITS)
def test_a_changed_schematic_is_caught(name, old, new):
    text = (ROOT / "cdl" / f"{name}.cdl").read_text()
    assert old in text
    with pytest.raises(AssertionError, match="differ"):
        compare(MODULES[name].PLAN, text.replace(old, new, 1))


# sizes before the resistors were widened for their contacts, and their values at res_typ
FORMER = {
    ("ecl_bias", "XROUT"): (1.0, 7.47),
    ("ecl_bias", "XRCT"): (0.5, 11.40),
    ("ecl_bias", "XRCB"): (0.5, 18.80),
    ("ecl_bias_fixed", "XROUT"): (1.0, 7.47),
    ("ecl_bias_fixed", "XRCT"): (0.5, 11.40),
    ("ecl_bias_fixed", "XRCB"): (0.5, 18.80),
    ("ecl_bias_fixed", "XRLEVEL"): (1.845, 4.0),
    ("ecl_bias_fixed", "XRSRC"): (9.24, 4.0),
}


def sizes(name, device):
    found = schematic((ROOT / "cdl" / f"{name}.cdl").read_text(), name)
    values = found[device][2]
    return values["w"], values["l"]


@pytest.mark.parametrize("name, device", FORMER)
def test_widened_resistors_keep_their_values(name, device):
    assert design.rppd_ohm(*sizes(name, device)) == pytest.approx(design.rppd_ohm(*FORMER[name, device]), rel=5e-4)


def test_the_output_resistor_keeps_the_length_of_the_source_resistor():
    # VCC - VREF_FIXED is the source drop times XRSTR over XRSRC; with one length, their end
    # resistance is the same part of each, so the ratio holds over the resistor corners
    source, output = sizes("ecl_bias_fixed", "XRSRC"), sizes("ecl_bias_fixed", "XRSTR")
    assert output[1] == pytest.approx(source[1], rel=0.01)
    ratio = design.rppd_ohm(*output) / design.rppd_ohm(*source)
    assert ratio == pytest.approx(design.rppd_ohm(1.18, 4.03) / design.rppd_ohm(9.24, 4.0), rel=3e-3)


# wire widths against the currents they were sized for

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    found = {}
    for name, module in MODULES.items():
        plan = dataclasses.replace(module.PLAN)
        path = tmp_path_factory.mktemp(name) / f"{name}.gds"
        cell.build(plan, path)
        found[name] = (plan, path)
    return found


@pytest.mark.parametrize("name", MODULES)
def test_every_way_carries_its_current(built, name):
    plan, _ = built[name]
    assert MODULES[name].shortfalls(plan.wiring) == []


@pytest.mark.parametrize("name, label", [("ecl_bias", "RTERM.minus"), ("ecl_bias", "QFOL1.c"), ("ecl_bias", "QLOAD.c"),
                                         ("ecl_bias", "ROUT.plus"), ("ecl_bias_fixed", "RSTR.minus"),
                                         ("ecl_bias_fixed", "QCAS.e"), ("ecl_bias_fixed", "RSRC.minus")])
def test_a_current_just_past_a_way_is_caught(built, name, label):
    plan, _ = built[name]
    module = MODULES[name]
    limit = cell.carries(name, way(plan, label), DENSITY) / module.MARGIN
    device = label.split(".")[0]
    below, past = either_side(module, plan.wiring, device, limit)
    assert not [line for line in below if line.startswith(label)]
    assert [line for line in past if line.startswith(label)]


@pytest.mark.parametrize("name, device, count", [("ecl_bias", "RTERM", 4), ("ecl_bias", "RCB", 3),
                                                 ("ecl_bias_fixed", "RSTR", 9), ("ecl_bias_fixed", "RLEVEL", 9)])
def test_contacts_just_past_are_caught(built, name, device, count):
    plan, _ = built[name]
    module = MODULES[name]
    assert plan.wiring["contacts"][f"{device}.plus"] == count
    limit = count * DENSITY["contact_ma"] / module.MARGIN
    below, past = either_side(module, plan.wiring, device, limit)
    assert not [line for line in below if line.startswith("contacts")]
    assert [line for line in past if line.startswith(f"contacts of {device}.plus: {count} for")]


def test_a_join_just_past_is_caught(built):
    plan, _ = built["ecl_bias"]
    height = plan.wiring["joins"]["RCB"]
    assert height == pytest.approx(0.8)
    limit = height * DENSITY["Metal1_ma_per_um"] / bias.MARGIN
    below, past = either_side(bias, plan.wiring, "RCB", limit)
    assert not [line for line in below if line.startswith("join")]
    assert [line for line in past if line.startswith("join of RCB")]


def test_the_followers_and_their_loads_keep_off_the_vref_track(built):
    plan, _ = built["ecl_bias"]
    track = sorted(entry["pin"] for entry in plan.wiring["pins"] if entry["net"] == "VREF" and entry.get("onto") == "Metal3")
    local = sorted(entry["pin"] for entry in plan.wiring["pins"] if entry["net"] == "VREF" and "Metal3" in entry["metal"])
    assert track == ["QSW.b", "VREF"]
    assert local == ["QFOL1.e", "QFOL2.e", "QFOL3.e", "QFOL4.e", "QSINK.c", "RMIR.minus", "RTERM.minus"]
    assert plan.wiring["taps"] == {"VREF": "QFOL1.e"}
    # the whole follower current, 1.902 mA, may run along the bus
    assert way(plan, "RTERM.minus")["metal"]["Metal3"] >= bias.MARGIN * 1.902 / DENSITY["Metal3_ma_per_um"]


def test_the_cascode_and_its_resistor_keep_off_the_output_pin(built):
    plan, _ = built["ecl_bias_fixed"]
    track = sorted(entry["pin"] for entry in plan.wiring["pins"] if entry["net"] == "VREF_FIXED" and entry.get("onto"))
    assert track == ["VREF_FIXED"]
    assert plan.wiring["tracks"]["VREF_FIXED"] == pytest.approx(0.6)


def test_a_port_current_just_past_the_tap_is_caught(built):
    plan, _ = built["ecl_bias"]
    tap = cell.carries("ecl_bias", way(plan, "VREF"), DENSITY)
    # the tap carries the port's current and the base current of QSW
    limit = tap / bias.MARGIN - bias.BASE_MA
    assert not [line for line in bias.shortfalls(plan.wiring, ports={**bias.PORT_MA, "VREF": limit - 0.001})
                if line.startswith("VREF on")]
    assert [line for line in bias.shortfalls(plan.wiring, ports={**bias.PORT_MA, "VREF": limit + 0.001})
            if line.startswith("VREF on VREF")]


@pytest.mark.parametrize("name, label, count", [("ecl_bias", "RTERM.minus", 3), ("ecl_bias", "QFOL1.c", 15),
                                                ("ecl_bias_fixed", "RSTR.plus", 7), ("ecl_bias_fixed", "QCAS.c", 8)])
def test_lifted_pins_are_drawn_as_reported(built, name, label, count):
    """Via1 in the GDS under a lifted pin's strap, against the router's count"""
    plan, path = built[name]
    layout = db.Layout()
    layout.read(str(path))
    entry = way(plan, label)
    cuts = db.Region(layout.cell(name).begin_shapes_rec(layout.find_layer(*RULES.layer("Via1"))))
    assert cuts.interacting(db.Region(entry["box"].to_itype(layout.dbu))).count() == entry["cuts"][0] == count


@pytest.mark.parametrize("name, device, count", [("ecl_bias", "RTERM", 4), ("ecl_bias_fixed", "RSTR", 9),
                                                 ("ecl_bias_fixed", "RSRC", 75)])
def test_resistor_contacts_are_drawn_as_counted(built, name, device, count):
    plan, path = built[name]
    layout = db.Layout()
    layout.read(str(path))
    w, l = sizes(name, "X" + device)
    drawn = layout.cell(f"ecl_rppd_w{w:g}_l{l:g}".replace(".", "p"))
    contacts = db.Region(drawn.shapes(layout.find_layer(*RULES.layer("Cont"))))
    assert contacts.count() == 2 * count
    assert plan.wiring["contacts"][f"{device}.plus"] == plan.wiring["contacts"][f"{device}.minus"] == count


# the check on made-up wiring

def wiring(bus=0.3, track=0.6, metal=1.0, cuts=(5, 5), tap=None, port_way=1.0):
    pins = [{"net": "n", "pin": f"{name}.plus", "box": None, "metal": {"Metal2": metal, "Metal3": bus}, "cuts": list(cuts)}
            for name in ("RA", "RB", "RC")]
    pins += [{"net": "t", "pin": f"{name}.plus", "box": None, "metal": {"Metal2": metal}, "cuts": list(cuts), "onto": "Metal3"}
             for name in ("RD", "RE")]
    if tap:
        pins.append({"net": "t", "pin": "t", "box": None, "metal": {"Metal2": port_way}, "cuts": [5], "onto": "Metal3"})
        pins.append({"net": "t", "pin": tap, "box": None, "metal": {"Metal2": metal, "Metal3": bus}, "cuts": list(cuts)})
    return {"pins": pins, "joins": {}, "contacts": {}, "tracks": {"t": track}, "taps": {"t": tap} if tap else {}}


def check(report, currents, ports=None, base=0.0, floor=0.075, margin=1.25):
    return cell.shortfalls("probe", report, currents, ports or {}, base, floor, margin, DENSITY)


def test_a_track_just_past_its_width_is_caught():
    # two pins of 0.2 mA and a port of 0.08 mA put at most 0.24 mA on the track, 0.3 mA with the margin
    report = wiring(track=0.3)
    assert check(report, [(0.2, "RD RE"), (0.01, "RA RB RC")], {"t": 0.08}) == []
    assert check(report, [(0.2, "RD RE"), (0.01, "RA RB RC")], {"t": 0.082}) == ["track t: 0.30 um for 0.301 mA"]
    assert check(report, [(0.201, "RD RE"), (0.01, "RA RB RC")], {"t": 0.08}) == ["track t: 0.30 um for 0.301 mA"]


def test_a_track_port_left_out_counts_at_the_floor():
    report = wiring(track=0.3)
    assert check(report, [(0.2, "RD RE"), (0.01, "RA RB RC")], floor=0.08) == []
    assert check(report, [(0.2, "RD RE"), (0.01, "RA RB RC")], floor=0.082) == ["track t: 0.30 um for 0.301 mA"]


def test_a_tap_carries_the_port_and_the_other_track_pins():
    # the tap takes 0.05 + 2 x 0.1 mA, 0.3125 mA with the margin, on a way of 0.3 mA
    report = wiring(tap="RF.plus", port_way=0.3, bus=1.0)
    found = check(report, [(0.1, "RD RE"), (0.01, "RA RB RC RF")], {"t": 0.05})
    assert found == ["t on t: 0.300 mA for 0.312 mA"]
    assert check(report, [(0.1, "RD RE"), (0.01, "RA RB RC RF")], {"t": 0.039}) == []


def test_the_tapped_pin_carries_the_tap_on_its_way_to_the_bus():
    # 0.2 mA of its own and a tap of 0.04 mA, 0.3 mA with the margin, on a way of 0.3 um
    report = wiring(tap="RF.plus", metal=0.3, bus=1.0)
    assert check(report, [(0.0, "RD RE"), (0.2, "RF"), (0.01, "RA RB RC")], {"t": 0.04}) == []
    found = check(report, [(0.0, "RD RE"), (0.2, "RF"), (0.01, "RA RB RC")], {"t": 0.041})
    assert found == ["RF.plus on t: 0.300 mA for 0.301 mA"]


@pytest.mark.parametrize("widths", [(0.3, 1.0, 1.0), (1.0, 1.0, 0.3)])
def test_a_bus_is_judged_by_its_narrowest_report(widths):
    report = wiring(bus=1.0)
    for entry, width in zip(report["pins"], widths):
        entry["metal"]["Metal3"] = width
    assert check(report, [(0.161, "RA RB RC"), (0.0, "RD RE")], {"t": 0.0}) == ["bus n: 0.30 um for 0.302 mA"]


@pytest.mark.parametrize("metal, cuts, expected", [(0.25, (5, 5), 0.25), (1.0, (1, 5), 0.2), (1.0, (5, 1), 0.2)])
def test_a_way_carries_its_narrowest_part(metal, cuts, expected):
    entry = wiring(metal=metal, cuts=cuts)["pins"][0]
    assert cell.carries("probe", entry, DENSITY) == pytest.approx(expected)


def test_bases_count_at_their_own_current():
    report = wiring(track=0.3)
    report["pins"][3]["pin"] = "QD.b"
    assert check(report, [(0.2, "RE"), (0.01, "RA RB RC")], {"t": 0.08}, base=0.2) == []
    assert check(report, [(0.2, "RE"), (0.01, "RA RB RC")], {"t": 0.08}, base=0.202) == ["track t: 0.30 um for 0.301 mA"]


def test_missing_or_garbled_wiring_is_refused():
    with pytest.raises(cell.CellError, match="no wiring"):
        check(None, [])
    with pytest.raises(cell.CellError, match="no metal or no cuts"):
        check(wiring(cuts=()), [(0.1, "RA")])
    with pytest.raises(cell.CellError, match="twice"):
        cell.pin_currents("probe", [(0.1, "RA"), (0.2, "RA")])
    report = wiring()
    report["pins"][3]["pin"] = "t"
    with pytest.raises(cell.CellError, match="without a local bus"):
        check(report, [(0.1, "RA")])


def test_plans_that_name_unknown_pins_or_nets_are_refused():
    with pytest.raises(cell.CellError, match="local bus of VREF"):
        cell.build(dataclasses.replace(bias.PLAN, local={"VREF": ("QFOL1.e", "RNONE.plus")}))
    with pytest.raises(cell.CellError, match="nets on no track"):
        cell.build(dataclasses.replace(bias.PLAN, local={"half": ("QCAS.c", "RHALF.plus")}))
    with pytest.raises(cell.CellError, match="nets of no pin"):
        cell.build(dataclasses.replace(bias.PLAN, buses={"nonet": 0.5}))
    with pytest.raises(cell.CellError, match="narrower"):
        cell.build(dataclasses.replace(bias.PLAN, buses={"load": 0.2}))
    with pytest.raises(cell.CellError, match="no inner net"):
        cell.build(dataclasses.replace(bias.PLAN, first=("VCC",)))


def spots(name, spot):
    return dataclasses.replace(bias.PLAN, spots={**bias.SPOTS, name: spot})


def test_a_bottom_plate_on_an_inner_net_needs_its_pad():
    dx, y, island, offset, top, bottom = bias.SPOTS["CSINK"]
    with pytest.raises(cell.CellError, match="gives no pin height"):
        cell.build(spots("CSINK", (dx, y, island, offset, top)))
    with pytest.raises(cell.CellError, match="has 7 items"):
        cell.build(spots("CSINK", (dx, y, island, offset, top, bottom, 1.0)))


@pytest.mark.parametrize("height, fits", [(2.04, False), (2.06, True), (20.74, True), (20.76, False)])
def test_a_bottom_plate_pad_lies_on_its_plate(height, fits):
    # a plate from 1.8 to 21.0 um, and the pad needs 0.25 um of it either side of its centre
    probe = router()
    plate = db.DBox(2.0, 1.8, 20.0, 21.0)
    if fits:
        layer, pad = cell.bottom_plate_to_pin(probe.canvas, probe, plate, "n", height)
        assert layer == "Metal2" and pad.center().y == pytest.approx(height) and pad.left < plate.right < pad.right
        return
    with pytest.raises(cell.CellError, match="lies off its plate"):
        cell.bottom_plate_to_pin(probe.canvas, probe, plate, "n", height)


# router pieces the wide ways need

def router():
    layout = db.Layout()
    layout.dbu = 0.001
    return route.Router(draw.Canvas(layout, RULES, "probe"), 20.0, 22.68)


@pytest.mark.parametrize("offset, clear", [(0.0, True), (0.24, False), (0.84, False), (0.85, True)])
def test_pads_of_one_net_keep_their_cuts_apart(offset, clear):
    # beside the pads of a 0.8 um way, those of a narrow way (0.5 um long on Metal3) are clear 0.2 um
    # apart, at 0.85 um centre to centre; only the same pad may overlap
    probe = router()
    probe.via("Metal2", "n", 5.0, 10.0, size=0.8)
    pads = probe.pads_at("Metal2", 5.0 + offset, 10.0, size=0.8 if offset == 0.0 else 0.3)
    assert probe.pads_clear("n", pads) == clear
    assert probe.pads_clear("other", pads)


def test_a_rail_way_wider_than_the_rail_ends_inside_it():
    probe = router()
    count = probe.via("Metal1", "VCC", 5.0, 22.08, size=1.8, across=1.2)
    pads = probe.pads_at("Metal1", 5.0, 22.08, size=1.8, across=1.2)
    assert all(box.height() == pytest.approx(1.2) and box.top <= 22.68 + 1e-9 for _, box in pads)
    assert count == 8
    assert probe.via("Metal1", "VCC", 10.0, 22.08, size=1.2) == 4


def test_a_join_grows_over_the_bodies_where_the_rail_is_near():
    template = row.Row(draw.Canvas(db.Layout(), RULES, "probe"))
    longest = cell.longest_resistor(RULES, template)
    for room, upward in ((None, True), ((1.44, 21.24), False)):
        layout = db.Layout()
        layout.dbu = 0.001
        canvas = draw.Canvas(layout, RULES, "probe")
        joins = []
        cell.place_resistors(canvas, RULES, [("RX", 1.0, 37.65, "a", "b")], {}, 0.0, longest, joins, {}, {"RX": 0.8}, room)
        (_, join), = joins
        assert join.height() == pytest.approx(0.8)
        pin_top = cell.RESISTOR_BOTTOM + 37.65 / 2 + RULES["Rppd_c"] + RULES["Cnt_a"] + RULES.device("rppd")["metal1_over_cont"]
        assert (join.top > pin_top + 0.1) == upward
        if room:
            assert join.top <= room[1] + 1e-9
