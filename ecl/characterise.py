import argparse
import ast
import itertools
import re
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from ecl import liberty, spice
from ecl.paths import ROOT

CONFIG = "signoff/ecl.toml"
NETLIST = "build/extracted/{cell}.spice"
FIXTURE_NETLIST = "build/extracted/{cell}.spice"
LEF = "lef/{cell}.lef"
FOLDER = "build/lib"

# table axes: input slew (20 to 80 % of the input levels) and the load on every output
SLEWS = (10e-12, 20e-12, 35e-12, 55e-12, 80e-12, 120e-12, 180e-12, 270e-12, 400e-12, 580e-12, 800e-12)
LOADS = (2e-15, 8e-15, 20e-15, 40e-15, 70e-15, 110e-15, 170e-15, 250e-15, 350e-15)

# thresholds in percent of each pin's own levels
SLEW_LOWER, OUTPUT_THRESHOLD, SLEW_UPPER = 20.0, 50.0, 80.0

# logic functions by cell name prefix
FUNCTIONS = {"ecl_buf_": {"Y": "A", "Y_N": "!A"}}

# the points of make beyond the configuration's corners take the models of one of them
FAMILIES = {"typ": "typ_27C", "slow": "slow_125C"}

POWER = re.compile(r"VCC|VDD", re.I)
GROUND = re.compile(r"VEE|VSS|GND", re.I)
REFERENCE = "VREF"

HOLD = 50e-12

# An output is timed against its level at the end of a settling window after the input ramp: the longer of 2 ns
# and four delays plus five slews at the lightest input slew, which is where signoff's arcs check ends its runs.
SETTLE_LEAST = 2e-9
SETTLE_DELAYS, SETTLE_SLEWS = 4, 5

# how long each point runs past its input ramp, and the largest time step as a share of the run
RUN_SETTLE, RUN_SETTLE_PER_FARAD = 3e-9, 12e3
STEPS = 40

# every cell's VREF must sit at one share of its input levels, since a library has one input threshold
SPREAD = 0.5

CAPACITANCE_SLEW = 50e-12

# Nodesets on the thermal nodes of the HBT and resistor models make the slow corner's operating point about
# eight times slower, so only electrical nodes are set.
THERMAL = re.compile(r"\.nodeset v\(\S*\.d?t\)=")

# At high temperature the first Newton attempt of every operating point fails and gmin stepping takes over, so
# ngspice's own limit of 100 iterations replaces the runner's 400; that halves each operating point at typical 125 C.
OPTIONS = ".option seed=1 itl1=100 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10"


class CharacteriseError(RuntimeError):
    pass


# configuration


def merge(into, other, source):
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif key == "corner" and isinstance(value, list):
            named = {entry.get("name"): entry for entry in into[key]}
            for entry in value:
                if entry.get("name") not in named:
                    into[key].append(entry)
                    continue
                earlier = named[entry.get("name")]
                for part, setting in entry.items():
                    if part in earlier and earlier[part] != setting:
                        raise CharacteriseError(f"{source}: corner {entry.get('name')} sets {part} again")
                    earlier[part] = setting
        elif isinstance(value, dict) and isinstance(into[key], dict):
            merge(into[key], value, source)
        elif isinstance(value, list) and isinstance(into[key], list) and all(isinstance(entry, dict) for entry in value + into[key]):
            into[key] = into[key] + value
        elif value != into[key]:
            raise CharacteriseError(f"{source}: {key} is set twice")
    return into


def read_config(path, parents=()):
    path = Path(path)
    path = path if path.is_absolute() else ROOT / path
    if path.resolve() in parents:
        raise CharacteriseError(f"{path.name} includes itself")
    if not path.is_file():
        raise CharacteriseError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path.name}: {error}") from None
    included = data.pop("include", [])
    whole = {}
    for other in [included] if isinstance(included, str) else included:
        merge(whole, read_config(other, (*parents, path.resolve())), other)
    return merge(whole, data, path.name)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temperature: float

    def lines(self):
        return spice.kit_lines(self.process, self.hbt, self.res, self.cap) + [f".temp {self.temperature:g}"]


