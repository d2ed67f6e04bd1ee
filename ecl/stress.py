import difflib
import os
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy

from ecl import design
from ecl.paths import ROOT

FIGURES = ("vce", "veb", "vbc")
LIMITS = {"vce": 1.6, "veb": 1.0, "vbc": 0.45}
WORDS = {"vce": "VCE", "veb": "reverse VEB", "vbc": "forward VBC"}
MODEL = "npn13g2"

CONFIG = "signoff/ecl.toml"
EXTRACTED = "build/extracted/{cell}.spice"

# bench nodes for each port of the cells the bench can drive; every other cell needs stimulus
SHARED = {"VCC": "vcc", "VEE": "vee", "VTT": "vtt", "VREF": "vref", "VCS": "vcs"}
WIRING = {
    "ecl_bias": SHARED,
    "ecl_vtt": SHARED,
    "ecl_bias_fixed": {"VCC": "vcc", "VEE": "vee", "VREF_FIXED": "vref_fixed", "VCS": "vcs_fixed"},
}
DRIVERS = {"vtt": "ecl_vtt", "vref": "ecl_bias", "vcs": "ecl_bias", "vref_fixed": "ecl_bias_fixed",
           "vcs_fixed": "ecl_bias_fixed"}

# logic cells sit on the shared nets with their inputs on the data pair, twice, so that each input
# state is held through the dc sweep; every other port is an output with its own loaded node
INPUTS = {"ecl_buf_conv_p1": ("A",), "ecl_buf_conv_p3": ("A",)}
DATA = (("data", ""), ("datab", "_b"))
DATA_SWING_V = 0.15
TOGGLE_NS = 10
# with 50 to 100 ps edges and the deck's 1 ns step the transient stops at the first edge after the ramp
# (time step too small); 50 ps edges at a 0.2 ns step run but take eight times as long, and moved the
# buffers' peaks by 5 mV at most (doc/stress.rst)
DATA_EDGE_PS = 200
LOAD_PF = 0.3

RAMP_NS = 100
LOAD_MA = 12
LOAD_ON_NS = 1200
LOAD_OFF_NS = 1600
STOP_NS = 2000
EDGE_NS = 1
SWEEP_POINTS = 100

# waveform files of one run, as the deck writes them
RECORDS = (
    ("stress_dc.txt", f"DC sweep of VCC from 0 V, then of the VTT load to {LOAD_MA} mA"),
    ("stress_tran.txt", "transient"),
)


class StressError(RuntimeError):
    pass


class Hbt(NamedTuple):
    name: str
    collector: str
    base: str
    emitter: str


class Peak(NamedTuple):
    value: float
    device: str
    at: object


# netlists


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(text, cell):
    """ports and body lines of one .subckt"""
    inside = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise StressError(f"subckt {inside[0]} is not terminated before {line!r}")
            if len(fields) > 1 and fields[1].lower() == cell.lower():
                inside = (fields[1], fields[2:], [])
            continue
        if keyword == ".ends" and inside is not None:
            return inside[1], inside[2]
        if inside is not None:
            inside[2].append(line)
    if inside is not None:
        raise StressError(f"subckt {cell} has no .ends")
    raise StressError(f"no subckt {cell} in the netlist")


def read_hbts(text, cell):
    """npn13G2 instances of one subckt, from CDL or from Magic's extraction"""
    _, body = read_subckt(text, cell)
    found = []
    for line in body:
        fields = line.split()
        if MODEL not in (field.lower() for field in fields):
            continue
        positional = [field for field in fields if "=" not in field]
        sizes = [field for field in fields if field.lower().startswith("nx=")]
        if len(positional) != 6 or positional[5].lower() != MODEL or len(sizes) != 1:
            raise StressError(f"{cell}: unreadable npn13G2 line: {line!r}")
        found.append(Hbt(*positional[:4]))
    if not found:
        raise StressError(f"{cell}: no npn13G2 in the subckt")
    return found


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no netlist at {path}")
    return read_hbts(path.read_text(), cell)


# device voltages


def peaks(waves, devices, keep=None):
    """each device's largest VCE, reverse VEB and forward VBC; `at` is the sample's index"""
    found = []
    for device in devices:
        name, collector, base, emitter = device[:4]
        voltages = []
        for node in (collector, base, emitter):
            if node == "0":
                voltages.append(None)
                continue
            if node not in waves:
                raise StressError(f"{name}: node {node} not in the waveforms")
            voltages.append(numpy.asarray(waves[node], float))
        length = next((len(values) for values in voltages if values is not None), None)
        if length is None:
            raise StressError(f"{name}: every terminal on ground")
        voltages = [numpy.zeros(length) if values is None else values for values in voltages]
        if keep is None:
            samples = numpy.arange(length)
        else:
            samples = numpy.flatnonzero(keep)
            if not len(samples):
                raise StressError("no sample in the window")
            voltages = [values[keep] for values in voltages]
        c, b, e = voltages
        row = {}
        for figure, values in (("vce", c - e), ("veb", e - b), ("vbc", b - c)):
            index = int(numpy.argmax(values))
            row[figure] = Peak(float(values[index]), name, int(samples[index]))
        found.append(row)
    return found


