PYTHON ?= python3
CELLS := $(wildcard cells/*.py)
GDS := $(patsubst cells/%.py,build/gds/%.gds,$(CELLS))
SOURCES := $(wildcard dogstim/*.py)

.PHONY: all test unit signoff pending clean
.DELETE_ON_ERROR:

all: $(GDS)

build/gds/%.gds build/spice/%.spice: cells/%.py $(SOURCES)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m dogstim.build $< --out build

# TESTS

test: all unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/stim_channel.toml

pending:
	@echo "Open items in signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
