from benches.study import chain

CORNERS = ("typical", "slow")
TEMPERATURES = (-40, 27, 125)
VCC = 3.4
SUPPLIES = (3.23, 3.4, 3.57)
POWER_MW = {1: 1.0, 3: 3.0}
PERIOD_NS = {1: 5.0, 3: 3.0}

# a switch below this current per emitter cannot drive its collector swing in a cycle
MIN_SWITCH_UA = 50

SWITCH_CURRENT_UA = 147
CONV_FOLLOWER_UA = 78
CONV_COLLECTOR_SWING_MV = 290


class DesignError(RuntimeError):
    pass


def apd_point(nx, share_pct, collector_swing_mv, pulldown_ohm, cap_ff=0.0, bleed_ohm=0.0, vcc=VCC):
    """sized at one emitter (pulldown_ohm and bleed_ohm are 1.0 mW values, cap_ff is taken as given);
    the pull-down currents differ by the collector swing over R_D, so R_D and the share fix the
    follower currents, and the switch takes what the power point leaves"""
    if not 0 < share_pct < 100:
        raise DesignError(f"share {share_pct} % outside 0 to 100 %")
    if pulldown_ohm <= 0 or collector_swing_mv <= 0:
        raise DesignError("pull-down resistor and collector swing must be positive")
    share = share_pct / 100
    on_ua = 1e3 * collector_swing_mv / pulldown_ohm / (1 - share)
    # a bleed resistor sits about 1 V above VTT
    bleed_ua = 2e6 / bleed_ohm if bleed_ohm else 0.0
    switch_ua = 1e3 * POWER_MW[1] / vcc - on_ua * (1 + share) - bleed_ua
    if switch_ua < MIN_SWITCH_UA:
        raise DesignError(
            f"R_D {pulldown_ohm:.0f} ohm at {share_pct} % takes {on_ua * (1 + share) + bleed_ua:.0f} uA "
            f"of {1e3 * POWER_MW[1] / vcc:.0f} uA, leaving {switch_ua:.0f} uA for the switch"
        )
    point = {
        "kind": "apd",
        "nx": nx,
        "share_target_pct": share_pct,
        "switch_current_ua": round(switch_ua * nx, 2),
        "collector_swing_mv": collector_swing_mv,
        "pulldown_emitter_ohm": pulldown_ohm / nx,
        "speedup_cap_ff": cap_ff,
    }
    if bleed_ohm:
        point["bleed_ohm"] = bleed_ohm / nx
    return point


def settle(point, name, corner="typical", temperature=27, vcc=VCC, power_mw=None):
    """VCC - VTT that holds the share; with a power target the switch current is trimmed once"""
    point = dict(point)
    share = point["share_target_pct"]
    difference, supply_ua = chain.share_point(point, share, corner, temperature, vcc, name)
    if power_mw is not None:
        point["switch_current_ua"] = round(point["switch_current_ua"] + 1e3 * power_mw / vcc - supply_ua, 2)
        if point["switch_current_ua"] < MIN_SWITCH_UA * point["nx"]:
            raise DesignError(f"{name}: {point['switch_current_ua']:.0f} uA left for the switch")
        difference, supply_ua = chain.share_point(point, share, corner, temperature, vcc, name)
    point["vcc_minus_vtt_v"] = round(difference, 4)
    return point


def fit(point, vcc_minus_vtt, name, power_mw, vcc=VCC, tolerance_v=0.001, tries=8):
    """collector swing that puts the share at the block's VCC - VTT (typical, 27 C)"""
    point = dict(point)
    share = point["share_target_pct"] / 100
    history = []
    for _ in range(tries):
        found = settle(point, name, vcc=vcc, power_mw=power_mw)
        error = found["vcc_minus_vtt_v"] - vcc_minus_vtt
        history.append((point["collector_swing_mv"], error))
        if abs(error) <= tolerance_v:
            found["vcc_minus_vtt_v"] = vcc_minus_vtt
            return found
        if len(history) > 1 and history[-1][1] != history[-2][1]:
            (swing0, error0), (swing1, error1) = history[-2:]
            step = -error1 * (swing1 - swing0) / (error1 - error0)
        else:
            step = -1e3 * error * (1 - share)
        point["collector_swing_mv"] = round(point["collector_swing_mv"] + step, 2)
        point["switch_current_ua"] = found["switch_current_ua"]
        if not 50 < point["collector_swing_mv"] < 500:
            break
    raise DesignError(f"{name}: no collector swing puts the share at VCC - VTT {vcc_minus_vtt} V ({history})")


def tag(*parts):
    return "_".join(str(part).replace("-", "m").replace(".", "p") for part in parts)


