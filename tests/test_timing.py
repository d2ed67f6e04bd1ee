import numpy
import pytest

from benches.study import chain, design, timing
from ecl import spice

LOW, HIGH = 2.30, 2.58
VREF = (LOW + HIGH) / 2
RAMP = 50e-12
PERIOD_NS = 4.0


def ramps(time, centres, start_high=False):
    # linear edges of RAMP width centred on each crossing of the mid level
    level = numpy.full_like(time, HIGH if start_high else LOW)
    high = start_high
    for centre in centres:
        step = numpy.clip((time - centre + RAMP / 2) / RAMP, 0, 1)
        level = level + (LOW - HIGH if high else HIGH - LOW) * step
        high = not high
    return level


def chain_waves(rise, fall, skew=None, span_ns=10.0):
    """three stages; rise[s] and fall[s] are the delays of stage s+1 for its output edges,
    skew[s] moves the yn edges of that stage"""
    time = numpy.arange(0, span_ns * 1e-9, 1e-12)
    waves = {"time": time, "v(ref)": numpy.full_like(time, VREF)}
    inputs = [0.5e-9 + edge * PERIOD_NS * 0.5e-9 for edge in range(4)]
    for stage in range(3):
        outputs = [at + (rise[stage] if edge % 2 == 0 else fall[stage]) for edge, at in enumerate(inputs)]
        shift = skew[stage] if skew else 0.0
        waves[f"v(y{stage + 1})"] = ramps(time, outputs)
        waves[f"v(yn{stage + 1})"] = ramps(time, [at + shift for at in outputs], start_high=True)
        inputs = outputs
    return waves


def test_crossings_of_both_senses_and_at_a_sample():
    at, rising = timing.crossings(numpy.array([0.0, 1.0, 2.0, 3.0]), numpy.array([-1.0, 1.0, 1.0, -3.0]))
    assert at == pytest.approx([0.5, 2.25])
    assert list(rising) == [True, False]
    at, rising = timing.crossings(numpy.array([0.0, 1.0, 2.0]), numpy.array([-1.0, 0.0, 1.0]))
    assert at == pytest.approx([1.0])
    assert list(rising) == [True]


@pytest.mark.parametrize("rise, fall", [(40e-12, 300e-12), (300e-12, 40e-12)])
def test_unequal_edges_keep_their_names(rise, fall):
    result = chain.analyse(chain_waves([100e-12, 100e-12, rise], [100e-12, 100e-12, fall]), PERIOD_NS)
    assert result["switches"]
    assert result["delay_rise_ps"] == pytest.approx(rise * 1e12, abs=0.1)
    assert result["delay_fall_ps"] == pytest.approx(fall * 1e12, abs=0.1)
    assert result["delay_ps"] == pytest.approx((rise + fall) * 0.5e12, abs=0.1)


def test_single_ended_and_differential_are_kept_apart():
    # yn of stage 3 lags by 20 ps, so its pair crosses 10 ps later than y crosses VREF
    waves = chain_waves([100e-12] * 3, [200e-12] * 3, skew=[0.0, 0.0, 20e-12])
    result = chain.analyse(waves, PERIOD_NS)
    assert result["delay_rise_ps"] == pytest.approx(100, abs=0.1)
    assert result["delay_fall_ps"] == pytest.approx(200, abs=0.1)
    assert result["diff_delay_rise_ps"] == pytest.approx(110, abs=0.1)
    assert result["diff_delay_fall_ps"] == pytest.approx(210, abs=0.1)


def test_vref_argument_and_vref_wave_agree():
    waves = chain_waves([100e-12] * 3, [200e-12] * 3)
    from_wave = chain.analyse(waves, PERIOD_NS)
    del waves["v(ref)"]
    assert chain.analyse(waves, PERIOD_NS, vref=VREF)["delay_ps"] == pytest.approx(from_wave["delay_ps"])
    with pytest.raises(chain.ChainError, match="no VREF"):
        chain.analyse(waves, PERIOD_NS)


def test_output_edge_just_inside_its_window():
    # the stage 2 edges sit 2 ns apart; a 1999 ps fall lands 1 ps before the next input edge
    result = chain.analyse(chain_waves([100e-12] * 3, [100e-12, 100e-12, 1999e-12]), PERIOD_NS)
    assert result["delay_fall_ps"] == pytest.approx(1999, abs=0.1)


def test_output_edge_just_outside_its_window():
    with pytest.raises(chain.ChainError, match="output crossings between input edge"):
        chain.analyse(chain_waves([100e-12] * 3, [100e-12, 100e-12, 2001e-12]), PERIOD_NS)


