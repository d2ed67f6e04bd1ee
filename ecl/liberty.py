import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ecl.paths import ROOT

# units of the written files; tables hold seconds, farads and watts in memory
TIME_UNIT, TIME_SCALE = "1ns", 1e-9
CAPACITANCE_UNIT, CAPACITANCE_SCALE = "pf", 1e-12
POWER_UNIT, POWER_SCALE = "1uW", 1e-6

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = ("positive_unate", "negative_unate")

# the Verilog delays are the typical table entries nearest this input slew and load
VERILOG_SLEW = 50e-12
VERILOG_LOAD = 40e-15
VERILOG = "verilog/{cell}.v"


class LibertyError(RuntimeError):
    pass


@dataclass
class Table:
    values: list  # one row per input slew, one column per load


@dataclass
class Arc:
    related: str
    sense: str
    tables: dict  # cell_rise, cell_fall, rise_transition, fall_transition


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    function: str = None
    max_capacitance: float = None
    arcs: list = field(default_factory=list)
    levels: tuple = None  # an input's 0 and 100 % levels, in volts
    rise_capacitance: float = None
    fall_capacitance: float = None
    waveforms: dict = field(default_factory=dict)  # edge (1 rise, 0 fall): (name, times of each share, a row for each slew)


@dataclass
class Cell:
    name: str
    area: float
    leakage: float
    pins: list


@dataclass
class Library:
    name: str
    command: str
    vdd: float
    temperature: float
    input_threshold: float  # percent of the input levels, from the low one
    slews: tuple
    loads: tuple
    cells: list
    supplies: dict = field(default_factory=lambda: {"VCC": "primary_power", "VEE": "primary_ground"})
    output_threshold: float = 50.0
    slew_lower: float = 20.0
    slew_upper: float = 80.0
    shares: tuple = ()  # normalized voltages of the driver waveforms


# functions


