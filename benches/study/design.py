from benches.study import chain

CORNERS = ("typical", "slow")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.135, 3.3, 3.465)

COLLECTOR_SWING_MV = 240
SHARE_PCT = 30
SHARES = (10, 20, 30, 40)
SWITCH_CURRENT_UA = 147
PULLDOWN_EMITTER_OHM = 2800
CONV_FOLLOWER_UA = 78
CONV_COLLECTOR_SWING_MV = 290
PERIOD_NS = {1: 5.0, 3: 3.0}
WINDOW = [round(1.40 + 0.05 * step, 2) for step in range(15)]


def apd_point(nx, vcc_minus_vtt=1.84):
    return {
        "kind": "apd",
        "nx": nx,
        "switch_current_ua": SWITCH_CURRENT_UA * nx,
        "collector_swing_mv": COLLECTOR_SWING_MV,
        "pulldown_emitter_ohm": PULLDOWN_EMITTER_OHM / nx,
        "vcc_minus_vtt_v": vcc_minus_vtt,
    }


def conv_point(nx, vcc):
    return {
        "kind": "conv",
        "nx": nx,
        "switch_current_ua": SWITCH_CURRENT_UA * nx,
        "collector_swing_mv": CONV_COLLECTOR_SWING_MV,
        "follower_current_ua": CONV_FOLLOWER_UA * nx,
        "follower_ohm": chain.derive(
            {
                "kind": "conv",
                "nx": nx,
                "switch_current_ua": SWITCH_CURRENT_UA * nx,
                "collector_swing_mv": CONV_COLLECTOR_SWING_MV,
                "follower_current_ua": CONV_FOLLOWER_UA * nx,
                "vcc_v": 3.3,
            }
        )["follower_ohm"],
        "vcc_v": vcc,
    }


def tag(*parts):
    return "_".join(str(part).replace("-", "m").replace(".", "p") for part in parts)


def apd_case(case):
    nx, share, corner, temperature, vcc = case
    name = tag("apd", f"p{nx}", f"s{share}", corner, temperature, vcc)
    row = {"nx": nx, "share_target_pct": share, "corner": corner, "temperature": temperature, "vcc": vcc}
    row["deck"] = name
    try:
        point = apd_point(nx)
        point["vcc_minus_vtt_v"] = round(chain.vtt_for_share(point, share, corner, temperature, vcc, name + "_share"), 4)
        result = chain.run(point, corner, temperature, vcc, None, PERIOD_NS[nx], name)
    except (chain.ChainError, RuntimeError) as error:
        row["error"] = str(error)
        return row
    result.pop("point")
    row.update(result)
    row["vcc_minus_vtt_v"] = point["vcc_minus_vtt_v"]
    return row


def window_case(case):
    nx, vcc_minus_vtt, corner, temperature, vcc = case
    name = tag("window", f"p{nx}", vcc_minus_vtt, corner, temperature, vcc)
    row = {"nx": nx, "vcc_minus_vtt_v": vcc_minus_vtt, "corner": corner, "temperature": temperature, "vcc": vcc}
    row["deck"] = name
    try:
        result = chain.run(apd_point(nx, vcc_minus_vtt), corner, temperature, vcc, None, PERIOD_NS[nx], name)
    except (chain.ChainError, RuntimeError) as error:
        row["error"] = str(error)
        row["switches"] = False
        return row
    result.pop("point")
    row.update(result)
    return row


def conv_case(case):
    nx, corner, temperature, vcc = case
    name = tag("conv", f"p{nx}", corner, temperature, vcc)
    row = {"nx": nx, "corner": corner, "temperature": temperature, "vcc": vcc, "deck": name}
    try:
        result = chain.run(conv_point(nx, vcc), corner, temperature, vcc, None, PERIOD_NS[nx], name)
    except (chain.ChainError, RuntimeError) as error:
        row["error"] = str(error)
        return row
    result.pop("point")
    row.update(result)
    return row


def cases():
    apd = [(nx, share, "typical", 27, 3.3) for nx in (1, 3) for share in SHARES if share != SHARE_PCT]
    apd += [
        (nx, SHARE_PCT, corner, temperature, vcc)
        for nx in (1, 3)
        for corner in CORNERS
        for temperature in TEMPERATURES
        for vcc in SUPPLIES
    ]
    window = [(nx, step, "typical", 27, 3.3) for nx in (1, 3) for step in WINDOW]
    window += [(1, step, corner, temperature, 3.3) for corner in CORNERS for temperature in (-40, 125) for step in WINDOW]
    conv = [(nx, "typical", 27, 3.3) for nx in (1, 3)]
    return apd, window, conv
