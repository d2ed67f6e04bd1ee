import math
import re
from pathlib import Path

import numpy
import pytest

from benches import datasheet
from ecl import characterise, liberty, spice

CASES = Path(__file__).parent / "cases"
CDL = Path(__file__).parent.parent / "cdl"
LIB = Path(__file__).parent.parent / "lib"

# rppd at res_typ and 27 C: the kit passes w + 0.006 um to a model card whose xw widens it by
# 0.006 um again
RPPD_SHEET_OHM = 260.0
RPPD_END_OHM_UM = 35.0
RPPD_WIDTH_BIAS_UM = 0.012


def resistors(cell):
    """rppd values of the schematic in ohm, by instance name"""
    found = {}
    for line in (CDL / f"{cell}.cdl").read_text().splitlines():
        match = re.match(r"(X\w+) .* rppd w=([\d.]+)u l=([\d.]+)u", line)
        if match:
            width, length = float(match.group(2)), float(match.group(3))
            found[match.group(1)] = RPPD_SHEET_OHM * length / (width + RPPD_WIDTH_BIAS_UM) + 2 * RPPD_END_OHM_UM / width
    return found


@pytest.fixture(scope="module")
def operating_points():
    """both DC states of each cell in the fixture, schematic, typ_27C"""
    found = {}
    for cell in datasheet.CELLS:
        deck = datasheet.dc_deck(cell, "typ_27C", schematic=True, probes=[("es", "xdut.es")])
        names = datasheet.DC_FIGURES + ("es_low", "es_high")
        found[cell] = spice.run(deck, f"test_sheet_{cell}", names)
    return found


@pytest.fixture(scope="module")
def committed():
    return {cell: datasheet.read_table(datasheet.TABLES / f"{cell}.rst") for cell in datasheet.CELLS}


# every amp from VCC leaves through the two follower resistors and the source emitter
# resistor; base currents from A, VREF and VCS are left out
@pytest.mark.parametrize("cell", datasheet.CELLS)
def test_supply_current_by_ohms_law(cell, operating_points, committed):
    ohms = resistors(cell)
    values = operating_points[cell]
    states = []
    for state, other in (("low", "high"), ("high", "low")):
        amps = values[f"y_{state}_v"] / ohms["XRPY"] + values[f"yn_{other}_v"] / ohms["XRPN"]
        amps += values[f"es_{state}"] / ohms["XRE"]
        states.append(1e3 * amps)
        assert 1e3 * amps == pytest.approx(values[f"supply_{state}_ma"], rel=0.01)
    table = committed[cell]["typ_27C"]["supply_ma"][0]
    assert table == pytest.approx(max(states), rel=0.03)


# the falling output is slewed by the follower resistor alone: the falling delay holds at
# least the slew of half the swing, and a half period at the toggle rate at least the slew of
# 80 % of it and at most the falling delay on top
@pytest.mark.parametrize("cell", datasheet.CELLS)
def test_toggle_rate_by_hand(cell, operating_points, committed):
    figures = {key: value for key, (value, run) in committed[cell]["typ_27C"].items()}
    values = operating_points[cell]
    middle = (values["y_high_v"] + values["y_low_v"]) / 2
    amps = middle / resistors(cell)["XRPY"]
    slew = figures["swing_y_mv"] * 1e-3 * datasheet.LOAD_PF * 1e-12 / amps
    assert figures["delay_rise_ps"] * 1e-12 < slew / 2 <= figures["delay_fall_ps"] * 1e-12
    slew *= datasheet.TOGGLE_SHARE
    slowest = 1e-9 / (2 * (figures["delay_fall_ps"] * 1e-12 + slew))
    fastest = 1e-9 / (2 * slew)
    assert slowest <= figures["toggle_ghz"] <= fastest


def toggling(frequency_ghz, amplitudes, cycles=datasheet.TOGGLE_CYCLES, points=200):
    period = 1e-9 / frequency_ghz
    time = numpy.linspace(0, cycles * period, cycles * points + 1)
    phase = numpy.sin(2 * math.pi * time / period)
    which = numpy.minimum((time / period).astype(int), cycles - 1)
    return time, 2.4 + 0.5 * numpy.asarray(amplitudes)[which] * phase, period


@pytest.mark.parametrize("share, passes", [(0.801, True), (0.799, False)])
def test_toggle_needs_eighty_percent_in_every_judged_cycle(share, passes):
    time, signal, period = toggling(1.0, [share * 0.3] * datasheet.TOGGLE_CYCLES)
    assert datasheet.toggles(time, signal, period, 0.3, time[-1]) is passes