def explore_case(case):
    """one point at typical, 27 C, 3.4 V on its own VCC - VTT; values are 1.0 mW values scaled by Nx"""
    share, swing, pulldown, cap, bleed, *rest = case
    nx = rest[0] if rest else 1
    name = tag("apd_x" if nx == 1 else f"apd_x{nx}", f"s{share}", f"v{swing}", f"r{pulldown}", f"c{cap}", f"b{bleed}")
    row = {"nx": nx, "share_target_pct": share, "collector_swing_mv": swing, "pulldown_ohm": pulldown,
           "cap_ff": cap, "bleed_ohm": bleed, "deck": name}
    try:
        point = apd_point(nx, share, swing, pulldown, cap, bleed)
        point = settle(point, name + "_share", power_mw=POWER_MW[nx])
        result = chain.run(point, "typical", 27, VCC, "settled", PERIOD_NS[nx], name)
    except (DesignError, chain.ChainError, RuntimeError, ValueError) as error:
        row["error"] = str(error)
        return row
    row.update(result)
    return row


def conv_point(nx, split=None):
    # the chosen baseline split unless one is given
    if split is None:
        from benches.study import baseline

        split = baseline.chosen(f"p{nx}")
    return {
        "kind": "conv",
        "nx": nx,
        "switch_current_ua": split["switch_current_ua"],
        "collector_swing_mv": split["collector_swing_mv"],
        "follower_ohm": split["follower_ohm"],
        "follower_current_ua": split["follower_current_ua"],
    }



def conv_case(case):
    # (nx, corner, temperature, vcc) runs the chosen split; a split and a run name may follow
    nx, corner, temperature, vcc, *rest = case
    split = rest[0] if rest else None
    name = rest[1] if len(rest) > 1 else tag("conv", f"p{nx}", corner, temperature, vcc)
    row = {"nx": nx, "corner": corner, "temperature": temperature, "vcc": vcc, "deck": name}
    try:
        point = conv_point(nx, split)
        result = chain.run(point, corner, temperature, vcc, None, PERIOD_NS[nx], name)
    except (chain.ChainError, RuntimeError, ValueError) as error:
        row["error"] = str(error)
        return row
    point = result.pop("point")
    row.update(result)
    for key in ("switch_current_ua", "collector_swing_mv", "collector_ohm", "source_emitter_ohm", "level_ohm", "follower_ohm"):
        row[key] = point[key]
    # fy and fn are the two followers of the measured stage
    row["follower_current_ua"] = (result["on_ua"] + result["off_ua"]) / 2
    return row



# windows of the specification and the plan; never widened here
SWING_MV = (250.0, 350.0)
CENTRING_PCT = 8.0
PULLDOWN_VBC_V = 0.45
POWER_TOLERANCE_PCT = 5.0
# the design VCC - VTT keeps this far from the nearest step at which a chain stopped switching
WINDOW_MARGIN_MV = 100.0


def offset_pct(reference, high, low):
    swing = high - low
    if swing <= 0:
        raise DesignError(f"high {high:.3f} V is not above low {low:.3f} V")
    return 100 * (reference - (high + low) / 2) / swing


def cell_misses(row, vref=None):
    """every window a chain result leaves, as text; vref is the block's VREF in volts"""
    if "error" in row:
        return [f"run failed: {row['error']}"]
    if not row.get("switches"):
        return ["does not switch"]
    misses = []
    low, high = SWING_MV
    for key, label in (("dc_swing_mv", "DC swing"), ("plateau_swing_mv", "settled swing")):
        if not low <= row[key] <= high:
            misses.append(f"{label} {row[key]:.0f} mV")
    if row["pulldown_vbc_v"] > PULLDOWN_VBC_V:
        misses.append(f"pull-down VBC {row['pulldown_vbc_v']:.3f} V")
    if vref is not None:
        offset = offset_pct(vref, row["plateau_high_v"], row["plateau_low_v"])
        if abs(offset) > CENTRING_PCT:
            misses.append(f"VREF offset {offset:+.1f} %")
    return misses


def dot_misses(row):
    if "error" in row:
        return [f"run failed: {row['error']}"]
    misses = []
    low, high = SWING_MV
    for key, label in (("dc_swing_mv", "dotted DC swing"), ("plateau_swing_mv", "dotted settled swing")):
        if not low <= row[key] <= high:
            misses.append(f"{label} {row[key]:.0f} mV")
    for key, label in (("dc_offset_pct", "dotted DC VREF offset"), ("plateau_offset_pct", "dotted settled VREF offset")):
        if abs(row[key]) > CENTRING_PCT:
            misses.append(f"{label} {row[key]:+.1f} %")
    return misses


def power_miss(row, nx):
    target = POWER_MW[nx]
    if abs(row["power_mw"] - target) > target * POWER_TOLERANCE_PCT / 100:
        return [f"power {row['power_mw']:.3f} mW"]
    return []


