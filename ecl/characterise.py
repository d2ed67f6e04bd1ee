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

# thresholds in percent of each pin's own levels; an input's levels are those of the output that follows it, so an
# input edge and the output edge that drives it are the same edge in the tables
SLEW_LOWER, INPUT_THRESHOLD, OUTPUT_THRESHOLD, SLEW_UPPER = 20.0, 50.0, 50.0, 80.0

# An input's levels are the fixed point of a chain of the cell: the output levels with the input driven at them. The
# search starts 0.2 V either side of VREF, or at the stated levels, and its last round must move no level by more
# than LEVEL_SETTLED. Levels that the configuration states must lie within LEVEL_TOLERANCE of the fixed point.
START_OVERDRIVE = 0.2
START_BELOW_VDD = 0.9
LEVEL_ROUNDS = 14
LEVEL_SETTLED = 0.1e-3
LEVEL_TOLERANCE = 1e-3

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

CAPACITANCE_SLEW = 50e-12

# Each input edge has the shape of the edge that the output following the input drives. A first pass of straight
# ramps gives, for each table slew, the output edge whose own slew equals it; the tables come from a second pass
# with those shapes, which the Liberty states as normalized driver waveforms. The shares run from 1 to 99 % of the
# swing, since the tail of an edge never ends.
SHAPE_SHARES = (0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99)

# Nodesets on the thermal nodes of the HBT and resistor models make the slow corner's operating point about
# eight times slower, so only electrical nodes are set.
THERMAL = re.compile(r"\.nodeset v\(\S*\.d?t\)=")

# At high temperature the first Newton attempt of every operating point fails and gmin stepping takes over, so
# ngspice's own limit of 100 iterations replaces the runner's 400; that halves each operating point at typical 125 C.
# gmin a hundred times the default: with the sink loop of ecl_bias the first operating point of a cell
# failed to converge by gmin stepping at typ_27C and slow_m40C, and 100 pA a junction moves no level or
# current by 1e-6
OPTIONS = ".option seed=1 itl1=100 gmin=1e-10 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10"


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
    stated: bool = True  # a corner of the configuration, whose stated input levels hold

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

    # the stated input levels belong to the configuration's corner, so other points find their own
    return found if temperature is None else replace(found, temperature=float(temperature), stated=False)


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
    levels: dict  # pin: (low, high); an output's are its highest 0 and lowest 1; an input's is None until found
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
        if pin in inputs and not corner.stated:
            follower(outputs, pin)
            levels[pin] = None
            continue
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


def follower(outputs, pin):
    """the output whose function is the input itself, whose levels the input takes"""
    found = [output for output, tree in outputs.items() if tree == pin]
    if len(found) != 1:
        raise CharacteriseError(f"{len(found)} outputs follow {pin}, so its levels can't be found")
    return found[0]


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
    # inputs start near the middle of the ECL levels
    lines += [f"v{node(pin)} {node(pin)} 0 {corner.vdd - START_BELOW_VDD:.9g}" for pin in setup.inputs]
    lines += [".control", "set num_threads=1"]

    # levels of each input: the fixed point of a chain of the cell, from the stated levels or from VREF
    figures = []
    for pin in setup.inputs:
        output, source, name = node(follower(setup.outputs, pin)), f"v{node(pin)}", node(pin)
        if setup.levels[pin]:
            lines += [f"set low_{name} = {setup.levels[pin][0]:.9g}", f"set high_{name} = {setup.levels[pin][1]:.9g}"]
        else:
            lines += ["op", f"let start = v({node(REFERENCE)}) - {START_OVERDRIVE}", f'set low_{name} = "$&start"',
                      f"let start = v({node(REFERENCE)}) + {START_OVERDRIVE}", f'set high_{name} = "$&start"']
        for _ in range(LEVEL_ROUNDS):
            for level in ("low", "high"):
                lines += [f"alter {source} dc = ${level}_{name}", "op", f"let moved = abs(v({output}) - ${level}_{name})",
                          f'set moved_{level}_{name} = "$&moved"', f"let found = v({output})", f'set {level}_{name} = "$&found"']
        lines += [f"echo window_low_{name} = $low_{name}", f"echo window_high_{name} = $high_{name}",
                  f"echo window_moved_low_{name} = $moved_low_{name}", f"echo window_moved_high_{name} = $moved_high_{name}"]
        figures += [f"window_{part}_{name}" for part in ("low", "high", "moved_low", "moved_high")]
        if setup.levels[pin]:
            lines += [f"set low_{name} = {setup.levels[pin][0]:.9g}", f"set high_{name} = {setup.levels[pin][1]:.9g}"]

    for at, state in enumerate(every):
        lines += [f"alter v{node(pin)} dc = ${'high' if level else 'low'}_{node(pin)}" for pin, level in state.items()]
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
    windows = {pin: tuple(values[f"window_{part}_{node(pin)}"] for part in ("low", "high", "moved_low", "moved_high")) for pin in setup.inputs}
    return {"states": found, "windows": windows}


