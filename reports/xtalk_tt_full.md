# Crosstalk at tt on metal2_pair

Written by `asxcap xtalk --corner tt --set full --report reports/xtalk_tt_full.md` in asxcap xtalk --set full on c5e4e1a, 2026-12-20, with the decks of earlier runs on ff2ff36 from the cache.

## Run

| quantity | value |
|---|---|
| victim arcs and edges | 38 |
| decks, grid, playback and edge midpoints | 7587 |
| time | 11007 s on 8 workers |
| refinement passes, at most | 3 |
| decks an arc, at most | 280 |
| [C] source | solver: closed form misses the solver by cm -47.1% |
| segments | 8 (8 to 16: 0.075% on 2000 um) |

## Substrate fit to 12.78 GHz

| branch | G (S/m) | worst G misfit (S/m) | C (F/m) | worst C misfit (F/m) |
|---|---:|---:|---:|---:|
| ground1 | 0.6247 | 0.606 | 5.151e-11 | 7.29e-11 |
| ground2 | 0.6247 | 0.606 | 5.151e-11 | 7.29e-11 |
| mutual | 304.9 | 0.301 | 1.606e-08 | 3.64e-11 |

## Tables

| arc | grid, lengths by loads | decks | ok | noise | misordered | helped and hurt deltas (ps) | substrate on quiet (%) |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_inv_2_A_rise | 9 x 7 | 242 | 52 | 11 | 0 | -585.6 to +706.7 | -3.2 to -0.0 |
| sg13g2_inv_2_A_fall | 7 x 10 | 247 | 60 | 10 | 0 | -740.4 to +1455.4 | -2.9 to -0.0 |
| sg13g2_buf_8_A_rise | 9 x 6 | 177 | 54 | 0 | 0 | -280.8 to +384.7 | -4.0 to -0.0 |
| sg13g2_buf_8_A_fall | 8 x 7 | 182 | 56 | 0 | 0 | -237.4 to +257.1 | -4.5 to -0.0 |
| sg13g2_nand2_2_A_B1_rise | 9 x 7 | 239 | 48 | 15 | 0 | -1102.9 to +1899.3 | -2.7 to -0.0 |
| sg13g2_nand2_2_A_B1_fall | 7 x 9 | 251 | 55 | 8 | 0 | -740.4 to +1739.6 | -2.9 to -0.0 |
| sg13g2_nand2_2_B_A1_rise | 11 x 7 | 237 | 62 | 15 | 0 | -1102.9 to +1898.5 | -2.7 to -0.0 |
| sg13g2_nand2_2_B_A1_fall | 7 x 9 | 243 | 55 | 8 | 0 | -740.4 to +1741.0 | -2.7 to -0.0 |
| sg13g2_a21oi_1_A1_A21_B10_rise | 7 x 6 | 127 | 28 | 14 | 0 | -2129.1 to +2713.9 | -2.1 to -0.0 |
| sg13g2_a21oi_1_A1_A21_B10_fall | 10 x 8 | 277 | 51 | 29 | 0 | -3016.8 to +4836.9 | -1.9 to -0.0 |
| sg13g2_a21oi_1_A2_A11_B10_rise | 8 x 6 | 143 | 31 | 17 | 0 | -2130.5 to +2724.4 | -2.0 to -0.0 |
| sg13g2_a21oi_1_A2_A11_B10_fall | 10 x 7 | 241 | 48 | 22 | 0 | -3017.3 to +4823.7 | -1.8 to -0.0 |
| sg13g2_a21oi_1_B1_A10_A20_rise | 8 x 10 | 280 | 47 | 33 | 0 | -1136.7 to +1343.6 | -2.7 to -0.0 |
| sg13g2_a21oi_1_B1_A10_A20_fall | 9 x 9 | 273 | 55 | 26 | 0 | -2206.8 to +4103.8 | -2.2 to -0.0 |
| sg13g2_a21oi_1_B1_A10_A21_rise | 7 x 6 | 126 | 23 | 19 | 0 | -1137.7 to +1343.5 | -2.7 to -0.0 |
| sg13g2_a21oi_1_B1_A10_A21_fall | 10 x 7 | 241 | 48 | 22 | 0 | -3016.1 to +4840.3 | -2.0 to -0.0 |
| sg13g2_a21oi_1_B1_A11_A20_rise | 8 x 9 | 260 | 43 | 29 | 0 | -1138.3 to +1343.3 | -2.6 to -0.0 |
| sg13g2_a21oi_1_B1_A11_A20_fall | 9 x 8 | 257 | 52 | 20 | 0 | -3016.6 to +5905.5 | -1.9 to -0.0 |
| sg13g2_mux2_1_A0_A10_S0_rise | 8 x 8 | 210 | 50 | 14 | 0 | -1427.6 to +3408.2 | -1.9 to -0.0 |
| sg13g2_mux2_1_A0_A10_S0_fall | 7 x 7 | 157 | 36 | 13 | 0 | -1136.1 to +1629.1 | -1.7 to -0.0 |
| sg13g2_mux2_1_A0_A11_S0_rise | 8 x 8 | 210 | 50 | 14 | 0 | -1428.7 to +3408.1 | -1.9 to -0.0 |
| sg13g2_mux2_1_A0_A11_S0_fall | 7 x 6 | 127 | 31 | 11 | 0 | -1133.5 to +1630.9 | -1.8 to -0.0 |
| sg13g2_mux2_1_A1_A00_S1_rise | 8 x 8 | 210 | 50 | 14 | 0 | -1427.6 to +3408.2 | -1.9 to -0.0 |
| sg13g2_mux2_1_A1_A00_S1_fall | 7 x 7 | 157 | 36 | 13 | 0 | -1136.1 to +1629.1 | -1.7 to -0.0 |
| sg13g2_mux2_1_A1_A01_S1_rise | 8 x 8 | 210 | 50 | 14 | 0 | -1428.7 to +3408.1 | -1.9 to -0.0 |
| sg13g2_mux2_1_A1_A01_S1_fall | 7 x 6 | 127 | 31 | 11 | 0 | -1133.5 to +1630.8 | -1.8 to -0.0 |
| sg13g2_mux2_1_S_A00_A11_rise | 8 x 8 | 210 | 50 | 14 | 0 | -1427.5 to +3407.6 | -1.9 to -0.0 |
| sg13g2_mux2_1_S_A00_A11_fall | 7 x 6 | 127 | 31 | 11 | 0 | -1133.4 to +1628.9 | -1.7 to -0.0 |
| sg13g2_mux2_1_S_A01_A10_rise | 7 x 6 | 127 | 31 | 11 | 0 | -1133.5 to +1628.7 | -1.5 to -0.0 |
| sg13g2_mux2_1_S_A01_A10_fall | 8 x 8 | 210 | 50 | 14 | 0 | -1427.5 to +3415.8 | -1.7 to -0.0 |
| sg13g2_xor2_1_A_B0_rise | 9 x 8 | 257 | 52 | 20 | 0 | -3015.2 to +5938.1 | -1.7 to -0.0 |
| sg13g2_xor2_1_A_B0_fall | 7 x 5 | 96 | 21 | 14 | 0 | -1130.6 to +1341.5 | -1.9 to -0.0 |
| sg13g2_xor2_1_A_B1_rise | 8 x 6 | 143 | 31 | 17 | 0 | -2130.4 to +2712.9 | -2.0 to -0.0 |
| sg13g2_xor2_1_A_B1_fall | 9 x 8 | 257 | 52 | 20 | 0 | -3018.0 to +5903.2 | -1.8 to -0.0 |
| sg13g2_xor2_1_B_A0_rise | 9 x 7 | 223 | 43 | 20 | 0 | -3015.9 to +4820.8 | -1.6 to -0.0 |
| sg13g2_xor2_1_B_A0_fall | 7 x 5 | 96 | 21 | 14 | 0 | -1130.8 to +1342.4 | -1.9 to -0.0 |
| sg13g2_xor2_1_B_A1_rise | 8 x 6 | 143 | 31 | 17 | 0 | -2129.0 to +2714.0 | -2.1 to -0.0 |
| sg13g2_xor2_1_B_A1_fall | 10 x 8 | 247 | 51 | 29 | 0 | -3017.8 to +4836.6 | -1.9 to -0.0 |

