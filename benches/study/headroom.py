import numpy

from benches.study import cells, chain
from ecl import spice

LIMITS = {"vce": 1.6, "veb": 1.0, "vbc": 0.45}
LEVEL2_FOLLOWER_UA = 60
RAMP_NS = 100


class HeadroomError(RuntimeError):
    pass


class Netlist:
    def __init__(self, point):
        self.point = point
        self.lines = []
        self.devices = []

    def npn(self, name, role, collector, base, emitter, nx=None):
        self.devices.append((name, role, collector, base, emitter))
        self.lines.append(cells.npn(name, collector, base, emitter, nx or self.point["nx"]))

    def resistor(self, name, plus, minus, ohms):
        self.lines.append(cells.rppd(name, plus, minus, ohms))

    def nodes(self):
        found = set()
        for _, _, *terminals in self.devices:
            found.update(terminals)
        found.discard("0")
        return sorted(found)


def output_stage(net, prefix=""):
    p = net.point
    net.npn(prefix + "ka", "cascode", prefix + "na", "vcc", prefix + "ca")
    net.npn(prefix + "kr", "cascode", prefix + "nr", "vcc", prefix + "cr")
    net.resistor(prefix + "rca", "vcc", prefix + "na", p["collector_ohm"])
    net.resistor(prefix + "rcr", "vcc", prefix + "nr", p["collector_ohm"])
    net.npn(prefix + "fy", "follower", "vcc", prefix + "nr", prefix + "y")
    net.npn(prefix + "fn", "follower", "vcc", prefix + "na", prefix + "yn")
    net.npn(prefix + "dy", "pull-down", prefix + "y", prefix + "yn", prefix + "ey")
    net.npn(prefix + "dn", "pull-down", prefix + "yn", prefix + "y", prefix + "en")
    net.resistor(prefix + "rdy", prefix + "ey", "vtt", p["pulldown_emitter_ohm"])
    net.resistor(prefix + "rdn", prefix + "en", "vtt", p["pulldown_emitter_ohm"])
    net.lines += [f"c{prefix}y {prefix}y 0 {chain.LOAD_PF}p", f"c{prefix}yn {prefix}yn 0 {chain.LOAD_PF}p"]


def buffer(net):
    p = net.point
    net.npn("qa", "switch", "ca", "a", "tail")
    net.npn("qr", "switch", "cr", "ref", "tail")
    net.resistor("rlev", "tail", "src", p["level_ohm"])
    net.npn("qs", "current source", "src", "vcs", "es")
    net.resistor("re", "es", "vee", p["source_emitter_ohm"])
    output_stage(net)


def latch(net):
    p = net.point
    level2_ohm = 1.6 / (LEVEL2_FOLLOWER_UA * 1e-6 * p["nx"])
    for clock, node in (("g", "g2"), ("gn", "g2n")):
        net.npn("d" + node, "level-2 diode", "vcc", "vcc", "c" + node)
        net.npn("f" + node, "level-2 follower", "c" + node, clock, "l" + node)
        net.resistor("r" + node, "l" + node, "vee", level2_ohm)
    net.npn("lqg", "clock switch", "ldtail", "lg2", "ltail")
    net.npn("lqgn", "clock switch", "lhtail", "lg2n", "ltail")
    net.npn("lqs", "current source", "ltail", "vcs", "les")
    net.resistor("lre", "les", "vee", p["source_emitter_ohm"])
    net.npn("lqd", "switch", "lca", "d", "ldtail")
    net.npn("lqdn", "switch", "lcr", "dn", "ldtail")
    net.npn("lqh", "switch", "lca", "ly", "lhtail")
    net.npn("lqhn", "switch", "lcr", "lyn", "lhtail")
    output_stage(net, "l")


def bias_lines(net, ramp):
    p = net.point
    if not ramp:
        return cells.bias(p)
    # diode-and-resistor path from vcc, so vcs rises with vcc
    flat = p["vcs_flat_drop_v"]
    current = p["switch_current_ua"] / p["nx"] * 1e-6
    return [
        f"rbias vcc rep {(3.3 - 0.79 - flat) / current:.0f}",
        cells.npn("rep", "rep", "rep", "flat"),
        f"rflat flat vee {flat / current:.1f}",
        "evcs vcs vee rep vee 1",
    ]


