import shutil
from pathlib import Path

import numpy
import pytest

from ecl import design, stress
from ecl.paths import ROOT

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "stress_table.sp"
SWAPPED = CASES / "stress_table_swapped.sp"


# netlist reader


def test_reads_cdl_and_extraction_alike():
    cdl = stress.read_netlist(CASES / "stress_schematic.cdl", "ecl_bias")
    assert cdl == [("XQCAS", "half", "VCC", "casc"), ("XQFOL", "VCC", "half", "VREF"), ("XQSRC", "casc", "VCS", "VEE")]
    extracted = stress.read_netlist(CASES / "stress_extracted.spice", "ECL_BIAS")
    assert [device.name for device in extracted] == ["XQCAS", "X3", "X4", "XQSRC"]
    assert {tuple(device[1:]) for device in extracted} == {tuple(device[1:]) for device in cdl}


def test_reads_every_hbt_of_the_bias_cell():
    text = (ROOT / "cdl" / "ecl_bias.cdl").read_text()
    count = sum(1 for line in text.splitlines() if "npn13G2" in line.split())
    found = stress.read_hbts(text, "ecl_bias")
    assert len(found) == count
    assert ("XQOUT", "vcsc", "vcsb", "VCS") in found


@pytest.mark.parametrize("case, cell, says", [
    ("stress_schematic.cdl", "ecl_other", "no subckt ecl_other"),
    ("stress_no_hbt.cdl", "ecl_bias", "no npn13G2"),
    ("stress_no_substrate.cdl", "ecl_bias", "unreadable"),
    ("stress_no_nx.cdl", "ecl_bias", "unreadable"),
    ("stress_unterminated.cdl", "ecl_bias", "no .ends"),
])
def test_bad_netlist_raises(case, cell, says):
    with pytest.raises(stress.StressError, match=says):
        stress.read_netlist(CASES / case, cell)


def test_missing_netlist_raises():
    with pytest.raises(stress.StressError, match="no netlist"):
        stress.read_netlist(CASES / "stress_none.cdl", "ecl_bias")


# device voltages


def nodes(**values):
    return {name: numpy.array(series, float) for name, series in values.items()}


TWO = [("QA", "ca", "ba", "ea"), ("QB", "cb", "bb", "eb")]
QUIET = {"cb": [0, 0, 0], "bb": [0, 0, 0], "eb": [0, 0, 0]}


def test_misses_just_past_each_limit():
    under = nodes(ca=[1.599, 0, 0], ba=[0, 0, 0.449], ea=[0, 0.999, 0], **QUIET)
    assert stress.misses(stress.worst(stress.peaks(under, TWO))) == []
    over = nodes(ca=[1.601, 0, 0], ba=[0, 0, 0.451], ea=[0, 1.001, 0], **QUIET)
    found = stress.worst(stress.peaks(over, TWO))
    assert [miss.split()[0] for miss in stress.misses(found)] == ["vce", "veb", "vbc"]
    assert [found[figure].at for figure in stress.FIGURES] == [0, 1, 2]


@pytest.mark.parametrize("order", [TWO, TWO[::-1]])
def test_worst_device_in_either_order(order):
    data = nodes(ca=[1.2, 1.0, 1.0], ba=[0, 0, 0], ea=[0, 0, 0], cb=[1.0, 1.3, 1.0], bb=[0, 0, 0], eb=[0, 0, 0])
    found = stress.worst(stress.peaks(data, order))
    assert found["vce"] == (pytest.approx(1.3), "QB", 1)


def test_window_ignores_samples_outside_it():
    data = nodes(ca=[1.5, 1.1, 1.2, 1.7], ba=[0, 0, 0, 0], ea=[0, 0, 0, 0])
    keep = numpy.array([False, True, True, False])
    (peak,) = [row["vce"] for row in stress.peaks(data, TWO[:1], keep)]
    assert (peak.value, peak.at) == (pytest.approx(1.2), 2)


def test_missing_node_or_figure_raises():
    with pytest.raises(stress.StressError, match="not in the waveforms"):
        stress.peaks(nodes(ca=[0, 0], ba=[0, 0]), TWO[:1])
    with pytest.raises(stress.StressError, match="no value for veb"):
        stress.misses({"vce": (1.0, "QA", 0), "vbc": (0.1, "QA", 0)})


# post script on recorded waveforms


def record(folder, table=TABLE, **runs):
    """the records of a run, every node at 0 V except those given per run"""
    names = stress.nodes_of(stress.read_table(table))
    for name, _ in stress.RECORDS:
        given = runs.get(name.removeprefix("stress_").removesuffix(".txt"), {})
        length = len(next(iter(given.values()))) if given else 3
        scale = numpy.arange(length) * (1e-9 if "tran" in name else 0.1)
        columns = [scale] + [numpy.asarray(given.get(node, numpy.zeros(length)), float) for node in names]
        header = " ".join(["time" if "tran" in name else "v-sweep"] + [f"v({node})" for node in names])
        numpy.savetxt(folder / name, numpy.column_stack(columns), header=header, comments="")


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def sentence(lines, figure):
    (found,) = [line for line in lines if line.startswith(f"worst {stress.WORDS[figure]} ")]
    assert "=" not in found
    return found


