import numpy
import pytest

from benches.study import cells, chain, design, headroom, report
from ecl import design as point_file
from ecl import stress


def square(time, period, start, delay, low, high, edge=50e-12):
    phase = numpy.clip((time - start - delay) % period, 0, None)
    shifted = time - start - delay
    rising = numpy.clip(phase / edge, 0, 1)
    falling = 1 - numpy.clip((phase - period / 2) / edge, 0, 1)
    level = numpy.where(phase < period / 2, rising, falling)
    level = numpy.where(shifted < 0, 0, level)
    return low + (high - low) * level


def waves_for(delays, period_ns=4.0, stuck=None):
    time = numpy.linspace(0, (0.5 + 1.9 * period_ns) * 1e-9, 20001)
    waves = {"time": time, "v(ref)": numpy.full_like(time, 2.41)}
    for stage in range(1, chain.STAGES + 1):
        delay = sum(delays[:stage])
        y = square(time, period_ns * 1e-9, 0.5e-9, delay, 2.27, 2.55)
        if stage == stuck:
            y = numpy.full_like(time, 2.27)
        waves[f"v(y{stage})"] = y
        waves[f"v(yn{stage})"] = 4.82 - y
    return waves


def test_analyse_measures_stage_delay_and_plateau():
    result = chain.analyse(waves_for([100e-12, 150e-12, 200e-12]), 4.0)
    assert result["switches"]
    assert result["delay_ps"] == pytest.approx(200, abs=2)
    assert result["plateau_swing_mv"] == pytest.approx(280, abs=1)
    assert result["pulldown_vbc_v"] == pytest.approx(0.28, abs=0.001)


def test_analyse_flags_a_stuck_stage():
    result = chain.analyse(waves_for([100e-12, 150e-12, 200e-12], stuck=2), 4.0)
    assert not result["switches"]
    assert "delay_ps" not in result


# stage netlist


def stage_point(**extra):
    point = {"kind": "apd", "nx": 1, "switch_current_ua": 150, "collector_swing_mv": 250, "pulldown_emitter_ohm": 2000}
    point.update(extra)
    return chain.derive(point)


def test_stage_places_capacitor_and_bleed_only_when_asked():
    plain = "\n".join(cells.apd_stage(stage_point()))
    assert "cdy" not in plain and "xrby" not in plain
    both = "\n".join(cells.apd_stage(stage_point(speedup_cap_ff=300, bleed_ohm=20000)))
    assert "cdy ry vtt 300f" in both and "cdn rn vtt 300f" in both
    assert "xrby y vtt" in both and "xrbn yn vtt" in both
    with pytest.raises(ValueError):
        cells.apd_stage(stage_point(speedup_cap_ff=-1))


# sizing


def test_pulldown_currents_differ_by_collector_swing_over_rd():
    point = design.apd_point(1, 30, 240, 2800)
    on = 1e3 * 240 / 2800 / 0.7
    assert point["switch_current_ua"] == pytest.approx(1e3 / 3.4 - 1.3 * on, abs=0.01)
    scaled = design.apd_point(3, 30, 240, 2800, cap_ff=900)
    assert scaled["switch_current_ua"] == pytest.approx(3 * point["switch_current_ua"], abs=0.05)
    assert scaled["pulldown_emitter_ohm"] == pytest.approx(2800 / 3)
    assert scaled["speedup_cap_ff"] == 900


def test_sizing_refuses_a_resistor_that_leaves_the_switch_too_little():
    # followers take on * 1.3 with on = 240 mV / R_D / 0.7; find R_D for exactly MIN_SWITCH_UA
    budget = 1e3 / 3.4 - design.MIN_SWITCH_UA
    limit = 1e3 * 240 * 1.3 / 0.7 / budget
    design.apd_point(1, 30, 240, limit * 1.001)
    with pytest.raises(design.DesignError, match="leaving"):
        design.apd_point(1, 30, 240, limit * 0.999)
    for share in (0, 100):
        with pytest.raises(design.DesignError):
            design.apd_point(1, share, 240, 2800)