def tokens(text):
    found = re.findall(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!'*&+|^()]|\S)", text)
    if "".join(found) != re.sub(r"\s", "", text):
        raise LibertyError(f"unreadable function {text!r}")
    return found


def parse_function(text):
    """a Liberty function as a tree: a name, 0 or 1, ("!", a), or (operator, a, b)"""
    words = tokens(text)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        position += 1
        return words[position - 1]

    def primary():
        word = peek()
        if word is None:
            raise LibertyError(f"function {text!r} ends early")
        if word == "!":
            take()
            tree = ("!", primary())
        elif word == "(":
            take()
            tree = either()
            if take_if(")") is None:
                raise LibertyError(f"function {text!r} has an unclosed parenthesis")
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[01]", word):
            take()
            tree = int(word) if word in "01" else word
        else:
            raise LibertyError(f"unexpected {word!r} in function {text!r}")
        while peek() == "'":
            take()
            tree = ("!", tree)
        return tree

    def take_if(word):
        return take() if peek() == word else None

    def both():
        tree = primary()
        while peek() in ("*", "&"):
            take()
            tree = ("&", tree, primary())
        return tree

    def differ():
        tree = both()
        while peek() == "^":
            take()
            tree = ("^", tree, both())
        return tree

    def either():
        tree = differ()
        while peek() in ("+", "|"):
            take()
            tree = ("|", tree, differ())
        return tree

    tree = either()
    if peek() is not None:
        raise LibertyError(f"unexpected {peek()!r} in function {text!r}")
    return tree


def names(tree):
    if isinstance(tree, str):
        return {tree}
    if isinstance(tree, int):
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        if tree not in levels:
            raise LibertyError(f"no level for {tree}")
        return int(bool(levels[tree]))
    values = [evaluate(part, levels) for part in tree[1:]]
    if tree[0] == "!":
        return 1 - values[0]
    return {"&": values[0] & values[1], "|": values[0] | values[1], "^": values[0] ^ values[1]}[tree[0]]


def verilog_expression(tree, outer=True):
    if isinstance(tree, int):
        return f"1'b{tree}"
    if isinstance(tree, str):
        return tree
    if tree[0] == "!":
        return "~" + verilog_expression(tree[1], False)
    text = f" {tree[0]} ".join(verilog_expression(part, False) for part in tree[1:])
    return text if outer else f"({text})"


# writing


def number(value, digits=6):
    text = f"{value:.{digits}g}"
    if not math.isfinite(value) or "e" in text:
        text = f"{value:.{digits + 4}f}".rstrip("0").rstrip(".")
    return text


def row(values, scale, decimals):
    return ", ".join(f"{value / scale:.{decimals}f}" for value in values)


def check(library):
    """the library's own consistency; a table of another shape, a slew of zero or a bad index is refused"""
    for name, index in (("slew", library.slews), ("load", library.loads)):
        if len(index) < 2 or any(not math.isfinite(value) or value <= 0 for value in index):
            raise LibertyError(f"the {name} index needs two or more positive values")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"the {name} index does not rise")
    for value, what in ((library.input_threshold, "input"), (library.output_threshold, "output"),
                        (library.slew_lower, "lower slew"), (library.slew_upper, "upper slew")):
        if not 0 < value < 100:
            raise LibertyError(f"the {what} threshold {value} is not a percentage")
    if library.slew_lower >= library.slew_upper:
        raise LibertyError("the lower slew threshold is not below the upper one")
    if library.shares and (any(later <= earlier for earlier, later in zip(library.shares, library.shares[1:]))
                           or not 0 <= library.shares[0] < library.shares[-1] <= 1):
        raise LibertyError("the normalized voltages of the driver waveforms do not rise from 0 to 1")
    if not library.cells:
        raise LibertyError("a library needs a cell")
    for cell in library.cells:
        if not math.isfinite(cell.area) or cell.area <= 0:
            raise LibertyError(f"{cell.name}: area {cell.area}")
        if not math.isfinite(cell.leakage) or cell.leakage < 0:
            raise LibertyError(f"{cell.name}: leakage {cell.leakage}")
        for pin in cell.pins:
            if pin.direction not in ("input", "output"):
                raise LibertyError(f"{cell.name}/{pin.name}: direction {pin.direction}")
            if pin.direction == "input" and (pin.capacitance is None or not pin.capacitance > 0):
                raise LibertyError(f"{cell.name}/{pin.name}: an input needs a positive capacitance")
            for value in (pin.rise_capacitance, pin.fall_capacitance):
                if value is not None and not (math.isfinite(value) and value > 0):
                    raise LibertyError(f"{cell.name}/{pin.name}: a rise or fall capacitance of {value}")
            if pin.direction == "output" and not pin.function:
                raise LibertyError(f"{cell.name}/{pin.name}: an output needs a function")
            for edge, (name, rows) in pin.waveforms.items():
                where = f"{cell.name}/{pin.name} driver waveform {name}"
                if edge not in (0, 1) or not library.shares:
                    raise LibertyError(f"{where}: no edge {edge!r} or no normalized voltages")
                if len(rows) != len(library.slews) or any(len(times) != len(library.shares) for times in rows):
                    raise LibertyError(f"{where}: not {len(library.slews)} rows of {len(library.shares)} times")
                if not all(math.isfinite(value) for times in rows for value in times) or any(
                        later <= earlier for times in rows for earlier, later in zip(times, times[1:])):
                    raise LibertyError(f"{where}: its times do not rise")
            for arc in pin.arcs:
                if arc.sense not in SENSES:
                    raise LibertyError(f"{cell.name}/{pin.name}: timing sense {arc.sense}")
                if sorted(arc.tables) != sorted(TABLES):
                    raise LibertyError(f"{cell.name}/{pin.name}: the arc from {arc.related} needs {', '.join(TABLES)}")
                for kind, table in arc.tables.items():
                    where = f"{cell.name}/{pin.name} {kind} from {arc.related}"
                    if len(table.values) != len(library.slews) or any(len(line) != len(library.loads) for line in table.values):
                        raise LibertyError(f"{where}: the table is not {len(library.slews)} by {len(library.loads)}")
                    if not all(math.isfinite(value) for line in table.values for value in line):
                        raise LibertyError(f"{where}: non-finite entry")
                    if kind.endswith("transition") and min(min(line) for line in table.values) <= 0:
                        raise LibertyError(f"{where}: a slew of zero or less")


