PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER := tt
METHOD := nominal
JOBS ?= $(shell nproc)
CELLS_FILE ?= cells.txt
BUILD ?= build
NETLIST ?= magic
CELLS := $(shell sed -e 's/\#.*//' $(CELLS_FILE))
ROOT := $(if $(filter magic,$(NETLIST)),$(BUILD),$(BUILD)/netlist-$(NETLIST))
LIB := $(ROOT)/lib/$(CORNER)/$(METHOD)
MERGED := $(ROOT)/lib/$(CORNER)/apex_spread_$(CORNER)_$(METHOD).lib
OPTIONS := --corner $(CORNER) --build $(BUILD) --netlist $(NETLIST)

.PHONY: all nominal liberty samples test signoff kit-median clean

all: liberty

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

nominal: $(VENV)/installed
	$(PY) -m apex_spread nominal $(CELLS_FILE) $(OPTIONS) -j $(JOBS)

# MERGE
liberty: nominal
	$(PY) -m apex_spread liberty $(CELLS_FILE) --method $(METHOD) $(OPTIONS)
	cat $(LIB)/header.lib $(foreach cell,$(CELLS),$(LIB)/cells/$(cell).lib) $(LIB)/footer.lib > $(MERGED).tmp
	mv $(MERGED).tmp $(MERGED)

samples: liberty
	mkdir -p liberty/$(CORNER)/$(METHOD)
	cp $(foreach cell,$(CELLS),$(LIB)/samples/$(cell).lib) liberty/$(CORNER)/$(METHOD)/

test: $(VENV)/installed
	$(PY) -m pytest -q

signoff: liberty
	signoff run signoff/apex_spread.toml

# SIX-CELL KIT MEDIAN, both netlists
kit-median: $(VENV)/installed
	$(MAKE) liberty CELLS_FILE=study/cells_six.txt BUILD=build/six NETLIST=magic
	$(MAKE) liberty CELLS_FILE=study/cells_six.txt BUILD=build/six NETLIST=kit
	mkdir -p reports
	signoff run signoff/apex_spread.toml --only reference -D build=build/six | tail -n 3
	$(PY) -m apex_spread.reference build/signoff/apex_spread/models/reference.$(CORNER).csv > build/six/median_magic.md
	signoff run signoff/apex_spread.toml --only reference -D build=build/six/netlist-kit | tail -n 3
	$(PY) -m apex_spread.reference build/signoff/apex_spread/models/reference.$(CORNER).csv > build/six/median_kit.md
	{ echo "Magic netlists, layout device geometry, no wiring:"; echo; cat build/six/median_magic.md; \
	  echo; echo "Kit SPICE netlists:"; echo; cat build/six/median_kit.md; } > reports/kit_median.md
	cat reports/kit_median.md

clean:
	rm -rf build