# windows


def chain_row(**extra):
    row = {"switches": True, "dc_swing_mv": 280, "plateau_swing_mv": 280, "pulldown_vbc_v": 0.3,
           "plateau_high_v": 2.64, "plateau_low_v": 2.36, "power_mw": 1.0}
    row.update(extra)
    return row


@pytest.mark.parametrize(
    "extra, says",
    [
        ({"dc_swing_mv": 350.1}, "DC swing 350"),
        ({"dc_swing_mv": 249.9}, "DC swing 250"),
        ({"plateau_swing_mv": 249.9}, "settled swing"),
        ({"pulldown_vbc_v": 0.451}, "pull-down VBC 0.451"),
        ({"switches": False}, "does not switch"),
        ({"error": "ngspice failed"}, "run failed"),
    ],
)
def test_cell_just_past_each_window_is_a_miss(extra, says):
    assert design.cell_misses(chain_row()) == []
    misses = design.cell_misses(chain_row(**extra))
    assert any(says in text for text in misses)


def test_centring_just_past_eight_percent_is_a_miss_on_either_side():
    middle, swing = 2.50, 0.28
    for sign in (1, -1):
        inside = design.cell_misses(chain_row(), middle + sign * 0.0799 * swing)
        outside = design.cell_misses(chain_row(), middle + sign * 0.0801 * swing)
        assert inside == []
        assert outside and "VREF offset" in outside[0]


def test_offset_sign_and_flat_levels():
    assert design.offset_pct(2.53, 2.64, 2.36) == pytest.approx(100 * 0.03 / 0.28)
    assert design.offset_pct(2.47, 2.64, 2.36) == pytest.approx(-100 * 0.03 / 0.28)
    with pytest.raises(design.DesignError):
        design.offset_pct(2.5, 2.36, 2.36)
    assert report.offset_pct(2.40, 2.43, 300) == pytest.approx(10)


def test_dotted_output_just_past_its_windows():
    good = {"dc_swing_mv": 260, "plateau_swing_mv": 255, "dc_offset_pct": 7.9, "plateau_offset_pct": -7.9}
    assert design.dot_misses(good) == []
    assert design.dot_misses(dict(good, plateau_swing_mv=249.9))
    assert design.dot_misses(dict(good, dc_offset_pct=8.1))
    assert design.dot_misses(dict(good, plateau_offset_pct=-8.1))
    assert design.dot_misses({"error": "no convergence"}) == ["run failed: no convergence"]


def test_power_just_past_five_percent():
    assert design.power_miss(chain_row(power_mw=1.049), 1) == []
    assert design.power_miss(chain_row(power_mw=1.051), 1)
    assert design.power_miss(chain_row(power_mw=2.849), 3)
    assert design.power_miss(chain_row(power_mw=3.149), 3) == []


@pytest.mark.parametrize("steps", [[(1.5, False), (1.7, False), (1.9, True)], [(1.9, True), (1.7, False), (1.5, False)]])
def test_window_margin_is_to_the_nearest_stopped_step(steps):
    assert design.window_margin_mv(1.82, steps) == pytest.approx(120)
    assert design.window_margin_mv(1.82, [(1.9, True)]) == float("inf")
    with pytest.raises(design.DesignError):
        design.window_margin_mv(1.82, [])


@pytest.mark.parametrize("first, second, winner", [(90.0, 120.0, "a"), (120.0, 90.0, "b")])
def test_fastest_takes_the_least_delay_in_either_order(first, second, winner):
    rows = [{"deck": "a", "delay_ps": first}, {"deck": "b", "delay_ps": second},
            {"deck": "c", "delay_ps": 10.0, "misses": ["DC swing 360 mV"]}]
    assert design.fastest(rows)["deck"] == winner
    with pytest.raises(design.DesignError):
        design.fastest([rows[2]])


