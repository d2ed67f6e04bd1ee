import math
from pathlib import Path

import numpy
import pytest

from ecl import characterise, liberty, spice
from ecl.characterise import CharacteriseError, Group

CASES = Path(__file__).parent / "cases"
CONFIG = "tests/cases/char_config.toml"
NETLIST = "tests/cases/char_{cell}.spice"
LEF = "tests/cases/char_cells.lef"
LEVELS = ["vdd - 1.088", "vdd - 0.688"]


# configuration


def test_corners_come_from_the_included_file():
    config = characterise.read_config(CONFIG)
    typical = characterise.corner(config, "typ_27C")
    assert (typical.process, typical.hbt, typical.vdd, typical.temperature) == ("tt", "typ", 3.4, 27)
    slow = characterise.corner(config, "slow_125C")
    assert (slow.process, slow.hbt, slow.res, slow.cap, slow.temperature) == ("ss", "wcs", "wcs", "wcs", 125)


def test_other_points_take_their_family_at_their_temperature():
    config = characterise.read_config(CONFIG)
    cold = characterise.corner(config, "slow_m40C")
    assert (cold.name, cold.process, cold.hbt, cold.temperature) == ("slow_m40C", "ss", "wcs", -40)
    assert characterise.corner(config, "typ_125C").temperature == 125
    for point in ("nokit_27C", "typ_27", "typ"):
        with pytest.raises(CharacteriseError, match="unknown point"):
            characterise.corner(config, point)


def test_corner_lines_are_the_kit_sections():
    config = characterise.read_config(CONFIG)
    lines = characterise.corner(config, "slow_125C").lines()
    assert ".lib cornerHBT.lib hbt_wcs" in lines and ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerDIO.lib dio_ss" in lines and lines[-1] == ".temp 125"
    assert ".lib cornerDIO.lib dio_tt" in spice.kit_lines("sf")
    with pytest.raises(spice.SpiceError):
        spice.kit_lines("nokit")
    with pytest.raises(spice.SpiceError):
        spice.kit_lines("tt", hbt="nokit")


@pytest.mark.parametrize("case, says", [
    ("char_twice.toml", "kind is set twice"),
    ("char_corner_twice.toml", "sets temp again"),
    ("char_self.toml", "includes itself"),
    ("char_garbled.toml", "char_garbled.toml"),
    ("char_none.toml", "no configuration"),
])
def test_bad_configuration_raises(case, says):
    with pytest.raises(CharacteriseError, match=says):
        characterise.read_config(CASES / case)


def test_levels_take_arithmetic_on_vdd():
    assert characterise.volts("vdd - 0.688", {"vdd": 3.4}) == pytest.approx(2.712)
    assert characterise.volts("-(vdd / 2) * 2", {"vdd": 3.4}) == pytest.approx(-3.4)
    assert characterise.volts(1.5, {}) == 1.5
    for text in ("vdd - ", "vcc - 0.7", "__import__('os')", "vdd ** 2", "vdd / 0", "True"):
        with pytest.raises(CharacteriseError):
            characterise.volts(text, {"vdd": 3.4})


# cells


def rc_setup(name="ecl_buf_rc", config=None):
    config = config or characterise.read_config(CONFIG)
    return characterise.setup(config, name, characterise.corner(config, "typ_27C"), NETLIST)


def test_setup_of_a_buffer():
    found = rc_setup()
    assert found.inputs == ["A"] and list(found.outputs) == ["Y", "Y_N"]
    assert found.supplies == {"VCC": 3.4, "VEE": 0.0}
    assert found.levels["A"] == pytest.approx((2.312, 2.712))
    assert found.levels["Y"] == pytest.approx((2.5, 2.55))


