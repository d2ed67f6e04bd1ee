import math
import re

from benches.study import design, headroom
from ecl.paths import ROOT, TECH

DOC = ROOT / "doc" / "supply.rst"
GENERATOR = "benches/study/run.py"
COMMAND = "$PYTHON_EXE -m benches.study.run"
PAPER_GAIN = {1: 1.7, 3: 1.3}
VARIANT_NAMES = {"apd": "plain (ecl_buf_apd)", "apdc": "capacitor (ecl_buf_apdc)"}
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


def typical(results, variant, nx):
    return pick(results["cells"], variant=variant, nx=nx, corner="typical", temperature=27, vcc=design.VCC)


def vref_of(row):
    return row["vcc"] - row["vref_below_vcc_v"]


# misses of the chosen cells


def cell_misses(results):
    """(cell row, text) for every window a chosen cell leaves at some condition"""
    found = []
    for row in results["cells"]:
        misses = design.cell_misses(row, vref_of(row) if "vref_below_vcc_v" in row else None)
        if (row["corner"], row["temperature"], row["vcc"]) == ("typical", 27, design.VCC) and "error" not in row:
            misses += design.power_miss(row, row["nx"])
        found += [(row, text) for text in misses]
    for row in results["dots"]:
        found += [(row, text) for text in design.dot_misses(row)]
    return found


def window_groups(window):
    groups = {}
    for row in window:
        groups.setdefault((row["variant"], row["nx"], row["corner"], row["temperature"], row["vcc"]), []).append(row)
    return groups


def window_misses(results, window):
    found = []
    for (variant, nx, corner, temperature, vcc), items in sorted(window_groups(window).items()):
        rails = pick(results["cells"], variant="apd", nx=1, corner=corner, temperature=temperature, vcc=vcc)
        steps = [(item["vcc_minus_vtt_v"], bool(item.get("switches"))) for item in items]
        margin = design.window_margin_mv(rails["vcc_minus_vtt_v"], steps)
        if margin < design.WINDOW_MARGIN_MV:
            found.append((items[0], f"{margin:.0f} mV from a VCC - VTT step that did not switch"))
    return found


# tables


def sweep_rows(sweep):
    rows = []
    for row in sorted(sweep, key=lambda item: (item["nx"], item["cap_ff"], item["share_target_pct"],
                                               item["collector_swing_mv"], item["pulldown_ohm"])):
        values = [f"p{row['nx']}", row["share_target_pct"], row["collector_swing_mv"], row["pulldown_ohm"],
                  row["cap_ff"]]
        if "error" in row or not row.get("switches"):
            reason = row.get("error", "no switching")
            rows.append(values + [reason[:90]] + ["-"] * 10 + [row["deck"]])
            continue
        point = row["point"]
        misses = design.cell_misses(row) + design.power_miss(row, row["nx"])
        rows.append(
            values
            + [
                number(point["switch_current_ua"], 0),
                f"{number(row['on_ua'], 0)} / {number(row['off_ua'], 0)}",
                number(point["vcc_minus_vtt_v"]),
                number(row["power_mw"]),
                f"{number(row['dc_swing_mv'], 0)} / {number(row['plateau_swing_mv'], 0)}",
                number(row["pulldown_vbc_v"]),
                f"{number(row['pulldown_standby_ua'], 0)} / {number(row['pulldown_peak_ua'], 0)}",
                f"{number(row['delay_rise_ps'], 0)} / {number(row['delay_fall_ps'], 0)}",
                number(row["delay_ps"], 0),
                "; ".join(misses) or "none",
                row["deck"],
            ]
        )
    return table(
        ["point", "off/on target (%)", "collector swing (mV)", "R_D at 1.0 mW (ohm)", "C_D (fF)", "switch (uA)",
         "on / off follower (uA)", "VCC - VTT (V)", "power (mW)", "DC / settled swing (mV)", "pull-down VBC (V)",
         "pull-down standby / peak (uA)", "rise / fall (ps)", "delay (ps)", "misses at this condition", "deck"],
        rows,
    )


