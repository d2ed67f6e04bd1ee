import itertools
import json
import re
import sys

from benches.study import cells
from benches.vtt import measure
from ecl.cell import CellError, read_cdl
from ecl import design, spice
from ecl.paths import BUILD, ROOT

CELL = ROOT / "cdl" / "ecl_vtt.cdl"
BIAS = ROOT / "cdl" / "ecl_bias.cdl"
RESULTS = BUILD / "vtt"

CORNERS = ("typical", "slow")
TEMPERATURES = (-40, 27, 125)
LOAD_MA = 12.0
TRACK_PF = 2.0
GATES = 16

RAMP_NS = 100
START_STOP_US = 1.5
START_LIMIT_NS = 1000
START_BAND = 0.01

STEP_ON_US = 1.0
STEP_OFF_US = 1.5
STEP_STOP_US = 2.0
STEP_EDGE_NS = 1.0
SETTLE_BAND_V = 0.002

# the supply of a dc sweep starts from a small floor, because from zero the self-heating
# temperature of the HBT model can turn non-finite; a sweep that stops is run again from
# another floor with another step
SWEEPS = ((0.004, 40), (0.02, 50), (0.01, 64))


class VttError(RuntimeError):
    pass


def tag(*parts):
    return "_".join(str(part).replace("-", "m").replace(".", "p") for part in parts)


def supplies():
    return design.load().vcc_range()


def nodes(cell):
    """internal nodes of ecl_vtt, as probed from a bench whose instance is xvtt"""
    ports = cell.splitlines()[0].split()[2:]
    found = set()
    try:
        devices = read_cdl(cell, "ecl_vtt")
    except CellError as error:
        raise VttError(str(error)) from None
    for name, (terminals, model, _) in devices.items():
        if model not in ("npn13G2", "rppd", "cap_cmim"):
            raise VttError(f"unknown device {name}: {model}")
        found.update(terminals)
    found -= set(ports)
    if not found:
        raise VttError("no internal nodes in ecl_vtt")
    return sorted(f"xvtt.{node}" for node in found)


def head(title, corner, temperature, cell=None):
    return [title] + spice.corner_lines(corner) + [f".temp {temperature}", BIAS.read_text(), cell or CELL.read_text()]


def bench(vcc_source=None):
    # ecl_vtt draws from VCC through an ammeter
    return ([vcc_source] if vcc_source else []) + [
        "vvee vee 0 0",
        "vsupply vcc vccv 0",
        "xbias vcc vee vtt vref vcs ecl_bias",
        "xvtt vccv vee vtt vref vcs ecl_vtt",
    ]


def sweep_lines(vcc, floor):
    # the supply rises with vs up to 1, then the sink current rises with vs up to 2
    return [
        "vs s 0 0",
        f"bvcc vcc 0 v={vcc}*min(max(v(s),{floor}),1)",
        f"bload vcc vtt i={LOAD_MA}m*max(v(s)-1,0)",
    ]


def dc_deck(corner, temperature, vcc, floor, points):
    lines = head("ecl_vtt with ecl_bias, dc with 0 and 12 mA of sink current", corner, temperature)
    lines += bench() + sweep_lines(vcc, floor)
    followers = ["@q.xvtt.xqfh.qnpn13g2[ic]", "@q.xvtt.xqfl.qnpn13g2[ic]"]
    lines += [
        ".control",
        "set num_threads=1",
        "save all " + " ".join(followers),
        f"dc vs 0 2 {1 / points:.6g}",
    ]
    for label, index in (("0", points), ("12", 2 * points)):
        lines += [
            f"let vtt_{label}_v = v(vtt)[{index}]",
            f"let share_{label}_pct = 100 * {followers[0]}[{index}] / {followers[1]}[{index}]",
            f"let supply_{label}_ma = i(vsupply)[{index}] * 1e3",
            f"let vcc_{label}_v = v(vcc)[{index}]",
            f"print vtt_{label}_v share_{label}_pct supply_{label}_ma vcc_{label}_v",
        ]
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata nodes.txt " + " ".join(f"v({node})" for node in ["vcc", "vtt", "vref", "vcs"] + nodes(CELL.read_text())),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


