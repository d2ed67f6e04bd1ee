import hashlib
import importlib

import klayout.db as db
import pytest

from benches import bias_sweep
from ecl import cell, design, row, spice
from ecl.paths import ROOT

BENCH = ROOT / "benches" / "bias_fixed.sp"
CDL = ROOT / "cdl" / "ecl_bias_fixed.cdl"
FIGURES = (
    "vref_fixed_below_vcc_v",
    "vref_fixed_cold_below_vcc_v",
    "vref_fixed_hot_below_vcc_v",
    "vref_fixed_tempco_uv_per_c",
    "source_drop_v",
    "starts",
    "vref_settle_ns",
    "vcs_settle_ns",
    "vref_kick_fast_mv",
)

# merged shapes of every layer of ecl_bias, with its wiring sized for its currents and the sink loop on VREF
ECL_BIAS_SHAPES = "8e56145f9c58cfd765d17dd5fdcc155514588347454dff093ca49e4c98211864"


def nominal():
    return design.load().vcc_range()[1]


def deck(corner, celsius, vcc, extra=(), text=None, circuit=None):
    body = bias_sweep.inline(text or BENCH.read_text()).replace("{vdd}", f"{vcc}")
    title, rest = body.split("\n", 1)
    lines = [title] + spice.corner_lines(corner) + [f".temp {celsius}", circuit or CDL.read_text()] + list(extra)
    return "\n".join(lines + [rest])


def resistor(name):
    for line in CDL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            sizes = dict(field.split("=") for field in fields[5:7])
            return design.rppd_ohm(float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")))
    raise KeyError(name)


@pytest.fixture(scope="module")
def typical():
    return spice.run(deck("typical", 27, nominal()), "test_bias_fixed_typical", FIGURES)


# the circuit

def test_output_at_the_design_point(typical):
    point = design.load()
    assert typical["vref_fixed_below_vcc_v"] == pytest.approx(point.block["vref_below_vcc_v_27c"], abs=0.002)
    assert typical["starts"] == 1


def test_output_is_the_source_drop_times_a_resistor_ratio(typical):
    hand = typical["source_drop_v"] * resistor("XRSTR") / resistor("XRSRC")
    assert typical["vref_fixed_below_vcc_v"] == pytest.approx(hand, rel=0.01)


def test_tempco_sign_and_a_second_simulation(typical):
    slope = (typical["vref_fixed_cold_below_vcc_v"] - typical["vref_fixed_hot_below_vcc_v"]) / 165 * 1e6
    assert typical["vref_fixed_tempco_uv_per_c"] == pytest.approx(slope, abs=0.5)
    cold = spice.run(deck("typical", -40, nominal()), "test_bias_fixed_cold", FIGURES)
    assert cold["vref_fixed_below_vcc_v"] == pytest.approx(typical["vref_fixed_cold_below_vcc_v"], abs=0.0002)


def test_output_resistance_is_the_string():
    lines = [
        "output resistance of ecl_bias_fixed",
        *spice.corner_lines("typical"),
        ".temp 27",
        CDL.read_text(),
        "xbias vcc 0 vref vcs ecl_bias_fixed",
        f"vvcc vcc 0 {nominal()}",
        "iload vref 0 dc 0",
        ".control",
        "set num_threads=1",
        f"dc vvcc 0 {nominal()} {nominal() / 40}",
        "let unloaded = v(vref)[40]",
        "set unloaded_v = $&unloaded",
        "alter iload dc = 10u",
        f"dc vvcc 0 {nominal()} {nominal() / 40}",
        "let rout_ohm = ($unloaded_v - v(vref)[40]) / 10e-6",
        "print rout_ohm",
        ".endc",
        ".end",
    ]
    found = spice.run("\n".join(lines) + "\n", "test_bias_fixed_rout", ("rout_ohm",))
    assert found["rout_ohm"] == pytest.approx(resistor("XRSTR"), rel=0.03)


# the bench's start-up and kick-back measures

def stand_in(vref_end_ns, vcs_end_ns):
    # ideal outputs, each pushed out of its 1 % band from 900 ns until its end time
    return "\n".join([
        ".subckt ecl_bias_fixed VCC VEE VREF_FIXED VCS",
        f"bref VREF_FIXED VEE v=v(VCC, VEE) - 0.938 + 0.1 * (time > 900e-9) * (time < {vref_end_ns}e-9)",
        f"bvcs VCS VEE v=0.877 + 0.05 * (time > 900e-9) * (time < {vcs_end_ns}e-9)",
        "rflat flat VEE 1k",
        "rsrce srce VEE 1k",
        ".ends ecl_bias_fixed",
    ])


@pytest.mark.parametrize("vref_end, vcs_end, starts", [(990, 990, 1), (1010, 990, 0), (990, 1010, 0)])
def test_starts_just_inside_and_just_past_the_window(vref_end, vcs_end, starts):
    name = f"test_bias_fixed_window_{vref_end}_{vcs_end}"
    found = spice.run(deck("typical", 27, nominal(), circuit=stand_in(vref_end, vcs_end)), name, FIGURES)
    assert found["starts"] == starts
    # within the deck's largest time step of 2 ns
    assert found["vref_settle_ns"] == pytest.approx(vref_end, abs=2)
    assert found["vcs_settle_ns"] == pytest.approx(vcs_end, abs=2)


def test_cell_recovers_from_a_push_within_the_window():
    push = ["ipush 0 vref pwl(0 0 900n 0 900.1n 100u 990n 100u 990.1n 0)"]
    found = spice.run(deck("typical", 27, nominal(), push), "test_bias_fixed_push", FIGURES)
    assert found["starts"] == 1
    assert 988 <= found["vref_settle_ns"] < 1000


@pytest.mark.parametrize("amps", ["50u", "-50u"])
def test_kick_counts_either_sign(amps, typical):
    step = [f"ikick 0 vref pwl(0 0 1250n 0 1250.1n {amps} 1255n {amps} 1255.1n 0)"]
    kicked = spice.run(deck("typical", 27, nominal(), step), f"test_bias_fixed_kick_{amps.replace('-', 'm')}", FIGURES)
    assert kicked["vref_kick_fast_mv"] > typical["vref_kick_fast_mv"] + 20


def test_bench_without_the_design_point_raises():
    text = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith(".include"))
    with pytest.raises(spice.SpiceError):
        spice.run(deck("typical", 27, nominal(), text=text), "test_bias_fixed_no_point", FIGURES)


