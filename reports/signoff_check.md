# Sign-off figures

Written by tools/signoff_report.tcl from the report.json of make check on 27d4fb0 in a fresh clone, 2026-12-21.
The verdict of that run was SIGNOFF FAIL.

- kit_median_error_tt_extracted_pct: 3.53
- kit_median_error_ss_extracted_pct: 2.87
- kit_median_error_ff_extracted_pct: 3.16

| cell | median error against the kit's ff tables | entries |
|---|---:|---:|
| sg13g2_buf_8 | 5.49% | 400 |
| sg13g2_inv_2 | 7.03% | 1020 |
| sg13g2_xor2_1 | 2.71% | 6504 |

| cell | median error against the kit's ss tables | entries |
|---|---:|---:|
| sg13g2_buf_8 | 4.49% | 396 |
| sg13g2_inv_2 | 6.11% | 1024 |
| sg13g2_xor2_1 | 2.30% | 4884 |

| cell | median error against the kit's tt tables | entries |
|---|---:|---:|
| sg13g2_a21oi_1 | 5.11% | 5704 |
| sg13g2_buf_8 | 5.16% | 528 |
| sg13g2_inv_2 | 7.21% | 896 |
| sg13g2_mux2_1 | 1.74% | 3588 |
| sg13g2_nand2_2 | 5.64% | 1796 |
| sg13g2_xor2_1 | 2.46% | 5580 |

