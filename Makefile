CORNER ?= tt
# the test design's cells, which make check characterises at ss and ff; make
# corners takes all six there, because they do not fit CI's time
CORNER_CELLS := sg13g2_inv_2 sg13g2_buf_8 sg13g2_xor2_1
CELLS := sg13g2_inv_2 sg13g2_buf_8 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1
RUN ?= make check on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)

# a recipe line that pipes fails when any command of its pipe fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# The kit's layouts extracted with C-only parasitics, the very netlists that
# signoff simulates, into a build folder's extracted/; every deck includes them.
extract = signoff extract signoff/asxcap.toml $(CELLS) --to $(1)/extracted --out $(1)/extract

# a staging folder of the recipe's own, removed when the recipe's shell ends
staging = staging=$$(mkdir -p build/staging && mktemp -d build/staging/$(1).XXXXXX); trap 'rm -rf "$$staging"' EXIT

# Magic, which signoff extract runs, crashes when HOME is unset
HOME ?= $(CURDIR)/build/home
export HOME

# one thread a process, and the Python of tools/setup's environment where it made one
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: views setup test check corners between xtalk xtalk-sample xtalk-step plots publish-check charlib clean

views: setup
	$(call extract,build)
	bin/asxcap nldm --corner $(CORNER)
	bin/asxcap verilog --corner $(CORNER)

setup:
	tools/setup

# the solver results, the Liberty of each corner and the Verilog modules that the tests read, made by this run
test: setup
	python3 -m solver static tests/cases/geometries.txt --out build/solver
	$(call extract,build)
	bin/asxcap nldm --corner tt
	bin/asxcap nldm --corner ss --cells "$(CORNER_CELLS)"
	bin/asxcap nldm --corner ff --cells "$(CORNER_CELLS)"
	bin/asxcap verilog --corner tt
	bin/asxcap verilog --corner ss
	bin/asxcap verilog --corner ff
	tclsh tests/all.tcl

# The models are built from an empty cache, so every number comes from this
# run. make check has a build folder of its own, so that it never deletes the
# runs and cache of a make xtalk on the same clone.
check: CHECK := build/check
# tests resolve a relative ASXCAP_BUILD against the project root
check: export ASXCAP_BUILD := build/check
check: setup
	rm -rf $(CHECK)
	tools/stage extract $(call extract,$(CHECK))
	tools/stage nldm bin/asxcap nldm --corner tt --build $(CHECK)
	tools/stage nldm-ss bin/asxcap nldm --corner ss --cells "$(CORNER_CELLS)" --build $(CHECK)
	tools/stage nldm-ff bin/asxcap nldm --corner ff --cells "$(CORNER_CELLS)" --build $(CHECK)
	tools/stage verilog bin/asxcap verilog --corner tt --build $(CHECK)
	tools/stage verilog-ss bin/asxcap verilog --corner ss --build $(CHECK)
	tools/stage verilog-ff bin/asxcap verilog --corner ff --build $(CHECK)
	tools/stage yosys bin/asxcap yosys --corner tt --build $(CHECK) --report $(CHECK)/reports/mapping_tt.md
	tools/stage geometries bin/asxcap geometries --check tests/cases/geometries.txt
	tools/stage solver-tests python3 -m pytest -q -p no:cacheprovider solver/tests
	tools/stage solver python3 -m solver static tests/cases/geometries.txt --out $(CHECK)/solver
	tools/stage capacitance bin/asxcap capacitance --solver $(CHECK)/solver --report $(CHECK)/reports/capacitance.md \
		--run "$(RUN)"
	bin/asxcap geometries --specs tests/cases/wire_specs.txt --out $(CHECK)/wires.txt
	tools/stage wires python3 -m solver static $(CHECK)/wires.txt --out $(CHECK)/solver
	tools/stage stack bin/asxcap stack --solver $(CHECK)/solver --report $(CHECK)/reports/stack_sg13g2.md \
		--run "$(RUN)"
	tools/stage tests tclsh tests/all.tcl
	tools/stage accheck bin/asxcap accheck --build $(CHECK) --report $(CHECK)/reports/accheck.txt --run "$(RUN)"
	tools/stage xtalk-step bin/asxcap xtalk-step --check 1 --build $(CHECK) --solver $(CHECK)/solver
	tools/stage xtalk bin/asxcap xtalk --corner tt --set sample --build $(CHECK) --solver $(CHECK)/solver \
		--report $(CHECK)/reports/xtalk_tt_sample.md --pending signoff/pending --run "$(RUN)"
	tools/stage spef bin/asxcap spef --corner tt --build $(CHECK) --solver $(CHECK)/solver
	tools/stage sdf bin/asxcap sdf --corner tt --source path --build $(CHECK)
	tools/stage sta bin/asxcap sta --corner tt --build $(CHECK) --solver $(CHECK)/solver \
		--report $(CHECK)/reports/sta_tt.md --run "$(RUN)"
	tools/stage spef-ss bin/asxcap spef --corner ss --line built --build $(CHECK) --solver $(CHECK)/solver
	tools/stage sdf-ss bin/asxcap sdf --corner ss --source path --line built --build $(CHECK) --solver $(CHECK)/solver
	tools/stage sta-ss bin/asxcap sta --corner ss --line built --build $(CHECK) --solver $(CHECK)/solver \
		--report $(CHECK)/reports/sta_ss.md --run "$(RUN)"
	tools/stage spef-ff bin/asxcap spef --corner ff --line built --build $(CHECK) --solver $(CHECK)/solver
	tools/stage sdf-ff bin/asxcap sdf --corner ff --source path --line built --build $(CHECK) --solver $(CHECK)/solver
	tools/stage sta-ff bin/asxcap sta --corner ff --line built --build $(CHECK) --solver $(CHECK)/solver \
		--report $(CHECK)/reports/sta_ff.md --run "$(RUN)"
	tools/stage pending bin/asxcap pending signoff/pending
	tools/stage signoff signoff run signoff/asxcap.toml

