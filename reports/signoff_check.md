# Sign-off figures

Written by tools/signoff_report.tcl from the report.json of .ci/run (make check) on a fresh clone of d119a80, 2026-12-20.
The verdict of that run was SIGNOFF OPEN.

- kit_median_error_tt_plain_pct: 2.80
- kit_median_error_ss_plain_pct: 2.47
- kit_median_error_ff_plain_pct: 3.01

| cell | median error against the kit's ff tables | entries |
|---|---:|---:|
| sg13g2_buf_8 | 5.44% | 256 |
| sg13g2_inv_2 | 7.51% | 396 |
| sg13g2_xor2_1 | 2.14% | 1848 |

| cell | median error against the kit's ss tables | entries |
|---|---:|---:|
| sg13g2_buf_8 | 5.00% | 256 |
| sg13g2_inv_2 | 6.54% | 396 |
| sg13g2_xor2_1 | 1.67% | 1728 |

| cell | median error against the kit's tt tables | entries |
|---|---:|---:|
| sg13g2_a21oi_1 | 4.72% | 2212 |
| sg13g2_buf_8 | 5.51% | 256 |
| sg13g2_inv_2 | 7.28% | 396 |
| sg13g2_mux2_1 | 1.60% | 1932 |
| sg13g2_nand2_2 | 6.04% | 800 |
| sg13g2_xor2_1 | 1.95% | 1836 |

