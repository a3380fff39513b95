PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
# JOBS=N sets the ngspice runs at once; empty means one per core
JOBS ?=

.PHONY: setup run test
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

run: setup
	$(BIN)/icspark $(if $(JOBS),--jobs $(JOBS)) run --sample ci

test: setup
	ICSPARK_JOBS=$(JOBS) $(BIN)/python -m pytest -q
