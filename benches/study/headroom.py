import ecl.stress
from benches.study import cells, chain
from ecl import spice
from ecl.paths import ROOT

LIMITS = ecl.stress.LIMITS
LEVEL2_FOLLOWER_UA = 60
RAMP_NS = 100
# current sources of the cross-coupled latch and of its conventional twin
LATCH_SOURCES = ("lqs", "cqs")


class HeadroomError(RuntimeError):
    pass


class Netlist:
    def __init__(self, point):
        self.point = point
        self.lines = []
        self.devices = []
        self.loaded = set()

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


def output_stage(net, prefix="", point=None, y=None, yn=None):
    p = point or net.point
    y, yn = y or prefix + "y", yn or prefix + "yn"
    net.npn(prefix + "ka", "cascode", prefix + "na", "vcc", prefix + "ca", p["nx"])
    net.npn(prefix + "kr", "cascode", prefix + "nr", "vcc", prefix + "cr", p["nx"])
    net.resistor(prefix + "rca", "vcc", prefix + "na", p["collector_ohm"])
    net.resistor(prefix + "rcr", "vcc", prefix + "nr", p["collector_ohm"])
    net.npn(prefix + "fy", "follower", "vcc", prefix + "nr", y, p["nx"])
    net.npn(prefix + "fn", "follower", "vcc", prefix + "na", yn, p["nx"])
    if p["kind"] == "conv":
        net.resistor(prefix + "rpy", y, "vee", p["follower_ohm"])
        net.resistor(prefix + "rpn", yn, "vee", p["follower_ohm"])
    else:
        net.npn(prefix + "dy", "pull-down", y, yn, prefix + "ey", p["nx"])
        net.npn(prefix + "dn", "pull-down", yn, y, prefix + "en", p["nx"])
        for side in ("y", "n"):
            net.resistor(prefix + "rd" + side, prefix + "e" + side, "vtt", p["pulldown_emitter_ohm"])
            if p.get("speedup_cap_ff"):
                net.lines.append(f"c{prefix}d{side} {prefix}e{side} vtt {p['speedup_cap_ff']:.4g}f")
        if p.get("bleed_ohm"):
            net.resistor(prefix + "rby", y, "vtt", p["bleed_ohm"])
            net.resistor(prefix + "rbn", yn, "vtt", p["bleed_ohm"])
    for node in (y, yn):
        if node not in net.loaded:
            net.loaded.add(node)
            net.lines.append(f"c{node} {node} 0 {chain.LOAD_PF}p")


def switch(net, prefix, data, point):
    nx = point["nx"]
    net.npn(prefix + "qa", "switch", prefix + "ca", data, prefix + "tail", nx)
    net.npn(prefix + "qr", "switch", prefix + "cr", "ref", prefix + "tail", nx)
    net.resistor(prefix + "rlev", prefix + "tail", prefix + "src", point["level_ohm"])
    net.npn(prefix + "qs", "current source", prefix + "src", "vcs", prefix + "es", nx)
    net.resistor(prefix + "re", prefix + "es", "vee", point["source_emitter_ohm"])


def buffer(net):
    switch(net, "", "a", net.point)
    output_stage(net)


def dotted_pair(net, point):
    # two gates of one variant with their in-phase outputs tied; gate q is held low, then high
    for prefix, data in (("p", "a"), ("q", "b")):
        switch(net, prefix, data, point)
        output_stage(net, prefix, point, y="dot")


def latch(net, prefix="l", point=None, clocks=("g", "gn"), data=("d", "dn")):
    p = point or net.point
    nx = p["nx"]
    level2_ohm = 1.6 / (LEVEL2_FOLLOWER_UA * 1e-6 * nx)
    for clock, node in zip(clocks, ("g2", "g2n")):
        node = prefix + node
        net.npn("d" + node, "level-2 diode", "vcc", "vcc", "c" + node, nx)
        net.npn("f" + node, "level-2 follower", "c" + node, clock, "l" + node, nx)
        net.resistor("r" + node, "l" + node, "vee", level2_ohm)
    net.npn(prefix + "qg", "clock switch", prefix + "dtail", "l" + prefix + "g2", prefix + "tail", nx)
    net.npn(prefix + "qgn", "clock switch", prefix + "htail", "l" + prefix + "g2n", prefix + "tail", nx)
    net.npn(prefix + "qs", "current source", prefix + "tail", "vcs", prefix + "es", nx)
    net.resistor(prefix + "re", prefix + "es", "vee", p["source_emitter_ohm"])
    net.npn(prefix + "qd", "switch", prefix + "ca", data[0], prefix + "dtail", nx)
    net.npn(prefix + "qdn", "switch", prefix + "cr", data[1], prefix + "dtail", nx)
    net.npn(prefix + "qh", "switch", prefix + "ca", prefix + "y", prefix + "htail", nx)
    net.npn(prefix + "qhn", "switch", prefix + "cr", prefix + "yn", prefix + "htail", nx)
    output_stage(net, prefix, p)