@pytest.mark.parametrize("cell, says", [
    ("ecl_buf_none", "no netlist"),
    ("ecl_buf_garbled", "has no .subckt ecl_buf_garbled"),
    ("ecl_buf_open", "has no .ends"),
    ("ecl_buf_missing", "0 \\[\\[cell\\]\\] entries"),
])
def test_missing_or_garbled_netlist_raises(cell, says):
    with pytest.raises(CharacteriseError, match=says):
        rc_setup(cell)


def edited(**changes):
    config = characterise.read_config(CONFIG)
    entry = next(entry for entry in config["cell"] if entry["name"] == "ecl_buf_rc")
    entry.update(changes)
    return config


@pytest.mark.parametrize("changes, says", [
    ({"ports": "A Y_N Y VCC VEE VTT VREF VCS"}, "differ from the netlist"),
    ({"levels": {"A": LEVELS, "Y": ["vdd - 0.90", "vdd - 0.85"]}}, "levels.Y_N"),
    ({"levels": {"A": LEVELS[::-1], "Y": LEVELS, "Y_N": LEVELS}}, "high above low"),
    ({"bias": {"VTT": "open", "VREF": "open", "VCS": "open", "VBB": "1.2"}}, "bias names VBB"),
    ({"bias": {"VTT": "open", "VREF": "open", "VCS": "open", "Y": "1.2"}}, "no signal port Y"),
])
def test_bad_cell_entry_raises(changes, says):
    with pytest.raises(CharacteriseError, match=says):
        rc_setup(config=edited(**changes))


def test_cell_without_a_function_raises():
    assert characterise.functions("ecl_buf_conv_p3") == {"Y": "A", "Y_N": "!A"}
    with pytest.raises(CharacteriseError, match="no logic function"):
        characterise.functions("ecl_nokit")


def gate(functions):
    levels = {pin: (2.312, 2.712) for pin in ("A", "B")} | {pin: (2.5, 2.55) for pin in functions}
    return characterise.Setup("gate", ["A", "B", *functions], ["A", "B"], {pin: liberty.parse_function(text) for pin, text in functions.items()},
                              {}, levels, "", [])


def test_groups_hold_the_other_inputs_where_the_edge_shows():
    found = characterise.groups(gate({"Y": "A*B"}))
    assert found == [Group("A", 1, (("B", 1),)), Group("A", 0, (("B", 1),)), Group("B", 1, (("A", 1),)), Group("B", 0, (("A", 1),))]
    assert len(characterise.groups(gate({"Y": "A^B"}))) == 8
    assert characterise.switching(gate({"Y": "A", "Y_N": "!A"}), Group("A", 0, (("B", 0),))) == {"Y": 0, "Y_N": 1}
    with pytest.raises(CharacteriseError, match="no input moves"):
        characterise.groups(gate({"Y": "1"}))


# operating points and thresholds


def test_levels_of_an_input_are_the_fixed_point_where_none_are_stated():
    setup = gate({"Y": "A"})
    setup.levels["A"] = None
    assert characterise.window_levels(setup, {"A": (2.3444, 2.6054, 0.02e-3, 0.01e-3)}) == {"A": (2.3444, 2.6054)}


def test_stated_levels_hold_within_the_tolerance():
    setup = gate({"Y": "A"})
    setup.levels["A"] = (2.3444, 2.6054)
    edge = characterise.LEVEL_TOLERANCE
    for found in ((2.3444 + edge - 1e-5, 2.6054), (2.3444, 2.6054 - edge + 1e-5)):
        assert characterise.window_levels(setup, {"A": (*found, 0, 0)}) == {"A": (2.3444, 2.6054)}
    for found in ((2.3444 + edge + 1e-5, 2.6054), (2.3444, 2.6054 - edge - 1e-5)):
        with pytest.raises(CharacteriseError, match="own levels"):
            characterise.window_levels(setup, {"A": (*found, 0, 0)})


