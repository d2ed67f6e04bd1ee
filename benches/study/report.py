import re

from benches.study import chain, design, headroom
from ecl.paths import ROOT, TECH

DOC = ROOT / "doc" / "supply.rst"
GENERATOR = "benches/study/run.py"
PAPER_GAIN = {1: 1.7, 3: 1.3}
ROLES = (
    "switch",
    "cascode",
    "current source",
    "follower",
    "pull-down",
    "clock switch",
    "level-2 follower",
    "level-2 diode",
)


class ReportError(RuntimeError):
    pass


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def condition(row):
    return f"{row['corner']}, {row['temperature']} C, {row['vcc']} V"


def number(value, digits=3):
    return f"{value:.{digits}f}"


def pick(rows, **keys):
    found = [row for row in rows if all(row.get(key) == value for key, value in keys.items())]
    if len(found) != 1:
        raise ReportError(f"expected one result for {keys}, found {len(found)}")
    if "error" in found[0]:
        raise ReportError(f"{found[0]['deck']}: {found[0]['error']}")
    return found[0]


def offset_pct(middle, reference, swing_mv):
    return 100 * (reference - middle) / (swing_mv * 1e-3)


def design_rows(results):
    rows = []
    for nx in (1, 3):
        point = chain.derive(design.apd_point(nx))
        typical = pick(results["apd"], nx=nx, share_target_pct=design.SHARE_PCT, corner="typical", temperature=27, vcc=3.3)
        conv = chain.derive(design.conv_point(nx, 3.3))
        rows.append(
            [
                f"p{nx}",
                nx,
                number(point["switch_current_ua"], 0),
                number(typical["on_ua"], 0),
                number(typical["off_ua"], 0),
                number(point["collector_ohm"], 0),
                number(point["source_emitter_ohm"], 0),
                number(point["level_ohm"], 0),
                number(point["pulldown_emitter_ohm"], 0),
                number(typical["power_mw"], 3),
                number(conv["follower_ohm"], 0),
            ]
        )
    return table(
        [
            "point",
            "Nx",
            "switch (uA)",
            "on follower (uA)",
            "off follower (uA)",
            "collector (ohm)",
            "source emitter (ohm)",
            "level (ohm)",
            "pull-down emitter (ohm)",
            "power (mW)",
            "conventional follower (ohm)",
        ],
        rows,
    )


def share_rows(results):
    rows = []
    for nx in (1, 3):
        for share in design.SHARES:
            row = pick(results["apd"], nx=nx, share_target_pct=share, corner="typical", temperature=27, vcc=3.3)
            rows.append(
                [
                    f"p{nx}",
                    share,
                    number(row["vcc_minus_vtt_v"]),
                    number(row["power_mw"]),
                    number(row["dc_swing_mv"], 0),
                    number(row["plateau_swing_mv"], 0),
                    number(row["fast_swing_mv"], 0),
                    number(row["delay_ps"], 0),
                    row["deck"],
                ]
            )
    return table(
        ["point", "off/on (%)", "VCC - VTT (V)", "power (mW)", "DC swing (mV)", "plateau swing (mV)",
         "150 ps swing (mV)", "delay (ps)", "deck"],
        rows,
    )


