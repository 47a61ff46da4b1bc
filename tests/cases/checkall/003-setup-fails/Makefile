# The setup step fails: the checks after it are reported FAIL, not run (their recipes never start).
setup/.stamp:
	echo cannot set up; exit 3
build/check.json:
	mkdir -p $(@D) && echo '{}' > $@