def window_levels(setup, found):
    """{input: (low, high)}: the fixed point that the search found, or the stated levels where they lie within
    LEVEL_TOLERANCE of it"""
    levels = {}
    for pin, (low, high, moved_low, moved_high) in found.items():
        if max(moved_low, moved_high) > LEVEL_SETTLED:
            raise CharacteriseError(f"{setup.name}: the levels of {pin} still moved {max(moved_low, moved_high) * 1e3:.3f} mV "
                                    f"in the last of {LEVEL_ROUNDS} rounds")
        if not low < high:
            raise CharacteriseError(f"{setup.name}: the output that follows {pin} does not switch ({low:.4f} and {high:.4f} V)")
        stated = setup.levels[pin]
        if stated is None:
            levels[pin] = (low, high)
            continue
        if max(abs(stated[0] - low), abs(stated[1] - high)) > LEVEL_TOLERANCE:
            raise CharacteriseError(f"{setup.name}: levels.{pin} states {stated[0]:.4f} and {stated[1]:.4f} V, but the cell's own "
                                    f"levels are {low:.4f} and {high:.4f} V (vdd - {setup.supplies.get('VCC', 0) - low:.4f} and "
                                    f"vdd - {setup.supplies.get('VCC', 0) - high:.4f})")
        levels[pin] = stated
    return levels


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
class Shape:
    """an input edge: the times at which it has made each share of its swing"""

    times: tuple
    shares: tuple

    def points(self, slew, share, rising):
        """(times from the crossing of share, shares from 0 to 1) of an edge with this 20 to 80 % slew"""
        times, shares = numpy.array(self.times, float), numpy.array(self.shares, float)
        shares = (shares - shares[0]) / (shares[-1] - shares[0])
        marks = [SLEW_LOWER / 100, share, SLEW_UPPER / 100]
        lower, middle, upper = numpy.interp(marks if rising else [1 - mark for mark in marks], shares, times)
        return (times - middle) * slew / abs(upper - lower), shares


STRAIGHT = Shape((0.0, 1.0), (0.0, 1.0))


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


def window(shape, slew, share, edge, load):
    times, _ = shape.points(slew, share, edge)
    cross, ramp = HOLD - times[0], times[-1] - times[0]
    return Window(HOLD, cross, ramp, cross + ramp + RUN_SETTLE + RUN_SETTLE_PER_FARAD * load)


def switching(setup, group):
    """{output: its edge} for the outputs that the group's input edge moves"""
    before, after = ({**dict(group.side), group.related: level} for level in (1 - group.edge, group.edge))
    return {pin: liberty.evaluate(tree, after) for pin, tree in setup.outputs.items()
            if liberty.evaluate(tree, before) != liberty.evaluate(tree, after)}