# waveform readings


def pulldown_waves(peak_y, peak_n):
    time = numpy.linspace(0, 5e-9, 501)
    early = time < 1.2e-9
    y = numpy.where(early, 900e-6, 100e-6)
    y[400] = peak_y
    n = numpy.full_like(time, 30e-6)
    n[300] = peak_n
    return {"time": time, "pdy3": y, "pdn3": n}


@pytest.mark.parametrize("peak_y, peak_n, peak", [(500e-6, 300e-6, 500), (300e-6, 500e-6, 500)])
def test_pulldown_peak_skips_the_dc_state_and_takes_either_side(peak_y, peak_n, peak):
    figures = {"pulldown_y_ua": 120.0, "pulldown_n_ua": 36.0}
    found = chain.pulldown_currents(pulldown_waves(peak_y, peak_n), figures, 2.0)
    assert found["pulldown_peak_ua"] == pytest.approx(peak)
    assert (found["pulldown_standby_ua"], found["pulldown_off_ua"]) == (120.0, 36.0)
    swapped = chain.pulldown_currents(pulldown_waves(peak_y, peak_n), {"pulldown_y_ua": 36.0, "pulldown_n_ua": 120.0}, 2.0)
    assert swapped["pulldown_standby_ua"] == 120.0


def test_pulldown_reading_fails_on_missing_or_backward_current():
    waves = pulldown_waves(500e-6, 300e-6)
    del waves["pdn3"]
    with pytest.raises(chain.ChainError):
        chain.pulldown_currents(waves, {"pulldown_y_ua": 120.0, "pulldown_n_ua": 36.0}, 2.0)
    with pytest.raises(chain.ChainError, match="backwards"):
        chain.pulldown_currents(pulldown_waves(5e-4, 3e-4), {"pulldown_y_ua": 120.0, "pulldown_n_ua": -5.0}, 2.0)


def share_waves():
    sweep = numpy.linspace(1.3, 2.6, 27)
    off = numpy.concatenate([numpy.full(3, 5.0), numpy.linspace(2.0, 80.0, 24)])
    return {"v-sweep": sweep, "on_ua": numpy.full(27, 100.0), "off_ua": off, "supply_ua": 200 + off}


def test_share_is_read_on_the_rising_branch():
    difference, supply = chain.share_at(share_waves(), 30.0)
    waves = share_waves()
    expected = numpy.interp(30.0, waves["off_ua"][3:], waves["v-sweep"][3:])
    assert difference == pytest.approx(expected)
    assert supply == pytest.approx(230.0)
    with pytest.raises(chain.ChainError, match="outside"):
        chain.share_at(share_waves(), 90.0)
    waves = share_waves()
    del waves["supply_ua"]
    with pytest.raises(chain.ChainError, match="supply_ua"):
        chain.share_at(waves, 30.0)


def test_dotted_levels_and_a_dot_that_does_not_move():
    time = numpy.linspace(0, 8e-9, 801)
    period = 4.0
    times = chain.plateau_times(period)
    dot = numpy.where(time < times[0] * 1e-9 + 0.1e-9, 2.35, 2.62)
    found = chain.dot_levels({"time": time, "v(dot)": dot}, period, 2.50)
    assert found["plateau_swing_mv"] == pytest.approx(270)
    assert found["plateau_offset_pct"] == pytest.approx(100 * (2.50 - 2.485) / 0.27)
    with pytest.raises(chain.ChainError, match="does not switch"):
        chain.dot_levels({"time": time, "v(dot)": numpy.full_like(time, 2.5)}, period, 2.5)
    with pytest.raises(chain.ChainError):
        chain.dot_levels({"time": time}, period, 2.5)


# headroom


