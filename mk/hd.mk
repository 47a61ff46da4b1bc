# The kit's checks on sky130_fd_sc_hd (the kit's own library, its LEF, GDS and tech LEF): findings are
# expected there and are the reports (build/reports/<check>-hd/); not part of `make check`.
.PHONY: checks-hd
checks-hd: grid-hd abut-hd wells-hd lefgds-hd access-hd balance-hd
