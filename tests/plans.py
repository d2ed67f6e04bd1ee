from ecl import cell


def schematic(text, name):
    """devices of one subcircuit read field by field, as name: (model, nodes, sizes)"""
    found, inside = {}, False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".SUBCKT", name]:
            inside = True
        elif fields[:1] == [".ENDS"]:
            inside = False
        elif inside and fields and not fields[0].startswith("*"):
            words = [field for field in fields if "=" not in field]
            sizes = {key: value for key, value in (field.split("=") for field in fields if "=" in field)}
            model, nodes = words[-1], tuple(words[1:-1])
            if model == "npn13G2":
                found[words[0]] = (model, nodes[:3], {"nx": int(sizes["Nx"])})
            elif model in ("rppd", "cap_cmim"):
                values = {key: float(sizes[key].removesuffix("u")) for key in ("w", "l")}
                # a resistor's ends may be drawn either way round
                ends = frozenset(nodes[:2]) if model == "rppd" else nodes[:2]
                found[words[0]] = (model, ends, values)
            else:
                raise ValueError(f"unknown device line {line!r}")
    return found



def script(plan):
    """the same list from a layout script's plan, shunt included"""
    found = {}
    groups = [(plan.tiers, plan.resistors), ([], plan.shelf), *plan.sections]
    if plan.shunt is not None:
        groups.append((plan.shunt.tiers, []))
    for tiers, resistors in groups:
        for name, nx, *nodes in (hbt for tier in tiers for hbt in tier):
            found["X" + name] = ("npn13G2", tuple(nodes), {"nx": nx})
        for name, w, l, *nodes in cell.flat(resistors):
            found["X" + name] = ("rppd", frozenset(nodes), {"w": w, "l": l})
    for name, w, l, *nodes in plan.capacitors:
        found["X" + name] = ("cap_cmim", tuple(nodes), {"w": w, "l": l})
    return found


def compare(plan, text):
    drawn, wanted = script(plan), schematic(text, plan.name)
    differences = sorted(name for name in drawn.keys() | wanted.keys() if drawn.get(name) != wanted.get(name))
    assert not differences, f"layout and schematic differ in {differences}"


# the current check of a layout script


def way(plan, label):
    found = [entry for entry in plan.wiring["pins"] if entry["pin"] == label]
    assert len(found) == 1, label
    return found[0]


def without(currents, device, value):
    rest = [(mA, " ".join(name for name in names.split() if name != device)) for mA, names in currents]
    return [entry for entry in rest if entry[1]] + [(value, device)]


def either_side(module, wiring, device, limit):
    """the shortfalls of a layout script with one device's current just below and just past limit"""
    return [module.shortfalls(wiring, without(module.CURRENTS, device, limit + step)) for step in (-0.001, 0.001)]