@pytest.mark.parametrize("where", [-1, -datasheet.TOGGLE_JUDGED])
def test_toggle_takes_the_smallest_judged_cycle(where):
    amplitudes = [0.3] * datasheet.TOGGLE_CYCLES
    amplitudes[where] = 0.2
    time, signal, period = toggling(1.0, amplitudes)
    assert not datasheet.toggles(time, signal, period, 0.3, time[-1])

    # an early cycle is not judged
    amplitudes = [0.3] * datasheet.TOGGLE_CYCLES
    amplitudes[-datasheet.TOGGLE_JUDGED - 1] = 0.2
    time, signal, period = toggling(1.0, amplitudes)
    assert datasheet.toggles(time, signal, period, 0.3, time[-1])


def test_toggle_run_cut_short_fails():
    time, signal, period = toggling(1.0, [0.3] * datasheet.TOGGLE_CYCLES)
    with pytest.raises(datasheet.DatasheetError, match="ends at"):
        datasheet.toggles(time, signal, period, 0.3, time[-1] + period)
    with pytest.raises(datasheet.DatasheetError, match="too few samples"):
        datasheet.toggles(time[-50:], signal[-50:], period, 0.3, time[-1])


def test_search_finds_the_highest_passing_rate():
    seen = []

    def judge(frequency, index):
        seen.append(index)
        return frequency <= 1.2345, f"run{frequency:.9f}"

    found, run = datasheet.search(judge)
    ratio = (datasheet.TOGGLE_HIGH_GHZ / datasheet.TOGGLE_LOW_GHZ) ** (0.5**datasheet.TOGGLE_STEPS)
    assert 1.2345 / ratio < found <= 1.2345
    assert run == f"run{found:.9f}"
    assert seen == list(range(datasheet.TOGGLE_STEPS))


def test_search_outside_its_range_fails():
    with pytest.raises(datasheet.DatasheetError, match="below the range"):
        datasheet.search(lambda frequency, index: (False, "run"))
    with pytest.raises(datasheet.DatasheetError, match="above the range"):
        datasheet.search(lambda frequency, index: (True, "run"))


def dc_values(low_ma, high_ma, y=(2.34, 2.60), yn=(2.34, 2.60)):
    return {
        "y_low_v": y[0],
        "y_high_v": y[1],
        "yn_low_v": yn[0],
        "yn_high_v": yn[1],
        "supply_low_ma": low_ma,
        "supply_high_ma": high_ma,
    }


@pytest.mark.parametrize("low, high", [(0.2935, 0.2939), (0.2939, 0.2935)])
def test_supply_current_takes_the_larger_state(low, high):
    assert datasheet.dc_figures(dc_values(low, high))["supply_ma"] == 0.2939


def test_swing_of_each_output():
    figures = datasheet.dc_figures(dc_values(0.3, 0.3, y=(2.3, 2.6), yn=(2.35, 2.55)))
    assert figures["swing_y_mv"] == pytest.approx(300)
    assert figures["swing_yn_mv"] == pytest.approx(200)


@pytest.mark.parametrize("y, yn", [((2.6, 2.3), (2.3, 2.6)), ((2.3, 2.6), (2.6, 2.3))])
def test_inverted_output_fails(y, yn):
    with pytest.raises(datasheet.DatasheetError, match="no buffer"):
        datasheet.dc_figures(dc_values(0.3, 0.3, y=y, yn=yn))


def edge_waves(rise_ps, fall_ps, invert=False, glitch=False):
    """A and Y as ramps around VREF = 2.46 V, Y following A by the given delays"""
    period = datasheet.DELAY_PERIOD_NS * 1e-9
    start = datasheet.DELAY_START_NS * 1e-9
    time = numpy.arange(0, start + 2 * period, 1e-12)
    vref = numpy.full_like(time, 2.46)

    def ramps(offsets):
        level = numpy.full_like(time, -0.13)
        for index in range(4):
            sign = 1 if index % 2 == 0 else -1
            at = start + index * period / 2 + offsets[index % 2]
            level = numpy.where(time >= at, sign * numpy.minimum((time - at) / 100e-12, 1) * 0.13 * 2 - sign * 0.13, level)
        return level

    a = vref + ramps((0, 0))
    y = vref + ramps((rise_ps * 1e-12, fall_ps * 1e-12)) * (-1 if invert else 1)
    if glitch:
        y = numpy.where((time > start + 0.7 * period) & (time < start + 0.72 * period), 2.7, y)
    return {"time": time, "v(a)": a, "v(y)": y, "v(vref)": vref}


