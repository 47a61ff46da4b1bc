# Topology study of the two-input SAL gates (issue 5, section 1): schematic simulation on SKY130 tt
# of the library's AND/NAND and XOR/XNOR trees and of two 12-device AND/NAND networks (series-parallel,
# "fully connected"), 16 input transitions at 1, 10 and 100 MHz, energy, function and internal nodes.
# A study, run on demand: NOT in CHECK_TARGETS. About 2.5 minutes on 2 cores (12 ngspice decks, 2 at a
# time, one thread each). Logic: flows/study/topology.py (self-contained, no overrowlint import).
# Writes the committed reports/topology.md and reports/topology.json; decks, raw data and the full
# per-cycle JSON in $(BUILD)/study/topology.
.PHONY: topology
topology: $(VENV)/.stamp
	$(PY) flows/study/topology.py --build $(BUILD)/study/topology --md reports/topology.md --json reports/topology.json --jobs 2
