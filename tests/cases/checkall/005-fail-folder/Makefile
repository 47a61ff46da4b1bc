# A report folder written as <dir>.fail and renamed only on success (mk/lef.mk's grid and xor).
build/reports/grid/grid.json:
	rm -rf build/reports/grid build/reports/grid.fail
	mkdir -p build/reports/grid.fail && echo '{"findings": 1}' > build/reports/grid.fail/grid.json
	exit 1
	mv build/reports/grid.fail build/reports/grid
