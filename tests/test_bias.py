import math
import re

import numpy
import pytest

from benches import bias_ramp, bias_sweep
from ecl import design, spice, stress

CELL = bias_sweep.CDL.read_text()

# npn13G2 model card, typical corner
SATURATION = 4.81e-17 * 0.25
EMISSION = 1.018
EMISSION_SLOPE = 0.00015
ACTIVATION = 1.056
EXPONENT = 2.3
BOLTZMANN = 1.380649e-23 / 1.602176634e-19


def vbe(current, celsius):
    kelvin = celsius + 273.15
    nominal = 300.15
    thermal = BOLTZMANN * kelvin
    saturation = SATURATION * ((kelvin / nominal) ** EXPONENT * math.exp(-ACTIVATION * (1 - kelvin / nominal) / thermal)) ** (1 / EMISSION)
    return EMISSION * (1 + EMISSION_SLOPE * (celsius - 27)) * thermal * math.log(current / saturation)


def instances(kind):
    return [line.split() for line in CELL.splitlines() if kind in line.split()]


def parameter(fields, name):
    for field in fields:
        if field.startswith(name + "="):
            return float(field.split("=")[1].rstrip("u")) * 1e-6
    raise KeyError(name)


def resistor(name):
    fields = next(fields for fields in instances("rppd") if fields[0] == name)
    return design.rppd_ohm(parameter(fields, "w") * 1e6, parameter(fields, "l") * 1e6)


def nominal():
    return design.load().vcc_range()[1]


@pytest.fixture(scope="module")
def typical():
    return spice.run(bias_sweep.bench_deck("typical", 27, nominal()), "test_bias_typical", bias_sweep.BENCH_FIGURES)


def test_vref_tempco_against_replica_vbe(typical):
    followers = [fields for fields in instances("npn13G2") if fields[3] == "VREF"]
    emitters = sum(int(fields[6].split("=")[1]) for fields in followers)
    current = typical["vtt_sink_ma"] * 1e-3 / emitters
    # the follower current places VREF on the design point's settled mid-swing
    assert typical["vref_below_vcc_v"] == pytest.approx(design.load().block["vref_below_vcc_v_27c"], abs=0.002)
    assert 50e-6 < current < 200e-6

    # vref = vcc - half the collector swing - vbe of the follower, the swing being flat
    hand = (vbe(current, -40) - vbe(current, 125)) / 165 * 1e6
    assert hand > 0
    assert typical["vref_tempco_uv_per_c"] == pytest.approx(hand, rel=0.15)


def test_starts_on_typical(typical):
    assert typical["starts"] == 1
    assert typical["vcs_settle_ns"] < 1000


def test_starts_fails_when_vcs_is_late():
    # 20 nF on VCS takes tens of microseconds to charge from the follower
    deck = bias_sweep.bench_deck("typical", 27, nominal(), extra=["clate vcs 0 20n"])
    late = spice.run(deck, "test_bias_late", bias_sweep.BENCH_FIGURES)
    assert late["starts"] == 0
    assert late["vcs_settle_ns"] > 1000


def test_bench_takes_the_design_point():
    point = design.load()
    deck = bias_sweep.bench_deck("typical", 27, nominal())
    lines = deck.splitlines()
    # VTT comes from the cell, never from an ideal source
    assert "xvtt vccv vee vtt vref vcs ecl_vtt" in lines
    assert ".SUBCKT ecl_vtt VCC VEE VTT VREF VCS" in lines
    assert not any(line.startswith("bvtt ") for line in lines)
    for key in ("vref_below_vcc_v_27c", "vref_slope_mv_per_c"):
        assert f".param {key}={point.block[key]:.6g}" in lines
    assert not any(line.startswith(".include") for line in lines)

    # no design value typed into the bench
    circuit = bias_sweep.BENCH.read_text().split(".control")[0]
    typed = re.findall(r"\b\d+\.\d+m?\b", "\n".join(line for line in circuit.splitlines() if not line.startswith("*")))
    assert typed == ["0.004", "0.15", "0.85"]


def test_replica_resistors_follow_design_point():
    stage = design.load().stage("apd", "p1")
    # the VREF replica runs at four times a gate's tail current
    assert resistor("XRHALF") == pytest.approx(stage["collector_ohm"] / 2 / 4, rel=0.01)
    assert resistor("XRSRC") == pytest.approx(stage["source_emitter_ohm"] / 4, rel=0.01)
    assert resistor("XRLEVEL") == pytest.approx(stage["level_ohm"] / 4, rel=0.01)
    assert resistor("XRFLAT") == pytest.approx(stage["source_emitter_ohm"], rel=0.01)
    assert resistor("XRLOAD") == pytest.approx(stage["source_emitter_ohm"] / 4, rel=0.01)


def test_replica_devices_run_at_four_gates():
    sizes = {fields[0]: int(fields[6].split("=")[1]) for fields in instances("npn13G2")}
    assert sizes["XQSRC"] == sizes["XQSW"] == sizes["XQCAS"] == 4
    assert sizes["XQREP"] == 1


def test_every_bulk_on_vee():
    for fields in instances("npn13G2"):
        assert fields[4] == "VEE", fields[0]
    for fields in instances("rppd"):
        assert fields[3] == "VEE", fields[0]


def waves(**nodes):
    waves = {"time": numpy.array([0.0, 1e-9, 2e-9])}
    waves.update({name: numpy.array(values, float) for name, values in nodes.items()})
    return waves


TWO = [("XQA", "ca", "ba", "ea"), ("XQB", "cb", "bb", "eb")]