def test_edges_starting_high_are_timed():
    time = numpy.arange(0, 6e-9, 1e-12)
    before = timing.edges(time, ramps(time, [1e-9, 2e-9, 3e-9, 4e-9], start_high=True) - VREF, 4)
    after = timing.edges(time, ramps(time, [1.3e-9, 2.05e-9, 3.3e-9, 4.05e-9], start_high=True) - VREF, 4)
    assert list(before[1]) == [False, True, False, True]
    rise, fall = timing.delays(before, after)
    assert rise * 1e12 == pytest.approx(50, abs=0.1)
    assert fall * 1e12 == pytest.approx(300, abs=0.1)


def test_vref_outside_the_swing_raises():
    waves = chain_waves([100e-12] * 3, [200e-12] * 3)
    with pytest.raises(chain.ChainError, match="crosses 0 times"):
        chain.analyse(waves, PERIOD_NS, vref=LOW - 0.01)


def test_wrong_sense_raises():
    time = numpy.arange(0, 6e-9, 1e-12)
    before = timing.edges(time, ramps(time, [1e-9, 2e-9, 3e-9, 4e-9]) - VREF, 4)
    after = timing.edges(time, ramps(time, [1.1e-9, 2.1e-9, 3.1e-9, 4.1e-9], start_high=True) - VREF, 4)
    with pytest.raises(timing.TimingError, match="wrong sense"):
        timing.delays(before, after)


def test_stuck_stage_does_not_switch():
    waves = chain_waves([100e-12] * 3, [200e-12] * 3)
    waves["v(y2)"] = numpy.full_like(waves["time"], LOW)
    result = chain.analyse(waves, PERIOD_NS)
    assert not result["switches"]
    assert "delay_ps" not in result


def test_non_finite_waveform_raises():
    time = numpy.arange(4.0)
    with pytest.raises(timing.TimingError, match="non-finite"):
        timing.crossings(time, numpy.array([-1.0, numpy.nan, 1.0, 1.0]))


@pytest.mark.parametrize(
    "text",
    [
        "time v(y1) v(yn1)\n" + "0 1\n" * 12,
        "time v(y1)\n" + "".join(f"{step} x\n" for step in range(12)),
        "time v(y1)\n" + "".join(f"{step} nan\n" for step in range(12)),
        "time v(y1)\n" + "".join(f"{12 - step} 1\n" for step in range(12)),
        "time v(y1)\n0 1\n1 1\n",
        "",
    ],
)
def test_garbled_waveform_files_raise(tmp_path, text):
    path = tmp_path / "chain.txt"
    path.write_text(text)
    with pytest.raises(chain.ChainError, match="garbled"):
        chain.read_waves(path)


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(chain.ChainError, match="no waveform"):
        chain.read_waves(tmp_path / "chain.txt")


def hand_crossings(times, values, level):
    found = []
    for index in range(len(times) - 1):
        first, second = values[index] - level, values[index + 1] - level
        if (first <= 0 < second) or (first > 0 >= second):
            share = first / (first - second)
            found.append((times[index] + share * (times[index + 1] - times[index]), second > 0))
    return found


def hand_delays(before, after):
    # edge 0 leaves the dc state; pair the later edges in order
    rise, fall = [], []
    for (start, _), (stop, up) in list(zip(before, after))[1:]:
        (rise if up else fall).append(stop - start)
    return 1e12 * sum(rise) / len(rise), 1e12 * sum(fall) / len(fall)


def test_real_chain_against_a_reading_by_hand():
    split = {"switch_current_ua": 103, "collector_swing_mv": 290, "follower_ohm": 25850, "follower_current_ua": 96}
    row = design.conv_case((1, "typical", 27, 3.4, split, "timing_conv_p1"))
    assert "error" not in row and row["switches"]

    lines = (spice.folder("timing_conv_p1") / "chain.txt").read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if line.strip():
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    vref = None
    for line in (spice.folder("timing_conv_p1") / "stdout.txt").read_text().split("\n"):
        if line.strip().startswith("vref_below_vcc_v"):
            vref = 3.4 - float(line.split("=")[1])
    assert vref is not None

    time = columns["time"]
    single = hand_delays(hand_crossings(time, columns["v(y2)"], vref), hand_crossings(time, columns["v(y3)"], vref))
    pair2 = [a - b for a, b in zip(columns["v(y2)"], columns["v(yn2)"])]
    pair3 = [a - b for a, b in zip(columns["v(y3)"], columns["v(yn3)"])]
    pair = hand_delays(hand_crossings(time, pair2, 0.0), hand_crossings(time, pair3, 0.0))

    assert row["delay_rise_ps"] == pytest.approx(single[0], abs=1)
    assert row["delay_fall_ps"] == pytest.approx(single[1], abs=1)
    assert row["diff_delay_rise_ps"] == pytest.approx(pair[0], abs=1)
    assert row["diff_delay_fall_ps"] == pytest.approx(pair[1], abs=1)
    # the follower discharges the falling output through its resistor alone
    assert row["delay_fall_ps"] > 2 * row["delay_rise_ps"]
