import importlib
import sys
from pathlib import Path

from ecl import lef, row, tables


def metal_layers(rules):
    layers = {}
    for name in lef.METALS:
        layers[name] = {purpose: rules.layer(name, purpose) for purpose in ("drawing", "pin")}
    return layers


def write_site(out):
    Path(out).write_text(lef.site_lef(row.load()["site"]))


def write_cell(cell, gds, out):
    module = importlib.import_module(f"layout.{cell}")
    rules = tables.load()
    site = row.load()["site"]["name"] if getattr(module, "ROW", True) else None
    text = lef.cell_lef(gds, cell, metal_layers(rules), module.PINS, site=site,
                        obstruct=getattr(module, "OBSTRUCT", None))
    Path(out).write_text(text)


def main(argv):
    if argv[:1] == ["site"] and len(argv) == 2:
        write_site(argv[1])
    elif argv[:1] == ["lef"] and len(argv) == 4:
        write_cell(*argv[1:])
    else:
        sys.exit("usage: python -m ecl.views site OUT | lef CELL GDS OUT")


if __name__ == "__main__":
    main(sys.argv[1:])
