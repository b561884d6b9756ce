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

.PHONY: all install build test pytest fits sizes rules signoff clean

all: build

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: install
	for kit in $(KITS); do $(BIN)/grats build --kit $$kit --ports 4x4 --out build/$$kit || exit 1; done

test: pytest fits sizes rules signoff

pytest: build
	$(BIN)/python -m pytest -rx --durations=20

fits: install
	for kit in $(KITS); do $(BIN)/grats fit --kit $$kit --against fits/$$kit.json || exit 1; done

sizes: install
	$(BIN)/grats size --kit sky130A --ports 4x4 --ron 50 --flat 10% --iso 50dB@100MHz --bw 400MHz $(if $(JOBS),--jobs $(JOBS)) --against sizes/sky130A.json

rules: build
	for gds in build/ihp-sg13g2/gds/*.gds; do \
	    $(BIN)/python rules/sg13g2_lu_b.py $$gds && $(BIN)/python rules/sg13g2_wide_spacing.py $$gds || exit 1; \
	done

signoff: build
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(BIN)/python benches/mc_run.py linear build/signoff/sky130 --out build/pair

clean:
	rm -rf build