def deck(condition, ramp=False):
    p = chain.derive(condition["point"])
    net = Netlist(p)
    buffer(net)
    latch(net)
    vcc = condition["vcc"]
    high, low = condition["high_below_vcc"], condition["low_below_vcc"]
    middle = (high + low) / 2
    ref = condition["vref_below_vcc"]

    def level(name, below):
        return f"b{name} {name} 0 v='max(v(vcc) - {below:.4f}, 0)'"

    title = "headroom, buffer and latch, " + ("vcc ramp" if ramp else "dc and switching")
    lines = cells.header(title, condition["corner"], condition["temperature"])
    if ramp:
        lines.append(f"vvcc vcc 0 pwl(0 0 {RAMP_NS}n {vcc} {3 * RAMP_NS}n {vcc})")
    else:
        lines.append(f"vvcc vcc 0 {vcc}")
    lines += ["vvee vee 0 0", level("vtt", condition["vcc_minus_vtt"]), level("ref", ref)]
    lines += bias_lines(net, ramp)

    if ramp:
        lines += [level("a", low), level("d", high), level("dn", low), level("g", high), level("gn", low)]
        stop = 3 * RAMP_NS
        step = "tran 0.2n"
    else:
        # input and data toggle with the clock high, then the clock crosses and holds at mid-swing
        def wave(name, points):
            pairs = " ".join(f"{t}n {vcc - below:.4f}" for t, below in points)
            return f"v{name} {name} 0 pwl({pairs})"

        lines += [
            wave("a", [(0, low), (1, low), (1.05, high), (3, high), (3.05, low), (5, low), (5.05, high), (12, high)]),
            wave("d", [(0, high), (2, high), (2.05, low), (4, low), (4.05, high), (12, high)]),
            wave("dn", [(0, low), (2, low), (2.05, high), (4, high), (4.05, low), (12, low)]),
            wave("g", [(0, high), (6, high), (6.05, middle), (8, middle), (8.05, low), (10, low), (10.05, high), (12, high)]),
            wave("gn", [(0, low), (6, low), (6.05, middle), (8, middle), (8.05, high), (10, high), (10.05, low), (12, low)]),
        ]
        stop = 12
        step = "tran 2p"
    lines += net.lines
    nodes = net.nodes()
    lines += [
        ".control",
        "set num_threads=1",
        f"{step} {stop}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata nodes.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", net


def stress(waves, net, hold=None):
    time = waves["time"]
    keep = numpy.ones(len(time), bool) if hold is None else (time >= hold[0]) & (time <= hold[1])

    def node(name):
        if name == "0":
            return numpy.zeros(len(time))
        key = f"v({name})"
        if key not in waves:
            raise HeadroomError(f"node {name} missing from the waveforms")
        return waves[key]

    rows = []
    for name, role, collector, base, emitter in net.devices:
        c, b, e = node(collector)[keep], node(base)[keep], node(emitter)[keep]
        figures = {"vce": c - e, "veb": e - b, "vbc": b - c}
        row = {"device": name, "role": role}
        for figure, values in figures.items():
            index = int(numpy.argmax(values))
            row[figure] = float(values[index])
            row[figure + "_at_ns"] = float(time[keep][index] * 1e9)
            row[figure + "_vcc"] = float(node("vcc")[keep][index])
        rows.append(row)
    return rows


def worst(rows):
    by_role = {}
    for row in rows:
        entry = by_role.setdefault(row["role"], {})
        for figure in ("vce", "veb", "vbc"):
            if figure not in entry or row[figure] > entry[figure][0]:
                entry[figure] = (row[figure], row["device"], row[figure + "_at_ns"], row[figure + "_vcc"])
    return by_role


def run(condition, name, ramp=False):
    text, net = deck(condition, ramp)
    spice.run(text, name)
    waves = chain.read_waves(spice.folder(name) / "nodes.txt")
    rows = stress(waves, net)
    result = {"rows": rows, "worst": worst(rows)}
    if not ramp:
        # clock pair held at mid-swing
        crossing = stress(waves, net, (7.5e-9, 8.0e-9))
        result["crossing"] = {row["device"]: row for row in crossing if row["device"] in ("lqs", "lqg", "lqgn")}
    return result
