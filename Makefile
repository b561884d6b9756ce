# ============================================================================
# Makefile
# Install, build and test Grats
# ============================================================================

PYTHON  ?= python3
JOBS    ?=
VENV    := .venv
BIN     := $(VENV)/bin
KITS    := sky130A ihp-sg13g2
CONFIGS := signoff/sky130.toml signoff/sg13g2.toml

.PHONY: all install build test pytest fits sizes rules signoff sizing sign clean

all: build

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: install
	for kit in $(KITS); do $(BIN)/grats build --kit $$kit --ports 4x4 --out build/$$kit || exit 1; done

# The tests, the device fits with grats size, and the rules with sign-off run
# side by side, each printing its output whole when it ends. None of them
# writes where another reads: the tests extract into folders of their own.
# BUILT=1 keeps the three from building the cells again, each on its own.
BUILT   ?=
CELLS   := $(if $(BUILT),,build)

test: build
	$(MAKE) -j3 --output-sync=target BUILT=1 pytest sizing sign

sizing:
	$(MAKE) fits && $(MAKE) sizes

sign:
	$(MAKE) rules && $(MAKE) signoff

pytest: $(CELLS)
	@start=$$(date +%s); $(BIN)/python -m pytest -rx --durations=20; status=$$?; \
	    echo "make: pytest took $$(( $$(date +%s) - start )) s"; exit $$status

fits: install
	for kit in $(KITS); do $(BIN)/grats fit --kit $$kit --against fits/$$kit.json || exit 1; done

sizes: install
	$(BIN)/grats size --kit sky130A --ports 4x4 --ron 50 --flat 10% --iso 50dB@100MHz --bw 400MHz $(if $(JOBS),--jobs $(JOBS)) --against sizes/sky130A.json

rules: $(CELLS)
	for gds in build/ihp-sg13g2/gds/*.gds; do \
	    $(BIN)/python rules/sg13g2_lu_b.py $$gds && $(BIN)/python rules/sg13g2_wide_spacing.py $$gds || exit 1; \
	done

signoff: $(CELLS)
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(BIN)/python benches/mc_run.py linear build/signoff/sky130 --out build/pair

clean:
	rm -rf build
