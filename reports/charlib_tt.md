# Table differences of charlib_sg13g2_stdcell_typ_1p20V_25C against asxcap_sg13g2_stdcell_typ_1p20V_25C

Run: make charlib on 27d4fb0, 2026-12-21, 8 cores.

| side | Liberty | library |
|---|---|---|
| A | `build/charlib/asxcap/lib/tt/asxcap_tt.lib` | asxcap_sg13g2_stdcell_typ_1p20V_25C |
| B | `build/charlib/results/charlib_sg13g2_stdcell_typ_1p20V_25C.lib` | charlib_sg13g2_stdcell_typ_1p20V_25C |

Each difference is B minus A over A at one grid point, in percent. Cells, pins and conditions are matched without regard to case.
B's input transition index is the whole ramp time, and it was turned into a slew with B's slew thresholds and derate before the grids were matched.
Every point compared lies on both grids, so nothing was interpolated.

## Tables

| cell | arc | table | points | median | largest | slew (ns) | load (pF) | A (ps) | B (ps) |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_inv_2 | A to Y | cell_rise | 49 | -0.00% | -1.12% | 0.0186 | 0.001 | 16.58 | 16.39 |
| sg13g2_inv_2 | A to Y | cell_fall | 49 | +0.00% | -1.68% | 0.0186 | 0.001 | 15.63 | 15.37 |
| sg13g2_inv_2 | A to Y | rise_transition | 49 | -0.00% | +3.70% | 0.0186 | 0.001 | 9.00 | 9.33 |
| sg13g2_inv_2 | A to Y | fall_transition | 49 | -0.00% | +10.06% | 0.0186 | 0.001 | 7.05 | 7.76 |
| sg13g2_buf_8 | A to X | cell_rise | 49 | -0.01% | -0.25% | 0.0186 | 0.1872 | 116.11 | 115.82 |
| sg13g2_buf_8 | A to X | cell_fall | 49 | -0.00% | -0.38% | 0.0186 | 0.001 | 53.03 | 52.83 |
| sg13g2_buf_8 | A to X | rise_transition | 49 | +0.00% | +13.14% | 0.0186 | 0.001 | 12.92 | 14.62 |
| sg13g2_buf_8 | A to X | fall_transition | 49 | -0.00% | +7.75% | 0.0186 | 0.001 | 14.67 | 15.81 |
| sg13g2_nand2_2 | A to Y | cell_rise | 49 | +0.00% | -0.83% | 0.0186 | 0.001 | 19.07 | 18.91 |
| sg13g2_nand2_2 | A to Y | cell_fall | 49 | +0.00% | -0.63% | 0.0186 | 0.001 | 24.48 | 24.32 |
| sg13g2_nand2_2 | A to Y | rise_transition | 49 | -0.00% | +7.06% | 0.0186 | 0.001 | 11.11 | 11.90 |
| sg13g2_nand2_2 | A to Y | fall_transition | 49 | -0.00% | +4.36% | 0.0186 | 0.001 | 15.26 | 15.93 |
| sg13g2_nand2_2 | B to Y | cell_rise | 49 | +0.00% | -0.89% | 0.0186 | 0.001 | 22.00 | 21.81 |
| sg13g2_nand2_2 | B to Y | cell_fall | 49 | +0.00% | -0.26% | 0.0186 | 0.001 | 29.81 | 29.73 |
| sg13g2_nand2_2 | B to Y | rise_transition | 49 | -0.00% | +7.21% | 0.0186 | 0.001 | 14.04 | 15.05 |
| sg13g2_nand2_2 | B to Y | fall_transition | 49 | -0.00% | +6.00% | 0.0186 | 0.001 | 15.28 | 16.20 |
| sg13g2_a21oi_1 | A1 to Y | cell_rise | 49 | -0.00% | -0.35% | 0.0186 | 0.001 | 43.27 | 43.12 |
| sg13g2_a21oi_1 | A1 to Y | cell_fall | 49 | +0.00% | -0.89% | 0.0186 | 0.001 | 34.34 | 34.03 |
| sg13g2_a21oi_1 | A1 to Y | rise_transition | 49 | -0.00% | +1.06% | 0.0186 | 0.001 | 28.30 | 28.60 |
| sg13g2_a21oi_1 | A1 to Y | fall_transition | 49 | -0.00% | +2.46% | 0.0186 | 0.001 | 26.01 | 26.65 |
| sg13g2_a21oi_1 | A2 to Y | cell_rise | 49 | +0.00% | -0.47% | 0.0186 | 0.001 | 48.95 | 48.72 |
| sg13g2_a21oi_1 | A2 to Y | cell_fall | 49 | +0.00% | -0.78% | 0.0186 | 0.001 | 37.89 | 37.60 |
| sg13g2_a21oi_1 | A2 to Y | rise_transition | 49 | -0.00% | +1.01% | 0.0186 | 0.001 | 34.29 | 34.64 |
| sg13g2_a21oi_1 | A2 to Y | fall_transition | 49 | -0.00% | +1.64% | 0.0186 | 0.001 | 26.00 | 26.43 |
| sg13g2_a21oi_1 | B1 to Y | cell_rise | 49 | +0.00% | -0.62% | 0.0186 | 0.001 | 40.28 | 40.03 |
| sg13g2_a21oi_1 | B1 to Y | cell_fall | 49 | +0.00% | -1.22% | 2.507 | 0.001 | 153.47 | 151.61 |
| sg13g2_a21oi_1 | B1 to Y | rise_transition | 49 | -0.00% | +0.71% | 0.0966 | 0.001 | 45.06 | 45.38 |
| sg13g2_a21oi_1 | B1 to Y | fall_transition | 49 | -0.00% | +1.03% | 0.0966 | 0.001 | 32.25 | 32.58 |
| sg13g2_mux2_1 | A0 to X | cell_rise | 49 | -0.00% | -0.35% | 2.507 | 0.0648 | 600.71 | 598.62 |
| sg13g2_mux2_1 | A0 to X | cell_fall | 49 | -0.00% | -3.48% | 0.0186 | 0.001 | 99.07 | 95.63 |
| sg13g2_mux2_1 | A0 to X | rise_transition | 49 | -0.01% | -17.80% | 1.263 | 0.001 | 65.08 | 53.49 |
| sg13g2_mux2_1 | A0 to X | fall_transition | 49 | -0.03% | +1.73% | 0.0186 | 0.001 | 29.49 | 30.00 |
| sg13g2_mux2_1 | A1 to X | cell_rise | 49 | -0.00% | -3.61% | 1.263 | 0.001 | 288.34 | 277.93 |
| sg13g2_mux2_1 | A1 to X | cell_fall | 49 | -0.00% | -5.94% | 0.0186 | 0.001 | 106.15 | 99.84 |
| sg13g2_mux2_1 | A1 to X | rise_transition | 49 | -0.03% | +2.80% | 0.0186 | 0.001 | 24.97 | 25.66 |
| sg13g2_mux2_1 | A1 to X | fall_transition | 49 | -0.04% | +1.78% | 0.0186 | 0.001 | 29.69 | 30.21 |
| sg13g2_mux2_1 | S to X | cell_rise | 49 | -0.01% | -3.67% | 2.507 | 0.039 | 516.98 | 498.00 |
| sg13g2_mux2_1 | S to X | cell_fall | 49 | -0.01% | -0.18% | 0.0186 | 0.001 | 139.65 | 139.40 |
| sg13g2_mux2_1 | S to X | rise_transition | 49 | -0.10% | -54.95% | 2.507 | 0.001 | 63.89 | 28.79 |
| sg13g2_mux2_1 | S to X | fall_transition | 49 | -0.20% | -53.90% | 2.507 | 0.001 | 64.39 | 29.69 |
| sg13g2_xor2_1 | A to X | cell_rise | 49 | -1.88% | -44.50% | 2.507 | 0.001 | 393.44 | 218.34 |
| sg13g2_xor2_1 | A to X | cell_fall | 49 | +0.00% | -55.17% | 0.0186 | 0.001 | 83.45 | 37.41 |
| sg13g2_xor2_1 | A to X | rise_transition | 49 | -0.00% | +1.16% | 0.0186 | 0.001 | 36.00 | 36.42 |
| sg13g2_xor2_1 | A to X | fall_transition | 49 | -0.00% | +1.77% | 0.0186 | 0.001 | 27.42 | 27.90 |
| sg13g2_xor2_1 | B to X | cell_rise | 49 | -1.79% | -51.23% | 2.507 | 0.001 | 358.40 | 174.80 |
| sg13g2_xor2_1 | B to X | cell_fall | 49 | +0.00% | -58.01% | 0.0186 | 0.001 | 80.45 | 33.78 |
| sg13g2_xor2_1 | B to X | rise_transition | 49 | -0.27% | -13.70% | 0.0186 | 0.001 | 36.08 | 31.14 |
| sg13g2_xor2_1 | B to X | fall_transition | 49 | -0.00% | +2.00% | 0.0186 | 0.001 | 27.37 | 27.92 |

