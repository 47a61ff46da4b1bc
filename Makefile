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
# The library cells, as overrowlint/cells.py lists them (tests/test_makefile.py compares):
# SAL_CELLS the secure adiabatic logic cells, LOGIC_CELLS the cells with devices, CELLS all of them.
SAL_CELLS := orl12t__salbuf_1 orl12t__saland2_1 orl12t__salxor2_1
LOGIC_CELLS := $(SAL_CELLS)
CELLS := orl12t__tap_1 orl12t__fill_1 $(SAL_CELLS)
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

# `make check`: overrowlint/checkall.py makes venv, gds and each of CHECK_TARGETS alone, in order,
# with progress (step n of N), then one summary line per check and a verdict (build/check/summary.*).
# A failing check does not stop the others; the exit status is non-zero when any failed.
check:
	@$(PY_BOOT) -m overrowlint.checkall --make '$(MAKE)' --log-dir $(BUILD)/check --stop-on venv --stop-on gds \
	  venv=$(VENV)/.stamp gds=$(GDS) $(CHECK_TARGETS)

test: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf $(BUILD)