def test_levels_still_moving_in_the_last_round_raise():
    setup = gate({"Y": "A"})
    setup.levels["A"] = None
    edge = characterise.LEVEL_SETTLED
    assert characterise.window_levels(setup, {"A": (2.3, 2.6, edge * 0.9, 0)})
    for moved in ((edge * 1.1, edge * 0.5), (edge * 0.5, edge * 1.1)):
        with pytest.raises(CharacteriseError, match="still moved"):
            characterise.window_levels(setup, {"A": (2.3, 2.6, *moved)})
    with pytest.raises(CharacteriseError, match="does not switch"):
        characterise.window_levels(setup, {"A": (2.6, 2.3, 0, 0)})


def test_an_input_takes_the_levels_of_the_output_that_follows_it():
    outputs = {pin: liberty.parse_function(text) for pin, text in {"Y": "A", "Y_N": "!A"}.items()}
    assert characterise.follower(outputs, "A") == "Y"
    for functions in ({"Y": "!A"}, {"Y": "A*B"}, {"Y": "A", "Z": "A"}):
        with pytest.raises(CharacteriseError, match="follow A"):
            characterise.follower({pin: liberty.parse_function(text) for pin, text in functions.items()}, "A")


def test_bounds_centre_the_configured_gap_between_the_dc_levels():
    setup = gate({"Y": "A"})
    for levels in ((2.34, 2.606, 2.35), (2.606, 2.35, 2.34)):
        found = characterise.bounds(setup, [{"levels": {"Y": level}} for level in levels])
        assert found["Y"] == pytest.approx((2.448, 2.498))
    with pytest.raises(CharacteriseError, match="no DC level"):
        characterise.bounds(setup, [])


def test_leakage_is_the_mean_supply_power():
    points = [{"currents": {"VCC": 0.29e-3, "VEE": -0.29e-3}}, {"currents": {"VCC": 0.31e-3, "VEE": -0.31e-3}}]
    assert characterise.leakage(points, {"VCC": 3.4, "VEE": 0.0}) == pytest.approx(3.4e-3 * 0.3)
    with pytest.raises(CharacteriseError):
        characterise.leakage([], {"VCC": 3.4})


def test_nodesets_from_wrnodev():
    lines = spice.nodesets((CASES / "char_nodes.txt").read_text())
    assert lines == [".nodeset v(vcc)=3.4", ".nodeset v(xdut.tail)=2.0257", ".nodeset v(xdut.xqa.t)=0.53"]
    assert [line for line in lines if not characterise.THERMAL.match(line)] == lines[:2]
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.nodesets((CASES / "char_nodes_garbled.txt").read_text())
    with pytest.raises(spice.SpiceError, match="no node"):
        spice.nodesets("* Intermediate Transient Solution\n")


# waveform files


def test_waves_are_read_in_columns():
    data = spice.read_waves(CASES / "char_waves.txt", 2, 2e-10)
    assert data.shape == (3, 3) and data[1, -1] == 2.5


def test_waves_just_short_of_the_run_raise():
    spice.read_waves(CASES / "char_waves.txt", 2, 2e-10 * (1 + 0.9e-6))
    with pytest.raises(spice.SpiceError, match="short of"):
        spice.read_waves(CASES / "char_waves.txt", 2, 2e-10 * (1 + 1.1e-6))


@pytest.mark.parametrize("case, says", [
    ("char_waves_truncated.txt", "do not make rows"),
    ("char_waves_garbled.txt", "garbled"),
    ("char_waves_nan.txt", "non-finite"),
    ("char_waves_backwards.txt", "backwards"),
    ("char_waves_none.txt", "no waveform file"),
])
def test_bad_waves_raise(case, says):
    with pytest.raises(spice.SpiceError, match=says):
        spice.read_waves(CASES / case, 2, 1e-10)


# measurements

TIMES = numpy.linspace(0, 4e-9, 4001)


def ramp(start, end, begin, length):
    return start + (end - start) * numpy.clip((TIMES - begin) / length, 0, 1)


