# Sign-off: Magic + KLayout DRC (cells between taps and in abutment arrays), Magic extraction +
# netgen LVS against cells/<cell>/<cell>.spice, and the port order of that schematic's .subckt line
# (and of the extracted netlists) against the cell's interface in overrowlint/cells.py, which the
# LEF, the Verilog model and the block netlists follow (netgen pairs a cell's pins by name, so two
# ports exchanged on the .subckt line match there: lvs__port_order). Each target is a real report
# file, written only when the check passes: the command exits 1 on any finding, and its report then
# stays as <target>.fail for reading, so a failing library is never taken as checked.
SIGNOFF_PY := $(wildcard overrowlint/signoff/*.py) flows/magic/drc.tcl flows/magic/extract.tcl
SCHEMATICS := $(foreach c,$(CELLS),cells/$(c)/$(c).spice)

.PHONY: drc lvs signoff

drc: $(BUILD)/reports/drc.json
lvs: $(BUILD)/reports/lvs.json
signoff: drc lvs

$(BUILD)/reports/drc.json: $(GDS) $(SIGNOFF_PY)
	rm -f $@ $@.fail
	$(ORL) drc --gds $(GDS) --json $@.fail --workdir $(BUILD)/signoff/drc --logic $(LOGIC_CELLS) -- $(CELLS)
	mv $@.fail $@

$(BUILD)/reports/lvs.json: $(GDS) $(SCHEMATICS) $(SIGNOFF_PY) overrowlint/cells.py
	rm -f $@ $@.fail
	$(ORL) lvs --gds $(GDS) --json $@.fail --workdir $(BUILD)/signoff/lvs --extract-dir $(BUILD)/extract $(CELLS)
	mv $@.fail $@

CHECK_TARGETS += $(BUILD)/reports/drc.json $(BUILD)/reports/lvs.json