def matrix_rows(results, nx):
    rows = []
    for corner in design.CORNERS:
        for temperature in design.TEMPERATURES:
            for vcc in design.SUPPLIES:
                row = [item for item in results["apd"] if item["nx"] == nx and item["share_target_pct"] == design.SHARE_PCT
                       and item["corner"] == corner and item["temperature"] == temperature and item["vcc"] == vcc]
                if len(row) != 1:
                    raise ReportError(f"missing design result p{nx} {corner} {temperature} {vcc}")
                row = row[0]
                label = condition(row)
                if "error" in row:
                    rows.append([label, "error: " + row["error"][:60]] + ["-"] * 10 + [row["deck"]])
                    continue
                if not row["switches"]:
                    rows.append([label, number(row["vcc_minus_vtt_v"]), "no switching"] + ["-"] * 9 + [row["deck"]])
                    continue
                reference = row["vcc"] - row["vref_below_vcc_v"]
                fast_middle = (row["fast_high_v"] + row["fast_low_v"]) / 2
                plateau_middle = (row["plateau_high_v"] + row["plateau_low_v"]) / 2
                rows.append(
                    [
                        label,
                        number(row["vcc_minus_vtt_v"]),
                        number(row["off_on_pct"], 1),
                        number(vcc - row["dc_high_v"]),
                        number(vcc - row["dc_low_v"]),
                        number(row["dc_swing_mv"], 0),
                        number(row["plateau_swing_mv"], 0),
                        number(row["fast_swing_mv"], 0),
                        number(row["pulldown_vbc_v"]),
                        number(row["vref_below_vcc_v"]),
                        f"{offset_pct(plateau_middle, reference, row['dc_swing_mv']):+.1f} / "
                        f"{offset_pct(fast_middle, reference, row['dc_swing_mv']):+.1f}",
                        number(row["delay_ps"], 0),
                        row["deck"],
                    ]
                )
    return table(
        ["corner, temperature, VCC - VEE", "VCC - VTT (V)", "off/on (%)", "high, below VCC (V)",
         "low, below VCC (V)", "DC swing (mV)", "plateau swing (mV)", "150 ps swing (mV)", "pull-down VBC (V)",
         "VREF below VCC (V)", "VREF offset from plateau / 150 ps mid (%)", "delay (ps)", "deck"],
        rows,
    )


def slopes(results):
    found = {}
    for corner in design.CORNERS:
        cold = pick(results["apd"], nx=1, share_target_pct=design.SHARE_PCT, corner=corner, temperature=-40, vcc=3.3)
        hot = pick(results["apd"], nx=1, share_target_pct=design.SHARE_PCT, corner=corner, temperature=125, vcc=3.3)
        span = hot["temperature"] - cold["temperature"]
        found[corner] = {
            "vtt_mv_per_c": 1e3 * (cold["vcc_minus_vtt_v"] - hot["vcc_minus_vtt_v"]) / span,
            "vref_mv_per_c": 1e3 * (cold["vref_below_vcc_v"] - hot["vref_below_vcc_v"]) / span,
            "decks": (cold["deck"], hot["deck"]),
        }
    return found


def slope_rows(found):
    rows = [
        [corner, number(item["vtt_mv_per_c"], 2), number(item["vref_mv_per_c"], 2), ", ".join(item["decks"])]
        for corner, item in found.items()
    ]
    return table(["corner", "VTT slope (mV/C)", "VREF slope (mV/C)", "decks (-40 and 125 C, 3.3 V)"], rows)


def window_rows(results):
    groups = {}
    for row in results["window"]:
        groups.setdefault((row["nx"], row["corner"], row["temperature"], row["vcc"]), []).append(row)
    rows = []
    for (nx, corner, temperature, vcc), items in sorted(groups.items()):
        items.sort(key=lambda item: item["vcc_minus_vtt_v"])
        stopped = [item["vcc_minus_vtt_v"] for item in items if not item.get("switches")]
        working = [item["vcc_minus_vtt_v"] for item in items if item.get("switches")]
        chosen = pick(results["apd"], nx=nx, share_target_pct=design.SHARE_PCT, corner=corner, temperature=temperature, vcc=vcc)
        below = [value for value in stopped if value < chosen["vcc_minus_vtt_v"]]
        margin = 1e3 * (chosen["vcc_minus_vtt_v"] - max(below)) if below else float("nan")
        rows.append(
            [
                f"p{nx}, {corner}, {temperature} C, {vcc} V",
                f"{min(stopped):.2f} to {max(stopped):.2f}" if stopped else "none",
                f"{min(working):.2f} to {max(working):.2f}" if working else "none",
                number(chosen["vcc_minus_vtt_v"]),
                number(margin, 0),
                f"{items[0]['deck']} to {items[-1]['deck']}",
            ]
        )
    return table(
        ["point, corner, temperature, VCC - VEE", "no switching at VCC - VTT (V)", "switching at (V)",
         "design VCC - VTT (V)", "margin to the last stopped step (mV)", "decks"],
        rows,
    )


