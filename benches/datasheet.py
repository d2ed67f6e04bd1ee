import argparse
import math
import re
import sys
import textwrap

import numpy

import ecl.characterise
from ecl import spice
from ecl.paths import BUILD, ROOT

CELLS = ("ecl_buf_conv_p1", "ecl_buf_conv_p3")
BIAS_CELLS = ("ecl_bias", "ecl_vtt")

POINTS = {
    "typ_m40C": ("typical", -40),
    "typ_27C": ("typical", 27),
    "typ_125C": ("typical", 125),
    "slow_m40C": ("slow", -40),
    "slow_27C": ("slow", 27),
    "slow_125C": ("slow", 125),
}
CI_POINTS = ("typ_27C", "slow_125C")
CORNER_WORDS = {"typical": "typical hbt, res and cap", "slow": "wcs hbt, res and cap"}

CONFIG = "signoff/ecl.toml"
DRIVE_V = 0.2
LOADS = 3
LOAD_PF = 0.3

# delay: two periods, timed on the second rising and falling edges, each from levels within
# 2 % of the swing of the DC levels
DELAY_PERIOD_NS = 5.0
DELAY_START_NS = 1.0
DELAY_EDGE_PS = 20.0
DELAY_STEP_PS = 5.0
SETTLED_SHARE = 0.02

# toggle rate: geometric bisection over a fixed range, judged on the last cycles of each run
TOGGLE_LOW_GHZ = 0.1
TOGGLE_HIGH_GHZ = 10.0
TOGGLE_STEPS = 10
TOGGLE_CYCLES = 6
TOGGLE_JUDGED = 3
TOGGLE_SHARE = 0.8
TOGGLE_POINTS_PER_PERIOD = 100

WORKERS = 2

TABLES = ROOT / "doc" / "tables"
ALL_TABLES = BUILD / "sheet" / "tables"
SCHEMATIC_TABLES = BUILD / "sheet" / "schematic"

DC_FIGURES = ("y_low_v", "y_high_v", "yn_low_v", "yn_high_v", "supply_low_ma", "supply_high_ma")

# key, label, format
FIGURES = (
    ("swing_y_mv", "DC swing of Y (mV)", "{:.1f}"),
    ("swing_yn_mv", "DC swing of Y_N (mV)", "{:.1f}"),
    ("supply_ma", "supply current, larger state (mA)", "{:.4f}"),
    ("delay_rise_ps", "delay, Y rising (ps)", "{:.1f}"),
    ("delay_fall_ps", "delay, Y falling (ps)", "{:.1f}"),
    ("delay_ps", "delay, mean (ps)", "{:.1f}"),
    ("toggle_ghz", "maximum toggle rate (GHz)", "{:.3f}"),
)


class DatasheetError(RuntimeError):
    pass


def supply(point, config=CONFIG):
    """VCC - VEE of a point, that of its corner in the sign-off configuration"""
    if point not in POINTS:
        raise DatasheetError(f"unknown point {point!r}")
    family, temperature = POINTS[point]
    try:
        found = ecl.characterise.corner(ecl.characterise.read_config(config), point)
    except ecl.characterise.CharacteriseError as error:
        raise DatasheetError(f"{config}: {error}") from None
    models = (f"hbt_{found.hbt}", f"res_{found.res}", f"cap_{found.cap}")
    if models != spice.CORNERS[family] or found.temperature != temperature:
        raise DatasheetError(f"{config}: {point} is {', '.join(models)} at {found.temperature:g} C, "
                             f"not the {family} models at {temperature} C of the tables")
    return found.vdd


def netlist(cell, schematic=False):
    path = ROOT / "cdl" / f"{cell}.cdl" if schematic else BUILD / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise DatasheetError(f"no netlist {path}")
    return path.read_text()


def run_name(cell, point, what, schematic=False):
    return "_".join(["sheet"] + (["schematic"] if schematic else []) + [cell, point, what])


