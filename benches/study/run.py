import json
import os
import sys
import time

from benches.study import chain, design, headroom, report
from ecl import spice
from ecl.paths import BUILD

RESULTS = BUILD / "study"
PARTS = ("sweep", "design", "window", "headroom", "ranges", "doc")


def key(variant, nx):
    return f"{variant}.p{nx}"


def run_sweep(workers):
    rows = {
        "points": spice.map_pool(design.explore_case, design.sweep_cases(), workers),
        "shares": spice.map_pool(design.share_case, design.share_cases(), workers),
    }
    save("sweep", rows)
    return rows


def run_design(workers):
    points = design.size_cells(design.BLOCK, design.VARIANTS)
    conditions = design.conditions()
    replica = spice.map_pool(
        design.replica_case, [(points["apd", 1], condition, "apd") for condition in conditions], workers
    )
    rails = {}
    for condition, row in zip(conditions, replica):
        if "error" in row:
            raise RuntimeError(f"{row['deck']}: no rails for this condition: {row['error']}")
        rails[condition] = {key: row[key] for key in ("vcc_minus_vtt_v", "vref_below_vcc_v")}
    others = [
        (variant, nx, points[variant, nx], condition, rails[condition], "apd")
        for variant, nx in design.CELLS
        if (variant, nx) != ("apd", 1)
        for condition in conditions
    ]
    dots = [
        (variant, nx, points[variant, nx], condition, rails[condition], both, "apd")
        for variant, nx in design.CELLS
        for both in (False, True)
        for condition in conditions
    ]
    results = {
        "block": design.BLOCK,
        "variants": {variant: dict(values, cap_ff={f"p{nx}": cap for nx, cap in values["cap_ff"].items()})
                     for variant, values in design.VARIANTS.items()},
        "points": {key(*cell): chain.derive(point) for cell, point in points.items()},
        "cells": replica + spice.map_pool(design.cell_case, others, workers),
        "dots": spice.map_pool(design.dot_case, dots, workers),
    }
    save("design", results)
    return results


def run_window(results, workers):
    rows = spice.map_pool(design.window_case, design.window_cases(results), workers)
    save("window", rows)
    return rows


def run_headroom(results, workers):
    rows = spice.map_pool(headroom.case, headroom.cases(results), workers)
    save("headroom", rows)
    return rows


def run_ranges(results, workers):
    rows = spice.map_pool(headroom.case, headroom.range_cases(results), workers)
    save("ranges", rows)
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
    workers = int(os.environ.get("STUDY_WORKERS", "4"))
    parts = arguments or list(PARTS)
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        raise SystemExit(f"unknown part {', '.join(unknown)}; parts are {', '.join(PARTS)}")
    started = time.monotonic()
    sweep = run_sweep(workers) if "sweep" in parts else load("sweep")
    results = run_design(workers) if "design" in parts else load("design")
    window = run_window(results, workers) if "window" in parts else load("window")
    rows = run_headroom(results, workers) if "headroom" in parts else load("headroom")
    ranges = run_ranges(results, workers) if "ranges" in parts else load("ranges")
    minutes = (time.monotonic() - started) / 60
    print(f"study parts {', '.join(parts)} took {minutes:.1f} min", flush=True)
    if "doc" in parts:
        report.write(sweep, results, window, rows, ranges)


if __name__ == "__main__":
    main(sys.argv[1:])
