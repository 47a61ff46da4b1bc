# Characterisation of the orl12t SAL cells (ngspice, Icarus, OpenSTA). Logic: overrowlint/char/.
# `make char` regenerates the committed views: the Liberty files in $(LIBDIR) (one per corner of
# overrowlint/template.py CORNERS, every SAL cell), $(LIBDIR)/orl12t.v and the report reports/char.md +
# reports/char.json. No corner is named here: the commands iterate over CORNERS. `make char-pre` writes
# the pre-layout (schematic) figures into $(BUILD)/char/pre. The check targets never touch the committed
# files: they regenerate into $(BUILD)/char/regen and compare -- Liberty figure by figure (1 % or 0.5 ps),
# the report's figures within report.py's tolerances -- and re-simulate one arc of each cell alone
# (5 % or 2 ps) at every corner. One full run (tt, ss, ff; SAL cells with the refining
# setup/hold decks per PC ramp and output load, the delay benches at a 0.01 ns step, and the CMOS
# inverter): one ngspice process per usable core, side by side; on 2 cores 995 s (the charchecks step of
# `taskset -c 0,1 make check` on a fresh clone of 6822a4f, issue 24's run).
SAL_CELLS ?= orl12t__salbuf_1 orl12t__saland2_1 orl12t__salxor2_1
CMOS_CELLS ?= orl12t__inv_1
LOGIC_CELLS ?= $(SAL_CELLS) $(CMOS_CELLS)
CHAR_SRC := $(wildcard overrowlint/char/*.py) overrowlint/cells.py overrowlint/template.py overrowlint/unmet.py \
  flows/sta/orl12t_chain.tcl flows/ngspice/spiceinit flows/block/salha4.v \
  $(foreach c,$(LOGIC_CELLS),cells/$(c)/$(c).spice)
# the committed Liberty files (one per corner; `overrowlint libcompare` requires every corner's)
CHAR_LIBS := $(wildcard $(LIBDIR)/orl12t__*.lib)
CHAR_REPORT := reports/char.json
CHAR_REGEN := $(BUILD)/char/regen
# DUT netlists: the Magic extractions with parasitic capacitance, written by the LVS step (so only a
# cell that matches its schematic is characterised).
CHAR_EXTRACT := $(BUILD)/extract
# The CMOS cells (overrowlint/char/cmos.py) are characterised in the same run (default --cells: every
# logic cell), into the same Liberty files, model and report; their bench also extracts the kit's
# sky130_fd_sc_hd__inv_1 (the comparison) into $(BUILD)/char/regen/run/cmos/hd.
CHAR_DUTS := $(foreach c,$(LOGIC_CELLS),$(CHAR_EXTRACT)/$(c)_pex.spice)
$(CHAR_EXTRACT)/%_pex.spice: $(BUILD)/reports/lvs.json
	test -f $@
CHAR_CHECK := $(BUILD)/char/charchecks.txt $(BUILD)/char/libcompare.txt $(BUILD)/char/reportcompare.txt \
  $(BUILD)/char/arccheck.txt $(BUILD)/char/libcheck_cmos.txt

.PHONY: char char-pre
char: $(VENV)/.stamp $(GDS) $(CHAR_DUTS)
	mkdir -p $(BUILD)/char
	$(ORL) char --extract-dir $(CHAR_EXTRACT) --libdir $(LIBDIR) --report-dir $(dir $(CHAR_REPORT)) \
	  --work $(BUILD)/char/run --gds $(GDS)

char-pre: $(VENV)/.stamp $(GDS)
	mkdir -p $(BUILD)/char/pre
	$(ORL) char --schematic --libdir $(BUILD)/char/pre --report-dir $(BUILD)/char/pre \
	  --work $(BUILD)/char/pre/run --gds $(GDS)

# fresh run into build/ (exit 1 = a char check failed: the files are written, charchecks.txt fails)
$(CHAR_REGEN)/char.json: $(VENV)/.stamp $(CHAR_SRC) $(GDS) $(CHAR_DUTS) UNMET.md
	mkdir -p $(CHAR_REGEN)
	$(ORL) char --extract-dir $(CHAR_EXTRACT) --libdir $(CHAR_REGEN) --report-dir $(CHAR_REGEN) \
	  --work $(CHAR_REGEN)/run --gds $(GDS) > $(CHAR_REGEN).log || test $$? -eq 1

# function vs Icarus, swing, nominal timing, STA slack of the proof block, the energy figures: every
# check of the fresh run passes (OWED: a figure not met and listed in UNMET.md with the value measured
# now; see overrowlint/unmet.py)
$(BUILD)/char/charchecks.txt: $(CHAR_REGEN)/char.json
	grep -E '^(PASS|OWED|FAIL) ' $(CHAR_REGEN).log > $@.tmp
	! grep -q '^FAIL ' $@.tmp
	mv $@.tmp $@

# every corner's Liberty file, committed vs regenerated
$(BUILD)/char/libcompare.txt: $(CHAR_REGEN)/char.json $(CHAR_LIBS)
	$(ORL) libcompare $(LIBDIR) $(CHAR_REGEN) > $@.tmp
	mv $@.tmp $@

$(BUILD)/char/reportcompare.txt: $(CHAR_REGEN)/char.json $(CHAR_REPORT)
	$(ORL) charcompare $(CHAR_REPORT) $(CHAR_REGEN)/char.json > $@.tmp
	mv $@.tmp $@

$(BUILD)/char/arccheck.txt: $(VENV)/.stamp $(CHAR_SRC) $(CHAR_LIBS) $(CHAR_DUTS)
	mkdir -p $(@D)
	$(ORL) arccheck $(LIBDIR) --cell $(SAL_CELLS) --extract-dir $(CHAR_EXTRACT) \
	  --work $(BUILD)/char/arccheck > $@.tmp
	mv $@.tmp $@

# The CMOS cells' entries in every committed Liberty against libcheck's own CMOS bench
# (overrowlint/libcheck/cmos.py: delays, transitions, internal power, pin caps, leakage per state and the
# cell's max, limits, function; 5 % or 2 ps): one deck per corner, about 15 s on 2 cores.
$(BUILD)/char/libcheck_cmos.txt: $(VENV)/.stamp $(wildcard overrowlint/libcheck/*.py) $(CHAR_LIBS) \
  $(foreach c,$(CMOS_CELLS),$(CHAR_EXTRACT)/$(c)_pex.spice)
	mkdir -p $(@D)
	$(ORL) libcheck $(CHAR_LIBS) --cell $(CMOS_CELLS) --extract-dir $(CHAR_EXTRACT) \
	  --work $(BUILD)/char/libcheck_cmos --report-dir $(BUILD)/char/libcheck_cmos > $@.tmp
	mv $@.tmp $@

CHECK_TARGETS += $(CHAR_CHECK)