def rail_rows(results, found):
    plain = typical(results, "apd", 1)
    vtt_low = min(row["vcc"] - row["vcc_minus_vtt_v"] for row in results["cells"] if "vcc_minus_vtt_v" in row)
    vtt_high = max(row["vcc"] - row["vcc_minus_vtt_v"] for row in results["cells"] if "vcc_minus_vtt_v" in row)
    rows = [
        ["VEE", "0 V", "chip ground and substrate"],
        ["VCC", "3.4 V ± 5 % (3.23 to 3.57 V)", "chip supply"],
        ["VTT", f"VCC - {number(plain['vcc_minus_vtt_v'])} V at 27 °C (typical), rising "
                f"{number(found['typical']['vtt_mv_per_c'], 2)} mV/°C; VTT - VEE from {number(vtt_low)} to "
                f"{number(vtt_high)} V over the matrix",
         f"ecl_vtt, from a replica of the output stage that holds the off branch at {results['block']['share_pct']} % "
         f"of the on branch ({plain['deck']})"],
        ["VREF", f"VCC - {number(plain['vref_below_vcc_v'])} V at 27 °C (typical), rising "
                 f"{number(found['typical']['vref_mv_per_c'], 2)} mV/°C",
         "ecl_bias, at the settled mid-swing of the plain 1.0 mW buffer"],
        ["VCS", "VEE + VBE + 0.1 V", "ecl_bias, a replica VBE at the tail current plus a flat 0.1 V drop"],
    ]
    return table(["rail", "value", "made by"], rows)


def share_rows(rows):
    lines = []
    for row in rows:
        label = f"{row['share_target_pct']} %, R_D {row['pulldown_ohm']} ohm, {condition(row)}"
        if "error" in row:
            lines.append([label, "error: " + row["error"][:80], "-", "-", "-", "-", row["deck"]])
            continue
        dot, replica = row["dot"], row["replica"]
        if "error" in dot:
            lines.append([label, number(replica["vcc_minus_vtt_v"]), "error: " + dot["error"][:80], "-", "-", "-",
                          row["deck"]])
            continue
        lines.append([
            label,
            number(replica["vcc_minus_vtt_v"]),
            number(replica["vcc"] - replica["vcc_minus_vtt_v"]),
            f"{number(dot['dc_swing_mv'], 0)} / {number(dot['plateau_swing_mv'], 0)}",
            f"{dot['plateau_offset_pct']:+.1f}",
            "; ".join(design.dot_misses(dot)) or "none",
            f"{replica['deck']}, {row['deck']}",
        ])
    return table(["share, plain R_D, condition", "VCC - VTT (V)", "VTT - VEE (V)", "dotted DC / settled swing (mV)",
                  "dotted VREF offset (%)", "misses", "decks"], lines)


def design_rows(results):
    rows = []
    for variant, nx in design.CELLS:
        point = results["points"][f"{variant}.p{nx}"]
        row = typical(results, variant, nx)
        rows.append(
            [
                f"{variant}.p{nx}",
                nx,
                number(point["switch_current_ua"], 1),
                number(point["collector_swing_mv"], 1),
                number(point["collector_ohm"], 0),
                number(point["pulldown_emitter_ohm"], 0),
                number(point["speedup_cap_ff"], 0),
                f"{number(row['on_ua'], 1)} / {number(row['off_ua'], 1)}",
                number(row["off_on_pct"], 1),
                number(row["vcc_minus_vtt_v"]),
                number(row["power_mw"]),
                f"{number(row['pulldown_standby_ua'], 0)} / {number(row['pulldown_peak_ua'], 0)}",
                f"{number(row['delay_rise_ps'], 0)} / {number(row['delay_fall_ps'], 0)} / {number(row['delay_ps'], 0)}",
                number(row["diff_delay_ps"], 0),
                row["deck"],
            ]
        )
    return table(
        ["cell", "Nx", "switch (uA)", "collector swing (mV)", "collector (ohm)", "R_D (ohm)", "C_D (fF)",
         "on / off follower (uA)", "off/on (%)", "VCC - VTT (V)", "power (mW)", "pull-down standby / peak (uA)",
         "rise / fall / mean delay at VREF (ps)", "differential delay (ps)", "deck"],
        rows,
    )