# the six cells at every corner, judged by signoff, outside CI
corners: setup
	$(call extract,build)
	$(call extract,build/corners)
	bin/asxcap nldm --corner tt
	bin/asxcap nldm --corner ss --build build/corners
	bin/asxcap nldm --corner ff --build build/corners
	bin/asxcap verilog --corner tt
	signoff run signoff/asxcap_corners.toml

# the Liberty of make corners (build/lib/tt, build/corners/lib/ss and ff)
# against direct runs between the points that the refinement simulated,
# outside CI; its report is published from staging, also when points miss
between: BETWEEN_RUN := make between on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)
between: setup
	set -e; \
	$(call staging,between); \
	build=$$(test "$(CORNER)" = tt && echo build || echo build/corners); \
	status=0; \
	tools/between.tcl $(CORNER) $$build "$$staging/nldm_between_$(CORNER).md" "$(BETWEEN_RUN)" || status=$$?; \
	test -s "$$staging/nldm_between_$(CORNER).md"; \
	bin/asxcap publish "$$staging" reports --set nldm_between_$(CORNER) --run "$(BETWEEN_RUN)"; \
	exit $$status

# the full crosstalk set, outside CI; its report is published from staging
xtalk: XTALK_RUN := make xtalk on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)
xtalk: setup
	python3 -m solver static tests/cases/geometries.txt --out build/solver
	$(call extract,build)
	set -e; \
	$(call staging,xtalk); \
	bin/asxcap xtalk --corner $(CORNER) --set full --report "$$staging/xtalk_$(CORNER)_full.md" --run "$(XTALK_RUN)"; \
	bin/asxcap publish "$$staging" reports --set xtalk_$(CORNER)_full --run "$(XTALK_RUN)"

# CI's crosstalk sample at another corner, outside CI; the sample at tt is
# make check's, published by publish-check
xtalk-sample: XTALK_RUN := make xtalk-sample on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)
xtalk-sample: setup
	@test "$(CORNER)" != tt || { echo "make xtalk-sample is for ss or ff; make check builds the sample at tt" >&2; exit 2; }
	python3 -m solver static tests/cases/geometries.txt --out build/solver
	$(call extract,build)
	set -e; \
	$(call staging,xtalk); \
	bin/asxcap xtalk --corner $(CORNER) --set sample --report "$$staging/xtalk_$(CORNER)_sample.md" --run "$(XTALK_RUN)"; \
	bin/asxcap publish "$$staging" reports --set xtalk_$(CORNER)_sample --run "$(XTALK_RUN)"

# make check's reports, sign-off figures, Liberty samples and the datasheets
# of its crosstalk sample, committed as whole sets after a green make check;
# CHECK_RUN names that run
CHECK_REPORTS := accheck.txt capacitance.md mapping_tt.md nldm_tt.txt nldm_ss.txt nldm_ff.txt stack_sg13g2.md \
	sta_tt.md sta_ss.md sta_ff.md xtalk_tt_sample.md
publish-check:
	@test -n "$(CHECK_RUN)" || { echo "make publish-check needs CHECK_RUN, the run that made build/check" >&2; exit 2; }
	@test build/signoff/asxcap/report.json -nt build/check/lib/tt/asxcap_tt.lib || \
		{ echo "make publish-check: build/signoff/asxcap/report.json is older than build/check's Liberty" >&2; exit 2; }
	set -e; \
	$(call staging,check); \
	mkdir "$$staging/reports" "$$staging/samples"; \
	for name in $(CHECK_REPORTS); do cp build/check/reports/$$name "$$staging/reports/"; done; \
	tclsh tools/signoff_report.tcl build/signoff/asxcap/report.json "$$staging/reports/signoff_check.md" "$(CHECK_RUN)"; \
	for corner in tt ss ff; do cp build/check/lib/$$corner/asxcap_$$corner.lib "$$staging/samples/"; done; \
	bin/asxcap publish "$$staging/reports" reports --set check --run "$(CHECK_RUN)"; \
	bin/asxcap publish "$$staging/samples" samples --set samples --run "$(CHECK_RUN)"; \
	bin/asxcap datasheet --tables build/check/xtalk/tt.tcl \
		--source "the tables of make check's crosstalk sample (reports/xtalk_tt_sample.md), not committed"