| item | table (ps) | ngspice (ps) | error |
|---|---:|---:|---:|
| sg13g2_inv_2/tt/delay/A-Y/fall | 38.24 | 38.19 to 38.19 | +0.13% |
| sg13g2_inv_2/tt/slew/A-Y/fall | 27.61 | 27.69 to 27.69 | -0.32% |
| sg13g2_inv_2/tt/delay/A-Y/fall/between | 132.25 | 133.09 to 133.09 | -0.63% |
| sg13g2_inv_2/tt/slew/A-Y/fall/between | 99.23 | 100.28 to 100.28 | -1.05% |
| sg13g2_inv_2/tt/delay/A-Y/rise | 73.33 | 73.38 to 73.38 | -0.07% |
| sg13g2_inv_2/tt/slew/A-Y/rise | 76.64 | 77.02 to 77.02 | -0.49% |
| sg13g2_inv_2/tt/delay/A-Y/rise/between | 114.87 | 114.94 to 114.94 | -0.07% |
| sg13g2_inv_2/tt/slew/A-Y/rise/between | 92.86 | 93.02 to 93.02 | -0.17% |
| sg13g2_inv_2/ss/delay/A-Y/fall | 367.06 | 366.57 to 366.57 | +0.14% |
| sg13g2_inv_2/ss/slew/A-Y/fall | 326.50 | 328.14 to 328.14 | -0.50% |
| sg13g2_inv_2/ss/delay/A-Y/fall/between | 574.04 | 574.64 to 574.64 | -0.10% |
| sg13g2_inv_2/ss/slew/A-Y/fall/between | 378.05 | 382.55 to 382.55 | -1.18% |
| sg13g2_inv_2/ss/delay/A-Y/rise | 260.43 | 260.67 to 260.67 | -0.09% |
| sg13g2_inv_2/ss/slew/A-Y/rise | 250.31 | 251.61 to 251.61 | -0.52% |
| sg13g2_inv_2/ss/delay/A-Y/rise/between | 656.28 | 659.13 to 659.13 | -0.43% |
| sg13g2_inv_2/ss/slew/A-Y/rise/between | 898.82 | 904.28 to 904.28 | -0.60% |
| sg13g2_inv_2/ff/delay/A-Y/fall | 155.65 | 155.49 to 155.49 | +0.10% |
| sg13g2_inv_2/ff/slew/A-Y/fall | 118.25 | 118.57 to 118.57 | -0.27% |
| sg13g2_inv_2/ff/delay/A-Y/fall/between | 23.18 | 23.55 to 23.55 | -1.56% |
| sg13g2_inv_2/ff/slew/A-Y/fall/between | 15.24 | 14.86 to 14.86 | +2.53% |
| sg13g2_inv_2/ff/delay/A-Y/rise | 201.72 | 202.41 to 202.41 | -0.34% |
| sg13g2_inv_2/ff/slew/A-Y/rise | 280.45 | 282.54 to 282.54 | -0.74% |
| sg13g2_inv_2/ff/delay/A-Y/rise/between | 471.80 | 473.33 to 473.33 | -0.32% |
| sg13g2_inv_2/ff/slew/A-Y/rise/between | 618.56 | 623.48 to 623.48 | -0.79% |
| sg13g2_buf_8/tt/delay/A-X/fall | 557.35 | 557.64 to 557.64 | -0.05% |
| sg13g2_buf_8/tt/slew/A-X/fall | 544.79 | 547.21 to 547.21 | -0.44% |
| sg13g2_buf_8/tt/delay/A-X/fall/between | 450.09 | 451.02 to 451.02 | -0.21% |
| sg13g2_buf_8/tt/slew/A-X/fall/between | 437.96 | 440.28 to 440.28 | -0.53% |
| sg13g2_buf_8/tt/delay/A-X/rise | 1033.13 | 1034.97 to 1034.97 | -0.18% |
| sg13g2_buf_8/tt/slew/A-X/rise | 1207.94 | 1215.18 to 1215.18 | -0.60% |
| sg13g2_buf_8/tt/delay/A-X/rise/between | 152.94 | 153.52 to 153.52 | -0.38% |
| sg13g2_buf_8/tt/slew/A-X/rise/between | 37.69 | 37.60 to 37.60 | +0.23% |
| sg13g2_buf_8/ss/delay/A-X/fall | 258.67 | 258.59 to 258.59 | +0.03% |
| sg13g2_buf_8/ss/slew/A-X/fall | 55.06 | 54.81 to 54.81 | +0.46% |
| sg13g2_buf_8/ss/delay/A-X/fall/between | 367.56 | 368.35 to 368.35 | -0.21% |
| sg13g2_buf_8/ss/slew/A-X/fall/between | 272.79 | 273.51 to 273.51 | -0.26% |
| sg13g2_buf_8/ss/delay/A-X/rise | 230.35 | 230.23 to 230.23 | +0.05% |
| sg13g2_buf_8/ss/slew/A-X/rise | 41.85 | 41.96 to 41.96 | -0.27% |
| sg13g2_buf_8/ss/delay/A-X/rise/between | 959.60 | 965.01 to 965.01 | -0.56% |
| sg13g2_buf_8/ss/slew/A-X/rise/between | 905.12 | 908.38 to 908.38 | -0.36% |
| sg13g2_buf_8/ff/delay/A-X/fall | 77.17 | 77.18 to 77.18 | -0.01% |
| sg13g2_buf_8/ff/slew/A-X/fall | 55.07 | 55.28 to 55.28 | -0.40% |
| sg13g2_buf_8/ff/delay/A-X/fall/between | 144.32 | 144.49 to 144.49 | -0.12% |
| sg13g2_buf_8/ff/slew/A-X/fall/between | 112.53 | 112.77 to 112.77 | -0.21% |
| sg13g2_buf_8/ff/delay/A-X/rise | 65.55 | 65.56 to 65.56 | -0.02% |
| sg13g2_buf_8/ff/slew/A-X/rise | 36.83 | 36.89 to 36.89 | -0.18% |
| sg13g2_buf_8/ff/delay/A-X/rise/between | 71.89 | 71.98 to 71.98 | -0.12% |
| sg13g2_buf_8/ff/slew/A-X/rise/between | 51.49 | 51.62 to 51.62 | -0.25% |
| sg13g2_nand2_2/tt/delay/A-Y/fall | 93.43 | 93.35 to 93.35 | +0.09% |
| sg13g2_nand2_2/tt/slew/A-Y/fall | 62.48 | 62.71 to 62.71 | -0.37% |
| sg13g2_nand2_2/tt/delay/A-Y/fall/between | 291.84 | 292.06 to 292.06 | -0.08% |
| sg13g2_nand2_2/tt/slew/A-Y/fall/between | 337.98 | 339.55 to 339.55 | -0.46% |
| sg13g2_nand2_2/tt/delay/A-Y/rise | 176.32 | 176.25 to 176.25 | +0.04% |
| sg13g2_nand2_2/tt/slew/A-Y/rise | 183.45 | 184.29 to 184.29 | -0.46% |
| sg13g2_nand2_2/tt/delay/A-Y/rise/between | 222.05 | 222.42 to 222.42 | -0.16% |
| sg13g2_nand2_2/tt/slew/A-Y/rise/between | 242.02 | 243.25 to 243.25 | -0.51% |
| sg13g2_nand2_2/tt/delay/B-Y/fall | 254.34 | 254.72 to 254.72 | -0.15% |
| sg13g2_nand2_2/tt/slew/B-Y/fall | 302.00 | 303.32 to 303.32 | -0.44% |
| sg13g2_nand2_2/tt/delay/B-Y/fall/between | 453.93 | 454.50 to 454.50 | -0.13% |
| sg13g2_nand2_2/tt/slew/B-Y/fall/between | 434.71 | 435.96 to 435.96 | -0.29% |
| sg13g2_nand2_2/tt/delay/B-Y/rise | 195.05 | 194.90 to 194.90 | +0.07% |
| sg13g2_nand2_2/tt/slew/B-Y/rise | 240.55 | 241.59 to 241.59 | -0.43% |
| sg13g2_nand2_2/tt/delay/B-Y/rise/between | 345.93 | 348.63 to 348.63 | -0.77% |
| sg13g2_nand2_2/tt/slew/B-Y/rise/between | 270.09 | 273.04 to 273.04 | -1.08% |
| sg13g2_a21oi_1/tt/delay/A1-Y/fall | 117.28 | 117.25 to 117.25 | +0.02% |
| sg13g2_a21oi_1/tt/slew/A1-Y/fall | 76.30 | 76.29 to 76.29 | +0.02% |
| sg13g2_a21oi_1/tt/delay/A1-Y/fall/between | 186.81 | 187.70 to 187.70 | -0.48% |
| sg13g2_a21oi_1/tt/slew/A1-Y/fall/between | 138.38 | 139.47 to 139.47 | -0.79% |
| sg13g2_a21oi_1/tt/delay/A1-Y/rise | 475.96 | 476.27 to 476.27 | -0.07% |
| sg13g2_a21oi_1/tt/slew/A1-Y/rise | 374.48 | 377.11 to 377.11 | -0.70% |
| sg13g2_a21oi_1/tt/delay/A1-Y/rise/between | 225.02 | 225.90 to 225.90 | -0.39% |
| sg13g2_a21oi_1/tt/slew/A1-Y/rise/between | 268.36 | 270.15 to 270.15 | -0.66% |
| sg13g2_a21oi_1/tt/delay/A2-Y/fall | 344.85 | 344.21 to 344.21 | +0.18% |
| sg13g2_a21oi_1/tt/slew/A2-Y/fall | 270.32 | 271.49 to 271.49 | -0.43% |
| sg13g2_a21oi_1/tt/delay/A2-Y/fall/between | 417.51 | 417.81 to 417.81 | -0.07% |
| sg13g2_a21oi_1/tt/slew/A2-Y/fall/between | 346.49 | 346.20 to 346.20 | +0.08% |
| sg13g2_a21oi_1/tt/delay/A2-Y/rise | 1377.36 | 1379.30 to 1379.30 | -0.14% |
| sg13g2_a21oi_1/tt/slew/A2-Y/rise | 1470.45 | 1472.67 to 1472.67 | -0.15% |
| sg13g2_a21oi_1/tt/delay/A2-Y/rise/between | 117.96 | 120.02 to 120.02 | -1.71% |
| sg13g2_a21oi_1/tt/slew/A2-Y/rise/between | 69.27 | 69.52 to 69.52 | -0.36% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/fall | 251.43 | 250.62 to 250.62 | +0.33% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/fall | 205.39 | 206.69 to 206.69 | -0.63% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/fall/between | 94.16 | 94.05 to 94.05 | +0.12% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/fall/between | 69.92 | 70.05 to 70.05 | -0.19% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/rise | 75.92 | 76.00 to 76.00 | -0.10% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/rise | 87.45 | 87.72 to 87.72 | -0.30% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/rise/between | 216.65 | 217.70 to 217.70 | -0.48% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/rise/between | 167.39 | 167.38 to 167.38 | +0.00% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/fall | 49.76 | 49.67 to 49.67 | +0.19% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/fall | 33.21 | 33.31 to 33.31 | -0.29% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/fall/between | 818.70 | 825.33 to 825.33 | -0.80% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/fall/between | 548.40 | 546.58 to 546.58 | +0.33% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/rise | 1524.46 | 1525.34 to 1525.34 | -0.06% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/rise | 1477.93 | 1487.36 to 1487.36 | -0.63% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/rise/between | 873.60 | 875.49 to 875.49 | -0.22% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/rise/between | 1173.45 | 1177.98 to 1177.98 | -0.38% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/fall | 139.59 | 139.38 to 139.38 | +0.16% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/fall | 127.01 | 127.13 to 127.13 | -0.09% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/fall/between | 169.59 | 170.32 to 170.32 | -0.43% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/fall/between | 171.73 | 172.48 to 172.48 | -0.44% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise | 191.01 | 191.04 to 191.04 | -0.02% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/rise | 147.77 | 147.96 to 147.96 | -0.13% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise/between | 466.34 | 468.23 to 468.23 | -0.40% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/rise/between | 416.75 | 419.82 to 419.82 | -0.73% |
| sg13g2_a21oi_1/tt/delay/B1-Y/fall | 185.62 | 185.01 to 185.33 | +0.16% |
| sg13g2_a21oi_1/tt/slew/B1-Y/fall | 165.31 | 161.76 to 165.58 | +0.00% |
| sg13g2_a21oi_1/tt/delay/B1-Y/fall/between | 993.55 | 992.45 to 995.45 | +0.00% |
| sg13g2_a21oi_1/tt/slew/B1-Y/fall/between | 706.74 | 707.23 to 714.77 | -0.07% |
| sg13g2_a21oi_1/tt/delay/B1-Y/rise | 84.62 | 64.18 to 84.64 | +0.00% |
| sg13g2_a21oi_1/tt/slew/B1-Y/rise | 60.89 | 51.03 to 60.79 | +0.17% |
| sg13g2_a21oi_1/tt/delay/B1-Y/rise/between | 511.95 | 440.25 to 514.82 | +0.00% |
| sg13g2_a21oi_1/tt/slew/B1-Y/rise/between | 472.68 | 436.80 to 477.97 | +0.00% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/fall | 109.64 | 109.63 to 109.63 | +0.01% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/fall | 38.19 | 38.30 to 38.30 | -0.28% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/fall/between | 227.88 | 229.13 to 229.13 | -0.55% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/fall/between | 54.33 | 54.05 to 54.05 | +0.52% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/rise | 244.08 | 244.13 to 244.13 | -0.02% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/rise | 168.26 | 168.94 to 168.94 | -0.40% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/rise/between | 195.96 | 196.61 to 196.61 | -0.33% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/rise/between | 86.20 | 86.03 to 86.03 | +0.20% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/fall | 723.55 | 724.04 to 724.04 | -0.07% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/fall | 550.42 | 551.70 to 551.70 | -0.23% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/fall/between | 745.58 | 750.45 to 750.45 | -0.65% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/fall/between | 448.40 | 448.31 to 448.31 | +0.02% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/rise | 242.91 | 242.81 to 242.81 | +0.04% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/rise | 63.44 | 63.03 to 63.03 | +0.64% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/rise/between | 405.26 | 405.77 to 405.77 | -0.13% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/rise/between | 357.31 | 358.23 to 358.23 | -0.26% |
| sg13g2_mux2_1/tt/delay/A0-X/fall | 514.18 | 510.85 to 514.84 | +0.00% |
| sg13g2_mux2_1/tt/slew/A0-X/fall | 547.14 | 548.99 to 549.13 | -0.34% |
| sg13g2_mux2_1/tt/delay/A0-X/fall/between | 258.95 | 257.81 to 259.74 | +0.00% |
| sg13g2_mux2_1/tt/slew/A0-X/fall/between | 60.35 | 50.51 to 60.05 | +0.51% |
| sg13g2_mux2_1/tt/delay/A0-X/rise | 456.77 | 455.76 to 456.84 | +0.00% |
| sg13g2_mux2_1/tt/slew/A0-X/rise | 274.50 | 274.86 to 275.47 | -0.13% |
| sg13g2_mux2_1/tt/delay/A0-X/rise/between | 755.73 | 756.06 to 756.36 | -0.04% |
| sg13g2_mux2_1/tt/slew/A0-X/rise/between | 970.98 | 973.71 to 975.14 | -0.28% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/fall | 360.81 | 360.90 to 360.90 | -0.02% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/fall | 333.90 | 334.77 to 334.77 | -0.26% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/fall/between | 216.75 | 218.48 to 218.48 | -0.79% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/fall/between | 47.38 | 47.73 to 47.73 | -0.73% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/rise | 310.62 | 310.45 to 310.45 | +0.05% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/rise | 80.14 | 80.18 to 80.18 | -0.05% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/rise/between | 344.73 | 346.04 to 346.04 | -0.38% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/rise/between | 101.19 | 100.59 to 100.59 | +0.60% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/fall | 335.00 | 335.06 to 335.06 | -0.02% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/fall | 97.32 | 97.50 to 97.50 | -0.18% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/fall/between | 339.31 | 340.24 to 340.24 | -0.27% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/fall/between | 117.20 | 117.16 to 117.16 | +0.03% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/rise | 360.66 | 360.70 to 360.70 | -0.01% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/rise | 271.76 | 272.73 to 272.73 | -0.36% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/rise/between | 494.18 | 494.15 to 494.15 | +0.01% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/rise/between | 587.12 | 589.35 to 589.35 | -0.38% |
| sg13g2_mux2_1/tt/delay/A1-X/fall | 387.95 | 383.88 to 387.88 | +0.02% |
| sg13g2_mux2_1/tt/slew/A1-X/fall | 95.45 | 83.16 to 95.38 | +0.07% |
| sg13g2_mux2_1/tt/delay/A1-X/fall/between | 559.21 | 560.03 to 560.35 | -0.15% |
| sg13g2_mux2_1/tt/slew/A1-X/fall/between | 441.53 | 442.20 to 442.36 | -0.15% |
| sg13g2_mux2_1/tt/delay/A1-X/rise | 393.05 | 391.32 to 393.13 | +0.00% |
| sg13g2_mux2_1/tt/slew/A1-X/rise | 272.93 | 273.67 to 273.83 | -0.27% |
| sg13g2_mux2_1/tt/delay/A1-X/rise/between | 859.41 | 859.57 to 861.88 | -0.02% |
| sg13g2_mux2_1/tt/slew/A1-X/rise/between | 971.05 | 974.75 to 975.29 | -0.38% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/fall | 995.16 | 995.58 to 995.58 | -0.04% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/fall | 905.60 | 907.73 to 907.73 | -0.23% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/fall/between | 682.64 | 684.28 to 684.28 | -0.24% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/fall/between | 446.44 | 446.91 to 446.91 | -0.10% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/rise | 375.98 | 376.44 to 376.44 | -0.12% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/rise | 443.53 | 445.41 to 445.41 | -0.42% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/rise/between | 516.14 | 517.20 to 517.20 | -0.21% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/rise/between | 587.40 | 588.76 to 588.76 | -0.23% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/fall | 281.97 | 281.99 to 281.99 | -0.01% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/fall | 25.46 | 25.48 to 25.48 | -0.09% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/fall/between | 473.43 | 474.37 to 474.37 | -0.20% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/fall/between | 67.68 | 67.60 to 67.60 | +0.12% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/rise | 1144.47 | 1144.54 to 1144.54 | -0.01% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/rise | 1210.66 | 1215.59 to 1215.59 | -0.41% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/rise/between | 418.13 | 419.22 to 419.22 | -0.26% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/rise/between | 219.73 | 220.51 to 220.51 | -0.36% |
| sg13g2_mux2_1/tt/delay/S-X/fall | 765.20 | 731.84 to 765.29 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/fall | 550.68 | 548.27 to 552.54 | +0.00% |
| sg13g2_mux2_1/tt/delay/S-X/fall/between | 463.15 | 422.77 to 465.35 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/fall/between | 272.36 | 271.24 to 272.68 | +0.00% |
| sg13g2_mux2_1/tt/delay/S-X/rise | 218.49 | 174.53 to 218.49 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/rise | 36.87 | 32.27 to 36.87 | +0.01% |
| sg13g2_mux2_1/tt/delay/S-X/rise/between | 966.11 | 947.96 to 966.78 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/rise/between | 972.16 | 973.79 to 974.59 | -0.17% |
| sg13g2_xor2_1/tt/delay/A-X@!B/fall | 177.91 | 177.93 to 177.93 | -0.01% |
| sg13g2_xor2_1/tt/slew/A-X@!B/fall | 70.89 | 70.81 to 70.81 | +0.12% |
| sg13g2_xor2_1/tt/delay/A-X@!B/fall/between | 672.57 | 673.06 to 673.06 | -0.07% |
| sg13g2_xor2_1/tt/slew/A-X@!B/fall/between | 451.66 | 452.25 to 452.25 | -0.13% |
| sg13g2_xor2_1/tt/delay/A-X@!B/rise | 160.89 | 160.79 to 160.79 | +0.07% |
| sg13g2_xor2_1/tt/slew/A-X@!B/rise | 76.09 | 76.06 to 76.06 | +0.05% |
| sg13g2_xor2_1/tt/delay/A-X@!B/rise/between | 1482.73 | 1486.20 to 1486.20 | -0.23% |
| sg13g2_xor2_1/tt/slew/A-X@!B/rise/between | 1944.38 | 1954.81 to 1954.81 | -0.53% |
| sg13g2_xor2_1/tt/delay/A-X@B/fall | 1601.61 | 1602.09 to 1602.09 | -0.03% |
| sg13g2_xor2_1/tt/slew/A-X@B/fall | 1646.47 | 1648.33 to 1648.33 | -0.11% |
| sg13g2_xor2_1/tt/delay/A-X@B/fall/between | 266.38 | 266.58 to 266.58 | -0.07% |
| sg13g2_xor2_1/tt/slew/A-X@B/fall/between | 223.05 | 224.52 to 224.52 | -0.66% |
| sg13g2_xor2_1/tt/delay/A-X@B/rise | 325.64 | 325.93 to 325.93 | -0.09% |
| sg13g2_xor2_1/tt/slew/A-X@B/rise | 250.23 | 250.74 to 250.74 | -0.20% |
| sg13g2_xor2_1/tt/delay/A-X@B/rise/between | 422.91 | 424.48 to 424.48 | -0.37% |
| sg13g2_xor2_1/tt/slew/A-X@B/rise/between | 328.57 | 330.91 to 330.91 | -0.71% |
| sg13g2_xor2_1/tt/delay/A-X/fall | 196.02 | 189.88 to 196.00 | +0.01% |
| sg13g2_xor2_1/tt/slew/A-X/fall | 120.57 | 59.37 to 120.84 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/fall/between | 1019.91 | 627.32 to 1020.74 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall/between | 1321.74 | 729.01 to 1322.68 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/rise | 263.17 | 245.62 to 263.11 | +0.02% |
| sg13g2_xor2_1/tt/slew/A-X/rise | 175.54 | 122.30 to 176.35 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/rise/between | 380.36 | 256.70 to 380.67 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/rise/between | 258.32 | 86.95 to 259.45 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X@!A/fall | 314.30 | 314.27 to 314.27 | +0.01% |
| sg13g2_xor2_1/tt/slew/B-X@!A/fall | 101.25 | 101.53 to 101.53 | -0.28% |
| sg13g2_xor2_1/tt/delay/B-X@!A/fall/between | 248.84 | 248.94 to 248.94 | -0.04% |
| sg13g2_xor2_1/tt/slew/B-X@!A/fall/between | 187.07 | 187.55 to 187.55 | -0.25% |
| sg13g2_xor2_1/tt/delay/B-X@!A/rise | 451.21 | 451.28 to 451.28 | -0.02% |
| sg13g2_xor2_1/tt/slew/B-X@!A/rise | 338.33 | 339.08 to 339.08 | -0.22% |
| sg13g2_xor2_1/tt/delay/B-X@!A/rise/between | 301.69 | 301.89 to 301.89 | -0.07% |
| sg13g2_xor2_1/tt/slew/B-X@!A/rise/between | 309.89 | 310.27 to 310.27 | -0.12% |
| sg13g2_xor2_1/tt/delay/B-X@A/fall | 213.85 | 213.63 to 213.63 | +0.10% |
| sg13g2_xor2_1/tt/slew/B-X@A/fall | 152.80 | 153.41 to 153.41 | -0.40% |
| sg13g2_xor2_1/tt/delay/B-X@A/fall/between | 1058.49 | 1058.07 to 1058.07 | +0.04% |
| sg13g2_xor2_1/tt/slew/B-X@A/fall/between | 853.12 | 848.08 to 848.08 | +0.59% |
| sg13g2_xor2_1/tt/delay/B-X@A/rise | 144.16 | 144.27 to 144.27 | -0.08% |
| sg13g2_xor2_1/tt/slew/B-X@A/rise | 165.27 | 165.65 to 165.65 | -0.23% |
| sg13g2_xor2_1/tt/delay/B-X@A/rise/between | 872.25 | 873.67 to 873.67 | -0.16% |
| sg13g2_xor2_1/tt/slew/B-X@A/rise/between | 823.01 | 825.00 to 825.00 | -0.24% |
| sg13g2_xor2_1/tt/delay/B-X/fall | 329.43 | 301.37 to 329.10 | +0.10% |
| sg13g2_xor2_1/tt/slew/B-X/fall | 267.34 | 77.71 to 268.54 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/fall/between | 211.03 | 197.58 to 210.90 | +0.06% |
| sg13g2_xor2_1/tt/slew/B-X/fall/between | 212.47 | 119.59 to 212.90 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/rise | 228.34 | 133.03 to 228.26 | +0.03% |
| sg13g2_xor2_1/tt/slew/B-X/rise | 118.17 | 51.37 to 118.42 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/rise/between | 542.28 | 463.65 to 545.96 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/rise/between | 440.14 | 249.11 to 443.42 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X@!B/fall | 498.50 | 498.28 to 498.28 | +0.05% |
| sg13g2_xor2_1/ss/slew/A-X@!B/fall | 141.83 | 142.76 to 142.76 | -0.65% |
| sg13g2_xor2_1/ss/delay/A-X@!B/fall/between | 413.16 | 414.05 to 414.05 | -0.21% |
| sg13g2_xor2_1/ss/slew/A-X@!B/fall/between | 103.66 | 104.17 to 104.17 | -0.48% |
| sg13g2_xor2_1/ss/delay/A-X@!B/rise | 718.80 | 719.18 to 719.18 | -0.05% |
| sg13g2_xor2_1/ss/slew/A-X@!B/rise | 520.93 | 522.22 to 522.22 | -0.25% |
| sg13g2_xor2_1/ss/delay/A-X@!B/rise/between | 681.79 | 682.76 to 682.76 | -0.14% |
| sg13g2_xor2_1/ss/slew/A-X@!B/rise/between | 680.61 | 683.08 to 683.08 | -0.36% |
| sg13g2_xor2_1/ss/delay/A-X@B/fall | 435.62 | 435.06 to 435.06 | +0.13% |
| sg13g2_xor2_1/ss/slew/A-X@B/fall | 264.88 | 266.37 to 266.37 | -0.56% |
| sg13g2_xor2_1/ss/delay/A-X@B/fall/between | 1881.72 | 1886.52 to 1886.52 | -0.25% |
| sg13g2_xor2_1/ss/slew/A-X@B/fall/between | 1423.37 | 1419.56 to 1419.56 | +0.27% |
| sg13g2_xor2_1/ss/delay/A-X@B/rise | 2026.18 | 2028.71 to 2028.71 | -0.12% |
| sg13g2_xor2_1/ss/slew/A-X@B/rise | 2281.14 | 2286.09 to 2286.09 | -0.22% |
| sg13g2_xor2_1/ss/delay/A-X@B/rise/between | 1444.59 | 1445.94 to 1445.94 | -0.09% |
| sg13g2_xor2_1/ss/slew/A-X@B/rise/between | 1833.90 | 1835.76 to 1835.76 | -0.10% |
| sg13g2_xor2_1/ss/delay/A-X/fall | 618.14 | 483.90 to 618.54 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall | 615.95 | 342.43 to 617.15 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X/fall/between | 256.62 | 213.44 to 257.23 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall/between | 125.74 | 71.54 to 125.35 | +0.32% |
| sg13g2_xor2_1/ss/delay/A-X/rise | 1113.59 | 1078.40 to 1114.22 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/rise | 1386.65 | 1383.07 to 1388.69 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X/rise/between | 254.41 | 199.43 to 254.91 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/rise/between | 103.52 | 69.49 to 104.10 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X@!A/fall | 1280.53 | 1284.48 to 1284.48 | -0.31% |
| sg13g2_xor2_1/ss/slew/B-X@!A/fall | 1498.18 | 1505.55 to 1505.55 | -0.49% |
| sg13g2_xor2_1/ss/delay/B-X@!A/fall/between | 378.07 | 378.75 to 378.75 | -0.18% |
| sg13g2_xor2_1/ss/slew/B-X@!A/fall/between | 135.54 | 135.90 to 135.90 | -0.26% |
| sg13g2_xor2_1/ss/delay/B-X@!A/rise | 317.69 | 317.68 to 317.68 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X@!A/rise | 125.15 | 125.26 to 125.26 | -0.08% |
| sg13g2_xor2_1/ss/delay/B-X@!A/rise/between | 582.31 | 582.78 to 582.78 | -0.08% |
| sg13g2_xor2_1/ss/slew/B-X@!A/rise/between | 380.90 | 381.46 to 381.46 | -0.15% |
| sg13g2_xor2_1/ss/delay/B-X@A/fall | 124.14 | 124.06 to 124.06 | +0.06% |
| sg13g2_xor2_1/ss/slew/B-X@A/fall | 73.93 | 73.82 to 73.82 | +0.14% |
| sg13g2_xor2_1/ss/delay/B-X@A/fall/between | 362.15 | 363.51 to 363.51 | -0.37% |
| sg13g2_xor2_1/ss/slew/B-X@A/fall/between | 241.11 | 242.32 to 242.32 | -0.50% |
| sg13g2_xor2_1/ss/delay/B-X@A/rise | 1963.60 | 1967.07 to 1967.07 | -0.18% |
| sg13g2_xor2_1/ss/slew/B-X@A/rise | 2271.59 | 2284.90 to 2284.90 | -0.58% |
| sg13g2_xor2_1/ss/delay/B-X@A/rise/between | 597.97 | 598.75 to 598.75 | -0.13% |
| sg13g2_xor2_1/ss/slew/B-X@A/rise/between | 760.67 | 762.62 to 762.62 | -0.26% |
| sg13g2_xor2_1/ss/delay/B-X/fall | 177.14 | 109.77 to 177.05 | +0.05% |
| sg13g2_xor2_1/ss/slew/B-X/fall | 65.87 | 43.49 to 65.89 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/fall/between | 314.75 | 231.81 to 315.36 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall/between | 162.29 | 62.10 to 163.89 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/rise | 329.19 | 281.37 to 329.24 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/rise | 265.54 | 257.92 to 265.84 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/rise/between | 265.36 | 202.56 to 266.34 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/rise/between | 111.92 | 83.03 to 112.31 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X@!B/fall | 212.49 | 212.46 to 212.46 | +0.01% |
| sg13g2_xor2_1/ff/slew/A-X@!B/fall | 142.70 | 142.78 to 142.78 | -0.05% |
| sg13g2_xor2_1/ff/delay/A-X@!B/fall/between | 259.14 | 259.26 to 259.26 | -0.05% |
| sg13g2_xor2_1/ff/slew/A-X@!B/fall/between | 137.60 | 137.95 to 137.95 | -0.25% |
| sg13g2_xor2_1/ff/delay/A-X@!B/rise | 247.78 | 247.77 to 247.77 | +0.01% |
| sg13g2_xor2_1/ff/slew/A-X@!B/rise | 70.29 | 70.21 to 70.21 | +0.12% |
| sg13g2_xor2_1/ff/delay/A-X@!B/rise/between | 269.00 | 269.00 to 269.00 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X@!B/rise/between | 124.98 | 124.89 to 124.89 | +0.07% |
| sg13g2_xor2_1/ff/delay/A-X@B/fall | 329.53 | 329.03 to 329.03 | +0.15% |
| sg13g2_xor2_1/ff/slew/A-X@B/fall | 266.79 | 268.03 to 268.03 | -0.47% |
| sg13g2_xor2_1/ff/delay/A-X@B/fall/between | 506.63 | 511.25 to 511.25 | -0.90% |
| sg13g2_xor2_1/ff/slew/A-X@B/fall/between | 409.42 | 409.36 to 409.36 | +0.02% |
| sg13g2_xor2_1/ff/delay/A-X@B/rise | 165.87 | 165.86 to 165.86 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X@B/rise | 139.62 | 140.30 to 140.30 | -0.49% |
| sg13g2_xor2_1/ff/delay/A-X@B/rise/between | 293.08 | 294.09 to 294.09 | -0.34% |
| sg13g2_xor2_1/ff/slew/A-X@B/rise/between | 269.58 | 269.71 to 269.71 | -0.05% |
| sg13g2_xor2_1/ff/delay/A-X/fall | 85.66 | 76.35 to 85.72 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall | 83.53 | 47.31 to 83.70 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/fall/between | 326.16 | 215.27 to 326.80 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall/between | 265.12 | 130.93 to 265.41 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/rise | 51.88 | 39.83 to 51.91 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/rise | 30.71 | 27.14 to 30.79 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/rise/between | 226.86 | 217.12 to 227.46 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/rise/between | 193.16 | 96.37 to 195.02 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X@!A/fall | 318.64 | 318.58 to 318.58 | +0.02% |
| sg13g2_xor2_1/ff/slew/B-X@!A/fall | 231.16 | 231.70 to 231.70 | -0.23% |
| sg13g2_xor2_1/ff/delay/B-X@!A/fall/between | 412.42 | 413.31 to 413.31 | -0.22% |
| sg13g2_xor2_1/ff/slew/B-X@!A/fall/between | 496.48 | 499.48 to 499.48 | -0.60% |
| sg13g2_xor2_1/ff/delay/B-X@!A/rise | 87.80 | 87.79 to 87.79 | +0.01% |
| sg13g2_xor2_1/ff/slew/B-X@!A/rise | 30.99 | 31.00 to 31.00 | -0.03% |
| sg13g2_xor2_1/ff/delay/B-X@!A/rise/between | 77.99 | 78.06 to 78.06 | -0.09% |
| sg13g2_xor2_1/ff/slew/B-X@!A/rise/between | 59.47 | 59.59 to 59.59 | -0.20% |
| sg13g2_xor2_1/ff/delay/B-X@A/fall | 240.85 | 240.59 to 240.59 | +0.11% |
| sg13g2_xor2_1/ff/slew/B-X@A/fall | 232.16 | 233.09 to 233.09 | -0.40% |
| sg13g2_xor2_1/ff/delay/B-X@A/fall/between | 625.89 | 628.04 to 628.04 | -0.34% |
| sg13g2_xor2_1/ff/slew/B-X@A/fall/between | 539.11 | 543.65 to 543.65 | -0.84% |
| sg13g2_xor2_1/ff/delay/B-X@A/rise | 113.11 | 113.16 to 113.16 | -0.05% |
| sg13g2_xor2_1/ff/slew/B-X@A/rise | 90.05 | 90.11 to 90.11 | -0.07% |
| sg13g2_xor2_1/ff/delay/B-X@A/rise/between | 130.34 | 130.60 to 130.60 | -0.20% |
| sg13g2_xor2_1/ff/slew/B-X@A/rise/between | 153.83 | 154.26 to 154.26 | -0.28% |
| sg13g2_xor2_1/ff/delay/B-X/fall | 221.50 | 171.97 to 221.37 | +0.06% |
| sg13g2_xor2_1/ff/slew/B-X/fall | 178.64 | 91.82 to 178.99 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/fall/between | 501.80 | 295.25 to 501.82 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall/between | 416.97 | 209.81 to 416.49 | +0.12% |
| sg13g2_xor2_1/ff/delay/B-X/rise | 266.10 | 258.68 to 265.81 | +0.11% |
| sg13g2_xor2_1/ff/slew/B-X/rise | 261.92 | 116.98 to 263.03 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise/between | 210.99 | 168.85 to 211.50 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/rise/between | 184.18 | 73.10 to 185.52 | +0.00% |