def template_name(library):
    return f"delay_{len(library.slews)}x{len(library.loads)}"


def waveform_text(library):
    """the template and the normalized driver waveforms of every input pin"""
    if not library.shares:
        return []
    template = f"wave_{len(library.slews)}x{len(library.shares)}"
    slews = f'index_1 ("{", ".join(number(value / TIME_SCALE) for value in library.slews)}");'
    shares = f'index_2 ("{", ".join(number(value) for value in library.shares)}");'
    lines = [f"  lu_table_template ({template}) {{", "    variable_1 : input_net_transition;",
             "    variable_2 : normalized_voltage;", f"    {slews}", f"    {shares}", "  }"]
    for cell in library.cells:
        for pin in cell.pins:
            for _, (name, rows) in sorted(pin.waveforms.items(), reverse=True):
                rows = [f'"{row(times, TIME_SCALE, 5)}"' for times in rows]
                lines += [f"  normalized_driver_waveform ({template}) {{", f'    driver_waveform_name : "{name}";',
                          f"    {slews}", f"    {shares}",
                          "    values ( \\\n      " + ", \\\n      ".join(rows) + " \\\n    );", "  }"]
    return lines


def text(library):
    check(library)
    template = template_name(library)
    lines = [
        f"/* generated by {library.command} */",
        f"library ({library.name}) {{",
        "  delay_model : table_lookup;",
        f'  time_unit : "{TIME_UNIT}";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        f'  leakage_power_unit : "{POWER_UNIT}";',
        f"  capacitive_load_unit (1, {CAPACITANCE_UNIT});",
        "  nom_process : 1;",
        f"  nom_voltage : {number(library.vdd)};",
        f"  nom_temperature : {number(library.temperature)};",
        f"  operating_conditions ({library.name}) {{",
        "    process : 1;",
        f"    voltage : {number(library.vdd)};",
        f"    temperature : {number(library.temperature)};",
        "  }",
        f"  default_operating_conditions : {library.name};",
    ]
    for supply, kind in library.supplies.items():
        lines.append(f"  voltage_map ({supply}, {number(library.vdd if 'power' in kind else 0.0)});")

    # thresholds in percent of each pin's own levels
    for edge in ("rise", "fall"):
        lines += [
            f"  input_threshold_pct_{edge} : {library.input_threshold:.2f};",
            f"  output_threshold_pct_{edge} : {number(library.output_threshold)};",
            f"  slew_lower_threshold_pct_{edge} : {number(library.slew_lower)};",
            f"  slew_upper_threshold_pct_{edge} : {number(library.slew_upper)};",
        ]
    lines += [
        "  slew_derate_from_library : 1;",
        f"  lu_table_template ({template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(number(value / TIME_SCALE) for value in library.slews)}");',
        f'    index_2 ("{", ".join(number(value / CAPACITANCE_SCALE) for value in library.loads)}");',
        "  }",
    ]
    lines += waveform_text(library)
    for cell in library.cells:
        lines += cell_text(library, cell, template)
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_text(library, cell, template):
    power = next(name for name, kind in library.supplies.items() if "power" in kind)
    ground = next(name for name, kind in library.supplies.items() if "ground" in kind)
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {cell.area:.4f};",
        f"    cell_leakage_power : {number(cell.leakage / POWER_SCALE, 5)};",
    ]
    for supply, kind in library.supplies.items():
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", f"      pg_type : {kind};", "    }"]
    for pin in cell.pins:
        lines += [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};",
                  f"      related_power_pin : {power};", f"      related_ground_pin : {ground};"]
        if pin.direction == "input":
            if pin.levels:
                lines.append(f"      /* thresholds in percent of {number(pin.levels[0], 5)} to {number(pin.levels[1], 5)} V */")
            lines.append(f"      capacitance : {number(pin.capacitance / CAPACITANCE_SCALE, 4)};")
            lines += [f"      {edge}_capacitance : {number(value / CAPACITANCE_SCALE, 4)};"
                      for edge, value in (("rise", pin.rise_capacitance), ("fall", pin.fall_capacitance)) if value is not None]
            lines += [f'      driver_waveform_{"rise" if edge else "fall"} : "{name}";' for edge, (name, _) in sorted(pin.waveforms.items(), reverse=True)]
        else:
            lines += [f'      function : "{pin.function}";',
                      f"      max_capacitance : {number(library.loads[-1] / CAPACITANCE_SCALE)};"]
        for arc in pin.arcs:
            lines += ["      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            for kind in TABLES:
                rows = [f'"{row(values, TIME_SCALE, 5)}"' for values in arc.tables[kind].values]
                lines += [f"        {kind} ({template}) {{",
                          "          values ( \\\n            " + ", \\\n            ".join(rows) + " \\\n          );",
                          "        }"]
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(library, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(library))
    return path


def area(lef, cell):
    """width times height of the cell's LEF macro, in square micrometres"""
    lef = Path(lef)
    if not lef.is_file():
        raise LibertyError(f"no LEF {lef}")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", lef.read_text())
    if not macro:
        raise LibertyError(f"{lef.name} has no macro {cell}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if len(sizes) != 1:
        raise LibertyError(f"{lef.name}: macro {cell} needs one SIZE line")
    try:
        width, height = map(float, sizes[0])
    except ValueError:
        raise LibertyError(f"{lef.name}: unreadable SIZE of {cell}") from None
    if not (width > 0 and height > 0):
        raise LibertyError(f"{lef.name}: SIZE of {cell} is not positive")
    return width * height


# reading back the files written here


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or name in group.names]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.names)}: {len(found)} {kind} groups{f' named {name}' if name else ''}")
        return found[0]


