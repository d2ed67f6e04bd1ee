import itertools
import json
import os
import sys
from pathlib import Path
from typing import NamedTuple

from ecl import spice, stress
from ecl.paths import BUILD, ROOT

EXTRACTED = stress.EXTRACTED
WAVES = "repower_tran.txt"
VCE_LIMIT = stress.LIMITS["vce"]

# the bias pair on shared nets with 2 pF on VTT, and a _p3 held high whose Y drives a _p1 with 0.3 pF
# on its Y and whose Y_N drives a second _p3
SHARED = stress.SHARED
BIAS = (("xbias", "ecl_bias"), ("xvtt", "ecl_vtt"))
BUFFERS = (
    ("xdrive", "ecl_buf_conv_p3", "a", "drive_y", "drive_y_n"),
    ("xload", "ecl_buf_conv_p1", "drive_y", "load_y", "load_y_n"),
    ("xside", "ecl_buf_conv_p3", "drive_y_n", "side_y", "side_y_n"),
)
BUFFER_PORTS = ("A", "Y", "Y_N", "VCC", "VEE", "VTT", "VREF", "VCS")
INPUT_BELOW_VCC = 0.85
VTT_PF = 2
LOADS_PF = {"load_y": 0.3}

# VCC in ns: the first power-up from every node at 0 V, a brown-out, then power-downs in 10 us
# each followed by a second power-up; each case starts from the settled state of the one before
START_RAMP_NS = 100
SETTLE_NS = 3000
FALL_NS = 10000
BROWN_VOLTS = 2.0
BROWN_EDGE_NS = 50
BROWN_HOLD_NS = 200
LARGEST_STEP_NS = 20
# through each rise and the settling after it the kit's HBT model converges only with steps of
# 1 ns or less (with 2 to 5 ns ngspice stopped at a rise with a time step too small at some
# corners), so a pacing source puts a breakpoint every ns there and the slow parts take long steps
PACE_NS = 1
PACED_BEFORE_NS = 5
PACED_AFTER_NS = 500

# the fast corner, which the sign-off's two corners leave out, at the row's points
FAST = {"process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs"}
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.23, 3.57)
RESULTS = BUILD / "repower"


class Case(NamedTuple):
    name: str
    off_ns: float | None
    rise_ns: float


CASES = (
    Case("brownout", None, BROWN_EDGE_NS),
    Case("off300ns_rise50ns", 300, 50),
    Case("off2us_rise50ns", 2000, 50),
    Case("off20us_rise50ns", 20000, 50),
    Case("off2us_rise200ns", 2000, 200),
    Case("off20us_rise200ns", 20000, 200),
)


class RepowerError(RuntimeError):
    pass


def schedule(cases=CASES):
    """VCC corners as (ns, level), each case's window from the start of its rise, and the spans
    in ns that the pacing source steps through"""
    points = [(0, "{vdd * 0.004}"), (START_RAMP_NS, "{vdd}"), (SETTLE_NS, "{vdd}")]
    windows = [("first", 0, SETTLE_NS)]
    spans = [(0, START_RAMP_NS + PACED_AFTER_NS)]
    now = SETTLE_NS
    for case in cases:
        if case.off_ns is None:
            low = f"{BROWN_VOLTS:g}"
            points += [(now + BROWN_EDGE_NS, low), (now + BROWN_EDGE_NS + BROWN_HOLD_NS, low)]
            rise = now + BROWN_EDGE_NS + BROWN_HOLD_NS
            spans.append((now - PACED_BEFORE_NS, rise + case.rise_ns + PACED_AFTER_NS))
        else:
            points += [(now + FALL_NS, "0"), (now + FALL_NS + case.off_ns, "0")]
            rise = now + FALL_NS + case.off_ns
            spans.append((rise - PACED_BEFORE_NS, rise + case.rise_ns + PACED_AFTER_NS))
        points.append((rise + case.rise_ns, "{vdd}"))
        now = rise + case.rise_ns + SETTLE_NS
        points.append((now, "{vdd}"))
        windows.append((case.name, rise, now))
    return points, windows, spans


def pacing(spans):
    """breakpoint times in ns, every PACE_NS through each span"""
    times = []
    for start, stop in spans:
        count = int(round((stop - start) / PACE_NS))
        times += [start + step * PACE_NS for step in range(count + 1)]
    return times


def instances():
    """(instance, cell, wiring) of every cell of the bench"""
    found = [(name, cell, dict(SHARED)) for name, cell in BIAS]
    for name, cell, data, y, y_n in BUFFERS:
        wiring = dict(SHARED, A=data, Y=y, Y_N=y_n)
        found.append((name, cell, wiring))
    return found