def test_stress_just_past_each_limit():
    under = waves(ca=[1.599, 0, 0], ba=[0, 0, 0.449], ea=[0, 0.999, 0], cb=[0, 0, 0], bb=[0, 0, 0], eb=[0, 0, 0])
    assert stress.misses(bias_sweep.stress(under, TWO)) == []
    over = waves(ca=[1.601, 0, 0], ba=[0, 0, 0.451], ea=[0, 1.001, 0], cb=[0, 0, 0], bb=[0, 0, 0], eb=[0, 0, 0])
    found = stress.misses(bias_sweep.stress(over, TWO))
    assert [miss.split()[0] for miss in found] == ["vce", "veb", "vbc"]


@pytest.mark.parametrize("order", [TWO, TWO[::-1]])
def test_stress_picks_the_worst_device_in_either_order(order):
    data = waves(ca=[1.2, 1.0, 1.0], ba=[0, 0, 0], ea=[0, 0, 0], cb=[1.0, 1.3, 1.0], bb=[0, 0, 0], eb=[0, 0, 0])
    worst = bias_sweep.stress(data, order)
    assert worst["vce"][1] == "XQB"
    assert worst["vce"][0] == pytest.approx(1.3)
    assert worst["vce"][2] == pytest.approx(1.0)


def test_stress_missing_node_raises():
    with pytest.raises(stress.StressError, match="not in the waveforms"):
        bias_sweep.stress(waves(ca=[0, 0, 0], ba=[0, 0, 0]), TWO[:1])


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("0 1 0 2\n" * 20)
    with pytest.raises(bias_sweep.BiasError, match="garbled"):
        bias_sweep.read_nodes(path, ["a", "b", "c"])
    with pytest.raises(bias_sweep.BiasError, match="no waveform"):
        bias_sweep.read_nodes(tmp_path / "none.txt", ["a"])


# ramp of VCC with a latch stack on VCS

def test_ramp_deck_probes_every_hbt():
    text, nodes, found = bias_ramp.deck("typical", 27, nominal())
    cell = [device for device in found if not device[0].startswith("stack_")]
    assert len(cell) == len(instances("npn13G2"))
    for _, *terminals in found:
        assert set(terminals) <= set(nodes)
    assert "xbias.vcsb" in nodes and "ltail" in nodes
    assert f"vvcc vcc 0 pwl(0 0 {bias_ramp.RAMP_NS}n {nominal()}" in text


def test_ramp_inputs_sit_either_side_of_vref():
    point = design.load()
    for celsius in (-40, 27, 125):
        high, low = bias_ramp.levels(point, celsius)
        assert high < point.vref_below_vcc(celsius) < low
        assert low - high == pytest.approx(point.stage("apd", "p1")["collector_swing_mv"] * 1e-3)


def test_ramp_worst_of_a_missing_device_raises():
    with pytest.raises(bias_sweep.BiasError, match="no device"):
        bias_ramp.worst(waves(ca=[0, 0, 0], ba=[0, 0, 0], ea=[0, 0, 0]), [("XQA", "ca", "ba", "ea")], ["XQB"])


def settled_deck(text, vcc):
    # the ramp deck with VCC swept to its final value instead, for the settled state
    circuit = text.split(".control")[0]
    circuit = re.sub(r"vvcc vcc 0 pwl\([^)]*\)", "vvcc vcc 0 dc 0", circuit)
    return circuit + "\n".join([
        ".control",
        "set num_threads=1",
        f"dc vvcc 0 {vcc} {vcc / 40}",
        "let last = length(v(vcc)) - 1",
        "let latch_vbc_v = v(vcs)[last] - v(ltail)[last]",
        "print latch_vbc_v",
        ".endc",
        ".end",
    ]) + "\n"


def test_ramp_end_matches_a_dc_solution():
    vcc = nominal()
    ramp = bias_ramp.case(("typical", 27, vcc, bias_ramp.RAMP_NS), prefix="test_bias_ramp")
    text, nodes, _ = bias_ramp.deck("typical", 27, vcc)
    found = bias_sweep.read_nodes(spice.folder(ramp["run"]) / "nodes.txt", nodes)
    end = found["vcs"][-1] - found["ltail"][-1]
    settled = spice.run(settled_deck(text, vcc), "test_bias_ramp_dc", ("latch_vbc_v",))
    assert end == pytest.approx(settled["latch_vbc_v"], abs=0.003)
    # the worst point of the ramp lies below the 0.45 V limit and above the settled state
    assert settled["latch_vbc_v"] <= ramp["sources"]["stack_lqs"]["vbc"][0] < 0.45


def test_ramp_catches_a_vcs_without_clamp():
    # the clamp diode opened, so VCS rises with the replica alone
    cell = bias_sweep.CDL.read_text().replace("XQCA vcsb vcsb ctail", "XQCA ctail ctail ctail")
    assert cell != bias_sweep.CDL.read_text()
    open_clamp = bias_ramp.case(("slow", -40, design.load().vcc_range()[0], bias_ramp.RAMP_NS), cell, prefix="test_bias_ramp_open")
    assert open_clamp["sources"]["stack_lqs"]["vbc"][0] > 0.6


def test_gate_count_needs_the_bench_load(tmp_path, monkeypatch):
    deck = bias_sweep.bench_deck("typical", 27, nominal(), gates=32)
    assert deck.count(" m=32\n") == 5 and " m=16\n" not in deck
    changed = tmp_path / "bias.sp"
    changed.write_text(bias_sweep.BENCH.read_text().replace("m=16", "m=8"))
    monkeypatch.setattr(bias_sweep, "BENCH", changed)
    with pytest.raises(bias_sweep.BiasError, match="16 gates"):
        bias_sweep.bench_deck("typical", 27, nominal())
