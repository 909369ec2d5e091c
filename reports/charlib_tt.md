# Table differences of charlib_sg13g2_stdcell_typ_1p20V_25C against asxcap_sg13g2_stdcell_typ_1p20V_25C

Run: make charlib on d043b0d with the CharLib launcher and comparison in its work tree, 2026-12-20, 8 cores (asxcap nldm on 8 workers, CharLib on one thread).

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
| sg13g2_inv_2 | A to Y | cell_rise | 49 | +0.00% | -1.01% | 0.0186 | 0.001 | 16.28 | 16.12 |
| sg13g2_inv_2 | A to Y | cell_fall | 49 | +0.00% | -2.01% | 0.0186 | 0.001 | 15.38 | 15.07 |
| sg13g2_inv_2 | A to Y | rise_transition | 49 | -0.00% | +5.06% | 0.0186 | 0.001 | 8.18 | 8.59 |
| sg13g2_inv_2 | A to Y | fall_transition | 49 | -0.00% | +7.62% | 0.0186 | 0.001 | 6.28 | 6.76 |
| sg13g2_buf_8 | A to X | cell_rise | 49 | -0.01% | -0.24% | 0.0186 | 0.1872 | 114.72 | 114.45 |
| sg13g2_buf_8 | A to X | cell_fall | 49 | -0.00% | -0.29% | 0.0186 | 0.001 | 51.72 | 51.57 |
| sg13g2_buf_8 | A to X | rise_transition | 49 | -0.00% | +11.65% | 0.0186 | 0.001 | 11.38 | 12.71 |
| sg13g2_buf_8 | A to X | fall_transition | 49 | -0.00% | +4.25% | 0.0186 | 0.001 | 12.76 | 13.30 |
| sg13g2_nand2_2 | A to Y | cell_rise | 49 | +0.00% | -1.00% | 0.0186 | 0.001 | 18.20 | 18.02 |
| sg13g2_nand2_2 | A to Y | cell_fall | 49 | +0.00% | -0.47% | 0.0186 | 0.001 | 23.52 | 23.40 |
| sg13g2_nand2_2 | A to Y | rise_transition | 49 | -0.00% | +9.92% | 0.0186 | 0.001 | 9.98 | 10.97 |
| sg13g2_nand2_2 | A to Y | fall_transition | 49 | -0.00% | +7.04% | 0.0186 | 0.001 | 13.58 | 14.54 |
| sg13g2_nand2_2 | B to Y | cell_rise | 49 | +0.00% | -1.00% | 0.0186 | 0.001 | 21.57 | 21.35 |
| sg13g2_nand2_2 | B to Y | cell_fall | 49 | +0.00% | -0.62% | 0.0186 | 0.001 | 28.76 | 28.58 |
| sg13g2_nand2_2 | B to Y | rise_transition | 49 | -0.00% | +6.81% | 0.0186 | 0.001 | 13.00 | 13.88 |
| sg13g2_nand2_2 | B to Y | fall_transition | 49 | -0.00% | +6.89% | 0.0186 | 0.001 | 13.60 | 14.53 |
| sg13g2_a21oi_1 | A1 to Y | cell_rise | 49 | -0.00% | -0.13% | 0.0186 | 0.001 | 47.70 | 47.64 |
| sg13g2_a21oi_1 | A1 to Y | cell_fall | 49 | +0.00% | -0.86% | 0.0186 | 0.001 | 38.13 | 37.80 |
| sg13g2_a21oi_1 | A1 to Y | rise_transition | 49 | -0.00% | -0.79% | 0.174 | 0.001 | 45.09 | 44.73 |
| sg13g2_a21oi_1 | A1 to Y | fall_transition | 49 | -0.00% | +2.21% | 0.0186 | 0.001 | 28.92 | 29.56 |
| sg13g2_a21oi_1 | A2 to Y | cell_rise | 49 | +0.00% | -0.44% | 0.0186 | 0.001 | 56.61 | 56.36 |
| sg13g2_a21oi_1 | A2 to Y | cell_fall | 49 | +0.00% | -0.68% | 0.0186 | 0.001 | 43.59 | 43.29 |
| sg13g2_a21oi_1 | A2 to Y | rise_transition | 49 | -0.00% | +1.15% | 0.0186 | 0.001 | 37.90 | 38.34 |
| sg13g2_a21oi_1 | A2 to Y | fall_transition | 49 | -0.00% | +1.73% | 0.0186 | 0.001 | 28.89 | 29.39 |
| sg13g2_a21oi_1 | B1 to Y | cell_rise | 49 | +0.00% | -0.52% | 0.0186 | 0.001 | 44.68 | 44.45 |
| sg13g2_a21oi_1 | B1 to Y | cell_fall | 49 | -0.00% | -1.00% | 0.0186 | 0.001 | 20.26 | 20.06 |
| sg13g2_a21oi_1 | B1 to Y | rise_transition | 49 | -0.00% | +0.68% | 0.0186 | 0.001 | 37.86 | 38.12 |
| sg13g2_a21oi_1 | B1 to Y | fall_transition | 49 | -0.00% | +29.46% | 2.507 | 0.001 | 240.48 | 311.31 |
| sg13g2_mux2_1 | A0 to X | cell_rise | 49 | -0.00% | -0.60% | 2.507 | 0.0648 | 606.52 | 602.86 |
| sg13g2_mux2_1 | A0 to X | cell_fall | 49 | -0.00% | -7.06% | 0.0186 | 0.001 | 101.57 | 94.40 |
| sg13g2_mux2_1 | A0 to X | rise_transition | 49 | +0.00% | -6.46% | 2.507 | 0.039 | 201.64 | 188.61 |
| sg13g2_mux2_1 | A0 to X | fall_transition | 49 | -0.00% | +39.55% | 2.507 | 0.001 | 70.87 | 98.91 |
| sg13g2_mux2_1 | A1 to X | cell_rise | 49 | -0.00% | -0.62% | 2.507 | 0.0648 | 606.51 | 602.78 |
| sg13g2_mux2_1 | A1 to X | cell_fall | 49 | -0.00% | -7.24% | 0.0186 | 0.001 | 101.67 | 94.31 |
| sg13g2_mux2_1 | A1 to X | rise_transition | 49 | -0.00% | -6.47% | 2.507 | 0.039 | 201.66 | 188.61 |
| sg13g2_mux2_1 | A1 to X | fall_transition | 49 | -0.00% | +39.56% | 2.507 | 0.001 | 70.89 | 98.94 |
| sg13g2_mux2_1 | S to X | cell_rise | 49 | -0.03% | -14.37% | 2.507 | 0.0234 | 493.85 | 422.87 |
| sg13g2_mux2_1 | S to X | cell_fall | 49 | -0.01% | -5.66% | 2.507 | 0.0648 | 616.78 | 581.87 |
| sg13g2_mux2_1 | S to X | rise_transition | 49 | -0.01% | -59.80% | 2.507 | 0.001 | 61.61 | 24.77 |
| sg13g2_mux2_1 | S to X | fall_transition | 49 | -0.01% | -28.90% | 2.507 | 0.0234 | 123.97 | 88.15 |
| sg13g2_xor2_1 | A to X | cell_rise | 49 | -1.41% | -41.22% | 2.507 | 0.001 | 407.81 | 239.73 |
| sg13g2_xor2_1 | A to X | cell_fall | 49 | -0.00% | -50.76% | 0.0186 | 0.001 | 87.39 | 43.03 |
| sg13g2_xor2_1 | A to X | rise_transition | 49 | +0.67% | +240.49% | 2.507 | 0.001 | 77.33 | 263.29 |
| sg13g2_xor2_1 | A to X | fall_transition | 49 | +0.00% | +251.37% | 2.507 | 0.001 | 71.04 | 249.63 |
| sg13g2_xor2_1 | B to X | cell_rise | 49 | -1.10% | -48.89% | 2.507 | 0.001 | 351.03 | 179.41 |
| sg13g2_xor2_1 | B to X | cell_fall | 49 | +0.00% | -52.47% | 0.0186 | 0.001 | 78.64 | 37.38 |
| sg13g2_xor2_1 | B to X | rise_transition | 49 | -0.41% | +226.20% | 2.507 | 0.001 | 81.98 | 267.41 |
| sg13g2_xor2_1 | B to X | fall_transition | 49 | -0.00% | +238.37% | 2.507 | 0.001 | 79.03 | 267.41 |

Over all 2352 points, the median difference is -0.00% and the largest +251.37% (sg13g2_xor2_1 A to X fall_transition).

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
| A | nldm | 134 | 878.3 |
| B | charlib | 3092 | 3090.4 |
| B over A | | 23.07 | 3.52 |