@pytest.mark.parametrize("rise, fall", [(50.0, 400.0), (400.0, 50.0)])
def test_delays_by_edge(rise, fall):
    found = datasheet.delays(edge_waves(rise, fall))
    assert found["delay_rise_ps"] == pytest.approx(rise, abs=0.5)
    assert found["delay_fall_ps"] == pytest.approx(fall, abs=0.5)
    assert found["delay_ps"] == pytest.approx((rise + fall) / 2, abs=0.5)


def test_delays_of_a_wrong_waveform_fail():
    with pytest.raises(datasheet.DatasheetError, match="rise and fall in turn"):
        datasheet.delays(edge_waves(50, 400, invert=True))
    with pytest.raises(datasheet.DatasheetError, match="crosses VREF 6 times"):
        datasheet.delays(edge_waves(50, 400, glitch=True))
    with pytest.raises(datasheet.DatasheetError, match="outside its input edge"):
        datasheet.delays(edge_waves(-30, 400))


def test_waveform_files():
    waves = datasheet.read_waves(CASES / "sheet_toggle_waves.txt", ("v(y)",))
    assert len(waves["time"]) == 12 and waves["v(y)"][3] == pytest.approx(2.5)
    with pytest.raises(datasheet.DatasheetError, match="no waveform file"):
        datasheet.read_waves(CASES / "sheet_nothing.txt", ("v(y)",))
    for name in ("sheet_garbled_waves.txt", "sheet_short_waves.txt", "sheet_backwards_waves.txt"):
        with pytest.raises(datasheet.DatasheetError, match="garbled"):
            datasheet.read_waves(CASES / name, ("v(y)",))
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_waves(CASES / "sheet_toggle_waves.txt", ("v(a)", "v(y)"))


@pytest.mark.parametrize("case, says", [("sheet_dc_missing.txt", "missing"), ("sheet_dc_garbled.txt", "unparsed")])
def test_measure_lines(case, says):
    with pytest.raises(spice.SpiceError, match=says):
        spice.parse((CASES / case).read_text(), datasheet.DC_FIGURES)


def row(point, scale=1.0, supply=None):
    figures = {key: scale * (index + 1.5) for index, (key, _, _) in enumerate(datasheet.FIGURES)}
    runs = {key: f"sheet_cell_{point}_{key}" for key in figures}
    return dict(figures, cell="cell", point=point, supply_v=supply or datasheet.supply(point), runs=runs)


def test_table_reads_back(tmp_path):
    path = tmp_path / "cell.rst"
    path.write_text(datasheet.table("cell", [row("typ_27C"), row("slow_125C", 2)], "$PYTHON_EXE -m benches.datasheet"))
    assert path.read_text().startswith(".. generated by ``$PYTHON_EXE -m benches.datasheet``")
    found = datasheet.read_table(path)
    assert found["slow_125C"]["toggle_ghz"] == (pytest.approx(2 * 7.5, abs=1e-3), "build/spice/sheet_cell_slow_125C_toggle_ghz")
    assert found["typ_27C"]["swing_y_mv"][0] == 1.5
    assert datasheet.read_supplies(path) == {"typ_27C": datasheet.supply("typ_27C"), "slow_125C": datasheet.supply("slow_125C")}


def test_garbled_tables_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no table"):
        datasheet.read_table(tmp_path / "none.rst")
    with pytest.raises(datasheet.DatasheetError, match="garbled value"):
        datasheet.read_table(CASES / "sheet_table_garbled.rst")
    text = datasheet.table("cell", [row("typ_27C")], "command")
    (tmp_path / "short.rst").write_text("\n".join(line for line in text.splitlines() if "toggle" not in line))
    with pytest.raises(datasheet.DatasheetError, match="lacks toggle_ghz"):
        datasheet.read_table(tmp_path / "short.rst")
    with pytest.raises(datasheet.DatasheetError, match="typ_27C states no supply"):
        datasheet.read_supplies(CASES / "sheet_table_garbled.rst")


def test_missing_netlist_or_point_fails():
    with pytest.raises(datasheet.DatasheetError, match="no netlist"):
        datasheet.netlist("ecl_buf_nocell", schematic=True)
    with pytest.raises(datasheet.DatasheetError, match="unknown point"):
        datasheet.dc_deck("ecl_buf_conv_p1", "nokit_27C", schematic=True)


