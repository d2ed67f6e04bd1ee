import json
import os
import sys

from benches.study import design, headroom, report
from ecl import spice
from ecl.paths import BUILD

RESULTS = BUILD / "study"


def run_design(workers):
    apd, window, conv = design.cases()
    results = {
        "apd": spice.map_pool(design.apd_case, apd, workers),
        "conv": spice.map_pool(design.conv_case, conv, workers),
        "window": spice.map_pool(design.window_case, window, workers),
    }
    save("design", results)
    return results


def headroom_case(case):
    condition, name, ramp = case
    row = {key: condition[key] for key in ("corner", "temperature", "vcc")}
    row.update({"deck": name, "ramp": ramp})
    try:
        row.update(headroom.run(condition, name, ramp))
    except RuntimeError as error:
        row["error"] = str(error)
    return row


def headroom_cases(results):
    cases = []
    for row in results["apd"]:
        if row["nx"] != 1 or row["share_target_pct"] != design.SHARE_PCT or row["vcc"] == 3.3:
            continue
        if "error" in row:
            raise RuntimeError(f"{row['deck']}: no design point for the headroom bench: {row['error']}")
        condition = {
            "point": design.apd_point(1),
            "corner": row["corner"],
            "temperature": row["temperature"],
            "vcc": row["vcc"],
            "vcc_minus_vtt": row["vcc_minus_vtt_v"],
            "high_below_vcc": row["vcc"] - row["dc_high_v"],
            "low_below_vcc": row["vcc"] - row["dc_low_v"],
            "vref_below_vcc": row["vref_below_vcc_v"],
        }
        for ramp in (False, True):
            name = design.tag("headroom", "ramp" if ramp else "switching", row["corner"], row["temperature"], row["vcc"])
            cases.append((condition, name, ramp))
    return cases


RANGES = ((3.3, 5), (3.5, 5), (3.4, 5))


def range_cases(results):
    # the tightest low-supply case is cold, the tightest high-supply case hot
    cases = []
    for nominal, tolerance in RANGES:
        for end, temperature in ((1 - tolerance / 100, -40), (1 + tolerance / 100, 125)):
            vcc = round(nominal * end, 3)
            for corner in design.CORNERS:
                row = [item for item in results["apd"] if item["nx"] == 1 and item["share_target_pct"] == design.SHARE_PCT
                       and item["corner"] == corner and item["temperature"] == temperature and item["vcc"] == 3.3][0]
                condition = {
                    "point": design.apd_point(1),
                    "corner": corner,
                    "temperature": temperature,
                    "vcc": vcc,
                    "vcc_minus_vtt": row["vcc_minus_vtt_v"],
                    "high_below_vcc": 3.3 - row["dc_high_v"],
                    "low_below_vcc": 3.3 - row["dc_low_v"],
                    "vref_below_vcc": row["vref_below_vcc_v"],
                }
                name = design.tag("range", nominal, tolerance, corner, temperature, vcc)
                cases.append((condition, name, False))
    return cases


def run_ranges(results, workers):
    rows = spice.map_pool(headroom_case, range_cases(results), workers)
    save("ranges", rows)
    return rows


def run_headroom(results, workers):
    rows = spice.map_pool(headroom_case, headroom_cases(results), workers)
    save("headroom", rows)
    return rows


def save(part, results):
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{part}.json").write_text(json.dumps(results, indent=1))


def load(part):
    path = RESULTS / f"{part}.json"
    if not path.is_file():
        raise RuntimeError(f"no results at {path}; run that part first")
    return json.loads(path.read_text())


def main(arguments):
    workers = int(os.environ.get("STUDY_WORKERS", "3"))
    parts = arguments or ["design", "headroom", "ranges", "doc"]
    results = run_design(workers) if "design" in parts else load("design")
    rows = run_headroom(results, workers) if "headroom" in parts else load("headroom")
    ranges = run_ranges(results, workers) if "ranges" in parts else load("ranges")
    if "doc" in parts:
        report.write(results, rows, ranges)


if __name__ == "__main__":
    main(sys.argv[1:])
