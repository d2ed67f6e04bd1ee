import json
import math
import os
import sys

from benches.study import chain, design, report
from ecl import spice
from ecl.design import STAGE_KEYS
from ecl.paths import BUILD

RESULT = BUILD / "study" / "baseline.json"
COMMAND = "python -m benches.study.baseline"

VCC = 3.4
POWER_MW = {1: 1.0, 3: 3.0}
POWER_WINDOW_PCT = 5
SWING_MV = 280
SWING_TOLERANCE_MV = 5
SWING_WINDOW_MV = (250, 350)
SWITCH_SHARES_PCT = (20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70)
REFINE_PCT = 2.5

# sizing loop: stop when power and swing are this close, or after this many runs
POWER_CLOSE_PCT = 0.5
SWING_CLOSE_MV = 2
SIZING_RUNS = 4

CORNERS = ("typical", "slow")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (3.23, 3.4, 3.57)

CHOSEN_KEYS = STAGE_KEYS + ("follower_ohm", "follower_current_ua")
FIGURE_KEYS = ("delay_rise_ps", "delay_fall_ps", "delay_ps", "power_mw", "dc_swing_mv")


class BaselineError(RuntimeError):
    pass


def first_split(nx, share_pct, swing_mv):
    total_ua = POWER_MW[nx] / VCC * 1e3
    switch_ua = total_ua * share_pct / 100
    follower_ua = (total_ua - switch_ua) / 2
    level = VCC - chain.vbe(follower_ua / nx) - swing_mv * 0.5e-3
    return {
        "switch_current_ua": round(switch_ua, 2),
        "collector_swing_mv": swing_mv + 10,
        "follower_ohm": level / (follower_ua * 1e-6),
        "follower_current_ua": follower_ua,
    }


def size(case):
    """resize the followers and the collector swing until power and DC swing meet their targets"""
    nx, share_pct, swing_mv = case
    split = first_split(nx, share_pct, swing_mv)
    target_ua = POWER_MW[nx] / VCC * 1e3
    runs = []
    for step in range(SIZING_RUNS):
        name = design.tag("base", f"p{nx}", f"s{share_pct}", f"w{swing_mv}", f"r{step}")
        row = design.conv_case((nx, "typical", 27, VCC, split, name))
        runs.append(name)
        if "error" in row:
            break
        power_off = 100 * abs(row["power_mw"] / POWER_MW[nx] - 1)
        swing_off = row["dc_swing_mv"] - swing_mv
        if power_off <= POWER_CLOSE_PCT and abs(swing_off) <= SWING_CLOSE_MV:
            break
        followers_ua = row["supply_ua"] - split["switch_current_ua"]
        wanted_ua = target_ua - split["switch_current_ua"]
        split = dict(split)
        split["follower_ohm"] *= followers_ua / wanted_ua
        split["follower_current_ua"] = wanted_ua / 2
        split["collector_swing_mv"] = round(split["collector_swing_mv"] - swing_off, 2)
    row.update({"switch_share_pct": share_pct, "swing_target_mv": swing_mv, "sizing_runs": runs})
    return row


def fits(row, nx, swing_mv):
    if row.get("nx") != nx or "error" in row or not row.get("switches"):
        return False
    power_off = 100 * abs(row["power_mw"] / POWER_MW[nx] - 1)
    swing = row["dc_swing_mv"]
    if power_off > POWER_WINDOW_PCT or abs(swing - swing_mv) > SWING_TOLERANCE_MV:
        return False
    return SWING_WINDOW_MV[0] <= swing <= SWING_WINDOW_MV[1]


def choose(rows, nx, swing_mv=SWING_MV):
    found = [row for row in rows if fits(row, nx, swing_mv)]
    if not found:
        raise BaselineError(f"no split at {POWER_MW[nx]} mW and {swing_mv} mV switches inside the windows")
    best = min(found, key=lambda row: row["delay_ps"])
    chosen = {key: best[key] for key in CHOSEN_KEYS + FIGURE_KEYS}
    chosen["run"] = best["deck"]
    return chosen