def worst(found):
    """the largest of each figure over devices; the first device keeps a tie"""
    result = {}
    for row in found:
        for figure in FIGURES:
            peak = row[figure]
            if figure not in result or peak.value > result[figure].value:
                result[figure] = peak
    return result


def misses(found, limits=LIMITS):
    absent = [figure for figure in limits if figure not in found]
    if absent:
        raise StressError("no value for " + ", ".join(absent))
    return [f"{figure} {found[figure][0]:.3f} V at {found[figure][1]}" for figure in limits
            if found[figure][0] > limits[figure]]


# waveform files written with wr_singlescale and wr_vecnames


def read_waves(path):
    """the scale column and a node voltage for each v(NODE) column"""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
    if len(names) < 2:
        raise StressError(f"garbled waveform file {path}: no header")
    nodes = []
    for name in names[1:]:
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match:
            raise StressError(f"garbled waveform file {path}: column {name!r} is not a node voltage")
        nodes.append(match.group(1).lower())
    if len(set(nodes)) != len(nodes):
        raise StressError(f"garbled waveform file {path}: a node recorded twice")
    try:
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise StressError(f"garbled waveform file {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise StressError(f"garbled waveform file {path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise StressError(f"garbled waveform file {path}: non-finite samples or a scale that does not rise")
    waves = {node: data[:, column + 1] for column, node in enumerate(nodes)}
    return data[:, 0], waves


# deck


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no configuration at {path}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    library = config.get("library", {})
    cells = library.get("cells")
    if not cells:
        raise StressError(f"{path}: no [library] cells")
    entries = {entry.get("name"): entry for entry in config.get("cell", [])}
    found = []
    for cell in cells:
        entry = entries.get(cell, {})
        if not entry.get("ports"):
            raise StressError(f"{path}: cell {cell} has no [[cell]] entry with ports")
        schematic = entry.get("schematic", library.get("schematic"))
        if not schematic:
            raise StressError(f"{path}: no schematic for {cell}")
        found.append((cell, entry["ports"].split(), schematic.replace("{cell}", cell)))
    return found


def instance(cell):
    return "x" + cell.removeprefix("ecl_")


def probe(name, wiring, net):
    return wiring.get(net.upper(), f"{name}.{net}").lower()


def schematic_names(path, cell):
    # devices drawn as several emitters are split and renamed by the extraction
    names = {}
    for device in read_netlist(path, cell):
        key = tuple(net.lower() for net in device[1:])
        names.setdefault(key, []).append(device.name)
    return {key: "/".join(found) for key, found in names.items()}


def wirings(cell, ports):
    """(instance, wiring) of each copy of a cell in the bench"""
    if cell in WIRING:
        return [(instance(cell), WIRING[cell])]
    if cell not in INPUTS:
        raise StressError(f"the stress bench has no stimulus for {cell}; its inputs need wiring in ecl/stress.py")
    found = []
    for data, suffix in DATA:
        name = instance(cell) + suffix
        wiring = dict(SHARED)
        for port in ports:
            key = port.upper()
            if key in INPUTS[cell]:
                wiring[key] = data
            elif key not in SHARED:
                wiring[key] = f"{name[1:]}_{port.lower()}"
        found.append((name, wiring))
    return found


def probed(config, root=ROOT):
    """instances with their cell, ports and wiring, and the bench's HBT table, from the configuration and
    the extracted netlists"""
    instances, table = [], []
    for cell, ports, schematic in read_config(root / config):
        copies = wirings(cell, ports)
        unwired = [port for port in ports if port.upper() not in copies[0][1]]
        if unwired:
            raise StressError(f"the stress bench has no node for port {', '.join(unwired)} of {cell}")
        path = root / EXTRACTED.format(cell=cell)
        if not path.is_file():
            raise StressError(f"no extracted netlist {EXTRACTED.format(cell=cell)}: run `signoff extract {config}`")
        text = path.read_text()
        extracted_ports, _ = read_subckt(text, cell)
        if [port.upper() for port in extracted_ports] != [port.upper() for port in ports]:
            raise StressError(f"{EXTRACTED.format(cell=cell)} has ports {' '.join(extracted_ports)}, "
                              f"the configuration {' '.join(ports)}")
        names = schematic_names(root / schematic, cell)
        hbts = read_hbts(text, cell)
        for name, wiring in copies:
            for device in hbts:
                nets = tuple(net.lower() for net in device[1:])
                table.append((f"{name}.{device.name}", *(probe(name, wiring, net) for net in nets),
                              names.get(nets, "-")))
            instances.append((cell, name, ports, wiring))
    return instances, table


def table_lines(table):
    """the deck's comment table of probed HBTs, which the post scripts read back"""
    lines = ["* probed npn13G2, one row an emitter as extracted, with the schematic's device on the same nets"]
    heading = ("device", "collector", "base", "emitter", "schematic")
    widths = [max(len(row[column]) for row in table + [heading]) for column in range(4)]
    for start, row in [("*    ", heading)] + [("* hbt", row) for row in table]:
        lines.append(" ".join([start] + [field.ljust(width) for field, width in zip(row, widths)] + [row[4]]))
    return lines


def nodes_of(table):
    found = {node for row in table for node in row[1:4]} - {"0"}
    return ["vcc"] + sorted(found - {"vcc"})


def deck_text(output, config=CONFIG, root=ROOT, stand_ins=None, point=None):
    """stand_ins maps a bench node to the lines that drive it in place of its cell; point is the design
    point that places the logic inputs, tech/design.toml by default"""
    stand_ins = stand_ins or {}
    instances, table = probed(config, root)
    names = {cell for cell, _, _, _ in instances}
    used = {node for _, _, _, wiring in instances for node in wiring.values()}
    for node in sorted(used & DRIVERS.keys()):
        if DRIVERS[node] not in names and node not in stand_ins:
            raise StressError(f"{node.upper()} is driven by {DRIVERS[node]}, which {config} does not list")

    command = f"$PYTHON_EXE -m ecl.stress deck {output}" + ("" if config == CONFIG else f" --config {config}")
    sources = ", ".join(dict.fromkeys(EXTRACTED.format(cell=cell) for cell, _, _, _ in instances))
    lines = [f"stress of every HBT, generated by `{command}`", f"* from {config} and {sources}"]
    if stand_ins:
        lines.append("* with stand-ins for " + ", ".join(node.upper() for node in stand_ins))
    lines += [""] + table_lines(table)

    lines += [""]
    outputs = []
    for cell, name, ports, wiring in instances:
        lines.append(" ".join([name] + [wiring[port.upper()] for port in ports] + [cell]))
        if cell in INPUTS:
            outputs += [wiring[port.upper()] for port in ports
                        if port.upper() not in SHARED and port.upper() not in INPUTS[cell]]
    for node, text in stand_ins.items():
        lines += [f"* stand-in for {DRIVERS[node]}"] + list(text)

    load = (f"pwl(0 0 {LOAD_ON_NS}n 0 {LOAD_ON_NS + EDGE_NS}n {LOAD_MA} {LOAD_OFF_NS}n {LOAD_MA} "
            f"{LOAD_OFF_NS + EDGE_NS}n 0)")
    lines += [
        "",
        "* one sweep variable: VCC rises with it to {vdd} at 1, then the VTT load, pushed in from VCC,",
        f"* rises to {LOAD_MA} mA at 2, so the load never meets a VCC that is still low; VCC starts a",
        "* few mV up, where the loop of ecl_vtt converges, and the transient ramps it and then steps",
        "* the load",
        f"vsweep sweep 0 dc 0 pwl(0 0 {RAMP_NS}n 1)",
        "bvcc vcc 0 v={vdd} * min(max(v(sweep), 0.004), 1)",
        "vvee vee 0 0",
        f"vsink sink_ma 0 dc 0 {load}",
        f"bsink vcc vtt i=1m * (v(sink_ma) + {LOAD_MA} * max(v(sweep) - 1, 0))",
    ]
    if outputs:
        point = point or design.load()
        period = 2 * TOGGLE_NS
        lines += [
            "",
            f"* inputs of the logic cells {1000 * DATA_SWING_V:g} mV either side of the design point's VREF, data",
            f"* low and datab high at dc, toggling every {TOGGLE_NS} ns through the transient; {LOAD_PF:g} pF on",
            "* every output",
            f"vtoggle toggle 0 dc 0 pulse(0 1 {TOGGLE_NS / 2:g}n {DATA_EDGE_PS}p {DATA_EDGE_PS}p "
            f"{TOGGLE_NS - DATA_EDGE_PS / 1000:g}n {period}n)",
        ]
        middle = (f"v(vcc) - {point.block['vref_below_vcc_v_27c']:g} + "
                  f"{point.block['vref_slope_mv_per_c']:g}m * (temper - 27)")
        lines += [f"b{node} {node} 0 v=max({middle} {sign} {DATA_SWING_V:g} * (2 * v(toggle) - 1), 0)"
                  for (node, _), sign in zip(DATA, "+-")]
        lines += [f"c{node} {node} 0 {LOAD_PF:g}p" for node in outputs]

    recorded = " ".join(f"v({node})" for node in nodes_of(table))
    (dc, _), (tran, _) = RECORDS
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* dc as a sweep from 0 V, which converges where a plain op from zero can fail",
        f"dc vsweep 0 2 {2 / SWEEP_POINTS:g}",
        f"wrdata {dc} {recorded}",
        "",
        "* start-up from every node at 0 V, then the VTT load step",
        f"tran 0.1n {STOP_NS}n 0 {EDGE_NS}n uic",
        f"wrdata {tran} {recorded}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# post script


def read_table(deck):
    deck = Path(deck)
    if not deck.is_file():
        raise StressError(f"no deck at {deck}")
    table = []
    for line in deck.read_text().splitlines():
        fields = line.split()
        if fields[:2] != ["*", "hbt"]:
            continue
        if len(fields) != 7:
            raise StressError(f"{deck}: garbled HBT row {line!r}")
        table.append(tuple(fields[2:]))
    if not table:
        raise StressError(f"{deck}: no HBT table")
    return table


def where(label, scale, waves, index):
    vcc = waves["vcc"][index]
    if label == "transient":
        return f"transient at {scale[index] * 1e9:.2f} ns with VCC at {vcc:.3f} V"
    return f"{label} at VCC {vcc:.3f} V"


def evaluate(deck, folder):
    """worst peak of each figure over every record and device, with a sentence on where it happened"""
    table = read_table(deck)
    devices = [Hbt(*row[:4]) for row in table]
    schematic = {row[0]: row[4] for row in table}
    expected = set(nodes_of(table))
    overall = {}
    for name, label in RECORDS:
        scale, waves = read_waves(Path(folder) / name)
        missing = sorted(expected - waves.keys())
        extra = sorted(waves.keys() - expected)
        if missing:
            raise StressError(f"{name} lacks nodes of the deck's table: {', '.join(missing)}")
        if extra:
            raise StressError(f"{name} records nodes that the deck's table does not hold: {', '.join(extra)}")
        for figure, peak in worst(peaks(waves, devices)).items():
            if figure not in overall or peak.value > overall[figure][0].value:
                overall[figure] = (peak, where(label, scale, waves, peak.at))
    lines = [f"{figure}_max_v = {overall[figure][0].value:.4f}" for figure in FIGURES]
    for figure in FIGURES:
        peak, sentence = overall[figure]
        device = peak.device
        if schematic[device] not in ("-", device.split(".", 1)[-1]):
            device += f" ({schematic[device]})"
        state = "over" if peak.value > LIMITS[figure] else "within"
        lines.append(f"worst {WORDS[figure]} {peak.value:.4f} V on {device}, {sentence}, {state} the "
                     f"{LIMITS[figure]} V limit")
    return lines


def difference(path, output, fresh):
    """the lines by which the committed deck at path differs from a fresh generation"""
    committed = path.read_text() if path.is_file() else ""
    if committed == fresh:
        return []
    return list(difflib.unified_diff(committed.splitlines(), fresh.splitlines(), str(output), "fresh", lineterm=""))


def check(output, config=CONFIG, root=ROOT):
    return difference(root / output, output, deck_text(output, config, root))


USAGE = ("usage: python -m ecl.stress deck OUT [--config TOML] | check OUT [--config TOML] | post DECK "
         "(in a run folder named by $SIGNOFF_DIR)")


def main(argv):
    arguments = list(argv)
    config = CONFIG
    if "--config" in arguments:
        at = arguments.index("--config")
        if at + 1 >= len(arguments):
            sys.exit(USAGE)
        config = arguments[at + 1]
        del arguments[at:at + 2]
    try:
        if len(arguments) != 2:
            sys.exit(USAGE)
        action, path = arguments
        if action == "deck":
            (ROOT / path).write_text(deck_text(path, config))
        elif action == "check":
            difference = check(path, config)
            if difference:
                print("\n".join(difference))
                sys.exit(f"{path} differs from a fresh generation; run `$PYTHON_EXE -m ecl.stress deck {path}`")
        elif action == "post":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                sys.exit("SIGNOFF_DIR is not set")
            print("\n".join(evaluate(path, folder)), flush=True)
        else:
            sys.exit(USAGE)
    except (StressError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"stress: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
