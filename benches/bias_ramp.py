import itertools
import json
import sys

import numpy

import ecl.stress
from benches import bias_sweep
from benches.study import headroom
from ecl import design, spice
from ecl.paths import BUILD

RESULTS = BUILD / "bias"
CORNERS = ("typical", "slow")
TEMPERATURES = (-40, 27, 125)
RAMP_NS = 100

FIGURES = ("vcs_v", "vcc_v")
# the cell's VREF drives the reference node of the study's stack
PORT_NODES = {"VCC": "vcc", "VEE": "vee", "VTT": "vtt", "VREF": "ref", "VCS": "vcs"}


def levels(point, temperature):
    # inputs at the design point's levels, half a collector swing either side of VREF
    middle = point.vref_below_vcc(temperature)
    half = point.stage("apd", "p1")["collector_swing_mv"] * 0.5e-3
    return middle - half, middle + half


def cell_devices(cell):
    # terminals as probed from the bench: ports by their bench nodes, the rest inside xbias
    def node(name):
        return PORT_NODES.get(name, f"xbias.{name}")

    return [(name, *(node(terminal) for terminal in terminals)) for name, *terminals in ecl.stress.read_hbts(cell, "ecl_bias")]


def deck(corner, temperature, vcc, ramp_ns=RAMP_NS, cell=None):
    cell = cell or bias_sweep.CDL.read_text()
    point = design.load()

    # the study's buffer and latch on the design point's 1.0 mW stage
    stack = headroom.Netlist(dict(point.stage("apd", "p1"), kind="apd"))
    headroom.buffer(stack)
    headroom.latch(stack)
    high, low = levels(point, temperature)
    devices = [(f"stack_{name}", *terminals) for name, _, *terminals in stack.devices] + cell_devices(cell)
    nodes = ["vcc"] + sorted({node for _, *terminals in devices for node in terminals} - {"vcc"})

    def level(name, below):
        return f"b{name} {name} 0 v='max(v(vcc) - {below:.4f}, 0)'"

    lines = [f"ecl_bias and ecl_vtt feeding a buffer and a latch while VCC ramps from 0 V in {ramp_ns} ns"]
    lines += spice.corner_lines(corner) + [f".temp {temperature}", cell, bias_sweep.VTT_CDL.read_text()]
    lines += bias_sweep.POINT.read_text().splitlines()
    lines += [
        f"vvcc vcc 0 pwl(0 0 {ramp_ns}n {vcc} {3 * ramp_ns}n {vcc})",
        "vvee vee 0 0",
        "xbias vcc vee vtt ref vcs ecl_bias",
        "xvtt vcc vee vtt ref vcs ecl_vtt",
        level("a", high),
        level("d", high),
        level("dn", low),
        level("g", high),
        level("gn", low),
    ]
    lines += stack.lines
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {ramp_ns / 500:.4g}n {3 * ramp_ns}n 0 {ramp_ns / 100:.4g}n uic",
        "wrdata nodes.txt " + " ".join(f"v({node})" for node in nodes),
        "let points = length(v(vcc)) - 1",
        "set last = $&points",
        "let vcs_v = v(vcs)[$last]",
        "let vcc_v = v(vcc)[$last]",
        "print vcs_v vcc_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", nodes, devices


def worst(waves, devices, names):
    rows = {}
    for name in names:
        found = [device for device in devices if device[0] == name]
        if not found:
            raise bias_sweep.BiasError(f"no device {name}")
        rows[name] = bias_sweep.stress(waves, found)
    return rows


def case(point, cell=None, prefix="bias_ramp"):
    corner, temperature, vcc, ramp_ns = point
    name = bias_sweep.tag(prefix, corner, temperature, vcc, f"{ramp_ns:g}ns")
    text, nodes, devices = deck(corner, temperature, vcc, ramp_ns, cell)
    row = {"corner": corner, "temperature": temperature, "vcc": vcc, "ramp_ns": ramp_ns, "run": name}
    row.update(spice.run(text, name, FIGURES))
    (spice.folder(name) / "nodes.json").write_text(json.dumps(nodes))
    waves = bias_sweep.read_nodes(spice.folder(name) / "nodes.txt", nodes)
    inside = [device for device in devices if not device[0].startswith("stack_")]
    stack = [device for device in devices if device[0].startswith("stack_")]
    row["cell"] = bias_sweep.stress(waves, inside)
    row["stack"] = bias_sweep.stress(waves, stack)
    row["sources"] = worst(waves, devices, ("stack_lqs", "stack_qs"))
    # vcc at the worst forward vbc of the latch source
    when = row["sources"]["stack_lqs"]["vbc"][2] * 1e-9
    row["latch_vbc_at_vcc"] = float(numpy.interp(when, waves["time"], waves["vcc"]))
    return row


def main(arguments):
    ramp = float(arguments[0]) if arguments else RAMP_NS
    point = design.load()
    low, _, high = point.vcc_range()
    points = list(itertools.product(CORNERS, TEMPERATURES, (low, high), (ramp,)))
    rows = spice.map_pool(case, points, workers=2)
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"ramp_{ramp:g}ns.json").write_text(json.dumps(rows, indent=1))
    for row in rows:
        latch = row["sources"]["stack_lqs"]
        single = row["sources"]["stack_qs"]
        print(
            f"{row['corner']:8s} {row['temperature']:4d} {row['vcc']:.2f}  vcs {row['vcs_v']:.4f}"
            f"  latch source vbc {latch['vbc'][0]:.3f} at vcc {row['latch_vbc_at_vcc']:.2f}  vce {latch['vce'][0]:.3f}"
            f"  buffer source vbc {single['vbc'][0]:.3f} vce {single['vce'][0]:.3f}"
            f"  cell vbc {row['cell']['vbc'][0]:.3f} {row['cell']['vbc'][1]}  vce {row['cell']['vce'][0]:.3f} {row['cell']['vce'][1]}"
            f"  stack vbc {row['stack']['vbc'][0]:.3f} {row['stack']['vbc'][1]}  vce {row['stack']['vce'][0]:.3f} {row['stack']['vce'][1]}"
        )
    return rows


if __name__ == "__main__":
    main(sys.argv[1:])
