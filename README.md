# asxcap

asxcap characterises IHP SG13G2 standard cells for timing sign-off and writes the views that OpenSTA and Yosys read. Every number in a view comes from an ngspice 45 batch run of a deck that asxcap generates from the kit's own cell layouts (extracted by `signoff extract` with C-only parasitics), models and Liberty header. The product is Tcl (tclsh 8.6 with tcllib), with a Python reference solver. It turns the closed-form shunt admittance of two coupled strips on a lossy Si-SiO2 substrate, with the stack taken from the kit's own files, into crosstalk tables, so that a cell is judged driving a victim line beside an aggressor rather than a lumped grounded capacitor, and writes the SPEF and the SDF (min:typ:max = helped:quiet:hurt) that carry them to STA. The corners are tt (1.20 V, 25 C), ss (1.08 V, 125 C) and ff (1.32 V, -40 C).

## Set-up and use

Two commands do all set-up on a fresh machine. Each first runs `tools/setup`, which installs tcllib and poppler-utils with apt where they are missing, and, when the machine's Python lacks numpy, scipy or pytest, makes a virtual environment in `build/venv` (installing python3-venv with apt if needed) and installs them there with pip, because a fresh Debian Python refuses pip. It stops if ngspice 45, the kit or `signoff` is missing. The Makefile puts `build/venv/bin` first on PATH and runs numpy and scipy on one thread.

| command | what it does |
|---|---|
| `make views` | characterises the six cells at tt (or `CORNER=ss`, `CORNER=ff`) and writes `build/lib/CORNER/asxcap_CORNER.lib` and the Verilog modules |
| `make check` | extracts the six cells' layouts with `signoff extract`, rebuilds in `build/check`, from an empty cache, the Liberty of the six cells at tt and of the test design's cells (sg13g2_inv_2, sg13g2_buf_8, sg13g2_xor2_1) at ss and ff, runs the solver's tests and the ten geometries, the stack report, the unit tests, the line model's AC check, the committed crosstalk step at one point and the crosstalk sample at tt with its refinement and playback, writes the test design's SPEF and SDF and times its paths at every corner, checks and prints `signoff/pending`, and runs `signoff run signoff/asxcap.toml` whole; `.ci/run` calls it |
| `make publish-check CHECK_RUN=RUN` | after a green `make check`, publishes its reports, the sign-off figures, the Liberty samples and the datasheets of its crosstalk sample into `reports`, `samples` and `doc/datasheets` as whole sets, each with a manifest naming `RUN` |
| `make corners` | characterises all six cells at ss and ff as well, outside CI, and runs `signoff run signoff/asxcap_corners.toml`, which judges the six cells at all three corners |

`make charlib` runs CharLib 1.0.0 on the six cells at tt beside a fresh asxcap nldm run and writes `reports/charlib_tt.md`, the table differences between the two Liberty files and the run times of both tools (`doc/charlib.rst`). It makes its own environment in `build/charlib-venv` with charlib and PySpice from PyPI, and it is not part of `make check` or CI, because CharLib runs 1,862 single ngspice runs on one thread, and its first three cells alone took 211 s. Both tools simulate the extracted cells. Its run on 27d4fb0 on 2026-12-21, on a machine shared with other runs, took 4,875 s and 4,847 CPU-s for CharLib against 1,588 s and 2,985 CPU-s for asxcap's NLDM stage on its refined grids on 2 workers, a CPU ratio of 1.6; over 2,352 common points the median difference is 0.00%, and the largest, -58% on sg13g2_xor2_1 B's cell_fall, comes from CharLib's handling of its side states (`reports/charlib_tt.md`). `bin/asxcap compare A B` lists the differences between any two Liberty files of this form.