# the committed step of the crosstalk decks, outside CI
xtalk-step: setup
	python3 -m solver static tests/cases/geometries.txt --out build/solver
	$(call extract,build)
	bin/asxcap xtalk-step --corner tt --run "make xtalk-step on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)"

# The line model's committed plots and reports, with the solver's lossy mode.
# Every file is made in one staging folder and published as whole sets, so a
# failing step leaves doc/line and the reports as they were.
plots: PLOTS_RUN := make plots on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)
plots:
	set -e; \
	$(call staging,plots); \
	bin/asxcap line --geometry paper --out "$$staging/line" --thickness-sensitivity-um "0.1 1.0" \
		--note "strip thickness 0.5 um, not given in the paper" --run "$(PLOTS_RUN)" \
		--report "$$staging/reports/line_paper.txt"; \
	bin/asxcap line --geometry asymmetric --out "$$staging/line" --run "$(PLOTS_RUN)" \
		--report "$$staging/reports/line_asymmetric.txt"; \
	bin/asxcap line --geometry metal2_pair --to-band 1 --out "$$staging/line" --run "$(PLOTS_RUN)" \
		--report "$$staging/reports/line_metal2_pair.txt"; \
	cat "$$staging/reports/line_paper.txt" "$$staging/reports/line_asymmetric.txt" \
		"$$staging/reports/line_metal2_pair.txt" > "$$staging/reports/line_model.txt"; \
	python3 -m solver lossy tests/cases/geometries.txt --only paper --f-max-ghz 20 --points 21 --out build/solver; \
	python3 -m solver lossy tests/cases/geometries.txt --only metal2_pair --f-max-ghz 20 --points 21 --out build/solver; \
	bin/asxcap lossy --geometry paper --out "$$staging/line" --run "$(PLOTS_RUN)" \
		--report "$$staging/reports/lossy_paper.txt"; \
	bin/asxcap lossy --geometry metal2_pair --out "$$staging/line" --run "$(PLOTS_RUN)" \
		--report "$$staging/reports/lossy_metal2_pair.txt"; \
	cat "$$staging/reports/lossy_paper.txt" "$$staging/reports/lossy_metal2_pair.txt" \
		> "$$staging/reports/lossy.txt"; \
	rm -f "$$staging"/line/*.tsv; \
	bin/asxcap publish "$$staging/line" doc/line --set line --run "$(PLOTS_RUN)"; \
	bin/asxcap publish "$$staging/reports" reports --set plots --files "line_model.txt lossy.txt" --run "$(PLOTS_RUN)"

# CharLib 1.0.0 and PySpice 1.5 in an environment of their own; charlib/run.py
# depends on PySpice's internals, so both versions are pinned
CHARLIB_VENV := build/charlib-venv
CHARLIB_LIB := build/charlib/results/charlib_sg13g2_stdcell_typ_1p20V_25C.lib

$(CHARLIB_VENV)/bin/charlib:
	python3 -c 'import ensurepip, venv' 2>/dev/null || \
		{ apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-venv; }
	python3 -m venv --clear $(CHARLIB_VENV)
	$(CHARLIB_VENV)/bin/python3 -m pip install --quiet --no-cache-dir charlib==1.0.0 PySpice==1.5

# CharLib on the six cells at tt beside asxcap nldm from an empty cache, outside CI.
# CharLib reads the .spiceinit in its working folder, which loads the kit's OSDI
# models, and its recognised functions need a fixed string hash.
charlib: CHARLIB_RUN := make charlib on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d), $(shell env -u OMP_NUM_THREADS nproc) cores
charlib: setup $(CHARLIB_VENV)/bin/charlib
	rm -rf build/charlib
	$(call extract,build/charlib/asxcap)
	bin/asxcap charlib --corner tt --build build/charlib/asxcap --out build/charlib
	tools/stage nldm bin/asxcap nldm --corner tt --build build/charlib/asxcap | tee build/charlib/stages.txt
	cd build/charlib && PYTHONHASHSEED=0 OMP_NUM_THREADS=1 ../../tools/stage charlib \
		../charlib-venv/bin/python3 ../../charlib/run.py run config | tee charlib.log | grep -v '^Running ' | tee -a stages.txt
	set -e; \
	$(call staging,charlib); \
	bin/asxcap compare build/charlib/asxcap/lib/tt/asxcap_tt.lib $(CHARLIB_LIB) --b-transition ramp \
		--stages build/charlib/stages.txt --report "$$staging/charlib_tt.md" --run "$(CHARLIB_RUN)"; \
	bin/asxcap publish "$$staging" reports --set charlib_tt --run "$(CHARLIB_RUN)"

clean:
	rm -rf build
