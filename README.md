# ECL cell library for IHP SG13G2

Emitter-coupled logic cells on the npn13G2 HBT of IHP SG13G2 for the front-end logic of a radar chip. The logic cells will use the cross-coupled active-pull-down output stage of Chuang, Wu and Anderson ("High-Speed Low-Power Cross-Coupled Active-Pull-Down ECL Circuit"), with a conventional dual-phase family beside them as the baseline. The library works from -40 °C to 125 °C at VCC - VEE = 3.4 V ± 5 % (3.23 to 3.57 V).

Every cell is drawn by a klayout.db script from one rule table (`tech/rules.toml`) and one row template (`tech/row.toml`). Schematics are hand-written CDL, never extracted. Sign-off figures come from ngspice 45 runs on the netlist that `signoff extract` writes.

## What exists today

| part | state |
|---|---|
| rule table, row template, site LEF | done, the rule table is compared with the kit's DRC values by a test |
| drawn devices (npn13G2 Nx 1 to 4, rppd, cap_cmim) | eight test cells pass the kit's DRC, LVS and extraction |
| design point of the output stage | schematic study at 3.4 V ± 5 % (`doc/supply.rst`), written to `tech/design.toml` |
| ecl_bias | layout, CDL, LEF and bias bench, signed off for DRC, LVS, extraction, LEF, originality and abutment; starts at every corner, temperature and supply after extraction; sensed followers with a sink on VREF and a driven load on VCS hold 16 gates switching together to 4.9 to 12 mV of kick-back on VREF on the schematic; on chains whose loads all switch one way the Liberty of the `_p3` buffer is still 8 % fast at slow_125C, listed |
| ecl_vtt | VTT shunt regulator referenced to a replica of the output stage (`doc/vtt.rst`): layout, CDL, LEF, schematic study, signed off for DRC, abutment, LVS, extraction, LEF and originality; VTT moves at most 10.9 mV from 0 to 12 mA of load after extraction; its drive node is discharged with VCC, so a power-up after a power-down or a brown-out keeps every HBT below 1.6 V (1.5734 V at most, second power-up bench); the extracted loop has 53.4° of phase margin in a trial run |
| ecl_bias_fixed | comparison twin of ecl_bias with VREF_FIXED flat over temperature, a block (`doc/bias.rst`), signed off for DRC, LVS, extraction, LEF and originality |
| stress bench | every HBT of the three bias cells and both buffers, DC, VCC ramp and VTT load (`doc/stress.rst`); the deck is generated from the extracted netlists; VCE misses 1.6 V by 12 mV at a 1 ns step of 12 mA of VTT load, listed |
| second power-up bench | every HBT of ecl_bias, ecl_vtt and three loaded buffers from the start of each rise of VCC after a brown-out to 2.0 V and after power-downs in 10 µs (`doc/stress.rst`), at both sign-off corners and, with `make repower-fast`, at the fast corner; the deck is generated from the extracted netlists |
| ecl_buf_conv_p1, ecl_buf_conv_p3 | conventional dual-phase buffers, the baseline (`doc/conventional.rst`): layout, CDL, LEF, Liberty at typ_27C (3.4 V) and slow_125C (3.23 V), Verilog models with delays from the Liberty, tables of swing, supply current, loaded delay and toggle rate at each point's own supply (`doc/tables/`); signed off for DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs; 0.990 and 2.981 mW after extraction; the chain bench holds the Liberty, walked by OpenSTA, to a loaded chain of the extracted cells, and its stage row misses at slow_125C by 1.02 allowances, listed; on chains whose loads all switch one way, with 16 gates on one ecl_bias, the Liberty holds at typ_27C and is up to 8 % fast at slow_125C, listed |
| characteriser | `ecl/characterise.py` and `ecl/liberty.py`: ngspice on the extracted netlists with the extracted bias cells around them, each input swinging between the cell's own output levels with driver waveforms shaped like its own edges, Liberty of every logic cell at the six points (two committed), re-simulated by the sign-off's arcs check within 0.5 %; the per-edge pin capacitance differs from the sign-off's definition at typ_27C, listed |
| every other cell, routed block | not built, each listed in `signoff/pending` |

The figures of the design point (`doc/supply.rst`) are schematic figures. The capacitor variant of the cross-coupled buffer is 2.61 and 2.05 times as fast as the conventional buffer at 1.0 and 3.0 mW there, and the plain variant 0.88 and 0.83 times. The drawn conventional buffers are slower after extraction than the study's baseline (design review finding 34), so these ratios will be measured again on extracted cells. Most of the bias cell's figures (`doc/bias.rst`) are schematic figures made with an ideal VTT before ecl_vtt existed. The sign-off benches run the extracted ecl_bias and ecl_vtt together, and the start-up and VTT-load rows are met at every corner, temperature and supply.

