import re

import numpy
import pytest

from ecl import chain
from ecl.paths import ROOT

CASES = ROOT / "tests" / "cases"
DECK = CASES / "chain_deck.sp"
CONFIG = CASES / "chain_config.toml"
WAVES = CASES / "chain_waves.txt"
THRESHOLDS = CASES / "chain_thresholds.lib"
LIBERTY = CASES / "chain_p1.lib"
BOTH_WAYS = chain.SETUPS["chain"]

# the synthetic nets of tests/cases/chain_waves.txt go from 2.45 to 2.75 V in straight ramps; cell k rises
# from 1000 + 150 (k - 1) ps over 80 + 20 k ps and falls from 5000 + 300 (k - 1) ps over 200 + 40 k ps
# (p3 is the same 7 ps later); the window of A is 2.4 to 2.8 V, so A starts a stage at 2.5 V (25 %) on
# the rise and 2.52 V (30 %) on the fall
RISE_STAGE_2_PS = (1150 + 120 / 2) - (1000 + 100 / 6)
FALL_STAGE_2_PS = (5300 + 280 / 2) - (5000 + 240 * 23 / 30)


def hand_stages(edge):
    def start(cell):
        return (1000 + 150 * (cell - 1) + (80 + 20 * cell) / 6 if edge == "rise"
                else 5000 + 300 * (cell - 1) + (200 + 40 * cell) * 23 / 30)

    def end(cell):
        return (1000 + 150 * (cell - 1) + (80 + 20 * cell) / 2 if edge == "rise"
                else 5000 + 300 * (cell - 1) + (200 + 40 * cell) / 2)

    return {stage: end(stage) - start(stage - 1) for stage in chain.STAGES}, end(6) - start(1)


def synthetic(kind, edge, waves=WAVES):
    edge_at, half = chain.read_deck(DECK)
    time, found = chain.read_waves(waves, edge_at + 2 * half, BOTH_WAYS)
    window = chain.input_window(BOTH_WAYS[kind].cell, "typ_27C", 3.4, {"window_low": 1.0}, CONFIG)
    return chain.simulate(time, found, kind, edge, edge_at, half, window, chain.read_thresholds(THRESHOLDS))


@pytest.mark.parametrize("kind", BOTH_WAYS)
@pytest.mark.parametrize("edge", chain.EDGES)
def test_synthetic_stages(kind, edge):
    stages, path, slew = synthetic(kind, edge)
    expected, expected_path = hand_stages(edge)
    assert expected[2] == pytest.approx(RISE_STAGE_2_PS if edge == "rise" else FALL_STAGE_2_PS)
    for stage, (delay, slew_in, slew_out) in stages.items():
        assert delay * 1e12 == pytest.approx(expected[stage], abs=1e-3)
        # 20 to 80 % of the ramp, over a derate of 0.5
        widths = {cell: 80 + 20 * cell if edge == "rise" else 200 + 40 * cell for cell in (stage - 1, stage)}
        assert slew_in * 1e12 == pytest.approx(1.2 * widths[stage - 1], abs=1e-3)
        assert slew_out * 1e12 == pytest.approx(1.2 * widths[stage], abs=1e-3)
    assert path * 1e12 == pytest.approx(expected_path, abs=1e-3)
    assert slew == stages[2][1]


def test_levels_name_parameters():
    assert chain.input_window("ecl_buf_conv_p1", "typ_27C", 3.23, {"window_low": 0.9}, CONFIG) == pytest.approx((2.33, 2.63))
    with pytest.raises(Exception, match="no voltage"):
        chain.input_window("ecl_buf_conv_p1", "typ_27C", 3.4, {}, CONFIG)


@pytest.mark.parametrize("liberty, simulated, ratio", [
    (105.1, 100.0, 1.02), (104.9, 100.0, 0.98),  # 5 %
    (32.1, 30.0, 1.05), (27.9, 30.0, 1.05), (31.9, 30.0, 0.95),  # 2 ps
])
def test_allowance(liberty, simulated, ratio):
    assert chain.worst([(liberty * 1e-12, simulated * 1e-12)])[0] == pytest.approx(ratio)


def stage(edge, number, simulated, liberty):
    return chain.Stage("p1", edge, number, simulated * 1e-12, liberty * 1e-12, 0, 0, 0)


