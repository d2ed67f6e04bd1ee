import math

import numpy

from benches.study import cells, timing
from ecl import spice

STAGES = 3
MEASURED = (3,)
LOAD_PF = 0.3
FAST_PS = 150.0
EDGE_PS = 50.0

# hand vbe law of npn13G2 at 27 C, used only to size resistors before a run
VBE_100UA = 0.790
VBE_SLOPE = 1.018 * 0.02585
VBE_SLOPE_PER_C = -0.0011


class ChainError(RuntimeError):
    pass


def vbe(current_ua, temperature=27.0):
    return VBE_100UA + VBE_SLOPE * math.log(current_ua / 100.0) + VBE_SLOPE_PER_C * (temperature - 27.0)


def derive(point):
    point = dict(point)
    current = point["switch_current_ua"] * 1e-6
    point.setdefault("nx", 1)
    point.setdefault("vcs_flat_drop_v", 0.1)
    point.setdefault("level_resistor_drop_v", 0.6)
    point["collector_ohm"] = point["collector_swing_mv"] * 1e-3 / current
    point["level_ohm"] = point["level_resistor_drop_v"] / current
    point["source_emitter_ohm"] = point["vcs_flat_drop_v"] / current
    if point["kind"] == "apd" and "pulldown_emitter_ohm" not in point:
        on = point["follower_current_ua"]
        density = on / point["nx"]
        high = -vbe(max(density * point.get("off_share", 0.05), 0.5))
        headroom = point["vcc_minus_vtt_v"] + high - vbe(density)
        if headroom < 0.02:
            raise ChainError(f"VCC - VTT {point['vcc_minus_vtt_v']} V leaves no room for the pull-down resistor")
        point["pulldown_emitter_ohm"] = headroom / (on * 1e-6)
    if point["kind"] == "conv" and "follower_ohm" not in point:
        low = point["vcc_v"] - vbe(point["follower_current_ua"] / point["nx"]) - point["collector_swing_mv"] * 0.5e-3
        point["follower_ohm"] = low / (point["follower_current_ua"] * 1e-6)
    return point


def plateau_times(period_ns, edges_in=4):
    # 20 ps before each later input edge, as the plateau of chain.analyse
    return [0.5 + edge * period_ns / 2 - 0.02 for edge in range(2, edges_in)]


