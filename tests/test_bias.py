import math
import re

import numpy
import pytest

from benches import bias_sweep
from benches.study import cells
from ecl import spice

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


def rppd_ohm(fields):
    width, length = parameter(fields, "w"), parameter(fields, "l")
    return cells.RPPD_SHEET * length / (width + 0.006e-6) + 2 * cells.RPPD_CONTACT_M / width


def resistor(name):
    return rppd_ohm(next(fields for fields in instances("rppd") if fields[0] == name))


@pytest.fixture(scope="module")
def typical():
    return spice.run(bias_sweep.bench_deck("typical", 27, 3.3), "test_bias_typical", bias_sweep.BENCH_FIGURES)


def test_vref_tempco_against_replica_vbe(typical):
    followers = [fields for fields in instances("npn13G2") if fields[3] == "VREF"]
    emitters = sum(int(fields[6].split("=")[1]) for fields in followers)
    current = typical["vtt_sink_ma"] * 1e-3 / emitters
    point = bias_sweep.design()
    mean = math.sqrt(point["follower_current_ua_p1"] * point["off_follower_current_ua_p1"]) * 1e-6
    assert current == pytest.approx(mean, rel=0.1)

    # vref = vcc - half the collector swing - vbe of the follower, the swing being flat
    hand = (vbe(current, -40) - vbe(current, 125)) / 165 * 1e6
    assert hand > 0
    assert typical["vref_tempco_uv_per_c"] == pytest.approx(hand, rel=0.15)


def test_starts_on_typical(typical):
    assert typical["starts"] == 1
    assert typical["vcs_settle_ns"] < 1000


def test_starts_fails_when_vcs_is_late():
    # 20 nF on VCS takes tens of microseconds to charge from the follower
    deck = bias_sweep.bench_deck("typical", 27, 3.3, extra=["clate vcs 0 20n"])
    late = spice.run(deck, "test_bias_late", bias_sweep.BENCH_FIGURES)
    assert late["starts"] == 0
    assert late["vcs_settle_ns"] > 1000


def test_bench_vtt_follows_design_point():
    point = bias_sweep.design()
    line = next(line for line in bias_sweep.BENCH.read_text().splitlines() if line.startswith("bvtt "))
    match = re.search(r"v\(vcc\) - \(([\d.]+) - ([\d.]+)m \* \(temper - 27\)\)", line)
    assert match, line
    assert float(match.group(1)) == point["vcc_minus_vtt_v_27c"]
    assert float(match.group(2)) == point["vtt_slope_mv_per_c"]


def test_replica_resistors_follow_design_point():
    point = bias_sweep.design()
    assert resistor("XRHALF") == pytest.approx(point["collector_ohm_p1"] / 2, rel=0.01)
    assert resistor("XRSRC") == pytest.approx(point["source_emitter_ohm_p1"], rel=0.01)
    assert resistor("XRFLAT") == pytest.approx(point["source_emitter_ohm_p1"], rel=0.01)
    assert resistor("XRLOAD") == pytest.approx(point["source_emitter_ohm_p1"] / 4, rel=0.01)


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
    assert bias_sweep.misses(bias_sweep.stress(under, TWO)) == []
    over = waves(ca=[1.601, 0, 0], ba=[0, 0, 0.451], ea=[0, 1.001, 0], cb=[0, 0, 0], bb=[0, 0, 0], eb=[0, 0, 0])
    found = bias_sweep.misses(bias_sweep.stress(over, TWO))
    assert [miss.split()[0] for miss in found] == ["vce", "veb", "vbc"]


@pytest.mark.parametrize("order", [TWO, TWO[::-1]])
def test_stress_picks_the_worst_device_in_either_order(order):
    data = waves(ca=[1.2, 1.0, 1.0], ba=[0, 0, 0], ea=[0, 0, 0], cb=[1.0, 1.3, 1.0], bb=[0, 0, 0], eb=[0, 0, 0])
    worst = bias_sweep.stress(data, order)
    assert worst["vce"][1] == "XQB"
    assert worst["vce"][0] == pytest.approx(1.3)
    assert worst["vce"][2] == pytest.approx(1.0)


def test_stress_missing_node_raises():
    with pytest.raises(bias_sweep.BiasError, match="not in the waveforms"):
        bias_sweep.stress(waves(ca=[0, 0, 0], ba=[0, 0, 0]), TWO[:1])


def test_misses_without_a_figure_raises():
    with pytest.raises(bias_sweep.BiasError, match="no value for veb"):
        bias_sweep.misses({"vce": (1.0, "XQA", 0.0), "vbc": (0.1, "XQA", 0.0)})


def test_garbled_netlist_raises():
    with pytest.raises(bias_sweep.BiasError, match="unreadable"):
        bias_sweep.devices("XQ1 c b e npn13G2 Nx=1\n")
    with pytest.raises(bias_sweep.BiasError, match="no npn13G2"):
        bias_sweep.devices("XR1 a b VEE rppd w=1u l=2u b=0\n")
    assert len(bias_sweep.devices(CELL)) == len(instances("npn13G2"))


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("0 1 0 2\n" * 20)
    with pytest.raises(bias_sweep.BiasError, match="garbled"):
        bias_sweep.read_nodes(path, ["a", "b", "c"])
    with pytest.raises(bias_sweep.BiasError, match="no waveform"):
        bias_sweep.read_nodes(tmp_path / "none.txt", ["a"])