## Refinement

| arc | pass | outcome |
|---|---:|---|
| sg13g2_inv_2_A_rise | 0 | splits cell 1,1: load, cell 2,0: length, cell 2,2: load, cell 3,2: length and load |
| sg13g2_inv_2_A_rise | 1 | stops at its deck limit of 280 (cell 2,3: load, cell 3,3: load, cell 4,1: load, cell 4,3: load, cell 5,3: load, cell 7,4: length would need 81 more) |
| sg13g2_inv_2_A_fall | 0 | splits cell 0,1: load, cell 1,1: load, cell 3,2: load, cell 5,3: load |
| sg13g2_inv_2_A_fall | 1 | splits cell 3,3: load, cell 5,5: load |
| sg13g2_inv_2_A_fall | 2 | passes |
| sg13g2_buf_8_A_rise | 0 | splits cell 3,2: load, cell 4,0: length, cell 4,2: load, cell 5,0: length, cell 5,1: length, cell 5,2: load |
| sg13g2_buf_8_A_rise | 1 | passes |
| sg13g2_buf_8_A_fall | 0 | splits cell 4,2: load, cell 5,2: length and load |
| sg13g2_buf_8_A_fall | 1 | splits cell 5,4: load |
| sg13g2_buf_8_A_fall | 2 | passes |
| sg13g2_nand2_2_A_B1_rise | 0 | splits cell 0,1: load, cell 1,1: load, cell 2,1: load, cell 4,2: length and load, cell 5,2: length and load |
| sg13g2_nand2_2_A_B1_rise | 1 | stops at its deck limit of 280 (cell 3,2: length, cell 3,3: length and load, cell 4,3: load, cell 5,3: load, cell 7,5: load would need 81 more) |
| sg13g2_nand2_2_A_B1_fall | 0 | splits cell 0,1: load, cell 1,1: load, cell 2,1: load, cell 3,2: load, cell 4,2: load, cell 5,2: load, cell 5,3: load |
| sg13g2_nand2_2_A_B1_fall | 1 | splits cell 3,3: load, cell 4,3: load, cell 5,3: load |
| sg13g2_nand2_2_A_B1_fall | 2 | stops at its deck limit of 280 (cell 3,3: load, cell 4,3: load, cell 5,3: length and load, cell 5,4: length would need 45 more) |
| sg13g2_nand2_2_B_A1_rise | 0 | splits cell 1,1: length and load, cell 2,1: length and load, cell 4,2: length and load, cell 5,2: length and load |
| sg13g2_nand2_2_B_A1_rise | 1 | stops at its deck limit of 280 (edge midpoints would need 54 more) |
| sg13g2_nand2_2_B_A1_fall | 0 | splits cell 1,1: load, cell 2,1: load, cell 3,2: load, cell 4,2: load, cell 5,2: load, cell 5,3: load |
| sg13g2_nand2_2_B_A1_fall | 1 | splits cell 3,3: load, cell 4,3: load, cell 5,3: load |
| sg13g2_nand2_2_B_A1_fall | 2 | stops at its deck limit of 280 (cell 4,3: load, cell 5,3: length and load, cell 5,4: length would need 47 more) |
| sg13g2_a21oi_1_A1_A21_B10_rise | 0 | splits cell 4,3: load |
| sg13g2_a21oi_1_A1_A21_B10_rise | 1 | passes |
| sg13g2_a21oi_1_A1_A21_B10_fall | 0 | splits cell 0,0: length and load, cell 2,2: length and load, cell 4,3: length and load |
| sg13g2_a21oi_1_A1_A21_B10_fall | 1 | stops at its deck limit of 280 (cell 4,3: load, cell 5,4: length and load, cell 6,5: load, cell 7,5: load would need 132 more) |
| sg13g2_a21oi_1_A2_A11_B10_rise | 0 | splits cell 4,3: length and load |
| sg13g2_a21oi_1_A2_A11_B10_rise | 1 | passes |
| sg13g2_a21oi_1_A2_A11_B10_fall | 0 | splits cell 0,0: length, cell 2,2: length and load, cell 4,3: length and load |
| sg13g2_a21oi_1_A2_A11_B10_fall | 1 | stops at its deck limit of 280 (cell 4,2: length and load, cell 6,4: load, cell 7,4: load would need 92 more) |
| sg13g2_a21oi_1_B1_A10_A20_rise | 0 | splits cell 0,1: load, cell 1,1: load, cell 2,2: length and load |
| sg13g2_a21oi_1_B1_A10_A20_rise | 1 | splits cell 1,1: load, cell 2,2: load, cell 2,3: load, cell 3,3: load |
| sg13g2_a21oi_1_B1_A10_A20_rise | 2 | stops at its deck limit of 280 (edge midpoints would need 20 more) |
| sg13g2_a21oi_1_B1_A10_A20_fall | 0 | splits cell 1,1: length and load, cell 4,3: length and load |
| sg13g2_a21oi_1_B1_A10_A20_fall | 1 | splits cell 1,1: load, cell 5,4: load, cell 6,4: load |
| sg13g2_a21oi_1_B1_A10_A20_fall | 2 | stops at its deck limit of 280 (edge midpoints would need 14 more) |
| sg13g2_a21oi_1_B1_A10_A21_rise | 0 | splits cell 0,1: load |
| sg13g2_a21oi_1_B1_A10_A21_rise | 1 | passes |
| sg13g2_a21oi_1_B1_A10_A21_fall | 0 | splits cell 0,0: length, cell 2,2: length and load, cell 4,3: length and load |
| sg13g2_a21oi_1_B1_A10_A21_fall | 1 | stops at its deck limit of 280 (cell 5,3: length and load, cell 6,4: load, cell 7,4: load would need 92 more) |
| sg13g2_a21oi_1_B1_A11_A20_rise | 0 | splits cell 0,1: load, cell 2,2: length and load |
| sg13g2_a21oi_1_B1_A11_A20_rise | 1 | splits cell 2,2: load, cell 2,3: load, cell 3,3: load |
| sg13g2_a21oi_1_B1_A11_A20_rise | 2 | stops at its deck limit of 280 (cell 2,2: length and load, cell 2,3: length, cell 3,4: load would need 82 more) |
| sg13g2_a21oi_1_B1_A11_A20_fall | 0 | splits cell 0,0: length, cell 2,2: load, cell 4,3: length and load |
| sg13g2_a21oi_1_B1_A11_A20_fall | 1 | splits cell 5,4: load, cell 6,4: load |
| sg13g2_a21oi_1_B1_A11_A20_fall | 2 | stops at its deck limit of 280 (cell 6,4: load, cell 7,5: length would need 59 more) |
| sg13g2_mux2_1_A0_A10_S0_rise | 0 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_A0_A10_S0_rise | 1 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_A0_A10_S0_rise | 2 | splits cell 5,3: length and load |
| sg13g2_mux2_1_A0_A10_S0_rise | 3 | passes |
| sg13g2_mux2_1_A0_A10_S0_fall | 0 | splits cell 2,2: load, cell 5,3: load |
| sg13g2_mux2_1_A0_A10_S0_fall | 1 | passes |
| sg13g2_mux2_1_A0_A11_S0_rise | 0 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_A0_A11_S0_rise | 1 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_A0_A11_S0_rise | 2 | splits cell 5,3: length and load |
| sg13g2_mux2_1_A0_A11_S0_rise | 3 | misses after 3 refinement passes |
| sg13g2_mux2_1_A0_A11_S0_fall | 0 | splits cell 5,3: load |
| sg13g2_mux2_1_A0_A11_S0_fall | 1 | passes |
| sg13g2_mux2_1_A1_A00_S1_rise | 0 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_A1_A00_S1_rise | 1 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_A1_A00_S1_rise | 2 | splits cell 5,3: length and load |
| sg13g2_mux2_1_A1_A00_S1_rise | 3 | passes |
| sg13g2_mux2_1_A1_A00_S1_fall | 0 | splits cell 2,2: load, cell 5,3: load |
| sg13g2_mux2_1_A1_A00_S1_fall | 1 | passes |
| sg13g2_mux2_1_A1_A01_S1_rise | 0 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_A1_A01_S1_rise | 1 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_A1_A01_S1_rise | 2 | splits cell 5,3: length and load |
| sg13g2_mux2_1_A1_A01_S1_rise | 3 | misses after 3 refinement passes |
| sg13g2_mux2_1_A1_A01_S1_fall | 0 | splits cell 5,3: load |
| sg13g2_mux2_1_A1_A01_S1_fall | 1 | passes |
| sg13g2_mux2_1_S_A00_A11_rise | 0 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_S_A00_A11_rise | 1 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_S_A00_A11_rise | 2 | splits cell 5,3: length and load |
| sg13g2_mux2_1_S_A00_A11_rise | 3 | passes |
| sg13g2_mux2_1_S_A00_A11_fall | 0 | splits cell 5,3: load |
| sg13g2_mux2_1_S_A00_A11_fall | 1 | passes |
| sg13g2_mux2_1_S_A01_A10_rise | 0 | splits cell 5,3: load |
| sg13g2_mux2_1_S_A01_A10_rise | 1 | passes |
| sg13g2_mux2_1_S_A01_A10_fall | 0 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_S_A01_A10_fall | 1 | splits cell 4,3: load, cell 5,3: load |
| sg13g2_mux2_1_S_A01_A10_fall | 2 | splits cell 5,3: length and load |
| sg13g2_mux2_1_S_A01_A10_fall | 3 | passes |
| sg13g2_xor2_1_A_B0_rise | 0 | splits cell 0,0: length, cell 2,2: load, cell 4,3: length and load |
| sg13g2_xor2_1_A_B0_rise | 1 | splits cell 5,4: load, cell 6,4: load |
| sg13g2_xor2_1_A_B0_rise | 2 | stops at its deck limit of 280 (cell 6,4: load, cell 7,5: length would need 59 more) |
| sg13g2_xor2_1_A_B0_fall | 0 | passes |
| sg13g2_xor2_1_A_B1_rise | 0 | splits cell 4,3: length and load |
| sg13g2_xor2_1_A_B1_rise | 1 | passes |
| sg13g2_xor2_1_A_B1_fall | 0 | splits cell 0,0: length, cell 2,2: load, cell 4,3: length and load |
| sg13g2_xor2_1_A_B1_fall | 1 | splits cell 5,4: load, cell 6,4: load |
| sg13g2_xor2_1_A_B1_fall | 2 | stops at its deck limit of 280 (cell 6,4: load, cell 7,5: length would need 59 more) |
| sg13g2_xor2_1_B_A0_rise | 0 | splits cell 0,0: length, cell 2,2: load, cell 4,3: length and load |
| sg13g2_xor2_1_B_A0_rise | 1 | stops at its deck limit of 280 (cell 4,3: length and load, cell 5,4: load, cell 6,4: load would need 84 more) |
| sg13g2_xor2_1_B_A0_fall | 0 | passes |
| sg13g2_xor2_1_B_A1_rise | 0 | splits cell 4,3: length and load |
| sg13g2_xor2_1_B_A1_rise | 1 | passes |
| sg13g2_xor2_1_B_A1_fall | 0 | splits cell 0,0: length and load, cell 2,2: length and load, cell 4,3: length and load |
| sg13g2_xor2_1_B_A1_fall | 1 | stops at its deck limit of 280 (edge midpoints would need 38 more) |