def test_just_past_and_just_inside():
    inside = [stage("rise", 2, 100, 104.9), stage("rise", 3, 100, 95.1)]
    past = inside + [stage("fall", 2, 300, 315.3)]
    paths_inside = {("p1", "rise"): (500e-12, 524.9e-12)}
    paths_past = {("p1", "rise"): (500e-12, 475.1e-12), ("p1", "fall"): (1000e-12, 1050.2e-12)}
    figures = dict(line.split(" = ") for line in chain.figures(inside, paths_inside))
    assert float(figures["stage_error_ratio"]) < 1 and float(figures["path_error_ratio"]) < 1
    figures = dict(line.split(" = ") for line in chain.figures(past, paths_past))
    assert float(figures["stage_error_ratio"]) > 1 and float(figures["path_error_ratio"]) > 1


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_whichever_comes_first(reverse):
    stages = [stage("fall", 2, 280, 364), stage("fall", 3, 280, 330), stage("fall", 4, 280, 250)]
    stages = stages[::-1] if reverse else stages
    figures = dict(line.split(" = ") for line in chain.figures(stages, {("p1", "fall"): (1400e-12, 1600e-12)}))
    assert float(figures["stage_error_ratio"]) == pytest.approx(84 / 14, abs=1e-3)
    assert float(figures["p1_fall_stage_error_pct"]) == pytest.approx(30.0)
    ratio, error, _ = chain.worst([(1e-12 * lib, 1e-12 * sim) for lib, sim in ([(90, 100), (120, 100)][::-1 if reverse else 1])])
    assert (ratio, error * 1e12) == pytest.approx((4.0, 20.0))


@pytest.mark.parametrize("name, message", [
    ("chain_no_such_waves.txt", "no waveform file"),
    ("chain_waves_garbled.txt", "garbled"),
    ("chain_waves_truncated.txt", "garbled"),
])
def test_bad_wave_files_fail(name, message):
    with pytest.raises(chain.ChainError, match=message):
        chain.read_waves(CASES / name, 9e-9, BOTH_WAYS)


def test_waves_that_end_early_fail():
    with pytest.raises(chain.ChainError, match="short of"):
        chain.read_waves(WAVES, 10e-9, BOTH_WAYS)


def test_a_net_that_never_crosses_fails():
    with pytest.raises(chain.ChainError, match="y4_p3 does not rise"):
        synthetic("p3", "rise", CASES / "chain_waves_stuck.txt")


def test_a_level_out_of_reach_fails():
    time, volts = numpy.array([0.0, 1.0, 2.0]), numpy.array([2.4, 2.7, 2.7])
    assert chain.crossing(time, volts, 2.5, True, 0.0, 2.0, "y2_p1") == pytest.approx(1 / 3)
    with pytest.raises(chain.ChainError, match="y2_p1 never rises through 2.8000 V"):
        chain.crossing(time, volts, 2.8, True, 0.0, 2.0, "y2_p1")
    with pytest.raises(chain.ChainError, match="never falls"):
        chain.crossing(time, volts, 2.5, False, 0.0, 2.0, "y2_p1")


def test_missing_threshold_fails(tmp_path):
    path = tmp_path / "chain.lib"
    path.write_text(THRESHOLDS.read_text().replace("  input_threshold_pct_fall : 30;\n", ""))
    with pytest.raises(chain.ChainError, match="no input_threshold_pct_fall"):
        chain.read_thresholds(path)
    with pytest.raises(chain.ChainError, match="no Liberty"):
        chain.read_thresholds(tmp_path / "none.lib")


def test_report_without_pins_fails():
    with pytest.raises(chain.ChainError, match="lacks u4/A"):
        chain.read_report(CASES / "chain_report_short.json", "p1", "rise")


def test_post_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_27C")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        chain.main(["post", str(DECK)])
    monkeypatch.setenv("SIGNOFF_DIR", "/nowhere")
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER is not set"):
        chain.main(["post", str(DECK)])


def bilinear(liberty, table, slew, load):
    """the table of pin Y by hand: index_1 input slew, index_2 load, both in ns and pF"""
    text = liberty.read_text()
    indices = [[float(word) for word in re.search(rf'{name} \("([^"]*)"\)', text)[1].split(",")] for name in ("index_1", "index_2")]
    body = re.search(rf"pin \(Y\) \{{.*?{table} \(delay_11x9\) \{{\s*values \((.*?)\);", text, re.S)[1]
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]
    i = next(at for at in range(len(indices[0]) - 1) if indices[0][at] <= slew <= indices[0][at + 1])
    j = next(at for at in range(len(indices[1]) - 1) if indices[1][at] <= load <= indices[1][at + 1])
    x = (slew - indices[0][i]) / (indices[0][i + 1] - indices[0][i])
    y = (load - indices[1][j]) / (indices[1][j + 1] - indices[1][j])
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j]
            + (1 - x) * y * rows[i][j + 1] + x * y * rows[i + 1][j + 1])