`make test` runs the unit tests alone, after building the solver results and the Liberty files that they read. `make xtalk-step` reruns the study that sets the crosstalk decks' step, `make xtalk` builds the full crosstalk set at tt (or at `CORNER`), and `make xtalk-sample CORNER=ss` builds CI's crosstalk sample at another corner. `tools/offset_sweep.tcl` is a study of the crosstalk decks' offset search outside CI: it runs the whole scan at 61 offsets at 32 points and prints each curve's best, flat tail and cliffs beside the product search's values (`reports/xtalk_cost.md`, section Offset search). `make between` (after `make corners`, at `CORNER`) runs `tools/between.tcl`, which runs the characterisation's decks at the quarter points of every grid cell and grid line of the corner's six-cell Liberty and compares the tables read bilinearly, and publishes `reports/nldm_between_CORNER.md` (NLDM characterisation, section Grid refinement).

`bin/asxcap help` lists the commands and `bin/asxcap help COMMAND` the options of one, both on the standard output. A wrong command or option ends in a one-line numbered error and exit status 2, and a failed run in a numbered error and exit status 1. `doc/messages.rst` lists the numbers.

The machine must have the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 and `signoff`, the sign-off command that this project needs. `asxcap yosys` also needs `yosys` and OpenSTA's `sta` on PATH, and the tests need Icarus Verilog (`iverilog` and `vvp`); `tools/setup` stops when any of them is missing. `ASXCAP_JOBS` sets the number of ngspice workers (default: the core count). Each invocation makes a run folder of its own under `build/runs`, in which each worker runs one single-threaded ngspice at a time. Results are cached under `build/cache` with a checksum, a failed deck is kept with its log under `build/failed`, and the rest are deleted once cached (`doc/nldm.rst`, section Run queue and cache).

## Sign-off

`signoff run signoff/asxcap.toml` simulates the Liberty of every corner again and compares it with the kit's tables. Only a last line of SIGNOFF PASS is signed off. The run in `make check` ends in SIGNOFF OPEN, because sg13g2_nand2_2, sg13g2_a21oi_1 and sg13g2_mux2_1 are characterised at ss and ff only by `make corners`, outside CI's time, and those six rows stand on `signoff/pending`. `signoff run signoff/asxcap_corners.toml`, which `make corners` runs, judges the six cells at all three corners; its run in the work tree on commit 1e6601e ended in SIGNOFF PASS (`reports/signoff_corners.md`). Both configurations set `parasitics = "c"`, so signoff simulates the same extracted cells as the decks and holds the kit median to its 10% extracted bound. `signoff/asxcap.limits.toml` is a copy of the locked limits and must not be edited.

## What is built