def delay_rows(results):
    rows = []
    gains = {}
    for nx in (1, 3):
        apd = pick(results["apd"], nx=nx, share_target_pct=design.SHARE_PCT, corner="typical", temperature=27, vcc=3.3)
        conv = pick(results["conv"], nx=nx, corner="typical", temperature=27, vcc=3.3)
        gain = conv["delay_ps"] / apd["delay_ps"]
        gains[nx] = gain
        rows.append(
            [
                f"p{nx}",
                f"{number(conv['power_mw'])} / {number(apd['power_mw'])}",
                f"{number(conv['dc_swing_mv'], 0)} / {number(apd['dc_swing_mv'], 0)}",
                f"{number(conv['delay_rise_ps'], 0)}, {number(conv['delay_fall_ps'], 0)}",
                f"{number(apd['delay_rise_ps'], 0)}, {number(apd['delay_fall_ps'], 0)}",
                f"{number(conv['delay_ps'], 0)} / {number(apd['delay_ps'], 0)}",
                number(gain, 2),
                PAPER_GAIN[nx],
                f"{conv['deck']}, {apd['deck']}",
            ]
        )
    return gains, table(
        ["point", "power, conventional / cross-coupled (mW)", "DC swing (mV)", "conventional rise, fall (ps)",
         "cross-coupled rise, fall (ps)", "mean delay (ps)", "ratio", "paper", "decks"],
        rows,
    )


def headroom_rows(rows, ramp):
    worst = {}
    for row in rows:
        if row["ramp"] != ramp:
            continue
        if "error" in row:
            raise ReportError(f"{row['deck']}: {row['error']}")
        for role, entry in row["worst"].items():
            slot = worst.setdefault(role, {})
            for figure, (value, device, at_ns, vcc) in entry.items():
                if figure not in slot or value > slot[figure][0]:
                    slot[figure] = (value, device, row, vcc)
    lines = []
    for role in ROLES:
        if role not in worst:
            raise ReportError(f"no headroom figures for {role}")
        cells = [role]
        for figure in ("vce", "veb", "vbc"):
            value, device, row, vcc = worst[role][figure]
            limit = headroom.LIMITS[figure]
            flag = "" if value <= limit else " (over)"
            where = f"{condition(row)}" + (f", VCC at {vcc:.2f} V" if ramp else "")
            cells.append(f"{value:.3f}{flag}, {device}, {where}, {row['deck']}")
        lines.append(cells)
    return worst, table(["device class", "VCE (limit 1.6 V)", "reverse VEB (limit 1.0 V)", "forward VBC (limit 0.45 V)"], lines)


def crossing_rows(rows):
    lines = []
    for row in rows:
        if row["ramp"]:
            continue
        source = row["crossing"]["lqs"]
        lines.append([condition(row), number(source["vce"]), number(source["vbc"]), row["deck"]])
    return table(["corner, temperature, VCC - VEE", "latch source VCE (V)", "latch source forward VBC (V)", "deck"], lines)


def range_rows(rows):
    lines = []
    for row in rows:
        if "error" in row:
            raise ReportError(f"{row['deck']}: {row['error']}")
        figures = {}
        for figure in ("vce", "veb", "vbc"):
            value, device, _, _ = max(entry[figure] for entry in row["worst"].values())
            figures[figure] = (value, device)
        nominal, tolerance = row["deck"].split("_")[1:3]
        cells = [f"{nominal.replace('p', '.')} V ± {tolerance} %", condition(row)]
        for figure in ("vce", "veb", "vbc"):
            value, device = figures[figure]
            flag = "" if value <= headroom.LIMITS[figure] else " (over)"
            cells.append(f"{value:.3f}{flag}, {device}")
        cells.append(row["deck"])
        lines.append(cells)
    return table(["range", "end", "worst VCE (V)", "worst reverse VEB (V)", "worst forward VBC (V)", "deck"], lines)


