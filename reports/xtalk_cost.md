# Crosstalk cost

All times are CPU-seconds of single-threaded ngspice processes (one thread a process), summed over decks, unless a wall time is named. The 2-core time is the CPU time divided by two, which assumes both cores stay busy; the serial parts of each stage (the last decks of a pass) make the real time somewhat longer.

## One table deck, before and after the step and stop changes

sg13g2_inv_2 A rising, 50 fF far-end load, Metal2 pair at minimum width and spacing, one deck alone on one worker. "Before" is the deck of commit 5227ca7 (step min(10 ps, slew/20) = 4.83 ps, generous stops); "after" is the work tree on 2026-12-20 (the committed step of decks/xtalk_step.txt, also 4.83 ps, with the measured stop and the parabolic peak). Both were run by the same script on 2026-12-20, side by side on an otherwise idle machine.

| length (um) | deck time before (s) | after (s) | ratio | quiet (ps) | helped (ps) | hurt (ps) before / after | glitch low (mV) before / after | glitch high (mV) before / after |
|---:|---:|---:|---:|---:|---:|---|---|---|
| 50 | 6.30 | 5.33 | 0.85 | 120.45 | 105.21 | 135.76 / 135.76 | 70.73 / 70.83 | 89.24 / 89.36 |
| 585 | 10.91 | 8.89 | 0.81 | 223.43 | 43.49 | 411.01 / 411.02 | 368.10 / 368.10 | 453.69 / 453.76 |
| 2000 | 25.73 | 15.90 | 0.62 | 519.17 | 22.73 | 1245.68 / 1245.67 | 465.33 / 465.36 | 555.45 / 555.46 |

The quiet and helped delays are the same to 0.01 ps before and after. The step study refused 10 ps and 9.66 ps (decks/xtalk_step.txt), so the step is unchanged and the saving comes from the stop alone: 0.62 to 0.85 of the deck time, against about 0.5 that a 10 ps step with a shorter stop was expected to give. The glitch peaks move by up to 0.12 mV because the peak is now refined by a parabola.

## NLDM stop

The NLDM decks stop at 0.5 ns plus 1e4 s/F times the load after the input edge. The tt Liberty of sg13g2_inv_2 and sg13g2_nand2_2 took 44.5 s on 6 workers against 83.3 s on 8 workers before (reports/nldm_tt.txt of 61f8c10). Every delay and slew of the written Liberty is unchanged; pin capacitances moved in the sixth significant figure (0.00671853 to 0.00671848 pF on sg13g2_inv_2 A), because the charge integral ends earlier.

## Offset search

Each direction of a table deck scans 7 offsets and narrows the bracket around the best by 8 golden-section steps; a direct run of the playback scans 13. The scan now ends early once two of its runs in a row score within 0.1 ps of each other and both lie more than 2 ps below the best (Crosstalk characterisation, section Alignment), and a direct run takes 8 golden-section steps instead of 10.