| part | state |
|---|---|
| kit reader: Liberty header, index grids, cell footprints, cell function from the kit's Verilog, netlist ports, LEF area | built |
| extracted cells: every deck (NLDM, crosstalk victim, aggressor and receiver, the case and path decks of `asxcap sdf` and `asxcap sta`, CharLib's configuration) includes the kit's layouts extracted by `signoff extract` with C-only parasitics, the netlist that signoff simulates (`parasitics = "c"`); a missing or garbled extraction stops the run with the cell named | built |
| arc decks, ngspice run queue and cache: a run folder for each invocation, a key line that the log must carry, checksummed entries, failed decks kept under `build/failed` | built |
| committed sets published whole from `build/staging` with a lock, a journal and a manifest (`asxcap publish`) | built |
| NLDM Liberty for the six cells at tt, ss and ff (`asxcap nldm`), on grids refined until twice each probe's miss lies within the bound of the least value around it, with the tables of each side state and of the group without when (the largest delay and slew over the states) checked between the probes by `make between`, Verilog modules with the function as gate primitives and specify delays from the tables (`asxcap verilog`), the planted sg13g2_xor2_1 rise and fall swap | built; CI takes the test design's three cells at ss and ff, and `make corners` all six |
| line model: closed-form shunt admittance of two coupled strips, equal and unequal widths, passive band, SVG plots (`asxcap line`, `make plots`) | built |
| AC check of the line model against ngspice (`asxcap accheck`), hand calculation, three planted faults | built |
| reference solver (Python, numpy and scipy) with its self-tests, the ten geometries, the closed form against the solver (`asxcap capacitance`), the capacitance source rule, the lossy mode as a trend (`asxcap lossy`) | built; the closed form misses the 10% target on all ten geometries, each a row of `signoff/pending` |
| kit stack from the kit's own files with the source of every value, cross-checks between kit files, the kit's wire tables beside the closed form and the solver (`asxcap stack`, `asxcap geometries`) | built |
| crosstalk: line transient model (fitted substrate, segment rule), decks with glitch, quiet and searched helped and hurt runs, ideal-ground delta, committed step and measured stop, tables, reader, refinement by axis, playback at unseen points, second routes for each figure, datasheets (`asxcap xtalk`, `asxcap xtalk-step`, `asxcap datasheet`, `make xtalk`) | built; CI runs a sample of sg13g2_inv_2 A on both edges and sg13g2_xor2_1 A with B low, falling: on the extracted cells xor2_1 A falling passes playback without refinement, and inv_2 A on both edges misses at its deck limit on the helped delay near 48.67 fF and stands on `signoff/pending` with its error (on the schematic netlists A falling passed); xor2_1 A rising does not fit CI's time (`xtalk:ci_budget`); breaks, noise boundary and input slew not built, and the other cells' tables stand on `signoff/pending`; `make xtalk`'s full set of 38 arcs and edges, run once on 2026-12-20 on the kit's schematic netlists, before the decks took the extracted ones, passes playback on 20 and leaves 18 out, each on `signoff/pending` with its error as measured then (`reports/xtalk_tt_full.md`); `doc/datasheets` holds the pages of make check's sample, in which a left-out arc's heading says so with its error, and the full set's pages stand on `signoff/pending` (`xtalk:datasheets`) |
| mapping check: Yosys maps an 8-bit adder and an 8-bit comparator with the written Liberty (`abc -liberty`), the netlist is held to the six cells and proved equivalent to its RTL with a SAT miter, and OpenSTA reports its longest path (`asxcap yosys`) | built, at tt only: make check's ss and ff Liberty hold only sg13g2_inv_2, sg13g2_buf_8 and sg13g2_xor2_1, with which Yosys 0.69's `abc -liberty` stops on both designs ("ABC failed with status 6"), so those libraries fail this row until the other three cells are characterised there in CI (`signoff/pending`) |
| test design (`tests/cases/path`): SPEF of its victim and aggressor nets (`asxcap spef`), SDF with an entry for every timing arc of every instance (COND for each side state, CONDELSE for the group without when), so that a plain OpenSTA script annotates all 10 cell arcs, with helped:quiet:hurt triples from the crosstalk tables or, in `make check`, from case decks of each side state at the slews that reach each driver (`asxcap sdf`), OpenSTA's quiet path and the SDF's typ sum against a quiet ngspice run of the same path, its SDF max against a hurt run with each aggressor's offset searched, and its SDF min and max against the sums of the triples (`asxcap sta`), the planted SDF max-equals-typ fault | built; the tables have no input-slew axis (`xtalk:input_slew`), an edge whose arc is left out of the tables gets an empty triple when the SDF is read from them, and the receiver and the aggressor drivers carry their quiet delay as min and max (`sdf:quiet_only_arcs`) |
| CharLib 1.0.0 on the six cells at tt with the kit's grid, slews and thresholds (`asxcap charlib`, `make charlib`), the comparison of two Liberty files table by table (`asxcap compare`) | built, outside CI, report committed; `charlib/run.py` reads CharLib's measurements from ngspice's output, because PySpice 1.5 does not return them |
| corners ss and ff: Liberty, Verilog, SPEF, SDF from case decks and the timed paths, the line at each corner's temperature built by the segment rule (`--line built`) | built; the crosstalk tables and their playback at ss and ff are not in CI (`xtalk:ss`, `xtalk:ff`) |

The design is described in `doc/` (`nldm.rst`, `charlib.rst`, `line_model.rst`, `solver.rst`, `stack.rst`, `crosstalk.rst`, `mapping.rst` and `messages.rst`), with the crosstalk datasheets in `doc/datasheets`, and `doc/design_review.rst` holds the review table. `make plots` rewrites the line model's committed plots in `doc/line` and `reports/line_model.txt` and `reports/lossy.txt`. Every target that writes committed files (plots, datasheets, reports, samples) writes them under `build/staging` and moves them in with `asxcap publish`, which takes a lock on the folder, writes a journal, deletes the files that the set no longer holds and writes the set's manifest last (`doc/nldm.rst`, section Committed sets). Every recipe runs in bash with pipefail.

## Reference figures

These figures come from `.ci/run` (`make check`) on a fresh clone of commit 27d4fb0 on 2026-12-21, with the models built from the extracted cells and an empty cache in `build/check`, run with 3 workers beside other runs on the 8-core machine. It was red on `rebuilt` alone, because the committed samples then held the group without when of the slowest state, and `make publish-check` published its reports, the Liberty samples and the crosstalk sample's datasheets (`reports/check.manifest`, `samples/samples.manifest`, `doc/datasheets/datasheets.manifest`): `reports/signoff_check.md` lists every item of its `signoff run` (SIGNOFF FAIL on rebuilt alone; liberty open only for the three cells that CI does not characterise at ss and ff), `reports/nldm_tt.txt`, `reports/nldm_ss.txt` and `reports/nldm_ff.txt` give the NLDM stages (174 decks of 25,910 points at tt), `reports/xtalk_tt_sample.md` the crosstalk sample, `reports/sta_tt.md`, `reports/sta_ss.md` and `reports/sta_ff.md` the timed paths, `reports/mapping_tt.md` the mapping check, and `reports/accheck.txt`, `reports/capacitance.md` and `reports/stack_sg13g2.md` the line model's AC check, the closed form against the solver and the kit stack. The same run took 11,197 CPU-s in its stages before signoff, of which the NLDM stages took 3,124 at tt and 2,594 at ss and ff and the crosstalk sample 4,194 (`reports/xtalk_cost.md`, section CI stages). Held to 2 cores (taskset -c 0,1), `.ci/run` on a fresh clone of b51d0c7, the same code, was green in 5,534 s, 92 minutes, of which the NLDM stages took 2,528 s and the crosstalk sample 1,905 s, so `make check` misses the 60 minutes on 2 cores (`xtalk:ci_budget` on `signoff/pending`). `.ci/run` on a fresh clone of 0443621 held to 6 cores (taskset -c 2-7) beside it was green in 2,586 s (tests 819 passed, 0 failed; SIGNOFF OPEN with liberty open only for the three cells that CI does not characterise at ss and ff; rebuilt 3 of 3, logic 24 of 24, reference 3 of 3, arcs 348 of 348, faults 5 of 5).

| figure | value |
|---|---|
| median error against the kit's tables, six cells at tt (extracted netlists, bound 10%) | 3.53% |
| the same, the test design's three cells at ss and at ff | 2.87% and 3.16% |
| arcs items passed (bound 5% or 2 ps), tt, ss and ff | 348 of 348 |
| largest delay or slew error | 2.53% (sg13g2_inv_2 A to Y fall slew at ff, between grid points, 15.24 against 14.86 ps) |
| planted faults caught | 5 of 5 |
| cell arcs of the test design that a plain OpenSTA script annotates from the SDF | 10 of 10 |

| cell | median error against the kit's tt tables | table entries |
|---|---:|---:|
| sg13g2_inv_2 | 7.21% | 896 |
| sg13g2_buf_8 | 5.16% | 528 |
| sg13g2_nand2_2 | 5.64% | 1,796 |
| sg13g2_a21oi_1 | 5.11% | 5,704 |
| sg13g2_mux2_1 | 1.74% | 3,588 |
| sg13g2_xor2_1 | 2.46% | 5,580 |

| cell | median error against the kit's ss tables | median error against the kit's ff tables |
|---|---:|---:|
| sg13g2_inv_2 | 6.11% | 7.03% |
| sg13g2_buf_8 | 4.49% | 5.49% |
| sg13g2_xor2_1 | 2.30% | 2.71% |

The per-cell medians are read by `tools/signoff_report.tcl` from the comparison that signoff's reference check writes. They count every entry of the refined grids (896 for sg13g2_inv_2 at tt). On the kit's schematic netlists, in the run of d119a80 that these reports replace, the medians were 2.80%, 2.47% and 3.01% against the 25% plain bound, and the largest arc error 4.82%.

The six cells at all three corners come from `make corners` in the work tree on 27d4fb0, 2026-12-21 (SIGNOFF PASS, `reports/signoff_corners.md`, written by `tools/signoff_report.tcl`):

| figure | tt | ss | ff |
|---|---:|---:|---:|
| median error against the kit's tables of the corner (extracted netlists, bound 10%) | 3.53% | 3.07% | 3.52% |
| arcs items passed (bound 5% or 2 ps) | 212 of 212 | 212 of 212 | 212 of 212 |

signoff adds an arcs item at each sharp bend of a table. In the run of c6996c5 it found three in each delay and slew table of the group without when of sg13g2_xor2_1, 24 items a corner, when those tables took the slowest state's delay and slew; on the largest delay and slew it found none, so each corner now has 212 items where that run had 236.

The largest delay or slew error of that run is 2.53% (sg13g2_inv_2 A to Y fall slew at ff, between grid points, 15.24 against 14.86 ps). Between the points that the refinement simulated, `make between` on 27d4fb0 ran the Liberty of that run at the quarter points of every grid cell and grid line, each group with when and each pin's only group against its own runs and each group without when beside them against the largest delay and slew of the same runs: 64,648 points at tt, 61,040 at ss and 70,760 at ff, none over the 5% or 2 ps bound, the worst 0.44, 0.49 and 0.45 of it, and of the groups without when 0.44, 0.49 and 0.40 (`reports/nldm_between_tt.md`, `reports/nldm_between_ss.md`, `reports/nldm_between_ff.md`).

| timed path of the test design, OpenSTA against ngspice (bound 10%), rising and falling start | tt | ss | ff |
|---|---|---|---|
| quiet path, Liberty and SPEF | +0.79%, -1.07% | +0.15%, -1.62% | +1.29%, -0.58% |
| sum of the SDF's quiet values | -1.58%, -4.58% | -1.99%, -4.75% | -1.29%, -4.36% |
| hurt path, SDF max against a searched hurt run | -0.58%, -4.08% | -2.37%, -3.63% | +1.21%, -4.31% |

The quiet-path errors hold with the settings of the check script: cond_default_arcs_enabled off, and every edge that case analysis disables, or that is a default arc beside conditional ones, removed with set_disable_timing (Crosstalk characterisation, section Timed paths; the commands are in NLDM characterisation, section Arcs and side states). With OpenSTA 3.1.0's default settings the same script, on the Liberty, SPEF and SDC of the fresh-clone make check of 27d4fb0, puts the falling start 14.3% above ngspice at tt (653.81 against 571.92 ps), 14.9% at ss (1,058.68 against 921.12 ps) and 14.7% at ff (430.35 against 375.33 ps), so the row fails at every corner.

Pin capacitance, which signoff compares only within a factor of 1.35, is held by `tests/pincap.test` against a second simulation, the small-signal input capacitance integrated along the cell's dc transfer curve (largest over the pin's side states), at tt: within 1% for sg13g2_inv_2 A, sg13g2_nand2_2 A, sg13g2_buf_8 A and sg13g2_a21oi_1 B1, and within 5% for sg13g2_xor2_1 A and sg13g2_mux2_1 S, which miss 1%: their transient charge is 1.2 to 3.5% below the small-signal charge, for a reason not found. Other pins and the ss and ff corners have no such test.