def sweep_deck(setup, corner, group, nodes, share, slews, loads, shapes):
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
    for at, ((row, slew), load) in enumerate(itertools.product(enumerate(slews), loads)):
        times = window(shapes[row], slew, share / 100, group.edge, load)
        windows.append(times)
        moments, made = shapes[row].points(slew, share / 100, group.edge)
        wave = [(0, start)] + [(times.cross + moment, start + (end - start) * part) for moment, part in zip(moments, made)]
        wave.append((2 * times.end, end))
        lines.append(f"alter @{source}[pwl] = [ " + " ".join(f"{moment:.6g} {level:.9g}" for moment, level in wave) + " ]")
        lines += [f"alter cload_{node(pin)} = {load:.6g}" for pin in setup.outputs]
        step = times.end / STEPS
        lines += [f"tran {step / 10:.4g} {times.end:.9g} 0 {step:.4g}", f"wrdata point{at}.txt {' '.join(probes)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines), windows


def run_name(corner, setup, group, shapes=None):
    side = "".join(f"_{pin}{level}" for pin, level in group.side)
    ramp = "_ramp" if shapes and all(shape == STRAIGHT for shape in shapes) else ""
    return f"char_{corner.name}_{setup.name}_{group.related}{side}_{'rise' if group.edge else 'fall'}{ramp}"


def sweep(job):
    """the waves of every table point of one group, from one ngspice process"""
    setup, corner, group, nodes, share, slews, loads, shapes = job
    name = run_name(corner, setup, group, shapes)
    deck, windows = sweep_deck(setup, corner, group, nodes, share, slews, loads, shapes)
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


def shape_of(times, volts, end, rising):
    """the times, from the first, at which an output edge makes each of SHAPE_SHARES of its swing, over its 20 to 80 % slew"""
    inside = times < end
    times, volts = numpy.append(times[inside], end), numpy.append(volts[inside], numpy.interp(end, times, volts))
    found = []
    for share in SHAPE_SHARES:
        level = volts[0] + share * (volts[-1] - volts[0])
        passes = crossings(times, volts, level, rising)
        if not len(passes):
            raise CharacteriseError(f"the output never makes {100 * share:g} % of its swing")
        found.append(passes[-1])
    found = numpy.array(found)
    if (numpy.diff(found) <= 0).any():
        raise CharacteriseError("the output edge turns back")
    lower, upper = numpy.interp([SLEW_LOWER / 100, SLEW_UPPER / 100], SHAPE_SHARES, found)
    return (found - found[0]) / (upper - lower)


def matching_load(transitions, slew):
    """(column, weight of the next column): the first pair of loads whose output slews bracket the input slew, or the
    load whose output slew lies nearest to it"""
    for column, (light, heavy) in enumerate(zip(transitions, transitions[1:])):
        if min(light, heavy) <= slew <= max(light, heavy) and light != heavy:
            return column, (slew - light) / (heavy - light)
    nearest = min(range(len(transitions)), key=lambda column: (abs(transitions[column] - slew), column))
    return min(nearest, len(transitions) - 2), float(nearest == len(transitions) - 1)


def own_shapes(setup, group, waves, slews, loads, transitions, ends):
    """[Shape] of each slew row: the edge of the output that follows the group's input, at the load where its slew
    equals the row's"""
    output = follower(setup.outputs, group.related)
    found = []
    for row, slew in enumerate(slews):
        column, weight = matching_load(list(transitions[row]), slew)
        shapes = []
        for at in (column, column + 1):
            point = waves[row * len(loads) + at]
            end = point["window"].cross + point["window"].ramp + ends[at]
            shapes.append(shape_of(point["time"], point["outputs"][output], end, group.edge))
        times = (1 - weight) * shapes[0] + weight * shapes[1]
        found.append(Shape(tuple(float(value) for value in times * slew), SHAPE_SHARES))
    return found


def charge(times, current, begin):
    """what a source delivered from begin on, less its current at the end"""
    if not times[0] <= begin < times[-1]:
        raise CharacteriseError("the charge starts outside the run")
    inside = times > begin
    moments = numpy.concatenate([[begin], times[inside]])
    flow = numpy.concatenate([[numpy.interp(begin, times, current)], current[inside]]) - current[-1]
    return float(numpy.sum((flow[1:] + flow[:-1]) / 2 * numpy.diff(moments)))


def charge_until(times, current, begin, end):
    """what a source delivered from begin to end, less its current at begin"""
    if not times[0] <= begin < end <= times[-1]:
        raise CharacteriseError("the charge runs outside the run")
    inside = (times > begin) & (times < end)
    moments = numpy.concatenate([[begin], times[inside], [end]])
    flow = numpy.concatenate([[numpy.interp(begin, times, current)], current[inside], [numpy.interp(end, times, current)]])
    flow = flow - flow[0]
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


def edge_capacitance(setup, pin, groups_waves, slews, loads):
    """{edge: the charge of an input up to its threshold crossing over the swing it has made there}, the load that a
    net sees before its own crossing, the mean over the groups of each edge, at the lightest load and the slew nearest
    CAPACITANCE_SLEW; a switch whose reference lies below mid-swing takes its base charge before a rising crossing and
    after a falling one"""
    row = min(range(len(slews)), key=lambda at: abs(slews[at] - CAPACITANCE_SLEW))
    low, high = setup.levels[pin]
    made = INPUT_THRESHOLD / 100
    values = {1: [], 0: []}
    for group, waves in groups_waves.items():
        if group.related == pin:
            point = waves[row * len(loads)]
            window = point["window"]
            swing = (high - low) * (made if group.edge else 1 - made)
            values[group.edge].append(abs(charge_until(point["time"], point["current"], window.begin, window.cross)) / swing)
    if not values[1] or not values[0]:
        raise CharacteriseError(f"{setup.name}: {pin} has no {'rising' if not values[1] else 'falling'} edge")
    return {edge: sum(found) / len(found) for edge, found in values.items()}


# the whole run


def describe(item, result, index):
    if len(item) == 2:
        return f"char_{item[1].name}_{item[0].name}_op"
    return run_name(item[1], item[0], item[2], item[-1])


def sweeps(jobs, workers):
    """{(point, cell, group): waves}; the operating point at every table point is slowest at high temperature, so
    those groups start first"""
    jobs = sorted(jobs, key=lambda job: -job[1].temperature)
    return dict(zip(((job[1].name, job[0].name, job[2]) for job in jobs), spice.map_pool(sweep, jobs, workers, describe)))


def timed_groups(setup, points, waves, slews, loads):
    """({group: {output: (delays, slews)}}, settling window of each load); a first pass against the end of each run
    sets the settling window of the second"""
    limits = bounds(setup, points)
    pairs = [pair for group, found in waves.items() for pair in measure(setup, group, found, slews, loads, limits).values()]
    ends = [settle(pairs, column) for column in range(len(loads))]
    return {group: measure(setup, group, found, slews, loads, limits, ends) for group, found in waves.items()}, ends


def characterise(points, cells, config=CONFIG, netlist=NETLIST, fixture_netlist=FIXTURE_NETLIST, lef=LEF,
                 workers=2, slews=SLEWS, loads=LOADS, command="python -m ecl.characterise"):
    """{point: liberty.Library}"""
    settings = read_config(config)
    corners = [corner(settings, point) for point in points]
    setups = {(where.name, cell): setup(settings, cell, where, netlist, fixture_netlist) for where in corners for cell in cells}
    areas = {cell: liberty.area(ROOT / lef.format(cell=cell), cell) for cell in cells}

    # operating points, which also find each input's levels
    for (_, cell), one in setups.items():
        if REFERENCE not in one.ports:
            raise CharacteriseError(f"{cell} has no {REFERENCE} port to start the search for its levels")
    jobs = [(setups[where.name, cell], where) for where in corners for cell in cells]
    operating = {}
    for (one, where), found in zip(jobs, spice.map_pool(operate, jobs, workers, describe)):
        try:
            one.levels.update(window_levels(one, found["windows"]))
        except CharacteriseError as error:
            raise CharacteriseError(f"{where.name}: {error}") from None
        operating[where.name, one.name] = found["states"]

    # straight ramps, then the edges that the cells drive themselves
    jobs = []
    for where in corners:
        for cell in cells:
            one = setups[where.name, cell]
            for group in groups(one):
                start = {**dict(group.side), group.related: 1 - group.edge}
                nodes = next(point["nodes"] for point in operating[where.name, cell] if point["state"] == start)
                jobs.append((one, where, group, nodes, INPUT_THRESHOLD, slews, loads, [STRAIGHT] * len(slews)))
    ramps = sweeps(jobs, workers)
    shapes = {}
    for (where, cell, group), found in ramps.items():
        one = setups[where, cell]
        try:
            tables, ends = timed_groups(one, operating[where, cell], {group: found}, slews, loads)
            output = follower(one.outputs, group.related)
            shapes.setdefault((where, cell, group.related, group.edge), own_shapes(one, group, found, slews, loads, tables[group][output][1], ends))
        except CharacteriseError as error:
            raise CharacteriseError(f"{where}: {error}") from None
    jobs = [job[:-1] + (shapes[job[1].name, job[0].name, job[2].related, job[2].edge],) for job in jobs]
    waves = sweeps(jobs, workers)

    libraries = {}
    for where in corners:
        made = []
        for cell in cells:
            one = setups[where.name, cell]
            mine = {group: found for (name, owner, group), found in waves.items() if (name, owner) == (where.name, cell)}
            try:
                timed = arcs(one, timed_groups(one, operating[where.name, cell], mine, slews, loads)[0])
            except CharacteriseError as error:
                raise CharacteriseError(f"{where.name}: {error}") from None

            pins = []
            for pin in [port for port in one.ports if port in one.inputs or port in one.outputs]:
                if pin in one.inputs:
                    waveforms = {edge: (f"{cell}_{pin}_{'rise' if edge else 'fall'}", [shape.times for shape in shapes[where.name, cell, pin, edge]])
                                 for edge in (1, 0)}
                    edges = edge_capacitance(one, pin, mine, slews, loads)
                    pins.append(liberty.Pin(pin, "input", capacitance=capacitance(one, pin, mine, slews, loads), levels=one.levels[pin],
                                            waveforms=waveforms, rise_capacitance=edges[1], fall_capacitance=edges[0]))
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
        libraries[where.name] = liberty.Library(f"ecl_{where.name}", command, where.vdd, where.temperature, INPUT_THRESHOLD,
                                                tuple(slews), tuple(loads), made, shares=SHAPE_SHARES)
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
            shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
            for cell in library.cells:
                for pin in (pin for pin in cell.pins if pin.levels):
                    print(f"{shown}: {cell.name} {pin.name} from vdd - {library.vdd - pin.levels[0]:.4f} to vdd - {library.vdd - pin.levels[1]:.4f} V")
    except (CharacteriseError, spice.SpiceError, liberty.LibertyError) as error:
        sys.exit(f"ecl.characterise: {error}")
    minutes = (time.monotonic() - started) / 60
    print(f"{len(options.cells)} cells at {len(options.corner)} points in {minutes:.2f} min with {options.workers} workers")


if __name__ == "__main__":
    main()
