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
SAMPLE ?=
EPS ?= 0.1,1
REPORT ?=
ROOT := $(if $(filter magic,$(NETLIST)),$(BUILD),$(BUILD)/netlist-$(NETLIST))
# a run on the CI sample writes under BUILD/sample, so that it never stands in for a full one
OUT := $(if $(SAMPLE),$(ROOT)/sample,$(ROOT))
LIB := $(OUT)/lib/$(CORNER)/$(METHOD)
MERGED := $(OUT)/lib/$(CORNER)/apex_spread_$(CORNER)_$(METHOD).lib
OPTIONS := --corner $(CORNER) --build $(BUILD) --netlist $(NETLIST)
SAMPLE_OPTION := $(if $(SAMPLE),--sample $(SAMPLE))

.PHONY: all nominal second-pass sens sigma check-sigma check-linear compare liberty samples map paths study study-check test signoff \
	kit-median clean

all: liberty

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

nominal: $(VENV)/installed
	$(PY) -m apex_spread nominal $(CELLS_FILE) $(OPTIONS) -j $(JOBS)

# every table and unseen point again, stopped at a time taken from the first pass
second-pass: nominal
	$(PY) -m apex_spread second-pass $(CELLS_FILE) $(OPTIONS) -j $(JOBS)

# SIGMA
# sens, the reference Monte Carlo at the unseen points, and mc, on the CI sample when SAMPLE names it
sens: nominal
	$(PY) -m apex_spread sens $(CELLS_FILE) $(OPTIONS) $(SAMPLE_OPTION) -j $(JOBS)

sigma: sens
	$(PY) -m apex_spread reference $(CELLS_FILE) $(OPTIONS) $(SAMPLE_OPTION) -j $(JOBS)
	$(PY) -m apex_spread mc $(CELLS_FILE) $(OPTIONS) $(SAMPLE_OPTION) -j $(JOBS)

check-sigma: sigma
	$(PY) -m apex_spread check-sigma $(CELLS_FILE) $(OPTIONS) $(SAMPLE_OPTION)

# LINEARITY
# every residual takes D0 from a zero deck at its own maximum step
check-linear: sens
	$(PY) -m apex_spread check-linear $(CELLS_FILE) --eps $(EPS) $(OPTIONS) $(SAMPLE_OPTION) -j $(JOBS)

# the report goes under the build folder unless REPORT names another, such as the committed reports/compare
compare: check-sigma check-linear
	$(PY) -m apex_spread compare $(CELLS_FILE) $(OPTIONS) $(SAMPLE_OPTION) $(if $(REPORT),--report $(REPORT))

# MERGE
liberty: nominal
	$(PY) -m apex_spread liberty $(CELLS_FILE) --method $(METHOD) $(OPTIONS) $(SAMPLE_OPTION)
	$(if $(SAMPLE),ln -sfn ../netlists $(OUT)/netlists)
	cat $(LIB)/header.lib $(foreach cell,$(CELLS),$(LIB)/cells/$(cell).lib) $(LIB)/footer.lib > $(MERGED).tmp
	mv $(MERGED).tmp $(MERGED)

samples: liberty
	mkdir -p liberty/$(CORNER)/$(METHOD)
	cp $(foreach cell,$(CELLS),$(LIB)/samples/$(cell).lib) liberty/$(CORNER)/$(METHOD)/

# MAPPING
# Yosys maps tests/cases/map_design.v onto each library with ABC and proves the netlist equal to the RTL
MAP_LIBS ?= $(MERGED)

map: $(VENV)/installed
	$(PY) map/run_map.py $(MAP_LIBS) --report $(BUILD)/map/report.md

# STUDY
# every table and unseen point of STUDY_CELLS through every command, in build/study, whose deck cache lets a
# stopped run resume; DRY_RUN=1 stops after the count, which needs nominal's results
STUDY := build/study
STUDY_CELLS ?= $(shell sed -e 's/\#.*//' study/cells_six.txt)
STUDY_OPTIONS := --corner $(CORNER) --build $(STUDY) --netlist magic
STUDY_COMMAND = make study STUDY_CELLS="$(strip $(STUDY_CELLS))"

study: $(VENV)/installed
	mkdir -p $(STUDY) reports/study
	printf '%s\n' $(STUDY_CELLS) > $(STUDY)/cells.txt
	$(PY) -m apex_spread nominal $(STUDY)/cells.txt $(STUDY_OPTIONS) -j $(JOBS)
	$(PY) -m apex_spread study $(STUDY)/cells.txt $(STUDY_OPTIONS) --dry-run | tee $(STUDY)/dry_run.md
