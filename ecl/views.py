import importlib
import importlib.util
import sys
import tomllib
from pathlib import Path

from ecl import cell, lef, row, tables
from ecl.paths import ROOT

SCRIPTS = ROOT / "layout"
CONFIG = ROOT / "signoff" / "ecl.toml"


class ViewError(Exception):
    pass


def metal_layers(rules):
    layers = {}
    for name in lef.METALS:
        layers[name] = {purpose: rules.layer(name, purpose) for purpose in ("drawing", "pin")}
    return layers


def script(name, folder=SCRIPTS):
    """the Script that layout/NAME.py gives as CELL"""
    path = Path(folder) / f"{name}.py"
    if not path.is_file():
        raise ViewError(f"{name}: no layout script at {path}")
    try:
        if Path(folder).resolve() == SCRIPTS.resolve():
            module = importlib.import_module(f"layout.{name}")
        else:
            spec = importlib.util.spec_from_file_location(f"script_{name}", path)
            module = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(module)
    except cell.CellError as error:
        raise ViewError(f"{path}: {error}") from None
    found = getattr(module, "CELL", None)
    if not isinstance(found, cell.Script):
        raise ViewError(f"{path} gives no CELL = cell.Script(...), but {type(found).__name__}")
    if found.name != name:
        raise ViewError(f"{path} draws {found.name}, not {name}")
    return found


def cells(config=CONFIG, row_only=False, logic_only=False):
    """the library's cells in the order of [library] cells; with row_only, those that no [[cell]]
    entry marks as a block with row = false; with logic_only, those whose entry names no bench in
    place of logic, which are the cells with Liberty"""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ViewError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ViewError(f"{path}: {error}") from None
    names = data.get("library", {}).get("cells") if isinstance(data.get("library"), dict) else None
    if not isinstance(names, list) or not names or not all(isinstance(name, str) and name for name in names):
        raise ViewError(f"{path}: no [library] cells as a list of cell names")
    if len(set(names)) != len(names):
        raise ViewError(f"{path}: [library] cells lists a cell twice")
    entries = data.get("cell", [])
    if not isinstance(entries, list):
        raise ViewError(f"{path}: cell is no list of [[cell]] entries")
    blocks, benched = set(), set()
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise ViewError(f"{path}: a [[cell]] entry without a name")
        row = entry.get("row", True)
        if not isinstance(row, bool):
            raise ViewError(f"{path}: [[cell]] {name} has row = {row!r}, not true or false")
        if not row:
            blocks.add(name)
        if entry.get("bench"):
            benched.add(name)
    return [name for name in names if not (row_only and name in blocks) and not (logic_only and name in benched)]


def write_site(out):
    Path(out).write_text(lef.site_lef(row.load()["site"]))


def write_cell(name, gds, out):
    found = script(name)
    rules = tables.load()
    site = row.load()["site"]["name"] if found.row else None
    text = lef.cell_lef(gds, name, metal_layers(rules), found.pins, site=site, obstruct=found.obstruct)
    Path(out).write_text(text)


USAGE = "usage: python -m ecl.views site OUT | lef CELL GDS OUT | cells [--row] [--logic] [CONFIG]"


def main(argv):
    try:
        if argv[:1] == ["site"] and len(argv) == 2:
            write_site(argv[1])
        elif argv[:1] == ["lef"] and len(argv) == 4:
            write_cell(*argv[1:])
        elif argv[:1] == ["cells"] and len(argv) <= 4:
            rest = argv[1:]
            row_only, logic_only = "--row" in rest, "--logic" in rest
            rest = [word for word in rest if word not in ("--row", "--logic")]
            if len(rest) > 1 or any(word.startswith("-") for word in rest):
                sys.exit(USAGE)
            print(" ".join(cells(rest[0] if rest else CONFIG, row_only, logic_only)))
        else:
            sys.exit(USAGE)
    except ViewError as error:
        sys.exit(f"ecl.views: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