@pytest.mark.parametrize("figure, nets, run", [
    ("vce", {"cb": [0, 1.601, 0]}, "tran"),
    ("veb", {"eb": [0, 1.001, 0]}, "dc"),
    ("vbc", {"bb": [0, 0.451, 0]}, "dc"),
])
def test_device_just_past_each_limit(tmp_path, figure, nets, run):
    limit = stress.LIMITS[figure]
    quiet = {"ca": [0, 0.2, 0.2], "vcc": [0, 3.4, 3.4]}
    record(tmp_path, **{run: dict(quiet, **nets)})
    lines = stress.evaluate(TABLE, tmp_path)
    assert figures(lines)[f"{figure}_max_v"] > limit
    text = sentence(lines, figure)
    assert "xb.QB" in text and "over" in text

    under = {net: [value - 0.002 if value > limit else value for value in series] for net, series in nets.items()}
    record(tmp_path, **{run: dict(quiet, **under)})
    lines = stress.evaluate(TABLE, tmp_path)
    assert figures(lines)[f"{figure}_max_v"] <= limit
    assert "within" in sentence(lines, figure)


@pytest.mark.parametrize("table", [TABLE, SWAPPED])
def test_post_finds_the_worst_device_in_either_order(tmp_path, table):
    record(tmp_path, table, tran={"ca": [0, 1.2, 1.0], "cb": [0, 1.0, 1.3], "vcc": [0, 3.3, 3.4]},
           dc={"ca": [0, 1.25, 0], "vcc": [0, 0.1, 0.2]})
    lines = stress.evaluate(table, tmp_path)
    assert figures(lines)["vce_max_v"] == pytest.approx(1.3)
    text = sentence(lines, "vce")
    assert "xb.QB" in text and "transient at 2.00 ns with VCC at 3.400 V" in text


def test_post_says_where_in_a_sweep(tmp_path):
    record(tmp_path, dc={"ba": [0, 0.3, 0.1], "vcc": [0, 1.7, 3.4]})
    text = sentence(stress.evaluate(TABLE, tmp_path), "vbc")
    assert "xa.QA" in text and "DC sweep of VCC from 0 V, then of the VTT load to 12 mA at VCC 1.700 V" in text


def test_post_names_the_schematic_device_of_a_split_emitter(tmp_path):
    table = tmp_path / "deck.sp"
    table.write_text("split\n* hbt xbias.X20 ca ba ea XQOUT/XQOUT2\n.end\n")
    record(tmp_path, table, tran={"ca": [0, 1.0, 1.0]})
    assert "xbias.X20 (XQOUT/XQOUT2)" in sentence(stress.evaluate(table, tmp_path), "vce")


@pytest.mark.parametrize("case", ["stress_garbled_waves.txt", "stress_empty_waves.txt"])
def test_garbled_waveform_file_raises(tmp_path, case):
    record(tmp_path)
    shutil.copy(CASES / case, tmp_path / "stress_tran.txt")
    with pytest.raises(stress.StressError, match="garbled"):
        stress.evaluate(TABLE, tmp_path)


def test_missing_waveform_file_raises(tmp_path):
    record(tmp_path)
    (tmp_path / "stress_dc.txt").unlink()
    with pytest.raises(stress.StressError, match="no waveform file"):
        stress.evaluate(TABLE, tmp_path)


def test_recorded_nodes_must_match_the_table(tmp_path):
    record(tmp_path, SWAPPED)
    one = tmp_path / "one.sp"
    one.write_text("one device\n* hbt xa.QA ca ba ea QA\n.end\n")
    with pytest.raises(stress.StressError, match="does not hold: bb, cb, eb"):
        stress.evaluate(one, tmp_path)
    text = (tmp_path / "stress_tran.txt").read_text().replace("v(eb)", "v(ez)")
    (tmp_path / "stress_tran.txt").write_text(text)
    with pytest.raises(stress.StressError, match="lacks nodes of the deck's table: eb"):
        stress.evaluate(TABLE, tmp_path)


def test_garbled_or_missing_table_raises(tmp_path):
    record(tmp_path)
    with pytest.raises(stress.StressError, match="garbled HBT row"):
        stress.evaluate(CASES / "stress_table_garbled.sp", tmp_path)
    with pytest.raises(stress.StressError, match="no HBT table"):
        stress.evaluate(CASES / "stress_config.toml", tmp_path)
    with pytest.raises(stress.StressError, match="no deck"):
        stress.evaluate(tmp_path / "none.sp", tmp_path)