def device_waves(first, second):
    time = numpy.array([0.0, 1e-9])
    return {
        "time": time,
        "v(c1)": numpy.array([first, 0.5]),
        "v(c2)": numpy.array([second, 0.5]),
        "v(b)": numpy.array([0.8, 0.8]),
        "v(e)": numpy.array([0.0, 0.0]),
        "v(vcc)": numpy.array([3.4, 3.4]),
    }


class Devices:
    devices = [("q1", "switch", "c1", "b", "e"), ("q2", "switch", "c2", "b", "e")]


@pytest.mark.parametrize("first, second, device", [(1.7, 1.2, "q1"), (1.2, 1.7, "q2")])
def test_worst_picks_the_greater_in_either_order(first, second, device):
    worst = headroom.worst(headroom.stress(device_waves(first, second), Devices))
    value, name, _, _ = worst["switch"]["vce"]
    assert (value, name) == (pytest.approx(1.7), device)
    assert value > headroom.LIMITS["vce"]


def test_stress_in_a_held_window_keeps_its_own_time():
    rows = headroom.stress(device_waves(1.7, 1.2), Devices, hold=(0.5e-9, 2e-9))
    assert [(row["vce"], row["vce_at_ns"]) for row in rows] == [(pytest.approx(0.5), 1.0), (pytest.approx(0.5), 1.0)]


def test_stress_fails_on_a_missing_node():
    waves = device_waves(1.0, 1.0)
    del waves["v(c2)"]
    with pytest.raises(stress.StressError, match="c2 not in the waveforms"):
        headroom.stress(waves, Devices)
    waves = device_waves(1.0, 1.0)
    del waves["v(vcc)"]
    with pytest.raises(stress.StressError, match="vcc"):
        headroom.stress(waves, Devices)


def test_headroom_table_marks_a_value_just_past_the_limit():
    rows = []
    for vbc in (0.449, 0.451):
        entry = {"vce": (1.0, "q", 1.0, 3.4), "veb": (0.1, "q", 1.0, 3.4), "vbc": (vbc, "q", 1.0, 3.4)}
        worst = {role: entry for role in report.ROLES}
        rows.append({"corner": "slow", "temperature": -40, "vcc": 3.23, "deck": f"d{vbc}", "ramp": False, "worst": worst})
    found, lines = report.headroom_rows(rows, ramp=False)
    assert found["switch"]["vbc"][0] == 0.451
    assert any("0.451 (over)" in line for line in lines)
    with pytest.raises(report.ReportError):
        report.headroom_rows([dict(rows[0], error="ngspice failed")], ramp=False)


def test_ramp_sources_flag_a_value_just_past_the_limit():
    def source(vbc):
        return {"vbc": vbc, "vbc_vcc": 2.4}

    row = {"corner": "slow", "temperature": -40, "vcc": 3.23, "deck": "r", "ramp": True,
           "ramp_sources": {"lqs": source(0.449), "cqs": source(0.451)}}
    lines = "\n".join(report.ramp_source_rows([row]))
    assert "0.449 at VCC 2.40 V" in lines and "0.451 (over)" in lines
    with pytest.raises(report.ReportError):
        report.ramp_source_rows([dict(row, error="no convergence")])


def test_headroom_deck_holds_every_cell():
    point = {"kind": "apd", "nx": 1, "switch_current_ua": 150, "collector_swing_mv": 250, "pulldown_emitter_ohm": 2000}
    condition = {
        "point": point,
        "dotted": dict(point, speedup_cap_ff=300),
        "twin": {"kind": "conv", "nx": 1, "switch_current_ua": 90, "collector_swing_mv": 290, "follower_ohm": 24000},
        "corner": "slow", "temperature": -40, "vcc": 3.23, "vcc_minus_vtt": 1.9,
        "high_below_vcc": 0.75, "low_below_vcc": 1.03, "vref_below_vcc": 0.89,
        "twin_high_below_vcc": 0.85, "twin_low_below_vcc": 1.13,
    }
    text, net = headroom.deck(condition)
    names = {device[0] for device in net.devices}
    assert {"qs", "lqs", "cqs", "pqs", "qqs"} <= names
    assert text.count("cdot dot 0") == 1
    assert "cpdy pey vtt 300f" in text
    ramp, _ = headroom.deck(condition, ramp=True)
    assert "ecl_bias.cdl" in ramp and "xbias vcc vee vtt vref_bias vcs ecl_bias" in ramp