def chosen(power, path=None):
    path = path or RESULT
    data = load(path)
    table = data.get("chosen") if isinstance(data, dict) else None
    entry = table.get(power) if isinstance(table, dict) else None
    if not isinstance(entry, dict):
        raise BaselineError(f"{path}: no chosen split for {power}")
    for key in CHOSEN_KEYS + FIGURE_KEYS:
        value = entry.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BaselineError(f"{path}: chosen {power} has no number {key}")
    if not isinstance(entry.get("run"), str):
        raise BaselineError(f"{path}: chosen {power} names no run")
    return entry


def check_cases(picked):
    cases = []
    for nx in POWER_MW:
        split = picked[f"p{nx}"]
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                for vcc in SUPPLIES:
                    cases.append((nx, corner, temperature, vcc, split))
    return cases


def save(data, path=None):
    path = path or RESULT
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = json.dumps(data, indent=1).split("\n")
    # the command goes on the first line
    path.write_text("\n".join(["{" + lines[1].strip()] + lines[2:]) + "\n")


def run(workers, swing_mv=SWING_MV):
    sweep = spice.map_pool(size, [(nx, share, swing_mv) for nx in POWER_MW for share in SWITCH_SHARES_PCT], workers)

    # halve the step on both sides of each coarse optimum
    finer = []
    for nx in POWER_MW:
        best = next(row for row in sweep if row["deck"] == choose(sweep, nx, swing_mv)["run"])
        for share in (best["switch_share_pct"] - REFINE_PCT, best["switch_share_pct"] + REFINE_PCT):
            if share > 0 and share not in SWITCH_SHARES_PCT:
                finer.append((nx, share, swing_mv))
    sweep += spice.map_pool(size, finer, workers)
    sweep.sort(key=lambda row: (row["nx"], row["switch_share_pct"]))
    picked = {f"p{nx}": choose(sweep, nx, swing_mv) for nx in POWER_MW}
    corners = spice.map_pool(design.conv_case, check_cases(picked), workers)
    data = {
        "generated_by": COMMAND,
        "vcc_v": VCC,
        "swing_target_mv": swing_mv,
        "swing_tolerance_mv": SWING_TOLERANCE_MV,
        "power_window_pct": POWER_WINDOW_PCT,
        "chosen": picked,
        "sweep": sweep,
        "corners": corners,
    }
    save(data)
    return data


def number(value, digits=0):
    return f"{value:.{digits}f}"


def sweep_rows(data):
    rows = []
    for row in data["sweep"]:
        chosen = row["deck"] == data["chosen"][f"p{row['nx']}"]["run"]
        cells = [f"p{row['nx']}", f"{row['switch_share_pct']:g}"]
        if "error" in row:
            rows.append(cells + ["", "", "", "", "", "", "", "", "", "error: " + row["error"], row["deck"]])
            continue
        rows.append(
            cells
            + [
                number(row["switch_current_ua"]),
                number(row["follower_current_ua"]),
                number(row["follower_ohm"]),
                number(row["collector_swing_mv"]),
                number(row["power_mw"], 3),
                number(row["dc_swing_mv"]),
                f"{number(row['delay_rise_ps'])}, {number(row['delay_fall_ps'])}",
                number(row["delay_ps"], 1),
                number(row["diff_delay_ps"], 1),
                "chosen" if chosen else "",
                row["deck"],
            ]
        )
    return report.table(
        [
            "point",
            "switch share (%)",
            "switch (uA)",
            "follower, mean of two (uA)",
            "follower resistor (ohm)",
            "collector swing (mV)",
            "power (mW)",
            "DC swing (mV)",
            "rise, fall at VREF (ps)",
            "mean at VREF (ps)",
            "mean at y - yn (ps)",
            "note",
            "run",
        ],
        rows,
    )


def corner_rows(data):
    rows = []
    for row in data["corners"]:
        where = f"p{row['nx']}, {report.condition(row)}"
        if "error" in row or not row.get("switches"):
            rows.append([where, "no", "", "", "", row["deck"]])
            continue
        rows.append(
            [
                where,
                "yes",
                number(row["dc_swing_mv"]),
                number(row["power_mw"], 3),
                f"{number(row['delay_rise_ps'])}, {number(row['delay_fall_ps'])}, {number(row['delay_ps'])}",
                row["deck"],
            ]
        )
    return report.table(
        ["point, corner, temperature, VCC - VEE", "switches", "DC swing (mV)", "power (mW)",
         "rise, fall, mean at VREF (ps)", "run"],
        rows,
    )