def corner(config, point):
    """a corner of the configuration, or one of its FAMILIES at the temperature that the name gives (typ_m40C)"""
    entries = {entry.get("name"): entry for entry in config.get("corner", [])}
    temperature = None
    if point in entries:
        entry = entries[point]
    else:
        match = re.fullmatch(r"([a-z]+)_(m?)(\d+)C", point)
        if not match or FAMILIES.get(match[1]) not in entries:
            raise CharacteriseError(f"unknown point {point!r}")
        entry, temperature = entries[FAMILIES[match[1]]], (-1 if match[2] else 1) * int(match[3])
    try:
        found = Corner(point, entry.get("process", "tt"), entry.get("hbt", "typ"), entry.get("res", "typ"),
                       entry.get("cap", "typ"), float(entry["vdd"]), float(entry["temp"]))
    except (KeyError, TypeError, ValueError):
        raise CharacteriseError(f"corner {entry.get('name')} needs a vdd and a temp") from None
    found.lines()
    return found if temperature is None else replace(found, temperature=float(temperature))


def volts(text, names):
    """a level such as "vdd - 0.688" """
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return float(names[node.id.lower()])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) * (-1 if isinstance(node.op, ast.USub) else 1)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise CharacteriseError(f"{text!r} divides by zero")
            return left / right
        raise CharacteriseError(f"{text!r} is no voltage")

    try:
        tree = ast.parse(str(text), mode="eval")
    except SyntaxError:
        raise CharacteriseError(f"{text!r} is no voltage") from None
    return value(tree)


# cells


@dataclass
class Setup:
    name: str
    ports: list
    inputs: list
    outputs: dict  # pin: function
    supplies: dict  # port: volts
    levels: dict  # pin: (low, high); an output's are its highest 0 and lowest 1
    fixture: str
    netlists: list


def node(port):
    return re.sub(r"\W", "_", port.lower())


def functions(cell):
    found = [table for prefix, table in FUNCTIONS.items() if cell.startswith(prefix)]
    if len(found) != 1:
        raise CharacteriseError(f"no logic function is known for {cell}")
    return found[0]


def subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no netlist {path}")
    lines = re.sub(r"\n\s*\+", " ", path.read_text(errors="replace")).splitlines()
    for at, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            if not any(later.split()[:1] and later.split()[0].lower() == ".ends" for later in lines[at + 1:]):
                raise CharacteriseError(f"{path.name}: .subckt {cell} has no .ends")
            return [word for word in words[2:] if "=" not in word]
    raise CharacteriseError(f"{path.name} has no .subckt {cell}")


def setup(config, cell, corner, netlist=NETLIST, fixture_netlist=FIXTURE_NETLIST):
    entries = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise CharacteriseError(f"the configuration has {len(entries)} [[cell]] entries for {cell}")
    entry, known = entries[0], config.get("library", {}).get("cells", [])
    if cell not in known:
        raise CharacteriseError(f"{cell} is not in library.cells")
    netlists = [ROOT / netlist.format(cell=cell)]
    ports = subckt_ports(netlists[0], cell)
    if "ports" in entry and [port.upper() for port in entry["ports"].split()] != [port.upper() for port in ports]:
        raise CharacteriseError(f"{cell}: ports {entry['ports']!r} differ from the netlist's {' '.join(ports)}")

    # supplies, bias and signals
    names = {"vdd": corner.vdd}
    bias = {port.upper(): value for port, value in entry.get("bias", {}).items()}
    if strangers := sorted(set(bias) - {port.upper() for port in ports}):
        raise CharacteriseError(f"{cell}: bias names {', '.join(strangers)}, which is no port")
    supplies, opened = {}, []
    for port in ports:
        given = bias.get(port.upper())
        if given == "open":
            opened.append(port)
        elif given is not None:
            supplies[port] = volts(given, names)
        elif POWER.fullmatch(port):
            supplies[port] = corner.vdd
        elif GROUND.fullmatch(port):
            supplies[port] = 0.0
    signals = [port for port in ports if port not in supplies and port not in opened]
    outputs = {pin: liberty.parse_function(text) for pin, text in functions(cell).items()}
    if missing := [pin for pin in outputs if pin not in signals]:
        raise CharacteriseError(f"{cell}: no signal port {', '.join(missing)}")
    inputs = [port for port in signals if port not in outputs]
    if strangers := sorted(set().union(*map(liberty.names, outputs.values())) - set(inputs)):
        raise CharacteriseError(f"{cell}: the functions name {', '.join(strangers)}, which is no input")

    levels = {}
    for pin in signals:
        pair = entry.get("levels", {}).get(pin)
        if not isinstance(pair, list) or len(pair) != 2:
            raise CharacteriseError(f"{cell}: levels.{pin} must be [low, high]")
        low, high = (volts(level, names) for level in pair)
        if not low < high:
            raise CharacteriseError(f"{cell}: levels.{pin} is not [low, high] with high above low")
        levels[pin] = (low, high)

    # the cells that the fixture names come first
    fixture = entry.get("fixture", "")
    around = [name for name in known if name != cell and name in fixture.split()]
    for name in around:
        subckt_ports(ROOT / fixture_netlist.format(cell=name), name)
    around = [ROOT / fixture_netlist.format(cell=name) for name in around]
    return Setup(cell, ports, inputs, outputs, supplies, levels, fixture, around + netlists)