def test_edge_of_a_straight_ramp():
    volts = ramp(2.34, 2.61, 1e-9, 100e-12)
    delay, slew = characterise.edge(TIMES, volts, 0.95e-9, 3e-9, True, (2.5, 2.55))
    assert delay == pytest.approx(100e-12, abs=1e-14)
    assert slew == pytest.approx(60e-12, abs=1e-14)
    delay, slew = characterise.edge(TIMES, volts[::-1], 2.95e-9, 3e-9, False, (2.5, 2.55))
    assert slew == pytest.approx(60e-12, abs=1e-14)


def test_edge_takes_the_last_crossing():
    volts = ramp(2.34, 2.61, 1e-9, 100e-12) - ramp(0, 0.2, 1.2e-9, 10e-12) + ramp(0, 0.2, 1.3e-9, 10e-12)
    delay, _ = characterise.edge(TIMES, volts, 1e-9, 3e-9, True, (2.5, 2.55))
    assert delay == pytest.approx(0.3e-9, abs=10e-12)


def test_edge_is_timed_against_its_level_at_the_window_end():
    # the output creeps on after the edge, so a later window end moves the 50 % level up
    volts = ramp(2.34, 2.60, 1e-9, 100e-12) + ramp(0, 0.02, 1.1e-9, 2.9e-9)
    early, _ = characterise.edge(TIMES, volts, 1e-9, 1.2e-9, True, (2.5, 2.55))
    late, _ = characterise.edge(TIMES, volts, 1e-9, 4e-9, True, (2.5, 2.55))
    assert late > early


def test_edge_past_the_run_raises():
    volts = ramp(2.34, 2.61, 1e-9, 100e-12)
    characterise.edge(TIMES, volts, 1e-9, 4e-9 * (1 + 0.9e-6), True, (2.5, 2.55))
    with pytest.raises(CharacteriseError, match="before the settling window"):
        characterise.edge(TIMES, volts, 1e-9, 4e-9 * (1 + 1.1e-6), True, (2.5, 2.55))


def test_edge_that_misses_a_level_raises():
    # just short of the lowest 1, then just above the highest 0 at the start
    for volts in (ramp(2.34, 2.5499, 1e-9, 100e-12), ramp(2.5001, 2.61, 1e-9, 100e-12)):
        with pytest.raises(CharacteriseError, match="across its levels"):
            characterise.edge(TIMES, volts, 1e-9, 3e-9, True, (2.5, 2.55))
    characterise.edge(TIMES, ramp(2.5, 2.55, 1e-9, 100e-12), 1e-9, 3e-9, True, (2.5, 2.55))
    with pytest.raises(CharacteriseError, match="no fall"):
        characterise.edge(TIMES, ramp(2.34, 2.61, 1e-9, 100e-12), 1e-9, 3e-9, False, (2.5, 2.55))


def test_straight_shape_is_a_ramp_crossing_its_threshold_halfway():
    for rising in (1, 0):
        times, shares = characterise.STRAIGHT.points(60e-12, 0.5, rising)
        assert times.tolist() == pytest.approx([-50e-12, 50e-12]) and shares.tolist() == [0, 1]
    window = characterise.window(characterise.STRAIGHT, 60e-12, 0.5, 1, 0)
    assert (window.cross - window.begin, window.ramp) == pytest.approx((50e-12, 100e-12))


def test_shape_is_timed_at_its_own_thresholds():
    # a rising edge that makes 20 % at 1, 50 % at 2 and 80 % at 5: the threshold moves it, the slew stretches it
    shape = characterise.Shape((0.0, 1.0, 2.0, 5.0, 9.0), (0.0, 0.2, 0.5, 0.8, 1.0))
    times, _ = shape.points(40e-12, 0.5, 1)
    assert times.tolist() == pytest.approx([-20e-12, -10e-12, 0, 30e-12, 70e-12])
    # a fall makes 20 % of its drop at 1 and crosses 80 % of the levels there
    times, _ = shape.points(40e-12, 0.2, 0)
    assert times.tolist() == pytest.approx([-50e-12, -40e-12, -30e-12, 0, 40e-12])