def probed(root=ROOT, config=stress.CONFIG):
    """the bench's HBT table from the extracted netlists, with the schematic's device on the same nets"""
    schematics = {cell: schematic for cell, _, schematic in stress.read_config(root / config)}
    table = []
    for name, cell, wiring in instances():
        path = root / EXTRACTED.format(cell=cell)
        if not path.is_file():
            raise RepowerError(f"no extracted netlist {EXTRACTED.format(cell=cell)}: run `signoff extract {config}`")
        if cell not in schematics:
            raise RepowerError(f"{config} does not list {cell}")
        text = path.read_text()
        ports, _ = stress.read_subckt(text, cell)
        expected = list(wiring) if cell in dict(BIAS).values() else list(BUFFER_PORTS)
        if [port.upper() for port in ports] != expected:
            raise RepowerError(f"{EXTRACTED.format(cell=cell)} has ports {' '.join(ports)}, the bench {' '.join(expected)}")
        names = stress.schematic_names(root / schematics[cell], cell)
        for device in stress.read_hbts(text, cell):
            nets = tuple(net.lower() for net in device[1:])
            table.append((f"{name}.{device.name}", *(stress.probe(name, wiring, net) for net in nets),
                          names.get(nets, "-")))
    return table


def deck_text(output, root=ROOT, cases=CASES, largest_step_ns=LARGEST_STEP_NS, paced=True):
    """the bench deck; the committed one has every case and the pacing source"""
    table = probed(root)
    points, windows, spans = schedule(cases)
    stop = windows[-1][2]
    lines = [f"second power-up of ecl_bias and ecl_vtt with loaded buffers, generated by "
             f"`$PYTHON_EXE -m ecl.repower deck {output}`",
             "* from " + ", ".join(dict.fromkeys(EXTRACTED.format(cell=cell) for _, cell, _ in instances())), ""]
    lines += stress.table_lines(table)
    lines += ["", "* windows in ns, each from the start of a rise of VCC to the start of the next case"]
    lines += [f"* window {name} {begin:g} {end:g}" for name, begin, end in windows]

    lines += [""]
    for name, cell, wiring in instances():
        ports = list(SHARED) if cell in dict(BIAS).values() else BUFFER_PORTS
        lines.append(" ".join([name] + [wiring[port] for port in ports] + [cell]))
    lines += [f"cvtt vtt vee {VTT_PF:g}p"]
    lines += [f"c{node} {node} vee {farads:g}p" for node, farads in LOADS_PF.items()]
    lines += [
        "",
        f"* A of the first buffer {INPUT_BELOW_VCC:g} V below VCC, never below 0 V",
        f"ba a 0 v=max(v(vcc) - {INPUT_BELOW_VCC:g}, 0)",
        "",
        "* VCC: a first power-up, a brown-out to 2.0 V, and power-downs in 10 us, each with a second",
        "* power-up after its off time; VCC starts a few mV up, where the loop of ecl_vtt converges",
        "vvcc vcc 0 pwl(" + " ".join(f"{time:g}n {value}" for time, value in points) + ")",
        "vvee vee 0 0",
    ]
    if paced:
        corners = [f"{time:g}n {index % 2}m" for index, time in enumerate(pacing(spans))]
        lines += ["", "* pacing source, its corners the breakpoints of the paced spans", "vpace pace 0 pwl("]
        lines += ["+ " + " ".join(corners[start:start + 12]) for start in range(0, len(corners), 12)]
        lines += ["+ )", "rpace pace 0 1k"]
    recorded = " ".join(f"v({node})" for node in stress.nodes_of(table))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {stop:g}n 0 {largest_step_ns:g}n uic",
        f"wrdata {WAVES} {recorded}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# post script


def read_windows(deck):
    deck = Path(deck)
    if not deck.is_file():
        raise RepowerError(f"no deck at {deck}")
    found = []
    for line in deck.read_text().splitlines():
        fields = line.split()
        if fields[:2] != ["*", "window"]:
            continue
        try:
            name, begin, end = fields[2], float(fields[3]), float(fields[4])
        except (IndexError, ValueError):
            raise RepowerError(f"{deck}: garbled window row {line!r}") from None
        if len(fields) != 5 or not end > begin:
            raise RepowerError(f"{deck}: garbled window row {line!r}")
        found.append((name, begin * 1e-9, end * 1e-9))
    names = [name for name, _, _ in found]
    if "first" not in names or len(found) < 2 or len(set(names)) != len(names):
        raise RepowerError(f"{deck}: no first power-up and second power-up windows")
    return found


def window_peaks(deck, folder):
    """the largest VCE of each window as (window, peak), and the run's scale and waves"""
    try:
        table = stress.read_table(deck)
    except stress.StressError as error:
        raise RepowerError(str(error)) from None
    windows = read_windows(deck)
    devices = [stress.Hbt(*row[:4]) for row in table]
    try:
        scale, waves = stress.read_waves(Path(folder) / WAVES)
    except stress.StressError as error:
        raise RepowerError(str(error)) from None
    missing = sorted(set(stress.nodes_of(table)) - waves.keys())
    if missing:
        raise RepowerError(f"{WAVES} lacks nodes of the deck's table: {', '.join(missing)}")
    if scale[-1] < windows[-1][2] * (1 - 1e-6):
        raise RepowerError(f"{WAVES} ends at {scale[-1] * 1e9:.1f} ns, short of {windows[-1][2] * 1e9:.1f} ns")

    rows = []
    for name, begin, end in windows:
        keep = (scale >= begin) & (scale <= end)
        try:
            peak = stress.worst(stress.peaks(waves, devices, keep))["vce"]
        except stress.StressError as error:
            raise RepowerError(f"window {name}: {error}") from None
        rows.append((name, peak))
    return rows, scale, waves