def window_margin_mv(design_v, steps):
    """distance from the design VCC - VTT to the nearest step (VCC - VTT, switched) that stopped"""
    if not steps:
        raise DesignError("no window steps")
    stopped = [value for value, switched in steps if not switched]
    if not stopped:
        return float("inf")
    return 1e3 * min(abs(design_v - value) for value in stopped)


def fastest(rows, key="delay_ps"):
    """the row of least delay among those without misses"""
    good = [row for row in rows if not row.get("misses") and key in row]
    if not good:
        raise DesignError("no row holds every window")
    return min(good, key=lambda row: row[key])


# the chosen point (1.0 mW values; R_D scales by 1/Nx, C_D is given per power point)
BLOCK = {"share_pct": 60, "collector_swing_mv": 290}
VARIANTS = {
    "apd": {"pulldown_ohm": 5000, "cap_ff": {1: 0, 3: 0}, "bleed_ohm": 0},
    "apdc": {"pulldown_ohm": 6000, "cap_ff": {1: 400, 3: 600}, "bleed_ohm": 0},
}
CELLS = tuple((variant, nx) for variant in VARIANTS for nx in (1, 3))


def size_cells(block, variants, prefix="apd_size"):
    """every cell at 1.0 or 3.0 mW on the VCC - VTT that holds the plain 1.0 mW buffer at the share
    (typical, 27 C, 3.4 V); the others reach the share there through their collector swing"""
    points = {}
    plain = variants["apd"]
    first = apd_point(1, block["share_pct"], block["collector_swing_mv"], plain["pulldown_ohm"],
                      plain["cap_ff"][1], plain.get("bleed_ohm", 0))
    first = settle(first, tag(prefix, "apd", "p1"), power_mw=POWER_MW[1])
    points["apd", 1] = first
    for variant, nx in CELLS:
        if (variant, nx) in points:
            continue
        values = variants[variant]
        point = apd_point(nx, block["share_pct"], block["collector_swing_mv"], values["pulldown_ohm"],
                          values["cap_ff"][nx], values.get("bleed_ohm", 0))
        points[variant, nx] = fit(point, first["vcc_minus_vtt_v"], tag(prefix, variant, f"p{nx}"), POWER_MW[nx])
    return points


def conditions():
    return [(corner, temperature, vcc) for corner in CORNERS for temperature in TEMPERATURES for vcc in SUPPLIES]


def replica_case(case):
    """VCC - VTT from the share of the plain 1.0 mW buffer, then its chain with VREF on its settled levels"""
    point, (corner, temperature, vcc), prefix = case
    name = tag(prefix, "apd", "p1", corner, temperature, vcc)
    row = {"variant": "apd", "nx": 1, "corner": corner, "temperature": temperature, "vcc": vcc, "deck": name}
    try:
        point = dict(point)
        point["vcc_minus_vtt_v"] = round(
            chain.vtt_for_share(point, point["share_target_pct"], corner, temperature, vcc, name + "_share"), 4)
        result = chain.run(point, corner, temperature, vcc, "settled", PERIOD_NS[1], name)
    except (DesignError, chain.ChainError, RuntimeError, ValueError) as error:
        row["error"] = str(error)
        return row
    result.pop("point")
    row.update(result)
    row["vcc_minus_vtt_v"] = point["vcc_minus_vtt_v"]
    return row


def cell_case(case):
    variant, nx, point, (corner, temperature, vcc), rails, prefix = case
    name = tag(prefix, variant, f"p{nx}", corner, temperature, vcc)
    row = {"variant": variant, "nx": nx, "corner": corner, "temperature": temperature, "vcc": vcc, "deck": name}
    row.update(rails)
    try:
        point = dict(point, vcc_minus_vtt_v=rails["vcc_minus_vtt_v"])
        result = chain.run(point, corner, temperature, vcc, rails["vref_below_vcc_v"], PERIOD_NS[nx], name)
    except (DesignError, chain.ChainError, RuntimeError, ValueError) as error:
        row["error"] = str(error)
        return row
    result.pop("point")
    row.update(result)
    return row


def dot_case(case):
    variant, nx, point, (corner, temperature, vcc), rails, both, prefix = case
    name = tag(prefix, "dot", "both" if both else "one", variant, f"p{nx}", corner, temperature, vcc)
    row = {"variant": variant, "nx": nx, "corner": corner, "temperature": temperature, "vcc": vcc,
           "both": both, "deck": name}
    row.update(rails)
    try:
        point = dict(point, vcc_minus_vtt_v=rails["vcc_minus_vtt_v"])
        row.update(chain.dot_run(point, corner, temperature, vcc, rails["vref_below_vcc_v"], PERIOD_NS[nx], both, name))
    except (DesignError, chain.ChainError, RuntimeError, ValueError) as error:
        row["error"] = str(error)
    return row


