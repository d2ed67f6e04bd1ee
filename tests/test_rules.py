from pathlib import Path

import pytest

from ecl import tables

CASES = Path(__file__).parent / "cases"


def test_table_matches_kit():
    rules = tables.load()
    assert rules.rules and rules.layers
    assert tables.differences(rules) == []


@pytest.mark.parametrize("case, says", [
    ("rules_step_off", "Act_b: 0.215 here, 0.21 in the kit"),
    ("rules_extra_step_off", "npnG2_c: 0.195 here, 0.2 in the kit"),
    ("rules_unknown_name", "Act_z: no such rule"),
    ("rules_layer_off", "layer Metal1.pin: 8/1 here, 8/2 in the kit"),
])
def test_planted_difference_fails(case, says):
    found = tables.differences(tables.load(CASES / f"{case}.toml"))
    assert len(found) == 1 and found[0].startswith(says)


@pytest.mark.parametrize("case", ["rules_garbled", "rules_not_number", "rules_missing"])
def test_bad_table_raises(case):
    with pytest.raises(tables.TableError):
        tables.load(CASES / f"{case}.toml")


def test_wrong_kit_raises():
    with pytest.raises(tables.TableError):
        tables.differences(tables.load(), kit="nokit")


def test_unknown_rule_raises():
    rules = tables.load()
    assert rules["Cnt_a"] == 0.16
    with pytest.raises(tables.TableError):
        rules["Cnt_z"]
    with pytest.raises(tables.TableError):
        rules.layer("Metal9")