| item | table (ps) | ngspice (ps) | error |
|---|---:|---:|---:|
| sg13g2_inv_2/tt/delay/A-Y/fall | 52.13 | 52.08 to 52.08 | +0.10% |
| sg13g2_inv_2/tt/slew/A-Y/fall | 46.66 | 46.83 to 46.83 | -0.35% |
| sg13g2_inv_2/tt/delay/A-Y/fall/between | 299.08 | 302.87 to 302.87 | -1.25% |
| sg13g2_inv_2/tt/slew/A-Y/fall/between | 305.90 | 311.00 to 311.00 | -1.64% |
| sg13g2_inv_2/tt/delay/A-Y/rise | 140.68 | 140.88 to 140.88 | -0.14% |
| sg13g2_inv_2/tt/slew/A-Y/rise | 160.96 | 161.99 to 161.99 | -0.64% |
| sg13g2_inv_2/tt/delay/A-Y/rise/between | 260.40 | 260.64 to 260.64 | -0.09% |
| sg13g2_inv_2/tt/slew/A-Y/rise/between | 223.74 | 221.07 to 221.07 | +1.21% |
| sg13g2_inv_2/ss/delay/A-Y/fall | 1561.82 | 1558.83 to 1558.83 | +0.19% |
| sg13g2_inv_2/ss/slew/A-Y/fall | 1024.68 | 1033.76 to 1033.76 | -0.88% |
| sg13g2_inv_2/ss/delay/A-Y/fall/between | 143.85 | 144.05 to 144.05 | -0.14% |
| sg13g2_inv_2/ss/slew/A-Y/fall/between | 159.69 | 160.28 to 160.28 | -0.37% |
| sg13g2_inv_2/ss/delay/A-Y/rise | 1368.86 | 1369.80 to 1369.80 | -0.07% |
| sg13g2_inv_2/ss/slew/A-Y/rise | 1144.78 | 1153.11 to 1153.11 | -0.72% |
| sg13g2_inv_2/ss/delay/A-Y/rise/between | 86.07 | 86.17 to 86.17 | -0.11% |
| sg13g2_inv_2/ss/slew/A-Y/rise/between | 66.16 | 65.41 to 65.41 | +1.14% |
| sg13g2_inv_2/ff/delay/A-Y/fall | 720.26 | 720.42 to 720.42 | -0.02% |
| sg13g2_inv_2/ff/slew/A-Y/fall | 623.28 | 626.61 to 626.61 | -0.53% |
| sg13g2_inv_2/ff/delay/A-Y/fall/between | 33.71 | 34.20 to 34.20 | -1.41% |
| sg13g2_inv_2/ff/slew/A-Y/fall/between | 24.21 | 23.10 to 23.10 | +4.82% |
| sg13g2_inv_2/ff/delay/A-Y/rise | 126.38 | 126.93 to 126.93 | -0.43% |
| sg13g2_inv_2/ff/slew/A-Y/rise | 169.27 | 170.35 to 170.35 | -0.63% |
| sg13g2_inv_2/ff/delay/A-Y/rise/between | 527.35 | 528.62 to 528.62 | -0.24% |
| sg13g2_inv_2/ff/slew/A-Y/rise/between | 618.26 | 621.06 to 621.06 | -0.45% |
| sg13g2_buf_8/tt/delay/A-X/fall | 335.79 | 335.80 to 335.80 | -0.00% |
| sg13g2_buf_8/tt/slew/A-X/fall | 105.02 | 105.22 to 105.22 | -0.19% |
| sg13g2_buf_8/tt/delay/A-X/fall/between | 285.59 | 290.20 to 290.20 | -1.59% |
| sg13g2_buf_8/tt/slew/A-X/fall/between | 85.23 | 84.86 to 84.86 | +0.44% |
| sg13g2_buf_8/tt/delay/A-X/rise | 645.50 | 646.71 to 646.71 | -0.19% |
| sg13g2_buf_8/tt/slew/A-X/rise | 726.98 | 730.71 to 730.71 | -0.51% |
| sg13g2_buf_8/tt/delay/A-X/rise/between | 178.62 | 180.19 to 180.19 | -0.87% |
| sg13g2_buf_8/tt/slew/A-X/rise/between | 81.03 | 80.34 to 80.34 | +0.86% |
| sg13g2_buf_8/ss/delay/A-X/fall | 1259.48 | 1260.50 to 1260.50 | -0.08% |
| sg13g2_buf_8/ss/slew/A-X/fall | 1490.88 | 1496.08 to 1496.08 | -0.35% |
| sg13g2_buf_8/ss/delay/A-X/fall/between | 332.76 | 333.32 to 333.32 | -0.17% |
| sg13g2_buf_8/ss/slew/A-X/fall/between | 269.81 | 270.71 to 270.71 | -0.33% |
| sg13g2_buf_8/ss/delay/A-X/rise | 134.93 | 134.89 to 134.89 | +0.02% |
| sg13g2_buf_8/ss/slew/A-X/rise | 21.73 | 21.74 to 21.74 | -0.06% |
| sg13g2_buf_8/ss/delay/A-X/rise/between | 1272.02 | 1278.83 to 1278.83 | -0.53% |
| sg13g2_buf_8/ss/slew/A-X/rise/between | 1494.48 | 1503.61 to 1503.61 | -0.61% |
| sg13g2_buf_8/ff/delay/A-X/fall | 77.61 | 77.62 to 77.62 | -0.01% |
| sg13g2_buf_8/ff/slew/A-X/fall | 54.08 | 54.20 to 54.20 | -0.23% |
| sg13g2_buf_8/ff/delay/A-X/fall/between | 244.52 | 249.19 to 249.19 | -1.87% |
| sg13g2_buf_8/ff/slew/A-X/fall/between | 84.53 | 85.37 to 85.37 | -0.98% |
| sg13g2_buf_8/ff/delay/A-X/rise | 77.99 | 78.02 to 78.02 | -0.04% |
| sg13g2_buf_8/ff/slew/A-X/rise | 65.36 | 65.64 to 65.64 | -0.43% |
| sg13g2_buf_8/ff/delay/A-X/rise/between | 408.59 | 411.89 to 411.89 | -0.80% |
| sg13g2_buf_8/ff/slew/A-X/rise/between | 241.53 | 241.14 to 241.14 | +0.16% |
| sg13g2_nand2_2/tt/delay/A-Y/fall | 103.39 | 103.32 to 103.32 | +0.07% |
| sg13g2_nand2_2/tt/slew/A-Y/fall | 70.44 | 70.23 to 70.23 | +0.30% |
| sg13g2_nand2_2/tt/delay/A-Y/fall/between | 192.52 | 192.58 to 192.58 | -0.03% |
| sg13g2_nand2_2/tt/slew/A-Y/fall/between | 185.14 | 185.49 to 185.49 | -0.19% |
| sg13g2_nand2_2/tt/delay/A-Y/rise | 564.95 | 565.84 to 565.84 | -0.16% |
| sg13g2_nand2_2/tt/slew/A-Y/rise | 726.86 | 729.43 to 729.43 | -0.35% |
| sg13g2_nand2_2/tt/delay/A-Y/rise/between | 60.83 | 61.22 to 61.22 | -0.64% |
| sg13g2_nand2_2/tt/slew/A-Y/rise/between | 47.01 | 46.91 to 46.91 | +0.21% |
| sg13g2_nand2_2/tt/delay/B-Y/fall | 1299.49 | 1302.23 to 1302.23 | -0.21% |
| sg13g2_nand2_2/tt/slew/B-Y/fall | 1683.84 | 1691.04 to 1691.04 | -0.43% |
| sg13g2_nand2_2/tt/delay/B-Y/fall/between | 503.50 | 509.71 to 509.71 | -1.22% |
| sg13g2_nand2_2/tt/slew/B-Y/fall/between | 382.73 | 388.28 to 388.28 | -1.43% |
| sg13g2_nand2_2/tt/delay/B-Y/rise | 45.10 | 45.17 to 45.17 | -0.15% |
| sg13g2_nand2_2/tt/slew/B-Y/rise | 28.73 | 28.69 to 28.69 | +0.14% |
| sg13g2_nand2_2/tt/delay/B-Y/rise/between | 1055.93 | 1070.91 to 1070.91 | -1.40% |
| sg13g2_nand2_2/tt/slew/B-Y/rise/between | 791.44 | 788.46 to 788.46 | +0.38% |
| sg13g2_a21oi_1/tt/delay/A1-Y/fall | 256.14 | 256.00 to 256.00 | +0.06% |
| sg13g2_a21oi_1/tt/slew/A1-Y/fall | 177.41 | 177.98 to 177.98 | -0.32% |
| sg13g2_a21oi_1/tt/delay/A1-Y/fall/between | 1342.70 | 1366.48 to 1366.48 | -1.74% |
| sg13g2_a21oi_1/tt/slew/A1-Y/fall/between | 1003.55 | 992.91 to 992.91 | +1.07% |
| sg13g2_a21oi_1/tt/delay/A1-Y/rise | 2163.97 | 2169.23 to 2169.23 | -0.24% |
| sg13g2_a21oi_1/tt/slew/A1-Y/rise | 2423.68 | 2437.35 to 2437.35 | -0.56% |
| sg13g2_a21oi_1/tt/delay/A1-Y/rise/between | 364.17 | 364.91 to 364.91 | -0.20% |
| sg13g2_a21oi_1/tt/slew/A1-Y/rise/between | 437.19 | 438.92 to 438.92 | -0.39% |
| sg13g2_a21oi_1/tt/delay/A2-Y/fall | 367.59 | 367.17 to 367.17 | +0.11% |
| sg13g2_a21oi_1/tt/slew/A2-Y/fall | 252.36 | 253.40 to 253.40 | -0.41% |
| sg13g2_a21oi_1/tt/delay/A2-Y/fall/between | 341.20 | 341.49 to 341.49 | -0.09% |
| sg13g2_a21oi_1/tt/slew/A2-Y/fall/between | 307.82 | 306.37 to 306.37 | +0.47% |
| sg13g2_a21oi_1/tt/delay/A2-Y/rise | 1682.31 | 1685.22 to 1685.22 | -0.17% |
| sg13g2_a21oi_1/tt/slew/A2-Y/rise | 1541.04 | 1544.37 to 1544.37 | -0.22% |
| sg13g2_a21oi_1/tt/delay/A2-Y/rise/between | 958.21 | 959.12 to 959.12 | -0.09% |
| sg13g2_a21oi_1/tt/slew/A2-Y/rise/between | 1184.52 | 1186.54 to 1186.54 | -0.17% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/fall | 347.49 | 346.78 to 346.78 | +0.20% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/fall | 231.16 | 232.57 to 232.57 | -0.61% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/fall/between | 235.07 | 235.20 to 235.20 | -0.06% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/fall/between | 263.35 | 264.43 to 264.43 | -0.41% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/rise | 190.66 | 191.07 to 191.07 | -0.21% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/rise | 247.93 | 248.88 to 248.88 | -0.38% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/rise/between | 709.57 | 711.34 to 711.34 | -0.25% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/rise/between | 874.96 | 880.43 to 880.43 | -0.62% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/fall | 43.15 | 43.11 to 43.11 | +0.10% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/fall | 25.77 | 25.60 to 25.60 | +0.66% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/fall/between | 901.27 | 899.89 to 899.89 | +0.15% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/fall/between | 737.14 | 734.79 to 734.79 | +0.32% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/rise | 483.79 | 483.90 to 483.90 | -0.02% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/rise | 393.36 | 394.69 to 394.69 | -0.34% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/rise/between | 231.11 | 231.39 to 231.39 | -0.12% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/rise/between | 271.44 | 272.40 to 272.40 | -0.35% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/fall | 713.50 | 713.43 to 713.43 | +0.01% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/fall | 903.00 | 904.94 to 904.94 | -0.21% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/fall/between | 162.19 | 165.85 to 165.85 | -2.21% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/fall/between | 132.51 | 134.89 to 134.89 | -1.76% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise | 384.01 | 384.04 to 384.04 | -0.01% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/rise | 329.11 | 330.93 to 330.93 | -0.55% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise/between | 721.52 | 728.76 to 728.76 | -0.99% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/rise/between | 582.14 | 582.17 to 582.17 | -0.00% |
| sg13g2_a21oi_1/tt/delay/B1-Y/fall | 292.16 | 291.85 to 291.98 | +0.06% |
| sg13g2_a21oi_1/tt/slew/B1-Y/fall | 333.22 | 328.51 to 333.87 | +0.00% |
| sg13g2_a21oi_1/tt/delay/B1-Y/fall/between | 1044.52 | 1042.57 to 1043.29 | +0.12% |
| sg13g2_a21oi_1/tt/slew/B1-Y/fall/between | 777.43 | 767.35 to 773.11 | +0.56% |
| sg13g2_a21oi_1/tt/delay/B1-Y/rise | 90.34 | 64.80 to 90.45 | +0.00% |
| sg13g2_a21oi_1/tt/slew/B1-Y/rise | 63.10 | 50.83 to 62.70 | +0.64% |
| sg13g2_a21oi_1/tt/delay/B1-Y/rise/between | 721.52 | 634.48 to 728.76 | +0.00% |
| sg13g2_a21oi_1/tt/slew/B1-Y/rise/between | 582.14 | 501.65 to 582.17 | +0.00% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/fall | 239.46 | 239.46 to 239.46 | -0.00% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/fall | 52.58 | 52.37 to 52.37 | +0.41% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/fall/between | 505.62 | 512.56 to 512.56 | -1.35% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/fall/between | 150.97 | 151.27 to 151.27 | -0.20% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/rise | 937.47 | 938.56 to 938.56 | -0.12% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/rise | 1208.72 | 1216.39 to 1216.39 | -0.63% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/rise/between | 324.06 | 328.43 to 328.43 | -1.33% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/rise/between | 95.96 | 95.09 to 95.09 | +0.91% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/fall | 945.25 | 945.90 to 945.90 | -0.07% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/fall | 902.27 | 905.76 to 905.76 | -0.39% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/fall/between | 646.10 | 650.42 to 650.42 | -0.66% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/fall/between | 443.62 | 444.99 to 444.99 | -0.31% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/rise | 1004.35 | 1006.33 to 1006.33 | -0.20% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/rise | 1208.41 | 1216.67 to 1216.67 | -0.68% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/rise/between | 407.88 | 415.43 to 415.43 | -1.82% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/rise/between | 129.11 | 129.63 to 129.63 | -0.40% |
| sg13g2_mux2_1/tt/delay/A0-X/fall | 266.89 | 262.12 to 266.95 | +0.00% |
| sg13g2_mux2_1/tt/slew/A0-X/fall | 206.91 | 205.83 to 207.62 | +0.00% |
| sg13g2_mux2_1/tt/delay/A0-X/fall/between | 196.99 | 199.52 to 202.13 | -1.27% |
| sg13g2_mux2_1/tt/slew/A0-X/fall/between | 44.10 | 43.18 to 52.41 | +0.00% |
| sg13g2_mux2_1/tt/delay/A0-X/rise | 478.56 | 476.18 to 478.87 | +0.00% |
| sg13g2_mux2_1/tt/slew/A0-X/rise | 441.61 | 442.78 to 443.67 | -0.26% |
| sg13g2_mux2_1/tt/delay/A0-X/rise/between | 280.86 | 280.83 to 290.29 | +0.00% |
| sg13g2_mux2_1/tt/slew/A0-X/rise/between | 60.55 | 61.67 to 76.62 | -1.81% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/fall | 520.09 | 520.66 to 520.66 | -0.11% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/fall | 545.37 | 547.23 to 547.23 | -0.34% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/fall/between | 192.20 | 199.55 to 199.55 | -3.68% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/fall/between | 50.67 | 52.42 to 52.42 | -3.32% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/rise | 345.25 | 345.19 to 345.19 | +0.02% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/rise | 169.41 | 169.86 to 169.86 | -0.26% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/rise/between | 606.83 | 609.91 to 609.91 | -0.50% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/rise/between | 586.05 | 588.98 to 588.98 | -0.50% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/fall | 768.92 | 769.07 to 769.07 | -0.02% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/fall | 551.53 | 553.22 to 553.22 | -0.30% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/fall/between | 514.37 | 516.38 to 516.38 | -0.39% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/fall/between | 439.24 | 440.32 to 440.32 | -0.24% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/rise | 243.52 | 243.51 to 243.51 | +0.00% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/rise | 166.47 | 167.16 to 167.16 | -0.41% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/rise/between | 332.72 | 332.76 to 332.76 | -0.01% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/rise/between | 354.92 | 356.61 to 356.61 | -0.47% |
| sg13g2_mux2_1/tt/delay/A1-X/fall | 300.87 | 300.69 to 300.77 | +0.03% |
| sg13g2_mux2_1/tt/slew/A1-X/fall | 67.23 | 67.15 to 79.88 | +0.00% |
| sg13g2_mux2_1/tt/delay/A1-X/fall/between | 505.66 | 501.67 to 512.60 | +0.00% |
| sg13g2_mux2_1/tt/slew/A1-X/fall/between | 150.95 | 134.54 to 150.96 | +0.00% |
| sg13g2_mux2_1/tt/delay/A1-X/rise | 634.78 | 633.23 to 635.31 | +0.00% |
| sg13g2_mux2_1/tt/slew/A1-X/rise | 729.22 | 731.40 to 733.24 | -0.30% |
| sg13g2_mux2_1/tt/delay/A1-X/rise/between | 397.76 | 397.25 to 399.77 | +0.00% |
| sg13g2_mux2_1/tt/slew/A1-X/rise/between | 355.48 | 356.79 to 357.07 | -0.37% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/fall | 877.28 | 877.82 to 877.82 | -0.06% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/fall | 901.88 | 905.49 to 905.49 | -0.40% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/fall/between | 846.29 | 850.11 to 850.11 | -0.45% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/fall/between | 725.94 | 727.46 to 727.46 | -0.21% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/rise | 223.84 | 223.76 to 223.76 | +0.04% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/rise | 32.61 | 32.59 to 32.59 | +0.06% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/rise/between | 496.51 | 497.24 to 497.24 | -0.15% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/rise/between | 585.36 | 588.39 to 588.39 | -0.51% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/fall | 187.83 | 187.84 to 187.84 | -0.00% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/fall | 22.75 | 22.77 to 22.77 | -0.09% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/fall/between | 328.50 | 330.66 to 330.66 | -0.65% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/fall/between | 108.70 | 108.58 to 108.58 | +0.11% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/rise | 697.81 | 698.23 to 698.23 | -0.06% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/rise | 729.24 | 732.51 to 732.51 | -0.45% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/rise/between | 411.72 | 414.71 to 414.71 | -0.72% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/rise/between | 217.83 | 218.44 to 218.44 | -0.28% |
| sg13g2_mux2_1/tt/delay/S-X/fall | 634.62 | 614.35 to 634.66 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/fall | 545.85 | 547.77 to 547.91 | -0.35% |
| sg13g2_mux2_1/tt/delay/S-X/fall/between | 722.19 | 692.91 to 723.49 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/fall/between | 723.83 | 725.85 to 726.72 | -0.28% |
| sg13g2_mux2_1/tt/delay/S-X/rise | 384.05 | 358.58 to 384.02 | +0.01% |
| sg13g2_mux2_1/tt/slew/S-X/rise | 117.95 | 105.44 to 117.99 | +0.00% |
| sg13g2_mux2_1/tt/delay/S-X/rise/between | 847.62 | 824.48 to 849.45 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/rise/between | 968.98 | 974.06 to 974.47 | -0.52% |
| sg13g2_xor2_1/tt/delay/A-X@!B/fall | 290.22 | 290.26 to 290.26 | -0.01% |
| sg13g2_xor2_1/tt/slew/A-X@!B/fall | 205.92 | 206.45 to 206.45 | -0.26% |
| sg13g2_xor2_1/tt/delay/A-X@!B/fall/between | 544.61 | 545.88 to 545.88 | -0.23% |
| sg13g2_xor2_1/tt/slew/A-X@!B/fall/between | 286.89 | 286.75 to 286.75 | +0.05% |
| sg13g2_xor2_1/tt/delay/A-X@!B/rise | 352.24 | 352.30 to 352.30 | -0.02% |
| sg13g2_xor2_1/tt/slew/A-X@!B/rise | 335.67 | 336.63 to 336.63 | -0.29% |
| sg13g2_xor2_1/tt/delay/A-X@!B/rise/between | 1492.25 | 1495.80 to 1495.80 | -0.24% |
| sg13g2_xor2_1/tt/slew/A-X@!B/rise/between | 1944.97 | 1954.33 to 1954.33 | -0.48% |
| sg13g2_xor2_1/tt/delay/A-X@B/fall | 163.44 | 163.35 to 163.35 | +0.05% |
| sg13g2_xor2_1/tt/slew/A-X@B/fall | 101.32 | 101.28 to 101.28 | +0.04% |
| sg13g2_xor2_1/tt/delay/A-X@B/fall/between | 1815.42 | 1823.06 to 1823.06 | -0.42% |
| sg13g2_xor2_1/tt/slew/A-X@B/fall/between | 1432.28 | 1426.42 to 1426.42 | +0.41% |
| sg13g2_xor2_1/tt/delay/A-X@B/rise | 1190.75 | 1191.94 to 1191.94 | -0.10% |
| sg13g2_xor2_1/tt/slew/A-X@B/rise | 1474.43 | 1476.68 to 1476.68 | -0.15% |
| sg13g2_xor2_1/tt/delay/A-X@B/rise/between | 377.12 | 385.02 to 385.02 | -2.05% |
| sg13g2_xor2_1/tt/slew/A-X@B/rise/between | 285.02 | 288.85 to 288.85 | -1.32% |
| sg13g2_xor2_1/tt/delay/A-X/fall | 422.45 | 325.65 to 422.76 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall | 376.73 | 207.68 to 377.28 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/fall/between | 643.99 | 428.14 to 644.70 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall/between | 804.12 | 441.77 to 805.15 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/fall/bend1 | 121.35 | 91.67 to 121.40 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall/bend1 | 53.89 | 54.08 to 90.46 | -0.36% |
| sg13g2_xor2_1/tt/delay/A-X/fall/bend2 | 147.85 | 137.98 to 147.90 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall/bend2 | 85.43 | 85.65 to 151.20 | -0.25% |
| sg13g2_xor2_1/tt/delay/A-X/fall/bend3 | 201.84 | 182.89 to 201.88 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall/bend3 | 235.54 | 130.61 to 235.87 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/rise | 540.65 | 530.04 to 540.82 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/rise | 542.31 | 543.36 to 552.20 | -0.19% |
| sg13g2_xor2_1/tt/delay/A-X/rise/between | 408.10 | 297.05 to 411.74 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/rise/between | 90.21 | 91.63 to 288.69 | -1.55% |
| sg13g2_xor2_1/tt/delay/A-X/rise/bend1 | 493.50 | 472.72 to 493.39 | +0.02% |
| sg13g2_xor2_1/tt/slew/A-X/rise/bend1 | 145.01 | 145.55 to 422.35 | -0.37% |
| sg13g2_xor2_1/tt/delay/A-X/rise/bend2 | 636.99 | 557.18 to 636.43 | +0.09% |
| sg13g2_xor2_1/tt/slew/A-X/rise/bend2 | 533.84 | 222.43 to 536.82 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/rise/bend3 | 819.88 | 645.56 to 819.42 | +0.06% |
| sg13g2_xor2_1/tt/slew/A-X/rise/bend3 | 665.75 | 341.87 to 668.55 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X@!A/fall | 656.54 | 656.82 to 656.82 | -0.04% |
| sg13g2_xor2_1/tt/slew/B-X@!A/fall | 551.61 | 552.71 to 552.71 | -0.20% |
| sg13g2_xor2_1/tt/delay/B-X@!A/fall/between | 298.01 | 298.07 to 298.07 | -0.02% |
| sg13g2_xor2_1/tt/slew/B-X@!A/fall/between | 269.73 | 270.54 to 270.54 | -0.30% |
| sg13g2_xor2_1/tt/delay/B-X@!A/rise | 240.50 | 240.40 to 240.40 | +0.04% |
| sg13g2_xor2_1/tt/slew/B-X@!A/rise | 55.06 | 54.51 to 54.51 | +1.01% |
| sg13g2_xor2_1/tt/delay/B-X@!A/rise/between | 386.57 | 387.06 to 387.06 | -0.13% |
| sg13g2_xor2_1/tt/slew/B-X@!A/rise/between | 448.23 | 448.74 to 448.74 | -0.11% |
| sg13g2_xor2_1/tt/delay/B-X@A/fall | 256.08 | 255.92 to 255.92 | +0.06% |
| sg13g2_xor2_1/tt/slew/B-X@A/fall | 177.54 | 178.14 to 178.14 | -0.34% |
| sg13g2_xor2_1/tt/delay/B-X@A/fall/between | 1451.55 | 1450.44 to 1450.44 | +0.08% |
| sg13g2_xor2_1/tt/slew/B-X@A/fall/between | 1336.18 | 1330.61 to 1330.61 | +0.42% |
| sg13g2_xor2_1/tt/delay/B-X@A/rise | 419.08 | 419.23 to 419.23 | -0.03% |
| sg13g2_xor2_1/tt/slew/B-X@A/rise | 542.19 | 543.91 to 543.91 | -0.32% |
| sg13g2_xor2_1/tt/delay/B-X@A/rise/between | 882.86 | 888.99 to 888.99 | -0.69% |
| sg13g2_xor2_1/tt/slew/B-X@A/rise/between | 774.01 | 772.53 to 772.53 | +0.19% |
| sg13g2_xor2_1/tt/delay/B-X/fall | 483.45 | 336.70 to 482.95 | +0.10% |
| sg13g2_xor2_1/tt/slew/B-X/fall | 364.44 | 106.38 to 366.42 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/fall/between | 272.13 | 222.35 to 272.13 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/fall/between | 305.43 | 168.56 to 305.78 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/fall/bend1 | 112.20 | 86.37 to 112.25 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/fall/bend1 | 54.14 | 54.30 to 90.48 | -0.30% |
| sg13g2_xor2_1/tt/delay/B-X/fall/bend2 | 138.47 | 132.73 to 138.52 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/fall/bend2 | 85.63 | 85.91 to 151.21 | -0.33% |
| sg13g2_xor2_1/tt/delay/B-X/fall/bend3 | 196.65 | 173.33 to 196.65 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/fall/bend3 | 235.54 | 130.74 to 235.85 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/rise | 240.50 | 143.67 to 240.40 | +0.04% |
| sg13g2_xor2_1/tt/slew/B-X/rise | 55.06 | 54.51 to 137.13 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/rise/between | 620.40 | 504.19 to 633.38 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/rise/between | 509.15 | 282.44 to 517.44 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/rise/bend1 | 440.18 | 437.75 to 440.12 | +0.01% |
| sg13g2_xor2_1/tt/slew/B-X/rise/bend1 | 152.69 | 153.27 to 419.79 | -0.38% |
| sg13g2_xor2_1/tt/delay/B-X/rise/bend2 | 609.91 | 505.00 to 609.33 | +0.09% |
| sg13g2_xor2_1/tt/slew/B-X/rise/bend2 | 529.09 | 228.81 to 531.27 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/rise/bend3 | 798.27 | 593.68 to 797.80 | +0.06% |
| sg13g2_xor2_1/tt/slew/B-X/rise/bend3 | 660.32 | 346.95 to 664.29 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X@!B/fall | 818.49 | 818.60 to 818.60 | -0.01% |
| sg13g2_xor2_1/ss/slew/A-X@!B/fall | 558.17 | 559.15 to 559.15 | -0.18% |
| sg13g2_xor2_1/ss/delay/A-X@!B/fall/between | 394.10 | 400.01 to 400.01 | -1.48% |
| sg13g2_xor2_1/ss/slew/A-X@!B/fall/between | 94.09 | 94.21 to 94.21 | -0.13% |
| sg13g2_xor2_1/ss/delay/A-X@!B/rise | 1938.92 | 1941.10 to 1941.10 | -0.11% |
| sg13g2_xor2_1/ss/slew/A-X@!B/rise | 2272.47 | 2283.44 to 2283.44 | -0.48% |
| sg13g2_xor2_1/ss/delay/A-X@!B/rise/between | 626.95 | 627.82 to 627.82 | -0.14% |
| sg13g2_xor2_1/ss/slew/A-X@!B/rise/between | 681.50 | 683.51 to 683.51 | -0.29% |
| sg13g2_xor2_1/ss/delay/A-X@B/fall | 751.53 | 751.96 to 751.96 | -0.06% |
| sg13g2_xor2_1/ss/slew/A-X@B/fall | 623.99 | 625.03 to 625.03 | -0.17% |
| sg13g2_xor2_1/ss/delay/A-X@B/fall/between | 1471.43 | 1481.91 to 1481.91 | -0.71% |
| sg13g2_xor2_1/ss/slew/A-X@B/fall/between | 994.77 | 993.35 to 993.35 | +0.14% |
| sg13g2_xor2_1/ss/delay/A-X@B/rise | 3015.89 | 3018.88 to 3018.88 | -0.10% |
| sg13g2_xor2_1/ss/slew/A-X@B/rise | 3777.95 | 3790.12 to 3790.12 | -0.32% |
| sg13g2_xor2_1/ss/delay/A-X@B/rise/between | 910.06 | 910.67 to 910.67 | -0.07% |
| sg13g2_xor2_1/ss/slew/A-X@B/rise/between | 1124.07 | 1125.82 to 1125.82 | -0.16% |
| sg13g2_xor2_1/ss/delay/A-X/fall | 192.73 | 127.59 to 192.73 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall | 35.42 | 35.46 to 56.05 | -0.10% |
| sg13g2_xor2_1/ss/delay/A-X/fall/between | 255.48 | 233.46 to 256.16 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall/between | 113.95 | 113.91 to 199.05 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X/fall/bend1 | 188.63 | 146.96 to 188.70 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall/bend1 | 87.57 | 87.88 to 148.93 | -0.36% |
| sg13g2_xor2_1/ss/delay/A-X/fall/bend2 | 232.16 | 223.84 to 232.21 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall/bend2 | 140.08 | 140.43 to 249.23 | -0.25% |
| sg13g2_xor2_1/ss/delay/A-X/fall/bend3 | 329.96 | 290.31 to 330.00 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall/bend3 | 388.39 | 215.46 to 388.99 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X/rise | 578.75 | 499.45 to 578.59 | +0.03% |
| sg13g2_xor2_1/ss/slew/A-X/rise | 143.98 | 144.53 to 366.20 | -0.38% |
| sg13g2_xor2_1/ss/delay/A-X/rise/between | 2370.92 | 2340.75 to 2376.60 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/rise/between | 3017.61 | 3031.38 to 3036.95 | -0.45% |
| sg13g2_xor2_1/ss/delay/A-X/rise/bend1 | 706.35 | 692.52 to 706.26 | +0.01% |
| sg13g2_xor2_1/ss/slew/A-X/rise/bend1 | 210.11 | 210.93 to 527.52 | -0.38% |
| sg13g2_xor2_1/ss/delay/A-X/rise/bend2 | 911.85 | 806.19 to 911.03 | +0.09% |
| sg13g2_xor2_1/ss/slew/A-X/rise/bend2 | 668.00 | 337.85 to 671.36 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X/rise/bend3 | 1151.25 | 946.21 to 1150.64 | +0.05% |
| sg13g2_xor2_1/ss/slew/A-X/rise/bend3 | 840.25 | 527.68 to 845.64 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X@!A/fall | 304.19 | 304.20 to 304.20 | -0.00% |
| sg13g2_xor2_1/ss/slew/B-X@!A/fall | 215.04 | 215.74 to 215.74 | -0.32% |
| sg13g2_xor2_1/ss/delay/B-X@!A/fall/between | 468.66 | 472.85 to 472.85 | -0.89% |
| sg13g2_xor2_1/ss/slew/B-X@!A/fall/between | 281.18 | 281.82 to 281.82 | -0.23% |
| sg13g2_xor2_1/ss/delay/B-X@!A/rise | 567.61 | 567.66 to 567.66 | -0.01% |
| sg13g2_xor2_1/ss/slew/B-X@!A/rise | 534.80 | 535.60 to 535.60 | -0.15% |
| sg13g2_xor2_1/ss/delay/B-X@!A/rise/between | 595.26 | 596.95 to 596.95 | -0.28% |
| sg13g2_xor2_1/ss/slew/B-X@!A/rise/between | 433.83 | 434.17 to 434.17 | -0.08% |
| sg13g2_xor2_1/ss/delay/B-X@A/fall | 161.15 | 161.04 to 161.04 | +0.07% |
| sg13g2_xor2_1/ss/slew/B-X@A/fall | 104.83 | 105.04 to 105.04 | -0.20% |
| sg13g2_xor2_1/ss/delay/B-X@A/fall/between | 360.24 | 365.96 to 365.96 | -1.56% |
| sg13g2_xor2_1/ss/slew/B-X@A/fall/between | 245.09 | 241.76 to 241.76 | +1.38% |
| sg13g2_xor2_1/ss/delay/B-X@A/rise | 1267.71 | 1269.00 to 1269.00 | -0.10% |
| sg13g2_xor2_1/ss/slew/B-X@A/rise | 1378.40 | 1381.99 to 1381.99 | -0.26% |
| sg13g2_xor2_1/ss/delay/B-X@A/rise/between | 866.75 | 868.42 to 868.42 | -0.19% |
| sg13g2_xor2_1/ss/slew/B-X@A/rise/between | 1109.96 | 1113.23 to 1113.23 | -0.29% |
| sg13g2_xor2_1/ss/delay/B-X/fall | 202.96 | 169.20 to 202.99 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall | 87.96 | 88.25 to 148.79 | -0.32% |
| sg13g2_xor2_1/ss/delay/B-X/fall/between | 329.46 | 292.36 to 333.35 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall/between | 71.07 | 71.37 to 200.88 | -0.41% |
| sg13g2_xor2_1/ss/delay/B-X/fall/bend1 | 175.62 | 138.93 to 175.72 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall/bend1 | 87.93 | 88.27 to 148.84 | -0.38% |
| sg13g2_xor2_1/ss/delay/B-X/fall/bend2 | 218.72 | 215.88 to 218.80 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall/bend2 | 140.37 | 140.81 to 249.22 | -0.32% |
| sg13g2_xor2_1/ss/delay/B-X/fall/bend3 | 322.05 | 276.60 to 322.05 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall/bend3 | 388.39 | 215.64 to 389.00 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/rise | 1139.57 | 1107.54 to 1140.10 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/rise | 1392.55 | 1382.72 to 1394.99 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/rise/between | 283.36 | 235.59 to 286.82 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/rise/between | 96.50 | 94.77 to 131.05 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/rise/bend1 | 515.00 | 291.90 to 514.70 | +0.06% |
| sg13g2_xor2_1/ss/slew/B-X/rise/bend1 | 111.06 | 111.47 to 325.93 | -0.36% |
| sg13g2_xor2_1/ss/delay/B-X/rise/bend2 | 586.99 | 500.25 to 586.77 | +0.04% |
| sg13g2_xor2_1/ss/slew/B-X/rise/bend2 | 164.16 | 164.83 to 433.70 | -0.40% |
| sg13g2_xor2_1/ss/delay/B-X/rise/bend3 | 650.61 | 640.80 to 649.80 | +0.12% |
| sg13g2_xor2_1/ss/slew/B-X/rise/bend3 | 518.14 | 219.00 to 519.83 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X@!B/fall | 349.98 | 350.45 to 350.45 | -0.14% |
| sg13g2_xor2_1/ff/slew/A-X@!B/fall | 374.38 | 375.63 to 375.63 | -0.33% |
| sg13g2_xor2_1/ff/delay/A-X@!B/fall/between | 450.44 | 451.57 to 451.57 | -0.25% |
| sg13g2_xor2_1/ff/slew/A-X@!B/fall/between | 319.82 | 320.33 to 320.33 | -0.16% |
| sg13g2_xor2_1/ff/delay/A-X@!B/rise | 166.93 | 166.72 to 166.72 | +0.12% |
| sg13g2_xor2_1/ff/slew/A-X@!B/rise | 78.73 | 78.68 to 78.68 | +0.06% |
| sg13g2_xor2_1/ff/delay/A-X@!B/rise/between | 420.78 | 421.94 to 421.94 | -0.28% |
| sg13g2_xor2_1/ff/slew/A-X@!B/rise/between | 455.85 | 457.15 to 457.15 | -0.28% |
| sg13g2_xor2_1/ff/delay/A-X@B/fall | 313.18 | 313.44 to 313.44 | -0.08% |
| sg13g2_xor2_1/ff/slew/A-X@B/fall | 272.99 | 273.47 to 273.47 | -0.17% |
| sg13g2_xor2_1/ff/delay/A-X@B/fall/between | 776.31 | 776.87 to 776.87 | -0.07% |
| sg13g2_xor2_1/ff/slew/A-X@B/fall/between | 928.00 | 929.07 to 929.07 | -0.12% |
| sg13g2_xor2_1/ff/delay/A-X@B/rise | 222.37 | 222.57 to 222.57 | -0.09% |
| sg13g2_xor2_1/ff/slew/A-X@B/rise | 221.90 | 222.08 to 222.08 | -0.08% |
| sg13g2_xor2_1/ff/delay/A-X@B/rise/between | 346.68 | 350.15 to 350.15 | -0.99% |
| sg13g2_xor2_1/ff/slew/A-X@B/rise/between | 355.50 | 359.59 to 359.59 | -1.14% |
| sg13g2_xor2_1/ff/delay/A-X/fall | 175.35 | 173.41 to 175.17 | +0.10% |
| sg13g2_xor2_1/ff/slew/A-X/fall | 182.23 | 48.15 to 182.54 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/fall/between | 331.04 | 218.16 to 336.95 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall/between | 254.89 | 88.00 to 258.58 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/fall/bend1 | 80.44 | 64.91 to 80.47 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall/bend1 | 36.37 | 36.47 to 63.92 | -0.27% |
| sg13g2_xor2_1/ff/delay/A-X/fall/bend2 | 98.15 | 96.65 to 98.18 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall/bend2 | 57.99 | 58.14 to 106.52 | -0.26% |
| sg13g2_xor2_1/ff/delay/A-X/fall/bend3 | 140.39 | 121.55 to 140.44 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall/bend3 | 165.58 | 88.94 to 165.78 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/rise | 162.47 | 98.63 to 162.40 | +0.04% |
| sg13g2_xor2_1/ff/slew/A-X/rise | 34.26 | 34.33 to 95.71 | -0.20% |
| sg13g2_xor2_1/ff/delay/A-X/rise/between | 297.05 | 290.75 to 297.38 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/rise/between | 288.70 | 280.32 to 290.17 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/rise/bend1 | 215.93 | 121.06 to 215.80 | +0.06% |
| sg13g2_xor2_1/ff/slew/A-X/rise/bend1 | 43.77 | 43.70 to 144.82 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/rise/bend2 | 266.62 | 241.01 to 266.50 | +0.05% |
| sg13g2_xor2_1/ff/slew/A-X/rise/bend2 | 89.03 | 89.10 to 232.60 | -0.08% |
| sg13g2_xor2_1/ff/delay/A-X/rise/bend3 | 327.58 | 306.47 to 327.38 | +0.06% |
| sg13g2_xor2_1/ff/slew/A-X/rise/bend3 | 297.56 | 140.03 to 298.63 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X@!A/fall | 422.95 | 423.06 to 423.06 | -0.03% |
| sg13g2_xor2_1/ff/slew/B-X@!A/fall | 377.22 | 377.98 to 377.98 | -0.20% |
| sg13g2_xor2_1/ff/delay/B-X@!A/fall/between | 89.55 | 89.59 to 89.59 | -0.04% |
| sg13g2_xor2_1/ff/slew/B-X@!A/fall/between | 47.35 | 47.45 to 47.45 | -0.20% |
| sg13g2_xor2_1/ff/delay/B-X@!A/rise | 84.06 | 84.00 to 84.00 | +0.07% |
| sg13g2_xor2_1/ff/slew/B-X@!A/rise | 39.94 | 39.85 to 39.85 | +0.22% |
| sg13g2_xor2_1/ff/delay/B-X@!A/rise/between | 117.06 | 117.52 to 117.52 | -0.39% |
| sg13g2_xor2_1/ff/slew/B-X@!A/rise/between | 112.07 | 112.24 to 112.24 | -0.15% |
| sg13g2_xor2_1/ff/delay/B-X@A/fall | 331.10 | 330.65 to 330.65 | +0.14% |
| sg13g2_xor2_1/ff/slew/B-X@A/fall | 309.33 | 310.25 to 310.25 | -0.30% |
| sg13g2_xor2_1/ff/delay/B-X@A/fall/between | 1484.52 | 1499.01 to 1499.01 | -0.97% |
| sg13g2_xor2_1/ff/slew/B-X@A/fall/between | 1175.34 | 1173.90 to 1173.90 | +0.12% |
| sg13g2_xor2_1/ff/delay/B-X@A/rise | 216.41 | 216.59 to 216.59 | -0.08% |
| sg13g2_xor2_1/ff/slew/B-X@A/rise | 215.74 | 216.05 to 216.05 | -0.14% |
| sg13g2_xor2_1/ff/delay/B-X@A/rise/between | 557.41 | 558.24 to 558.24 | -0.15% |
| sg13g2_xor2_1/ff/slew/B-X@A/rise/between | 749.60 | 751.95 to 751.95 | -0.31% |
| sg13g2_xor2_1/ff/delay/B-X/fall | 921.47 | 541.56 to 921.87 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall | 1155.52 | 621.52 to 1156.42 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/fall/between | 183.58 | 175.52 to 184.31 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall/between | 139.47 | 46.21 to 162.58 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/fall/bend1 | 64.45 | 44.96 to 64.47 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall/bend1 | 25.77 | 25.87 to 42.66 | -0.42% |
| sg13g2_xor2_1/ff/delay/B-X/fall/bend2 | 74.25 | 61.23 to 74.27 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall/bend2 | 36.53 | 36.66 to 63.97 | -0.37% |
| sg13g2_xor2_1/ff/delay/B-X/fall/bend3 | 93.03 | 91.83 to 93.03 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall/bend3 | 106.35 | 58.37 to 106.53 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise | 749.03 | 580.04 to 750.17 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/rise | 676.56 | 570.92 to 680.93 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise/between | 293.97 | 275.02 to 289.26 | +1.63% |
| sg13g2_xor2_1/ff/slew/B-X/rise/between | 213.58 | 121.41 to 298.16 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise/bend1 | 270.41 | 249.50 to 270.37 | +0.02% |
| sg13g2_xor2_1/ff/slew/B-X/rise/bend1 | 102.83 | 102.83 to 290.41 | -0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise/bend2 | 358.16 | 312.42 to 357.76 | +0.11% |
| sg13g2_xor2_1/ff/slew/B-X/rise/bend2 | 364.37 | 150.27 to 366.23 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise/bend3 | 478.74 | 368.34 to 478.33 | +0.09% |
| sg13g2_xor2_1/ff/slew/B-X/rise/bend3 | 452.93 | 224.23 to 455.47 | +0.00% |

