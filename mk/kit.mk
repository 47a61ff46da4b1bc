# `overrowlint kit` (overrowlint/kit.py): every check of the kit -- grid, abut, wells, lefgds, access,
# balance -- on a library in one command, one report (kit.md, kit.json, one folder per check).
#   kit       orl12t: its LEF and GDS, the kit's tech LEF, the Liberty files, the schematics (cells/) and
#             the routed proof block's DEF (wells' tap distance, access on its rows). Part of `make check`.
#             The kit counts every finding, owed or not (kit.md, kit.json kit__findings, exit 1 on any);
#             the recipe passes when every finding is owed -- a figure UNMET.md lists with the value
#             measured now (kit__not_owed 0; overrowlint/unmet.py accept_owed) -- and fails on any other
#             finding or a failed check. The report folder is kit.fail until then.
#   kit-hd    sky130_fd_sc_hd (its own files): findings expected; the committed summary reports/kit-hd.md
#             judges them (its counts and evidence read from build/reports/kit-hd/kit.md and each check's
#             own report of a `make kit-hd` run).
#   bench     the kit's time on orl12t with 2 cores and with every core, and on sky130_fd_sc_hd with every
#             core (taskset), by check -> reports/bench.md (a benchmark, not a timed test).
KIT_PY := overrowlint/kit.py $(wildcard overrowlint/checks/*.py) overrowlint/lefread.py overrowlint/template.py \
  overrowlint/unmet.py overrowlint/plot.py $(wildcard overrowlint/signoff/*.py) flows/magic/drc.tcl flows/magic/extract.tcl
KIT_ORL12T_ARGS = --tech $(KIT_TECH) --lef $(LIBDIR)/orl12t.lef --gds $(GDS) \
  $(foreach l,$(CHAR_LIBS),--liberty $(l)) --netlists cells --def $(PROOF_DEF)
KIT_TECH = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
KIT_JOBS ?= 2

.PHONY: kit kit-hd bench
kit: $(BUILD)/reports/kit/kit.json
kit-hd: $(BUILD)/reports/kit-hd/kit.json
bench: reports/bench.md

$(BUILD)/reports/kit/kit.json: $(GDS) $(LIBDIR)/orl12t.lef $(CHAR_LIBS) $(SCHEMATICS) $(PROOF_JSON) $(KIT_PY) UNMET.md
	rm -rf $(BUILD)/reports/kit $(BUILD)/reports/kit.fail
	$(ORL) kit $(KIT_ORL12T_ARGS) -j $(KIT_JOBS) -o $(BUILD)/reports/kit.fail; \
	  $(ACCEPT_OWED) $(BUILD)/reports/kit.fail/kit.json $$?
	mv $(BUILD)/reports/kit.fail $(BUILD)/reports/kit

CHECK_TARGETS += $(BUILD)/reports/kit/kit.json

$(BUILD)/reports/kit-hd/kit.json: $(KIT_PY) $(VENV)/.stamp
	rm -rf $(BUILD)/reports/kit-hd
	$(ORL) kit --kit sky130_fd_sc_hd -o $(BUILD)/reports/kit-hd; rc=$$?; test $$rc -le 1

reports/bench.md: $(GDS) $(LIBDIR)/orl12t.lef $(PROOF_JSON) $(KIT_PY) overrowlint/bench.py
	$(ORL) bench --orl12t-args "$(KIT_ORL12T_ARGS)" --work $(BUILD)/bench -o $@