DC_FIGURES = (
    "vtt_0_v", "share_0_pct", "supply_0_ma", "vcc_0_v",
    "vtt_12_v", "share_12_pct", "supply_12_ma", "vcc_12_v",
)


def swept(deck_for, name, figures):
    """a dc run, tried again from a higher supply floor if the sweep stops"""
    errors = []
    for floor, points in SWEEPS:
        try:
            return spice.run(deck_for(floor, points), name, figures)
        except spice.SpiceError as error:
            errors.append(str(error).splitlines()[0])
    raise VttError(f"{name}: every sweep failed: " + "; ".join(errors))


def dc_case(point, prefix="vtt"):
    corner, temperature, vcc = point
    name = tag(prefix + "_dc", corner, temperature, vcc)
    found = swept(lambda floor, points: dc_deck(corner, temperature, vcc, floor, points), name, DC_FIGURES)
    for label in ("0", "12"):
        if abs(found[f"vcc_{label}_v"] - vcc) > 1e-6:
            raise VttError(f"{name}: the sweep ended at VCC {found[f'vcc_{label}_v']} V, not {vcc} V")
    target = design.load().vtt_below_vcc(temperature)
    row = {"corner": corner, "temperature": temperature, "vcc": vcc, "run": name}
    row.update({key: value for key, value in found.items() if not key.startswith("vcc_")})
    row["vcc_minus_vtt_v"] = vcc - found["vtt_0_v"]
    row["design_vcc_minus_vtt_v"] = target
    row["offset_mv"] = 1e3 * (row["vcc_minus_vtt_v"] - target)
    row["load_mv"] = 1e3 * (found["vtt_12_v"] - found["vtt_0_v"])
    return row