def fixture(cell, point, schematic, title):
    if point not in POINTS:
        raise DatasheetError(f"unknown point {point!r}")
    corner, temperature = POINTS[point]
    lines = [title] + spice.corner_lines(corner) + [f".temp {temperature}"]
    # 1 pA/V from every node to ground: the extracted bias cells hold floating nets, and the
    # operating point of the slow corner solves about three times as fast with the shunt
    lines.append(".options rshunt=1e12")
    lines += [netlist(name, schematic) for name in BIAS_CELLS + (cell,)]
    lines += [
        f"vvcc vcc 0 {supply(point)}",
        "vvee vee 0 0",
        "efixture vccfix 0 vcc 0 1",
        "xfixbias vccfix vee vtt vref vcs ecl_bias",
        "xfixvtt vccfix vee vtt vref vcs ecl_vtt",
        f"bsource source 0 v='v(vref) + {DRIVE_V} * v(state)'",
        f"xdriver source a a_n vcc vee vtt vref vcs {cell}",
        "vsupply vcc vcc_dut 0",
        f"xdut a y y_n vcc_dut vee vtt vref vcs {cell}",
        f"cload y 0 {LOAD_PF}p",
    ]
    lines += [f"xload{index} y l{index} ln{index} vcc vee vtt vref vcs {cell}" for index in range(1, LOADS + 1)]
    return lines


def dc_lines(probes=()):
    # one operating point for each input state, each solved from the start: a dc sweep from one
    # state to the other fails to converge at slow_m40C
    lines = []
    for state, value, other in (("low", -1, "high"), ("high", 1, "low")):
        lines += [
            f"alter vstate dc = {value}",
            "op",
            f"let y_{state}_v = v(y)",
            f"let yn_{other}_v = v(y_n)",
            f"let supply_{state}_ma = i(vsupply) * 1e3",
            f"print y_{state}_v yn_{other}_v supply_{state}_ma",
        ]
        for name, node in probes:
            lines += [f"let {name}_{state} = v({node})", f"print {name}_{state}"]
    return lines + ["alter vstate dc = -1"]


