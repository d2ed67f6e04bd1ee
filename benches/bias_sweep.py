import itertools
import json
import re
import sys

import numpy

import ecl.stress
from benches.study import cells
from ecl import design, spice
from ecl.paths import BUILD, ROOT

BENCH = ROOT / "benches" / "bias.sp"
POINT = ROOT / "benches" / "design_point.inc"
CDL = ROOT / "cdl" / "ecl_bias.cdl"
VTT_CDL = ROOT / "cdl" / "ecl_vtt.cdl"
RESULTS = BUILD / "bias"

CORNERS = ("typical", "slow")
TEMPERATURES = (-40, 27, 125)
GATES = 16
PORTS = {"VCC": "vccb", "VEE": "vee", "VTT": "vttb", "VREF": "vref", "VCS": "vcs"}

BENCH_FIGURES = (
    "vref_below_vcc_v",
    "vcs_v",
    "vcs_flat_drop_v",
    "vtt_below_vcc_v",
    "supply_ma",
    "vtt_sink_ma",
    "vtt_supply_ma",
    "vtt_load_mv",
    "starts",
    "vref_settle_ns",
    "vcs_settle_ns",
    "vtt_settle_ns",
    "vref_load_mv",
    "vref_kick_fast_mv",
    "vref_kick_slow_mv",
    "vcs_kick_fast_mv",
    "vcs_kick_slow_mv",
    "vref_tempco_uv_per_c",
)
GATE_FIGURES = ("high_v", "low_v", "vref_v")


class BiasError(RuntimeError):
    pass


def tag(*parts):
    return "_".join(str(part).replace("-", "m").replace(".", "p") for part in parts)


def supplies():
    return design.load().vcc_range()


def inline(text):
    # the run folders are elsewhere, so the design point goes in as text, as signoff does
    lines = []
    for line in text.splitlines():
        if line.split()[:2] == [".include", POINT.name]:
            lines += POINT.read_text().splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def probe(node):
    return f"v({PORTS[node]})" if node in PORTS else f"v(xbias.{node})"


def bench_deck(corner, temperature, vcc, extra=(), nodes=(), gates=GATES):
    body = inline(BENCH.read_text()).replace("{vdd}", f"{vcc}")
    body, count = re.subn(rf"(?<= )m={GATES}$", f"m={gates}", body, flags=re.M)
    if count != 5:
        raise BiasError(f"the bench no longer loads the tracks with {GATES} gates")
    title, rest = body.split("\n", 1)
    if nodes:
        rest = rest.replace("print starts", "wrdata nodes.txt " + " ".join(probe(n) for n in nodes) + "\nprint starts", 1)
    lines = [title] + spice.corner_lines(corner) + [f".temp {temperature}", CDL.read_text(), VTT_CDL.read_text()]
    lines += list(extra)
    return "\n".join(lines + [rest])


def gate_deck(corner, temperature, vcc):
    lines = ["ecl_bias and ecl_vtt feeding one cross-coupled stage"] + spice.corner_lines(corner)
    # gmin a hundred times the default: the operating point from zero failed at 125 C and 3.57 V on the
    # typical corner with the sink loop of ecl_bias
    lines += [f".temp {temperature}", ".option gmin=1e-10", CDL.read_text(), VTT_CDL.read_text()]
    lines += POINT.read_text().splitlines()
    lines += [f"vvcc vcc 0 {vcc}", "vvee vee 0 0", "xbias vcc vee vtt vref vcs ecl_bias", "xvtt vcc vee vtt vref vcs ecl_vtt"]
    lines += ["bin in 0 v='v(vref) + 0.15'", f"vcascode vcas 0 {vcc - 0.85:.4f}"]
    stage = design.load().stage("apd", "p1")
    # each output drives the inputs of three gates
    lines += cells.apd_stage(stage) + cells.load_gate(stage)
    lines += ["xstage in vref y yn vcc vee vtt vcs apd", "xly y vref vcas vee load n=3", "xlyn yn vref vcas vee load n=3"]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let high_v = max(v(y), v(yn))",
        "let low_v = min(v(y), v(yn))",
        "let vref_v = v(vref)",
        "print high_v low_v vref_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_nodes(path, nodes):
    if not path.is_file():
        raise BiasError(f"no waveform file {path}")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(nodes) or data.shape[0] < 10:
        raise BiasError(f"garbled waveform file {path}")
    waves = {"time": data[:, 0]}
    for index, node in enumerate(nodes):
        waves[node] = data[:, 2 * index + 1]
    return waves