## Set-up

| command | what it does | time on the 8-core machine |
|---|---|---|
| `make` | builds every view (GDS under `build/`, LEF into `lef/`), extracts the cells, characterises the logic cells at all six points (the two CI points into `lib/`, with the Verilog models, and the other four into `build/lib`, where it now stops on operating points that do not converge, listed as `make:libs`), writes the tables of all six points into `build/sheet/tables`, and reruns the conventional baseline and the schematic study when their inputs have changed, printing a line per finished run | not timed whole since the characteriser took a second sweep pass (characterisation 11.2 to 13.4 min at the CI points with 8 workers; the other four points not timed; tables 7.5 min), plus 12 to 15 min when the study reruns (12.4 and 13.9 min in two runs from a clean clone with `STUDY_WORKERS` at 6 and 7) |
| `make test` | runs the project's tests, extracts the cells and compares the committed stress and second power-up decks with a fresh generation, runs the second power-up deck at the fast corner, runs the device proof (`signoff run signoff/devices.toml --only drc,lvs,pex`), characterises the logic cells at the two CI points into `build/lib/ci` (the sign-off's rebuilt check compares them with `lib/`), and runs the whole sign-off, `signoff run signoff/ecl.toml` | 12 and 13 min in two runs from a clean clone in `.ci/run` on the 8-core machine at the landing of the bleed of ecl_vtt (51 and 58 min of CPU time), 26 min held to two cores with taskset; two sweep passes of the characterisation, the slow_125C ones three to four times as long as the typical ones |

`.ci/run` installs what the tests use (after `apt-get update`) and calls `make test`. `CHAR_WORKERS` sets the characteriser's process count (default: the core count). `PDK_ROOT` and `PYTHON_EXE` (a Python with the klayout module) must be set. The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. Other commands: `$PYTHON_EXE -m benches.bias_sweep` runs the bias cells over corners, `$PYTHON_EXE -m benches.vtt.study` and `$PYTHON_EXE -m benches.vtt.cascode` run the schematic study of ecl_vtt (about 4.5 and 2 min), `make stress-deck` and `make repower-deck` extract the cells and generate the stress and second power-up decks again (`make test` checks that the committed decks equal a fresh generation), `make repower-fast` runs the second power-up deck at the fast corner (about 1 min with 8 workers; `REPOWER_WORKERS` sets the count, default the core count), `make lib` characterises the CI points and copies them into `lib/` with the Verilog models, `make tables` writes `doc/tables/` (about 4 min), and `make pictures` draws the layout pictures of the manual.

The specification's limits are locked. `signoff/ecl.limits.toml` is a copy of the file in `../shared/lock`, made with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares the two, so the project reads `../shared` through the sign-off. It is never edited here.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off (DRC, abutment, LVS, extraction, LEF, originality, spec benches, faults); only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | benches and the supply study, with the kit's models |
| KLayout (klayout.db in Python) | layout scripts, LEF writer, layout pictures |
| Magic, netgen | called by `signoff` for extraction and LVS |
| OpenSTA, Yosys | called by `signoff` to read the Liberty files; OpenSTA also walks the Liberty in the chain bench |
| OpenROAD | routed block (not built yet) |
| Python 3.11 with pytest | tests; `make test` puts pytest in a venv under `build/` |

gdstk is not used, because klayout.db covers every drawing step.

## Open items

Items not yet met stand in `signoff/pending`, each with its reason, and CI prints that list. A release is cut only when the list is empty. The sign-off verdict of a run is its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `tech/` | rule table, row template, design point |
| `ecl/` | Python package: tables, design point, devices, row, cell builder, router, LEF writer, ngspice runner, stress probes, second power-up bench, characteriser, Liberty and Verilog writer |
| `layout/` | one klayout.db script for each cell |
| `cdl/`, `verilog/`, `lef/`, `lib/` | views; `lib/` holds the Liberty of the two CI points, and the Verilog models of logic cells are generated from it |
| `benches/` | SPICE decks of the specification rows (the stress deck generated by `ecl/stress.py`, the second power-up deck by `ecl/repower.py`), the supply study, the bias sweep, the study of ecl_vtt and the table generator (`benches/datasheet.py`) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | reference manual (reStructuredText) and its picture script |
| `tests/` | pytest tests, `cases/` written here, `faults/` planted bugs |