def test_post_command_exits_non_zero(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stress.main(["post", str(TABLE)])
    assert "vce_max_v = 0.0000" in capsys.readouterr().out
    (tmp_path / "stress_tran.txt").unlink()
    with pytest.raises(SystemExit) as stopped:
        stress.main(["post", str(TABLE)])
    assert "no waveform file" in str(stopped.value.code)


# deck generator


def project(tmp_path, cells=("ecl_bias", "ecl_vtt", "ecl_bias_fixed")):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "cdl").mkdir()
    names = {"ecl_bias": ("stress_extracted.spice", "stress_schematic.cdl"),
             "ecl_vtt": ("stress_vtt.spice", "stress_vtt.cdl"),
             "ecl_bias_fixed": ("stress_bias_fixed.spice", "stress_bias_fixed.cdl"),
             "ecl_buf_conv_p1": ("stress_buffer.spice", "stress_buffer.cdl")}
    for cell in cells:
        extracted, schematic = names[cell]
        shutil.copy(CASES / extracted, tmp_path / "build" / "extracted" / f"{cell}.spice")
        shutil.copy(CASES / schematic, tmp_path / "cdl" / f"{cell}.cdl")
    shutil.copy(CASES / "stress_config.toml", tmp_path / "config.toml")
    return tmp_path


def generated(root, **extra):
    path = root / "stress.sp"
    path.write_text(stress.deck_text("stress.sp", "config.toml", root, **extra))
    return path.read_text().splitlines()


def test_deck_wires_the_bias_cells_and_records_every_terminal(tmp_path):
    root = project(tmp_path)
    lines = generated(root)
    assert lines[0].startswith("stress of every HBT, generated by `$PYTHON_EXE -m ecl.stress deck stress.sp")
    assert "xbias vcc vee vtt vref vcs ecl_bias" in lines
    assert "xvtt vcc vee vtt vref vcs ecl_vtt" in lines
    assert "xbias_fixed vcc vee vref_fixed vcs_fixed ecl_bias_fixed" in lines
    assert "vsweep sweep 0 dc 0 pwl(0 0 100n 1)" in lines

    table = stress.read_table(root / "stress.sp")
    assert len(table) == 4 + 1 + 2
    assert ("xbias.X3", "vcc", "xbias.half", "vref", "XQFOL") in table
    assert ("xbias_fixed.XQSRC", "vref_fixed", "vcs_fixed", "vee", "XQSRC") in table
    assert ("xvtt.XQSHUNT", "vtt", "xvtt.shunt", "vee", "XQSHUNT") in table

    records = [line.split() for line in lines if line.startswith("wrdata ")]
    assert [fields[1] for fields in records] == [name for name, _ in stress.RECORDS]
    expected = [f"v({node})" for node in stress.nodes_of(table)]
    for fields in records:
        assert fields[2:] == expected
    assert len(set(expected)) == len(expected) and expected[0] == "v(vcc)"


def test_deck_raises_the_vtt_load_only_once_vcc_is_up(tmp_path):
    lines = generated(project(tmp_path))
    assert "bvcc vcc 0 v={vdd} * min(max(v(sweep), 0.004), 1)" in lines
    assert "bsink vcc vtt i=1m * (v(sink_ma) + 12 * max(v(sweep) - 1, 0))" in lines
    assert "vsink sink_ma 0 dc 0 pwl(0 0 1200n 0 1201n 12 1600n 12 1601n 0)" in lines
    assert lines.index("dc vsweep 0 2 0.02") < lines.index("wrdata stress_dc.txt " + " ".join(
        f"v({node})" for node in stress.nodes_of(stress.read_table(tmp_path / "stress.sp"))))


def test_generated_deck_feeds_the_post_script(tmp_path):
    root = project(tmp_path)
    generated(root)
    deck = root / "stress.sp"
    run = root / "run"
    run.mkdir()
    # only the follower sees 1.6 V; its twin on the same nets comes later in the table
    record(run, deck, tran={"xbias.half": [0, 0.5, 0.5], "vref": [0, -0.6, -0.6], "vcc": [0, 1.0, 1.0]})
    text = sentence(stress.evaluate(deck, run), "vce")
    assert "xbias.X3 (XQFOL)" in text and "1.6000 V" in text


def test_deck_refuses_an_undriven_vtt(tmp_path):
    root = project(tmp_path, cells=("ecl_bias",))
    (root / "config.toml").write_text((root / "config.toml").read_text().replace(
        'cells = ["ecl_bias", "ecl_vtt", "ecl_bias_fixed"]', 'cells = ["ecl_bias"]'))
    with pytest.raises(stress.StressError, match="VTT is driven by ecl_vtt"):
        generated(root)
    lines = generated(root, stand_ins={"vtt": ["vvtt vtt 0 1.1"]})
    assert "vvtt vtt 0 1.1" in lines and not any(line.startswith("xvtt ") for line in lines)