def dc_deck(cell, point, schematic=False, probes=()):
    """both DC states of the fixture; probes are (name, node) pairs printed as NAME_low and NAME_high"""
    lines = fixture(cell, point, schematic, f"{cell} at {point}: DC states in the FI/FO = {LOADS} fixture")
    lines += ["vstate state 0 0", ".control", "set num_threads=1"] + dc_lines(probes) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(cell, point, schematic=False):
    period = DELAY_PERIOD_NS
    edge = DELAY_EDGE_PS * 1e-3
    stop = DELAY_START_NS + 2 * period
    lines = fixture(cell, point, schematic, f"{cell} at {point}: DC states and delay, FI/FO = {LOADS} and {LOAD_PF} pF")
    lines += [
        f"vstate state 0 dc -1 pulse(-1 1 {DELAY_START_NS}n {edge}n {edge}n {period / 2 - edge:.4f}n {period}n)",
        ".control",
        "set num_threads=1",
    ]
    lines += dc_lines()
    lines += [
        f"tran {DELAY_STEP_PS}p {stop}n 0 {DELAY_STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata delay.txt v(a) v(y) v(vref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def toggle_deck(cell, point, frequency_ghz, schematic=False):
    period = 1.0 / frequency_ghz
    edge = min(DELAY_EDGE_PS * 1e-3, period / 10)
    start = period / 4
    stop = start + TOGGLE_CYCLES * period
    step = period / TOGGLE_POINTS_PER_PERIOD
    title = f"{cell} at {point}: toggling at {frequency_ghz:.6g} GHz, FI/FO = {LOADS} and {LOAD_PF} pF"
    lines = fixture(cell, point, schematic, title)
    lines += [
        f"vstate state 0 dc -1 pulse(-1 1 {start:.6g}n {edge:.6g}n {edge:.6g}n {period / 2 - edge:.6g}n {period:.6g}n)",
        ".control",
        "set num_threads=1",
        f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata toggle.txt v(y)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop * 1e-9


def read_waves(path, names):
    if not path.is_file():
        raise DatasheetError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
    if header != ["time"] + list(names):
        raise DatasheetError(f"garbled waveform file {path}: header {header}")
    try:
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"garbled waveform file {path}: {error}") from None
    if data.shape[1] != len(header) or data.shape[0] < 10:
        raise DatasheetError(f"garbled waveform file {path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"garbled waveform file {path}: non-finite samples or time not rising")
    return {name: data[:, column] for column, name in enumerate(header)}


def dc_figures(values):
    swing_y = values["y_high_v"] - values["y_low_v"]
    swing_yn = values["yn_high_v"] - values["yn_low_v"]
    if swing_y <= 0 or swing_yn <= 0:
        raise DatasheetError(f"Y swings {1e3 * swing_y:.1f} mV and Y_N {1e3 * swing_yn:.1f} mV: no buffer")
    currents = (values["supply_low_ma"], values["supply_high_ma"])
    if min(currents) <= 0:
        raise DatasheetError(f"supply current {min(currents)} mA is not drawn from VCC")
    return {"swing_y_mv": 1e3 * swing_y, "swing_yn_mv": 1e3 * swing_yn, "supply_ma": max(currents)}


def crossings(time, signal):
    above = signal > 0
    index = numpy.nonzero(above[:-1] != above[1:])[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def edges(time, signal, what, count=4):
    at, rising = crossings(time, signal)
    if len(at) != count:
        raise DatasheetError(f"{what} crosses VREF {len(at)} times where {count} edges were driven")
    if not (all(rising[0::2]) and not any(rising[1::2])):
        raise DatasheetError(f"{what} does not rise and fall in turn from a rising first edge")
    return at


def delays(waves):
    """the second rising and falling edges of Y, each timed from the crossing of A before it"""
    time, vref = waves["time"], waves["v(vref)"]
    before = edges(time, waves["v(a)"] - vref, "A")
    after = edges(time, waves["v(y)"] - vref, "Y")
    for index in range(len(before)):
        stop = before[index + 1] if index + 1 < len(before) else time[-1]
        if not before[index] < after[index] < stop:
            raise DatasheetError(f"Y edge {index} at {after[index] * 1e12:.1f} ps is outside its input edge")
    rise = 1e12 * float(after[2] - before[2])
    fall = 1e12 * float(after[3] - before[3])
    return {"delay_rise_ps": rise, "delay_fall_ps": fall, "delay_ps": (rise + fall) / 2}


def settled(waves, low, high, share=SETTLED_SHARE):
    """Y next to its DC level where the source starts each timed edge"""
    for edge, level in ((2, low), (3, high)):
        when = (DELAY_START_NS + edge * DELAY_PERIOD_NS / 2) * 1e-9
        value = float(numpy.interp(when, waves["time"], waves["v(y)"]))
        if abs(value - level) > share * (high - low):
            raise DatasheetError(f"Y is {1e3 * (value - level):+.1f} mV off its DC level before edge {edge}")


def swings(time, signal, period, cycles):
    """peak-to-peak of each of the last cycles, oldest first"""
    end = time[-1]
    found = []
    for cycle in range(cycles, 0, -1):
        inside = (time >= end - cycle * period) & (time <= end - (cycle - 1) * period)
        if numpy.count_nonzero(inside) < 10 or end - cycle * period < time[0]:
            raise DatasheetError(f"too few samples in cycle {cycle} from the end")
        found.append(float(numpy.max(signal[inside]) - numpy.min(signal[inside])))
    return found


def toggles(time, signal, period, swing, stop, cycles=TOGGLE_JUDGED, share=TOGGLE_SHARE):
    if abs(time[-1] - stop) > 1e-3 * period:
        raise DatasheetError(f"the run ends at {time[-1] * 1e9:.4f} ns, not at {stop * 1e9:.4f} ns")
    return min(swings(time, signal, period, cycles)) >= share * swing


def search(judge, low=TOGGLE_LOW_GHZ, high=TOGGLE_HIGH_GHZ, steps=TOGGLE_STEPS):
    """highest passing frequency of a geometric bisection; judge(frequency, index) gives (passed, run).
    The ends themselves are not run, so a search that never passes or never fails is out of range."""
    low_run = high_run = None
    for step in range(steps):
        middle = math.sqrt(low * high)
        passed, run = judge(middle, step)
        if passed:
            low, low_run = middle, run
        else:
            high, high_run = middle, run
    if low_run is None:
        raise DatasheetError(f"no toggling down to {high:.4g} GHz ({high_run}), below the range")
    if high_run is None:
        raise DatasheetError(f"still toggling at {low:.4g} GHz ({low_run}), above the range")
    return low, low_run


def characterise(job):
    cell, point, schematic = job
    row = {"cell": cell, "point": point, "supply_v": supply(point), "runs": {}}

    name = run_name(cell, point, "delay", schematic)
    values = spice.run(delay_deck(cell, point, schematic), name, DC_FIGURES)
    row.update(dc_figures(values))
    waves = read_waves(spice.folder(name) / "delay.txt", ("v(a)", "v(y)", "v(vref)"))
    settled(waves, values["y_low_v"], values["y_high_v"])
    row.update(delays(waves))
    for key in ("swing_y_mv", "swing_yn_mv", "supply_ma", "delay_rise_ps", "delay_fall_ps", "delay_ps"):
        row["runs"][key] = name

    swing = row["swing_y_mv"] * 1e-3

    def judge(frequency, index):
        toggle = run_name(cell, point, f"toggle{index:02d}", schematic)
        text, stop = toggle_deck(cell, point, frequency, schematic)
        spice.run(text, toggle)
        waves = read_waves(spice.folder(toggle) / "toggle.txt", ("v(y)",))
        return toggles(waves["time"], waves["v(y)"], 1e-9 / frequency, swing, stop), toggle

    row["toggle_ghz"], row["runs"]["toggle_ghz"] = search(judge)
    return row


def describe(job, result, index):
    cell, point, schematic = job
    return run_name(cell, point, "", schematic).rstrip("_")


def listed(words):
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def table(cell, rows, command, schematic=False):
    source = "schematics (``cdl/*.cdl``)" if schematic else "extracted netlists (``build/extracted/*.spice``)"
    share = f"{100 * TOGGLE_SHARE:.0f}\u00a0%"
    supplies = {}
    for row in rows:
        supplies.setdefault(row["supply_v"], []).append(row["point"])
    stated = listed([f"{volts} V at {listed(points)}" for volts, points in supplies.items()])
    families = [f"that of {name} for the {POINTS[name][0]} points" for name in ecl.characterise.FAMILIES.values()]
    families[0] = families[0].replace(" for ", f" in the sign-off configuration (``{CONFIG}``) for ", 1)
    paragraphs = [
        f"The figures below were simulated on the {source} of {cell}, ecl_bias and ecl_vtt, "
        f"with the bias cells feeding VREF, VCS and VTT. Every point runs at the supply at which its Liberty "
        f"is characterised, {listed(families)}. VCC - VEE is {stated}. The cell is driven by a cell of its "
        f"own kind, whose input is held {DRIVE_V} V either side of VREF, and its Y output drives the A inputs "
        f"of {LOADS} cells of its own kind and {LOAD_PF} pF. Y_N is unloaded.",
        "The supply current is the cell's own VCC current in the larger of its two input states. Delays "
        "run from A crossing VREF to Y crossing VREF. The toggle rate is the highest input frequency at "
        f"which Y still swings at least {share} of its DC swing peak to peak in each of the last "
        f"{TOGGLE_JUDGED} of {TOGGLE_CYCLES} cycles, found in {TOGGLE_STEPS} steps of a geometric bisection "
        f"between {TOGGLE_LOW_GHZ:g} and {TOGGLE_HIGH_GHZ:g} GHz. Each figure names the run folder that made it.",
        "The sign-off does not simulate the supply current and the toggle rate again, so "
        "``tests/test_datasheet.py`` compares both at typ_27C with hand calculations on the rppd values and "
        "the DC node voltages of the schematic. Every amp drawn from VCC leaves through the two follower "
        "resistors and the source emitter resistor, so the supply current is V(Y)/R_PY + V(Y_N)/R_PN + "
        "V(es)/R_E, less the base currents fed from A, VREF and VCS. A falling Y is pulled down by its "
        "follower resistor alone, at about V(Y)/R_PY at mid-swing. The falling delay must therefore hold "
        f"the slew of half the swing into {LOAD_PF} pF, and a half period at the toggle rate lies between "
        f"the slew of {share} of the swing and that slew plus the falling delay. V(Y) stays about a fixed "
        "drop below VCC, so this current, and with it the falling delay and the toggle rate, follows the "
        "supply of the point.",
    ]
    lines = [f".. generated by ``{command}``, do not edit", "", cell, "=" * len(cell)]
    for paragraph in paragraphs:
        lines += [""] + textwrap.wrap(paragraph, 100, break_on_hyphens=False)
    header = ("figure", "value", "run folder")
    for row in rows:
        corner, temperature = POINTS[row["point"]]
        heading = f"{row['point']}: {CORNER_WORDS[corner]}, {temperature} °C, VCC - VEE = {row['supply_v']} V"
        entries = [(label, form.format(row[key]), f"build/spice/{row['runs'][key]}") for key, label, form in FIGURES]
        widths = [max(len(text) for text in column) for column in zip(header, *entries)]
        rule = "  ".join("=" * width for width in widths)
        lines += ["", heading, "-" * len(heading), "", rule]
        for entry in [header, None] + entries + [None]:
            lines.append(rule if entry is None else "  ".join(text.ljust(width) for text, width in zip(entry, widths)).rstrip())
    return "\n".join(lines) + "\n"


def read_table(path):
    """{point: {figure key: (value, run)}} from a generated table"""
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    labels = {label: key for key, label, _ in FIGURES}
    found, point = {}, None
    for line in path.read_text().splitlines():
        head = line.split(":")[0]
        if head in POINTS:
            point = head
            found[point] = {}
            continue
        for label, key in labels.items():
            if point and line.startswith(label + " "):
                fields = line[len(label):].split()
                if len(fields) != 2 or not fields[1].startswith("build/spice/"):
                    raise DatasheetError(f"garbled row in {path}: {line!r}")
                try:
                    value = float(fields[0])
                except ValueError:
                    raise DatasheetError(f"garbled value in {path}: {line!r}") from None
                found[point][key] = (value, fields[1])
    if not found:
        raise DatasheetError(f"no point in {path}")
    for point, figures in found.items():
        missing = [key for key, _, _ in FIGURES if key not in figures]
        if missing:
            raise DatasheetError(f"{path}: {point} lacks " + ", ".join(missing))
    return found


def read_supplies(path):
    """{point: VCC - VEE} from the headings of a generated table"""
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    found = {}
    for line in path.read_text().splitlines():
        point = line.split(":")[0]
        if point in POINTS:
            match = re.fullmatch(r".*, VCC - VEE = (\d+(?:\.\d+)?) V", line)
            if not match:
                raise DatasheetError(f"{path}: {point} states no supply")
            found[point] = float(match[1])
    if not found:
        raise DatasheetError(f"no point in {path}")
    return found


def main(arguments):
    parser = argparse.ArgumentParser(prog="benches.datasheet")
    parser.add_argument("--all", action="store_true", help="all six points, written under build/sheet/tables")
    parser.add_argument("--schematic", action="store_true", help="on cdl/*.cdl, written under build/sheet/schematic")
    options = parser.parse_args(arguments)

    points = tuple(POINTS) if options.all else CI_POINTS
    where = SCHEMATIC_TABLES if options.schematic else ALL_TABLES if options.all else TABLES
    command = " ".join(["$PYTHON_EXE -m benches.datasheet"] + arguments)
    jobs = [(cell, point, options.schematic) for cell in CELLS for point in points]
    rows = spice.map_pool(characterise, jobs, workers=WORKERS, describe=describe)

    where.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        mine = [row for row in rows if row["cell"] == cell]
        (where / f"{cell}.rst").write_text(table(cell, mine, command, options.schematic))
        for row in mine:
            print(cell, row["point"], "  ".join(f"{key} {row[key]:.4g}" for key, _, _ in FIGURES))
    return rows


if __name__ == "__main__":
    main(sys.argv[1:])