@pytest.mark.parametrize("offset, passes", [(0.019, True), (0.021, False), (-0.021, False)])
@pytest.mark.parametrize("level", ["low", "high"])
def test_delays_start_from_settled_levels(offset, passes, level):
    # the ramps of edge_waves rest at 2.33 and 2.59 V
    levels = {"low": 2.33, "high": 2.59}
    levels[level] += offset * 0.26
    if passes:
        datasheet.settled(edge_waves(50, 400), levels["low"], levels["high"])
    else:
        with pytest.raises(datasheet.DatasheetError, match="off its DC level"):
            datasheet.settled(edge_waves(50, 400), levels["low"], levels["high"])


# supply of the tables against the Liberty


def liberty_supply(path):
    """nom_voltage and the VCC of voltage_map"""
    library = liberty.read(path)
    assert "nom_voltage" in library.attributes, f"{path.name} has no nom_voltage"
    supplies = {entry[0]: entry[1:] for entry in library.attributes.get("voltage_map", [])}
    assert len(supplies.get("VCC", ())) == 1, f"{path.name} maps no voltage to VCC"
    return float(library.attributes["nom_voltage"]), float(supplies["VCC"][0])


def check_liberty_supply(path, volts):
    nominal, mapped = liberty_supply(path)
    assert nominal == pytest.approx(volts, abs=1e-6), f"{path.name}: nom_voltage {nominal} V, tables at {volts} V"
    assert mapped == pytest.approx(volts, abs=1e-6), f"{path.name}: VCC {mapped} V, tables at {volts} V"


def check_table_supply(path, point, volts):
    stated = datasheet.read_supplies(path).get(point)
    assert stated == pytest.approx(volts, abs=1e-6), f"{path.name}: {point} at {stated} V, Liberty at {volts} V"


@pytest.mark.parametrize("point", datasheet.CI_POINTS)
def test_tables_at_the_supply_of_the_liberty(point):
    volts = datasheet.supply(point)
    for cell in datasheet.CELLS:
        assert f"\nvvcc vcc 0 {volts}\n" in datasheet.dc_deck(cell, point, schematic=True)
        check_table_supply(datasheet.TABLES / f"{cell}.rst", point, volts)
    check_liberty_supply(LIB / f"ecl_{point}.lib", volts)


def test_each_point_at_the_supply_of_its_family():
    config = characterise.read_config(datasheet.CONFIG)
    for point in datasheet.POINTS:
        family = "typ_27C" if point.startswith("typ_") else "slow_125C"
        assert datasheet.supply(point) == characterise.corner(config, family).vdd


@pytest.mark.parametrize("pattern, replacement", [
    (r"nom_voltage : [\d.]+;", "nom_voltage : {};"),
    (r"voltage_map \(VCC, [\d.]+\);", "voltage_map (VCC, {});"),
    (r"\n *nom_voltage : [\d.]+;", ""),
    (r"\n *voltage_map \(VCC, [\d.]+\);", ""),
])
def test_liberty_at_another_supply_fails(tmp_path, pattern, replacement):
    volts = datasheet.supply("typ_27C")
    text, count = re.subn(pattern, replacement.format(round(volts - 0.17, 3)), (LIB / "ecl_typ_27C.lib").read_text())
    assert count == 1
    (tmp_path / "other.lib").write_text(text)
    check_liberty_supply(LIB / "ecl_typ_27C.lib", volts)
    with pytest.raises(AssertionError, match="nom_voltage|VCC"):
        check_liberty_supply(tmp_path / "other.lib", volts)


def test_table_at_another_supply_fails(tmp_path):
    path = tmp_path / "cell.rst"
    path.write_text(datasheet.table("cell", [row("slow_125C", supply=datasheet.supply("typ_27C"))], "command"))
    with pytest.raises(AssertionError, match="slow_125C at"):
        check_table_supply(path, "slow_125C", datasheet.supply("slow_125C"))


def test_configuration_off_the_tables_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no configuration"):
        datasheet.supply("slow_125C", tmp_path / "none.toml")
    (tmp_path / "typical.toml").write_text(
        '[[corner]]\nname = "typ_27C"\nprocess = "tt"\nvdd = 3.4\ntemp = 27\n\n'
        '[[corner]]\nname = "slow_125C"\nprocess = "ss"\nvdd = 3.23\ntemp = 125\n'
    )
    assert datasheet.supply("typ_m40C", tmp_path / "typical.toml") == 3.4
    with pytest.raises(datasheet.DatasheetError, match="not the slow models"):
        datasheet.supply("slow_m40C", tmp_path / "typical.toml")