def paragraph(data):
    swing = data["swing_target_mv"]
    method = [
        f"The conventional buffer was sized by ``{COMMAND}`` at {VCC} V, typical, 27 °C, with FI/FO = 3 and 0.3 pF on "
        f"each output. Each split gives the current switch a share of the current drawn from VCC at 1.0 or 3.0 mW and "
        f"the two followers (rppd resistors to VEE) the rest. The follower resistors and the collector swing were "
        f"resized in up to {SIZING_RUNS} runs until the power was within {POWER_CLOSE_PCT} % of its point and the DC "
        f"output swing within {SWING_CLOSE_MV} mV of {swing} mV, and the first table gives the last run of each split. "
        f"A split is taken only within {POWER_WINDOW_PCT} % of its power and {SWING_TOLERANCE_MV} mV of {swing} mV. "
        f"Each chain gets a VREF at its own DC mid-swing. The delays are single-ended, from the input of stage 3 "
        f"crossing VREF to its output crossing VREF, named for the output edge, and the mean delay at the y - yn "
        f"crossings is given beside them. The split of the earlier study (147 uA in the switch at 1.0 mW) is the "
        f"50 % row.",
    ]
    found = []
    for power in ("p1", "p3"):
        pick = data["chosen"][power]
        found.append(
            f"At {power[1:]}.0 mW the fastest split has {number(pick['switch_current_ua'])} uA in the switch and "
            f"{number(pick['follower_current_ua'])} uA in each follower on average ({number(pick['follower_ohm'])} ohm), with "
            f"{number(pick['delay_rise_ps'])} ps rising, {number(pick['delay_fall_ps'])} ps falling and "
            f"{number(pick['delay_ps'], 1)} ps mean at {number(pick['power_mw'], 3)} mW and "
            f"{number(pick['dc_swing_mv'])} mV (run {pick['run']})."
        )
        near = [row for row in data["sweep"] if fits(row, int(power[1:]), swing) and row["delay_ps"] - pick["delay_ps"] <= 1]
        shares = sorted(row["switch_share_pct"] for row in near)
        found.append(
            f"The splits run from {shares[0]:g} to {shares[-1]:g} % are within 1 ps of it, so the optimum is flat "
            f"({', '.join(row['deck'] for row in near)})."
            if len(shares) > 1 else "No other split is within 1 ps of it."
        )
    if any("error" in row for row in data["sweep"]):
        found.append("A split without figures gave no timed chain, for the reason in its note.")
    stuck = [row["deck"] for row in data["corners"] if "error" in row or not row.get("switches")]
    if stuck:
        found.append("The chosen splits did not switch in " + ", ".join(stuck) + ".")
    else:
        found.append(
            "Both chosen splits switch at both corners, at -40, 27 and 125 °C and at 3.23, 3.4 and 3.57 V "
            "(second table), with the resistors held and VREF at the DC mid-swing of each run."
        )
    return [" ".join(method), "", " ".join(found)]


def write_doc(data):
    lines = paragraph(data) + [""] + sweep_rows(data) + [""] + corner_rows(data)
    text = report.replace(report.DOC.read_text(), "baseline", lines)
    report.DOC.write_text(text)


def load(path=None):
    path = path or RESULT
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise BaselineError(f"{path}: no such file; run {COMMAND}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BaselineError(f"{path}: {error}") from None


def main(arguments):
    workers = min(2, int(os.environ.get("STUDY_WORKERS", "2")))
    if arguments == ["doc"]:
        data = load()
    else:
        swing = int(arguments[0]) if arguments else SWING_MV
        data = run(workers, swing)
    for power in ("p1", "p3"):
        chosen(power)
    write_doc(data)


if __name__ == "__main__":
    main(sys.argv[1:])