| item | result |
|---|---|
| sg13g2_inv_2/tt/capacitance/A | capacitance is 5.975 fF; charge over swing in ngspice is 5.975 to 5.976 fF |
| sg13g2_inv_2/ss/capacitance/A | capacitance is 5.739 fF; charge over swing in ngspice is 5.736 to 5.737 fF |
| sg13g2_inv_2/ff/capacitance/A | capacitance is 6.225 fF; charge over swing in ngspice is 6.225 fF |
| sg13g2_buf_8/tt/capacitance/A | capacitance is 9.186 fF; charge over swing in ngspice is 9.18 to 9.181 fF |
| sg13g2_buf_8/ss/capacitance/A | capacitance is 8.831 fF; charge over swing in ngspice is 8.824 to 8.825 fF |
| sg13g2_buf_8/ff/capacitance/A | capacitance is 9.562 fF; charge over swing in ngspice is 9.557 fF |
| sg13g2_nand2_2/tt/capacitance/A | capacitance is 6.193 fF; charge over swing in ngspice is 3.694 to 6.192 fF |
| sg13g2_nand2_2/tt/capacitance/B | capacitance is 5.815 fF; charge over swing in ngspice is 4.326 to 5.89 fF |
| sg13g2_a21oi_1/tt/capacitance/A1 | capacitance is 3.122 fF; charge over swing in ngspice is 1.965 to 3.158 fF |
| sg13g2_a21oi_1/tt/capacitance/A2 | capacitance is 2.994 fF; charge over swing in ngspice is 2.365 to 3.004 fF |
| sg13g2_a21oi_1/tt/capacitance/B1 | capacitance is 3.247 fF; charge over swing in ngspice is 1.919 to 3.245 fF |
| sg13g2_mux2_1/tt/capacitance/A0 | capacitance is 3.117 fF; charge over swing in ngspice is 2.085 to 3.115 fF |
| sg13g2_mux2_1/tt/capacitance/A1 | capacitance is 4.146 fF; charge over swing in ngspice is 2.504 to 4.133 fF |
| sg13g2_mux2_1/tt/capacitance/S | capacitance is 5.215 fF; charge over swing in ngspice is 4.435 to 5.219 fF |
| sg13g2_xor2_1/tt/capacitance/A | capacitance is 4.932 fF; charge over swing in ngspice is 4.865 to 4.917 fF |
| sg13g2_xor2_1/tt/capacitance/B | capacitance is 4.64 fF; charge over swing in ngspice is 4.542 to 4.644 fF |
| sg13g2_xor2_1/ss/capacitance/A | capacitance is 4.717 fF; charge over swing in ngspice is 4.651 to 4.72 fF |
| sg13g2_xor2_1/ss/capacitance/B | capacitance is 4.468 fF; charge over swing in ngspice is 4.307 to 4.39 fF |
| sg13g2_xor2_1/ff/capacitance/A | capacitance is 5.163 fF; charge over swing in ngspice is 5.105 to 5.171 fF |
| sg13g2_xor2_1/ff/capacitance/B | capacitance is 4.82 fF; charge over swing in ngspice is 4.61 to 4.807 fF |