ifeq ($(DRY_RUN),)
	$(PY) -m apex_spread study $(STUDY)/cells.txt $(STUDY_OPTIONS) --progress sens
	$(PY) -m apex_spread sens $(STUDY)/cells.txt $(STUDY_OPTIONS) -j $(JOBS)
	$(PY) -m apex_spread study $(STUDY)/cells.txt $(STUDY_OPTIONS) --progress reference
	$(PY) -m apex_spread reference $(STUDY)/cells.txt $(STUDY_OPTIONS) -j $(JOBS)
	$(PY) -m apex_spread study $(STUDY)/cells.txt $(STUDY_OPTIONS) --progress mc
	$(PY) -m apex_spread mc $(STUDY)/cells.txt $(STUDY_OPTIONS) -j $(JOBS)
	$(PY) -m apex_spread study $(STUDY)/cells.txt $(STUDY_OPTIONS) --progress check-linear
	$(PY) -m apex_spread check-linear $(STUDY)/cells.txt --eps $(EPS) $(STUDY_OPTIONS) -j $(JOBS)
	# a gate miss is a finding of the study, so the run goes on and the report keeps it
	-$(PY) -m apex_spread check-sigma $(STUDY)/cells.txt $(STUDY_OPTIONS) --report reports/study/check_sigma.md
	$(PY) -m apex_spread compare $(STUDY)/cells.txt $(STUDY_OPTIONS) --report reports/study/compare
	$(PY) -m apex_spread liberty $(STUDY)/cells.txt --method mc $(STUDY_OPTIONS)
	$(PY) -m apex_spread liberty $(STUDY)/cells.txt --method sens $(STUDY_OPTIONS)
	cp $(STUDY)/dry_run.md reports/study/dry_run.md
	$(PY) -m apex_spread study $(STUDY)/cells.txt $(STUDY_OPTIONS) --record '$(STUDY_COMMAND)'
endif

# the committed study libraries against the sources that made them and the CI sample's values
study-check: $(VENV)/installed
	$(PY) -m apex_spread study $(CELLS_FILE) $(OPTIONS) --check

# TIMED PATHS
# OpenSTA's worst paths of the design mapped onto the nominal library, against ngspice on the same netlist;
# PATHS_ALSO names libraries that the same script must read with no warning
paths: $(VENV)/installed
	$(PY) -m apex_spread paths $(CELLS_FILE) $(OPTIONS) -j $(JOBS) $(if $(PATHS_ALSO),--also $(PATHS_ALSO))

test: $(VENV)/installed
	$(PY) -m pytest -q -n $(JOBS)

signoff: liberty
	signoff run signoff/apex_spread.toml

# SIX-CELL KIT MEDIAN, both netlists
SIX := build/six

# signoff's reference check on one build, then the median per cell: $(1) netlist, $(2) build folder
define median
	signoff run signoff/apex_spread.toml --only reference -D build=$(2) -D netlist=$(1) > $(SIX)/signoff_$(1).txt
	tail -n 1 $(SIX)/signoff_$(1).txt | grep -q '^SIGNOFF PARTIAL'
	$(PY) -m apex_spread.kit_median build/signoff/apex_spread/models/reference.$(CORNER).csv > $(SIX)/median_$(1).md
endef

kit-median: $(VENV)/installed
	$(MAKE) liberty CELLS_FILE=study/cells_six.txt BUILD=$(SIX) NETLIST=magic
	$(MAKE) liberty CELLS_FILE=study/cells_six.txt BUILD=$(SIX) NETLIST=kit
	$(call median,magic,$(SIX))
	$(call median,kit,$(SIX)/netlist-kit)
	mkdir -p reports
	{ echo "# Kit median of the six study cells at tt"; echo; \
	  echo "Made by make kit-median on $$(date -u +%F) at commit $$(git rev-parse --short HEAD)."; \
	  echo "Errors of the nominal tables against the kit's own tt tables, per value that signoff's"; \
	  echo "reference check compares (reference.tt.csv), as a median of |own - kit| / kit."; echo; \
	  echo "## Magic netlists, layout device geometry, no wiring"; echo; cat $(SIX)/median_magic.md; echo; \
	  echo "## Kit SPICE netlists"; echo; cat $(SIX)/median_kit.md; } > reports/kit_median.md
	cat reports/kit_median.md

clean:
	rm -rf build
