import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy

from ecl.paths import BUILD

RUNS = BUILD / "spice"
KIT = "ihp-sg13g2"

CORNERS = {
    "typical": ("hbt_typ", "res_typ", "cap_typ"),
    "slow": ("hbt_wcs", "res_wcs", "cap_wcs"),
}

# per-point and whole-analysis iteration counts; a run that needs more fails
ITERATIONS = {"itl1": 400, "itl2": 200, "itl4": 50, "itl6": 100}

# guards against a hung process only, never the intended limit
HANG_SECONDS = 1800

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)")
ERRORS = re.compile(r"\berror\b|failed!|timestep too small|aborted|no convergence", re.I)


class SpiceError(RuntimeError):
    pass


def corner_lines(corner):
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}")
    hbt, res, cap = CORNERS[corner]
    return [
        f".lib cornerHBT.lib {hbt}",
        f".lib cornerRES.lib {res}",
        f".lib cornerCAP.lib {cap}",
    ]


def options_line(iterations=None):
    counts = dict(ITERATIONS)
    counts.update(iterations or {})
    return ".options " + " ".join(f"{key}={value}" for key, value in counts.items())


def folder(name):
    if not re.fullmatch(r"[A-Za-z0-9_.\-]+", name):
        raise SpiceError(f"bad run name {name!r}")
    return RUNS / name


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"no .spiceinit in the kit at {path.parent}")
    return path


def parse(text, figures):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in figures:
            continue
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"unparsed value for {name}: {line.strip()!r}")
        if not math.isfinite(number):
            raise SpiceError(f"non-finite value for {name}: {line.strip()!r}")
        values[name] = number
    missing = [name for name in figures if name not in values]
    if missing:
        raise SpiceError("missing figures: " + ", ".join(missing))
    return values


def check_errors(text):
    for line in text.splitlines():
        if ERRORS.search(line):
            raise SpiceError(f"ngspice: {line.strip()}")


def run(deck, name, figures=(), iterations=None, hang_seconds=HANG_SECONDS):
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SpiceError("a deck starts with its title line")
    deck = "\n".join([lines[0], options_line(iterations)] + lines[1:]) + "\n"
    where = folder(name)
    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)
    shutil.copy(spiceinit(), where / ".spiceinit")
    (where / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=where,
            env=environment,
            capture_output=True,
            text=True,
            timeout=hang_seconds,
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice still running after {hang_seconds} s")
    (where / "stdout.txt").write_text(done.stdout)
    (where / "stderr.txt").write_text(done.stderr)

    try:
        check_errors(done.stdout + "\n" + done.stderr)
        if done.returncode != 0:
            raise SpiceError(f"ngspice exit code {done.returncode}")
        return parse(done.stdout, tuple(figures))
    except SpiceError as error:
        raise SpiceError(f"{name}: {error}") from None


def _job(job):
    deck, name, figures = job
    try:
        return run(deck, name, figures)
    except SpiceError as error:
        return error


def status(name, result):
    if isinstance(result, BaseException):
        message = str(result)
    elif isinstance(result, dict) and result.get("error"):
        message = str(result["error"])
    else:
        return "ok"
    lines = message.strip().splitlines() or [type(result).__name__]
    message = lines[0].removeprefix(f"{name}: ")
    return "error: " + message


def label(item, result, index):
    if isinstance(result, dict) and isinstance(result.get("deck"), str):
        return result["deck"]
    text = repr(item)
    return text if len(text) <= 60 else f"item {index}"


def gather(function, items, workers, describe):
    if workers < 1:
        raise SpiceError("a pool needs at least one worker")
    items = list(items)
    results = [None] * len(items)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, item): index for index, item in enumerate(items)}

        # report each job as it ends; results keep the input order
        for count, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            error = future.exception()
            result = error if error else future.result()
            name = describe(items[index], None if error else result, index)
            print(f"{count}/{len(items)} {name} {status(name, result)}", flush=True)
            if error:
                pool.shutdown(cancel_futures=True)
                raise error
            results[index] = result
    return results


def run_pool(jobs, workers=3):
    jobs = [tuple(job) for job in jobs]
    names = [job[1] for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("run names must be unique within a pool")
    return gather(_job, jobs, workers, lambda job, result, index: job[1])


def map_pool(function, items, workers=3, describe=label):
    return gather(function, items, workers, describe)


# every model section of the kit, as the sign-off loads them for a corner
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


def kit_lines(process, hbt="typ", res="typ", cap="typ"):
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}")
    for part, value in (("hbt", hbt), ("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise SpiceError(f"unknown {part} corner {value!r}")
    diode = process if process in ("ss", "ff") else "tt"
    return [
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerMOShv.lib mos_{process}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
        f".lib cornerHBT.lib hbt_{hbt}",
        f".lib cornerDIO.lib dio_{diode}",
        ".include sg13g2_bondpad.lib",
    ]


def nodesets(text):
    """the node voltages that wrnodev wrote, as .nodeset lines"""
    found = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = re.fullmatch(r"\s*\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*", line)
        if not match:
            raise SpiceError(f"unreadable node voltage line {line.strip()!r}")
        try:
            volts = float(match[2])
        except ValueError:
            raise SpiceError(f"unreadable node voltage line {line.strip()!r}") from None
        if not math.isfinite(volts):
            raise SpiceError(f"non-finite node voltage in {line.strip()!r}")
        found.append(f".nodeset v({match[1]})={volts:.9g}")
    if not found:
        raise SpiceError("no node voltages")
    return found


def read_waves(path, columns, until):
    """a wrdata file written with wr_singlescale, as (time, *vectors); the run must reach until"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no waveform file {path.name}")
    try:
        numbers = [float(word) for word in path.read_text().split()]
    except ValueError:
        raise SpiceError(f"{path.name}: garbled waveform file") from None
    width = columns + 1
    if len(numbers) < 2 * width or len(numbers) % width:
        raise SpiceError(f"{path.name}: {len(numbers)} numbers do not make rows of {width}")
    data = numpy.array(numbers).reshape(-1, width).T
    if not numpy.isfinite(data).all():
        raise SpiceError(f"{path.name}: non-finite values")
    if (numpy.diff(data[0]) < 0).any():
        raise SpiceError(f"{path.name}: time runs backwards")
    if data[0, -1] < until * (1 - 1e-6):
        raise SpiceError(f"{path.name}: ends at {data[0, -1]:.4g} s, short of {until:.4g} s")
    return data
