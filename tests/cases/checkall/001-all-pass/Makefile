# Two checks that pass: each writes its report.
build/reports/a.json:
	mkdir -p $(@D) && echo '{"a": 1}' > $@
build/b/b.txt:
	mkdir -p $(@D) && echo ok > $@