def window_case(case):
    variant, nx, point, vcc_minus_vtt, (corner, temperature, vcc) = case
    name = tag("window", variant, f"p{nx}", vcc_minus_vtt, corner, temperature, vcc)
    row = {"variant": variant, "nx": nx, "vcc_minus_vtt_v": vcc_minus_vtt, "corner": corner,
           "temperature": temperature, "vcc": vcc, "deck": name}
    try:
        result = chain.run(dict(point, vcc_minus_vtt_v=vcc_minus_vtt), corner, temperature, vcc, None, PERIOD_NS[nx], name)
    except (chain.ChainError, RuntimeError, ValueError) as error:
        row["error"] = str(error)
        row["switches"] = False
        return row
    result.pop("point")
    row.update(result)
    return row


# groups of the non-switching window sweep: (Nx, corner, temperature), at 3.4 V, and the steps about
# the block's VCC - VTT, finer where the first runs found the window
WINDOW_GROUPS = ((1, "typical", 27), (1, "typical", 125), (1, "slow", -40), (1, "slow", 125))
WINDOW_STEPS_V = (-0.5, -0.45, -0.4, -0.35, -0.3, -0.2, -0.1, 0.0, 0.2)


def window_cases(results):
    """each chosen cell at fixed VCC - VTT in steps about the block's value at that condition"""
    found = []
    for variant in VARIANTS:
        for nx, corner, temperature in WINDOW_GROUPS:
            rails = [row for row in results["cells"] if row["variant"] == "apd" and row["nx"] == 1
                     and (row["corner"], row["temperature"], row["vcc"]) == (corner, temperature, VCC)]
            if len(rails) != 1 or "vcc_minus_vtt_v" not in rails[0]:
                raise DesignError(f"no block VCC - VTT at {corner}, {temperature} C, {VCC} V")
            point = results["points"][f"{variant}.p{nx}"]
            for step in WINDOW_STEPS_V:
                value = round(rails[0]["vcc_minus_vtt_v"] + step, 3)
                found.append((variant, nx, point, value, (corner, temperature, VCC)))
    return found


def sweep_cases():
    """the committed sweep at typical, 27 C, 3.4 V: share and R_D with and without C_D at the chosen
    collector swing, C_D about the chosen value at both power points, and narrow swings of the plain buffer"""
    swing = BLOCK["collector_swing_mv"]
    plain, capacitor = VARIANTS["apd"], VARIANTS["apdc"]
    found = [(share, swing, ohm, cap, 0) for share in (30, 45, 60) for ohm in (3200, 4000, 5000, 6000)
             for cap in (0, capacitor["cap_ff"][1])]
    found += [(BLOCK["share_pct"], swing, capacitor["pulldown_ohm"], cap, 0) for cap in (200, 300, 500)]
    found += [(BLOCK["share_pct"], swing, capacitor["pulldown_ohm"], cap, 0, 3) for cap in (300, 600, 900)]
    found += [(BLOCK["share_pct"], swing, plain["pulldown_ohm"], 0, 0, 3)]
    found += [(BLOCK["share_pct"], narrow, ohm, 0, 0) for narrow in (220, 250) for ohm in (4000, 4500)]
    return found


# dotted output with one input high where it is tightest (hot), for shares below the chosen one
SHARE_CHECKS = ((45, 3200), (52, 4000), (60, 5000))
SHARE_CONDITIONS = (("typical", 125, 3.57), ("slow", 125, 3.23))


def share_cases():
    return [(share, ohm, condition) for share, ohm in SHARE_CHECKS for condition in SHARE_CONDITIONS]


def share_case(case):
    """plain 1.0 mW buffer at another share: sized at typical, 27 C, then its replica rails and its
    dotted pair (one input high) at a hot condition"""
    share, ohm, (corner, temperature, vcc) = case
    prefix = tag("apd_share", f"s{share}", f"r{ohm}")
    row = {"share_target_pct": share, "pulldown_ohm": ohm, "corner": corner, "temperature": temperature, "vcc": vcc,
           "deck": tag(prefix, "dot", "one", "apd", "p1", corner, temperature, vcc)}
    try:
        point = apd_point(1, share, BLOCK["collector_swing_mv"], ohm)
        point = settle(point, tag(prefix, corner, temperature, vcc, "size"), power_mw=POWER_MW[1])
        replica = replica_case((point, (corner, temperature, vcc), prefix))
        if "error" in replica:
            raise DesignError(replica["error"])
        rails = {key: replica[key] for key in ("vcc_minus_vtt_v", "vref_below_vcc_v")}
        dot = dot_case(("apd", 1, point, (corner, temperature, vcc), rails, False, prefix))
    except (DesignError, chain.ChainError, RuntimeError, ValueError) as error:
        row["error"] = str(error)
        return row
    row.update({"replica": {key: value for key, value in replica.items() if key != "point"}, "dot": dot})
    return row