def stress(waves, found):
    time = waves["time"]
    return {figure: (peak.value, peak.device, float(time[peak.at] * 1e9))
            for figure, peak in ecl.stress.worst(ecl.stress.peaks(waves, found)).items()}


def case(point):
    corner, temperature, vcc = point
    found = ecl.stress.read_hbts(CDL.read_text(), "ecl_bias")
    nodes = sorted({node for device in found for node in device[1:]})
    name = tag("bias", corner, temperature, vcc)
    row = {"corner": corner, "temperature": temperature, "vcc": vcc, "bench_run": name}
    row.update(spice.run(bench_deck(corner, temperature, vcc, nodes=nodes), name, BENCH_FIGURES))
    row["stress"] = stress(read_nodes(spice.folder(name) / "nodes.txt", nodes), found)
    row["misses"] = ecl.stress.misses(row["stress"])

    gate = tag("bias_gate", corner, temperature, vcc)
    levels = spice.run(gate_deck(corner, temperature, vcc), gate, GATE_FIGURES)
    row["gate_run"] = gate
    row["swing_mv"] = 1e3 * (levels["high_v"] - levels["low_v"])
    middle = (levels["high_v"] + levels["low_v"]) / 2
    row["mid_below_vcc_v"] = vcc - middle
    row["vref_offset_pct"] = 100 * (levels["vref_v"] - middle) / (levels["high_v"] - levels["low_v"])
    # against the design point's mid-swing settled within a cycle
    settled = design.load().vref_below_vcc(temperature)
    row["vref_offset_settled_pct"] = 100 * (settled - row["vref_below_vcc_v"]) / (levels["high_v"] - levels["low_v"])
    return row


def fanout_case(point):
    corner, temperature, vcc, gates = point
    name = tag("bias_fanout", corner, temperature, vcc, gates)
    row = {"corner": corner, "temperature": temperature, "vcc": vcc, "gates": gates, "run": name}
    row.update(spice.run(bench_deck(corner, temperature, vcc, gates=gates), name, BENCH_FIGURES))
    return row


def fanout(counts=(1, 16, 32, 64, 128)):
    nominal = supplies()[1]
    points = list(itertools.product(CORNERS, (-40, 125), (nominal,), counts))
    rows = spice.map_pool(fanout_case, points, workers=2)
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "fanout.json").write_text(json.dumps(rows, indent=1))
    for row in rows:
        print(
            f"{row['corner']:8s} {row['temperature']:4d} {row['vcc']:.2f} {row['gates']:4d} gates"
            f"  vref {row['vref_below_vcc_v']:.4f} below vcc  vcs {row['vcs_v']:.4f}  vref step {row['vref_load_mv']:.2f} mV"
            f"  kick vref {row['vref_kick_fast_mv']:.1f} / {row['vref_kick_slow_mv']:.1f}  vcs {row['vcs_kick_fast_mv']:.1f} / {row['vcs_kick_slow_mv']:.1f} mV"
            f"  starts {row['starts']:.0f}"
        )
    return rows


def main(arguments):
    if arguments == ["fanout"]:
        return fanout()
    points = list(itertools.product(CORNERS, TEMPERATURES, supplies()))
    rows = spice.map_pool(case, points, workers=2)
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "sweep.json").write_text(json.dumps(rows, indent=1))
    for row in rows:
        print(
            f"{row['corner']:8s} {row['temperature']:4d} {row['vcc']:.3f}"
            f"  vref {row['vref_below_vcc_v']:.4f} below vcc  vcs {row['vcs_v']:.4f}  drop {row['vcs_flat_drop_v']:.4f}"
            f"  vtt {row['vtt_below_vcc_v']:.4f} below vcc, {row['vtt_load_mv']:.1f} mV at 12 mA"
            f"  swing {row['swing_mv']:.1f}  offset {row['vref_offset_pct']:+.1f} % dc {row['vref_offset_settled_pct']:+.1f} % settled"
            f"  starts {row['starts']:.0f}"
            f"  vce {row['stress']['vce'][0]:.3f}  vbc {row['stress']['vbc'][0]:.3f}  veb {row['stress']['veb'][0]:.3f}"
            + ("  MISS " + "; ".join(row["misses"]) if row["misses"] else "")
        )
    return rows


if __name__ == "__main__":
    main(sys.argv[1:])