def evaluate(deck, folder):
    """the largest VCE in each window, and over every window after the first power-up"""
    rows, scale, waves = window_peaks(deck, folder)
    schematic = {row[0]: row[4] for row in stress.read_table(deck)}
    second = [(name, peak) for name, peak in rows if name != "first"]
    name, peak = max(second, key=lambda row: row[1].value)

    def words(case, found):
        device = found.device
        if schematic[device] not in ("-", device.split(".", 1)[-1]):
            device += f" ({schematic[device]})"
        at = found.at
        return (f"{case}: largest VCE {found.value:.4f} V on {device} at {scale[at] * 1e9:.1f} ns, "
                f"VCC {waves['vcc'][at]:.3f} V, VREF {waves['vref'][at]:.3f} V, VTT {waves['vtt'][at]:.3f} V")

    lines = [f"vce_max_v = {peak.value:.4f}", f"vce_first_v = {rows[0][1].value:.4f}"]
    lines += [words(case, found) for case, found in rows]
    state = "over" if peak.value > VCE_LIMIT else "within"
    lines.append(f"worst of the second power-ups: {name}, {state} the {VCE_LIMIT} V limit")
    return lines


def own_deck(text, temperature, vdd, corner=FAST, root=ROOT):
    """the deck with the kit's models at a corner and the extracted cells, as signoff would supply them"""
    lines = text.splitlines()
    cells = dict.fromkeys(cell for _, cell, _ in instances())
    includes = []
    for cell in cells:
        path = root / EXTRACTED.format(cell=cell)
        if not path.is_file():
            raise RepowerError(f"no extracted netlist {EXTRACTED.format(cell=cell)}")
        includes.append(f'.include "{path}"')
    header = spice.kit_lines(**corner) + [f".temp {temperature:g}", f".param vdd={vdd:g}"] + includes
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def run_point(point, deck="benches/repower.sp", root=ROOT):
    temperature, vdd = point
    name = f"repower_fast_{temperature:g}_{vdd:g}".replace("-", "m").replace(".", "p")
    path = root / deck
    if not path.is_file():
        raise RepowerError(f"no deck at {deck}")
    spice.run(own_deck(path.read_text(), temperature, vdd, root=root), name)
    lines = evaluate(path, spice.folder(name))
    value = float(lines[0].split("=")[1])
    return {"temperature": temperature, "vdd": vdd, "run": name, "vce_max_v": value, "lines": lines}


def fast(workers=2, root=ROOT):
    """every point of the row at the fast corner; a point over the limit or a failed run fails"""
    points = list(itertools.product(TEMPERATURES, SUPPLIES))
    rows = spice.map_pool(run_point, points, workers=workers,
                          describe=lambda point, result, index: f"fast {point[0]:g} C {point[1]:g} V")
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "fast.json").write_text(json.dumps(rows, indent=1))
    over = [row for row in rows if row["vce_max_v"] > VCE_LIMIT]
    for row in rows:
        state = "over" if row in over else "within"
        print(f"fast {row['temperature']:4g} C {row['vdd']:.2f} V  vce_max_v {row['vce_max_v']:.4f}  {state} the "
              f"{VCE_LIMIT} V limit  ({row['lines'][-1]})")
    return over


def check(output, root=ROOT):
    return stress.difference(root / output, output, deck_text(output, root))


USAGE = ("usage: python -m ecl.repower deck OUT | check OUT | post DECK (in a run folder named by $SIGNOFF_DIR) "
         "| fast WORKERS")


def main(argv):
    if len(argv) != 2:
        sys.exit(USAGE)
    action, path = argv
    try:
        if action == "fast":
            if not path.isdigit() or int(path) < 1:
                sys.exit(USAGE)
            over = fast(int(path))
            if over:
                sys.exit(f"repower: {len(over)} of {len(TEMPERATURES) * len(SUPPLIES)} fast points over {VCE_LIMIT} V")
        elif action == "deck":
            (ROOT / path).write_text(deck_text(path))
        elif action == "check":
            difference = check(path)
            if difference:
                print("\n".join(difference))
                sys.exit(f"{path} differs from a fresh generation; run `$PYTHON_EXE -m ecl.repower deck {path}`")
        elif action == "post":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                sys.exit("SIGNOFF_DIR is not set")
            print("\n".join(evaluate(path, folder)), flush=True)
        else:
            sys.exit(USAGE)
    except (RepowerError, stress.StressError, spice.SpiceError, OSError) as error:
        sys.exit(f"repower: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