def matrix_rows(results, variant, nx):
    rows = []
    for corner, temperature, vcc in design.conditions():
        row = [item for item in results["cells"] if item["variant"] == variant and item["nx"] == nx
               and item["corner"] == corner and item["temperature"] == temperature and item["vcc"] == vcc]
        if len(row) != 1:
            raise ReportError(f"missing design result {variant}.p{nx} {corner} {temperature} {vcc}")
        row = row[0]
        label = condition(row)
        if "error" in row:
            rows.append([label, "error: " + row["error"][:80]] + ["-"] * 11 + [row["deck"]])
            continue
        if not row["switches"]:
            rows.append([label, number(row["vcc_minus_vtt_v"]), "no switching"] + ["-"] * 10 + [row["deck"]])
            continue
        reference = vref_of(row)
        fast_middle = (row["fast_high_v"] + row["fast_low_v"]) / 2
        plateau_middle = (row["plateau_high_v"] + row["plateau_low_v"]) / 2
        dc_middle = (row["dc_high_v"] + row["dc_low_v"]) / 2
        rows.append(
            [
                label,
                number(row["vcc_minus_vtt_v"]),
                number(row["off_on_pct"], 1),
                number(vcc - row["plateau_high_v"]),
                number(vcc - row["plateau_low_v"]),
                f"{number(row['dc_swing_mv'], 0)} / {number(row['plateau_swing_mv'], 0)}",
                number(row["fast_swing_mv"], 0),
                number(row["pulldown_vbc_v"]),
                f"{number(row['pulldown_standby_ua'], 0)} / {number(row['pulldown_peak_ua'], 0)}",
                number(row["vref_below_vcc_v"]),
                f"{offset_pct(plateau_middle, reference, row['plateau_swing_mv']):+.1f} / "
                f"{offset_pct(dc_middle, reference, row['dc_swing_mv']):+.1f} / "
                f"{offset_pct(fast_middle, reference, row['plateau_swing_mv']):+.1f}",
                f"{number(row['delay_rise_ps'], 0)} / {number(row['delay_fall_ps'], 0)}",
                number(row["delay_ps"], 0),
                row["deck"],
            ]
        )
    return table(
        ["corner, temperature, VCC - VEE", "VCC - VTT (V)", "off/on (%)", "settled high, below VCC (V)",
         "settled low, below VCC (V)", "DC / settled swing (mV)", "150 ps swing (mV)", "pull-down VBC (V)",
         "pull-down standby / peak (uA)", "VREF below VCC (V)", "VREF offset from settled / DC / 150 ps mid (%)",
         "rise / fall (ps)", "delay (ps)", "deck"],
        rows,
    )


def dot_rows(results):
    groups = {}
    for row in results["dots"]:
        groups.setdefault((row["variant"], row["nx"], row["both"]), []).append(row)
    rows = []
    for (variant, nx, both), items in sorted(groups.items()):
        label = f"{variant}.p{nx}, {'both inputs' if both else 'one input'} high"
        failed = [item for item in items if "error" in item]
        if failed:
            rows.append([label, "error: " + failed[0]["error"][:80], "-", "-", "-", failed[0]["deck"]])
            continue
        cells = [label]
        for key, digits, unit in (("dc_swing_mv", 0, ""), ("plateau_swing_mv", 0, ""), ("dc_offset_pct", 1, "+"),
                                  ("plateau_offset_pct", 1, "+")):
            low = min(items, key=lambda item: item[key])
            high = max(items, key=lambda item: item[key])
            cells.append(f"{low[key]:{unit}.{digits}f} ({condition(low)}) to {high[key]:{unit}.{digits}f} "
                         f"({condition(high)})")
        misses = sum(1 for item in items if design.dot_misses(item))
        cells.append(f"{misses} of {len(items)}")
        rows.append(cells)
    return table(
        ["dotted output", "DC swing (mV)", "settled swing (mV)", "VREF offset from DC mid (%)",
         "VREF offset from settled mid (%)", "conditions with a miss"],
        rows,
    )


def slopes(results):
    found = {}
    for corner in design.CORNERS:
        cold = pick(results["cells"], variant="apd", nx=1, corner=corner, temperature=-40, vcc=design.VCC)
        hot = pick(results["cells"], variant="apd", nx=1, corner=corner, temperature=125, vcc=design.VCC)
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
    return table(["corner", "VTT slope (mV/C)", "VREF slope (mV/C)", "decks (-40 and 125 C, 3.4 V)"], rows)


def window_rows(results, window):
    rows = []
    for (variant, nx, corner, temperature, vcc), items in sorted(window_groups(window).items()):
        items.sort(key=lambda item: item["vcc_minus_vtt_v"])
        stopped = [item["vcc_minus_vtt_v"] for item in items if not item.get("switches")]
        working = [item["vcc_minus_vtt_v"] for item in items if item.get("switches")]
        rails = pick(results["cells"], variant="apd", nx=1, corner=corner, temperature=temperature, vcc=vcc)
        steps = [(item["vcc_minus_vtt_v"], bool(item.get("switches"))) for item in items]
        margin = design.window_margin_mv(rails["vcc_minus_vtt_v"], steps)
        rows.append(
            [
                f"{variant}.p{nx}, {corner}, {temperature} C, {vcc} V",
                ", ".join(f"{value:.2f}" for value in stopped) or "none",
                f"{min(working):.2f} to {max(working):.2f}" if working else "none",
                number(rails["vcc_minus_vtt_v"]),
                "no stop in the sweep" if math.isinf(margin) else number(margin, 0),
                f"{items[0]['deck']} to {items[-1]['deck']}",
            ]
        )
    return table(
        ["cell, corner, temperature, VCC - VEE", "no switching at VCC - VTT (V)", "switching from, to (V)",
         "design VCC - VTT (V)", "margin to the nearest stopped step (mV)", "decks"],
        rows,
    )