def gate_deck(corner, temperature, vcc, floor, points):
    stage = design.load().stage("apd", "p1")
    lines = head("ecl_vtt and ecl_bias feeding one apd.p1 stage, at 0 and 12 mA of sink current", corner, temperature)
    lines += cells.apd_stage(stage) + cells.load_gate(stage)
    lines += bench() + sweep_lines(vcc, floor)
    # input 150 mV above VREF, each output loaded by the inputs of three gates
    lines += [
        "bin in 0 v='v(vref) + 0.15'",
        "bcas vcas 0 v='max(v(vcc) - 0.85, 0)'",
        "xstage in vref y yn vcc vee vtt vcs apd",
        "xly y vref vcas vee load n=3",
        "xlyn yn vref vcas vee load n=3",
        ".control",
        "set num_threads=1",
        f"dc vs 0 2 {1 / points:.6g}",
    ]
    for label, index in (("0", points), ("12", 2 * points)):
        lines += [
            f"let share_{label}_pct = 100 * v.xstage.vfy#branch[{index}] / v.xstage.vfn#branch[{index}]",
            f"let swing_{label}_mv = 1e3 * (v(y)[{index}] - v(yn)[{index}])",
            f"let vcc_{label}_v = v(vcc)[{index}]",
            f"print share_{label}_pct swing_{label}_mv vcc_{label}_v",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


GATE_FIGURES = ("share_0_pct", "swing_0_mv", "vcc_0_v", "share_12_pct", "swing_12_mv", "vcc_12_v")


def gate_case(point):
    corner, temperature, vcc = point
    name = tag("vtt_gate", corner, temperature, vcc)
    found = swept(lambda floor, points: gate_deck(corner, temperature, vcc, floor, points), name, GATE_FIGURES)
    row = {"corner": corner, "temperature": temperature, "vcc": vcc, "run": name}
    row.update({f"stage_{key}": value for key, value in found.items() if not key.startswith("vcc_")})
    return row


def gate_load():
    """the followers and cross-coupled pull-downs of 16 apd.p3 stages, held in one state, each
    pull-down through its emitter resistor to VTT"""
    stage = design.load().stage("apd", "p3")
    nx = stage["nx"]
    lines = [f"bglow glow 0 v='max(v(vcc) - {stage['collector_swing_mv'] * 1e-3:.4f}, 0)'"]
    for name, collector, base, emitter in (("gfh", "vcc", "vcc", "gyh"), ("gfl", "vcc", "glow", "gyl"),
                                           ("gdh", "gyh", "gyl", "geh"), ("gdl", "gyl", "gyh", "gel")):
        lines.append(f"{cells.npn(name, collector, base, emitter, nx)} m={GATES}")
    for side in ("h", "l"):
        lines.append(f"{cells.rppd('gr' + side, 'ge' + side, 'gvtt', stage['pulldown_emitter_ohm'])} m={GATES}")
    return lines + ["vgates gvtt vtt 0"]


def start_deck(corner, temperature, vcc, loaded):
    load = "the followers of 16 apd.p3 stages" if loaded else "no load"
    lines = head(f"ecl_vtt and ecl_bias, VCC ramp from 0 V in {RAMP_NS} ns, {load}", corner, temperature)
    lines += bench(f"vvcc vcc 0 pwl(0 0 {RAMP_NS}n {vcc})")
    lines += [f"ctrack vtt 0 {TRACK_PF}p"]
    if loaded:
        lines += gate_load()
    probes = ["vcc", "vtt", "vref", "vcs"] + nodes(CELL.read_text())
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 0.1n {START_STOP_US}u 0 0.5n uic",
        "let supply_ma = i(vsupply) * 1e3",
        f"let gates_ma = {'i(vgates) * 1e3' if loaded else '0 * supply_ma'}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(f"v({node})" for node in probes) + " supply_ma gates_ma",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", [f"v({node})" for node in probes] + ["supply_ma", "gates_ma"]


def start_case(point):
    corner, temperature, vcc, loaded = point
    name = tag("vtt_start", corner, temperature, vcc, "gates" if loaded else "open")
    deck, columns = start_deck(corner, temperature, vcc, loaded)
    spice.run(deck, name)
    waves = measure.read_waves(spice.folder(name) / "waves.txt", columns)
    time = waves["scale"]
    stop = START_STOP_US * 1e-6
    final = measure.value_at(time, waves["v(vtt)"], stop)
    settle = measure.settle_time(time, waves["v(vtt)"], final, START_BAND * final, time[0], stop)
    return {
        "corner": corner,
        "temperature": temperature,
        "vcc": vcc,
        "load": "gates" if loaded else "open",
        "run": name,
        "vtt_v": final,
        "supply_ma": measure.value_at(time, waves["supply_ma"], stop),
        "gates_ma": measure.value_at(time, waves["gates_ma"], stop),
        "settle_ns": 1e9 * settle,
        "starts": int(settle * 1e9 <= START_LIMIT_NS),
    }


def step_deck(corner, temperature, vcc):
    on, off = STEP_ON_US, STEP_OFF_US
    edge = STEP_EDGE_NS * 1e-3
    lines = head("ecl_vtt and ecl_bias, 0 to 12 mA of sink current in 1 ns and back", corner, temperature)
    lines += bench(f"vvcc vcc 0 pwl(0 0 {RAMP_NS}n {vcc})")
    lines += [
        f"ctrack vtt 0 {TRACK_PF}p",
        f"iload vcc vtt pwl(0 0 {on}u 0 {on + edge:.4f}u {LOAD_MA}m {off}u {LOAD_MA}m {off + edge:.4f}u 0)",
        ".control",
        "set num_threads=1",
        f"tran 0.05n {STEP_STOP_US}u 0 0.2n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt v(vtt) v(xvtt.sb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_case(point, prefix="vtt"):
    corner, temperature, vcc = point
    name = tag(prefix + "_step", corner, temperature, vcc)
    spice.run(step_deck(corner, temperature, vcc), name)
    waves = measure.read_waves(spice.folder(name) / "waves.txt", ["v(vtt)", "v(xvtt.sb)"])
    time, vtt = waves["scale"], waves["v(vtt)"]
    row = {"corner": corner, "temperature": temperature, "vcc": vcc, "run": name}
    for edge, start, stop in (("on", STEP_ON_US, STEP_OFF_US), ("off", STEP_OFF_US, STEP_STOP_US)):
        figures = measure.step_response(time, vtt, start * 1e-6, stop * 1e-6, SETTLE_BAND_V)
        row.update({f"{edge}_{key}": value for key, value in figures.items()})
    return row


def loop_cell():
    # the replica's pull-downs on a port of their own, so a source between it and VTT breaks the loop
    text = CELL.read_text()
    header = ".SUBCKT ecl_vtt VCC VEE VTT VREF VCS"
    if not text.startswith(header):
        raise VttError("unexpected ecl_vtt header")
    text = text.replace(header, header + " VTTS", 1)
    text, count = re.subn(r"^(XRP[HL] e[hl]) VTT ", r"\1 VTTS ", text, flags=re.M)
    if count != 2:
        raise VttError("the replica pull-down resistors were not found")
    return text


def loop_deck(corner, temperature, vcc, load_ma, floor, points, nodeset=None):
    lines = head("ecl_vtt loop gain, broken between VTT and the replica", corner, temperature, loop_cell())
    lines += [
        "vs s 0 0",
        f"bvcc vcc 0 v={vcc}*min(max(v(s),{floor}),1)",
        "vvee vee 0 0",
        "xbias vcc vee vtt vref vcs ecl_bias",
        "xvtt vcc vee vtt vref vcs vtts ecl_vtt",
        "vbreak vtts vtt dc 0 ac 1",
        f"bload vcc vtt i={load_ma}m*max(v(s)-1,0)",
        f"ctrack vtt 0 {TRACK_PF}p",
    ]
    if nodeset is None:
        lines += [".control", "set num_threads=1", f"dc vs 0 2 {1 / points:.6g}", "set filetype=ascii", "write sweep.raw"]
    else:
        # the operating point starts from the end of the sweep of the first pass
        lines.append(".nodeset " + " ".join(f"v({node})={value:.7g}" for node, value in sorted(nodeset.items())))
        lines += [
            ".control",
            "set num_threads=1",
            "alter vs dc=2",
            "op",
            "let vtt_v = v(vtt)",
            "print vtt_v",
            "ac dec 20 100 1e11",
            "let loop = -v(vtt) / v(vtts)",
            "let gain_db = db(loop)",
            "let phase_deg = 180 * cph(loop) / 3.141592653589793",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata loop.txt gain_db phase_deg",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def raw_voltages(path):
    """node voltages at the last point of an ascii raw file"""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise VttError(f"{path}: not an ascii raw file") from None
    names = [lines[start + index].split() for index in range(count)]
    numbers = [float(line.split()[-1]) for line in lines[values:] if line.strip()]
    if len(numbers) < count or len(numbers) % count:
        raise VttError(f"{path}: garbled values")
    last = numbers[-count:]
    found = {}
    for (_, name, kind), value in zip(names, last):
        inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        # device-internal nodes of the compact models are left to the solver
        if kind == "voltage" and inner != "v-sweep" and "#" not in inner and "(" not in inner and not inner.startswith("n."):
            found[inner] = value
    if "vtt" not in found:
        raise VttError(f"{path}: no VTT in the sweep")
    return found


def loop_case(point, prefix="vtt"):
    corner, temperature, vcc, load_ma = point
    name = tag(prefix + "_loop", corner, temperature, vcc, f"{load_ma:g}ma")
    swept(lambda floor, points: loop_deck(corner, temperature, vcc, load_ma, floor, points), name + "_dc", ())
    start = raw_voltages(spice.folder(name + "_dc") / "sweep.raw")
    row = {"corner": corner, "temperature": temperature, "vcc": vcc, "load_ma": load_ma, "run": name}
    try:
        found = spice.run(loop_deck(corner, temperature, vcc, load_ma, *SWEEPS[0], start), name, ("vtt_v",))
    except spice.SpiceError as error:
        # listed, not dropped: the sweep reaches this point but a lone operating point may not
        row["error"] = str(error).splitlines()[0]
        return row
    if abs(found["vtt_v"] - start["vtt"]) > 1e-3:
        raise VttError(f"{name}: the operating point left the sweep's VTT ({found['vtt_v']} against {start['vtt']} V)")
    waves = measure.read_waves(spice.folder(name) / "loop.txt", ["gain_db", "phase_deg"])
    row.update(measure.loop_margin(waves["scale"], waves["gain_db"], waves["phase_deg"]))
    return row


def save(name, rows):
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps(rows, indent=1) + "\n")


def matrix():
    return list(itertools.product(CORNERS, TEMPERATURES, supplies()))


def describe(item, result, index):
    return " ".join(str(part) for part in item)


def run_dc(workers):
    rows = spice.map_pool(dc_case, matrix(), workers=workers, describe=describe)
    gates = spice.map_pool(gate_case, matrix(), workers=workers, describe=describe)
    for row, gate in zip(rows, gates):
        row.update({key: value for key, value in gate.items() if key.startswith("stage_")})
        row["gate_run"] = gate["run"]
    save("dc", rows)
    for row in rows:
        print(
            f"{row['corner']:8s} {row['temperature']:4d} {row['vcc']:.2f}"
            f"  VTT {row['vtt_0_v']:.4f} V  VCC - VTT {row['vcc_minus_vtt_v']:.4f} ({row['offset_mv']:+.1f} mV)"
            f"  share {row['share_0_pct']:.2f} / {row['share_12_pct']:.2f} %  12 mA {row['load_mv']:+.2f} mV"
            f"  supply {row['supply_0_ma']:.3f} / {row['supply_12_ma']:.3f} mA"
            f"  stage {row['stage_share_0_pct']:.2f} / {row['stage_share_12_pct']:.2f} %"
            f"  {row['stage_swing_0_mv']:.1f} / {row['stage_swing_12_mv']:.1f} mV"
        )
    return rows


def run_start(workers):
    points = [point + (loaded,) for point in matrix() for loaded in (False, True)]
    rows = spice.map_pool(start_case, points, workers=workers, describe=describe)
    save("start", rows)
    for row in rows:
        print(
            f"{row['corner']:8s} {row['temperature']:4d} {row['vcc']:.2f} {row['load']:5s}"
            f"  VTT {row['vtt_v']:.4f} V  settled {row['settle_ns']:.0f} ns  starts {row['starts']}"
            f"  supply {row['supply_ma']:.3f} mA  gates {row['gates_ma']:.2f} mA"
        )
    return rows


def run_step(workers):
    rows = spice.map_pool(step_case, matrix(), workers=workers, describe=describe)
    save("step", rows)
    for row in rows:
        print(
            f"{row['corner']:8s} {row['temperature']:4d} {row['vcc']:.2f}"
            f"  on: step {row['on_step_mv']:+.2f} peak {row['on_peak_mv']:+.1f} counter {row['on_counter_mv']:+.1f} mV"
            f" settles {row['on_settle_ns']:.1f} ns"
            f"  off: step {row['off_step_mv']:+.2f} peak {row['off_peak_mv']:+.1f} counter {row['off_counter_mv']:+.1f} mV"
            f" settles {row['off_settle_ns']:.1f} ns"
        )
    return rows


def run_loop(workers):
    nominal = supplies()[1]
    points = [(corner, temperature, vcc, load) for corner, temperature, vcc in matrix() for load in (0.0, LOAD_MA)
              if vcc == nominal or (corner, temperature) in (("typical", -40), ("slow", 125))]
    rows = spice.map_pool(loop_case, points, workers=workers, describe=describe)
    save("loop", rows)
    for row in rows:
        if "error" in row:
            print(f"{row['corner']:8s} {row['temperature']:4d} {row['vcc']:.2f} {row['load_ma']:4.0f} mA  {row['error']}")
            continue
        print(
            f"{row['corner']:8s} {row['temperature']:4d} {row['vcc']:.2f} {row['load_ma']:4.0f} mA"
            f"  unity {row['unity_mhz']:.1f} MHz  phase margin {row['phase_margin_deg']:.1f} deg  low-frequency gain {row['low_gain_db']:.1f} dB"
        )
    return rows


PARTS = {"dc": run_dc, "start": run_start, "step": run_step, "loop": run_loop}


def main(arguments):
    chosen = arguments or list(PARTS)
    unknown = [part for part in chosen if part not in PARTS]
    if unknown:
        raise SystemExit("usage: python -m benches.vtt.study [" + " ".join(PARTS) + "]")
    for part in chosen:
        PARTS[part](workers=3)


if __name__ == "__main__":
    main(sys.argv[1:])
