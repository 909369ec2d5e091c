CORNER ?= tt
# the test design's cells, which make check characterises at ss and ff; make
# corners takes all six there, because they do not fit CI's time
CORNER_CELLS := sg13g2_inv_2 sg13g2_buf_8 sg13g2_xor2_1
RUN ?= make check on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)

# one thread a process, and the Python of tools/setup's environment where it made one
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: views setup test check corners xtalk xtalk-sample xtalk-step plots charlib clean

views: setup
	bin/asxcap nldm --corner $(CORNER)
	bin/asxcap verilog --corner $(CORNER)

setup:
	tools/setup

# the solver results, the Liberty of each corner and the Verilog modules that the tests read, made by this run
test: setup
	python3 -m solver static tests/cases/geometries.txt --out build/solver
	bin/asxcap nldm --corner tt
	bin/asxcap nldm --corner ss --cells "$(CORNER_CELLS)"
	bin/asxcap nldm --corner ff --cells "$(CORNER_CELLS)"
	bin/asxcap verilog --corner tt
	bin/asxcap verilog --corner ss
	bin/asxcap verilog --corner ff
	tclsh tests/all.tcl

# the models are built from an empty cache, so every number comes from this run
check: setup
	rm -rf build/cache build/lib build/runs build/solver build/xtalk build/verilog build/spef build/sdf build/sta build/yosys
	tools/stage nldm bin/asxcap nldm --corner tt
	tools/stage nldm-ss bin/asxcap nldm --corner ss --cells "$(CORNER_CELLS)"
	tools/stage nldm-ff bin/asxcap nldm --corner ff --cells "$(CORNER_CELLS)"
	tools/stage verilog bin/asxcap verilog --corner tt
	tools/stage verilog-ss bin/asxcap verilog --corner ss
	tools/stage verilog-ff bin/asxcap verilog --corner ff
	tools/stage yosys bin/asxcap yosys --corner tt --report build/reports/mapping_tt.md
	tools/stage geometries bin/asxcap geometries --check tests/cases/geometries.txt
	tools/stage solver-tests python3 -m pytest -q -p no:cacheprovider solver/tests
	tools/stage solver python3 -m solver static tests/cases/geometries.txt --out build/solver
	tools/stage capacitance bin/asxcap capacitance --report build/reports/capacitance.md
	bin/asxcap geometries --specs tests/cases/wire_specs.txt --out build/wires.txt
	tools/stage wires python3 -m solver static build/wires.txt --out build/solver
	tools/stage stack bin/asxcap stack --solver build/solver --report build/reports/stack_sg13g2.md \
		--run "$(RUN)"
	tools/stage tests tclsh tests/all.tcl
	tools/stage accheck bin/asxcap accheck --report build/reports/accheck.txt
	tools/stage xtalk-step bin/asxcap xtalk-step --check 1
	tools/stage xtalk bin/asxcap xtalk --corner tt --set sample --report build/reports/xtalk_tt_sample.md \
		--pending signoff/pending --run "$(RUN)"
	tools/stage spef bin/asxcap spef --corner tt
	tools/stage sdf bin/asxcap sdf --corner tt --source path
	tools/stage sta bin/asxcap sta --corner tt --report build/reports/sta_tt.md --run "$(RUN)"
	tools/stage spef-ss bin/asxcap spef --corner ss --line built
	tools/stage sdf-ss bin/asxcap sdf --corner ss --source path --line built
	tools/stage sta-ss bin/asxcap sta --corner ss --line built --report build/reports/sta_ss.md --run "$(RUN)"
	tools/stage spef-ff bin/asxcap spef --corner ff --line built
	tools/stage sdf-ff bin/asxcap sdf --corner ff --source path --line built
	tools/stage sta-ff bin/asxcap sta --corner ff --line built --report build/reports/sta_ff.md --run "$(RUN)"
	tools/stage pending bin/asxcap pending signoff/pending
	tools/stage signoff signoff run signoff/asxcap.toml

# the six cells at every corner, judged by signoff, outside CI
corners: setup
	bin/asxcap nldm --corner tt
	bin/asxcap nldm --corner ss --build build/corners
	bin/asxcap nldm --corner ff --build build/corners
	bin/asxcap verilog --corner tt
	signoff run signoff/asxcap_corners.toml

# the full crosstalk set, outside CI
xtalk: XTALK_RUN := make xtalk on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)
xtalk: setup
	python3 -m solver static tests/cases/geometries.txt --out build/solver
	bin/asxcap xtalk --corner $(CORNER) --set full --report reports/xtalk_$(CORNER)_full.md --run "$(XTALK_RUN)"

# CI's crosstalk sample at another corner, outside CI
xtalk-sample: XTALK_RUN := make xtalk-sample on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)
xtalk-sample: setup
	python3 -m solver static tests/cases/geometries.txt --out build/solver
	bin/asxcap xtalk --corner $(CORNER) --set sample --report reports/xtalk_$(CORNER)_sample.md --run "$(XTALK_RUN)"

# the committed step of the crosstalk decks, outside CI
xtalk-step: setup
	python3 -m solver static tests/cases/geometries.txt --out build/solver
	bin/asxcap xtalk-step --corner tt --run "make xtalk-step on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)"

# the line model's committed plots and reports, with the solver's lossy mode
plots: PLOTS_RUN := make plots on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d)
plots:
	bin/asxcap line --geometry paper --out doc/line --thickness-sensitivity-um "0.1 1.0" \
		--note "strip thickness 0.5 um, not given in the paper" --run "$(PLOTS_RUN)" | tee reports/line_model.txt
	bin/asxcap line --geometry asymmetric --out doc/line --run "$(PLOTS_RUN)" | tee -a reports/line_model.txt
	bin/asxcap line --geometry metal2_pair --to-band 1 --out doc/line --run "$(PLOTS_RUN)" \
		| tee -a reports/line_model.txt
	python3 -m solver lossy tests/cases/geometries.txt --only paper --f-max-ghz 20 --points 21 --out build/solver
	python3 -m solver lossy tests/cases/geometries.txt --only metal2_pair --f-max-ghz 20 --points 21 --out build/solver
	bin/asxcap lossy --geometry paper --out doc/line --run "$(PLOTS_RUN)" | tee reports/lossy.txt
	bin/asxcap lossy --geometry metal2_pair --out doc/line --run "$(PLOTS_RUN)" | tee -a reports/lossy.txt
	rm -f doc/line/*.tsv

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
charlib: SHELL := /bin/bash
charlib: .SHELLFLAGS := -o pipefail -c
charlib: CHARLIB_RUN := make charlib on $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date +%Y-%m-%d), $(shell env -u OMP_NUM_THREADS nproc) cores
charlib: setup $(CHARLIB_VENV)/bin/charlib
	rm -rf build/charlib
	bin/asxcap charlib --corner tt --out build/charlib
	tools/stage nldm bin/asxcap nldm --corner tt --build build/charlib/asxcap | tee build/charlib/stages.txt
	cd build/charlib && PYTHONHASHSEED=0 OMP_NUM_THREADS=1 ../../tools/stage charlib \
		../charlib-venv/bin/python3 ../../charlib/run.py run config | tee charlib.log | grep -v '^Running ' | tee -a stages.txt
	bin/asxcap compare build/charlib/asxcap/lib/tt/asxcap_tt.lib $(CHARLIB_LIB) --b-transition ramp \
		--stages build/charlib/stages.txt --report reports/charlib_tt.md --run "$(CHARLIB_RUN)"

clean:
	rm -rf build