## Playback

Unseen points are bound to 5% or 2 ps on delays and widths and to 10 mV on glitch peaks. Outside the ok domain only the glitches are compared, and an arc with no point inside it fails.

| arc | points in the ok domain | points outside | misses | worst error / bound | worst quantity | worst point | verdict |
|---|---:|---:|---:|---:|---|---|---|
| sg13g2_inv_2_A_rise | 38 | 12 | 9 | 4.55 | helped_delay | 501.5 um, 48.67 fF | fails |
| sg13g2_inv_2_A_fall | 45 | 11 | 0 | 0.83 | helped_delay | 1470 um, 60.76 fF | passes |
| sg13g2_buf_8_A_rise | 42 | 0 | 0 | 0.90 | helped_delta | 430 um, 122.4 fF | passes |
| sg13g2_buf_8_A_fall | 44 | 0 | 0 | 0.79 | helped_delta | 1715 um, 122.4 fF | passes |
| sg13g2_nand2_2_A_B1_rise | 33 | 17 | 6 | 3.88 | helped_delay | 927.1 um, 48.67 fF | fails |
| sg13g2_nand2_2_A_B1_fall | 41 | 9 | 4 | 3.85 | helped_delay | 1470 um, 36.58 fF | fails |
| sg13g2_nand2_2_B_A1_rise | 45 | 17 | 9 | 5.41 | helped_delay | 681.9 um, 48.67 fF | fails |
| sg13g2_nand2_2_B_A1_fall | 41 | 9 | 3 | 4.02 | helped_delay | 1470 um, 36.58 fF | fails |
| sg13g2_a21oi_1_A1_A21_B10_rise | 17 | 15 | 0 | 0.84 | helped_delay | 232.5 um, 44.7 fF | passes |
| sg13g2_a21oi_1_A1_A21_B10_fall | 35 | 30 | 4 | 1.75 | hurt_delta | 927.1 um, 129 fF | fails |
| sg13g2_a21oi_1_A2_A11_B10_rise | 19 | 18 | 0 | 0.81 | helped_delay | 232.5 um, 44.7 fF | passes |
| sg13g2_a21oi_1_A2_A11_B10_fall | 33 | 23 | 3 | 1.69 | hurt_delta | 927.1 um, 129 fF | fails |
| sg13g2_a21oi_1_B1_A10_A20_rise | 31 | 34 | 4 | 3.77 | helped_delay | 271.1 um, 24.16 fF | fails |
| sg13g2_a21oi_1_B1_A10_A20_fall | 39 | 27 | 2 | 1.57 | helped_delay | 927.1 um, 100.5 fF | fails |
| sg13g2_a21oi_1_B1_A10_A21_rise | 12 | 20 | 0 | 0.54 | helped_delay | 68 um, 2.581 fF | passes |
| sg13g2_a21oi_1_B1_A10_A21_fall | 33 | 23 | 4 | 1.70 | hurt_delta | 927.1 um, 129 fF | fails |
| sg13g2_a21oi_1_B1_A11_A20_rise | 28 | 30 | 4 | 4.13 | helped_delay | 271.1 um, 24.16 fF | fails |
| sg13g2_a21oi_1_B1_A11_A20_fall | 37 | 21 | 2 | 2.09 | helped_delay | 1470 um, 157.5 fF | fails |
| sg13g2_mux2_1_A0_A10_S0_rise | 36 | 15 | 0 | 0.98 | helped_delay | 795.1 um, 86.29 fF | passes |
| sg13g2_mux2_1_A0_A10_S0_fall | 24 | 14 | 0 | 0.83 | hurt_delta | 1470 um, 129 fF | passes |
| sg13g2_mux2_1_A0_A11_S0_rise | 36 | 15 | 1 | 1.05 | helped_delay | 795.1 um, 86.29 fF | fails |
| sg13g2_mux2_1_A0_A11_S0_fall | 20 | 12 | 0 | 0.91 | helped_delta | 232.5 um, 44.7 fF | passes |
| sg13g2_mux2_1_A1_A00_S1_rise | 36 | 15 | 0 | 0.98 | helped_delay | 795.1 um, 86.29 fF | passes |
| sg13g2_mux2_1_A1_A00_S1_fall | 24 | 14 | 0 | 0.83 | hurt_delta | 1470 um, 129 fF | passes |
| sg13g2_mux2_1_A1_A01_S1_rise | 36 | 15 | 1 | 1.05 | helped_delay | 795.1 um, 86.29 fF | fails |
| sg13g2_mux2_1_A1_A01_S1_fall | 20 | 12 | 0 | 0.91 | helped_delta | 232.5 um, 44.7 fF | passes |
| sg13g2_mux2_1_S_A00_A11_rise | 36 | 15 | 0 | 0.97 | helped_delay | 795.1 um, 86.29 fF | passes |
| sg13g2_mux2_1_S_A00_A11_fall | 20 | 12 | 0 | 0.89 | helped_delta | 232.5 um, 44.7 fF | passes |
| sg13g2_mux2_1_S_A01_A10_rise | 20 | 12 | 0 | 0.87 | helped_delta | 232.5 um, 44.7 fF | passes |
| sg13g2_mux2_1_S_A01_A10_fall | 36 | 15 | 0 | 0.83 | helped_delay | 795.1 um, 86.29 fF | passes |
| sg13g2_xor2_1_A_B0_rise | 37 | 21 | 2 | 2.33 | helped_delay | 927.1 um, 100.5 fF | fails |
| sg13g2_xor2_1_A_B0_fall | 11 | 15 | 0 | 0.53 | helped_delta | 232.5 um, 44.7 fF | passes |
| sg13g2_xor2_1_A_B1_rise | 19 | 18 | 0 | 0.82 | helped_delay | 232.5 um, 44.7 fF | passes |
| sg13g2_xor2_1_A_B1_fall | 37 | 21 | 2 | 2.04 | helped_delay | 1470 um, 157.5 fF | fails |
| sg13g2_xor2_1_B_A0_rise | 29 | 21 | 4 | 1.94 | helped_delay | 927.1 um, 129 fF | fails |
| sg13g2_xor2_1_B_A0_fall | 11 | 15 | 0 | 0.79 | helped_delta | 232.5 um, 44.7 fF | passes |
| sg13g2_xor2_1_B_A1_rise | 19 | 18 | 0 | 0.84 | helped_delay | 232.5 um, 44.7 fF | passes |
| sg13g2_xor2_1_B_A1_fall | 35 | 30 | 5 | 1.72 | hurt_delta | 927.1 um, 129 fF | fails |
