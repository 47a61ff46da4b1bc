# Characterisation of orl12t__salbuf_1 (ngspice, Icarus, OpenSTA). Logic: overrowlint/char/.
# `make char` regenerates the committed views in $(LIBDIR) (both corner Liberty files, orl12t.v) and
# the report in $(BUILD)/char. The check targets never touch $(LIBDIR): they regenerate into
# $(BUILD)/char/regen, compare figure by figure with the committed Liberty (1 % or 0.5 ps) and
# re-simulate one arc alone (5 % or 2 ps).
CHAR_SRC := $(wildcard overrowlint/char/*.py) flows/sta/orl12t_chain.tcl flows/ngspice/spiceinit cells/orl12t__salbuf_1/orl12t__salbuf_1.spice
CHAR_LIBS := $(LIBDIR)/orl12t__tt_025C_1v80.lib $(LIBDIR)/orl12t__ss_100C_1v60.lib
CHAR_REGEN := $(BUILD)/char/regen
# DUT netlist: the Magic extraction with parasitic capacitance, written by the LVS step (so only a
# cell that matches its schematic is characterised). `make char CHAR_DUT=cells/...spice` for the
# pre-layout figures.
CHAR_DUT ?= $(BUILD)/extract/orl12t__salbuf_1_pex.spice
$(BUILD)/extract/%_pex.spice: $(BUILD)/reports/lvs.json
	test -f $@
CHAR_CHECK := $(BUILD)/char/charchecks.txt $(BUILD)/char/libcompare.txt $(BUILD)/char/arccheck.txt

.PHONY: char
char: $(VENV)/.stamp $(GDS) $(CHAR_DUT)
	$(ORL) char --dut $(CHAR_DUT) --libdir $(LIBDIR) --report-dir $(BUILD)/char --gds $(GDS)

# fresh run into build/ (exit 1 = a char check failed: the files are written, charchecks.txt fails)
$(CHAR_REGEN)/char_report.json: $(VENV)/.stamp $(CHAR_SRC) $(GDS) $(CHAR_DUT) UNMET.md
	mkdir -p $(CHAR_REGEN)
	$(ORL) char --dut $(CHAR_DUT) --libdir $(CHAR_REGEN) --report-dir $(CHAR_REGEN) --gds $(GDS) > $(CHAR_REGEN).log || test $$? -eq 1

# function vs Icarus, swing, STA slack of the four-phase chain: every check of the fresh run passes
# (OWED: a figure not met and listed in UNMET.md with the value measured now; see overrowlint/unmet.py)
$(BUILD)/char/charchecks.txt: $(CHAR_REGEN)/char_report.json
	grep -E '^(PASS|OWED|FAIL) ' $(CHAR_REGEN)/char_report.txt > $@.tmp
	! grep -q '^FAIL ' $@.tmp
	mv $@.tmp $@

$(BUILD)/char/libcompare.txt: $(CHAR_REGEN)/char_report.json $(CHAR_LIBS)
	$(ORL) libcompare $(LIBDIR)/orl12t__tt_025C_1v80.lib $(CHAR_REGEN)/orl12t__tt_025C_1v80.lib > $@.tmp
	$(ORL) libcompare $(LIBDIR)/orl12t__ss_100C_1v60.lib $(CHAR_REGEN)/orl12t__ss_100C_1v60.lib >> $@.tmp
	mv $@.tmp $@

$(BUILD)/char/arccheck.txt: $(VENV)/.stamp $(CHAR_SRC) $(CHAR_LIBS) $(CHAR_DUT)
	mkdir -p $(@D)
	$(ORL) arccheck $(LIBDIR)/orl12t__tt_025C_1v80.lib --corner tt --dut $(CHAR_DUT) --work $(BUILD)/char/arccheck > $@.tmp
	mv $@.tmp $@

CHECK_TARGETS += $(CHAR_CHECK)
