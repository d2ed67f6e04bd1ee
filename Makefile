PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
VENV := build/venv
TEST_PYTHON := $(VENV)/bin/python
export PDK := ihp-sg13g2

ROW_CELLS := ecl_bias ecl_vtt
CELLS := $(ROW_CELLS) ecl_bias_fixed

# the study writes tech/design.toml and doc/supply.rst, so neither is an input
STUDY_INPUTS := $(wildcard benches/study/*.py) ecl/spice.py ecl/paths.py ecl/design.py ecl/tables.py cdl/ecl_bias.cdl ecl/stress.py

PICTURES := doc/images/ecl_bias.png doc/images/ecl_vtt.png

GDS := $(patsubst %,build/gds/%.gds,$(CELLS))
BUILT_LEF := build/lef/ecl_site.lef $(patsubst %,build/lef/%.lef,$(CELLS))

.PHONY: all views gds lef devices study pictures test pytest signoff signoff-devices stress-deck stress-check clean

all: views study

views: gds lef

gds: $(GDS)

build/gds/%.gds: layout/%.py ecl/*.py tech/rules.toml tech/row.toml
	@mkdir -p build/gds
	$(PYTHON) -m layout.$* build/gds/$*.gds

# the script reads its devices from the schematic
build/gds/ecl_vtt.gds: cdl/ecl_vtt.cdl

lef: $(BUILT_LEF)
	cp $(BUILT_LEF) lef/

build/lef/ecl_site.lef: tech/row.toml ecl/lef.py ecl/views.py
	@mkdir -p build/lef
	$(PYTHON) -m ecl.views site $@

build/lef/%.lef: build/gds/%.gds ecl/lef.py ecl/views.py
	@mkdir -p build/lef
	$(PYTHON) -m ecl.views lef $* $< $@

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

test: pytest stress-check signoff-devices signoff

pytest: $(VENV)/bin/python
	$(TEST_PYTHON) -m pytest -q tests

# each drawn device alone, in the kit's DRC and in LVS with its size
signoff-devices: devices
	signoff run signoff/devices.toml --only drc,lvs,pex

# the stress deck probes every HBT of the extracted cells; it is generated, committed, and
# compared with a fresh generation before the sign-off runs it
stress-deck: $(GDS)
	signoff extract signoff/ecl.toml
	$(PYTHON) -m ecl.stress deck benches/stress.sp

stress-check: $(GDS)
	signoff extract signoff/ecl.toml
	$(PYTHON) -m ecl.stress check benches/stress.sp

signoff: $(GDS) $(BUILT_LEF)
	signoff run signoff/ecl.toml

clean:
	rm -rf build