# layout

def shapes(layout, name):
    found = layout.cell(name)
    text = []
    for index in sorted(layout.layer_indexes(), key=lambda i: (layout.get_info(i).layer, layout.get_info(i).datatype)):
        info = layout.get_info(index)
        polygons = sorted(str(polygon) for polygon in db.Region(found.begin_shapes_rec(index)).merged().each())
        if polygons:
            text.append(f"{info.layer}/{info.datatype}: " + " ".join(polygons))
    return hashlib.sha256("\n".join(text).encode()).hexdigest()


def test_cell_draws_ecl_bias_as_pinned():
    plan = importlib.import_module("layout.ecl_bias").PLAN
    assert shapes(cell.build(plan), "ecl_bias") == ECL_BIAS_SHAPES


def test_fixed_output_clear_of_every_row_track():
    module = importlib.import_module("layout.ecl_bias_fixed")
    center, width = module.OWN_TRACKS["VREF_FIXED"]
    template = row.load()
    for net in row.TRACKS:
        track = template["track"][net]
        apart = abs(center - track["center"]) - (width + track["width"]) / 2
        assert apart > 0.26, net
    assert module.ROW is False
    assert list(module.PINS) == ["VCC", "VEE", "VREF_FIXED", "VCS"]


def plan(**changes):
    base = dict(
        name="probe",
        tiers=[[("Q1", 1, "VCC", "a", "VEE")]],
        resistors=[("R1", 0.5, 2.0, "a", "VCC")],
        capacitors=[("C1", 5.0, 5.0, "a", "VEE")],
        spots={"C1": (2.0, 2.5, "beside", -1.3)},
        bands=[3.36, 10.32],
        tracks=(),
        reserved=(),
    )
    base.update(changes)
    return cell.Plan(**base)


def test_plan_refuses_an_unknown_island():
    with pytest.raises(cell.CellError, match="not beside or over"):
        cell.build(plan(spots={"C1": (2.0, 2.5, "under", -1.3)}))


def test_plan_refuses_a_capacitor_without_a_spot():
    with pytest.raises(cell.CellError, match="no spot for C1"):
        cell.build(plan(spots={}))


def test_plan_refuses_more_tiers_than_the_row():
    with pytest.raises(cell.CellError, match="4 tiers"):
        cell.build(plan(tiers=[[("Q1", 1, "VCC", "a", "VEE")]] * 4))


def test_plan_refuses_a_track_with_no_device():
    with pytest.raises(cell.CellError, match="no device on track VCS"):
        cell.build(plan(capacitors=[], tracks=("VCS",), reserved=("VCS",)))
