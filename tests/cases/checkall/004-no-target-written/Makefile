# make exits 0 but the report file is never written: that is a failure, not a pass.
build/silent.json:
	@echo "this recipe writes nothing"
