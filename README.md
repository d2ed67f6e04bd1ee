# ECL cell library for IHP SG13G2

Emitter-coupled logic cells on the npn13G2 HBT of IHP SG13G2 for the front-end logic of a radar chip. The logic cells use the cross-coupled active-pull-down output stage of Chuang, Wu and Anderson ("High-Speed Low-Power Cross-Coupled Active-Pull-Down ECL Circuit"), and a conventional dual-phase family is drawn beside them as the baseline. The library works from -40 °C to 125 °C at VCC - VEE = 3.3 V ± 5 %.

Every cell is drawn by a klayout.db script from one rule table (`tech/rules.toml`) and one row template (`tech/row.toml`). Schematics are hand-written CDL, never extracted. Figures come from ngspice 45 runs on the netlist that `signoff extract` writes.

## Set-up

| command | what it does |
|---|---|
| `make` | builds every view (GDS under `build/`, LEF into `lef/`) and reruns the supply study |
| `make test` | runs the project's tests, the device proof (`signoff run signoff/devices.toml --only drc,lvs,pex`) and the whole sign-off, `signoff run signoff/ecl.toml` |

`.ci/run` installs what the tests use and calls `make test`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off (DRC, abutment, LVS, extraction, LEF, originality, spec benches, faults); only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | benches and the supply study, with the kit's models |
| KLayout (klayout.db in Python) | layout scripts and LEF writer |
| Magic, netgen | called by `signoff` for extraction and LVS |
| OpenROAD | routed block (not built yet) |
| Python 3.11 with pytest | tests; `make test` puts pytest in a venv under `build/` |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. `PDK_ROOT` and `PYTHON_EXE` (a Python with the klayout module) must be set.

gdstk is not used, because klayout.db covers every drawing step.

## Status

The library so far holds the rule table, the row template, the drawn devices and the bias cell ecl_bias, which passes DRC, abutment, LVS, extraction, LEF and originality in the sign-off, and starts within 1 µs at every corner after extraction. The supply study (`doc/supply.rst`) found that the latch current source exceeds 0.45 V forward base to collector at 3.135 V when the clock crosses, and proposes 3.4 V ± 5 %. The locked corners stay at 3.3 V ± 5 % until a review of the plan changes them.

Items not yet met stand in `signoff/pending`, each with its reason, and CI prints that list. A release is cut only when the list is empty. The sign-off verdict of a run is its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `tech/` | rule table, row template, design point |
| `ecl/` | Python package: tables, devices, row, LEF writer, ngspice runner |
| `layout/` | one klayout.db script for each cell |
| `cdl/`, `verilog/`, `lef/`, `lib/` | views |
| `benches/` | SPICE decks of the specification rows and the supply study |
| `signoff/` | sign-off configuration, locked limits (`ecl.limits.toml`, copied from the lock and never edited), pending list |
| `doc/` | reference manual (reStructuredText) |
| `tests/` | pytest tests, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted bugs |
