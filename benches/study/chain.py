import math

import numpy

from benches.study import cells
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


def deck(point, corner, temperature, vcc, vref_below_vcc, period_ns):
    kind = point["kind"]
    lines = cells.header(f"{kind} chain, FI/FO 3, {LOAD_PF} pF", corner, temperature)
    lines += [
        f"vvcc vcc 0 {vcc}",
        "vvee vee 0 0",
        f"vvtt vtt 0 {vcc - point.get('vcc_minus_vtt_v', 2.0):.4f}",
        f"vvref ref 0 {vcc - (vref_below_vcc or 0.84):.4f}",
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
    vectors = " ".join(f"v(y{stage}) v(yn{stage})" for stage in range(1, STAGES + 1))
    lines += [
        ".control",
        "set num_threads=1",
        "op",
    ]
    if vref_below_vcc is None:
        # centre vref on the dc levels of the measured stage, then solve again
        lines += [f"let middle = (v(y{probe}) + v(yn{probe})) / 2", "alter vvref = $&middle", "op"]
    lines += [
        f"let vref_below_vcc_v = {vcc} - v(ref)",
        f"let supply_ua = i(vsup{probe}) * 1e6",
        f"let power_mw = supply_ua * {vcc} * 1e-3",
        f"let dc_low_v = v(y{probe})",
        f"let dc_high_v = v(yn{probe})",
        f"let on_ua = v.x{probe}.vfy#branch * 1e6",
        f"let off_ua = v.x{probe}.vfn#branch * 1e6",
        "print supply_ua power_mw dc_low_v dc_high_v on_ua off_ua vref_below_vcc_v",
        f"tran 2p {stop:.3f}n 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata chain.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FIGURES = ("supply_ua", "power_mw", "dc_low_v", "dc_high_v", "on_ua", "off_ua", "vref_below_vcc_v")


def crossings(time, signal):
    sign = numpy.sign(signal)
    index = numpy.nonzero(sign[:-1] * sign[1:] < 0)[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    at = time[index] + fraction * (time[index + 1] - time[index])
    rising = signal[index + 1] > 0
    return at, rising


def read_waves(path):
    if not path.is_file():
        raise ChainError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 10:
        raise ChainError(f"garbled waveform file {path}")
    return {name: data[:, column] for column, name in enumerate(names)}


def analyse(waves, period_ns, edges_in=4):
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

    delays = {"rise": [], "fall": []}
    for stage in MEASURED:
        before, _ = cross[stage - 1]
        after, rising = cross[stage]
        # the first edge leaves the dc state; use the later ones
        for edge in range(1, edges_in):
            delays["rise" if rising[edge] else "fall"].append(after[edge] - before[edge])
    result["delay_rise_ps"] = 1e12 * float(numpy.mean(delays["rise"]))
    result["delay_fall_ps"] = 1e12 * float(numpy.mean(delays["fall"]))
    result["delay_ps"] = (result["delay_rise_ps"] + result["delay_fall_ps"]) / 2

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


def run(point, corner="typical", temperature=27, vcc=3.3, vref_below_vcc=None, period_ns=4.0, name=None):
    point = derive(point)
    name = name or "chain"
    text = deck(point, corner, temperature, vcc, vref_below_vcc, period_ns)
    figures = spice.run(text, name, FIGURES)
    result = dict(figures)
    result.update(analyse(read_waves(spice.folder(name) / "chain.txt"), period_ns))
    result["dc_swing_mv"] = 1e3 * (figures["dc_high_v"] - figures["dc_low_v"])
    result["dc_mid_v"] = (figures["dc_high_v"] + figures["dc_low_v"]) / 2
    result["off_on_pct"] = 100 * figures["off_ua"] / figures["on_ua"]
    result["point"] = point
    return result


def share_deck(point, corner, temperature, vcc, low_v=1.4, high_v=2.3):
    lines = cells.header("apd stage, off branch share against VCC - VTT", corner, temperature)
    lines += [
        f"vvcc vcc 0 {vcc}",
        "vvee vee 0 0",
        f"vvtt vcc vtt {point['vcc_minus_vtt_v']}",
        f"vvref ref 0 {vcc - 0.84}",
        f"vin in 0 {vcc - 0.84 + 0.15}",
        f"vvcas vcas 0 {vcc - 0.85:.4f}",
    ]
    lines += cells.bias(point) + cells.apd_stage(point) + cells.load_gate(point)
    nx = point["nx"]
    lines += [
        "x1 in ref y yn vcc vee vtt vcs apd",
        f"xly y ref vcas vee load n={3 * nx}",
        f"xlyn yn ref vcas vee load n={3 * nx}",
        ".control",
        "set num_threads=1",
        f"dc vvtt {low_v} {high_v} 0.005",
        "let on_ua = v.x1.vfn#branch * 1e6",
        "let off_ua = v.x1.vfy#branch * 1e6",
        "let high_v = v(y)",
        "let low_v = v(yn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata share.txt on_ua off_ua high_v low_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vtt_for_share(point, share_pct, corner="typical", temperature=27, vcc=3.3, name=None):
    point = derive(point)
    name = name or "share"
    spice.run(share_deck(point, corner, temperature, vcc), name)
    waves = read_waves(spice.folder(name) / "share.txt")
    share = 100 * waves["off_ua"] / waves["on_ua"]
    difference = waves["v-sweep"]
    # below its minimum the share rises again as the on branch starves; keep the upper branch
    lowest = int(numpy.argmin(share))
    share, difference = share[lowest:], difference[lowest:]
    if numpy.any(numpy.diff(share) <= 0):
        raise ChainError(f"{name}: share does not rise with VCC - VTT above its minimum")
    if not share[0] <= share_pct <= share[-1]:
        raise ChainError(f"{name}: share {share_pct} % outside {share[0]:.2f} to {share[-1]:.2f} %")
    return float(numpy.interp(share_pct, share, difference))