# reports


def test_pick_and_replace_fail_loudly():
    with pytest.raises(report.ReportError):
        report.pick([{"nx": 1}, {"nx": 1}], nx=1)
    with pytest.raises(report.ReportError):
        report.pick([{"nx": 1, "error": "no switching", "deck": "d"}], nx=1)
    with pytest.raises(report.ReportError):
        report.replace("no markers here", "design", ["x"])
    text = f".. generated by {report.GENERATOR}: design\nold\n.. end of generated design"
    assert "new" in report.replace(text, "design", ["new"])


def fake_results():
    cells_rows, points = [], {}
    for variant, nx in design.CELLS:
        point = chain.derive(design.apd_point(nx, 30, 240, 2800, 300 * nx if variant == "apdc" else 0))
        point["vcc_minus_vtt_v"] = 1.89
        points[f"{variant}.p{nx}"] = point
        for temperature in (-40, 27, 125):
            for corner in design.CORNERS:
                cells_rows.append({
                    "variant": variant, "nx": nx, "corner": corner, "temperature": temperature, "vcc": 3.4,
                    "deck": f"d_{variant}_{nx}_{corner}_{temperature}", "switches": True,
                    "vcc_minus_vtt_v": 1.89 - 0.002 * (temperature - 27), "vref_below_vcc_v": 0.9 - 0.001 * (temperature - 27),
                    "power_mw": 1.0 * nx, "on_ua": 120.0 * nx, "off_ua": 36.0 * nx, "pulldown_standby_ua": 120.0 * nx,
                    "pulldown_peak_ua": 600.0 * nx, "delay_rise_ps": 50.0, "delay_fall_ps": 110.0, "delay_ps": 80.0,
                })
    return {"block": {"share_pct": 30}, "points": points, "cells": cells_rows}


def test_design_toml_round_trips_through_the_loader(tmp_path):
    results = fake_results()
    conv = {nx: {"nx": nx, "switch_current_ua": 90.0 * nx, "collector_swing_mv": 288.0, "collector_ohm": 3262.0 / nx,
                 "source_emitter_ohm": 1133.0 / nx, "level_ohm": 6800.0 / nx, "power_mw": 1.0 * nx,
                 "follower_ohm": 24000.0 / nx, "follower_current_ua": 103.0 * nx, "delay_rise_ps": 60.0,
                 "delay_fall_ps": 290.0, "delay_ps": 175.0} for nx in (1, 3)}
    path = tmp_path / "design.toml"
    report.design_toml(results, report.slopes(results), conv, path)
    assert path.read_text().startswith("# ") and "benches.study.run" in path.read_text().splitlines()[0]
    loaded = point_file.load(path)
    assert loaded.vcc_range() == (3.23, 3.4, 3.57)
    assert loaded.block["vtt_slope_mv_per_c"] == pytest.approx(2.0)
    assert loaded.block["vref_slope_mv_per_c"] == pytest.approx(1.0)
    assert loaded.stage("apdc", "p3")["speedup_cap_ff"] == 900
    assert loaded.stage("conv", "p1")["follower_ohm"] == 24000
    assert report.gains(results, conv)["apd", 1] == pytest.approx(175 / 80)


def test_ratio_refuses_a_chain_without_delay():
    results = fake_results()
    report.typical(results, "apdc", 3)["switches"] = False
    conv = {nx: {"delay_ps": 100.0} for nx in (1, 3)}
    with pytest.raises(report.ReportError):
        report.gains(results, conv)
