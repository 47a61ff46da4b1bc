# The routed proof block gf16 (issue 9): a GF(2^4) bit-parallel multiplier of orl12t cells (overrowlint/gf16/).
#   map     flows/gf16/gf16mul.v (RTL) and its self-checking testbench; Yosys (flows/gf16/map.ys) and the
#           dual-rail mapping (overrowlint gf16-map) regenerated and compared with the committed
#           flows/block/gf16.v and gf16.spice; Icarus runs the mapped netlist over all 256 pairs.
#   block   `overrowlint block` on gf16: OpenROAD on SITE unit12t (taps, met1 rails + met4/met5 straps,
#           the power-clocks under their non-default rule), def2stream merge, Magic DRC, the kit's
#           KLayout deck, Magic/netgen LVS. Run folder $(PROOF_DIR) (DEF, GDS, logs).
#   check   the short simulation from the extraction (overrowlint gf16-check: its own bench) over the
#           first GF16_CHECK_PAIRS pairs, against the committed reports/gf16.json.
#   sta     OpenSTA on gf16 at every corner (overrowlint gf16-sta).
# On demand: `make gf16-energy` (the whole sequence at 1, 10 and 100 MHz, and the CMOS sky130_fd_sc_hd
# version, `make gf16-cmos`) regenerates reports/gf16.md, gf16.json and gf16_energy.png.
# Each report is written as <file>.fail and renamed only when its check passes.
GF16_ROWS := 14
GF16_CHECK_PAIRS := 3
GF16_PY := $(wildcard overrowlint/gf16/*.py)
GF16_MAP_SRC := flows/gf16/gf16mul.v flows/gf16/gf16mul_tb.v flows/gf16/map.ys flows/block/gf16.v \
  flows/block/gf16.spice $(CHAR_LIBS) $(LIBDIR)/orl12t.v $(GF16_PY)
GF16_BLOCK_SRC := overrowlint/block.py overrowlint/cells.py overrowlint/template.py overrowlint/spec.py \
  flows/block/pnr.tcl flows/block/gf16.v flows/block/gf16.spice $(CHAR_LIBS) \
  $(foreach c,$(CELLS),cells/$(c)/$(c).spice)

.PHONY: gf16 gf16-map gf16-block gf16-check gf16-sta gf16-energy gf16-cmos
gf16: gf16-map gf16-block gf16-check gf16-sta
gf16-map: $(BUILD)/reports/gf16/map.json
gf16-block: $(PROOF_JSON)
gf16-check: $(BUILD)/reports/gf16/check.json
gf16-sta: $(BUILD)/reports/gf16/sta.json

$(BUILD)/reports/gf16/map.json: $(VENV)/.stamp $(GF16_MAP_SRC)
	mkdir -p $(@D)
	$(ORL) gf16-map --check --outdir $(BUILD)/gf16/map
	cp $(BUILD)/gf16/map/map.json $@

$(PROOF_JSON): $(GDS) $(LIBDIR)/orl12t.lef $(GF16_BLOCK_SRC)
	rm -f $@ $@.fail
	$(ORL) block --top $(PROOF_TOP) --rows $(GF16_ROWS) --gds $(GDS) --lef $(LIBDIR)/orl12t.lef -o $(PROOF_DIR) \
	  --json $@.fail
	mv $@.fail $@

$(BUILD)/reports/gf16/check.json: $(PROOF_JSON) reports/gf16.json $(GF16_PY)
	rm -f $@ $@.fail
	$(ORL) gf16-check --block-dir $(PROOF_DIR) --report reports/gf16.json --pairs $(GF16_CHECK_PAIRS) \
	  --work $(BUILD)/gf16/check -o $@.fail
	mv $@.fail $@

$(BUILD)/reports/gf16/sta.json: $(PROOF_JSON) $(CHAR_LIBS) flows/block/gf16.v flows/sta/orl12t_chain.tcl $(GF16_PY) \
  overrowlint/char/sta.py overrowlint/spec.py UNMET.md
	rm -f $@ $@.fail
	$(ORL) gf16-sta --work $(BUILD)/gf16/sta --spef $(PROOF_DIR)/$(PROOF_TOP).spef -o $@.fail
	mv $@.fail $@

CHECK_TARGETS += $(BUILD)/reports/gf16/map.json $(PROOF_JSON) $(BUILD)/reports/gf16/check.json \
  $(BUILD)/reports/gf16/sta.json

gf16-cmos: $(BUILD)/gf16/cmos/cmos.json
$(BUILD)/gf16/cmos/cmos.json: $(VENV)/.stamp flows/gf16/gf16mul.v $(wildcard flows/gf16/cmos_*) $(GF16_PY)
	$(ORL) gf16-cmos -o $(BUILD)/gf16/cmos

gf16-energy: $(PROOF_JSON) $(BUILD)/reports/gf16/map.json $(BUILD)/gf16/cmos/cmos.json
	$(ORL) gf16-energy --block-dir $(PROOF_DIR) --block-json $(PROOF_JSON) --map-json $(BUILD)/gf16/map/map.json \
	  --cmos-json $(BUILD)/gf16/cmos/cmos.json --work $(BUILD)/gf16/energy --report-dir reports
