# Crosstalk at tt on metal2_pair

Written by `asxcap xtalk --corner tt --set sample --build build/check --solver build/check/solver --report build/check/reports/xtalk_tt_sample.md --pending signoff/pending` in make check on 27d4fb0, 2026-12-21.

## Run

| quantity | value |
|---|---|
| victim arcs and edges | 3 |
| decks, grid, playback and edge midpoints | 565 |
| time | 1692 s on 3 workers |
| refinement passes, at most | 3 |
| decks an arc, at most | 280 |
| [C] source | solver: closed form misses the solver by cm -47.1% |
| segments | 8 (8 to 16: 0.076% on 2000 um) |

## Substrate fit to 12.78 GHz

| branch | G (S/m) | worst G misfit (S/m) | C (F/m) | worst C misfit (F/m) |
|---|---:|---:|---:|---:|
| ground1 | 0.6247 | 0.606 | 5.151e-11 | 7.29e-11 |
| ground2 | 0.6247 | 0.606 | 5.151e-11 | 7.29e-11 |
| mutual | 304.9 | 0.301 | 1.606e-08 | 3.64e-11 |

## Tables

| arc | grid, lengths by loads | decks | ok | noise | misordered | helped and hurt deltas (ps) | substrate on quiet (%) |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_inv_2_A_rise | 9 x 7 | 238 | 50 | 13 | 0 | -585.4 to +702.5 | -3.3 to -0.0 |
| sg13g2_inv_2_A_fall | 8 x 8 | 231 | 55 | 9 | 0 | -740.3 to +1289.5 | -2.9 to -0.0 |
| sg13g2_xor2_1_A_B0_fall | 7 x 5 | 96 | 20 | 15 | 0 | -1130.4 to +1339.9 | -2.0 to -0.0 |

## Refinement

| arc | pass | outcome |
|---|---:|---|
| sg13g2_inv_2_A_rise | 0 | splits cell 1,1: load, cell 2,2: load, cell 3,2: length and load, cell 4,2: length and load |
| sg13g2_inv_2_A_rise | 1 | stops at its deck limit of 280 (cell 2,1: length, cell 2,3: load, cell 3,3: load, cell 4,3: load, cell 5,3: load, cell 6,3: length and load would need 64 more) |
| sg13g2_inv_2_A_fall | 0 | splits cell 0,1: length and load, cell 1,1: load, cell 3,2: load, cell 4,2: load, cell 5,3: load |
| sg13g2_inv_2_A_fall | 1 | stops at its deck limit of 280 (cell 4,3: load, cell 5,3: load, cell 6,5: load would need 50 more) |
| sg13g2_xor2_1_A_B0_fall | 0 | passes |

## Playback

Unseen points are bound to 5% or 2 ps on delays and widths and to 10 mV on glitch peaks. Outside the ok domain only the glitches are compared, and an arc with no point inside it fails.

| arc | points in the ok domain | points outside | misses | worst error / bound | worst quantity | worst point | verdict |
|---|---:|---:|---:|---:|---|---|---|
| sg13g2_inv_2_A_rise | 36 | 14 | 8 | 5.08 | helped_delay | 927.1 um, 48.67 fF | fails |
| sg13g2_inv_2_A_fall | 41 | 10 | 4 | 1.62 | helped_delay | 430 um, 48.67 fF | fails |
| sg13g2_xor2_1_A_B0_fall | 10 | 16 | 0 | 0.50 | glitch_high_peak | 795.1 um, 2.581 fF | passes |
