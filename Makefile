CORNER ?= tt

.PHONY: views setup test check clean

views: setup
	bin/asxcap nldm --corner $(CORNER)

setup:
	tools/setup

test: setup
	tclsh tests/all.tcl

# the models are built from an empty cache, so every number comes from this run
check: setup
	rm -rf build/cache build/lib build/runs
	tools/stage nldm bin/asxcap nldm --corner tt
	tools/stage tests tclsh tests/all.tcl
	tools/stage pending bin/asxcap pending signoff/pending
	tools/stage signoff signoff run signoff/asxcap.toml

clean:
	rm -rf build