def circuit(setup, corner):
    lines = corner.lines() + [OPTIONS]
    lines += [f'.include "{path}"' for path in setup.netlists]
    lines.append(f"xdut {' '.join(map(node, setup.ports))} {setup.name}")
    lines += [f"v{node(port)} {node(port)} 0 {level:.9g}" for port, level in setup.supplies.items()]
    lines += [line for line in setup.fixture.splitlines() if line.strip()]
    return lines


def states(setup):
    return [dict(zip(setup.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(setup.inputs))]


# operating points


def operating_deck(setup, corner):
    every = states(setup)
    lines = [f"operating points of {setup.name} at {corner.name}"] + circuit(setup, corner)
    lines += [f"v{node(pin)} {node(pin)} 0 {setup.levels[pin][every[0][pin]]:.9g}" for pin in setup.inputs]
    lines += [".control", "set num_threads=1"]
    figures = []
    for at, state in enumerate(every):
        lines += [f"alter v{node(pin)} dc = {setup.levels[pin][level]:.9g}" for pin, level in state.items()]
        lines += ["op", f"wrnodev state{at}.nodes"]
        probes = {f"current_{node(port)}_{at}": f"-i(v{node(port)})" for port in setup.supplies}
        probes |= {f"level_{node(pin)}_{at}": f"v({node(pin)})" for pin in setup.outputs}
        if REFERENCE in setup.ports:
            probes[f"reference_{at}"] = f"v({node(REFERENCE)})"
        for name, expression in probes.items():
            lines += [f"let {name} = {expression}", f"print {name}"]
        figures += probes
    lines += [".endc", ".end"]
    return "\n".join(lines), figures


def operate(job):
    setup, corner = job
    name = f"char_{corner.name}_{setup.name}_op"
    deck, figures = operating_deck(setup, corner)
    values = spice.run(deck, name, figures)
    found = []
    for at, state in enumerate(states(setup)):
        path = spice.folder(name) / f"state{at}.nodes"
        if not path.is_file():
            raise spice.SpiceError(f"{name}: no node voltages of state {at}")
        found.append({
            "state": state,
            "reference": values.get(f"reference_{at}"),
            "currents": {port: values[f"current_{node(port)}_{at}"] for port in setup.supplies},
            "levels": {pin: values[f"level_{node(pin)}_{at}"] for pin in setup.outputs},
            "nodes": [line for line in spice.nodesets(path.read_text()) if not THERMAL.match(line)],
        })
    return found


def threshold(shares):
    """the input threshold in percent, from each cell's VREF as a share of its input levels"""
    shares = list(shares)
    if not shares:
        raise CharacteriseError("no VREF to set the input threshold")
    if max(shares) - min(shares) > SPREAD:
        raise CharacteriseError(f"VREF sits at {min(shares):.2f} to {max(shares):.2f} % of the input levels, "
                                f"more than {SPREAD} % apart")
    middle = sum(shares) / len(shares)
    if not 0 < middle < 100:
        raise CharacteriseError(f"VREF sits at {middle:.2f} % of the input levels, outside them")
    return round(middle, 2)


def bounds(setup, points):
    """{output: (highest 0, lowest 1)}: the gap of its configured levels, centred between its DC levels, since
    the levels move with temperature away from the configuration's corners"""
    found = {}
    for pin in setup.outputs:
        low, high = setup.levels[pin]
        levels = [point["levels"][pin] for point in points]
        if not levels:
            raise CharacteriseError(f"{setup.name}: no DC level of {pin}")
        middle = (min(levels) + max(levels)) / 2
        found[pin] = (middle - (high - low) / 2, middle + (high - low) / 2)
    return found


def leakage(points, supplies):
    """DC power from the supplies, the mean over the input states"""
    if not points:
        raise CharacteriseError("no operating point")
    return sum(sum(supplies[port] * point["currents"][port] for port in supplies) for point in points) / len(points)


# sweeps


@dataclass(frozen=True)
class Group:
    """one input edge with the other inputs held"""

    related: str
    edge: int
    side: tuple  # (pin, level) of every other input


@dataclass(frozen=True)
class Window:
    begin: float  # the input ramp starts
    cross: float  # the input crosses the threshold
    ramp: float  # the whole ramp, 0 to 100 %
    end: float  # the run ends


def groups(setup):
    found = []
    for related in setup.inputs:
        others = [pin for pin in setup.inputs if pin != related]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            before, after = ({**dict(side), related: level} for level in (0, 1))
            if any(liberty.evaluate(tree, before) != liberty.evaluate(tree, after) for tree in setup.outputs.values()):
                found += [Group(related, edge, side) for edge in (1, 0)]
    if not found:
        raise CharacteriseError(f"{setup.name}: no input moves an output")
    return found


def window(slew, share, edge, load):
    ramp = slew * 100 / (SLEW_UPPER - SLEW_LOWER)
    cross = HOLD + ramp * (share if edge else 1 - share)
    return Window(HOLD, cross, ramp, cross + ramp + RUN_SETTLE + RUN_SETTLE_PER_FARAD * load)


def switching(setup, group):
    """{output: its edge} for the outputs that the group's input edge moves"""
    before, after = ({**dict(group.side), group.related: level} for level in (1 - group.edge, group.edge))
    return {pin: liberty.evaluate(tree, after) for pin, tree in setup.outputs.items()
            if liberty.evaluate(tree, before) != liberty.evaluate(tree, after)}


def sweep_deck(setup, corner, group, nodes, share, slews, loads):
    low, high = setup.levels[group.related]
    start, end = (low, high) if group.edge else (high, low)
    source = f"v{node(group.related)}"
    lines = [f"{setup.name} {group.related} {'rise' if group.edge else 'fall'} at {corner.name}"] + circuit(setup, corner)
    lines.append(f"{source} {node(group.related)} 0 pwl(0 {start:.9g} 1 {start:.9g})")
    lines += [f"v{node(pin)} {node(pin)} 0 {setup.levels[pin][level]:.9g}" for pin, level in group.side]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in setup.outputs]
    lines += nodes
    probes = [f"v({node(pin)})" for pin in setup.outputs] + [f"i({source})"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(probes)]
    windows = []
    for at, (slew, load) in enumerate(itertools.product(slews, loads)):
        times = window(slew, share / 100, group.edge, load)
        windows.append(times)
        wave = [(0, start), (times.begin, start), (times.begin + times.ramp, end), (2 * times.end, end)]
        lines.append(f"alter @{source}[pwl] = [ " + " ".join(f"{moment:.6g} {level:.9g}" for moment, level in wave) + " ]")
        lines += [f"alter cload_{node(pin)} = {load:.6g}" for pin in setup.outputs]
        step = times.end / STEPS
        lines += [f"tran {step / 10:.4g} {times.end:.9g} 0 {step:.4g}", f"wrdata point{at}.txt {' '.join(probes)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines), windows


def run_name(corner, setup, group):
    side = "".join(f"_{pin}{level}" for pin, level in group.side)
    return f"char_{corner.name}_{setup.name}_{group.related}{side}_{'rise' if group.edge else 'fall'}"


def sweep(job):
    """the waves of every table point of one group, from one ngspice process"""
    setup, corner, group, nodes, share, slews, loads = job
    name = run_name(corner, setup, group)
    deck, windows = sweep_deck(setup, corner, group, nodes, share, slews, loads)
    spice.run(deck, name)
    found = []
    for at, times in enumerate(windows):
        path = spice.folder(name) / f"point{at}.txt"
        data = spice.read_waves(path, len(setup.outputs) + 1, times.end)
        path.unlink()
        found.append({"window": times, "time": data[0], "outputs": dict(zip(setup.outputs, data[1:-1])), "current": data[-1]})
    return found


# measurements


def crossings(times, volts, level, rising):
    over = (volts - level) * (1 if rising else -1)
    at = numpy.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return times[at] + (times[at + 1] - times[at]) * over[at] / (over[at] - over[at + 1])


def edge(times, volts, cross, end, rising, bounds):
    """(delay, slew) of one output edge, timed between its level at the start and its level at end"""
    if end > times[-1] * (1 + 1e-6):
        raise CharacteriseError(f"the run ends at {times[-1]:.4g} s, before the settling window ends at {end:.4g} s")
    inside = times < end
    times, volts = numpy.append(times[inside], end), numpy.append(volts[inside], numpy.interp(end, times, volts))
    first, last = volts[0], volts[-1]
    highest_zero, lowest_one = bounds
    if not (first <= highest_zero and last >= lowest_one if rising else first >= lowest_one and last <= highest_zero):
        raise CharacteriseError(f"the output goes from {first:.4f} V to {last:.4f} V, no {'rise' if rising else 'fall'} "
                                f"across its levels {highest_zero:.4f} and {lowest_one:.4f} V")
    low, high = sorted((first, last))
    found = {}
    for share in (SLEW_LOWER, OUTPUT_THRESHOLD, SLEW_UPPER):
        passes = crossings(times, volts, low + share / 100 * (high - low), rising)
        if not len(passes):
            raise CharacteriseError(f"the output never crosses {share:g} % of its swing")
        found[share] = passes[-1]
    slew = abs(found[SLEW_UPPER] - found[SLEW_LOWER])
    if not slew > 0:
        raise CharacteriseError("the output slew is zero")
    return found[OUTPUT_THRESHOLD] - cross, slew


def charge(times, current, begin):
    """what a source delivered from begin on, less its current at the end"""
    if not times[0] <= begin < times[-1]:
        raise CharacteriseError("the charge starts outside the run")
    inside = times > begin
    moments = numpy.concatenate([[begin], times[inside]])
    flow = numpy.concatenate([[numpy.interp(begin, times, current)], current[inside]]) - current[-1]
    return float(numpy.sum((flow[1:] + flow[:-1]) / 2 * numpy.diff(moments)))


def settle(pairs, column):
    """the settling window at one load: pairs of (delay table, slew table), rows by input slew"""
    return max([SETTLE_LEAST] + [SETTLE_DELAYS * delays[0][column] + SETTLE_SLEWS * slews[0][column] for delays, slews in pairs])


def slowest(grids):
    """the entry-by-entry greatest of equal tables"""
    grids = [numpy.asarray(grid, float) for grid in grids]
    if not grids or any(grid.shape != grids[0].shape for grid in grids):
        raise CharacteriseError("tables of different shapes")
    return numpy.max(grids, axis=0)


def measure(setup, group, waves, slews, loads, limits, ends=None):
    """{output: (delays, slews)} of one group, rows by input slew; limits are the outputs' bounds, and ends gives
    each load column's settling window"""
    edges = switching(setup, group)
    found = {pin: (numpy.zeros((len(slews), len(loads))), numpy.zeros((len(slews), len(loads)))) for pin in edges}
    for at, point in enumerate(waves):
        row, column = divmod(at, len(loads))
        times = point["window"]
        end = times.end if ends is None else times.cross + times.ramp + ends[column]
        for pin, rising in edges.items():
            try:
                delay, slew = edge(point["time"], point["outputs"][pin], times.cross, end, rising, limits[pin])
            except CharacteriseError as error:
                raise CharacteriseError(f"{setup.name} {pin} at slew {slews[row] * 1e12:g} ps, load {loads[column] * 1e15:g} fF, "
                                        f"{group.related} {'rising' if group.edge else 'falling'}: {error}") from None
            found[pin][0][row, column], found[pin][1][row, column] = delay, slew
    return found


def arcs(setup, measured):
    """{(output, related): (sense, {output edge: (delays, slews)})}, the slowest side state at each entry"""
    collected = {}
    for group, tables in measured.items():
        for pin, rising in switching(setup, group).items():
            sense = "positive_unate" if rising == group.edge else "negative_unate"
            senses, edges = collected.setdefault((pin, group.related), (set(), {}))
            senses.add(sense)
            edges.setdefault(rising, []).append(tables[pin])
    found = {}
    for (pin, related), (senses, edges) in collected.items():
        if len(senses) != 1:
            raise CharacteriseError(f"{setup.name}: {related} to {pin} is not unate")
        if sorted(edges) != [0, 1]:
            raise CharacteriseError(f"{setup.name}: {related} moves {pin} one way only")
        found[pin, related] = (senses.pop(), {rising: (slowest(pair[0] for pair in pairs), slowest(pair[1] for pair in pairs))
                                              for rising, pairs in edges.items()})
    return found


def capacitance(setup, pin, groups_waves, slews, loads):
    """charge over swing of an input, the mean over its edges, at the lightest load and the slew nearest CAPACITANCE_SLEW"""
    row = min(range(len(slews)), key=lambda at: abs(slews[at] - CAPACITANCE_SLEW))
    low, high = setup.levels[pin]
    values = []
    for group, waves in groups_waves.items():
        if group.related == pin:
            point = waves[row * len(loads)]
            values.append(abs(charge(point["time"], point["current"], point["window"].begin)) / (high - low))
    if not values:
        raise CharacteriseError(f"{setup.name}: no edge of {pin}")
    return sum(values) / len(values)


# the whole run


def describe(item, result, index):
    if len(item) == 2:
        return f"char_{item[1].name}_{item[0].name}_op"
    return run_name(item[1], item[0], item[2])


def characterise(points, cells, config=CONFIG, netlist=NETLIST, fixture_netlist=FIXTURE_NETLIST, lef=LEF,
                 workers=2, slews=SLEWS, loads=LOADS, command="python -m ecl.characterise"):
    """{point: liberty.Library}"""
    settings = read_config(config)
    corners = [corner(settings, point) for point in points]
    setups = {(where.name, cell): setup(settings, cell, where, netlist, fixture_netlist) for where in corners for cell in cells}
    areas = {cell: liberty.area(ROOT / lef.format(cell=cell), cell) for cell in cells}

    # operating points, then one threshold for each library
    jobs = [(setups[where.name, cell], where) for where in corners for cell in cells]
    operating = dict(zip(((where.name, setup.name) for setup, where in jobs), spice.map_pool(operate, jobs, workers, describe)))
    shares = {}
    for where in corners:
        found = []
        for cell in cells:
            one = setups[where.name, cell]
            if REFERENCE not in one.ports:
                raise CharacteriseError(f"{cell} has no {REFERENCE} port to set the input threshold")
            for point in operating[where.name, cell]:
                found += [100 * (point["reference"] - low) / (high - low) for low, high in (one.levels[pin] for pin in one.inputs)]
        shares[where.name] = threshold(found)

    # sweeps from each group's start state
    jobs = []
    for where in corners:
        for cell in cells:
            one = setups[where.name, cell]
            for group in groups(one):
                start = {**dict(group.side), group.related: 1 - group.edge}
                nodes = next(point["nodes"] for point in operating[where.name, cell] if point["state"] == start)
                jobs.append((one, where, group, nodes, shares[where.name], slews, loads))

    # the operating point at every table point is slowest at high temperature, so those groups start first
    jobs.sort(key=lambda job: -job[1].temperature)
    waves = dict(zip(((job[1].name, job[0].name, job[2]) for job in jobs), spice.map_pool(sweep, jobs, workers, describe)))

    libraries = {}
    for where in corners:
        made = []
        for cell in cells:
            one = setups[where.name, cell]
            mine = {group: found for (name, owner, group), found in waves.items() if (name, owner) == (where.name, cell)}

            # a first pass against the end of each run sets the settling window of the second
            limits = bounds(one, operating[where.name, cell])
            try:
                first = arcs(one, {group: measure(one, group, found, slews, loads, limits) for group, found in mine.items()})
                pairs = [tables for _, edges in first.values() for tables in edges.values()]
                ends = [settle(pairs, column) for column in range(len(loads))]
                timed = arcs(one, {group: measure(one, group, found, slews, loads, limits, ends) for group, found in mine.items()})
            except CharacteriseError as error:
                raise CharacteriseError(f"{where.name}: {error}") from None

            pins = []
            for pin in [port for port in one.ports if port in one.inputs or port in one.outputs]:
                if pin in one.inputs:
                    pins.append(liberty.Pin(pin, "input", capacitance=capacitance(one, pin, mine, slews, loads)))
                    continue
                timing = []
                for (output, related), (sense, edges) in timed.items():
                    if output == pin:
                        tables = {"cell_rise": edges[1][0], "cell_fall": edges[0][0], "rise_transition": edges[1][1], "fall_transition": edges[0][1]}
                        timing.append(liberty.Arc(related, sense, {kind: liberty.Table(values.tolist()) for kind, values in tables.items()}))
                pins.append(liberty.Pin(pin, "output", function=functions(cell)[pin], arcs=timing))
            if sorted(one.supplies.items()) != sorted({"VCC": where.vdd, "VEE": 0.0}.items()):
                raise CharacteriseError(f"{cell}: supplies {one.supplies} are not VCC at vdd and VEE at 0")
            made.append(liberty.Cell(cell, areas[cell], leakage(operating[where.name, cell], one.supplies), pins))
        libraries[where.name] = liberty.Library(f"ecl_{where.name}", command, where.vdd, where.temperature, shares[where.name],
                                                tuple(slews), tuple(loads), made)
    return libraries


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ecl.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", required=True, help="a corner of the configuration or typ_/slow_ at a temperature, m40C for -40")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--netlist", default=NETLIST, help="netlist of each characterised cell, {cell} for its name")
    parser.add_argument("--lef", default=LEF, help="LEF of each cell, for its area")
    parser.add_argument("--folder", default=FOLDER, help="where ecl_CORNER.lib is written")
    options = parser.parse_args(arguments)

    words = ["python -m ecl.characterise"] + [f"--corner {point}" for point in options.corner]
    words += [f"--{key} {value}" for key, value, default in (("config", options.config, CONFIG), ("netlist", options.netlist, NETLIST), ("lef", options.lef, LEF))
              if value != default]
    command = " ".join(words + options.cells)
    started = time.monotonic()
    try:
        libraries = characterise(options.corner, options.cells, options.config, options.netlist, lef=options.lef,
                                 workers=options.workers, command=command)
        for name, library in libraries.items():
            path = liberty.write(library, ROOT / options.folder / f"ecl_{name}.lib")
            print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: input threshold {library.input_threshold:.2f} %")
    except (CharacteriseError, spice.SpiceError, liberty.LibertyError) as error:
        sys.exit(f"ecl.characterise: {error}")
    minutes = (time.monotonic() - started) / 60
    print(f"{len(options.cells)} cells at {len(options.corner)} points in {minutes:.2f} min with {options.workers} workers")


if __name__ == "__main__":
    main()
