import json

import pytest

from benches.study import baseline


def row(deck, delay, power=1.0, swing=280.0, nx=1, **extra):
    found = {
        "deck": deck,
        "nx": nx,
        "switches": True,
        "switch_current_ua": 100.0,
        "collector_swing_mv": 290.0,
        "collector_ohm": 2900.0,
        "source_emitter_ohm": 1000.0,
        "level_ohm": 6000.0,
        "follower_ohm": 26000.0,
        "follower_current_ua": 97.0,
        "power_mw": power,
        "dc_swing_mv": swing,
        "delay_rise_ps": delay - 100,
        "delay_fall_ps": delay + 100,
        "delay_ps": delay,
    }
    found.update(extra)
    return found


@pytest.mark.parametrize("first, second, fastest", [(180.0, 170.0, "b"), (170.0, 180.0, "a")])
def test_faster_split_is_chosen_in_either_order(first, second, fastest):
    chosen = baseline.choose([row("a", first), row("b", second)], 1)
    assert chosen["run"] == fastest
    assert chosen["delay_ps"] == min(first, second)


def test_power_just_outside_the_window_is_refused():
    rows = [row("outside", 150.0, power=1.051), row("inside", 190.0, power=1.049)]
    assert baseline.choose(rows, 1)["run"] == "inside"
    rows = [row("low", 150.0, power=0.949), row("inside", 190.0, power=0.951)]
    assert baseline.choose(rows, 1)["run"] == "inside"


def test_power_point_three_uses_its_own_target():
    rows = [row("p1", 60.0, power=1.0), row("p3", 80.0, power=3.0, nx=3)]
    assert baseline.choose(rows, 3)["run"] == "p3"
    with pytest.raises(baseline.BaselineError):
        baseline.choose([row("p3 at 1 mW", 80.0, power=1.0, nx=3)], 3)


def test_swing_off_target_is_refused():
    rows = [row("wide", 150.0, swing=285.5), row("narrow", 160.0, swing=274.5), row("held", 190.0, swing=284.5)]
    assert baseline.choose(rows, 1)["run"] == "held"


def test_failed_or_stuck_runs_are_refused():
    rows = [row("stuck", 100.0, switches=False), {"deck": "broken", "nx": 1, "error": "ngspice: no convergence"}]
    with pytest.raises(baseline.BaselineError, match="no split"):
        baseline.choose(rows, 1)


def test_chosen_round_trip(tmp_path):
    path = tmp_path / "baseline.json"
    baseline.save({"generated_by": baseline.COMMAND, "chosen": {"p1": baseline.choose([row("a", 170.0)], 1)}}, path)
    assert path.read_text().split("\n")[0].startswith('{"generated_by": "python -m benches.study.baseline"')
    assert baseline.chosen("p1", path)["run"] == "a"
    with pytest.raises(baseline.BaselineError, match="no chosen split for p3"):
        baseline.chosen("p3", path)


@pytest.mark.parametrize(
    "text, says",
    [
        (None, "no such file"),
        ('{"chosen": {"p1": ', "Expecting"),
        ("[1, 2]", "no chosen split"),
        ('{"chosen": [1]}', "no chosen split"),
        ('{"chosen": {"p1": {"nx": 1}}}', "has no number"),
    ],
)
def test_missing_or_garbled_file_raises(tmp_path, text, says):
    path = tmp_path / "baseline.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(baseline.BaselineError, match=says):
        baseline.chosen("p1", path)


def test_non_number_and_missing_run_raise(tmp_path):
    path = tmp_path / "baseline.json"
    entry = baseline.choose([row("a", 170.0)], 1)
    entry["delay_ps"] = "fast"
    path.write_text(json.dumps({"chosen": {"p1": entry}}))
    with pytest.raises(baseline.BaselineError, match="no number delay_ps"):
        baseline.chosen("p1", path)
    entry["delay_ps"] = 170.0
    del entry["run"]
    path.write_text(json.dumps({"chosen": {"p1": entry}}))
    with pytest.raises(baseline.BaselineError, match="names no run"):
        baseline.chosen("p1", path)