def lex(text):
    text = re.sub(r"(?s)/\*.*?\*/", " ", text).replace("\\\n", " ")
    found, position = [], 0
    pattern = re.compile(r'\s*(?:("[^"]*")|([{}();:,])|([^\s{}();:,"]+))')
    while position < len(text):
        match = pattern.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable text near {text[position:position + 30]!r}")
            break
        position = match.end()
        word = match[1] or match[2] or match[3]
        if word:
            found.append(word)
    return found


def parse(text):
    words = lex(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyError("the file ends inside a group")
        word = words[position]
        if expected is not None and word != expected:
            raise LibertyError(f"expected {expected!r}, found {word!r}")
        position += 1
        return word

    def unquote(word):
        return word[1:-1] if word.startswith('"') else word

    def body(group):
        while True:
            name = take()
            if name == "}":
                return group
            word = take()
            if word == ":":
                value = take()
                take(";")
                group.attributes[name] = unquote(value)
                continue
            if word != "(":
                raise LibertyError(f"unexpected {word!r} after {name}")
            arguments = []
            while (word := take()) != ")":
                if word != ",":
                    arguments.append(unquote(word))
            end = take()
            if end == "{":
                group.groups.append(body(Group(name, arguments)))
            elif end == ";":
                group.attributes.setdefault(name, []).append(arguments)
            else:
                raise LibertyError(f"unexpected {end!r} after {name} (...)")

    kind = take()
    top = Group(kind, [])
    take("(")
    while (word := take()) != ")":
        top.names.append(unquote(word))
    take("{")
    body(top)
    if position != len(words):
        raise LibertyError("text after the library group")
    if kind != "library":
        raise LibertyError(f"the file holds a {kind} group, not a library")
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    return parse(path.read_text())


def values_of(group):
    rows = group.attributes.get("values")
    if not rows or len(rows) != 1:
        raise LibertyError(f"{group.kind} needs one values attribute")
    try:
        return [[float(word) for word in line.split(",")] for line in rows[0]]
    except ValueError:
        raise LibertyError(f"{group.kind}: unreadable values") from None


def index_of(template, at):
    found = template.attributes.get(f"index_{at}")
    if not found or len(found) != 1 or len(found[0]) != 1:
        raise LibertyError(f"template {template.names[0]} needs index_{at}")
    try:
        return [float(word) for word in found[0][0].split(",")]
    except ValueError:
        raise LibertyError(f"template {template.names[0]}: unreadable index_{at}") from None


def nearest(index, value):
    return min(range(len(index)), key=lambda at: (abs(index[at] - value), at))


def specify(library, cell):
    """(input, output, rise, fall) in ns from the typical tables, at the entries nearest VERILOG_SLEW and VERILOG_LOAD"""
    if library.attributes.get("time_unit") != TIME_UNIT or library.attributes.get("capacitive_load_unit") != [["1", CAPACITANCE_UNIT]]:
        raise LibertyError(f"the library's units are not {TIME_UNIT} and 1{CAPACITANCE_UNIT}")
    paths = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            slew = load = None
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                table = timing.one(kind)
                template = library.one("lu_table_template", table.names[0])
                slews, loads = index_of(template, 1), index_of(template, 2)
                slew, load = nearest(slews, VERILOG_SLEW / TIME_SCALE), nearest(loads, VERILOG_LOAD / CAPACITANCE_SCALE)
                values = values_of(table)
                if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
                    raise LibertyError(f"{cell.names[0]}/{pin.names[0]} {kind}: the table does not fit {template.names[0]}")
                delays.append(values[slew][load])
            paths.append((timing.attributes.get("related_pin"), pin.names[0], *delays, slews[slew], loads[load]))
    return paths


def verilog(library, cell, source, command):
    pins = cell.all("pin")
    ports = [pin.names[0] for pin in pins]
    lines = [f"// generated by {command}", "`timescale 1ns / 1ps", "", f"module {cell.names[0]} ({', '.join(ports)});"]
    for pin in pins:
        direction = pin.attributes.get("direction")
        if direction not in ("input", "output"):
            raise LibertyError(f"{cell.names[0]}/{pin.names[0]}: direction {direction}")
        lines.append(f"  {direction} {pin.names[0]};")
    lines.append("")
    for pin in pins:
        if pin.attributes.get("direction") == "output":
            tree = parse_function(pin.attributes.get("function", ""))
            if strangers := names(tree) - set(ports):
                raise LibertyError(f"{cell.names[0]}/{pin.names[0]}: the function names {', '.join(sorted(strangers))}")
            lines.append(f"  assign {pin.names[0]} = {verilog_expression(tree)};")
    paths = specify(library, cell)
    if paths:
        slews = {path[4] for path in paths}
        loads = {path[5] for path in paths}
        if len(slews) != 1 or len(loads) != 1:
            raise LibertyError(f"{cell.names[0]}: the tables of its arcs have different indices")
        lines += ["", f"  // rise and fall delays are the cell_rise and cell_fall entries of {source}",
                  f"  // at {number(slews.pop())} ns input slew and {number(loads.pop())} pF load", "  specify"]
        lines += [f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});" for related, output, rise, fall, _, _ in paths]
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_verilog(source, cells=None, folder=None, command=None):
    library = read(source)
    shown = Path(source).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    command = command or " ".join(["python -m ecl.liberty verilog", str(shown), *(cells or [])])
    found = {cell.names[0]: cell for cell in library.all("cell")}
    wanted = cells or list(found)
    if missing := [name for name in wanted if name not in found]:
        raise LibertyError(f"{shown} has no cell {', '.join(missing)}")
    written = []
    for name in wanted:
        path = Path(folder) / f"{name}.v" if folder else ROOT / VERILOG.format(cell=name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(verilog(library, found[name], shown, command))
        written.append(path)
    return written


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ecl.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    models = commands.add_parser("verilog", help="Verilog function models from a Liberty file")
    models.add_argument("lib")
    models.add_argument("cells", nargs="*")
    models.add_argument("--folder", help="where to write CELL.v (default verilog/)")
    options = parser.parse_args(arguments)
    try:
        for path in write_verilog(options.lib, options.cells, options.folder):
            print(path)
    except LibertyError as error:
        sys.exit(f"ecl.liberty: {error}")


if __name__ == "__main__":
    main()
