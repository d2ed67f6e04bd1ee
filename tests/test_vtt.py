import math

import numpy
import pytest

from benches.vtt import cascode, measure, study
from ecl import design, spice

CELL = study.CELL.read_text()


def nominal():
    return design.load().vcc_range()[1]


# settling time

TIME = numpy.linspace(0, 100e-9, 1001)


def test_settle_time_of_an_exponential():
    wave = 1.0 + 0.1 * numpy.exp(-TIME / 10e-9)
    # 0.1 exp(-t / 10 ns) falls below 1 mV at 10 ns ln(100)
    found = measure.settle_time(TIME, wave, 1.0, 0.001, 0.0, TIME[-1])
    assert found == pytest.approx(10e-9 * math.log(100), rel=1e-3)


def test_settle_time_just_past_the_band():
    wave = numpy.full_like(TIME, 1.0)
    wave[800] = 1.0 + 0.0010001
    assert measure.settle_time(TIME, wave, 1.0, 0.001, 0.0, TIME[-1]) == pytest.approx(TIME[800], abs=TIME[1])
    wave[800] = 1.0 + 0.0009999
    assert measure.settle_time(TIME, wave, 1.0, 0.001, 0.0, TIME[-1]) == 0.0


def test_settle_time_outside_at_the_end_of_the_window():
    wave = numpy.full_like(TIME, 1.0)
    wave[-1] = 1.1
    assert measure.settle_time(TIME, wave, 1.0, 0.001, 0.0, TIME[-1]) == TIME[-1]


@pytest.mark.parametrize("change", ["nan", "backwards", "short", "band", "window"])
def test_settle_time_garbled_input_raises(change):
    time, wave, band, stop = TIME.copy(), numpy.ones_like(TIME), 0.001, TIME[-1]
    if change == "nan":
        wave[5] = numpy.nan
    elif change == "backwards":
        time[5] = time[4] - 1e-12
    elif change == "short":
        wave = wave[:-1]
    elif change == "band":
        band = 0.0
    else:
        stop = 2 * TIME[-1]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, wave, 1.0, band, 0.0, stop)


# load edges

