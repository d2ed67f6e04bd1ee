import math
from pathlib import Path

import numpy


class MeasureError(ValueError):
    pass


def read_waves(path, names):
    """columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wave file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    header = lines[0].split()
    if header[1:] != list(names):
        raise MeasureError(f"{path}: columns {header[1:]} where {list(names)} were written")
    try:
        data = numpy.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged columns")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    waves = {"scale": data[:, 0]}
    for index, name in enumerate(names, 1):
        waves[name] = data[:, index]
    return waves


def _series(time, wave):
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError("time and wave must be equal one-dimensional series of two or more points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(wave))):
        raise MeasureError("non-finite sample")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, wave


def value_at(time, wave, when):
    time, wave = _series(time, wave)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when} outside the run ({time[0]} to {time[-1]})")
    return float(numpy.interp(when, time, wave))


def settle_time(time, wave, final, band, start, stop):
    """last time in [start, stop] at which the wave lies outside final +- band, or start if it
    never does; the wave is settled from then on"""
    time, wave = _series(time, wave)
    if not (band > 0 and math.isfinite(band) and math.isfinite(final)):
        raise MeasureError(f"bad band {band!r} or final value {final!r}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run ({time[0]} to {time[-1]})")
    window = (time >= start) & (time <= stop)
    outside = window & (numpy.abs(wave - final) > band)
    if not numpy.any(outside):
        return float(start)
    last = int(numpy.flatnonzero(outside)[-1])
    if last + 1 < len(time) and time[last + 1] <= stop:
        # the crossing back into the band, between the last sample outside and the next one
        deviation = abs(wave[last] - final) - band
        following = abs(wave[last + 1] - final) - band
        return float(time[last] + (time[last + 1] - time[last]) * deviation / (deviation - following))
    return float(time[last])


def step_response(time, wave, start, stop, band):
    """figures of one load edge at start, the wave taken as settled at stop: the value just
    before the edge and at stop, the largest deviation from the final value (signed) and the
    same extreme measured from the value before the edge, the largest deviation of the other
    sign after it, and the settling time from the edge"""
    time, wave = _series(time, wave)
    before = value_at(time, wave, start)
    final = value_at(time, wave, stop)
    window = (time > start) & (time <= stop)
    if numpy.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples between {start} and {stop}")
    deviation = wave[window] - final
    index = int(numpy.argmax(numpy.abs(deviation)))
    peak = float(deviation[index])
    after = deviation[index:]
    counter = float(after.min() if peak > 0 else after.max())
    if counter * peak > 0:
        counter = 0.0
    return {
        "before_v": before,
        "final_v": final,
        "step_mv": 1e3 * (final - before),
        "peak_mv": 1e3 * peak,
        "excursion_mv": 1e3 * (final + peak - before),
        "counter_mv": 1e3 * counter,
        "settle_ns": 1e9 * (settle_time(time, wave, final, band, start, stop) - start),
    }


def loop_margin(frequency, gain_db, phase_deg):
    """unity-gain frequency, phase margin and low-frequency gain of a loop gain whose phase
    starts near a whole turn; the first downward crossing of 0 dB counts"""
    frequency, gain_db = _series(frequency, gain_db)
    _, phase_deg = _series(frequency, phase_deg)
    if numpy.any(frequency <= 0):
        raise MeasureError("frequency must be positive")
    if gain_db[0] <= 0:
        raise MeasureError(f"loop gain {gain_db[0]:.1f} dB at the lowest frequency, no loop to measure")
    phase = phase_deg - 360 * round(phase_deg[0] / 360)
    below = numpy.flatnonzero(gain_db <= 0)
    if not len(below):
        raise MeasureError("the loop gain never falls to 0 dB")
    upper = int(below[0])
    lower = upper - 1
    share = gain_db[lower] / (gain_db[lower] - gain_db[upper])
    logf = numpy.log10(frequency[lower]) + share * (numpy.log10(frequency[upper]) - numpy.log10(frequency[lower]))
    crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
    return {"unity_mhz": float(10**logf / 1e6), "phase_margin_deg": float(180 + crossing_phase), "low_gain_db": float(gain_db[0])}


def worst(rows, key, largest=True):
    """the row with the largest (or smallest) value of key"""
    rows = list(rows)
    if not rows:
        raise MeasureError("no rows")
    for row in rows:
        value = row.get(key) if isinstance(row, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasureError(f"row without a number for {key}: {row!r}")
    pick = max if largest else min
    return pick(rows, key=lambda row: row[key])
