# The middle check fails and leaves its report as <target>.fail; the third still runs and passes.
build/first.json:
	mkdir -p $(@D) && echo '{}' > $@
build/second.json:
	mkdir -p $(@D) && echo '{"pass": false}' > $@.fail
	false
	mv $@.fail $@
build/third.json:
	mkdir -p $(@D) && echo '{}' > $@
