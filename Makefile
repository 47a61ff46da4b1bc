# overrowlint flows. Logic lives in Python/Tcl; Make only names real outputs and their inputs.
# `make check`: set up .venv, build the library, run the kit on orl12t.
# `make test`:  set up .venv and run every test.
SHELL := /bin/bash
PY_BOOT ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ORL := $(VENV)/bin/overrowlint
# `$(ORL) CHECK ... -o DIR; $(ACCEPT_OWED) DIR/CHECK.json $$?`: the verdict of a recipe on a run of a check
# or of the kit (overrowlint/unmet.py accept_owed): exit 0 clean, or exit 1 with every finding owed (a
# figure UNMET.md lists with the value measured now) passes; a finding not owed, a failed check, a stopped
# run or a report without its counts fails.
ACCEPT_OWED = $(PY) -c 'import sys; from overrowlint.unmet import accept_owed; sys.exit(accept_owed(*sys.argv[1:]))'
BUILD := build
LIBDIR := lib/orl12t
GDS := $(BUILD)/gds/orl12t.gds
# The library cells, as overrowlint/cells.py lists them (tests/test_makefile.py compares):
# SAL_CELLS the secure adiabatic logic cells, CMOS_CELLS the rail-powered ones, LOGIC_CELLS the cells
# with devices, CELLS all of them.
SAL_CELLS := orl12t__salbuf_1 orl12t__saland2_1 orl12t__salxor2_1
CMOS_CELLS := orl12t__inv_1
LOGIC_CELLS := $(SAL_CELLS) $(CMOS_CELLS)
CELLS := orl12t__tap_1 orl12t__fill_1 $(SAL_CELLS) $(CMOS_CELLS)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all venv gds check test clean test-stage1 test-stage2 test-stage3 check-stage1 check-stage2 check-stage3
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

# The routed proof block (issue 9): gf16, the GF(2^4) multiplier of orl12t cells (mk/gf16.mk routes and
# signs it off with `overrowlint block`). The placed-block checks (wells, access, access-compare) read
# its DEF. Set here, before the mk files whose rules name them.
PROOF_TOP := gf16
PROOF_DIR := $(BUILD)/gf16/block
PROOF_DEF := $(PROOF_DIR)/$(PROOF_TOP).def
PROOF_JSON := $(BUILD)/reports/gf16/block.json

include $(sort $(wildcard mk/*.mk))

# CI stages, the user's order (.ci/run runs test-stageN then check-stageN, a stage only when the earlier
# ones passed): 1 the central cells through every sign-off step, the routed blocks and the kit's checks
# on the library (`overrowlint kit`: grid, abut, wells, lefgds, access, balance); 2 the power-
# clocked cells with their Liberty arcs (characterisation, STA, arc re-simulation, Liberty comparisons);
# 3 the rest. Tests are staged by pytest markers (tests/conftest.py STAGES), checks by target here; a
# check target not named in stage 1 or 2 runs in stage 3.
CHECK_STAGE1 := $(filter $(BUILD)/reports/drc.json,$(CHECK_TARGETS)) $(filter $(BUILD)/reports/lvs.json,$(CHECK_TARGETS)) \
  $(filter $(BUILD)/reports/xor/%,$(CHECK_TARGETS)) $(filter $(BUILD)/reports/block.json,$(CHECK_TARGETS)) \
  $(filter $(BUILD)/reports/gf16/map.json $(PROOF_JSON) $(BUILD)/reports/gf16/check.json,$(CHECK_TARGETS)) \
  $(filter $(BUILD)/reports/kit/kit.json,$(CHECK_TARGETS))
CHECK_STAGE2 := $(filter $(BUILD)/char/% $(BUILD)/libcheck/% $(BUILD)/reports/libcheck/% $(BUILD)/reports/libcheck.%,\
  $(CHECK_TARGETS)) $(filter $(BUILD)/reports/gf16/sta.json,$(CHECK_TARGETS))
CHECK_STAGE3 := $(filter-out $(CHECK_STAGE1) $(CHECK_STAGE2),$(CHECK_TARGETS))
# ... and CHECK_TARGETS in that order
CHECK_TARGETS := $(strip $(CHECK_STAGE1) $(CHECK_STAGE2) $(CHECK_STAGE3))
CHECK_SETUP = --stop-on venv --stop-on gds venv=$(VENV)/.stamp gds=$(GDS)

# `make check`: overrowlint/checkall.py makes venv, gds and each of CHECK_TARGETS alone, stage by stage,
# with progress (step n of N), then one summary line per check and a verdict (build/check/summary.*).
# A failing check does not stop the others; the exit status is non-zero when any failed.
check:
	@$(PY_BOOT) -m overrowlint.checkall --make '$(MAKE)' --log-dir $(BUILD)/check $(CHECK_SETUP) $(CHECK_TARGETS)

# `make check-stageN`: the checks of one stage alone, same driver (summary in build/check/stageN/).
check-stage1 check-stage2 check-stage3: check-stage%:
	@$(if $(strip $(CHECK_STAGE$*)),,echo "check-stage$*: no check target in this stage"; exit 0; )\
	$(PY_BOOT) -m overrowlint.checkall --make '$(MAKE)' --log-dir $(BUILD)/check/stage$* $(CHECK_SETUP) $(CHECK_STAGE$*)

# `make test`: every test once, stage by stage; a stage runs only when the earlier ones passed.
test: venv
	@for s in 1 2 3; do echo "== make test: stage $$s =="; \
	  $(PY) -m pytest -q -p no:cacheprovider -m stage$$s tests || { echo "make test: stage $$s FAILED"; exit 1; }; done

test-stage1 test-stage2 test-stage3: test-stage%: venv
	$(PY) -m pytest -q -p no:cacheprovider -m stage$* tests

clean:
	rm -rf $(BUILD)