def deck(point, corner, temperature, vcc, vref_below_vcc, period_ns):
    kind = point["kind"]
    lines = cells.header(f"{kind} chain, FI/FO 3, {LOAD_PF} pF", corner, temperature)
    lines += [
        f"vvcc vcc 0 {vcc}",
        "vvee vee 0 0",
        f"vvtt vtt 0 {vcc - point.get('vcc_minus_vtt_v', 2.0):.4f}",
        f"vvref ref 0 {vcc - (0.84 if vref_below_vcc in (None, 'settled') else vref_below_vcc):.4f}",
        f"vvcas vcas 0 {vcc - 0.85:.4f}",
    ]
    lines += cells.bias(point)
    lines += cells.apd_stage(point) if kind == "apd" else cells.conv_stage(point)
    lines += cells.load_gate(point)

    half = period_ns / 2
    lines += [
        f"vpulse pulse 0 pulse(-1 1 0.5n {EDGE_PS}p {EDGE_PS}p {half - EDGE_PS / 1000:.4f}n {period_ns}n)",
        "bin in 0 v='v(ref) + 0.15 * v(pulse)'",
    ]
    source = "in"
    for stage in range(1, STAGES + 1):
        lines += [
            f"vsup{stage} vcc vcc{stage} 0",
            f"x{stage} {source} ref y{stage} yn{stage} vcc{stage} vee vtt vcs {kind}",
            f"cy{stage} y{stage} 0 {LOAD_PF}p",
            f"cyn{stage} yn{stage} 0 {LOAD_PF}p",
        ]
        extra = 2 if stage < STAGES else 3
        nx = point["nx"]
        lines += [
            f"xly{stage} y{stage} ref vcas vee load n={extra * nx}",
            f"xlyn{stage} yn{stage} ref vcas vee load n={3 * nx}",
        ]
        source = f"y{stage}"

    stop = 0.5 + 1.9 * period_ns + 0.013
    probe = MEASURED[0]
    vectors = "v(in) v(ref) " + " ".join(f"v(y{stage}) v(yn{stage})" for stage in range(1, STAGES + 1))
    transient = f"tran 2p {stop:.3f}n 0 5p"
    lines += [
        ".control",
        "set num_threads=1",
        "op",
    ]
    if vref_below_vcc is None or vref_below_vcc == "settled":
        # centre vref on the dc levels of the measured stage, then solve again
        lines += [f"let middle = (v(y{probe}) + v(yn{probe})) / 2", "alter vvref = $&middle", "op"]
    if vref_below_vcc == "settled":
        # then on the plateau levels of a first transient
        times = plateau_times(period_ns)
        lines.append(transient)
        for index, when in enumerate(times):
            lines += [
                f"meas tran plateau_y{index} find v(y{probe}) at={when:.4f}n",
                f"meas tran plateau_yn{index} find v(yn{probe}) at={when:.4f}n",
            ]
        total = " + ".join(f"plateau_y{index} + plateau_yn{index}" for index in range(len(times)))
        lines += [f"let settled = ({total}) / {2 * len(times)}", "alter vvref = $&settled", "op"]
    lines += [
        f"let vref_below_vcc_v = {vcc} - v(ref)",
        f"let supply_ua = i(vsup{probe}) * 1e6",
        f"let power_mw = supply_ua * {vcc} * 1e-3",
        f"let dc_low_v = v(y{probe})",
        f"let dc_high_v = v(yn{probe})",
        f"let on_ua = v.x{probe}.vfy#branch * 1e6",
        f"let off_ua = v.x{probe}.vfn#branch * 1e6",
        "print supply_ua power_mw dc_low_v dc_high_v on_ua off_ua vref_below_vcc_v",
    ]
    if kind == "apd":
        lines += [
            f"let pulldown_y_ua = v.x{probe}.vpdy#branch * 1e6",
            f"let pulldown_n_ua = v.x{probe}.vpdn#branch * 1e6",
            "print pulldown_y_ua pulldown_n_ua",
        ]
    lines += [transient]
    if kind == "apd":
        lines += [f"let pdy{probe} = v.x{probe}.vpdy#branch", f"let pdn{probe} = v.x{probe}.vpdn#branch"]
        vectors += f" pdy{probe} pdn{probe}"
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata chain.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FIGURES = ("supply_ua", "power_mw", "dc_low_v", "dc_high_v", "on_ua", "off_ua", "vref_below_vcc_v")
PULLDOWN_FIGURES = ("pulldown_y_ua", "pulldown_n_ua")


def crossings(time, signal):
    return timing.crossings(time, signal)