def test_walk_against_the_tables(tmp_path):
    slews = {"rise": 47e-12, "fall": 133e-12}
    walked = chain.walk("p1", BOTH_WAYS["p1"], LIBERTY, slews, tmp_path)
    pin = float(re.search(r"pin \(A\) \{[^}]*capacitance : ([\d.]+);", LIBERTY.read_text())[1])
    load = BOTH_WAYS["p1"].wire_pf + 3 * pin
    for edge, delay_table, slew_table in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
        stages, path = walked[edge]
        delay, slew = stages[2]
        assert delay * 1e9 == pytest.approx(bilinear(LIBERTY, delay_table, slews[edge] * 1e9, load), rel=2e-3)
        assert slew * 1e9 == pytest.approx(bilinear(LIBERTY, slew_table, slews[edge] * 1e9, load), rel=2e-3)
        assert path == pytest.approx(sum(delay for delay, _ in stages.values()), abs=1e-12)
        third = bilinear(LIBERTY, delay_table, slew * 1e9, load)
        assert stages[3][0] * 1e9 == pytest.approx(third, rel=2e-3)


def test_sta_failing_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(LIBERTY.read_text()[:5000])
    with pytest.raises(chain.ChainError, match="sta"):
        chain.walk("p1", BOTH_WAYS["p1"], broken, {"rise": 50e-12, "fall": 50e-12}, tmp_path)


def test_sta_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(chain.ChainError, match="sta is not on the PATH"):
        chain.walk("p1", BOTH_WAYS["p1"], LIBERTY, {"rise": 50e-12, "fall": 50e-12}, tmp_path)


def test_chains_by_deck():
    assert chain.chains_of(ROOT / "benches" / "chain.sp") is BOTH_WAYS
    assert set(chain.chains_of(ROOT / "benches" / "chain_one_way.sp")) == {"p1_wire", "p1_bare", "p3_wire", "p3_bare"}
    with pytest.raises(chain.ChainError, match="no chains are known for the deck nokit_chain"):
        chain.chains_of("benches/nokit_chain.sp")


def test_one_way_deck_writes_every_net():
    deck = (ROOT / "benches" / "chain_one_way.sp").read_text()
    written = re.search(r"^wrdata \S+ (.*)$", deck, re.M)[1].split()
    for name in chain.SETUPS["chain_one_way"]:
        for net in chain.nets(name):
            assert f"v({net})" in written
    with pytest.raises(chain.ChainError, match="lacks a1_p1_wire"):
        chain.read_waves(WAVES, 9e-9, chain.SETUPS["chain_one_way"])


@pytest.mark.parametrize("name", ["p1_wire", "p1_bare"])
def test_one_way_walk_against_the_tables(tmp_path, name):
    one_way = chain.SETUPS["chain_one_way"][name]
    slews = {"rise": 47e-12, "fall": 133e-12}
    walked = chain.walk(name, one_way, LIBERTY, slews, tmp_path)
    assert "dummyn" not in (tmp_path / f"chain_{name}.v").read_text()
    pin = float(re.search(r"pin \(A\) \{[^}]*capacitance : ([\d.]+);", LIBERTY.read_text())[1])
    load = one_way.wire_pf + 3 * pin
    for edge, delay_table in (("rise", "cell_rise"), ("fall", "cell_fall")):
        stages, _ = walked[edge]
        assert stages[2][0] * 1e9 == pytest.approx(bilinear(LIBERTY, delay_table, slews[edge] * 1e9, load), rel=2e-3)


def test_one_way_loads_match_the_deck():
    deck = (ROOT / "benches" / "chain_one_way.sp").read_text()
    extra = {kind: chain.number(added) for kind, added in
             re.findall(r"^\.subckt oneway_(p\d) .*?^cyn yn vee \{wire \+ (\w+)\}", deck, re.M | re.S)}
    assert set(extra) == {"p1", "p3"}
    for name, one_way in chain.SETUPS["chain_one_way"].items():
        wires = [chain.number(word) for word in re.findall(rf"^x[2-6]_{name} .* oneway_\w+ wire=(\S+)$", deck, re.M)]
        assert len(wires) == 5 and wires == pytest.approx([one_way.wire_pf * 1e-12] * 5, abs=1e-18)
        assert one_way.y_n_pf * 1e-12 == pytest.approx(one_way.wire_pf * 1e-12 + extra[name[:2]], abs=1e-18)
        assert one_way.cell == f"ecl_buf_conv_{name[:2]}"
