# ============================================================================
# Makefile
# Install, build and test Grats
# ============================================================================

PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
KITS    := sky130A
CONFIGS := signoff/sky130.toml

.PHONY: all install build test pytest signoff clean

all: build

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: install
	for kit in $(KITS); do $(BIN)/grats build --kit $$kit --ports 4x4 --out build/$$kit || exit 1; done

test: pytest signoff

pytest: build
	$(BIN)/python -m pytest -rx

signoff: build
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