def exponential(tau, rising):
    volts = 2.6 - 0.26 * numpy.exp(-numpy.clip(TIMES - 1e-9, 0, None) / tau)
    return volts if rising else 4.94 - volts


def test_shape_of_an_exponential_edge():
    expected = [(math.log(0.99) - math.log(1 - share)) / math.log(4) for share in characterise.SHAPE_SHARES]
    for rising in (1, 0):
        found = characterise.shape_of(TIMES, exponential(100e-12, rising), 4e-9, rising)
        assert found.tolist() == pytest.approx(expected, abs=0.005)
    with pytest.raises(CharacteriseError, match="never makes"):
        characterise.shape_of(TIMES, numpy.full(len(TIMES), 2.6), 4e-9, 1)


def test_own_shapes_come_from_the_load_whose_slew_equals_the_row():
    # a straight ramp at the light load and an exponential edge at the heavy one
    setup = gate({"Y": "A", "Y_N": "!A"})
    window = characterise.Window(0.5e-9, 0.6e-9, 0.2e-9, 4e-9)
    waves = [{"time": TIMES, "window": window, "outputs": {"Y": volts}} for volts in (ramp(2.34, 2.6, 1e-9, 100e-12), exponential(100e-12, 1))]
    straight = [(share - 0.01) / 0.6 for share in characterise.SHAPE_SHARES]
    curved = characterise.shape_of(TIMES, exponential(100e-12, 1), 4e-9, 1)
    for slew, weight in ((60e-12, 0), (80e-12, 0.25), (140e-12, 1), (30e-12, 0), (400e-12, 1)):
        found, = characterise.own_shapes(setup, Group("A", 1, ()), waves, (slew,), (2e-15, 20e-15), [[60e-12, 140e-12]], [2.9e-9, 2.9e-9])
        assert numpy.array(found.times) == pytest.approx(slew * ((1 - weight) * numpy.array(straight) + weight * curved), abs=1e-15)
        assert found.shares == characterise.SHAPE_SHARES
    # a slew that falls with the load takes the same shapes from the other end
    found, = characterise.own_shapes(setup, Group("A", 1, ()), waves, (80e-12,), (2e-15, 20e-15), [[140e-12, 60e-12]], [2.9e-9, 2.9e-9])
    assert numpy.array(found.times) == pytest.approx(80e-12 * (0.25 * numpy.array(straight) + 0.75 * curved), abs=1e-15)


def test_matching_load_takes_the_first_bracket_or_the_nearest_slew():
    assert characterise.matching_load([40e-12, 40e-12, 60e-12, 100e-12], 80e-12) == (2, pytest.approx(0.5))
    assert characterise.matching_load([50e-12, 45e-12, 50e-12, 70e-12], 47e-12) == (0, pytest.approx(0.6))
    assert characterise.matching_load([50e-12, 45e-12, 50e-12, 70e-12], 10e-12) == (1, 0.0)
    assert characterise.matching_load([50e-12, 45e-12, 50e-12, 70e-12], 90e-12) == (2, 1.0)
    # two loads equally near: the lighter one, in either order of the slews
    assert characterise.matching_load([30e-12, 40e-12, 35e-12, 40e-12], 50e-12) == (1, 0.0)
    assert characterise.matching_load([40e-12, 30e-12, 35e-12, 40e-12], 50e-12) == (0, 0.0)


def test_charge_leaves_out_the_standing_current():
    current = 1e-6 + numpy.where((TIMES > 1e-9) & (TIMES < 1.1e-9), 20e-6, 0.0)
    assert characterise.charge(TIMES, current, 0.5e-9) == pytest.approx(20e-6 * 0.1e-9, rel=0.02)
    with pytest.raises(CharacteriseError):
        characterise.charge(TIMES, current, 5e-9)