def design_toml(results, found):
    typical = {nx: pick(results["apd"], nx=nx, share_target_pct=design.SHARE_PCT, corner="typical", temperature=27, vcc=3.3) for nx in (1, 3)}
    lines = [
        f"# cross-coupled output stage, schematic design point; generated by {GENERATOR} (doc/supply.rst)",
        "",
        "vcc_v = 3.3",
        "vcc_tolerance_pct = 5",
        f"collector_swing_mv = {design.COLLECTOR_SWING_MV}",
        "vcs_flat_drop_v = 0.1",
        "level_resistor_drop_v = 0.6",
        f"off_on_share_pct = {design.SHARE_PCT}",
        f"vcc_minus_vtt_v_27c = {typical[1]['vcc_minus_vtt_v']:.3f}",
        "# slopes are of VTT and VREF with VCC held, positive when the rail rises with temperature",
        f"vtt_slope_mv_per_c = {found['typical']['vtt_mv_per_c']:.2f}",
        f"vref_below_vcc_v_27c = {typical[1]['vref_below_vcc_v']:.3f}",
        f"vref_slope_mv_per_c = {found['typical']['vref_mv_per_c']:.2f}",
        f"level2_follower_current_ua_p1 = {headroom.LEVEL2_FOLLOWER_UA}",
        f"level2_load_ohm_p1 = {1.6 / (headroom.LEVEL2_FOLLOWER_UA * 1e-6):.0f}",
    ]
    for nx in (1, 3):
        point = chain.derive(design.apd_point(nx))
        conv = chain.derive(design.conv_point(nx, 3.3))
        suffix = f"_p{nx}"
        lines += [
            "",
            f"nx{suffix} = {nx}",
            f"switch_current_ua{suffix} = {point['switch_current_ua']:.0f}",
            f"follower_current_ua{suffix} = {typical[nx]['on_ua']:.0f}",
            f"off_follower_current_ua{suffix} = {typical[nx]['off_ua']:.0f}",
            f"collector_ohm{suffix} = {point['collector_ohm']:.0f}",
            f"source_emitter_ohm{suffix} = {point['source_emitter_ohm']:.0f}",
            f"level_ohm{suffix} = {point['level_ohm']:.0f}",
            f"pulldown_emitter_ohm{suffix} = {point['pulldown_emitter_ohm']:.0f}",
            f"power_mw{suffix} = {typical[nx]['power_mw']:.3f}",
            f"conv_collector_ohm{suffix} = {conv['collector_ohm']:.0f}",
            f"conv_follower_ohm{suffix} = {conv['follower_ohm']:.0f}",
            f"conv_follower_current_ua{suffix} = {conv['follower_current_ua']:.0f}",
        ]
    (TECH / "design.toml").write_text("\n".join(lines) + "\n")


def replace(text, name, lines):
    begin = f".. generated by {GENERATOR}: {name}"
    end = f".. end of generated {name}"
    pattern = re.compile(re.escape(begin) + r"\n(?:.*?\n)?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise ReportError(f"no generated block {name!r} in {DOC.name}")
    return pattern.sub(lambda _: "\n".join([begin, ""] + lines + ["", end]), text)


def write(results, rows, ranges):
    found = slopes(results)
    gains, delays = delay_rows(results)
    switching, switching_table = headroom_rows(rows, ramp=False)
    _, ramp_table = headroom_rows(rows, ramp=True)
    text = DOC.read_text()
    blocks = {
        "design": design_rows(results),
        "shares": share_rows(results),
        "matrix p1": matrix_rows(results, 1),
        "matrix p3": matrix_rows(results, 3),
        "slopes": slope_rows(found),
        "window": window_rows(results),
        "delay": delays,
        "headroom": switching_table,
        "ramp": ramp_table,
        "crossing": crossing_rows(rows),
        "ranges": range_rows(ranges),
    }
    for name, lines in blocks.items():
        text = replace(text, name, lines)
    DOC.write_text(text)
    design_toml(results, found)
    return gains
