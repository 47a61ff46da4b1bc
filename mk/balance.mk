# OUT/OUTB balance of every dual-rail cell (overrowlint/checks/balance.py): each SAL cell alone through
# Magic's extraction with coupling (flows/magic/extract.tcl, pex mode), the capacitance of OUT and OUTB
# (total and to each other net) and of the internal-node pairs the schematic pairs (balance.NODE_PAIRS);
# a finding when a pair's imbalance |C_a - C_b| / mean exceeds 1 % (issue 8), labelled owed when UNMET.md
# lists the figure with the value measured now. Like lef.mk, the report folder is written as <dir>.fail
# and renamed only when the check passes: exit 0, or exit 1 (findings) with every finding owed
# (ACCEPT_OWED, overrowlint/unmet.py accept_owed); a finding not owed fails.
BALANCE_PY := overrowlint/checks/balance.py overrowlint/checks/lefgds.py overrowlint/cells.py \
  overrowlint/template.py overrowlint/unmet.py UNMET.md overrowlint/signoff/common.py overrowlint/signoff/extract.py \
  flows/magic/extract.tcl
BALANCE_SPICE := $(foreach c,$(SAL_CELLS),cells/$(c)/$(c).spice)

.PHONY: balance balance-hd
balance: $(BUILD)/reports/balance/balance.json

$(BUILD)/reports/balance/balance.json: $(GDS) $(BALANCE_PY) $(BALANCE_SPICE)
	rm -rf $(BUILD)/reports/balance $(BUILD)/reports/balance.fail
	$(ORL) balance $(GDS) --cells-dir cells -o $(BUILD)/reports/balance.fail; \
	  $(ACCEPT_OWED) $(BUILD)/reports/balance.fail/balance.json $$?
	mv $(BUILD)/reports/balance.fail $(BUILD)/reports/balance


# The same check on the kit's library (its GDS; dual-rail cells from its tt Liberty: complementary
# output functions and complement-named inputs). sky130_fd_sc_hd has none (its Q/Q_N flip-flops and
# latches have single-rail inputs): the report says so and lists them, exit 0; exit 1 (findings) is
# accepted as for the other -hd targets, bad input or a crash (exit 2 or more) fails the target.
# Not part of `make check`.
balance-hd: $(BUILD)/reports/balance-hd/balance.json
$(BUILD)/reports/balance-hd/balance.json: $(BALANCE_PY) $(VENV)/.stamp
	rm -rf $(BUILD)/reports/balance-hd
	$(ORL) balance --kit sky130_fd_sc_hd -o $(BUILD)/reports/balance-hd; rc=$$?; test $$rc -le 1