def test_capacitance_is_taken_at_the_slew_nearest_50_ps():
    setup = gate({"Y": "A"})
    window = characterise.Window(0.5e-9, 0.6e-9, 0.2e-9, 4e-9)

    def point(farads):
        current = numpy.where((TIMES > 1e-9) & (TIMES < 1.1e-9), farads * 0.4 / 0.1e-9, 0.0)
        return {"time": TIMES, "current": current, "window": window}

    for slews, wanted in (((40e-12, 70e-12), 2e-15), ((30e-12, 55e-12), 5e-15)):
        waves = {Group("A", edge, (("B", 1),)): [point(2e-15), point(3e-15), point(5e-15), point(7e-15)] for edge in (0, 1)}
        found = characterise.capacitance(setup, "A", waves, slews, (2e-15, 20e-15))
        assert found == pytest.approx(wanted, rel=0.02)
    with pytest.raises(CharacteriseError, match="no edge of B"):
        characterise.capacitance(setup, "B", waves, slews, (2e-15, 20e-15))


def test_charge_until_leaves_out_the_current_before_the_edge():
    current = 1e-6 + numpy.where((TIMES > 1e-9) & (TIMES < 1.1e-9), 20e-6, 0.0)
    assert characterise.charge_until(TIMES, current, 0.5e-9, 1.05e-9) == pytest.approx(20e-6 * 0.05e-9, rel=0.02)
    for begin, end in ((0.5e-9, 5e-9), (1.1e-9, 1e-9)):
        with pytest.raises(CharacteriseError, match="outside"):
            characterise.charge_until(TIMES, current, begin, end)


def test_edge_capacitance_counts_the_charge_before_the_crossing():
    # the rising edge takes 12 fF of charge over the first half of its swing, the falling edge 4 fF over its first half
    setup = gate({"Y": "A"})
    window = characterise.Window(0.5e-9, 1.05e-9, 0.1e-9, 4e-9)
    swing = 0.4

    def point(farads):
        current = numpy.where((TIMES > 1e-9) & (TIMES < 1.05e-9), farads * swing / 2 / 0.05e-9, 0.0)
        return {"time": TIMES, "current": current, "window": window}

    waves = {Group("A", 1, (("B", 1),)): [point(12e-15)] * 4, Group("A", 0, (("B", 1),)): [point(4e-15)] * 4}
    found = characterise.edge_capacitance(setup, "A", waves, (40e-12, 70e-12), (2e-15, 20e-15))
    assert found[1] == pytest.approx(12e-15, rel=0.02) and found[0] == pytest.approx(4e-15, rel=0.02)
    with pytest.raises(CharacteriseError, match="no falling edge"):
        characterise.edge_capacitance(setup, "A", {Group("A", 1, (("B", 1),)): [point(12e-15)] * 4}, (40e-12, 70e-12), (2e-15, 20e-15))


def test_settle_is_the_longest_of_the_arcs():
    quick = (numpy.array([[20e-12, 30e-12]]), numpy.array([[30e-12, 40e-12]]))
    slow = (numpy.array([[400e-12, 450e-12]]), numpy.array([[500e-12, 550e-12]]))
    assert characterise.settle([quick], 0) == characterise.SETTLE_LEAST
    assert characterise.settle([quick, slow], 1) == pytest.approx(4 * 450e-12 + 5 * 550e-12)
    assert characterise.settle([slow, quick], 1) == pytest.approx(4 * 450e-12 + 5 * 550e-12)


def test_slowest_takes_each_entry_from_either_table():
    first, second = [[1.0, 4.0], [5.0, 2.0]], [[3.0, 2.0], [1.0, 6.0]]
    assert characterise.slowest([first, second]).tolist() == [[3.0, 4.0], [5.0, 6.0]]
    assert characterise.slowest([second, first]).tolist() == [[3.0, 4.0], [5.0, 6.0]]
    with pytest.raises(CharacteriseError, match="shapes"):
        characterise.slowest([first, [[1.0, 2.0]]])


