PYTHON ?= python3
CELLS := $(wildcard cells/*.py)
GDS := $(patsubst cells/%.py,build/gds/%.gds,$(CELLS))
SOURCES := $(wildcard dogstim/*.py)
INSTALLED := build/installed.stamp

.PHONY: all test unit sizing check-sizing check-placement bench-router signoff pending clean
.DELETE_ON_ERROR:

all: $(GDS)

# SET-UP
# Install only where a module is missing, so that the copies that signoff makes for the planted
# faults never run pip.

$(INSTALLED): pyproject.toml
	$(PYTHON) -c "import klayout.db, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e ".[test]"
	@mkdir -p $(@D)
	@touch $@

# VIEWS

build/gds/%.gds build/spice/%.spice: cells/%.py $(SOURCES) | $(INSTALLED)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m dogstim.build $< --out build

# STUDIES AND OWN CHECKS

sizing: $(INSTALLED)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m dogstim.sizing_report --out build/sizing

check-sizing: $(INSTALLED)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m dogstim.sizing_report --out build/sizing --check

check-placement: all
	PYTHONPATH=$(CURDIR) $(PYTHON) -m dogstim.placement signoff/primitives.toml \
		--centroid prim_cc_array=D0,D1,D2,D3,D4 --core prim_cc_array=DREF
	PYTHONPATH=$(CURDIR) $(PYTHON) -m dogstim.placement signoff/mim_array.toml \
		--centroid mim_array6=B0,B1,B2,B3,B4,B5,B6

bench-router: $(INSTALLED)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m dogstim.router_bench --seed 1

# TESTS

test: all unit check-sizing check-placement bench-router signoff pending

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/mim_array.toml
	signoff run signoff/stim_channel.toml

pending:
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
