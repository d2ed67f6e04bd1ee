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


def test_threshold_is_the_mean_share_of_vref():
    assert characterise.threshold([37.40, 37.52]) == 37.46
    assert characterise.threshold([37.52, 37.40]) == 37.46


def test_threshold_spread_just_past_the_limit_raises():
    edge = characterise.SPREAD
    assert characterise.threshold([37.0, 37.0 + edge - 0.01]) == pytest.approx(37.0 + (edge - 0.01) / 2, abs=0.01)
    for shares in ([37.0, 37.0 + edge + 0.01], [37.0 + edge + 0.01, 37.0]):
        with pytest.raises(CharacteriseError, match="apart"):
            characterise.threshold(shares)
    with pytest.raises(CharacteriseError, match="outside"):
        characterise.threshold([-0.1, 0.1])
    with pytest.raises(CharacteriseError, match="no VREF"):
        characterise.threshold([])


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


def crossing(share, slew, tau):
    """when a ramp of this 20-80 % slew into a resistor and capacitor reaches a share of its swing, by the formula"""
    length = slew / 0.6
    times = numpy.linspace(0, length + 20 * tau, 400001)
    before = (times - tau * (1 - numpy.exp(-times / tau))) / length
    after = 1 - tau / length * (math.exp(length / tau) - 1) * numpy.exp(-times / tau)
    return float(numpy.interp(share, numpy.where(times <= length, before, after), times))


def test_rc_buffer_against_the_formula(monkeypatch):
    # a linear network lets ngspice take long steps, so the step is held to a tenth of the usual one here
    monkeypatch.setattr(characterise, "STEPS", 10 * characterise.STEPS)
    libraries = characterise.characterise(["typ_27C"], ["ecl_buf_rc"], CONFIG, NETLIST, lef=LEF, workers=1, slews=SLEWS, loads=LOADS)
    library = libraries["typ_27C"]
    assert library.input_threshold == 37.5
    cell = library.cells[0]
    assert cell.area == pytest.approx(12.48 * 22.68)
    assert cell.leakage == pytest.approx(3.4 ** 2 / 11.56e3, rel=1e-3)
    pins = {pin.name: pin for pin in cell.pins}
    assert pins["A"].capacitance == pytest.approx(5e-15, rel=0.02)
    for name, sense in (("Y", "positive_unate"), ("Y_N", "negative_unate")):
        arc, = pins[name].arcs
        assert (arc.related, arc.sense) == ("A", sense)
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                tau = 5e3 * load
                # the input crosses 37.5 % of its levels, which a fall reaches at 62.5 % of its ramp
                moved = crossing(0.5, slew, tau)
                delays = {"rise": moved - 0.375 * slew / 0.6, "fall": moved - 0.625 * slew / 0.6}
                if sense == "negative_unate":
                    delays = {"rise": delays["fall"], "fall": delays["rise"]}
                transition = crossing(0.8, slew, tau) - crossing(0.2, slew, tau)
                for edge in ("rise", "fall"):
                    assert arc.tables[f"cell_{edge}"].values[row][column] == pytest.approx(delays[edge], rel=0.005, abs=0.3e-12)
                for kind in ("rise_transition", "fall_transition"):
                    assert arc.tables[kind].values[row][column] == pytest.approx(transition, rel=0.005, abs=0.3e-12)


def test_run_too_short_for_the_settling_window_raises(monkeypatch):
    monkeypatch.setattr(characterise, "RUN_SETTLE", 1.5e-9)
    with pytest.raises(CharacteriseError, match="before the settling window"):
        characterise.characterise(["typ_27C"], ["ecl_buf_rc"], CONFIG, NETLIST, lef=LEF, workers=1, slews=SLEWS[:1], loads=LOADS)


def test_bad_device_line_fails_the_run():
    with pytest.raises(spice.SpiceError, match="char_typ_27C_ecl_buf_bad_op"):
        characterise.characterise(["typ_27C"], ["ecl_buf_bad"], CONFIG, NETLIST, lef=LEF, workers=1, slews=SLEWS, loads=LOADS)


def test_point_that_fails_to_converge_fails_the_run():
    with pytest.raises(spice.SpiceError, match="char_typ_27C_ecl_buf_stuck_A_rise: ngspice: tran simulation\\(s\\) aborted"):
        characterise.characterise(["typ_27C"], ["ecl_buf_stuck"], CONFIG, NETLIST, lef=LEF, workers=1, slews=SLEWS[:1], loads=LOADS[:1])


def test_missing_lef_fails_before_any_run():
    with pytest.raises(liberty.LibertyError, match="no LEF"):
        characterise.characterise(["typ_27C"], ["ecl_buf_rc"], CONFIG, NETLIST, lef="tests/cases/char_none_{cell}.lef", workers=1)
