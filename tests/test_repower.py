import shutil
from pathlib import Path

import pytest

from ecl import repower, spice
from ecl.paths import ROOT

CASES = Path(__file__).parent / "cases"
DECK = CASES / "repower_deck.sp"


def folder_with(tmp_path, waves):
    shutil.copy(CASES / waves, tmp_path / repower.WAVES)
    return tmp_path


# schedule


def test_each_window_starts_at_a_rise_of_vcc():
    points, windows, spans = repower.schedule()
    times = {time: level for time, level in points}
    assert [name for name, _, _ in windows] == ["first"] + [case.name for case in repower.CASES]
    for (name, begin, end), case in zip(windows[1:], repower.CASES):
        low = f"{repower.BROWN_VOLTS:g}" if case.off_ns is None else "0"
        assert times[begin] == low and times[begin + case.rise_ns] == "{vdd}", name
        assert end - begin == case.rise_ns + repower.SETTLE_NS
    assert [time for time, _ in points] == sorted(time for time, _ in points)


def test_power_downs_fall_in_10_us_and_stay_off():
    points, windows, _ = repower.schedule()
    times = {time: level for time, level in points}
    for (name, begin, _), case in zip(windows[1:], repower.CASES):
        if case.off_ns is None:
            continue
        off = begin - case.off_ns
        assert times[off] == "0" and times[off - repower.FALL_NS] == "{vdd}", name


def test_pacing_covers_every_rise():
    _, windows, spans = repower.schedule()
    times = set(repower.pacing(spans))
    for _, begin, _ in windows:
        assert all(begin + step in times for step in range(0, 300)), begin


# post script


def test_worst_second_power_up_leaves_the_first_out(tmp_path):
    lines = repower.evaluate(DECK, folder_with(tmp_path, "repower_waves.txt"))
    assert lines[0] == "vce_max_v = 1.6010"
    assert lines[1] == "vce_first_v = 1.7000"
    assert "off2us_rise50ns: largest VCE 1.6010 V on XA" in lines[4]
    assert lines[-1] == "worst of the second power-ups: off2us_rise50ns, over the 1.6 V limit"


def test_worst_in_either_order(tmp_path):
    lines = repower.evaluate(DECK, folder_with(tmp_path, "repower_waves_swapped.txt"))
    assert lines[0] == "vce_max_v = 1.6010"
    assert lines[-1] == "worst of the second power-ups: brownout, over the 1.6 V limit"


def test_just_within_the_limit(tmp_path):
    lines = repower.evaluate(DECK, folder_with(tmp_path, "repower_waves_within.txt"))
    assert lines[0] == "vce_max_v = 1.5990"
    assert "brownout: largest VCE 1.5500 V on XB (XSINK)" in lines[3]
    assert lines[-1].endswith("within the 1.6 V limit")


@pytest.mark.parametrize("waves, says", [
    ("repower_waves_garbled.txt", "garbled"),
    ("repower_waves_short.txt", "short of"),
])
def test_bad_waves_fail(tmp_path, waves, says):
    with pytest.raises(repower.RepowerError, match=says):
        repower.evaluate(DECK, folder_with(tmp_path, waves))


def test_missing_waves_fail(tmp_path):
    with pytest.raises(repower.RepowerError, match="no waveform file"):
        repower.evaluate(DECK, tmp_path)


@pytest.mark.parametrize("deck, says", [
    ("repower_deck_garbled.sp", "garbled window"),
    ("repower_deck_no_first.sp", "no first power-up"),
    ("repower_none.sp", "no deck"),
])
def test_bad_deck_fails(tmp_path, deck, says):
    with pytest.raises(repower.RepowerError, match=says):
        repower.evaluate(CASES / deck, folder_with(tmp_path, "repower_waves.txt"))


# own runs at the fast corner


def test_own_deck_has_the_fast_models_and_the_extracted_cells(tmp_path):
    for cell in ("ecl_bias", "ecl_vtt", "ecl_buf_conv_p1", "ecl_buf_conv_p3"):
        path = tmp_path / repower.EXTRACTED.format(cell=cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f".subckt {cell} a\n.ends\n")
    text = repower.own_deck("title\nbody\n.end\n", 125, 3.57, root=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "title" and lines[-2:] == ["body", ".end"]
    assert ".lib cornerHBT.lib hbt_bcs" in lines and ".lib cornerMOSlv.lib mos_ff" in lines
    assert ".temp 125" in lines and ".param vdd=3.57" in lines
    assert sum(line.startswith(".include") and "build/extracted" in line for line in lines) == 4


def test_own_deck_needs_every_netlist(tmp_path):
    with pytest.raises(repower.RepowerError, match="no extracted netlist"):
        repower.own_deck("title\n.end\n", 125, 3.57, root=tmp_path)


# second simulation: the paced deck against one of 1 ns largest step and no pacing, through the brown-out
# and the 0.3 us power-down, at the fast corner, 125 C and 3.57 V


def test_paced_steps_agree_with_small_steps():
    if not (ROOT / "build/extracted/done").is_file():
        pytest.fail("no extracted netlists: run make extract")
    found = {}
    for name, options in (("test_repower_paced", {}), ("test_repower_small", {"largest_step_ns": 1, "paced": False})):
        text = repower.deck_text("benches/repower.sp", cases=repower.CASES[:2], **options)
        spice.run(repower.own_deck(text, 125, 3.57), name)
        deck = spice.folder(name) / "bench.sp"
        deck.write_text(text)
        rows, _, _ = repower.window_peaks(deck, spice.folder(name))
        found[name] = [peak.value for window, peak in rows if window != "first"]
    assert len(found["test_repower_paced"]) == 2
    assert found["test_repower_paced"] == pytest.approx(found["test_repower_small"], abs=5e-3)


def test_small_step_deck_has_no_pacing():
    text = repower.deck_text("benches/repower.sp", cases=repower.CASES[:2], largest_step_ns=1, paced=False)
    assert "vpace" not in text and " 0 1n uic" in text
    assert [line for line in text.splitlines() if line.startswith("* window")][-1].split()[2] == "off300ns_rise50ns"


def test_fast_lists_a_point_just_past_the_limit(tmp_path, monkeypatch):
    rows = [{"temperature": 125, "vdd": 3.57, "run": "a", "vce_max_v": 1.601, "lines": ["worst a"]},
            {"temperature": 27, "vdd": 3.23, "run": "b", "vce_max_v": 1.599, "lines": ["worst b"]}]
    for order in (rows, rows[::-1]):
        monkeypatch.setattr(spice, "map_pool", lambda function, points, workers, describe, order=order: order)
        monkeypatch.setattr(repower, "RESULTS", tmp_path)
        assert [row["run"] for row in repower.fast()] == ["a"]


def test_fast_point_without_a_deck_fails(tmp_path):
    with pytest.raises(repower.RepowerError, match="no deck"):
        repower.run_point((125, 3.57), deck="benches/none.sp", root=tmp_path)


@pytest.mark.parametrize("arguments", [["fast", "0"], ["fast", "two"], ["fast"]])
def test_fast_needs_a_worker_count(arguments):
    with pytest.raises(SystemExit, match="usage"):
        repower.main(arguments)