def test_arcs_take_the_slowest_side_state():
    setup = gate({"Y": "A*B"})
    tables = {Group("A", edge, (("B", 1),)): {"Y": (numpy.full((1, 1), 10.0 + edge), numpy.full((1, 1), 20.0 + edge))} for edge in (0, 1)}
    tables |= {Group("B", edge, (("A", 1),)): {"Y": (numpy.full((1, 1), 30.0), numpy.full((1, 1), 40.0))} for edge in (0, 1)}
    found = characterise.arcs(setup, tables)
    assert found["Y", "A"][0] == "positive_unate"
    assert found["Y", "A"][1][1][0].tolist() == [[11.0]] and found["Y", "B"][1][0][1].tolist() == [[40.0]]


def test_arcs_refuse_a_non_unate_or_one_way_arc():
    setup = gate({"Y": "A^B"})
    one = (numpy.ones((1, 1)), numpy.ones((1, 1)))
    tables = {group: {"Y": one} for group in characterise.groups(setup)}
    with pytest.raises(CharacteriseError, match="not unate"):
        characterise.arcs(setup, tables)
    setup = gate({"Y": "A"})
    with pytest.raises(CharacteriseError, match="one way"):
        characterise.arcs(setup, {Group("A", 1, (("B", 0),)): {"Y": one}})


# whole runs on the resistor-capacitor stand-in

SLEWS = (20e-12, 200e-12)
LOADS = (4e-15, 20e-15)


def response(points, tau, share):
    """when a resistor and capacitor driven by a piecewise-linear share of the swing reach a share of theirs, solved
    segment by segment"""
    points = list(points) + [(points[-1][0] + 40 * tau, points[-1][1])]
    made = points[0][1]
    for (begin, start), (end, stop) in zip(points, points[1:]):
        slope = (stop - start) / (end - begin)
        times = numpy.linspace(0, end - begin, 20001)
        volts = start + slope * (times - tau) + (made - start + slope * tau) * numpy.exp(-times / tau)
        if volts[-1] >= share:
            return begin + float(numpy.interp(share, volts, times))
        made = volts[-1]
    raise AssertionError("the response never reaches the share")


def test_rc_buffer_against_its_exact_response(monkeypatch):
    # a linear network lets ngspice take long steps, so the step is held to a tenth of the usual one here
    monkeypatch.setattr(characterise, "STEPS", 10 * characterise.STEPS)
    libraries = characterise.characterise(["typ_27C"], ["ecl_buf_rc"], CONFIG, NETLIST, lef=LEF, workers=1, slews=SLEWS, loads=LOADS)
    library = libraries["typ_27C"]
    assert library.input_threshold == 50
    cell = library.cells[0]
    assert cell.area == pytest.approx(12.48 * 22.68)
    assert cell.leakage == pytest.approx(3.4 ** 2 / 11.56e3, rel=1e-3)
    pins = {pin.name: pin for pin in cell.pins}
    assert pins["A"].capacitance == pytest.approx(5e-15, rel=0.02)
    assert (pins["A"].rise_capacitance, pins["A"].fall_capacitance) == pytest.approx((5e-15, 5e-15), rel=0.02)
    for name, sense in (("Y", "positive_unate"), ("Y_N", "negative_unate")):
        arc, = pins[name].arcs
        assert (arc.related, arc.sense) == ("A", sense)
        for edge, kind in ((1, "rise"), (0, "fall")):
            # the input edge is the one that the library states for A, which crosses its threshold at time 0
            rows = pins["A"].waveforms[edge if sense == "positive_unate" else 1 - edge][1]
            for row, slew in enumerate(SLEWS):
                times, shares = characterise.Shape(rows[row], library.shares).points(slew, 0.5, 1)
                for column, load in enumerate(LOADS):
                    points = [(times[0] - 1e-12, 0.0), *zip(times, shares)]
                    reached = {share: response(points, 5e3 * load, share) for share in (0.2, 0.5, 0.8)}
                    assert arc.tables[f"cell_{kind}"].values[row][column] == pytest.approx(reached[0.5], rel=0.005, abs=0.3e-12)
                    assert arc.tables[f"{kind}_transition"].values[row][column] == pytest.approx(reached[0.8] - reached[0.2], rel=0.005, abs=0.3e-12)


