import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ecl import characterise, liberty, stress
from ecl.paths import ROOT

CONFIG = "signoff/ecl.toml"
LIBERTY = "lib/ecl_{corner}.lib"
WAVES = "chain_waves.txt"
TABLE = "chain_stages.txt"

EDGES = ("rise", "fall")
CELLS = 6
STAGES = range(2, CELLS + 1)
# besides the next cell of the chain, so that every Y of stages 2 to 6 drives three A inputs
DUMMIES_Y = {**{stage: 2 for stage in range(2, CELLS)}, CELLS: 3}


@dataclass(frozen=True)
class Chain:
    cell: str
    wire_pf: float  # capacitor on each Y of stages 2 to 6
    y_n_inputs: int  # A inputs on each Y_N
    y_n_pf: float  # capacitor on each Y_N


# the chains of each deck, by the deck's name; net NAME of chain C is NAME_C in the deck
SETUPS = {
    # loads on both outputs, so that half of them switch each way
    "chain": {"p1": Chain("ecl_buf_conv_p1", 0.3, 3, 0.3), "p3": Chain("ecl_buf_conv_p3", 0.3, 3, 0.3)},
    # every load switches one way: Y_N carries a capacitor only, the wire and three input capacitances
    "chain_one_way": {
        "p1_wire": Chain("ecl_buf_conv_p1", 0.3, 0, 0.315),
        "p1_bare": Chain("ecl_buf_conv_p1", 0.0, 0, 0.015),
        "p3_wire": Chain("ecl_buf_conv_p3", 0.3, 0, 0.339),
        "p3_bare": Chain("ecl_buf_conv_p3", 0.0, 0, 0.039),
    },
}

ALLOWANCE_SHARE = 0.05
ALLOWANCE_LEAST = 2e-12

# a net and its VREF have settled when they move less than this share of the swing over the last
# quarter of a half period before an edge and at the end of the run
SETTLE_SHARE = 0.01
SETTLE_PART = 0.25

THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    input: dict  # edge: percent of the input window
    output: dict  # edge: percent of the net's own swing
    lower: dict
    upper: dict
    derate: float


@dataclass(frozen=True)
class Stage:
    chain: str  # the chain's name in its deck
    edge: str
    stage: int
    simulated: float
    liberty: float
    slew_in: float
    slew_out: float
    liberty_slew_out: float

    @property
    def error(self):
        return self.liberty - self.simulated

    @property
    def ratio(self):
        return abs(self.error) / allowance(self.simulated)


def allowance(simulated):
    return max(ALLOWANCE_SHARE * abs(simulated), ALLOWANCE_LEAST)


def worst(errors):
    """the (ratio, signed error, simulated) of greatest ratio; the first of equals"""
    found = None
    for liberty, simulated in errors:
        ratio = abs(liberty - simulated) / allowance(simulated)
        if found is None or ratio > found[0]:
            found = (ratio, liberty - simulated, simulated)
    if found is None:
        raise ChainError("nothing to compare")
    return found


# deck and waves


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise ChainError(f"{word!r} is no number")
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def chains_of(deck):
    """the chains of a deck, by its name"""
    name = Path(deck).stem
    if name not in SETUPS:
        raise ChainError(f"no chains are known for the deck {name}; known: {', '.join(SETUPS)}")
    return SETUPS[name]


