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

## CI sample

The sample is sg13g2_inv_2 A on both edges, from a 7 by 5 grid, with at most three refinement passes and a deck limit of 280 decks an arc. Figures from .ci/run (make check, empty cache) on a fresh clone of commit 96e4157, 2026-12-20, 8 cores:

| arc | decks | refinement | playback |
|---|---:|---|---|
| sg13g2_inv_2_A_rise | 242 | one pass (two lengths, three loads); a second pass would need 81 more decks than the limit leaves | 9 misses of 390 values, worst 4.55 of its bound (helped delay at 501.5 um and 48.67 fF), left out |
| sg13g2_inv_2_A_fall | 247 | two passes (six load lines) | passes, worst 0.83 of its bound |

The stage ran 489 decks in 748 s of wall time and 3,370 CPU-s, 6.9 CPU-s a deck. The pool was busy 56% of the time on 8 workers, because each pass waits for its slowest deck. A work-tree run of the same tables on a more loaded machine measured 1,727 CPU-s for the 7 by 5 grids and first playback and 2,234 CPU-s for the refinement, with the same decks and results.

The sample's worst case is both arcs at their deck limit, 560 decks, about 3,860 CPU-s or 32 minutes on 2 cores. That misses the 20 minutes set for the sample. A limit of 140 decks an arc fits 20 minutes but leaves no room for a single refinement pass (each pass needs 65 to 81 decks an arc here), so neither arc could pass. The limit is 280, so that sg13g2_inv_2 A falling passes, and the miss stands on signoff/pending as xtalk:ci_budget.

sg13g2_xor2_1 A is not in the CI sample. In the step study its table decks took 7 to 131 s each at 4.83 ps (mean 50 s, against 16 s for sg13g2_inv_2 A at the same points), so its 7 by 5 grid and first playback alone would take about 3,500 CPU-s an edge, more than the crosstalk share of a 2-core CI run. It stays on signoff/pending with the other cells.

## CI stages

CPU-seconds of each stage of make check, as tools/stage prints them, from .ci/run on a fresh clone of commit 1ae7ab1, 2026-12-20, 8 cores, the last run of this work. Its crosstalk sample gave the same tables, refinement and playback as the run of 96e4157 above, in 501 s and 3,182 CPU-s on a less loaded machine.

| stage | wall (s) | CPU-s |
|---|---:|---:|
| nldm (2 cells, tt, empty cache) | 32 | 135 |
| geometries, solver, capacitance, wires, stack | 9 | 9 |
| solver-tests | 29 | 29 |
| tests | 43 | 54 |
| accheck | 1 | 1 |
| xtalk-step (one point) | 8 | 8 |
| xtalk (sample) | 501 | 3,182 |
| pending, signoff | 7 | 10 |
| total | 631 | 3,427 |

On 2 cores that is about 1,710 s, 29 minutes, if both cores stay busy. Taking the crosstalk stage at 85% use of 2 cores instead, the run comes to about 33 minutes, and the install step (about 30 s for the virtual environment on a fresh machine) adds little, so a 2-core CI run is expected near 35 to 40 minutes, inside the 60-minute limit. No 2-core machine was tried.