def test_deck_refuses_a_cell_without_stimulus(tmp_path):
    root = project(tmp_path)
    config = root / "config.toml"
    config.write_text(config.read_text().replace('"ecl_bias_fixed"]', '"ecl_bias_fixed", "ecl_buf_apd_p1"]')
                      + '\n[[cell]]\nname = "ecl_buf_apd_p1"\nports = "A Y YN VCC VEE VTT VREF VCS"\n')
    with pytest.raises(stress.StressError, match="no stimulus for ecl_buf_apd_p1"):
        generated(root)


def test_deck_needs_every_extracted_netlist(tmp_path):
    root = project(tmp_path)
    (root / "build" / "extracted" / "ecl_vtt.spice").unlink()
    with pytest.raises(stress.StressError, match="run `signoff extract config.toml`"):
        generated(root)


def test_deck_refuses_ports_out_of_order(tmp_path):
    root = project(tmp_path)
    path = root / "build" / "extracted" / "ecl_vtt.spice"
    path.write_text(path.read_text().replace("ecl_vtt VCC VEE VTT", "ecl_vtt VEE VCC VTT"))
    with pytest.raises(stress.StressError, match="has ports VEE VCC VTT"):
        generated(root)


def test_check_finds_a_stale_deck(tmp_path):
    root = project(tmp_path)
    generated(root)
    assert stress.check("stress.sp", "config.toml", root) == []
    path = root / "stress.sp"
    path.write_text(path.read_text().replace("xvtt vcc", "xvtt vee"))
    assert any(line.startswith("+xvtt vcc") for line in stress.check("stress.sp", "config.toml", root))


def with_buffer(root):
    config = root / "config.toml"
    config.write_text(config.read_text().replace('"ecl_bias_fixed"]', '"ecl_bias_fixed", "ecl_buf_conv_p1"]')
                      + '\n[[cell]]\nname = "ecl_buf_conv_p1"\nports = "A Y Y_N VCC VEE VTT VREF VCS"\n')
    return root


def test_deck_holds_each_input_state_of_a_logic_cell(tmp_path):
    root = with_buffer(project(tmp_path, cells=("ecl_bias", "ecl_vtt", "ecl_bias_fixed", "ecl_buf_conv_p1")))
    lines = generated(root)
    assert "xbuf_conv_p1 data buf_conv_p1_y buf_conv_p1_y_n vcc vee vtt vref vcs ecl_buf_conv_p1" in lines
    assert "xbuf_conv_p1_b datab buf_conv_p1_b_y buf_conv_p1_b_y_n vcc vee vtt vref vcs ecl_buf_conv_p1" in lines
    block = design.load().block
    middle = f"v(vcc) - {block['vref_below_vcc_v_27c']:g} + {block['vref_slope_mv_per_c']:g}m * (temper - 27)"
    assert f"bdata data 0 v=max({middle} + 0.15 * (2 * v(toggle) - 1), 0)" in lines
    assert f"bdatab datab 0 v=max({middle} - 0.15 * (2 * v(toggle) - 1), 0)" in lines
    assert "vtoggle toggle 0 dc 0 pulse(0 1 5n 200p 200p 9.8n 20n)" in lines
    loads = sorted(line for line in lines if line.startswith("c"))
    assert loads == ["cbuf_conv_p1_b_y buf_conv_p1_b_y 0 0.3p", "cbuf_conv_p1_b_y_n buf_conv_p1_b_y_n 0 0.3p",
                     "cbuf_conv_p1_y buf_conv_p1_y 0 0.3p", "cbuf_conv_p1_y_n buf_conv_p1_y_n 0 0.3p"]

    table = stress.read_table(root / "stress.sp")
    assert ("xbuf_conv_p1.XQA", "xbuf_conv_p1.ca", "data", "xbuf_conv_p1.tail", "XQA") in table
    assert ("xbuf_conv_p1_b.XQA", "xbuf_conv_p1_b.ca", "datab", "xbuf_conv_p1_b.tail", "XQA") in table
    assert ("xbuf_conv_p1_b.X2", "vcc", "xbuf_conv_p1_b.ca", "buf_conv_p1_b_y", "XFY") in table
    assert "* from config.toml and build/extracted/ecl_bias.spice, build/extracted/ecl_vtt.spice, " \
           "build/extracted/ecl_bias_fixed.spice, build/extracted/ecl_buf_conv_p1.spice" in lines


def test_deck_without_logic_cells_has_no_data_sources(tmp_path):
    lines = generated(project(tmp_path))
    assert not any(line.startswith(("vtoggle", "bdata", "c")) for line in lines)