def edge(sign, stop=100e-9):
    # a step of 10 mV at 10 ns with a 50 mV peak, a 5 mV swing back and a slow tail
    wave = numpy.where(TIME < 10e-9, 1.0, 1.010)
    late = TIME >= 10e-9
    delay = (TIME[late] - 10e-9) / 4e-9
    wave[late] += 0.05 * numpy.exp(-delay) * numpy.cos(delay * 1.2)
    return 1.0 + sign * (wave - 1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_of_either_edge(sign):
    found = measure.step_response(TIME, edge(sign), 10e-9, 100e-9, 0.002)
    assert found["step_mv"] == pytest.approx(sign * 10, abs=0.01)
    # the first sample after the edge, 0.1 ns on
    assert found["peak_mv"] == pytest.approx(sign * 50 * math.exp(-0.025) * math.cos(0.03), abs=0.01)
    assert found["excursion_mv"] == pytest.approx(found["peak_mv"] + sign * 10, abs=0.01)
    assert sign * found["counter_mv"] < 0
    assert 10 < found["settle_ns"] < 40


def test_step_response_without_a_counter_swing():
    wave = numpy.where(TIME < 10e-9, 1.0, 1.0 + 0.02 * numpy.exp(-(TIME - 10e-9) / 5e-9))
    found = measure.step_response(TIME, wave, 10e-9, 100e-9, 0.002)
    assert found["counter_mv"] == 0.0
    assert found["peak_mv"] == pytest.approx(20, abs=0.5)


def test_step_response_without_samples_raises():
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.step_response(TIME, numpy.ones_like(TIME), 50e-9, 50.05e-9, 0.002)


# loop gain

FREQUENCY = numpy.logspace(2, 11, 181)


def loop(pole_hz, gain, delay_s):
    response = gain / (1 + 1j * FREQUENCY / pole_hz) * numpy.exp(-2j * numpy.pi * FREQUENCY * delay_s)
    return 20 * numpy.log10(numpy.abs(response)), numpy.degrees(numpy.unwrap(numpy.angle(response)))


def test_loop_margin_of_one_pole_and_a_delay():
    gain_db, phase = loop(1e5, 1000, 0.5e-9)
    found = measure.loop_margin(FREQUENCY, gain_db, phase)
    unity = 1e5 * math.sqrt(1000**2 - 1)
    assert found["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    expected = 180 - math.degrees(math.atan(unity / 1e5)) - 360 * unity * 0.5e-9
    assert found["phase_margin_deg"] == pytest.approx(expected, abs=1)
    assert found["low_gain_db"] == pytest.approx(60, abs=0.1)


def test_loop_margin_ignores_whole_turns_of_phase():
    gain_db, phase = loop(1e5, 1000, 0.5e-9)
    assert measure.loop_margin(FREQUENCY, gain_db, phase - 360)["phase_margin_deg"] == pytest.approx(
        measure.loop_margin(FREQUENCY, gain_db, phase)["phase_margin_deg"])


def test_loop_margin_without_a_crossing_raises():
    gain_db, phase = loop(1e5, 1000, 0.0)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.loop_margin(FREQUENCY[:60], gain_db[:60], phase[:60])
    with pytest.raises(measure.MeasureError, match="no loop"):
        measure.loop_margin(FREQUENCY, gain_db - 80, phase)


# the worst of several rows

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    rows = [{"name": "a", "load_mv": 3.0}, {"name": "b", "load_mv": 3.5}][::order]
    assert measure.worst(rows, "load_mv")["name"] == "b"
    assert measure.worst(rows, "load_mv", largest=False)["name"] == "a"


def test_worst_of_a_missing_or_garbled_figure_raises():
    with pytest.raises(measure.MeasureError):
        measure.worst([{"load_mv": 1.0}, {"other": 2.0}], "load_mv")
    with pytest.raises(measure.MeasureError):
        measure.worst([{"load_mv": float("nan")}], "load_mv")
    with pytest.raises(measure.MeasureError):
        measure.worst([], "load_mv")


# wave files

def test_read_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(vtt) v(sb)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 1.6 2.6\n")
    found = measure.read_waves(path, ["v(vtt)", "v(sb)"])
    assert list(found["v(sb)"]) == [2, 2.5, 2.6]


@pytest.mark.parametrize("text", [
    " time v(vtt) v(sb)\n 0 1 2\n 1e-9 1.5\n 2e-9 1.6 2.6\n",
    " time v(vtt) v(sb)\n 0 1 2\n 1e-9 nan 2\n 2e-9 1.6 2.6\n",
    " time v(vtt) v(x)\n 0 1 2\n 1e-9 1 2\n 2e-9 1.6 2.6\n",
    " time v(vtt) v(sb)\n 0 1 2\n 1e-9 1,5 2\n 2e-9 1.6 2.6\n",
])
def test_read_waves_garbled_raises(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path, ["v(vtt)", "v(sb)"])
    with pytest.raises(measure.MeasureError, match="no wave file"):
        measure.read_waves(tmp_path / "none.txt", ["v(vtt)"])


# cascode sweep

def block(currents, base=1.3):
    shunt_base = numpy.linspace(0.8, 1.0, len(currents))
    middle = numpy.linspace(0.30, 0.40, len(currents))
    return numpy.column_stack([shunt_base, currents, middle, numpy.full(len(currents), base)])


def test_cascode_point_at_the_current():
    found = cascode.at_current(block([1.0, 6.0, 10.0, 14.0, 20.0]), 12.0, 0.79)
    # halfway between the third and fourth samples
    assert found["shunt_base_v"] == pytest.approx(0.925)
    assert found["middle_v"] == pytest.approx(0.3625)
    assert found["shunt_vbc_v"] == pytest.approx(0.5625)
    assert found["cascode_vbc_v"] == pytest.approx(0.51)
    assert found["worse_vbc_v"] == pytest.approx(0.5625)
    lower = cascode.at_current(block([1.0, 6.0, 10.0, 14.0, 20.0], base=1.4), 12.0, 0.79)
    assert lower["worse_vbc_v"] == pytest.approx(0.61)


def test_cascode_point_just_short_of_the_current():
    assert cascode.at_current(block([1.0, 6.0, 10.0, 11.999]), 12.0, 0.79) is None
    assert cascode.at_current(block([1.0, 6.0, 10.0, 12.0]), 12.0, 0.79) is not None
    with pytest.raises(cascode.CascodeError, match="lowest"):
        cascode.at_current(block([12.5, 13.0]), 12.0, 0.79)


def test_cascode_blocks_garbled_raises(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep current_ma v(x) v(k)\n 0.7 0 0 0\n 0.8 1 x 0\n")
    with pytest.raises(cascode.CascodeError):
        cascode.blocks(path)
    path.write_text(" 0.7 0 0 0\n")
    with pytest.raises(cascode.CascodeError):
        cascode.blocks(path)


def test_cascode_uses_the_shunt_of_the_cell():
    shunt = [fields for fields in (line.split() for line in CELL.splitlines())
             if len(fields) == 7 and fields[1:4] == ["VTT", "sbb", "VEE"]]
    assert cascode.shunt_devices() == [int(fields[6].removeprefix("Nx=")) for fields in shunt]
    # the shunt must carry 12 mA and the standing current within ICMAX of 3.5 mA an emitter
    assert sum(cascode.shunt_devices()) * 3.5 > 14


# decks

def test_nodes_of_a_garbled_cell_raise():
    with pytest.raises(study.VttError, match="unknown device"):
        study.nodes(CELL.replace("npn13G2 Nx=1", "npn13X Nx=1", 1))


def test_loop_cell_moves_only_the_replica_pull_downs(tmp_path, monkeypatch):
    text = study.loop_cell()
    assert text.count(" VTTS ") == 2
    assert text.replace(" VTTS", "", 1).replace("VTTS", "VTT") == CELL
    changed = tmp_path / "ecl_vtt.cdl"
    changed.write_text(CELL.replace("XRPH eh VTT", "XRPH eh VTT2"))
    monkeypatch.setattr(study, "CELL", changed)
    with pytest.raises(study.VttError, match="pull-down"):
        study.loop_cell()


def test_sense_ratio_is_three_units_to_five():
    fields = [line.split() for line in CELL.splitlines() if line.startswith(("XRSOFF", "XRSON"))]
    sizes = {tuple(field[5:7]) for field in fields}
    assert len(sizes) == 1
    assert sum(field[0].startswith("XRSOFF") for field in fields) == 5
    assert sum(field[0].startswith("XRSON") for field in fields) == 3


def test_replica_resistors_follow_the_design_point():
    stage = design.load().stage("apd", "p1")

    def ohms(name):
        fields = next(line.split() for line in CELL.splitlines() if line.startswith(name + " "))
        return design.rppd_ohm(float(fields[5][2:-1]), float(fields[6][2:-1]))

    assert ohms("XRRCL") == pytest.approx(stage["collector_ohm"], rel=0.005)
    assert ohms("XRRCH") == pytest.approx(stage["collector_ohm"], rel=0.005)
    assert ohms("XRRSRC") == pytest.approx(stage["source_emitter_ohm"], rel=0.005)
    assert ohms("XRRLEV") == pytest.approx(stage["level_ohm"], rel=0.005)
    assert ohms("XRPH") == pytest.approx(stage["pulldown_emitter_ohm"], rel=0.005)


def test_raw_voltages_garbled_raises(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\tv(vtt)\tvoltage\n"
                    "Values:\n 0\t0\n\t0.5\n 1\t1\n\t1.5\n")
    assert study.raw_voltages(path) == {"vtt": 1.5}
    path.write_text(path.read_text() + " 2\t2\n")
    with pytest.raises(study.VttError, match="garbled"):
        study.raw_voltages(path)
    path.write_text("Title: x\n")
    with pytest.raises(study.VttError, match="raw"):
        study.raw_voltages(path)


# second computations of figures no sign-off row simulates

def ohms_of(fields):
    return design.rppd_ohm(float(fields[5][2:-1]), float(fields[6][2:-1]))


@pytest.fixture(scope="module")
def operating_point():
    row = study.dc_case(("typical", 27, nominal()), prefix="vtt_test")
    path = spice.folder(row["run"]) / "nodes.txt"
    names = path.read_text().split("\n", 1)[0].split()[1:]
    waves = measure.read_waves(path, names)
    index = int(numpy.argmin(abs(waves["scale"] - 1.0)))
    return row, {name[2:-1]: values[index] for name, values in waves.items() if name.startswith("v(")}


def test_supply_current_against_its_branches(operating_point):
    row, volts = operating_point

    def volt(node):
        return volts["vcc" if node == "VCC" else f"xvtt.{node}"]

    total = 0.0
    for fields in (line.split() for line in CELL.splitlines()):
        if len(fields) > 5 and fields[4] == "rppd" and fields[1] == "VCC":
            total += (volt("VCC") - volt(fields[2])) / ohms_of(fields)
    # the bridge followers take their emitter current from VCC
    for follower, resistor in (("XQBA", "XREA"), ("XQBB", "XREB")):
        fields = next(line.split() for line in CELL.splitlines() if line.startswith(resistor + " "))
        assert next(line.split() for line in CELL.splitlines() if line.startswith(follower + " "))[1] == "VCC"
        total += (volt(fields[1]) - volt(fields[2])) / ohms_of(fields)
    assert row["supply_0_ma"] == pytest.approx(1e3 * total, rel=0.03)


def test_step_peak_against_the_dc_drive(operating_point):
    # above the loop bandwidth the Miller capacitor carries the shunt drive with VTT, so the
    # first excursion equals the change of the drive node between 0 and 12 mA at dc
    row, _ = operating_point
    path = spice.folder(row["run"]) / "nodes.txt"
    names = path.read_text().split("\n", 1)[0].split()[1:]
    waves = measure.read_waves(path, names)
    index = int(numpy.argmin(abs(waves["scale"] - 1.0)))
    drive_mv = 1e3 * (waves["v(xvtt.sb)"][-1] - waves["v(xvtt.sb)"][index])
    step = study.step_case(("typical", 27, nominal()), prefix="vtt_test")
    assert step["on_excursion_mv"] == pytest.approx(drive_mv, rel=0.1)
    assert step["off_excursion_mv"] == pytest.approx(-drive_mv, rel=0.1)
    assert step["on_step_mv"] == pytest.approx(row["load_mv"], abs=0.2)


def test_unity_gain_against_the_bridge_and_miller_capacitor(operating_point):
    # the drive node moves by the gain of the chain times the change of VTT, the bridge turns
    # that into a current through XREA, and the Miller capacitor integrates it
    row, _ = operating_point
    path = spice.folder(row["run"]) / "nodes.txt"
    names = path.read_text().split("\n", 1)[0].split()[1:]
    waves = measure.read_waves(path, names)
    index = int(numpy.argmin(abs(waves["scale"] - 1.0)))
    gain = (waves["v(xvtt.sb)"][-1] - waves["v(xvtt.sb)"][index]) / (waves["v(vtt)"][-1] - waves["v(vtt)"][index])
    bridge = ohms_of(next(line.split() for line in CELL.splitlines() if line.startswith("XREA ")))
    miller = 0.0
    for fields in (line.split() for line in CELL.splitlines()):
        if len(fields) == 6 and fields[3] == "cap_cmim" and set(fields[1:3]) == {"sb", "VTT"}:
            miller += 1.5e-15 * float(fields[4][2:-1]) * float(fields[5][2:-1])
    hand_mhz = gain / bridge / (2 * math.pi * miller) / 1e6
    loop = study.loop_case(("typical", 27, nominal(), 0.0), prefix="vtt_test")
    assert loop["unity_mhz"] == pytest.approx(hand_mhz, rel=0.2)
    assert loop["phase_margin_deg"] > 45
