PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
VENV := build/venv
TEST_PYTHON := $(VENV)/bin/python
export PDK := ihp-sg13g2

# the cell list of the sign-off; a [[cell]] entry with row = false marks a block
CELL_CONFIG ?= signoff/ecl.toml
CELLS := $(shell $(PYTHON) -m ecl.views cells $(CELL_CONFIG))
ifneq ($(.SHELLSTATUS),0)
$(error no cell list from $(CELL_CONFIG))
endif
ROW_CELLS := $(shell $(PYTHON) -m ecl.views cells --row $(CELL_CONFIG))
ifneq ($(.SHELLSTATUS),0)
$(error no row cells from $(CELL_CONFIG))
endif
LOGIC_CELLS := $(shell $(PYTHON) -m ecl.views cells --logic $(CELL_CONFIG))
ifneq ($(.SHELLSTATUS),0)
$(error no logic cells from $(CELL_CONFIG))
endif

# the two CI points are committed in lib/; make writes the other four under build/lib
CI_CORNERS := typ_27C slow_125C
OTHER_CORNERS := typ_m40C typ_125C slow_m40C slow_27C
CHAR_WORKERS ?= $(shell nproc)
CI_LIBS := $(patsubst %,build/lib/ci/ecl_%.lib,$(CI_CORNERS))
OTHER_LIBS := $(patsubst %,build/lib/ecl_%.lib,$(OTHER_CORNERS))
TABLES := $(patsubst %,doc/tables/%.rst,$(LOGIC_CELLS))

# the study writes tech/design.toml and doc/supply.rst, so neither is an input
STUDY_INPUTS := $(wildcard benches/study/*.py) ecl/spice.py ecl/paths.py ecl/design.py ecl/tables.py cdl/ecl_bias.cdl ecl/stress.py

PICTURES := doc/images/ecl_bias.png doc/images/ecl_vtt.png doc/images/ecl_buf_conv_p1.png doc/images/ecl_buf_conv_p3.png

GDS := $(patsubst %,build/gds/%.gds,$(CELLS))
BUILT_LEF := build/lef/ecl_site.lef $(patsubst %,build/lef/%.lef,$(CELLS))

.PHONY: all views gds lef devices study extract lib libs tables tables-all pictures test pytest signoff signoff-devices stress-deck stress-check repower-deck repower-check repower-fast clean

all: views study lib libs tables-all

views: gds lef

gds: $(GDS)

# the drawing code; scripts share tables, and some read their devices from the schematic
DRAWING := ecl/cell.py ecl/devices.py ecl/draw.py ecl/route.py ecl/row.py ecl/tables.py ecl/paths.py
.SECONDEXPANSION:
build/gds/%.gds: layout/%.py layout/*.py $(DRAWING) tech/rules.toml tech/row.toml $$(wildcard cdl/$$*.cdl)
	@mkdir -p build/gds
	$(PYTHON) -m layout.$* build/gds/$*.gds

lef: $(BUILT_LEF)
	cp $(BUILT_LEF) lef/

build/lef/ecl_site.lef: tech/row.toml ecl/lef.py ecl/views.py
	@mkdir -p build/lef
	$(PYTHON) -m ecl.views site $@

build/lef/%.lef: build/gds/%.gds ecl/lef.py ecl/views.py
	@mkdir -p build/lef
	$(PYTHON) -m ecl.views lef $* $< $@

# the netlists that the characteriser, the tables and the sign-off simulate
extract: build/extracted/done

build/extracted/done: $(GDS)
	signoff extract signoff/ecl.toml
	touch $@

# Liberty of the logic cells, on the extracted netlists with the extracted bias cells around them;
# lib copies the two CI points into lib/ and writes the Verilog models from the typical one
CHARACTERISE := ecl/characterise.py ecl/liberty.py ecl/spice.py signoff/ecl.toml signoff/ecl.limits.toml build/extracted/done \
	$(patsubst %,lef/%.lef,$(LOGIC_CELLS))

$(CI_LIBS) &: $(CHARACTERISE)
	$(PYTHON) -m ecl.characterise --workers $(CHAR_WORKERS) --folder build/lib/ci \
		$(patsubst %,--corner %,$(CI_CORNERS)) $(LOGIC_CELLS)

$(OTHER_LIBS) &: $(CHARACTERISE)
	$(PYTHON) -m ecl.characterise --workers $(CHAR_WORKERS) --folder build/lib \
		$(patsubst %,--corner %,$(OTHER_CORNERS)) $(LOGIC_CELLS)

lib: $(CI_LIBS)
	@mkdir -p lib
	cp $(CI_LIBS) lib/
	$(PYTHON) -m ecl.liberty verilog lib/ecl_typ_27C.lib $(LOGIC_CELLS)

libs: $(OTHER_LIBS)

# datasheet tables: the two CI points in doc/tables, the other four in build/sheet/tables
tables: $(TABLES)

$(TABLES) &: benches/datasheet.py ecl/spice.py ecl/characterise.py signoff/ecl.toml signoff/ecl.limits.toml build/extracted/done
	$(PYTHON) -m benches.datasheet

tables-all: build/extracted/done
	$(PYTHON) -m benches.datasheet --all

devices:
	$(PYTHON) layout/devices_test.py

study: build/study/done

# the study's ratios and conventional tables read the baseline's chosen splits
build/study/baseline.json: $(STUDY_INPUTS)
	@mkdir -p build/study
	$(PYTHON) -m benches.study.baseline

build/study/done: $(STUDY_INPUTS) build/study/baseline.json
	@mkdir -p build/study
	$(PYTHON) -m benches.study.run
	touch $@

# layout pictures for the documents, redrawn from the built GDS
pictures: $(PICTURES)

doc/images/%.png: build/gds/%.gds doc/picture.py
	$(PYTHON) doc/picture.py $< $@

$(VENV)/bin/python:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet pytest

test: pytest stress-check repower-check repower-fast signoff-devices $(CI_LIBS) signoff

# the second simulation of the repower bench runs the extracted cells
pytest: $(VENV)/bin/python build/extracted/done
	$(TEST_PYTHON) -m pytest -q tests

# each drawn device alone, in the kit's DRC and in LVS with its size
signoff-devices: devices
	signoff run signoff/devices.toml --only drc,lvs,pex

# the stress deck probes every HBT of the extracted cells; it is generated, committed, and
# compared with a fresh generation before the sign-off runs it
stress-deck: build/extracted/done
	$(PYTHON) -m ecl.stress deck benches/stress.sp

stress-check: build/extracted/done
	$(PYTHON) -m ecl.stress check benches/stress.sp

# the second power-up deck, generated and checked like the stress deck; the sign-off runs it at its two
# corners and repower-fast at the fast corner
repower-deck: build/extracted/done
	$(PYTHON) -m ecl.repower deck benches/repower.sp

repower-check: build/extracted/done
	$(PYTHON) -m ecl.repower check benches/repower.sp

REPOWER_WORKERS ?= $(shell nproc)

repower-fast: repower-check
	$(PYTHON) -m ecl.repower fast $(REPOWER_WORKERS)

signoff: $(GDS) $(BUILT_LEF)
	signoff run signoff/ecl.toml

clean:
	rm -rf build
