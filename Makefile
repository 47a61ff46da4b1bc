# overrowlint flows. Logic lives in Python/Tcl; Make only names real outputs and their inputs.
# `make check`: set up .venv, build the library, run the kit on orl12t.
# `make test`:  set up .venv and run every test.
SHELL := /bin/bash
PY_BOOT ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ORL := $(VENV)/bin/overrowlint
BUILD := build
LIBDIR := lib/orl12t
GDS := $(BUILD)/gds/orl12t.gds
CELLS := orl12t__tap_1 orl12t__fill_1 orl12t__salbuf_1
LOGIC_CELLS := orl12t__salbuf_1
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all venv gds check test clean
all: check

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PY_BOOT) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

gds: $(GDS)
$(GDS): $(VENV)/.stamp $(wildcard overrowlint/*.py overrowlint/gen/*.py)
	$(ORL) gds -o $@

include $(sort $(wildcard mk/*.mk))

check: venv gds $(CHECK_TARGETS)

test: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf $(BUILD)