def load_baseline():
    from benches.study import baseline

    try:
        return {nx: baseline.chosen(f"p{nx}") for nx in (1, 3)}
    except baseline.BaselineError as error:
        raise ReportError(f"no conventional baseline for the ratios: {error}") from None


def gains(results, conv):
    found = {}
    for variant in design.VARIANTS:
        for nx in (1, 3):
            row = typical(results, variant, nx)
            if not row.get("switches") or row["delay_ps"] <= 0:
                raise ReportError(f"{row['deck']}: no delay for the ratio")
            found[variant, nx] = conv[nx]["delay_ps"] / row["delay_ps"]
    return found


def delay_rows(results, conv, found):
    rows = []
    for nx in (1, 3):
        for variant in design.VARIANTS:
            row = typical(results, variant, nx)
            base = conv[nx]
            rows.append(
                [
                    f"p{nx}, {VARIANT_NAMES[variant]}",
                    f"{number(base['power_mw'])} / {number(row['power_mw'])}",
                    f"{number(base['dc_swing_mv'], 0)} / {number(row['dc_swing_mv'], 0)}",
                    f"{number(base['delay_rise_ps'], 0)} / {number(base['delay_fall_ps'], 0)}",
                    f"{number(row['delay_rise_ps'], 0)} / {number(row['delay_fall_ps'], 0)}",
                    f"{number(base['delay_ps'], 0)} / {number(row['delay_ps'], 0)}",
                    number(found[variant, nx], 2),
                    PAPER_GAIN[nx],
                    f"{base['run']}, {row['deck']}",
                ]
            )
    return table(
        ["point, cross-coupled variant", "power, conventional / cross-coupled (mW)", "DC swing (mV)",
         "conventional rise / fall (ps)", "cross-coupled rise / fall (ps)", "mean delay (ps)", "ratio",
         "paper", "decks"],
        rows,
    )


def miss_rows(misses):
    if not misses:
        return ["No chosen cell leaves a window at any condition of the matrix."]
    rows = [[row["deck"], text] for row, text in misses]
    return table(["deck", "miss"], rows)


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
        if "error" in row:
            raise ReportError(f"{row['deck']}: {row['error']}")
        cells = [condition(row)]
        for device in headroom.LATCH_SOURCES:
            source = row["crossing"][device]
            cells += [number(source["vce"]), number(source["vbc"])]
        lines.append(cells + [row["deck"]])
    return table(["corner, temperature, VCC - VEE", "latch source VCE (V)", "latch source forward VBC (V)",
                  "twin latch source VCE (V)", "twin latch source forward VBC (V)", "deck"], lines)


def ramp_source_rows(rows):
    lines = []
    for row in rows:
        if not row["ramp"]:
            continue
        if "error" in row:
            raise ReportError(f"{row['deck']}: {row['error']}")
        cells = [condition(row)]
        for device in headroom.LATCH_SOURCES:
            source = row["ramp_sources"][device]
            flag = "" if source["vbc"] <= headroom.LIMITS["vbc"] else " (over)"
            cells.append(f"{source['vbc']:.3f}{flag} at VCC {source['vbc_vcc']:.2f} V")
        lines.append(cells + [row["deck"]])
    return table(["corner, temperature, final VCC - VEE", "latch source forward VBC during the ramp",
                  "twin latch source forward VBC during the ramp", "deck"], lines)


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


# tech/design.toml


def toml_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def stage_table(results, variant, nx, extra=None):
    point = results["points"][f"{variant}.p{nx}"]
    row = typical(results, variant, nx)
    values = {
        "nx": nx,
        "switch_current_ua": round(point["switch_current_ua"], 2),
        "collector_swing_mv": round(point["collector_swing_mv"], 2),
        "collector_ohm": round(point["collector_ohm"], 1),
        "source_emitter_ohm": round(point["source_emitter_ohm"], 1),
        "level_ohm": round(point["level_ohm"], 1),
        "power_mw": round(row["power_mw"], 4),
        "pulldown_emitter_ohm": round(point["pulldown_emitter_ohm"], 1),
        "speedup_cap_ff": round(float(point["speedup_cap_ff"]), 1),
        "follower_current_ua": round(row["on_ua"], 2),
        "off_follower_current_ua": round(row["off_ua"], 2),
        "bleed_ohm": round(float(point.get("bleed_ohm", 0)), 1),
        "pulldown_standby_ua": round(row["pulldown_standby_ua"], 1),
        "pulldown_peak_ua": round(row["pulldown_peak_ua"], 1),
        "delay_rise_ps": round(row["delay_rise_ps"], 1),
        "delay_fall_ps": round(row["delay_fall_ps"], 1),
        "delay_ps": round(row["delay_ps"], 1),
    }
    values.update(extra or {})
    return values


