# Every Liberty entry type against an independent simulation (issue 6, section 3). Logic:
# overrowlint/libcheck/ (its own decks with .meas statements, its own stimulus and parsing; nothing of
# overrowlint/char is imported). Every committed $(LIBDIR)/*.lib, whatever corners exist; the DUTs are the
# parasitic netlists the LVS step writes into $(BUILD)/extract. Criteria: overrowlint/libcheck/check.py
# (5 % or 2 ps; caps 5 %; constraint bounds checked as "does not fail there"; 2-D setup/hold tables
# (PC transition x related output load) at (fastest ramp, top load) and (second ramp, smallest load),
# their top load = the related output's max_capacitance; max_capacitance: top table load and the swing
# spec at that load, judged with UNMET.md; the OUT - OUTB cell_rise difference within 0.2 ps where the
# Liberty's two differ most). One deck per cell and corner, one
# ngspice process per usable core at a time, one thread each: 192 s on 2 cores (taskset -c 0,1 make
# check on a fresh clone of 6822a4f, issue 24's run).
LIBCHECK_LIBS := $(sort $(wildcard $(LIBDIR)/*.lib))
LIBCHECK_SRC := $(wildcard overrowlint/libcheck/*.py) overrowlint/cells.py overrowlint/unmet.py UNMET.md
LIBCHECK_DUTS := $(foreach c,$(LOGIC_CELLS),$(BUILD)/extract/$(c)_pex.spice)
LIBCHECK_REPORT := $(BUILD)/reports/libcheck/libcheck.json

$(LIBCHECK_REPORT): $(VENV)/.stamp $(LIBCHECK_SRC) $(LIBCHECK_LIBS) $(LIBCHECK_DUTS)
	mkdir -p $(@D)
	$(ORL) libcheck $(LIBCHECK_LIBS) --extract-dir $(BUILD)/extract --work $(BUILD)/libcheck/run \
	  --report-dir $(@D).tmp > $(@D)/libcheck.txt
	mv $(@D).tmp/libcheck.md $(@D)/libcheck.md
	mv $(@D).tmp/libcheck.json $@

.PHONY: libcheck
libcheck: $(LIBCHECK_REPORT)

CHECK_TARGETS += $(LIBCHECK_REPORT)