tools/offset_sweep.tcl ran the whole scan at 61 offsets, without its early end, at 8 points of each of the four arcs of the step study (50 and 2000 um at 1 fF and at the kit's largest load, 316.2 um at the middle load, 585 um at 50 fF, 501.5 um at 48.67 fF and 1081 um at 4.95 fF), with the work tree on top of commit 3f653ae, 2026-12-20, 8 workers. Of its 64 curves (two directions at 32 points):

- past the best, the score stays within 0.1 ps of its last value over 0 to 0.75 of the window, half of it at the median: the aggressor then comes too late to move the victim's last crossing, and these are the longest runs, because each ends after the later of the two edges;
- on 32 the score drops by more than 20 ps within one of the 61 steps beside the best, so the best sits at a cusp or before a cliff rather than at a smooth peak;
- on all 32 helped curves the product's search (7 offsets and 8 steps) found a helped delay at or below the least of the 61 offsets, by up to 68.9 ps (sg13g2_xor2_1 A rising at 2000 um and 1 fF, -168.74 against -99.88 ps), because the cusps are narrower than a 61st of the window.

The decks of commit 3f653ae and those of the work tree were run side by side at the same 32 points, on 4 workers each, by a script not kept in the repository:

| decks | searched runs before / after | CPU-s before / after | ratio | values |
|---|---|---|---:|---|
| table (7 offsets, 8 steps) | 1,088 / 987 | 571 / 518 | 0.91 | every delay, peak and width the same to the last printed digit |
| direct (13 offsets, 10 steps before and 8 after) | 1,600 / 1,186 | 814 / 593 | 0.73 | worst change 0.28 of its playback bound: sg13g2_xor2_1 A rising at 2000 um and 1 fF, helped delay -171.15 ps before and -168.74 ps after |

The early end keeps the bracket of the whole scan, so a table value can change only where a later coarse offset would have been the best; tests/search.test holds the rule at its limits on a synthetic circuit.

## CI sample

Before the sample was chosen, the four arcs of the step study were built together from an empty cache with a deck limit of 1,000, so that each ran to the end of its refinement: `asxcap xtalk --set sample` with the four arcs in the sample, in the work tree on top of commit 3f653ae, 2026-12-20, 8 workers, 1,495 s of wall time. CPU-s are the sums of the decks' own times:

| arc | decks | CPU-s | CPU-s a deck | grid after refinement | refinement | playback |
|---|---:|---:|---:|---|---|---|
| sg13g2_inv_2_A_rise | 413 | 1,504 | 3.6 | 10 x 11 | three passes | 4 misses, worst 2.00 of its bound (helped delay, 795.1 um, 54.71 fF) |
| sg13g2_inv_2_A_fall | 247 | 1,197 | 4.8 | 7 x 10 | two passes | passes, worst 0.83 |
| sg13g2_xor2_1_A_B0_rise | 316 | 6,007 | 19.0 | 10 x 9 | three passes | 1 miss, worst 1.07 of its bound (helped delay, 927.1 um, 86.29 fF) |
| sg13g2_xor2_1_A_B0_fall | 96 | 869 | 9.1 | 7 x 5 | none | passes, worst 0.53 |
| all four | 1,072 | 9,584 | | | | |

The four arcs together come to 9,584 CPU-s, 80 minutes on 2 cores, beyond the whole 60 minutes of CI. sg13g2_xor2_1 A rising alone is 6,007 CPU-s: its output at 300 fF on 2000 um has a quiet delay near 8 ns, and every run ends four quiet slews after it at the committed 4.83 ps step. The sample is therefore sg13g2_inv_2 A on both edges and sg13g2_xor2_1 A with B low, falling; A rising runs in make xtalk.

With a deck limit of 280 an arc, the sample's worst case, every arc at its limit at the CPU-s a deck above, is 280 x (3.6 + 4.8 + 9.1) = 4,900 CPU-s, 41 minutes on 2 cores. That misses the 20 minutes set for the sample. A limit that fits 20 minutes, 137 decks, is below the 247 decks with which sg13g2_inv_2 A falling passes, so the limit stays at 280 and the miss stands on signoff/pending as xtalk:ci_budget. sg13g2_inv_2 A rising stops at the limit after one refinement pass, as before, and is left out and listed; given 413 decks it still misses after three passes, so a larger limit would not make it pass.

The sample as committed, from .ci/run (make check, empty cache) on a fresh clone of commit cc3dd41, 2026-12-20, 8 cores (reports/xtalk_tt_sample.md is that run's report):

| arc | decks | CPU-s | refinement | playback |
|---|---:|---:|---|---|
| sg13g2_inv_2_A_rise | 242 | 810 | one pass; the second would need 81 more decks than the limit leaves | 9 misses of 390 values, worst 4.55 of its bound (helped delay at 501.5 um and 48.67 fF), left out |
| sg13g2_inv_2_A_fall | 247 | 1,159 | two passes | passes, worst 0.83 |
| sg13g2_xor2_1_A_B0_fall | 96 | 877 | none | passes, worst 0.53 |

The stage ran 585 decks in 450 s of wall time and 2,872 CPU-s. Both sg13g2_inv_2 A edges give the same tables, refinement and playback as in the run of commit 1ae7ab1, whose sample of those two arcs took 3,182 CPU-s.

## Full set

The full set at tt has 38 victim arcs and edges. It was run with `asxcap xtalk --corner tt --set full` (the command of make xtalk) in a clone on 2026-12-20, 8 workers at a lower priority beside the CI runs, first on commit ff2ff36, then from that run's cache on c5e4e1a, after ngspice had ended one deck on a sliver step (doc/nldm.rst, section Run queue and cache). CPU-s are the sums of the decks' own times, from the runs' logs:

| decks | count | CPU-s | CPU-s a deck | estimate a deck (asxcap architecture, section Budgets) |
|---|---:|---:|---:|---:|
| table decks of the first grid | 1,330 | 34,459 | 25.9 | 17 |
| quiet decks with an ideal ground | 1,330 | 1,692 | 1.27 | |
| playback decks of the first pass, the first 512 of 988 | 512 | 13,829 | 27.0 | |

The table decks took 1.5 times the estimated time a deck, on a machine that also ran two CI runs and the NLDM corners. The whole run, three refinement passes and their playback included, came to 7,587 decks in its report (7,660 run, counting the decks of the stopped first run that were run again) and 118,462 CPU-s, about 4.1 hours on 8 cores against the estimated hour with refinement. reports/xtalk_tt_full.md is its report: 20 of the 38 arcs and edges pass playback and 18 miss, each left out and listed on signoff/pending with its measured error.

## CI stages

CPU-seconds of each stage of make check, as tools/stage prints them, from .ci/run on a fresh clone of commit d74f6dc, 2026-12-20, 8 cores, while the full crosstalk set ran beside it at a lower priority (1,597 s in all). The crosstalk sample gave the same tables, refinement and playback as the run of cc3dd41 above.

| stage | wall (s) | CPU-s |
|---|---:|---:|
| nldm (6 cells, tt, empty cache) | 240 | 1,196 |
| nldm-ss, nldm-ff (the test design's 3 cells) | 228 | 961 |
| verilog at three corners, yosys | 3 | 3 |
| geometries, solver, capacitance, wires, stack | 9 | 8 |
| solver-tests | 22 | 22 |
| tests | 133 | 141 |
| accheck | 1 | 1 |
| xtalk-step (one point) | 7 | 6 |
| xtalk (sample at tt) | 584 | 2,893 |
| spef, sdf (case decks at the path's slews) at tt | 16 | 38 |
| sta at tt (path decks, searched hurt runs, OpenSTA) | 73 | 72 |
| spef, sdf, sta at ss | 112 | 145 |
| spef, sdf, sta at ff | 79 | 95 |
| pending, signoff | 72 | 124 |
| total | 1,579 | 5,706 |

On 2 cores that is about 2,850 s, 48 minutes, if both cores stay busy. The three sta stages run their decks one after another on one core (205 s of wall time here), and each crosstalk pass waits for its slowest deck, so a 2-core run is expected near 50 minutes. The CPU-s were measured on a loaded machine, and the stages of commit 2f5e7ab on an idle one came to 4,263 CPU-s without the corners. The corners added about 1,330 CPU-s, the finer step of fast output edges (doc/nldm.rst, section Arc decks) about 70 at tt. The worst case, every sample arc at its deck limit, adds about 2,100 CPU-s to the crosstalk stage and would take make check to about 64 minutes on 2 cores, past the 60-minute limit (xtalk:ci_budget on signoff/pending). No 2-core machine was tried.

### On the extracted cells

Since the decks simulate the kit's layouts extracted by signoff extract, with fingers in parallel merged (doc/nldm.rst, section Extracted netlists), the stages came out as below, from .ci/run on a fresh clone of commit 17d74a3, 2026-12-21, 8 cores, with no other run beside it (1,505 s in all).

| stage | wall (s) | CPU-s |
|---|---:|---:|
| nldm (6 cells, tt, empty cache) | 151 | 966 |
| nldm-ss, nldm-ff (the test design's 3 cells) | 181 | 894 |
| verilog at three corners, yosys, extract | 5 | 6 |
| geometries, solver, capacitance, wires, stack | 5 | 6 |
| solver-tests | 20 | 20 |
| tests, with the SDF's case decks at tt | 195 | 348 |
| accheck, xtalk-step (one point) | 7 | 8 |
| xtalk (sample at tt) | 474 | 3,208 |
| spef, sdf, sta at tt | 73 | 73 |
| spef, sdf, sta at ss | 172 | 330 |
| spef, sdf, sta at ff | 104 | 201 |
| pending, signoff | 101 | 330 |
| total | 1,498 | 6,390 |

On 2 cores that is about 3,200 s, and with the other half of the three serial sta stages (265 s here) about 55 minutes. A run held to 2 cores took longer: .ci/run on a fresh clone of 17afd08 (the same code, with the reports published) under taskset -c 0,1, 2026-12-21, took 3,860 s, 64 minutes, past the 60 allowed, and 6,898 CPU-s in its stages, of which the crosstalk sample took 3,550 CPU-s and 1,817 s, because each pass of the sample waits for its slowest decks. The sample took 565 decks, 5.7 CPU-s a deck: sg13g2_inv_2 A now stops at its deck limit on both edges (231 and 238 decks, where A falling passed in 247 on the schematic netlists), and sg13g2_xor2_1 A falling passes on its first grid (96 decks). The SDF's case decks of every side state added about 420 CPU-s over the three corners. The worst case, xor2_1 A falling also at its limit of 280, adds about 1,050 CPU-s and would take make check to about 64 minutes on 2 cores (xtalk:ci_budget on signoff/pending).

### With the refined NLDM grids

The grid refinement now splits an interval when twice a probe's miss exceeds the bound of the least value around it (doc/nldm.rst, section Grid refinement), and the NLDM grids grew from 10,006 to 24,166 points at tt and from 6,944 to 16,168 at ss and ff. The stages below are from .ci/run on a fresh clone of commit 2027b1e, 2026-12-21, held to 6 cores (taskset -c 2-7) while a 2-core run of 8e92776 used the other two; signoff is left out.

| stage | wall (s) | CPU-s |
|---|---:|---:|
| nldm (6 cells, tt, empty cache) | 720 | 3,618 |
| nldm-ss, nldm-ff (the test design's 3 cells) | 734 | 3,037 |
| verilog at three corners, yosys, extract | 8 | 11 |
| geometries, solver, capacitance, wires, stack | 13 | 12 |
| solver-tests | 43 | 42 |
| tests, with the SDF's case decks at tt | 414 | 778 |
| accheck, xtalk-step (one point) | 15 | 15 |
| xtalk (sample at tt) | 1,135 | 5,833 |
| spef, sdf, sta at tt | 150 | 149 |
| spef, sdf, sta at ss | 292 | 548 |
| spef, sdf, sta at ff | 156 | 288 |
| total before signoff | 3,680 | 14,333 |

The crosstalk sample ran the same 565 decks as in the run of 17d74a3 and took 5,833 CPU-s against 3,208, so the machine ran about 1.8 times slower that day than in the run of 17d74a3, and the CPU-s of this table are not comparable with the one above. The NLDM stages took 6,655 of them. Held to 2 cores (taskset -c 0,1), .ci/run on a fresh clone of 8e92776, the same code, spent 2,043 s on the NLDM stage at tt, 793 s at ss and 761 s at ff, 3,597 s in all, so the NLDM stages alone fill the 60 minutes allowed (xtalk:ci_budget on signoff/pending).

### With the group without when refined

The refinement also judges the group without when of each pin with several side states, the largest delay and slew over its states with the kink of that largest (doc/nldm.rst, section Grid refinement), and the NLDM grids grew from 24,166 to 25,910 points at tt and from 16,168 to 19,488 at ss and ff. The stages below are from .ci/run on a fresh clone of commit 27d4fb0, 2026-12-21, with 3 workers while make corners, make between and make charlib ran beside it, so that about 11 processes shared the 8 cores and the wall times are long; signoff is left out.

| stage | wall (s) | CPU-s |
|---|---:|---:|
| nldm (6 cells, tt, empty cache) | 1,290 | 3,124 |
| nldm-ss, nldm-ff (the test design's 3 cells) | 1,259 | 2,594 |
| verilog at three corners, yosys, extract | 5 | 8 |
| geometries, solver, capacitance, wires, stack | 8 | 7 |
| solver-tests | 25 | 25 |
| tests, with the SDF's case decks at tt | 364 | 561 |
| accheck, xtalk-step (one point) | 10 | 10 |
| xtalk (sample at tt) | 1,693 | 4,194 |
| spef, sdf, sta at tt | 95 | 94 |
| spef, sdf, sta at ss | 261 | 395 |
| spef, sdf, sta at ff | 126 | 186 |
| total before signoff | 5,136 | 11,197 |

The crosstalk sample ran the same 565 decks as in the runs above and took 4,194 CPU-s, against 5,833 in the run of 2027b1e and 3,208 in that of 17d74a3, so the machine's speed differs from run to run and the CPU-s of the three tables are not comparable. The NLDM stages took 5,718 of them, 51% of the total, as in the run of 2027b1e (6,655 of 14,333, 46%). Held to 2 cores (taskset -c 0,1), .ci/run on a fresh clone of b51d0c7, the same code, was green in 5,534 s, 92 minutes: the NLDM stages took 1,393 s at tt, 604 s at ss and 531 s at ff (2,528 s, 4,780 CPU-s), the tests 329 s, the crosstalk sample 1,905 s (3,721 CPU-s) and signoff 251 s (xtalk:ci_budget on signoff/pending).

The unmerged extracted netlists cost more: in the first fresh-clone make check on them (commit 87bdd47, on a machine shared with other runs) the sample took 7,405 CPU-s for its 565 decks, 13.1 a deck. One deck of sg13g2_inv_2 A falling at 430 um and 48.67 fF took 5.5 s on the schematic netlists, 15.9 s on the extracted ones and 8.4 s on the merged ones, with every value the same to its last printed digit between the last two.
