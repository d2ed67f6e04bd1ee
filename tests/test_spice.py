import math
import time

import pytest

from ecl import spice

def test_parse_reads_print_and_meas_lines():
    text = "vbe = 7.901951e-01\ndelay              =  1.52e-10 targ=  3.1e-09 trig=  2.9e-09\n"
    assert spice.parse(text, ("vbe", "delay")) == {"vbe": 0.7901951, "delay": 1.52e-10}


def test_parse_missing_figure_raises():
    with pytest.raises(spice.SpiceError, match="missing figures: delay"):
        spice.parse("vbe = 0.79\n", ("vbe", "delay"))


def test_parse_garbled_value_raises():
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse("vbe = 0.7x9\n", ("vbe",))
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.parse("vbe = \n", ("vbe",))
    with pytest.raises(spice.SpiceError, match="non-finite"):
        spice.parse("vbe = nan\n", ("vbe",))


def test_error_lines_raise():
    with pytest.raises(spice.SpiceError):
        spice.check_errors(" meas tran tx when v(in)=2 rise=1 failed!\n")
    with pytest.raises(spice.SpiceError):
        spice.check_errors("Error: unknown subckt: xbad q 0 foo\n")
    spice.check_errors("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


def test_corner_lines():
    assert spice.corner_lines("slow") == [
        ".lib cornerHBT.lib hbt_wcs",
        ".lib cornerRES.lib res_wcs",
        ".lib cornerCAP.lib cap_wcs",
    ]
    assert spice.corner_lines("typical")[0] == ".lib cornerHBT.lib hbt_typ"
    with pytest.raises(spice.SpiceError):
        spice.corner_lines("nokit")


def test_deck_needs_title_line():
    with pytest.raises(spice.SpiceError, match="title"):
        spice.run(".op\n.end\n", "test_untitled")


def vbe_deck(current="100u", extra=""):
    return "\n".join(
        ["vbe of one npn13G2"]
        + spice.corner_lines("typical")
        + [
            ".temp 27",
            f"i1 0 b {current}",
            "x1 b b 0 0 npn13G2 Nx=1",
            extra,
            ".control",
            "op",
            "let vbe = v(b)",
            "print vbe",
            ".endc",
            ".end",
        ]
    )


def test_vbe_against_hand_estimate():
    figures = spice.run(vbe_deck(), "test_vbe", ("vbe",))

    # ideal diode law from the model card at 27 C, plus the emitter resistance
    saturation = 4.81e-17 * 0.25
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    estimate = 1.018 * thermal * math.log(100e-6 / saturation) + 100e-6 * 7.13 * 4
    assert figures["vbe"] == pytest.approx(estimate, abs=0.01)
    assert (spice.folder("test_vbe") / ".spiceinit").is_file()


def test_bad_netlist_raises():
    with pytest.raises(spice.SpiceError, match="^test_bad: ngspice"):
        spice.run(vbe_deck(extra="xbad q 0 nosuchcell"), "test_bad", ("vbe",))


def test_missing_figure_from_real_run_raises():
    with pytest.raises(spice.SpiceError, match="missing figures: vce"):
        spice.run(vbe_deck(), "test_missing", ("vbe", "vce"))


def finished(result):
    if isinstance(result, Exception):
        raise result
    return result


def test_pool_keeps_order_and_returns_failures(capsys):
    jobs = [
        (vbe_deck("10u"), "test_pool_10u", ("vbe",)),
        (vbe_deck("1m"), "test_pool_1m", ("vbe",)),
        (vbe_deck(), "test_pool_bad", ("vce",)),
    ]
    low, high, bad = spice.run_pool(jobs, workers=2)

    # a missing kit fails every run, so it surfaces here with its own message
    low, high = finished(low), finished(high)
    assert high["vbe"] > low["vbe"] + 0.05
    assert isinstance(bad, spice.SpiceError)
    assert "missing figures: vce" in str(bad)

    lines = sorted(line.split(" ", 1)[1] for line in capsys.readouterr().out.splitlines())
    assert lines == ["test_pool_10u ok", "test_pool_1m ok", "test_pool_bad error: missing figures: vce"]
    with pytest.raises(spice.SpiceError, match="unique"):
        spice.run_pool(jobs[:1] * 2)


def sleeper(item):
    name, seconds = item
    time.sleep(seconds)
    if name == "broken":
        raise ValueError("broken job")
    row = {"deck": name, "seconds": seconds}
    if name.startswith("late"):
        row["error"] = f"{name}: no switching\nsecond line"
    return row


@pytest.mark.parametrize("order", [("slow", "quick"), ("quick", "slow")])
def test_map_pool_prints_in_finishing_order_and_returns_in_input_order(capsys, order):
    seconds = {"slow": 0.6, "quick": 0.0}
    items = [(name, seconds[name]) for name in order]
    rows = spice.map_pool(sleeper, items, workers=2)
    assert [row["deck"] for row in rows] == list(order)
    assert capsys.readouterr().out.splitlines() == ["1/2 quick ok", "2/2 slow ok"]


def test_map_pool_prints_row_errors_and_labels(capsys):
    rows = spice.map_pool(sleeper, [("late_run", 0.0), ("quick", 0.0)], workers=1)
    assert rows[0]["error"].startswith("late_run: no switching")
    assert spice.map_pool(abs, [-3, 2], workers=1) == [3, 2]
    assert spice.map_pool(len, ["x" * 100], workers=1) == [100]
    assert capsys.readouterr().out.splitlines() == [
        "1/2 late_run error: no switching",
        "2/2 quick ok",
        "1/2 -3 ok",
        "2/2 2 ok",
        "1/1 item 0 ok",
    ]


def test_map_pool_prints_and_raises_a_failed_job(capsys):
    with pytest.raises(ValueError, match="broken job"):
        spice.map_pool(sleeper, [("broken", 0.0), ("late", 0.5)], workers=1)
    assert capsys.readouterr().out.splitlines() == ["1/2 ('broken', 0.0) error: broken job"]


def test_run_pool_prints_each_failure(capsys):
    jobs = [(".op\n.end\n", "test_print_a", ()), (".op\n.end\n", "test_print_b", ())]
    results = spice.run_pool(jobs, workers=1)
    assert all(isinstance(result, spice.SpiceError) for result in results)
    assert capsys.readouterr().out.splitlines() == [
        "1/2 test_print_a error: a deck starts with its title line",
        "2/2 test_print_b error: a deck starts with its title line",
    ]


def test_pool_needs_a_worker():
    with pytest.raises(spice.SpiceError, match="worker"):
        spice.map_pool(sleeper, [("quick", 0.0)], workers=0)