| item | result |
|---|---|
| sg13g2_inv_2/tt/capacitance/A | capacitance is 6.718 fF; charge over swing in ngspice is 6.718 to 6.719 fF |
| sg13g2_inv_2/ss/capacitance/A | capacitance is 6.335 fF; charge over swing in ngspice is 6.333 to 6.335 fF |
| sg13g2_inv_2/ff/capacitance/A | capacitance is 7.129 fF; charge over swing in ngspice is 7.127 to 7.129 fF |
| sg13g2_buf_8/tt/capacitance/A | capacitance is 9.69 fF; charge over swing in ngspice is 9.686 fF |
| sg13g2_buf_8/ss/capacitance/A | capacitance is 9.114 fF; charge over swing in ngspice is 9.11 to 9.111 fF |
| sg13g2_buf_8/ff/capacitance/A | capacitance is 10.31 fF; charge over swing in ngspice is 10.3 fF |
| sg13g2_nand2_2/tt/capacitance/A | capacitance is 6.642 fF; charge over swing in ngspice is 4.046 to 6.642 fF |
| sg13g2_nand2_2/tt/capacitance/B | capacitance is 6.486 fF; charge over swing in ngspice is 5.001 to 6.551 fF |
| sg13g2_a21oi_1/tt/capacitance/A1 | capacitance is 3.626 fF; charge over swing in ngspice is 2.255 to 3.671 fF |
| sg13g2_a21oi_1/tt/capacitance/A2 | capacitance is 3.527 fF; charge over swing in ngspice is 2.78 to 3.533 fF |
| sg13g2_a21oi_1/tt/capacitance/B1 | capacitance is 3.749 fF; charge over swing in ngspice is 2.062 to 3.748 fF |
| sg13g2_mux2_1/tt/capacitance/A0 | capacitance is 3.524 fF; charge over swing in ngspice is 2.095 to 3.523 fF |
| sg13g2_mux2_1/tt/capacitance/A1 | capacitance is 3.524 fF; charge over swing in ngspice is 1.986 to 3.523 fF |
| sg13g2_mux2_1/tt/capacitance/S | capacitance is 6.119 fF; charge over swing in ngspice is 5.393 to 6.123 fF |
| sg13g2_xor2_1/tt/capacitance/A | capacitance is 5.854 fF; charge over swing in ngspice is 5.806 to 5.811 fF |
| sg13g2_xor2_1/tt/capacitance/B | capacitance is 5.346 fF; charge over swing in ngspice is 5.047 to 5.362 fF |
| sg13g2_xor2_1/ss/capacitance/A | capacitance is 5.503 fF; charge over swing in ngspice is 5.458 to 5.551 fF |
| sg13g2_xor2_1/ss/capacitance/B | capacitance is 5.075 fF; charge over swing in ngspice is 4.663 to 4.793 fF |
| sg13g2_xor2_1/ff/capacitance/A | capacitance is 6.234 fF; charge over swing in ngspice is 6.193 to 6.288 fF |
| sg13g2_xor2_1/ff/capacitance/B | capacitance is 5.631 fF; charge over swing in ngspice is 5.18 to 5.6 fF |