def test_levels_are_stated_at_a_corner_and_found_elsewhere():
    assert characterise.corner(characterise.read_config(CONFIG), "typ_27C").stated
    assert not characterise.corner(characterise.read_config(CONFIG), "typ_m40C").stated
    for point, levels in (("typ_27C", (2.312, 2.712)), ("typ_m40C", (2.262, 2.662))):
        library = characterise.characterise([point], ["ecl_buf_rc"], CONFIG, NETLIST, lef=LEF, workers=1, slews=SLEWS[:1], loads=LOADS[:1])[point]
        pin = next(pin for pin in library.cells[0].pins if pin.name == "A")
        # the stand-in's Y follows A exactly, so the search stays where it starts, at VREF (2.462 V) +-0.2 V
        assert pin.levels == pytest.approx(levels, abs=1e-5)


def test_stated_levels_off_the_cells_own_fail_the_run(tmp_path):
    # the stuck stand-in switches between 2.312 and 2.712 V, so stated levels 1.1 mV off must fail
    text = (CASES / "char_config.toml").read_text()
    cell = text.index('name = "ecl_buf_stuck"')
    stated = '["vdd - 1.088", "vdd - 0.688"]'
    text = text[:cell] + text[cell:].replace(stated, '["vdd - 1.0869", "vdd - 0.688"]', 1)
    (tmp_path / "config.toml").write_text(text)
    with pytest.raises(CharacteriseError, match="ecl_buf_stuck: levels.A states 2.3131 and 2.7120 V, but the cell's own levels are 2.3120"):
        characterise.characterise(["typ_27C"], ["ecl_buf_stuck"], tmp_path / "config.toml", NETLIST, lef=LEF, workers=1, slews=SLEWS[:1], loads=LOADS[:1])


def test_run_too_short_for_the_settling_window_raises(monkeypatch):
    monkeypatch.setattr(characterise, "RUN_SETTLE", 1.5e-9)
    with pytest.raises(CharacteriseError, match="before the settling window"):
        characterise.characterise(["typ_27C"], ["ecl_buf_rc"], CONFIG, NETLIST, lef=LEF, workers=1, slews=SLEWS[:1], loads=LOADS)


def test_bad_device_line_fails_the_run():
    with pytest.raises(spice.SpiceError, match="char_typ_27C_ecl_buf_bad_op"):
        characterise.characterise(["typ_27C"], ["ecl_buf_bad"], CONFIG, NETLIST, lef=LEF, workers=1, slews=SLEWS, loads=LOADS)


def test_point_that_fails_to_converge_fails_the_run():
    with pytest.raises(spice.SpiceError, match="char_typ_27C_ecl_buf_stuck_A_rise_ramp: ngspice: tran simulation\\(s\\) aborted"):
        characterise.characterise(["typ_27C"], ["ecl_buf_stuck"], CONFIG, NETLIST, lef=LEF, workers=1, slews=SLEWS[:1], loads=LOADS[:1])


def test_missing_lef_fails_before_any_run():
    with pytest.raises(liberty.LibertyError, match="no LEF"):
        characterise.characterise(["typ_27C"], ["ecl_buf_rc"], CONFIG, NETLIST, lef="tests/cases/char_none_{cell}.lef", workers=1)
