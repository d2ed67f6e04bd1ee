from ecl import design, spice


def rppd(name, plus, minus, ohms):
    width = 2.0 if ohms < 1000 else 1.0
    length = design.rppd_length(ohms, width)
    if length < 0.4:
        raise ValueError(f"{name}: {ohms:.0f} ohm is too short for rppd at {width:.0f} um")
    return f"x{name} {plus} {minus} vee rppd w={width * 1e-6:.3g} l={length * 1e-6:.4g}"


def npn(name, collector, base, emitter, nx=1):
    return f"x{name} {collector} {base} {emitter} vee npn13G2 Nx={nx}"


def switch(point):
    # single-level switch with cascodes, level resistor and source
    nx = point["nx"]
    return [
        npn("qa", "ca", "a", "tail", nx),
        npn("qr", "cr", "ref", "tail", nx),
        npn("ka", "na", "vcc", "ca", nx),
        npn("kr", "nr", "vcc", "cr", nx),
        rppd("rca", "vcc", "na", point["collector_ohm"]),
        rppd("rcr", "vcc", "nr", point["collector_ohm"]),
        rppd("rlev", "tail", "src", point["level_ohm"]),
        npn("qs", "src", "vcs", "es", nx),
        rppd("re", "es", "vee", point["source_emitter_ohm"]),
    ]


def followers(point):
    return [
        "vfy vcc cfy 0",
        "vfn vcc cfn 0",
        npn("fy", "cfy", "nr", "y", point["nx"]),
        npn("fn", "cfn", "na", "yn", point["nx"]),
    ]


def apd_stage(point):
    lines = [".subckt apd a ref y yn vcc vee vtt vcs"] + switch(point) + followers(point)
    capacitor = point.get("speedup_cap_ff", 0)
    bleed = point.get("bleed_ohm", 0)
    if capacitor < 0 or bleed < 0:
        raise ValueError("negative speed-up capacitor or bleed resistor")
    for side, collector, base in (("y", "y", "yn"), ("n", "yn", "y")):
        # the ammeter sees resistor and capacitor current together
        lines += [
            npn("d" + side, collector, base, "e" + side, point["nx"]),
            f"vpd{side} e{side} r{side} 0",
            rppd("rd" + side, "r" + side, "vtt", point["pulldown_emitter_ohm"]),
        ]
        if capacitor:
            # cap_cmim in the cell, an ideal capacitor here
            lines.append(f"cd{side} r{side} vtt {capacitor:.4g}f")
        if bleed:
            lines.append(rppd("rb" + side, collector, "vtt", bleed))
    lines.append(".ends apd")
    return lines


def conv_stage(point):
    lines = [".subckt conv a ref y yn vcc vee vtt vcs"] + switch(point) + followers(point)
    lines += [
        rppd("rpy", "y", "vee", point["follower_ohm"]),
        rppd("rpn", "yn", "vee", point["follower_ohm"]),
        ".ends conv",
    ]
    return lines


def load_gate(point):
    # input pairs of n fan-out gates merged into one device of n emitters;
    # collectors sit where the cascodes of those gates would hold them
    return [
        ".subckt load a ref vcas vee n=1",
        "xqa vcas a tail vee npn13G2 Nx={n}",
        "xqr vcas ref tail vee npn13G2 Nx={n}",
        f"itail tail vee {{n * {point['switch_current_ua'] / point['nx']:.4g}u}}",
        ".ends load",
    ]


def bias(point):
    # replica vbe at the tail current of one emitter plus a flat drop
    return [
        f"irep vcc rep {point['switch_current_ua'] / point['nx']:.4g}u",
        npn("rep", "rep", "rep", "vee"),
        f"evcs vcs vee vol='v(rep) + {point['vcs_flat_drop_v']}'",
    ]


def header(title, corner, temperature):
    return [title] + spice.corner_lines(corner) + [f".temp {temperature}"]
