import numpy


class TimingError(RuntimeError):
    pass


def crossings(time, signal):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise TimingError("time and signal differ in shape")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise TimingError("waveform holds non-finite samples")
    above = signal > 0
    index = numpy.nonzero(above[:-1] != above[1:])[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    at = time[index] + fraction * (time[index + 1] - time[index])
    return at, above[index + 1]


def edges(time, signal, count, what="waveform"):
    at, rising = crossings(time, signal)
    if len(at) != count:
        last = f", the last at {at[-1] * 1e12:.0f} ps" if len(at) else ""
        raise TimingError(
            f"{what} crosses {len(at)} times where {count} edges were driven{last}, "
            f"and the run ends at {time[-1] * 1e12:.0f} ps"
        )
    if numpy.any(rising[1:] == rising[:-1]):
        raise TimingError(f"{what}: crossings do not alternate")
    return at, rising


def delays(before, after, skip=1):
    """mean rise and fall delays in seconds, named for the edge of the output; each output
    crossing must come after its input crossing and before the next input crossing"""
    before_at, before_rising = before
    after_at, after_rising = after
    found = {"rise": [], "fall": []}
    for edge in range(skip, len(before_at)):
        start = before_at[edge]
        stop = before_at[edge + 1] if edge + 1 < len(before_at) else numpy.inf
        inside = numpy.nonzero((after_at >= start) & (after_at < stop))[0]
        if len(inside) != 1:
            raise TimingError(
                f"{len(inside)} output crossings between input edge {edge} at {start * 1e12:.1f} ps and the next"
            )
        match = inside[0]
        if after_rising[match] != before_rising[edge]:
            raise TimingError(f"output edge at {after_at[match] * 1e12:.1f} ps has the wrong sense")
        found["rise" if after_rising[match] else "fall"].append(after_at[match] - start)
    if not found["rise"] or not found["fall"]:
        raise TimingError("the measured edges hold no rising or no falling output edge")
    return float(numpy.mean(found["rise"])), float(numpy.mean(found["fall"]))


def single_ended(waves, stage, vref, count):
    """input y of the stage (output y of the one before) to output y, both at VREF"""
    time = waves["time"]
    before = edges(time, waves[f"v(y{stage - 1})"] - vref, count, f"v(y{stage - 1}) at VREF")
    after = edges(time, waves[f"v(y{stage})"] - vref, count, f"v(y{stage}) at VREF")
    return delays(before, after)


def differential(waves, stage, count):
    time = waves["time"]
    before = edges(time, waves[f"v(y{stage - 1})"] - waves[f"v(yn{stage - 1})"], count, f"stage {stage - 1} pair")
    after = edges(time, waves[f"v(y{stage})"] - waves[f"v(yn{stage})"], count, f"stage {stage} pair")
    return delays(before, after)
