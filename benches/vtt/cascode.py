import json
import sys

import numpy

from benches.vtt import measure, study
from ecl import design, spice

CORNER = "slow"
TEMPERATURE = -40
CURRENT_MA = 12.0
RUN = "vtt_cascode"
STEP_V = 0.01
BASE_STEP_V = 0.001


class CascodeError(RuntimeError):
    pass


def shunt_devices():
    """Nx of each shunt device of ecl_vtt, the HBTs between VTT and VEE"""
    found = []
    for line in study.CELL.read_text().splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[5] == "npn13G2" and fields[1] == "VTT" and fields[3] == "VEE":
            found.append(int(fields[6].removeprefix("Nx=")))
    if not found:
        raise CascodeError("no shunt devices in ecl_vtt")
    return found


def window():
    vcc = design.load().vcc_range()[0]
    return vcc, vcc - design.load().vtt_below_vcc(TEMPERATURE)


def deck():
    vcc, vtt = window()
    lines = [f"cascoded shunt at {CURRENT_MA:g} mA, {CORNER}, {TEMPERATURE} C, VTT {vtt:.4f} V, cascode base swept"]
    lines += spice.corner_lines(CORNER) + [f".temp {TEMPERATURE}"]
    lines += ["vvee vee 0 0", f"vvtt vtt 0 {vtt:.4f}", "vk k 0 0", "vsb sb 0 0.9"]
    for index, nx in enumerate(shunt_devices(), 1):
        lines.append(f"xqs{index} x sb 0 vee npn13G2 Nx={nx}")
        lines.append(f"xqk{index} vtt k x vee npn13G2 Nx={nx}")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        "let base = 0",
        f"while base le {vcc}",
        "alter vk dc = $&base",
        f"dc vsb 0.7 1.2 {BASE_STEP_V}",
        "let current_ma = -i(vvtt) * 1e3",
        "wrdata sweep.txt current_ma v(x) v(k)",
        f"let base = base + {STEP_V}",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def blocks(path):
    """one block of columns per cascode base voltage, as appended by wrdata"""
    header = ["v-sweep", "current_ma", "v(x)", "v(k)"]
    parts = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields == header:
            parts.append([])
        elif fields:
            if not parts:
                raise CascodeError(f"{path}: numbers before the first header")
            parts[-1].append(fields)
    if not parts:
        raise CascodeError(f"{path}: no sweep blocks")
    found = []
    for part in parts:
        try:
            data = numpy.array([[float(field) for field in fields] for fields in part])
        except ValueError:
            raise CascodeError(f"{path}: unreadable block") from None
        if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2 or not numpy.all(numpy.isfinite(data)):
            raise CascodeError(f"{path}: garbled block")
        found.append(data)
    return found


def at_current(data, current_ma, vtt):
    """device voltages where the pair carries the current, or None when it never does"""
    base, current, middle, cascode_base = data.T
    if current.max() < current_ma:
        return None
    index = int(numpy.flatnonzero(current >= current_ma)[0])
    if index == 0:
        raise CascodeError("the pair already carries the current at the lowest shunt base voltage")
    share = (current_ma - current[index - 1]) / (current[index] - current[index - 1])
    shunt_base = base[index - 1] + share * (base[index] - base[index - 1])
    node = middle[index - 1] + share * (middle[index] - middle[index - 1])
    k = float(cascode_base[0])
    return {
        "cascode_base_v": k,
        "shunt_base_v": float(shunt_base),
        "middle_v": float(node),
        "shunt_vbc_v": float(shunt_base - node),
        "cascode_vbc_v": float(k - vtt),
        "shunt_vce_v": float(node),
        "cascode_vce_v": float(vtt - node),
        "worse_vbc_v": float(max(shunt_base - node, k - vtt)),
    }


def main(arguments):
    if arguments:
        raise SystemExit("usage: python -m benches.vtt.cascode")
    vcc, vtt = window()
    spice.run(deck(), RUN)
    points = [at_current(data, CURRENT_MA, vtt) for data in blocks(spice.folder(RUN) / "sweep.txt")]
    carried = [point for point in points if point is not None]
    if not carried:
        raise CascodeError("the cascoded shunt never carries the current")
    best = measure.worst(carried, "worse_vbc_v", largest=False)
    result = {
        "run": RUN,
        "corner": CORNER,
        "temperature": TEMPERATURE,
        "vcc": vcc,
        "vtt_v": vtt,
        "current_ma": CURRENT_MA,
        "shunt_nx": shunt_devices(),
        "bases_swept": len(points),
        "bases_carrying": len(carried),
        "best": best,
        "points": carried,
    }
    study.RESULTS.mkdir(parents=True, exist_ok=True)
    (study.RESULTS / "cascode.json").write_text(json.dumps(result, indent=1) + "\n")
    print(
        f"{CORNER} {TEMPERATURE} C, VCC {vcc} V, VTT {vtt:.4f} V, {CURRENT_MA:g} mA:"
        f" cascode base {carried[0]['cascode_base_v']:.2f} to {carried[-1]['cascode_base_v']:.2f} V carries the current"
    )
    print(
        f"best cascode base {best['cascode_base_v']:.2f} V: forward VBC {best['shunt_vbc_v']:.3f} V on the shunt,"
        f" {best['cascode_vbc_v']:.3f} V on the cascode, middle node {best['middle_v']:.3f} V"
    )
    return result


if __name__ == "__main__":
    main(sys.argv[1:])