BIAS_CDL = ROOT / "cdl" / "ecl_bias.cdl"


def bias_lines(net, ramp):
    if not ramp:
        return cells.bias(net.point)
    # the bias cell itself makes VCS during the ramp; its VREF output is left on a node of its own
    if not BIAS_CDL.is_file():
        raise HeadroomError(f"no bias cell netlist at {BIAS_CDL}")
    return [f".include {BIAS_CDL}", "xbias vcc vee vtt vref_bias vcs ecl_bias"]


def deck(condition, ramp=False):
    p = chain.derive(condition["point"])
    net = Netlist(p)
    buffer(net)
    latch(net)
    twin = chain.derive(condition["twin"])
    latch(net, "c", twin, clocks=("cg", "cgn"), data=("cd", "cdn"))
    dotted = chain.derive(condition["dotted"])
    dotted_pair(net, dotted)
    vcc = condition["vcc"]
    high, low = condition["high_below_vcc"], condition["low_below_vcc"]
    middle = (high + low) / 2
    twin_high, twin_low = condition["twin_high_below_vcc"], condition["twin_low_below_vcc"]
    twin_middle = (twin_high + twin_low) / 2
    ref = condition["vref_below_vcc"]

    def level(name, below):
        return f"b{name} {name} 0 v='max(v(vcc) - {below:.4f}, 0)'"

    title = "headroom, buffer, latches and dotted pair, " + ("vcc ramp" if ramp else "dc and switching")
    lines = cells.header(title, condition["corner"], condition["temperature"])
    if ramp:
        lines.append(f"vvcc vcc 0 pwl(0 0 {RAMP_NS}n {vcc} {3 * RAMP_NS}n {vcc})")
    else:
        lines.append(f"vvcc vcc 0 {vcc}")
    lines += ["vvee vee 0 0", level("vtt", condition["vcc_minus_vtt"]), level("ref", ref)]
    lines += bias_lines(net, ramp)

    if ramp:
        lines += [level("a", low), level("b", low), level("d", high), level("dn", low), level("g", high),
                  level("gn", low), level("cd", twin_high), level("cdn", twin_low), level("cg", twin_high),
                  level("cgn", twin_low)]
        stop = 3 * RAMP_NS
        step = "tran 0.2n"
    else:
        # input and data toggle with the clock high, then the clock crosses and holds at mid-swing
        def wave(name, points, top=high, bottom=low, centre=middle):
            below = {"high": top, "low": bottom, "middle": centre}
            pairs = " ".join(f"{t}n {vcc - below[state]:.4f}" for t, state in points)
            return f"v{name} {name} 0 pwl({pairs})"

        toggle = [(0, "low"), (1, "low"), (1.05, "high"), (3, "high"), (3.05, "low"), (5, "low"), (5.05, "high"),
                  (12, "high")]
        data = [(0, "high"), (2, "high"), (2.05, "low"), (4, "low"), (4.05, "high"), (12, "high")]
        data_n = [(0, "low"), (2, "low"), (2.05, "high"), (4, "high"), (4.05, "low"), (12, "low")]
        clock = [(0, "high"), (6, "high"), (6.05, "middle"), (8, "middle"), (8.05, "low"), (10, "low"),
                 (10.05, "high"), (12, "high")]
        clock_n = [(0, "low"), (6, "low"), (6.05, "middle"), (8, "middle"), (8.05, "high"), (10, "high"),
                   (10.05, "low"), (12, "low")]
        # gate q of the dotted pair stays low while a toggles, then goes high
        second = [(0, "low"), (6, "low"), (6.05, "high"), (12, "high")]
        twin = {"top": twin_high, "bottom": twin_low, "centre": twin_middle}
        lines += [
            wave("a", toggle), wave("b", second), wave("d", data), wave("dn", data_n), wave("g", clock),
            wave("gn", clock_n), wave("cd", data, **twin), wave("cdn", data_n, **twin), wave("cg", clock, **twin),
            wave("cgn", clock_n, **twin),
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
    keep = None if hold is None else (time >= hold[0]) & (time <= hold[1])
    nodes = {name[2:-1]: values for name, values in waves.items() if name.startswith("v(") and name.endswith(")")}
    if "vcc" not in nodes:
        raise ecl.stress.StressError("node vcc not in the waveforms")
    found = ecl.stress.peaks(nodes, [(name, *terminals) for name, _, *terminals in net.devices], keep)
    rows = []
    for (name, role, *_), peaks in zip(net.devices, found):
        row = {"device": name, "role": role}
        for figure in ecl.stress.FIGURES:
            peak = peaks[figure]
            row[figure] = peak.value
            row[figure + "_at_ns"] = float(time[peak.at] * 1e9)
            row[figure + "_vcc"] = float(nodes["vcc"][peak.at])
        rows.append(row)
    return rows


def worst(rows):
    by_role = {}
    for row in rows:
        by_role.setdefault(row["role"], []).append(
            {figure: ecl.stress.Peak(row[figure], row["device"], (row[figure + "_at_ns"], row[figure + "_vcc"]))
             for figure in ecl.stress.FIGURES})
    return {role: {figure: (peak.value, peak.device, *peak.at) for figure, peak in ecl.stress.worst(peaks).items()}
            for role, peaks in by_role.items()}


def run(condition, name, ramp=False):
    text, net = deck(condition, ramp)
    spice.run(text, name)
    waves = chain.read_waves(spice.folder(name) / "nodes.txt")
    rows = stress(waves, net)
    result = {"rows": rows, "worst": worst(rows)}
    if not ramp:
        # clock pair held at mid-swing
        crossing = stress(waves, net, (7.5e-9, 8.0e-9))
        result["crossing"] = {row["device"]: row for row in crossing if row["device"] in LATCH_SOURCES}
    else:
        result["ramp_sources"] = {row["device"]: row for row in rows if row["device"] in LATCH_SOURCES}
    return result


def design_row(results, corner, temperature, vcc):
    found = [row for row in results["cells"] if row["variant"] == "apd" and row["nx"] == 1 and row["corner"] == corner
             and row["temperature"] == temperature and row["vcc"] == vcc]
    if len(found) != 1:
        raise HeadroomError(f"expected one plain 1.0 mW result at {corner}, {temperature} C, {vcc} V, found {len(found)}")
    if "error" in found[0]:
        raise HeadroomError(f"{found[0]['deck']}: no design point for the headroom bench: {found[0]['error']}")
    return found[0]


def condition_for(results, corner, temperature, vcc, rails_vcc=None):
    """bench condition at vcc, with rails and levels (below VCC) from the design run at rails_vcc"""
    row = design_row(results, corner, temperature, rails_vcc or vcc)
    return {
        "point": results["points"]["apd.p1"],
        "dotted": results["points"]["apdc.p1"],
        "corner": corner,
        "temperature": temperature,
        "vcc": vcc,
        "vcc_minus_vtt": row["vcc_minus_vtt_v"],
        "high_below_vcc": row["vcc"] - row["dc_high_v"],
        "low_below_vcc": row["vcc"] - row["dc_low_v"],
        "vref_below_vcc": row["vref_below_vcc_v"],
    }


def cases(results):
    found = []
    for corner in ("typical", "slow"):
        for temperature in (-40, 27, 125):
            for vcc in (3.23, 3.57):
                condition = condition_for(results, corner, temperature, vcc)
                for ramp in (False, True):
                    name = tag("headroom", "ramp" if ramp else "switching", corner, temperature, vcc)
                    found.append((condition, name, ramp))
    return found


# supply ranges compared at their tight ends: the low end cold, the high end hot
RANGES = ((3.3, 5), (3.5, 5), (3.4, 5))


def range_cases(results):
    found = []
    for nominal, tolerance in RANGES:
        for end, temperature in ((1 - tolerance / 100, -40), (1 + tolerance / 100, 125)):
            vcc = round(nominal * end, 3)
            for corner in ("typical", "slow"):
                condition = condition_for(results, corner, temperature, vcc, rails_vcc=3.4)
                found.append((condition, tag("range", nominal, tolerance, corner, temperature, vcc), False))
    return found


def tag(*parts):
    return "_".join(str(part).replace("-", "m").replace(".", "p") for part in parts)


def twin_levels(condition, name):
    """levels of the conventional 1.0 mW chain at the condition, for the twin latch inputs"""
    from benches.study import design

    row = design.conv_case((1, condition["corner"], condition["temperature"], condition["vcc"], None, name))
    if "error" in row:
        raise HeadroomError(f"{name}: {row['error']}")
    return {
        "twin": design.conv_point(1),
        "twin_high_below_vcc": condition["vcc"] - row["dc_high_v"],
        "twin_low_below_vcc": condition["vcc"] - row["dc_low_v"],
    }


def case(item):
    condition, name, ramp = item
    row = {key: condition[key] for key in ("corner", "temperature", "vcc")}
    row.update({"deck": name, "ramp": ramp})
    try:
        condition = dict(condition, **twin_levels(condition, name + "_twin"))
        row["twin_levels_below_vcc"] = (condition["twin_high_below_vcc"], condition["twin_low_below_vcc"])
        row.update(run(condition, name, ramp))
    except RuntimeError as error:
        row["error"] = str(error)
    return row