def read_waves(path):
    if not path.is_file():
        raise ChainError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
    if not names:
        raise ChainError(f"garbled waveform file {path}: no header")
    try:
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ChainError(f"garbled waveform file {path}: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise ChainError(f"garbled waveform file {path}")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ChainError(f"garbled waveform file {path}: non-finite samples or time not rising")
    return {name: data[:, column] for column, name in enumerate(names)}


def analyse(waves, period_ns, edges_in=4, vref=None):
    """delay_rise_ps and delay_fall_ps are single-ended, input v(y) of the measured stage crossing VREF
    to its output v(y) crossing VREF, named for the output edge; diff_* are the same edges timed
    at the crossings of y - yn"""
    time = waves["time"]
    result = {"switches": True}
    cross = {}
    for stage in range(1, STAGES + 1):
        difference = waves[f"v(y{stage})"] - waves[f"v(yn{stage})"]
        at, rising = crossings(time, difference)
        cross[stage] = (at, rising)
        if len(at) != edges_in or not all(rising[0::2]) or any(rising[1::2]):
            result["switches"] = False
    if not result["switches"]:
        return result

    if vref is None:
        if "v(ref)" not in waves:
            raise ChainError("no VREF for the single-ended delay: pass vref or write v(ref)")
        vref = waves["v(ref)"]
    single, pair = [], []
    try:
        for stage in MEASURED:
            single.append(timing.single_ended(waves, stage, vref, edges_in))
            pair.append(timing.differential(waves, stage, edges_in))
    except timing.TimingError as error:
        raise ChainError(str(error)) from None
    result["delay_rise_ps"] = 1e12 * float(numpy.mean([rise for rise, _ in single]))
    result["delay_fall_ps"] = 1e12 * float(numpy.mean([fall for _, fall in single]))
    result["delay_ps"] = (result["delay_rise_ps"] + result["delay_fall_ps"]) / 2
    result["diff_delay_rise_ps"] = 1e12 * float(numpy.mean([rise for rise, _ in pair]))
    result["diff_delay_fall_ps"] = 1e12 * float(numpy.mean([fall for _, fall in pair]))
    result["diff_delay_ps"] = (result["diff_delay_rise_ps"] + result["diff_delay_fall_ps"]) / 2

    highs, lows = [], []
    for stage in MEASURED:
        at, rising = cross[stage]
        for edge in range(1, edges_in):
            when = at[edge] + FAST_PS * 1e-12
            y = float(numpy.interp(when, time, waves[f"v(y{stage})"]))
            yn = float(numpy.interp(when, time, waves[f"v(yn{stage})"]))
            highs.append(max(y, yn))
            lows.append(min(y, yn))
    plateau_highs, plateau_lows = [], []
    for stage in MEASURED:
        for edge in range(2, edges_in):
            # just before the next input edge, while the slow tail still runs
            when = (0.5 + edge * period_ns / 2) * 1e-9 - 0.02e-9
            y = float(numpy.interp(when, time, waves[f"v(y{stage})"]))
            yn = float(numpy.interp(when, time, waves[f"v(yn{stage})"]))
            plateau_highs.append(max(y, yn))
            plateau_lows.append(min(y, yn))
    result["plateau_high_v"] = min(plateau_highs)
    result["plateau_low_v"] = max(plateau_lows)
    result["plateau_swing_mv"] = 1e3 * (result["plateau_high_v"] - result["plateau_low_v"])
    result["fast_high_v"] = min(highs)
    result["fast_low_v"] = max(lows)
    result["fast_swing_mv"] = 1e3 * (result["fast_high_v"] - result["fast_low_v"])

    settle = time > 0.5e-9 + period_ns * 0.5e-9
    spread = max(
        float(numpy.max(numpy.abs(waves[f"v(y{stage})"] - waves[f"v(yn{stage})"])[settle])) for stage in MEASURED
    )
    result["pulldown_vbc_v"] = spread
    return result


def run(point, corner="typical", temperature=27, vcc=3.4, vref_below_vcc=None, period_ns=4.0, name=None):
    point = derive(point)
    name = name or "chain"
    text = deck(point, corner, temperature, vcc, vref_below_vcc, period_ns)
    apd = point["kind"] == "apd"
    figures = spice.run(text, name, FIGURES + (PULLDOWN_FIGURES if apd else ()))
    result = dict(figures)
    waves = read_waves(spice.folder(name) / "chain.txt")
    result.update(analyse(waves, period_ns))
    result["dc_swing_mv"] = 1e3 * (figures["dc_high_v"] - figures["dc_low_v"])
    result["dc_mid_v"] = (figures["dc_high_v"] + figures["dc_low_v"]) / 2
    result["off_on_pct"] = 100 * figures["off_ua"] / figures["on_ua"]
    if apd:
        result.update(pulldown_currents(waves, figures, period_ns))
    result["point"] = point
    return result


def pulldown_currents(waves, figures, period_ns, stage=MEASURED[0]):
    """standby currents of the on and off pull-down at the operating point, and the largest
    pull-down emitter current (resistor and capacitor) once the chain has left its dc state"""
    standby = (figures["pulldown_y_ua"], figures["pulldown_n_ua"])
    if min(standby) < -1.0:
        raise ChainError(f"pull-down current {min(standby):.1f} uA flows backwards at the operating point")
    keys = (f"pdy{stage}", f"pdn{stage}")
    for key in keys:
        if key not in waves:
            raise ChainError(f"no pull-down current {key} in the waveforms")
    after = waves["time"] > (0.5 + period_ns / 2) * 1e-9
    if not numpy.any(after):
        raise ChainError("the waveforms end before the second input edge")
    peak = max(float(numpy.max(waves[key][after])) for key in keys)
    return {
        "pulldown_standby_ua": max(standby),
        "pulldown_off_ua": min(standby),
        "pulldown_peak_ua": 1e6 * peak,
    }


def share_deck(point, corner, temperature, vcc, low_v=1.3, high_v=2.6):
    lines = cells.header("apd stage, off branch share against VCC - VTT", corner, temperature)
    lines += [
        f"vvcc vcc 0 {vcc}",
        "vvee vee 0 0",
        f"vvtt vcc vtt {point.get('vcc_minus_vtt_v', 1.9)}",
        f"vvref ref 0 {vcc - 0.84}",
        f"vin in 0 {vcc - 0.84 + 0.15}",
        f"vvcas vcas 0 {vcc - 0.85:.4f}",
        "vsup vcc vcc1 0",
    ]
    lines += cells.bias(point) + cells.apd_stage(point) + cells.load_gate(point)
    nx = point["nx"]
    lines += [
        "x1 in ref y yn vcc1 vee vtt vcs apd",
        f"xly y ref vcas vee load n={3 * nx}",
        f"xlyn yn ref vcas vee load n={3 * nx}",
        ".control",
        "set num_threads=1",
        f"dc vvtt {low_v} {high_v} 0.005",
        "let on_ua = v.x1.vfn#branch * 1e6",
        "let off_ua = v.x1.vfy#branch * 1e6",
        "let supply_ua = i(vsup) * 1e6",
        "let high_v = v(y)",
        "let low_v = v(yn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata share.txt on_ua off_ua supply_ua high_v low_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def share_at(waves, share_pct, name="share"):
    """VCC - VTT that gives the off branch its share, and the supply current there"""
    for key in ("v-sweep", "on_ua", "off_ua", "supply_ua"):
        if key not in waves:
            raise ChainError(f"{name}: no {key} in the share sweep")
    if numpy.any(waves["on_ua"] <= 0):
        raise ChainError(f"{name}: the on branch carries no current somewhere in the sweep")
    share = 100 * waves["off_ua"] / waves["on_ua"]
    difference = waves["v-sweep"]
    supply = waves["supply_ua"]
    # below its minimum the share rises again as the on branch starves; keep the upper branch
    lowest = int(numpy.argmin(share))
    share, difference, supply = share[lowest:], difference[lowest:], supply[lowest:]
    if len(share) < 2 or numpy.any(numpy.diff(share) <= 0):
        raise ChainError(f"{name}: share does not rise with VCC - VTT above its minimum")
    if not share[0] <= share_pct <= share[-1]:
        raise ChainError(f"{name}: share {share_pct} % outside {share[0]:.2f} to {share[-1]:.2f} %")
    return float(numpy.interp(share_pct, share, difference)), float(numpy.interp(share_pct, share, supply))


def share_point(point, share_pct, corner="typical", temperature=27, vcc=3.4, name=None):
    point = derive(point)
    name = name or "share"
    spice.run(share_deck(point, corner, temperature, vcc), name)
    return share_at(read_waves(spice.folder(name) / "share.txt"), share_pct, name)


def vtt_for_share(point, share_pct, corner="typical", temperature=27, vcc=3.4, name=None):
    return share_point(point, share_pct, corner, temperature, vcc, name)[0]


def dot_deck(point, corner, temperature, vcc, vref_below_vcc, period_ns, both):
    """two gates with their in-phase outputs tied (emitter-dot OR), driven by one stage;
    gate b follows the driver when both is set and is held low otherwise"""
    nx = point["nx"]
    title = f"apd emitter-dotted pair, {'both inputs' if both else 'one input'} switching"
    # 1 pA/V from every node to ground, so the transient operating point of the pair converges
    lines = cells.header(title, corner, temperature) + [".options rshunt=1e12"]
    ref = vcc - vref_below_vcc
    lines += [
        f"vvcc vcc 0 {vcc}",
        "vvee vee 0 0",
        f"vvtt vtt 0 {vcc - point['vcc_minus_vtt_v']:.4f}",
        f"vvref ref 0 {ref:.4f}",
        f"vvcas vcas 0 {vcc - 0.85:.4f}",
        f"vhold hold 0 {ref - 0.15:.4f}",
        "vflip flip 0 1",
    ]
    lines += cells.bias(point) + cells.apd_stage(point) + cells.load_gate(point)
    half = period_ns / 2
    driven = 2 if both else 1
    lines += [
        f"vpulse pulse 0 pulse(-1 1 0.5n {EDGE_PS}p {EDGE_PS}p {half - EDGE_PS / 1000:.4f}n {period_ns}n)",
        "bin in 0 v='v(ref) + 0.15 * v(pulse) * v(flip)'",
        "x1 in ref y1 yn1 vcc vee vtt vcs apd",
        f"cy1 y1 0 {LOAD_PF}p",
        f"cyn1 yn1 0 {LOAD_PF}p",
        f"xly1 y1 ref vcas vee load n={(3 - driven) * nx}",
        f"xlyn1 yn1 ref vcas vee load n={3 * nx}",
        "xa y1 ref dot yna vcc vee vtt vcs apd",
        f"xb {'y1' if both else 'hold'} ref dot ynb vcc vee vtt vcs apd",
        f"cdot dot 0 {LOAD_PF}p",
        f"xldot dot ref vcas vee load n={3 * nx}",
    ]
    for gate in ("a", "b"):
        lines += [f"cyn{gate} yn{gate} 0 {LOAD_PF}p", f"xlyn{gate} yn{gate} ref vcas vee load n={3 * nx}"]
    stop = 0.5 + 1.9 * period_ns + 0.013
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 2p {stop:.3f}n 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dot.txt v(in) v(ref) v(y1) v(dot)",
        "op",
        "let dot_low_v = v(dot)",
        "print dot_low_v",
        "alter vflip = -1",
        "op",
        "let dot_high_v = v(dot)",
        "print dot_high_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dot_levels(waves, period_ns, vref):
    """settled levels of the dotted node, 20 ps before the later input edges"""
    if "v(dot)" not in waves:
        raise ChainError("no dotted node in the waveforms")
    levels = [float(numpy.interp(when * 1e-9, waves["time"], waves["v(dot)"])) for when in plateau_times(period_ns)]
    high, low = max(levels), min(levels)
    if high - low < 0.05:
        raise ChainError(f"dotted node moves {1e3 * (high - low):.0f} mV, it does not switch")
    swing = high - low
    return {
        "plateau_high_v": high,
        "plateau_low_v": low,
        "plateau_swing_mv": 1e3 * swing,
        "plateau_offset_pct": 100 * (vref - (high + low) / 2) / swing,
    }


def dot_run(point, corner, temperature, vcc, vref_below_vcc, period_ns, both, name):
    point = derive(point)
    text = dot_deck(point, corner, temperature, vcc, vref_below_vcc, period_ns, both)
    figures = spice.run(text, name, ("dot_low_v", "dot_high_v"))
    vref = vcc - vref_below_vcc
    swing = figures["dot_high_v"] - figures["dot_low_v"]
    if swing <= 0:
        raise ChainError(f"{name}: dotted high {figures['dot_high_v']:.3f} V not above low {figures['dot_low_v']:.3f} V")
    result = dict(figures)
    result["dc_swing_mv"] = 1e3 * swing
    result["dc_offset_pct"] = 100 * (vref - (figures["dot_high_v"] + figures["dot_low_v"]) / 2) / swing
    result.update(dot_levels(read_waves(spice.folder(name) / "dot.txt"), period_ns, vref))
    return result
