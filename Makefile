CORNER ?= tt

.PHONY: views setup test check plots clean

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
	tools/stage accheck bin/asxcap accheck --report build/reports/accheck.txt
	tools/stage pending bin/asxcap pending signoff/pending
	tools/stage signoff signoff run signoff/asxcap.toml

# the line model's committed plots and report
plots:
	bin/asxcap line --geometry paper --out doc/line --thickness-sensitivity-um "0.1 1.0" \
		--note "strip thickness 0.5 um, not given in the paper" | tee reports/line_model.txt
	bin/asxcap line --geometry asymmetric --out doc/line | tee -a reports/line_model.txt
	bin/asxcap line --geometry metal2_pair --to-band 1 --out doc/line | tee -a reports/line_model.txt
	rm -f doc/line/*.tsv

clean:
	rm -rf build