def design_toml(results, found, conv, path=None):
    cold = {corner: item for corner, item in found.items()}
    plain = typical(results, "apd", 1)
    tables = {
        "supply": {"vcc_v": design.VCC, "tolerance_pct": 5},
        "block": {
            "off_on_share_pct": results["block"]["share_pct"],
            "vcc_minus_vtt_v_27c": round(plain["vcc_minus_vtt_v"], 4),
            "vtt_slope_mv_per_c": round(cold["typical"]["vtt_mv_per_c"], 3),
            "vref_below_vcc_v_27c": round(plain["vref_below_vcc_v"], 4),
            "vref_slope_mv_per_c": round(cold["typical"]["vref_mv_per_c"], 3),
            "vcs_flat_drop_v": results["points"]["apd.p1"]["vcs_flat_drop_v"],
            "level_resistor_drop_v": results["points"]["apd.p1"]["level_resistor_drop_v"],
        },
        "latch": {
            "level2_follower_current_ua_p1": headroom.LEVEL2_FOLLOWER_UA,
            "level2_load_ohm_p1": round(1.6 / (headroom.LEVEL2_FOLLOWER_UA * 1e-6)),
        },
    }
    for variant, nx in design.CELLS:
        tables[f"{variant}.p{nx}"] = stage_table(results, variant, nx)
    for nx in (1, 3):
        entry = conv[nx]
        keys = ("nx", "switch_current_ua", "collector_swing_mv", "collector_ohm", "source_emitter_ohm", "level_ohm",
                "power_mw", "follower_ohm", "follower_current_ua", "delay_rise_ps", "delay_fall_ps", "delay_ps")
        tables[f"conv.p{nx}"] = {key: entry[key] if key == "nx" else round(entry[key], 4) for key in keys}
    lines = [
        f"# design point of the cross-coupled and conventional stages; generated by {COMMAND} (doc/supply.rst)",
        "# schematic figures at typical, 27 C, 3.4 V; slopes are of VTT and VREF with VCC held,",
        "# positive when the rail rises with temperature; the conventional tables come from build/study/baseline.json",
    ]
    for name, values in tables.items():
        lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in values.items()]
    (path or TECH / "design.toml").write_text("\n".join(lines) + "\n")


def replace(text, name, lines):
    begin = f".. generated by {GENERATOR}: {name}"
    end = f".. end of generated {name}"
    pattern = re.compile(re.escape(begin) + r"\n(?:.*?\n)?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise ReportError(f"no generated block {name!r} in {DOC.name}")
    return pattern.sub(lambda _: "\n".join([begin, ""] + lines + ["", end]), text)


def write(sweep, results, window, rows, ranges):
    conv = load_baseline()
    found = slopes(results)
    ratio = gains(results, conv)
    _, switching_table = headroom_rows(rows, ramp=False)
    _, ramp_table = headroom_rows(rows, ramp=True)
    misses = cell_misses(results) + window_misses(results, window)
    text = DOC.read_text()
    blocks = {
        "sweep": sweep_rows(sweep["points"]),
        "shares": share_rows(sweep["shares"]),
        "rails": rail_rows(results, found),
        "design": design_rows(results),
        "matrix apd p1": matrix_rows(results, "apd", 1),
        "matrix apd p3": matrix_rows(results, "apd", 3),
        "matrix apdc p1": matrix_rows(results, "apdc", 1),
        "matrix apdc p3": matrix_rows(results, "apdc", 3),
        "dotted": dot_rows(results),
        "slopes": slope_rows(found),
        "window": window_rows(results, window),
        "misses": miss_rows(misses),
        "delay": delay_rows(results, conv, ratio),
        "headroom": switching_table,
        "ramp": ramp_table,
        "ramp sources": ramp_source_rows(rows),
        "crossing": crossing_rows(rows),
        "ranges": range_rows(ranges),
    }
    for name, lines in blocks.items():
        text = replace(text, name, lines)
    DOC.write_text(text)
    design_toml(results, found, conv)
    return ratio, misses
