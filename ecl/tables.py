import json
import math
import os
import re
import tomllib
from pathlib import Path

from ecl.paths import TECH

RULE_TABLES = ("rules", "rules_extra")
KIT = "ihp-sg13g2"


class TableError(Exception):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class Rules:
    def __init__(self, data, path):
        self.path = path
        for name in (*RULE_TABLES, "layers"):
            if not isinstance(data.get(name), dict) or not isinstance(data[name].get("source"), str):
                raise TableError(f"{path}: no [{name}] table with its source")
        self.rules, self.tables, self.layers = {}, {}, {}
        for table in RULE_TABLES:
            for key, value in data[table].items():
                if key == "source":
                    continue
                if not _number(value):
                    raise TableError(f"{path}: [{table}] {key} is no number")
                if key in self.rules:
                    raise TableError(f"{path}: {key} stands in two rule tables")
                self.rules[key], self.tables[key] = value, table
        for name, purposes in data["layers"].items():
            if name == "source":
                continue
            if not isinstance(purposes, dict) or not purposes:
                raise TableError(f"{path}: layer {name} has no purposes")
            for purpose, pair in purposes.items():
                if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, int) and n >= 0 for n in pair)):
                    raise TableError(f"{path}: layer {name}.{purpose} is no [layer, datatype]")
                self.layers[name, purpose] = tuple(pair)
        self.devices = {name: table for name, table in data.items() if name not in (*RULE_TABLES, "layers")}
        if "grid" not in self.rules or self.rules["grid"] <= 0:
            raise TableError(f"{path}: no grid")
        self.grid = self.rules["grid"]

    def __getitem__(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise TableError(f"{self.path}: no rule {name}") from None

    def value(self, name):
        return self[name]

    def layer(self, name, purpose="drawing"):
        try:
            return self.layers[name, purpose]
        except KeyError:
            raise TableError(f"{self.path}: no layer {name}.{purpose}") from None

    def device(self, name):
        table = self.devices.get(name)
        if not isinstance(table, dict) or "source" not in table:
            raise TableError(f"{self.path}: no device table [{name}] with its source")
        return table

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6

    def snap(self, value):
        return round(math.floor(value / self.grid + 1e-6) * self.grid, 6)


def read_toml(path, error=None):
    error = error or TableError
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: {problem}") from None


def load(path=None):
    path = Path(path or TECH / "rules.toml")
    return Rules(read_toml(path), path)


def kit_root(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "")) / kit / "libs.tech" / "klayout"
    if "PDK_ROOT" not in os.environ or not root.is_dir():
        raise TableError(f"no kit {kit} under PDK_ROOT")
    return root


def kit_rules(kit=KIT):
    root = kit_root(kit)
    decks = root / "tech" / "drc" / "rule_decks"
    values = json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"]
    stated = {}
    for name, value in re.findall(r'\.output\("([^"]+)",\s*"[^"]*=\s*(-?[\d.]+)"\)', (decks / "sg13g2_maximal.drc").read_text()):
        stated.setdefault(name.replace(".", "_"), float(value))
    return {"rules": values, "rules_extra": {key: value for key, value in stated.items() if key not in values}}


def kit_layers(kit=KIT):
    text = (kit_root(kit) / "tech" / "sg13g2.lyp").read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>", text)
    if not pairs:
        raise TableError(f"kit {kit}: its layer properties hold no layer")
    return {tuple(name.split(".", 1)): (int(layer), int(datatype)) for name, layer, datatype in pairs}


def differences(rules, kit=KIT):
    found, kit_values, layers = [], kit_rules(kit), kit_layers(kit)
    for key, value in rules.rules.items():
        expected = kit_values[rules.tables[key]].get(key)
        if expected is None:
            found.append(f"{key}: no such rule in [{rules.tables[key]}] of the kit")
        elif not _number(expected) or not math.isclose(value, expected, rel_tol=0, abs_tol=1e-9):
            found.append(f"{key}: {value} here, {expected} in the kit")
    for (name, purpose), pair in rules.layers.items():
        if (name, purpose) not in layers:
            found.append(f"layer {name}.{purpose}: no such layer in the kit")
        elif layers[name, purpose] != pair:
            found.append(f"layer {name}.{purpose}: {pair[0]}/{pair[1]} here, {layers[name, purpose][0]}/{layers[name, purpose][1]} in the kit")
    return found