def read_deck(path):
    """(first edge of A1, half period) from the deck's .param line"""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"no deck {path}")
    found = {}
    for line in path.read_text().splitlines():
        if re.match(r"\.param\s", line, re.I):
            found |= {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
    missing = [name for name in ("edge_at", "half_period") if name not in found]
    if missing:
        raise ChainError(f"{path.name} sets no {', '.join(missing)}")
    edge_at, half = number(found["edge_at"]), number(found["half_period"])
    if edge_at <= 0 or half <= 0:
        raise ChainError(f"{path.name}: edge_at and half_period must be positive")
    return edge_at, half


def nets(kind):
    return [f"a1_{kind}"] + [f"y{cell}_{kind}" for cell in range(1, CELLS + 1)] + [f"vref_{kind}"]


def read_waves(path, until, chains):
    try:
        time, waves = stress.read_waves(path)
    except stress.StressError as error:
        raise ChainError(str(error)) from None
    missing = [net for kind in chains for net in nets(kind) if net not in waves]
    if missing:
        raise ChainError(f"wave file {path} lacks {', '.join(missing)}")
    if time[-1] < until * (1 - 1e-9):
        raise ChainError(f"wave file {path} ends at {time[-1] * 1e9:.4g} ns, short of {until * 1e9:.4g} ns")
    return time, waves


def value_at(time, volts, moment):
    return float(numpy.interp(moment, time, volts))


def crossing(time, volts, level, rising, begin, end, name):
    """first time in [begin, end] at which the net passes level in its direction"""
    inside = numpy.flatnonzero((time >= begin) & (time <= end))
    if inside.size < 2:
        raise ChainError(f"{name}: no samples from {begin * 1e9:.4g} to {end * 1e9:.4g} ns")
    span = slice(inside[0], inside[-1] + 1)
    times, over = time[span], (volts[span] - level) * (1 if rising else -1)
    at = numpy.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    if at.size == 0:
        raise ChainError(f"{name} never {'rises' if rising else 'falls'} through {level:.4f} V "
                         f"from {begin * 1e9:.4g} to {end * 1e9:.4g} ns")
    first = at[0]
    share = -over[first] / (over[first + 1] - over[first])
    return float(times[first] + share * (times[first + 1] - times[first]))


# figures of the library


def read_thresholds(path):
    path = Path(path)
    try:
        top = liberty.read(path)
    except liberty.LibertyError as error:
        raise ChainError(f"{path.name}: {error}") from None

    def attribute(name):
        text = top.attributes.get(name)
        if not isinstance(text, str):
            raise ChainError(f"{path.name} has no {name}")
        try:
            value = float(text)
        except ValueError:
            raise ChainError(f"{path.name}: {name} is {text!r}") from None
        if not math.isfinite(value):
            raise ChainError(f"{path.name}: {name} is {text!r}")
        return value

    found = {name: {edge: attribute(f"{name}_{edge}") for edge in EDGES} for name in THRESHOLDS}
    for name, edges in found.items():
        for edge, value in edges.items():
            if not 0 < value < 100:
                raise ChainError(f"{path.name}: {name}_{edge} is {value:g}, not between 0 and 100")
    for edge in EDGES:
        if found["slew_lower_threshold_pct"][edge] >= found["slew_upper_threshold_pct"][edge]:
            raise ChainError(f"{path.name}: the slew thresholds of the {edge} are out of order")
    derate = attribute("slew_derate_from_library")
    if derate <= 0:
        raise ChainError(f"{path.name}: slew_derate_from_library is {derate:g}")
    return Thresholds(*(found[name] for name in THRESHOLDS), derate)


def input_window(cell, corner, vdd, parameters, config=CONFIG):
    """(low, high) of A at this corner, from the levels of the cell's entry"""
    settings = characterise.read_config(config)
    if not any(entry.get("name") == corner for entry in settings.get("corner", [])):
        raise ChainError(f"{config} has no corner {corner}")
    entries = [entry for entry in settings.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise ChainError(f"{config} has {len(entries)} [[cell]] entries for {cell}")
    levels = entries[0].get("levels", {}).get("A")
    if not isinstance(levels, list) or len(levels) != 2:
        raise ChainError(f"{config}: {cell} has no pair levels.A")
    names = {"vdd": vdd} | {name.lower(): value for name, value in parameters.items()}
    low, high = (characterise.volts(level, names) for level in levels)
    if not low < high:
        raise ChainError(f"{cell}: levels.A run from {low:.4f} to {high:.4f} V")
    return low, high


def corner_parameters(corner, environment, config=CONFIG):
    """{name: value} of the corner's params, as signoff gave them to this run"""
    settings = characterise.read_config(config)
    entries = [entry for entry in settings.get("corner", []) if entry.get("name") == corner]
    if not entries:
        raise ChainError(f"{config} has no corner {corner}")
    found = {}
    for name in entries[0].get("params", {}):
        key = f"SIGNOFF_{name.upper()}"
        if key not in environment:
            raise ChainError(f"{key} is not set")
        found[name] = environment_number(environment, key)
    return found


def environment_number(environment, key):
    if not environment.get(key):
        raise ChainError(f"{key} is not set")
    try:
        value = float(environment[key])
    except ValueError:
        raise ChainError(f"{key} is {environment[key]!r}") from None
    if not math.isfinite(value):
        raise ChainError(f"{key} is {environment[key]!r}")
    return value


# ngspice


def settled(time, volts, name, moment, span, swing):
    quiet = (time >= moment - span) & (time <= moment)
    if numpy.count_nonzero(quiet) < 2:
        raise ChainError(f"{name}: no samples in the {span * 1e9:.3g} ns before {moment * 1e9:.4g} ns")
    moved = float(numpy.ptp(volts[quiet]))
    if moved > SETTLE_SHARE * swing:
        raise ChainError(f"{name} moves {moved * 1e3:.2f} mV in the {span * 1e9:.3g} ns before {moment * 1e9:.4g} ns, "
                         f"more than {SETTLE_SHARE:.0%} of the {swing * 1e3:.1f} mV swing")


def simulate(time, waves, kind, edge, edge_at, half, window, thresholds):
    """{stage: (delay, slew in, slew out)} and the path, from the waves of one kind and edge"""
    rising = edge == "rise"
    begin = edge_at if rising else edge_at + half
    end = begin + half
    low, high = window
    start_level = low + thresholds.input[edge] / 100 * (high - low)

    levels = {}
    for cell in range(1, CELLS + 1):
        name = f"y{cell}_{kind}"
        before, after = value_at(time, waves[name], begin), value_at(time, waves[name], end)
        if (after > before) != rising:
            raise ChainError(f"{name} does not {edge} from {begin * 1e9:.4g} to {end * 1e9:.4g} ns "
                             f"({before:.4f} to {after:.4f} V)")
        levels[cell] = (min(before, after), max(before, after))
    smallest = min(top - bottom for bottom, top in levels.values())
    for moment in (begin, end):
        settled(time, waves[f"vref_{kind}"], f"vref_{kind}", moment, SETTLE_PART * half, smallest)
        for cell, (bottom, top) in levels.items():
            settled(time, waves[f"y{cell}_{kind}"], f"y{cell}_{kind}", moment, SETTLE_PART * half, top - bottom)

    crossings, slews = {}, {}
    for cell, (bottom, top) in levels.items():
        name = f"y{cell}_{kind}"
        volts = waves[name]
        lower, upper, middle = (crossing(time, volts, bottom + percent / 100 * (top - bottom), rising, begin, end, name)
                                for percent in (thresholds.lower[edge], thresholds.upper[edge], thresholds.output[edge]))
        slews[cell] = (upper - lower if rising else lower - upper) / thresholds.derate
        crossings[cell] = (crossing(time, volts, start_level, rising, begin, end, name), middle)

    stages = {stage: (crossings[stage][1] - crossings[stage - 1][0], slews[stage - 1], slews[stage]) for stage in STAGES}
    for stage, (delay, _, _) in stages.items():
        if delay <= 0:
            raise ChainError(f"stage {stage} of the {kind} {edge} ends {-delay * 1e12:.2f} ps before it starts")
    return stages, crossings[CELLS][1] - crossings[1][0], slews[1]


# OpenSTA


def verilog(kind, chain):
    cell = chain.cell
    lines = [f"module chain_{kind} (a, y);", "  input a;", "  output y;"]
    wires = [f"y{stage}" for stage in STAGES[:-1]] + [f"yn{stage}" for stage in STAGES]
    lines.append(f"  wire {', '.join(wires)};")
    for stage in STAGES:
        given = "a" if stage == STAGES[0] else f"y{stage - 1}"
        output = "y" if stage == CELLS else f"y{stage}"
        lines.append(f"  {cell} u{stage} (.A({given}), .Y({output}), .Y_N(yn{stage}));")
        for count in range(DUMMIES_Y[stage]):
            lines.append(f"  {cell} dummy{stage}_{count + 1} (.A({output}));")
        for count in range(chain.y_n_inputs):
            lines.append(f"  {cell} dummyn{stage}_{count + 1} (.A(yn{stage}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def script(kind, chain, liberty, slews, reports):
    loaded = [f"y{stage}" for stage in STAGES[:-1]] + ["y"]
    lines = [
        f"read_liberty {{{liberty}}}",
        f"read_verilog chain_{kind}.v",
        f"link_design chain_{kind}",
        f"set_input_transition -rise {slews['rise'] * 1e9:.6g} [get_ports a]",
        f"set_input_transition -fall {slews['fall'] * 1e9:.6g} [get_ports a]",
        f"set_load {chain.wire_pf:g} [get_nets {{{' '.join(loaded)}}}]",
        f"set_load {chain.y_n_pf:g} [get_nets {{{' '.join(f'yn{stage}' for stage in STAGES)}}}]",
    ]
    for edge in EDGES:
        lines.append(f"report_checks -unconstrained -{edge}_from [get_ports a] -to [get_ports y] -format json > {reports[edge]}")
    return "\n".join(lines) + "\n"


def read_report(path, kind, edge):
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"sta wrote no report {path.name}")
    try:
        checks = json.loads(path.read_text()).get("checks")
    except (json.JSONDecodeError, AttributeError):
        raise ChainError(f"{path.name} is no JSON report of checks") from None
    if not isinstance(checks, list) or len(checks) != 1:
        raise ChainError(f"{path.name}: {len(checks) if isinstance(checks, list) else 'no'} paths, not one")
    points = checks[0].get("source_path")
    if not isinstance(points, list):
        raise ChainError(f"{path.name}: a path without pins")
    found = {}
    for point in points:
        try:
            found[point["pin"]] = (float(point["arrival"]), float(point["slew"]))
        except (KeyError, TypeError, ValueError):
            raise ChainError(f"{path.name}: a pin without arrival or slew") from None
    wanted = [f"u{stage}/{pin}" for stage in STAGES for pin in ("A", "Y")]
    missing = [pin for pin in wanted if pin not in found]
    if missing:
        raise ChainError(f"{path.name}: the {kind} {edge} path lacks {', '.join(missing)}")
    if not all(math.isfinite(value) for pair in found.values() for value in pair):
        raise ChainError(f"{path.name}: a non-finite arrival or slew")
    return found


def walk(kind, chain, liberty, slews, folder):
    """{edge: ({stage: (delay, slew out)}, path)} of the Liberty along the chain"""
    program = shutil.which("sta")
    if not program:
        raise ChainError("sta is not on the PATH")
    folder = Path(folder)
    reports = {edge: f"chain_{kind}_{edge}.json" for edge in EDGES}
    for name in reports.values():
        (folder / name).unlink(missing_ok=True)
    (folder / f"chain_{kind}.v").write_text(verilog(kind, chain))
    (folder / f"chain_{kind}.tcl").write_text(script(kind, chain, Path(liberty).resolve(), slews, reports))
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", f"chain_{kind}.tcl"], cwd=folder,
                          capture_output=True, text=True)
    (folder / f"chain_{kind}.sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        said = (done.stderr.strip() or done.stdout.strip()).splitlines()
        raise ChainError(f"sta failed on the {kind} chain (exit {done.returncode}): {said[-1] if said else 'no message'}")
    failed = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if failed:
        raise ChainError(f"sta on the {kind} chain: {failed[0].strip()}")
    found = {}
    for edge in EDGES:
        pins = read_report(folder / reports[edge], kind, edge)
        stages = {stage: (pins[f"u{stage}/Y"][0] - pins[f"u{stage}/A"][0], pins[f"u{stage}/Y"][1]) for stage in STAGES}
        found[edge] = (stages, pins[f"u{CELLS}/Y"][0])
    return found


# figures


def evaluate(deck, folder, corner, vdd, parameters, config=CONFIG, liberty=None, chains=None):
    folder = Path(folder)
    liberty = Path(liberty) if liberty else ROOT / LIBERTY.format(corner=corner)
    chains = chains if chains is not None else chains_of(deck)
    edge_at, half = read_deck(deck)
    thresholds = read_thresholds(liberty)
    time, waves = read_waves(folder / WAVES, edge_at + 2 * half, chains)

    stages, paths = [], {}
    for kind, chain in chains.items():
        window = input_window(chain.cell, corner, vdd, parameters, config)
        simulated, input_slews = {}, {}
        for edge in EDGES:
            simulated[edge] = simulate(time, waves, kind, edge, edge_at, half, window, thresholds)
            input_slews[edge] = simulated[edge][2]
        walked = walk(kind, chain, liberty, input_slews, folder)
        for edge in EDGES:
            timed, path, _ = simulated[edge]
            lib_stages, lib_path = walked[edge]
            for stage in STAGES:
                delay, slew_in, slew_out = timed[stage]
                stages.append(Stage(kind, edge, stage, delay, lib_stages[stage][0], slew_in, slew_out, lib_stages[stage][1]))
            paths[kind, edge] = (path, lib_path)
    return stages, paths


def figures(stages, paths):
    lines = [f"stage_error_ratio = {worst((one.liberty, one.simulated) for one in stages)[0]:.4f}",
             f"path_error_ratio = {worst((lib, sim) for sim, lib in paths.values())[0]:.4f}"]
    for (kind, edge), (path, lib_path) in paths.items():
        _, error, simulated = worst((one.liberty, one.simulated) for one in stages if (one.chain, one.edge) == (kind, edge))
        lines += [f"{kind}_{edge}_path_ps = {path * 1e12:.2f}", f"{kind}_{edge}_path_lib_ps = {lib_path * 1e12:.2f}",
                  f"{kind}_{edge}_stage_error_pct = {100 * error / simulated:.2f}"]
    return lines


def table(stages):
    lines = [f"{'chain':<9}{'edge':<6}{'stage':>6}{'ngspice ps':>12}{'Liberty ps':>12}{'error %':>9}{'ratio':>7}"
             f"{'slew in ps':>12}{'slew out ps':>13}{'Liberty slew out ps':>21}"]
    for one in stages:
        lines.append(f"{one.chain:<9}{one.edge:<6}{one.stage:>6}{one.simulated * 1e12:>12.2f}{one.liberty * 1e12:>12.2f}"
                     f"{100 * one.error / one.simulated:>+9.2f}{one.ratio:>7.2f}{one.slew_in * 1e12:>12.2f}"
                     f"{one.slew_out * 1e12:>13.2f}{one.liberty_slew_out * 1e12:>21.2f}")
    return "\n".join(lines) + "\n"


USAGE = "usage: python -m ecl.chain post DECK (in a run folder named by $SIGNOFF_DIR, at $SIGNOFF_CORNER)"


def main(argv):
    if len(argv) != 2 or argv[0] != "post":
        sys.exit(USAGE)
    try:
        folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
        if not folder:
            raise ChainError("SIGNOFF_DIR is not set")
        if not corner:
            raise ChainError("SIGNOFF_CORNER is not set")
        vdd = environment_number(os.environ, "SIGNOFF_VDD")
        parameters = corner_parameters(corner, os.environ)
        stages, paths = evaluate(argv[1], folder, corner, vdd, parameters)
        (Path(folder) / TABLE).write_text(table(stages))
        print("\n".join(figures(stages, paths)), flush=True)
    except (ChainError, characterise.CharacteriseError, OSError) as error:
        sys.exit(f"chain: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