Over all 2352 points, the median difference is -0.00% and the largest -58.01% (sg13g2_xor2_1 B to X cell_fall).

## Arcs and tables on one side only

| cell | arc | table | only in |
|---|---|---|---|
| sg13g2_a21oi_1 | B1 to Y when !A1&!A2 | all | A |
| sg13g2_a21oi_1 | B1 to Y when !A1&A2 | all | A |
| sg13g2_a21oi_1 | B1 to Y when A1&!A2 | all | A |
| sg13g2_mux2_1 | A0 to X when !A1&!S | all | A |
| sg13g2_mux2_1 | A0 to X when A1&!S | all | A |
| sg13g2_mux2_1 | A1 to X when !A0&S | all | A |
| sg13g2_mux2_1 | A1 to X when A0&S | all | A |
| sg13g2_mux2_1 | S to X when !A0&A1 | all | A |
| sg13g2_mux2_1 | S to X when A0&!A1 | all | A |
| sg13g2_xor2_1 | A to X when !B | all | A |
| sg13g2_xor2_1 | A to X when B | all | A |
| sg13g2_xor2_1 | B to X when !A | all | A |
| sg13g2_xor2_1 | B to X when A | all | A |

## Run time

| run | stage | wall (s) | CPU (s) |
|---|---|---:|---:|
| A | nldm | 1588 | 2985.3 |
| B | charlib | 4875 | 4846.5 |
| B over A | | 3.07 | 1.62 |
