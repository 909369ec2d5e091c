# Sign-off figures

Written by tools/signoff_report.tcl from the report.json of make corners in the work tree on 1e6601e, 2026-12-21.
The verdict of that run was SIGNOFF PASS.

- kit_median_error_tt_extracted_pct: 2.95
- kit_median_error_ss_extracted_pct: 2.26
- kit_median_error_ff_extracted_pct: 3.19

| cell | median error against the kit's ff tables | entries |
|---|---:|---:|
| sg13g2_a21oi_1 | 4.93% | 2288 |
| sg13g2_buf_8 | 4.90% | 256 |
| sg13g2_inv_2 | 7.43% | 396 |
| sg13g2_mux2_1 | 1.84% | 2400 |
| sg13g2_nand2_2 | 5.97% | 792 |
| sg13g2_xor2_1 | 2.69% | 2052 |

| cell | median error against the kit's ss tables | entries |
|---|---:|---:|
| sg13g2_a21oi_1 | 3.70% | 1908 |
| sg13g2_buf_8 | 3.40% | 256 |
| sg13g2_inv_2 | 4.93% | 320 |
| sg13g2_mux2_1 | 1.09% | 1932 |
| sg13g2_nand2_2 | 3.97% | 688 |
| sg13g2_xor2_1 | 1.88% | 1944 |

| cell | median error against the kit's tt tables | entries |
|---|---:|---:|
| sg13g2_a21oi_1 | 4.83% | 2212 |
| sg13g2_buf_8 | 4.69% | 256 |
| sg13g2_inv_2 | 6.68% | 320 |
| sg13g2_mux2_1 | 1.43% | 2124 |
| sg13g2_nand2_2 | 4.96% | 608 |
| sg13g2_xor2_1 | 2.26% | 1836 |

| item | table (ps) | ngspice (ps) | error |
|---|---:|---:|---:|
| sg13g2_inv_2/tt/delay/A-Y/fall | 33.05 | 32.99 to 32.99 | +0.19% |
| sg13g2_inv_2/tt/slew/A-Y/fall | 21.95 | 22.04 to 22.04 | -0.38% |
| sg13g2_inv_2/tt/delay/A-Y/fall/between | 185.60 | 188.59 to 188.59 | -1.59% |
| sg13g2_inv_2/tt/slew/A-Y/fall/between | 123.73 | 121.96 to 121.96 | +1.45% |
| sg13g2_inv_2/tt/delay/A-Y/rise | 195.05 | 195.52 to 195.52 | -0.24% |
| sg13g2_inv_2/tt/slew/A-Y/rise | 264.95 | 266.49 to 266.49 | -0.58% |
| sg13g2_inv_2/tt/delay/A-Y/rise/between | 279.81 | 280.40 to 280.40 | -0.21% |
| sg13g2_inv_2/tt/slew/A-Y/rise/between | 351.28 | 353.35 to 353.35 | -0.58% |
| sg13g2_inv_2/ss/delay/A-Y/fall | 1192.75 | 1195.74 to 1195.74 | -0.25% |
| sg13g2_inv_2/ss/slew/A-Y/fall | 1484.35 | 1490.69 to 1490.69 | -0.43% |
| sg13g2_inv_2/ss/delay/A-Y/fall/between | 210.87 | 219.24 to 219.24 | -3.82% |
| sg13g2_inv_2/ss/slew/A-Y/fall/between | 235.07 | 242.51 to 242.51 | -3.07% |
| sg13g2_inv_2/ss/delay/A-Y/rise | 1386.79 | 1393.17 to 1393.17 | -0.46% |
| sg13g2_inv_2/ss/slew/A-Y/rise | 1862.35 | 1872.61 to 1872.61 | -0.55% |
| sg13g2_inv_2/ss/delay/A-Y/rise/between | 106.48 | 106.61 to 106.61 | -0.12% |
| sg13g2_inv_2/ss/slew/A-Y/rise/between | 118.58 | 118.99 to 118.99 | -0.34% |
| sg13g2_inv_2/ff/delay/A-Y/fall | 720.12 | 719.90 to 719.90 | +0.03% |
| sg13g2_inv_2/ff/slew/A-Y/fall | 623.85 | 626.80 to 626.80 | -0.47% |
| sg13g2_inv_2/ff/delay/A-Y/fall/between | 33.66 | 34.13 to 34.13 | -1.38% |
| sg13g2_inv_2/ff/slew/A-Y/fall/between | 24.77 | 23.68 to 23.68 | +4.61% |
| sg13g2_inv_2/ff/delay/A-Y/rise | 126.25 | 126.50 to 126.50 | -0.20% |
| sg13g2_inv_2/ff/slew/A-Y/rise | 169.80 | 170.77 to 170.77 | -0.57% |
| sg13g2_inv_2/ff/delay/A-Y/rise/between | 527.25 | 527.65 to 527.65 | -0.07% |
| sg13g2_inv_2/ff/slew/A-Y/rise/between | 618.80 | 621.53 to 621.53 | -0.44% |
| sg13g2_buf_8/tt/delay/A-X/fall | 336.90 | 336.94 to 336.94 | -0.01% |
| sg13g2_buf_8/tt/slew/A-X/fall | 109.04 | 109.29 to 109.29 | -0.24% |
| sg13g2_buf_8/tt/delay/A-X/fall/between | 286.47 | 291.13 to 291.13 | -1.60% |
| sg13g2_buf_8/tt/slew/A-X/fall/between | 88.76 | 88.46 to 88.46 | +0.34% |
| sg13g2_buf_8/tt/delay/A-X/rise | 647.59 | 648.18 to 648.18 | -0.09% |
| sg13g2_buf_8/tt/slew/A-X/rise | 728.35 | 731.76 to 731.76 | -0.47% |
| sg13g2_buf_8/tt/delay/A-X/rise/between | 180.66 | 182.25 to 182.25 | -0.87% |
| sg13g2_buf_8/tt/slew/A-X/rise/between | 82.38 | 81.77 to 81.77 | +0.75% |
| sg13g2_buf_8/ss/delay/A-X/fall | 1262.82 | 1265.08 to 1265.08 | -0.18% |
| sg13g2_buf_8/ss/slew/A-X/fall | 1493.71 | 1499.58 to 1499.58 | -0.39% |
| sg13g2_buf_8/ss/delay/A-X/fall/between | 336.02 | 336.65 to 336.65 | -0.19% |
| sg13g2_buf_8/ss/slew/A-X/fall/between | 272.72 | 273.57 to 273.57 | -0.31% |
| sg13g2_buf_8/ss/delay/A-X/rise | 140.60 | 140.54 to 140.54 | +0.04% |
| sg13g2_buf_8/ss/slew/A-X/rise | 24.04 | 24.04 to 24.04 | +0.02% |
| sg13g2_buf_8/ss/delay/A-X/rise/between | 1278.32 | 1286.89 to 1286.89 | -0.67% |
| sg13g2_buf_8/ss/slew/A-X/rise/between | 1496.83 | 1508.21 to 1508.21 | -0.76% |
| sg13g2_buf_8/ff/delay/A-X/fall | 77.17 | 77.18 to 77.18 | -0.01% |
| sg13g2_buf_8/ff/slew/A-X/fall | 55.07 | 55.28 to 55.28 | -0.40% |
| sg13g2_buf_8/ff/delay/A-X/fall/between | 241.69 | 246.24 to 246.24 | -1.85% |
| sg13g2_buf_8/ff/slew/A-X/fall/between | 87.93 | 88.89 to 88.89 | -1.07% |
| sg13g2_buf_8/ff/delay/A-X/rise | 78.23 | 78.28 to 78.28 | -0.07% |
| sg13g2_buf_8/ff/slew/A-X/rise | 66.17 | 66.59 to 66.59 | -0.64% |
| sg13g2_buf_8/ff/delay/A-X/rise/between | 408.12 | 411.44 to 411.44 | -0.81% |
| sg13g2_buf_8/ff/slew/A-X/rise/between | 242.65 | 242.70 to 242.70 | -0.02% |
| sg13g2_nand2_2/tt/delay/A-Y/fall | 152.69 | 152.64 to 152.64 | +0.03% |
| sg13g2_nand2_2/tt/slew/A-Y/fall | 143.10 | 143.73 to 143.73 | -0.43% |
| sg13g2_nand2_2/tt/delay/A-Y/fall/between | 264.77 | 264.92 to 264.92 | -0.05% |
| sg13g2_nand2_2/tt/slew/A-Y/fall/between | 302.01 | 303.36 to 303.36 | -0.44% |
| sg13g2_nand2_2/tt/delay/A-Y/rise | 269.87 | 269.63 to 269.63 | +0.09% |
| sg13g2_nand2_2/tt/slew/A-Y/rise | 267.10 | 268.63 to 268.63 | -0.57% |
| sg13g2_nand2_2/tt/delay/A-Y/rise/between | 68.23 | 68.70 to 68.70 | -0.68% |
| sg13g2_nand2_2/tt/slew/A-Y/rise/between | 50.40 | 49.77 to 49.77 | +1.28% |
| sg13g2_nand2_2/tt/delay/B-Y/fall | 78.85 | 78.92 to 78.92 | -0.08% |
| sg13g2_nand2_2/tt/slew/B-Y/fall | 79.20 | 79.57 to 79.57 | -0.46% |
| sg13g2_nand2_2/tt/delay/B-Y/fall/between | 477.78 | 478.71 to 478.71 | -0.19% |
| sg13g2_nand2_2/tt/slew/B-Y/fall/between | 494.81 | 496.02 to 496.02 | -0.24% |
| sg13g2_nand2_2/tt/delay/B-Y/rise | 288.18 | 288.02 to 288.02 | +0.06% |
| sg13g2_nand2_2/tt/slew/B-Y/rise | 268.87 | 270.35 to 270.35 | -0.55% |
| sg13g2_nand2_2/tt/delay/B-Y/rise/between | 393.32 | 403.03 to 403.03 | -2.41% |
| sg13g2_nand2_2/tt/slew/B-Y/rise/between | 311.89 | 319.20 to 319.20 | -2.29% |
| sg13g2_nand2_2/ss/delay/A-Y/fall | 186.35 | 185.96 to 185.96 | +0.21% |
| sg13g2_nand2_2/ss/slew/A-Y/fall | 135.10 | 135.75 to 135.75 | -0.48% |
| sg13g2_nand2_2/ss/delay/A-Y/fall/between | 366.58 | 371.01 to 371.01 | -1.20% |
| sg13g2_nand2_2/ss/slew/A-Y/fall/between | 253.45 | 254.51 to 254.51 | -0.42% |
| sg13g2_nand2_2/ss/delay/A-Y/rise | 144.31 | 144.48 to 144.48 | -0.12% |
| sg13g2_nand2_2/ss/slew/A-Y/rise | 158.43 | 159.22 to 159.22 | -0.50% |
| sg13g2_nand2_2/ss/delay/A-Y/rise/between | 296.90 | 304.89 to 304.89 | -2.62% |
| sg13g2_nand2_2/ss/slew/A-Y/rise/between | 245.38 | 251.68 to 251.68 | -2.50% |
| sg13g2_nand2_2/ss/delay/B-Y/fall | 794.43 | 795.93 to 795.93 | -0.19% |
| sg13g2_nand2_2/ss/slew/B-Y/fall | 1014.79 | 1019.60 to 1019.60 | -0.47% |
| sg13g2_nand2_2/ss/delay/B-Y/fall/between | 1231.69 | 1233.44 to 1233.44 | -0.14% |
| sg13g2_nand2_2/ss/slew/B-Y/fall/between | 1346.06 | 1351.37 to 1351.37 | -0.39% |
| sg13g2_nand2_2/ss/delay/B-Y/rise | 237.69 | 237.54 to 237.54 | +0.06% |
| sg13g2_nand2_2/ss/slew/B-Y/rise | 175.97 | 176.92 to 176.92 | -0.54% |
| sg13g2_nand2_2/ss/delay/B-Y/rise/between | 133.11 | 133.16 to 133.16 | -0.03% |
| sg13g2_nand2_2/ss/slew/B-Y/rise/between | 128.38 | 128.34 to 128.34 | +0.02% |
| sg13g2_nand2_2/ff/delay/A-Y/fall | 58.84 | 58.87 to 58.87 | -0.05% |
| sg13g2_nand2_2/ff/slew/A-Y/fall | 52.16 | 51.83 to 51.83 | +0.62% |
| sg13g2_nand2_2/ff/delay/A-Y/fall/between | 42.41 | 42.84 to 42.84 | -1.02% |
| sg13g2_nand2_2/ff/slew/A-Y/fall/between | 30.34 | 30.66 to 30.66 | -1.04% |
| sg13g2_nand2_2/ff/delay/A-Y/rise | 15.91 | 15.91 to 15.91 | -0.02% |
| sg13g2_nand2_2/ff/slew/A-Y/rise | 9.97 | 10.00 to 10.00 | -0.36% |
| sg13g2_nand2_2/ff/delay/A-Y/rise/between | 129.06 | 129.32 to 129.32 | -0.20% |
| sg13g2_nand2_2/ff/slew/A-Y/rise/between | 138.87 | 139.15 to 139.15 | -0.20% |
| sg13g2_nand2_2/ff/delay/B-Y/fall | 101.59 | 101.71 to 101.71 | -0.11% |
| sg13g2_nand2_2/ff/slew/B-Y/fall | 100.21 | 100.57 to 100.57 | -0.36% |
| sg13g2_nand2_2/ff/delay/B-Y/fall/between | 716.30 | 718.40 to 718.40 | -0.29% |
| sg13g2_nand2_2/ff/slew/B-Y/fall/between | 945.94 | 951.25 to 951.25 | -0.56% |
| sg13g2_nand2_2/ff/delay/B-Y/rise | 619.24 | 619.00 to 619.00 | +0.04% |
| sg13g2_nand2_2/ff/slew/B-Y/rise | 515.76 | 517.14 to 517.14 | -0.27% |
| sg13g2_nand2_2/ff/delay/B-Y/rise/between | 79.07 | 79.08 to 79.08 | -0.02% |
| sg13g2_nand2_2/ff/slew/B-Y/rise/between | 88.18 | 88.21 to 88.21 | -0.03% |
| sg13g2_a21oi_1/tt/delay/A1-Y/fall | 221.32 | 221.14 to 221.14 | +0.08% |
| sg13g2_a21oi_1/tt/slew/A1-Y/fall | 161.69 | 162.23 to 162.23 | -0.33% |
| sg13g2_a21oi_1/tt/delay/A1-Y/fall/between | 1337.54 | 1361.11 to 1361.11 | -1.73% |
| sg13g2_a21oi_1/tt/slew/A1-Y/fall/between | 1002.08 | 993.20 to 993.20 | +0.89% |
| sg13g2_a21oi_1/tt/delay/A1-Y/rise | 2158.10 | 2162.97 to 2162.97 | -0.23% |
| sg13g2_a21oi_1/tt/slew/A1-Y/rise | 2422.50 | 2439.60 to 2439.60 | -0.70% |
| sg13g2_a21oi_1/tt/delay/A1-Y/rise/between | 358.66 | 359.36 to 359.36 | -0.20% |
| sg13g2_a21oi_1/tt/slew/A1-Y/rise/between | 436.02 | 437.61 to 437.61 | -0.36% |
| sg13g2_a21oi_1/tt/delay/A2-Y/fall | 311.42 | 310.98 to 310.98 | +0.14% |
| sg13g2_a21oi_1/tt/slew/A2-Y/fall | 211.83 | 212.54 to 212.54 | -0.34% |
| sg13g2_a21oi_1/tt/delay/A2-Y/fall/between | 334.04 | 334.35 to 334.35 | -0.09% |
| sg13g2_a21oi_1/tt/slew/A2-Y/fall/between | 305.10 | 303.68 to 303.68 | +0.47% |
| sg13g2_a21oi_1/tt/delay/A2-Y/rise | 1476.03 | 1478.27 to 1478.27 | -0.15% |
| sg13g2_a21oi_1/tt/slew/A2-Y/rise | 1483.67 | 1487.59 to 1487.59 | -0.26% |
| sg13g2_a21oi_1/tt/delay/A2-Y/rise/between | 948.75 | 949.81 to 949.81 | -0.11% |
| sg13g2_a21oi_1/tt/slew/A2-Y/rise/between | 1180.49 | 1181.99 to 1181.99 | -0.13% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/fall | 347.00 | 346.27 to 346.27 | +0.21% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/fall | 231.88 | 232.89 to 232.89 | -0.43% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/fall/between | 234.28 | 234.52 to 234.52 | -0.10% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/fall/between | 263.56 | 264.76 to 264.76 | -0.45% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/rise | 189.32 | 189.63 to 189.63 | -0.17% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/rise | 247.50 | 248.83 to 248.83 | -0.53% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&!A2/rise/between | 708.36 | 710.51 to 710.51 | -0.30% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&!A2/rise/between | 874.52 | 880.70 to 880.70 | -0.70% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/fall | 42.74 | 42.70 to 42.70 | +0.10% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/fall | 26.54 | 26.39 to 26.39 | +0.55% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/fall/between | 971.29 | 970.56 to 970.56 | +0.08% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/fall/between | 759.73 | 749.83 to 749.83 | +1.32% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/rise | 482.60 | 482.69 to 482.69 | -0.02% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/rise | 392.53 | 393.85 to 393.85 | -0.33% |
| sg13g2_a21oi_1/tt/delay/B1-Y@!A1&A2/rise/between | 229.45 | 229.68 to 229.68 | -0.10% |
| sg13g2_a21oi_1/tt/slew/B1-Y@!A1&A2/rise/between | 270.28 | 271.30 to 271.30 | -0.37% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/fall | 712.46 | 712.30 to 712.30 | +0.02% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/fall | 901.52 | 904.39 to 904.39 | -0.32% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/fall/between | 161.59 | 165.24 to 165.24 | -2.21% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/fall/between | 129.83 | 132.08 to 132.08 | -1.71% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise | 440.06 | 440.07 to 440.07 | -0.00% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/rise | 404.21 | 406.39 to 406.39 | -0.54% |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise/between | 833.22 | 844.31 to 844.31 | -1.31% |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/rise/between | 680.69 | 690.63 to 690.63 | -1.44% |
| sg13g2_a21oi_1/tt/delay/B1-Y/fall | 291.20 | 290.90 to 291.00 | +0.07% |
| sg13g2_a21oi_1/tt/slew/B1-Y/fall | 331.71 | 329.10 to 332.43 | +0.00% |
| sg13g2_a21oi_1/tt/delay/B1-Y/fall/between | 1246.08 | 1253.63 to 1255.15 | -0.60% |
| sg13g2_a21oi_1/tt/slew/B1-Y/fall/between | 860.75 | 851.23 to 854.63 | +0.72% |
| sg13g2_a21oi_1/tt/delay/B1-Y/rise | 84.62 | 64.18 to 84.64 | +0.00% |
| sg13g2_a21oi_1/tt/slew/B1-Y/rise | 60.89 | 51.03 to 60.79 | +0.17% |
| sg13g2_a21oi_1/tt/delay/B1-Y/rise/between | 833.22 | 742.86 to 844.31 | +0.00% |
| sg13g2_a21oi_1/tt/slew/B1-Y/rise/between | 680.69 | 606.02 to 690.63 | +0.00% |
| sg13g2_a21oi_1/ss/delay/A1-Y/fall | 312.64 | 312.29 to 312.29 | +0.11% |
| sg13g2_a21oi_1/ss/slew/A1-Y/fall | 204.70 | 205.92 to 205.92 | -0.59% |
| sg13g2_a21oi_1/ss/delay/A1-Y/fall/between | 269.43 | 269.34 to 269.34 | +0.03% |
| sg13g2_a21oi_1/ss/slew/A1-Y/fall/between | 313.63 | 314.14 to 314.14 | -0.16% |
| sg13g2_a21oi_1/ss/delay/A1-Y/rise | 470.31 | 470.81 to 470.81 | -0.11% |
| sg13g2_a21oi_1/ss/slew/A1-Y/rise | 516.55 | 517.96 to 517.96 | -0.27% |
| sg13g2_a21oi_1/ss/delay/A1-Y/rise/between | 348.19 | 348.94 to 348.94 | -0.21% |
| sg13g2_a21oi_1/ss/slew/A1-Y/rise/between | 419.66 | 420.99 to 420.99 | -0.32% |
| sg13g2_a21oi_1/ss/delay/A2-Y/fall | 679.72 | 679.54 to 679.54 | +0.03% |
| sg13g2_a21oi_1/ss/slew/A2-Y/fall | 449.89 | 451.63 to 451.63 | -0.39% |
| sg13g2_a21oi_1/ss/delay/A2-Y/fall/between | 331.65 | 337.61 to 337.61 | -1.77% |
| sg13g2_a21oi_1/ss/slew/A2-Y/fall/between | 204.67 | 209.44 to 209.44 | -2.27% |
| sg13g2_a21oi_1/ss/delay/A2-Y/rise | 380.31 | 380.35 to 380.35 | -0.01% |
| sg13g2_a21oi_1/ss/slew/A2-Y/rise | 250.21 | 250.95 to 250.95 | -0.29% |
| sg13g2_a21oi_1/ss/delay/A2-Y/rise/between | 1382.80 | 1384.85 to 1384.85 | -0.15% |
| sg13g2_a21oi_1/ss/slew/A2-Y/rise/between | 1831.16 | 1835.73 to 1835.73 | -0.25% |
| sg13g2_a21oi_1/ss/delay/B1-Y@!A1&!A2/fall | 639.85 | 639.37 to 639.37 | +0.08% |
| sg13g2_a21oi_1/ss/slew/B1-Y@!A1&!A2/fall | 544.23 | 547.30 to 547.30 | -0.56% |
| sg13g2_a21oi_1/ss/delay/B1-Y@!A1&!A2/fall/between | 305.87 | 312.51 to 312.51 | -2.13% |
| sg13g2_a21oi_1/ss/slew/B1-Y@!A1&!A2/fall/between | 229.60 | 235.52 to 235.52 | -2.51% |
| sg13g2_a21oi_1/ss/delay/B1-Y@!A1&!A2/rise | 342.62 | 342.32 to 342.32 | +0.09% |
| sg13g2_a21oi_1/ss/slew/B1-Y@!A1&!A2/rise | 300.89 | 302.91 to 302.91 | -0.66% |
| sg13g2_a21oi_1/ss/delay/B1-Y@!A1&!A2/rise/between | 1053.56 | 1079.94 to 1079.94 | -2.44% |
| sg13g2_a21oi_1/ss/slew/B1-Y@!A1&!A2/rise/between | 797.73 | 810.63 to 810.63 | -1.59% |
| sg13g2_a21oi_1/ss/delay/B1-Y@!A1&A2/fall | 408.44 | 408.24 to 408.24 | +0.05% |
| sg13g2_a21oi_1/ss/slew/B1-Y@!A1&A2/fall | 332.32 | 334.18 to 334.18 | -0.56% |
| sg13g2_a21oi_1/ss/delay/B1-Y@!A1&A2/fall/between | 524.34 | 523.74 to 523.74 | +0.11% |
| sg13g2_a21oi_1/ss/slew/B1-Y@!A1&A2/fall/between | 441.39 | 440.97 to 440.97 | +0.10% |
| sg13g2_a21oi_1/ss/delay/B1-Y@!A1&A2/rise | 2766.95 | 2773.88 to 2773.88 | -0.25% |
| sg13g2_a21oi_1/ss/slew/B1-Y@!A1&A2/rise | 3758.07 | 3786.25 to 3786.25 | -0.74% |
| sg13g2_a21oi_1/ss/delay/B1-Y@!A1&A2/rise/between | 116.74 | 119.02 to 119.02 | -1.91% |
| sg13g2_a21oi_1/ss/slew/B1-Y@!A1&A2/rise/between | 89.79 | 87.38 to 87.38 | +2.76% |
| sg13g2_a21oi_1/ss/delay/B1-Y@A1&!A2/fall | 421.63 | 421.64 to 421.64 | -0.00% |
| sg13g2_a21oi_1/ss/slew/B1-Y@A1&!A2/fall | 550.21 | 551.02 to 551.02 | -0.15% |
| sg13g2_a21oi_1/ss/delay/B1-Y@A1&!A2/fall/between | 202.49 | 204.84 to 204.84 | -1.15% |
| sg13g2_a21oi_1/ss/slew/B1-Y@A1&!A2/fall/between | 139.47 | 141.04 to 141.04 | -1.12% |
| sg13g2_a21oi_1/ss/delay/B1-Y@A1&!A2/rise | 422.43 | 422.54 to 422.54 | -0.03% |
| sg13g2_a21oi_1/ss/slew/B1-Y@A1&!A2/rise | 526.37 | 527.47 to 527.47 | -0.21% |
| sg13g2_a21oi_1/ss/delay/B1-Y@A1&!A2/rise/between | 1400.81 | 1401.81 to 1401.81 | -0.07% |
| sg13g2_a21oi_1/ss/slew/B1-Y@A1&!A2/rise/between | 1831.16 | 1835.39 to 1835.39 | -0.23% |
| sg13g2_a21oi_1/ss/delay/B1-Y/fall | 198.58 | 197.25 to 198.22 | +0.18% |
| sg13g2_a21oi_1/ss/slew/B1-Y/fall | 147.24 | 135.62 to 147.58 | +0.00% |
| sg13g2_a21oi_1/ss/delay/B1-Y/fall/between | 1400.58 | 1420.93 to 1422.51 | -1.43% |
| sg13g2_a21oi_1/ss/slew/B1-Y/fall/between | 929.44 | 908.21 to 914.10 | +1.68% |
| sg13g2_a21oi_1/ss/delay/B1-Y/rise | 1046.13 | 768.80 to 1046.72 | +0.00% |
| sg13g2_a21oi_1/ss/slew/B1-Y/rise | 1383.90 | 1028.62 to 1386.04 | +0.00% |
| sg13g2_a21oi_1/ss/delay/B1-Y/rise/between | 225.68 | 191.43 to 226.75 | +0.00% |
| sg13g2_a21oi_1/ss/slew/B1-Y/rise/between | 174.14 | 135.18 to 171.70 | +1.42% |
| sg13g2_a21oi_1/ff/delay/A1-Y/fall | 269.30 | 269.05 to 269.05 | +0.09% |
| sg13g2_a21oi_1/ff/slew/A1-Y/fall | 241.38 | 242.22 to 242.22 | -0.35% |
| sg13g2_a21oi_1/ff/delay/A1-Y/fall/between | 1129.95 | 1140.53 to 1140.53 | -0.93% |
| sg13g2_a21oi_1/ff/slew/A1-Y/fall/between | 895.74 | 906.31 to 906.31 | -1.17% |
| sg13g2_a21oi_1/ff/delay/A1-Y/rise | 260.70 | 261.20 to 261.20 | -0.19% |
| sg13g2_a21oi_1/ff/slew/A1-Y/rise | 343.54 | 344.49 to 344.49 | -0.28% |
| sg13g2_a21oi_1/ff/delay/A1-Y/rise/between | 83.27 | 83.88 to 83.88 | -0.72% |
| sg13g2_a21oi_1/ff/slew/A1-Y/rise/between | 64.11 | 64.07 to 64.07 | +0.06% |
| sg13g2_a21oi_1/ff/delay/A2-Y/fall | 328.24 | 327.82 to 327.82 | +0.13% |
| sg13g2_a21oi_1/ff/slew/A2-Y/fall | 265.93 | 266.76 to 266.76 | -0.31% |
| sg13g2_a21oi_1/ff/delay/A2-Y/fall/between | 722.43 | 730.52 to 730.52 | -1.11% |
| sg13g2_a21oi_1/ff/slew/A2-Y/fall/between | 621.46 | 615.60 to 615.60 | +0.95% |
| sg13g2_a21oi_1/ff/delay/A2-Y/rise | 61.78 | 61.76 to 61.76 | +0.03% |
| sg13g2_a21oi_1/ff/slew/A2-Y/rise | 40.73 | 40.78 to 40.78 | -0.13% |
| sg13g2_a21oi_1/ff/delay/A2-Y/rise/between | 110.14 | 112.39 to 112.39 | -2.00% |
| sg13g2_a21oi_1/ff/slew/A2-Y/rise/between | 101.90 | 103.34 to 103.34 | -1.39% |
| sg13g2_a21oi_1/ff/delay/B1-Y@!A1&!A2/fall | 105.77 | 105.73 to 105.73 | +0.04% |
| sg13g2_a21oi_1/ff/slew/B1-Y@!A1&!A2/fall | 128.34 | 128.62 to 128.62 | -0.22% |
| sg13g2_a21oi_1/ff/delay/B1-Y@!A1&!A2/fall/between | 68.67 | 70.51 to 70.51 | -2.61% |
| sg13g2_a21oi_1/ff/slew/B1-Y@!A1&!A2/fall/between | 73.86 | 75.29 to 75.29 | -1.89% |
| sg13g2_a21oi_1/ff/delay/B1-Y@!A1&!A2/rise | 846.57 | 847.03 to 847.03 | -0.05% |
| sg13g2_a21oi_1/ff/slew/B1-Y@!A1&!A2/rise | 753.95 | 758.10 to 758.10 | -0.55% |
| sg13g2_a21oi_1/ff/delay/B1-Y@!A1&!A2/rise/between | 50.60 | 51.33 to 51.33 | -1.42% |
| sg13g2_a21oi_1/ff/slew/B1-Y@!A1&!A2/rise/between | 44.52 | 44.94 to 44.94 | -0.92% |
| sg13g2_a21oi_1/ff/delay/B1-Y@!A1&A2/fall | 24.03 | 24.01 to 24.01 | +0.10% |
| sg13g2_a21oi_1/ff/slew/B1-Y@!A1&A2/fall | 18.25 | 18.31 to 18.31 | -0.33% |
| sg13g2_a21oi_1/ff/delay/B1-Y@!A1&A2/fall/between | 119.90 | 120.66 to 120.66 | -0.63% |
| sg13g2_a21oi_1/ff/slew/B1-Y@!A1&A2/fall/between | 154.16 | 155.62 to 155.62 | -0.94% |
| sg13g2_a21oi_1/ff/delay/B1-Y@!A1&A2/rise | 620.63 | 620.97 to 620.97 | -0.06% |
| sg13g2_a21oi_1/ff/slew/B1-Y@!A1&A2/rise | 543.21 | 546.04 to 546.04 | -0.52% |
| sg13g2_a21oi_1/ff/delay/B1-Y@!A1&A2/rise/between | 930.95 | 932.90 to 932.90 | -0.21% |
| sg13g2_a21oi_1/ff/slew/B1-Y@!A1&A2/rise/between | 1237.32 | 1241.81 to 1241.81 | -0.36% |
| sg13g2_a21oi_1/ff/delay/B1-Y@A1&!A2/fall | 241.52 | 241.07 to 241.07 | +0.19% |
| sg13g2_a21oi_1/ff/slew/B1-Y@A1&!A2/fall | 173.35 | 173.80 to 173.80 | -0.26% |
| sg13g2_a21oi_1/ff/delay/B1-Y@A1&!A2/fall/between | 326.45 | 326.00 to 326.00 | +0.14% |
| sg13g2_a21oi_1/ff/slew/B1-Y@A1&!A2/fall/between | 304.95 | 302.82 to 302.82 | +0.71% |
| sg13g2_a21oi_1/ff/delay/B1-Y@A1&!A2/rise | 1211.58 | 1213.55 to 1213.55 | -0.16% |
| sg13g2_a21oi_1/ff/slew/B1-Y@A1&!A2/rise | 1548.39 | 1551.16 to 1551.16 | -0.18% |
| sg13g2_a21oi_1/ff/delay/B1-Y@A1&!A2/rise/between | 184.21 | 184.24 to 184.24 | -0.02% |
| sg13g2_a21oi_1/ff/slew/B1-Y@A1&!A2/rise/between | 180.43 | 179.65 to 179.65 | +0.43% |
| sg13g2_a21oi_1/ff/delay/B1-Y/fall | 88.74 | 88.28 to 88.64 | +0.10% |
| sg13g2_a21oi_1/ff/slew/B1-Y/fall | 87.08 | 84.43 to 87.21 | +0.00% |
| sg13g2_a21oi_1/ff/delay/B1-Y/fall/between | 187.02 | 189.34 to 189.91 | -1.22% |
| sg13g2_a21oi_1/ff/slew/B1-Y/fall/between | 139.72 | 135.13 to 137.84 | +1.36% |
| sg13g2_a21oi_1/ff/delay/B1-Y/rise | 687.37 | 511.60 to 688.43 | +0.00% |
| sg13g2_a21oi_1/ff/slew/B1-Y/rise | 936.13 | 699.84 to 937.57 | +0.00% |
| sg13g2_a21oi_1/ff/delay/B1-Y/rise/between | 590.46 | 451.38 to 591.11 | +0.00% |
| sg13g2_a21oi_1/ff/slew/B1-Y/rise/between | 752.46 | 561.14 to 753.45 | +0.00% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/fall | 244.02 | 244.07 to 244.07 | -0.02% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/fall | 52.48 | 52.06 to 52.06 | +0.82% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/fall/between | 793.96 | 795.35 to 795.35 | -0.18% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/fall/between | 451.47 | 451.68 to 451.68 | -0.05% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/rise | 935.90 | 936.91 to 936.91 | -0.11% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/rise | 1210.75 | 1214.90 to 1214.90 | -0.34% |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/rise/between | 321.13 | 325.48 to 325.48 | -1.33% |
| sg13g2_mux2_1/tt/slew/A0-X@!A1&!S/rise/between | 98.49 | 97.62 to 97.62 | +0.89% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/fall | 939.18 | 939.92 to 939.92 | -0.08% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/fall | 903.58 | 907.26 to 907.26 | -0.41% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/fall/between | 640.22 | 644.22 to 644.22 | -0.62% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/fall/between | 444.13 | 445.14 to 445.14 | -0.23% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/rise | 1002.86 | 1005.52 to 1005.52 | -0.26% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/rise | 1210.52 | 1217.41 to 1217.41 | -0.57% |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/rise/between | 383.88 | 387.04 to 387.04 | -0.82% |
| sg13g2_mux2_1/tt/slew/A0-X@A1&!S/rise/between | 119.36 | 119.35 to 119.35 | +0.01% |
| sg13g2_mux2_1/tt/delay/A0-X/fall | 261.11 | 257.29 to 261.21 | +0.00% |
| sg13g2_mux2_1/tt/slew/A0-X/fall | 207.58 | 207.28 to 208.19 | +0.00% |
| sg13g2_mux2_1/tt/delay/A0-X/fall/between | 194.55 | 198.17 to 198.79 | -1.83% |
| sg13g2_mux2_1/tt/slew/A0-X/fall/between | 46.94 | 44.91 to 50.93 | +0.00% |
| sg13g2_mux2_1/tt/delay/A0-X/rise | 479.38 | 479.00 to 479.42 | +0.00% |
| sg13g2_mux2_1/tt/slew/A0-X/rise | 189.55 | 184.26 to 190.38 | +0.00% |
| sg13g2_mux2_1/tt/delay/A0-X/rise/between | 278.74 | 281.55 to 287.42 | -1.00% |
| sg13g2_mux2_1/tt/slew/A0-X/rise/between | 63.39 | 64.38 to 73.08 | -1.54% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/fall | 518.76 | 519.32 to 519.32 | -0.11% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/fall | 546.83 | 548.69 to 548.69 | -0.34% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/fall/between | 195.81 | 201.84 to 201.84 | -2.99% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/fall/between | 50.67 | 51.34 to 51.34 | -1.30% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/rise | 345.19 | 345.14 to 345.14 | +0.01% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/rise | 171.59 | 172.21 to 172.21 | -0.36% |
| sg13g2_mux2_1/tt/delay/A1-X@!A0&S/rise/between | 512.14 | 517.49 to 517.49 | -1.03% |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/rise/between | 232.01 | 231.32 to 231.32 | +0.30% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/fall | 733.96 | 734.35 to 734.35 | -0.05% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/fall | 551.50 | 552.95 to 552.95 | -0.26% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/fall/between | 516.92 | 519.01 to 519.01 | -0.40% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/fall/between | 440.75 | 441.83 to 441.83 | -0.25% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/rise | 246.87 | 246.84 to 246.84 | +0.01% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/rise | 168.46 | 169.01 to 169.01 | -0.33% |
| sg13g2_mux2_1/tt/delay/A1-X@A0&S/rise/between | 335.54 | 335.42 to 335.42 | +0.04% |
| sg13g2_mux2_1/tt/slew/A1-X@A0&S/rise/between | 357.02 | 358.03 to 358.03 | -0.28% |
| sg13g2_mux2_1/tt/delay/A1-X/fall | 304.75 | 301.31 to 304.74 | +0.00% |
| sg13g2_mux2_1/tt/slew/A1-X/fall | 69.54 | 69.32 to 77.92 | +0.00% |
| sg13g2_mux2_1/tt/delay/A1-X/fall/between | 421.54 | 422.02 to 422.96 | -0.11% |
| sg13g2_mux2_1/tt/slew/A1-X/fall/between | 128.24 | 124.82 to 133.14 | +0.00% |
| sg13g2_mux2_1/tt/delay/A1-X/rise | 635.59 | 635.73 to 636.56 | -0.02% |
| sg13g2_mux2_1/tt/slew/A1-X/rise | 730.98 | 732.62 to 734.35 | -0.23% |
| sg13g2_mux2_1/tt/delay/A1-X/rise/between | 398.97 | 400.24 to 400.90 | -0.32% |
| sg13g2_mux2_1/tt/slew/A1-X/rise/between | 357.33 | 358.38 to 358.81 | -0.29% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/fall | 861.34 | 861.95 to 861.95 | -0.07% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/fall | 903.26 | 907.10 to 907.10 | -0.42% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/fall/between | 824.36 | 827.84 to 827.84 | -0.42% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/fall/between | 727.17 | 729.47 to 729.47 | -0.32% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/rise | 212.04 | 211.94 to 211.94 | +0.05% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/rise | 34.94 | 34.94 to 34.94 | +0.01% |
| sg13g2_mux2_1/tt/delay/S-X@!A0&A1/rise/between | 489.37 | 490.27 to 490.27 | -0.18% |
| sg13g2_mux2_1/tt/slew/S-X@!A0&A1/rise/between | 587.38 | 589.50 to 589.50 | -0.36% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/fall | 196.04 | 196.04 to 196.04 | -0.00% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/fall | 25.11 | 25.13 to 25.13 | -0.08% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/fall/between | 340.13 | 342.48 to 342.48 | -0.69% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/fall/between | 110.25 | 110.12 to 110.12 | +0.12% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/rise | 708.91 | 709.49 to 709.49 | -0.08% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/rise | 731.25 | 733.03 to 733.03 | -0.24% |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/rise/between | 431.30 | 434.58 to 434.58 | -0.76% |
| sg13g2_mux2_1/tt/slew/S-X@A0&!A1/rise/between | 219.78 | 220.29 to 220.29 | -0.23% |
| sg13g2_mux2_1/tt/delay/S-X/fall | 643.65 | 598.54 to 643.83 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/fall | 547.35 | 548.98 to 549.28 | -0.30% |
| sg13g2_mux2_1/tt/delay/S-X/fall/between | 727.58 | 680.13 to 728.69 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/fall/between | 725.35 | 727.53 to 727.58 | -0.30% |
| sg13g2_mux2_1/tt/delay/S-X/rise | 381.71 | 365.67 to 381.54 | +0.04% |
| sg13g2_mux2_1/tt/slew/S-X/rise | 107.40 | 107.74 to 119.82 | -0.31% |
| sg13g2_mux2_1/tt/delay/S-X/rise/between | 857.03 | 814.62 to 859.34 | +0.00% |
| sg13g2_mux2_1/tt/slew/S-X/rise/between | 970.99 | 973.37 to 973.57 | -0.24% |
| sg13g2_mux2_1/ss/delay/A0-X@!A1&!S/fall | 754.96 | 755.27 to 755.27 | -0.04% |
| sg13g2_mux2_1/ss/slew/A0-X@!A1&!S/fall | 354.44 | 355.64 to 355.64 | -0.33% |
| sg13g2_mux2_1/ss/delay/A0-X@!A1&!S/fall/between | 983.53 | 990.20 to 990.20 | -0.67% |
| sg13g2_mux2_1/ss/slew/A0-X@!A1&!S/fall/between | 733.04 | 734.61 to 734.61 | -0.21% |
| sg13g2_mux2_1/ss/delay/A0-X@!A1&!S/rise | 468.10 | 468.25 to 468.25 | -0.03% |
| sg13g2_mux2_1/ss/slew/A0-X@!A1&!S/rise | 420.05 | 421.32 to 421.32 | -0.30% |
| sg13g2_mux2_1/ss/delay/A0-X@!A1&!S/rise/between | 1322.65 | 1327.52 to 1327.52 | -0.37% |
| sg13g2_mux2_1/ss/slew/A0-X@!A1&!S/rise/between | 1501.95 | 1506.59 to 1506.59 | -0.31% |
| sg13g2_mux2_1/ss/delay/A0-X@A1&!S/fall | 374.75 | 374.67 to 374.67 | +0.02% |
| sg13g2_mux2_1/ss/slew/A0-X@A1&!S/fall | 144.41 | 144.91 to 144.91 | -0.34% |
| sg13g2_mux2_1/ss/delay/A0-X@A1&!S/fall/between | 452.97 | 453.89 to 453.89 | -0.20% |
| sg13g2_mux2_1/ss/slew/A0-X@A1&!S/fall/between | 279.72 | 279.99 to 279.99 | -0.09% |
| sg13g2_mux2_1/ss/delay/A0-X@A1&!S/rise | 607.54 | 607.64 to 607.64 | -0.02% |
| sg13g2_mux2_1/ss/slew/A0-X@A1&!S/rise | 271.07 | 271.94 to 271.94 | -0.32% |
| sg13g2_mux2_1/ss/delay/A0-X@A1&!S/rise/between | 357.56 | 361.53 to 361.53 | -1.10% |
| sg13g2_mux2_1/ss/slew/A0-X@A1&!S/rise/between | 139.25 | 138.83 to 138.83 | +0.30% |
| sg13g2_mux2_1/ss/delay/A0-X/fall | 325.81 | 319.51 to 325.94 | +0.00% |
| sg13g2_mux2_1/ss/slew/A0-X/fall | 220.20 | 217.83 to 220.80 | +0.00% |
| sg13g2_mux2_1/ss/delay/A0-X/fall/between | 586.84 | 581.53 to 587.84 | +0.00% |
| sg13g2_mux2_1/ss/slew/A0-X/fall/between | 448.22 | 448.94 to 448.96 | -0.16% |
| sg13g2_mux2_1/ss/delay/A0-X/rise | 312.03 | 300.48 to 311.79 | +0.08% |
| sg13g2_mux2_1/ss/slew/A0-X/rise | 52.42 | 51.92 to 63.42 | +0.00% |
| sg13g2_mux2_1/ss/delay/A0-X/rise/between | 306.64 | 305.13 to 306.74 | +0.00% |
| sg13g2_mux2_1/ss/slew/A0-X/rise/between | 213.44 | 213.72 to 213.86 | -0.13% |
| sg13g2_mux2_1/ss/delay/A1-X@!A0&S/fall | 347.06 | 346.91 to 346.91 | +0.04% |
| sg13g2_mux2_1/ss/slew/A1-X@!A0&S/fall | 70.89 | 70.66 to 70.66 | +0.32% |
| sg13g2_mux2_1/ss/delay/A1-X@!A0&S/fall/between | 549.40 | 549.42 to 549.42 | -0.00% |
| sg13g2_mux2_1/ss/slew/A1-X@!A0&S/fall/between | 448.18 | 448.99 to 448.99 | -0.18% |
| sg13g2_mux2_1/ss/delay/A1-X@!A0&S/rise | 1225.60 | 1225.84 to 1225.84 | -0.02% |
| sg13g2_mux2_1/ss/slew/A1-X@!A0&S/rise | 1133.83 | 1136.71 to 1136.71 | -0.25% |
| sg13g2_mux2_1/ss/delay/A1-X@!A0&S/rise/between | 309.62 | 309.74 to 309.74 | -0.04% |
| sg13g2_mux2_1/ss/slew/A1-X@!A0&S/rise/between | 213.28 | 213.50 to 213.50 | -0.11% |
| sg13g2_mux2_1/ss/delay/A1-X@A0&S/fall | 1058.63 | 1059.31 to 1059.31 | -0.06% |
| sg13g2_mux2_1/ss/slew/A1-X@A0&S/fall | 907.95 | 910.85 to 910.85 | -0.32% |
| sg13g2_mux2_1/ss/delay/A1-X@A0&S/fall/between | 648.79 | 655.15 to 655.15 | -0.97% |
| sg13g2_mux2_1/ss/slew/A1-X@A0&S/fall/between | 287.81 | 288.86 to 288.86 | -0.36% |
| sg13g2_mux2_1/ss/delay/A1-X@A0&S/rise | 1232.07 | 1232.38 to 1232.38 | -0.03% |
| sg13g2_mux2_1/ss/slew/A1-X@A0&S/rise | 1133.28 | 1137.00 to 1137.00 | -0.33% |
| sg13g2_mux2_1/ss/delay/A1-X@A0&S/rise/between | 396.46 | 411.51 to 411.51 | -3.66% |
| sg13g2_mux2_1/ss/slew/A1-X@A0&S/rise/between | 103.06 | 103.59 to 103.59 | -0.51% |
| sg13g2_mux2_1/ss/delay/A1-X/fall | 359.24 | 358.16 to 359.26 | +0.00% |
| sg13g2_mux2_1/ss/slew/A1-X/fall | 220.37 | 218.35 to 220.92 | +0.00% |
| sg13g2_mux2_1/ss/delay/A1-X/fall/between | 716.00 | 723.49 to 725.16 | -1.04% |
| sg13g2_mux2_1/ss/slew/A1-X/fall/between | 212.49 | 206.43 to 220.95 | +0.00% |
| sg13g2_mux2_1/ss/delay/A1-X/rise | 182.91 | 180.94 to 182.96 | +0.00% |
| sg13g2_mux2_1/ss/slew/A1-X/rise | 101.02 | 98.38 to 101.39 | +0.00% |
| sg13g2_mux2_1/ss/delay/A1-X/rise/between | 198.12 | 199.41 to 200.01 | -0.65% |
| sg13g2_mux2_1/ss/slew/A1-X/rise/between | 67.85 | 65.90 to 70.61 | +0.00% |
| sg13g2_mux2_1/ss/delay/S-X@!A0&A1/fall | 629.90 | 630.03 to 630.03 | -0.02% |
| sg13g2_mux2_1/ss/slew/S-X@!A0&A1/fall | 553.38 | 554.63 to 554.63 | -0.23% |
| sg13g2_mux2_1/ss/delay/S-X@!A0&A1/fall/between | 536.94 | 537.48 to 537.48 | -0.10% |
| sg13g2_mux2_1/ss/slew/S-X@!A0&A1/fall/between | 447.62 | 448.90 to 448.90 | -0.29% |
| sg13g2_mux2_1/ss/delay/S-X@!A0&A1/rise | 600.38 | 600.46 to 600.46 | -0.01% |
| sg13g2_mux2_1/ss/slew/S-X@!A0&A1/rise | 421.13 | 421.91 to 421.91 | -0.18% |
| sg13g2_mux2_1/ss/delay/S-X@!A0&A1/rise/between | 217.15 | 220.92 to 220.92 | -1.71% |
| sg13g2_mux2_1/ss/slew/S-X@!A0&A1/rise/between | 99.86 | 98.47 to 98.47 | +1.41% |
| sg13g2_mux2_1/ss/delay/S-X@A0&!A1/fall | 1538.18 | 1539.47 to 1539.47 | -0.08% |
| sg13g2_mux2_1/ss/slew/S-X@A0&!A1/fall | 1498.53 | 1503.74 to 1503.74 | -0.35% |
| sg13g2_mux2_1/ss/delay/S-X@A0&!A1/fall/between | 678.50 | 683.29 to 683.29 | -0.70% |
| sg13g2_mux2_1/ss/slew/S-X@A0&!A1/fall/between | 280.09 | 280.14 to 280.14 | -0.02% |
| sg13g2_mux2_1/ss/delay/S-X@A0&!A1/rise | 573.47 | 573.32 to 573.32 | +0.03% |
| sg13g2_mux2_1/ss/slew/S-X@A0&!A1/rise | 166.37 | 166.75 to 166.75 | -0.23% |
| sg13g2_mux2_1/ss/delay/S-X@A0&!A1/rise/between | 1282.23 | 1284.77 to 1284.77 | -0.20% |
| sg13g2_mux2_1/ss/slew/S-X@A0&!A1/rise/between | 1501.92 | 1508.42 to 1508.42 | -0.43% |
| sg13g2_mux2_1/ss/delay/S-X/fall | 504.70 | 425.60 to 504.71 | +0.00% |
| sg13g2_mux2_1/ss/slew/S-X/fall | 217.81 | 218.32 to 218.33 | -0.23% |
| sg13g2_mux2_1/ss/delay/S-X/fall/between | 518.17 | 455.46 to 529.80 | +0.00% |
| sg13g2_mux2_1/ss/slew/S-X/fall/between | 92.82 | 93.47 to 108.59 | -0.70% |
| sg13g2_mux2_1/ss/delay/S-X/rise | 1158.91 | 1098.67 to 1159.91 | +0.00% |
| sg13g2_mux2_1/ss/slew/S-X/rise | 1131.38 | 1134.73 to 1134.81 | -0.30% |
| sg13g2_mux2_1/ss/delay/S-X/rise/between | 1383.03 | 1320.87 to 1387.50 | +0.00% |
| sg13g2_mux2_1/ss/slew/S-X/rise/between | 1501.95 | 1506.27 to 1507.80 | -0.29% |
| sg13g2_mux2_1/ff/delay/A0-X@!A1&!S/fall | 421.27 | 421.50 to 421.50 | -0.05% |
| sg13g2_mux2_1/ff/slew/A0-X@!A1&!S/fall | 374.73 | 376.40 to 376.40 | -0.44% |
| sg13g2_mux2_1/ff/delay/A0-X@!A1&!S/fall/between | 492.56 | 494.35 to 494.35 | -0.36% |
| sg13g2_mux2_1/ff/slew/A0-X@!A1&!S/fall/between | 496.25 | 498.31 to 498.31 | -0.41% |
| sg13g2_mux2_1/ff/delay/A0-X@!A1&!S/rise | 398.12 | 398.36 to 398.36 | -0.06% |
| sg13g2_mux2_1/ff/slew/A0-X@!A1&!S/rise | 468.68 | 471.01 to 471.01 | -0.50% |
| sg13g2_mux2_1/ff/delay/A0-X@!A1&!S/rise/between | 672.53 | 674.37 to 674.37 | -0.27% |
| sg13g2_mux2_1/ff/slew/A0-X@!A1&!S/rise/between | 626.80 | 629.22 to 629.22 | -0.39% |
| sg13g2_mux2_1/ff/delay/A0-X@A1&!S/fall | 639.17 | 639.17 to 639.17 | +0.00% |
| sg13g2_mux2_1/ff/slew/A0-X@A1&!S/fall | 619.65 | 622.31 to 622.31 | -0.43% |
| sg13g2_mux2_1/ff/delay/A0-X@A1&!S/fall/between | 439.09 | 438.94 to 438.94 | +0.03% |
| sg13g2_mux2_1/ff/slew/A0-X@A1&!S/fall/between | 496.22 | 498.91 to 498.91 | -0.54% |
| sg13g2_mux2_1/ff/delay/A0-X@A1&!S/rise | 801.48 | 802.90 to 802.90 | -0.18% |
| sg13g2_mux2_1/ff/slew/A0-X@A1&!S/rise | 780.81 | 785.26 to 785.26 | -0.57% |
| sg13g2_mux2_1/ff/delay/A0-X@A1&!S/rise/between | 320.69 | 321.46 to 321.46 | -0.24% |
| sg13g2_mux2_1/ff/slew/A0-X@A1&!S/rise/between | 376.34 | 378.17 to 378.17 | -0.48% |
| sg13g2_mux2_1/ff/delay/A0-X/fall | 283.04 | 281.29 to 283.08 | +0.00% |
| sg13g2_mux2_1/ff/slew/A0-X/fall | 228.32 | 229.11 to 229.29 | -0.35% |
| sg13g2_mux2_1/ff/delay/A0-X/fall/between | 222.53 | 222.19 to 224.77 | +0.00% |
| sg13g2_mux2_1/ff/slew/A0-X/fall/between | 84.46 | 80.58 to 84.18 | +0.33% |
| sg13g2_mux2_1/ff/delay/A0-X/rise | 96.49 | 95.94 to 96.53 | +0.00% |
| sg13g2_mux2_1/ff/slew/A0-X/rise | 68.71 | 68.95 to 69.35 | -0.36% |
| sg13g2_mux2_1/ff/delay/A0-X/rise/between | 197.59 | 199.52 to 203.76 | -0.97% |
| sg13g2_mux2_1/ff/slew/A0-X/rise/between | 48.44 | 50.21 to 55.56 | -3.53% |
| sg13g2_mux2_1/ff/delay/A1-X@!A0&S/fall | 599.35 | 600.15 to 600.15 | -0.13% |
| sg13g2_mux2_1/ff/slew/A1-X@!A0&S/fall | 618.11 | 620.62 to 620.62 | -0.40% |
| sg13g2_mux2_1/ff/delay/A1-X@!A0&S/fall/between | 270.16 | 271.86 to 271.86 | -0.63% |
| sg13g2_mux2_1/ff/slew/A1-X@!A0&S/fall/between | 186.47 | 186.63 to 186.63 | -0.08% |
| sg13g2_mux2_1/ff/delay/A1-X@!A0&S/rise | 591.13 | 591.60 to 591.60 | -0.08% |
| sg13g2_mux2_1/ff/slew/A1-X@!A0&S/rise | 476.47 | 477.95 to 477.95 | -0.31% |
| sg13g2_mux2_1/ff/delay/A1-X@!A0&S/rise/between | 323.00 | 323.54 to 323.54 | -0.17% |
| sg13g2_mux2_1/ff/slew/A1-X@!A0&S/rise/between | 376.49 | 377.34 to 377.34 | -0.22% |
| sg13g2_mux2_1/ff/delay/A1-X@A0&S/fall | 503.87 | 504.14 to 504.14 | -0.05% |
| sg13g2_mux2_1/ff/slew/A1-X@A0&S/fall | 377.92 | 379.27 to 379.27 | -0.36% |
| sg13g2_mux2_1/ff/delay/A1-X@A0&S/fall/between | 242.52 | 243.39 to 243.39 | -0.36% |
| sg13g2_mux2_1/ff/slew/A1-X@A0&S/fall/between | 184.71 | 185.31 to 185.31 | -0.32% |
| sg13g2_mux2_1/ff/delay/A1-X@A0&S/rise | 77.84 | 77.87 to 77.87 | -0.04% |
| sg13g2_mux2_1/ff/slew/A1-X@A0&S/rise | 42.33 | 42.49 to 42.49 | -0.36% |
| sg13g2_mux2_1/ff/delay/A1-X@A0&S/rise/between | 184.46 | 186.78 to 186.78 | -1.24% |
| sg13g2_mux2_1/ff/slew/A1-X@A0&S/rise/between | 66.67 | 65.89 to 65.89 | +1.18% |
| sg13g2_mux2_1/ff/delay/A1-X/fall | 342.89 | 343.11 to 343.20 | -0.06% |
| sg13g2_mux2_1/ff/slew/A1-X/fall | 374.31 | 375.19 to 375.63 | -0.23% |
| sg13g2_mux2_1/ff/delay/A1-X/fall/between | 330.56 | 329.68 to 331.69 | +0.00% |
| sg13g2_mux2_1/ff/slew/A1-X/fall/between | 131.30 | 126.62 to 131.12 | +0.14% |
| sg13g2_mux2_1/ff/delay/A1-X/rise | 278.90 | 277.51 to 278.82 | +0.03% |
| sg13g2_mux2_1/ff/slew/A1-X/rise | 87.85 | 79.09 to 87.54 | +0.35% |
| sg13g2_mux2_1/ff/delay/A1-X/rise/between | 410.12 | 405.06 to 411.65 | +0.00% |
| sg13g2_mux2_1/ff/slew/A1-X/rise/between | 240.67 | 238.46 to 240.41 | +0.11% |
| sg13g2_mux2_1/ff/delay/S-X@!A0&A1/fall | 297.66 | 297.59 to 297.59 | +0.02% |
| sg13g2_mux2_1/ff/slew/S-X@!A0&A1/fall | 229.34 | 230.07 to 230.07 | -0.32% |
| sg13g2_mux2_1/ff/delay/S-X@!A0&A1/fall/between | 364.41 | 365.79 to 365.79 | -0.38% |
| sg13g2_mux2_1/ff/slew/S-X@!A0&A1/fall/between | 140.63 | 140.68 to 140.68 | -0.03% |
| sg13g2_mux2_1/ff/delay/S-X@!A0&A1/rise | 199.03 | 198.94 to 198.94 | +0.05% |
| sg13g2_mux2_1/ff/slew/S-X@!A0&A1/rise | 75.96 | 75.81 to 75.81 | +0.19% |
| sg13g2_mux2_1/ff/delay/S-X@!A0&A1/rise/between | 238.70 | 239.47 to 239.47 | -0.32% |
| sg13g2_mux2_1/ff/slew/S-X@!A0&A1/rise/between | 229.16 | 230.02 to 230.02 | -0.37% |
| sg13g2_mux2_1/ff/delay/S-X@A0&!A1/fall | 182.71 | 182.73 to 182.73 | -0.01% |
| sg13g2_mux2_1/ff/slew/S-X@A0&!A1/fall | 38.50 | 38.62 to 38.62 | -0.31% |
| sg13g2_mux2_1/ff/delay/S-X@A0&!A1/fall/between | 367.87 | 368.91 to 368.91 | -0.28% |
| sg13g2_mux2_1/ff/slew/S-X@A0&!A1/fall/between | 301.25 | 302.56 to 302.56 | -0.43% |
| sg13g2_mux2_1/ff/delay/S-X@A0&!A1/rise | 119.91 | 119.91 to 119.91 | +0.00% |
| sg13g2_mux2_1/ff/slew/S-X@A0&!A1/rise | 14.95 | 14.94 to 14.94 | +0.00% |
| sg13g2_mux2_1/ff/delay/S-X@A0&!A1/rise/between | 246.30 | 248.67 to 248.67 | -0.95% |
| sg13g2_mux2_1/ff/slew/S-X@A0&!A1/rise/between | 32.46 | 32.61 to 32.61 | -0.46% |
| sg13g2_mux2_1/ff/delay/S-X/fall | 134.37 | 107.17 to 134.44 | +0.00% |
| sg13g2_mux2_1/ff/slew/S-X/fall | 59.49 | 59.49 to 59.72 | -0.00% |
| sg13g2_mux2_1/ff/delay/S-X/fall/between | 187.66 | 156.71 to 190.79 | +0.00% |
| sg13g2_mux2_1/ff/slew/S-X/fall/between | 27.80 | 28.21 to 36.66 | -1.47% |
| sg13g2_mux2_1/ff/delay/S-X/rise | 318.75 | 300.60 to 318.75 | +0.00% |
| sg13g2_mux2_1/ff/slew/S-X/rise | 126.65 | 109.48 to 127.04 | +0.00% |
| sg13g2_mux2_1/ff/delay/S-X/rise/between | 412.19 | 394.67 to 413.56 | +0.00% |
| sg13g2_mux2_1/ff/slew/S-X/rise/between | 376.48 | 377.55 to 377.91 | -0.28% |
| sg13g2_xor2_1/tt/delay/A-X@!B/fall | 283.06 | 283.20 to 283.20 | -0.05% |
| sg13g2_xor2_1/tt/slew/A-X@!B/fall | 206.09 | 206.47 to 206.47 | -0.19% |
| sg13g2_xor2_1/tt/delay/A-X@!B/fall/between | 512.18 | 516.96 to 516.96 | -0.92% |
| sg13g2_xor2_1/tt/slew/A-X@!B/fall/between | 283.05 | 282.57 to 282.57 | +0.17% |
| sg13g2_xor2_1/tt/delay/A-X@!B/rise | 348.65 | 348.81 to 348.81 | -0.05% |
| sg13g2_xor2_1/tt/slew/A-X@!B/rise | 335.10 | 335.91 to 335.91 | -0.24% |
| sg13g2_xor2_1/tt/delay/A-X@!B/rise/between | 1488.84 | 1492.62 to 1492.62 | -0.25% |
| sg13g2_xor2_1/tt/slew/A-X@!B/rise/between | 1944.39 | 1953.94 to 1953.94 | -0.49% |
| sg13g2_xor2_1/tt/delay/A-X@B/fall | 151.25 | 151.04 to 151.04 | +0.14% |
| sg13g2_xor2_1/tt/slew/A-X@B/fall | 101.09 | 101.29 to 101.29 | -0.20% |
| sg13g2_xor2_1/tt/delay/A-X@B/fall/between | 1694.69 | 1701.96 to 1701.96 | -0.43% |
| sg13g2_xor2_1/tt/slew/A-X@B/fall/between | 1405.10 | 1390.69 to 1390.69 | +1.04% |
| sg13g2_xor2_1/tt/delay/A-X@B/rise | 1181.85 | 1183.54 to 1183.54 | -0.14% |
| sg13g2_xor2_1/tt/slew/A-X@B/rise | 1470.50 | 1473.86 to 1473.86 | -0.23% |
| sg13g2_xor2_1/tt/delay/A-X@B/rise/between | 344.55 | 348.86 to 348.86 | -1.24% |
| sg13g2_xor2_1/tt/slew/A-X@B/rise/between | 261.27 | 264.19 to 264.19 | -1.11% |
| sg13g2_xor2_1/tt/delay/A-X/fall | 415.58 | 316.95 to 415.83 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall | 375.05 | 207.90 to 375.74 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/fall/between | 637.21 | 422.67 to 637.77 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall/between | 802.14 | 442.17 to 802.97 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/fall/bend1 | 117.09 | 85.63 to 117.18 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall/bend1 | 54.14 | 54.36 to 88.57 | -0.41% |
| sg13g2_xor2_1/tt/delay/A-X/fall/bend2 | 143.57 | 131.79 to 143.65 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall/bend2 | 85.58 | 85.92 to 149.36 | -0.39% |
| sg13g2_xor2_1/tt/delay/A-X/fall/bend3 | 195.53 | 178.66 to 195.60 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/fall/bend3 | 233.58 | 130.81 to 233.85 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/rise | 535.61 | 521.44 to 535.80 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/rise | 541.67 | 543.24 to 548.91 | -0.29% |
| sg13g2_xor2_1/tt/delay/A-X/rise/between | 366.74 | 265.03 to 374.03 | +0.00% |
| sg13g2_xor2_1/tt/slew/A-X/rise/between | 87.09 | 88.51 to 257.82 | -1.61% |
| sg13g2_xor2_1/tt/delay/A-X/rise/bend1 | 481.19 | 457.66 to 481.07 | +0.03% |
| sg13g2_xor2_1/tt/slew/A-X/rise/bend1 | 147.12 | 147.75 to 417.23 | -0.43% |
| sg13g2_xor2_1/tt/delay/A-X/rise/bend2 | 623.95 | 545.25 to 623.36 | +0.09% |
| sg13g2_xor2_1/tt/slew/A-X/rise/bend2 | 530.15 | 223.11 to 533.24 | +0.00% |
| sg13g2_xor2_1/tt/delay/A-X/rise/bend3 | 808.28 | 633.46 to 807.85 | +0.05% |
| sg13g2_xor2_1/tt/slew/A-X/rise/bend3 | 662.85 | 341.79 to 665.62 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X@!A/fall | 626.38 | 626.28 to 626.28 | +0.02% |
| sg13g2_xor2_1/tt/slew/B-X@!A/fall | 549.60 | 551.39 to 551.39 | -0.32% |
| sg13g2_xor2_1/tt/delay/B-X@!A/fall/between | 299.63 | 299.65 to 299.65 | -0.01% |
| sg13g2_xor2_1/tt/slew/B-X@!A/fall/between | 269.86 | 270.60 to 270.60 | -0.27% |
| sg13g2_xor2_1/tt/delay/B-X@!A/rise | 209.52 | 209.43 to 209.43 | +0.04% |
| sg13g2_xor2_1/tt/slew/B-X@!A/rise | 47.51 | 47.59 to 47.59 | -0.16% |
| sg13g2_xor2_1/tt/delay/B-X@!A/rise/between | 386.39 | 386.91 to 386.91 | -0.13% |
| sg13g2_xor2_1/tt/slew/B-X@!A/rise/between | 444.49 | 445.23 to 445.23 | -0.16% |
| sg13g2_xor2_1/tt/delay/B-X@A/fall | 221.76 | 221.59 to 221.59 | +0.08% |
| sg13g2_xor2_1/tt/slew/B-X@A/fall | 162.71 | 163.00 to 163.00 | -0.18% |
| sg13g2_xor2_1/tt/delay/B-X@A/fall/between | 1384.67 | 1383.17 to 1383.17 | +0.11% |
| sg13g2_xor2_1/tt/slew/B-X@A/fall/between | 1332.08 | 1324.55 to 1324.55 | +0.57% |
| sg13g2_xor2_1/tt/delay/B-X@A/rise | 414.07 | 414.66 to 414.66 | -0.14% |
| sg13g2_xor2_1/tt/slew/B-X@A/rise | 541.60 | 543.46 to 543.46 | -0.34% |
| sg13g2_xor2_1/tt/delay/B-X@A/rise/between | 829.82 | 835.87 to 835.87 | -0.72% |
| sg13g2_xor2_1/tt/slew/B-X@A/rise/between | 759.43 | 752.64 to 752.64 | +0.90% |
| sg13g2_xor2_1/tt/delay/B-X/fall | 477.20 | 342.85 to 476.66 | +0.11% |
| sg13g2_xor2_1/tt/slew/B-X/fall | 364.31 | 107.61 to 365.97 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/fall/between | 267.97 | 223.92 to 267.96 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/fall/between | 303.47 | 168.68 to 304.10 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/fall/bend1 | 113.82 | 82.29 to 113.89 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/fall/bend1 | 54.32 | 54.52 to 88.51 | -0.37% |
| sg13g2_xor2_1/tt/delay/B-X/fall/bend2 | 140.09 | 128.50 to 140.15 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/fall/bend2 | 85.74 | 85.97 to 149.28 | -0.27% |
| sg13g2_xor2_1/tt/delay/B-X/fall/bend3 | 192.31 | 175.00 to 192.33 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/fall/bend3 | 233.58 | 130.92 to 233.92 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/rise | 209.52 | 126.55 to 209.43 | +0.04% |
| sg13g2_xor2_1/tt/slew/B-X/rise | 47.51 | 47.59 to 101.02 | -0.16% |
| sg13g2_xor2_1/tt/delay/B-X/rise/between | 615.77 | 511.77 to 628.65 | +0.00% |
| sg13g2_xor2_1/tt/slew/B-X/rise/between | 508.49 | 281.27 to 517.18 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/rise/bend1 | 448.94 | 433.29 to 448.82 | +0.03% |
| sg13g2_xor2_1/tt/slew/B-X/rise/bend1 | 152.91 | 153.38 to 416.33 | -0.31% |
| sg13g2_xor2_1/tt/delay/B-X/rise/bend2 | 605.44 | 514.01 to 604.83 | +0.10% |
| sg13g2_xor2_1/tt/slew/B-X/rise/bend2 | 527.69 | 228.06 to 530.29 | +0.00% |
| sg13g2_xor2_1/tt/delay/B-X/rise/bend3 | 793.75 | 602.57 to 793.27 | +0.06% |
| sg13g2_xor2_1/tt/slew/B-X/rise/bend3 | 659.54 | 345.69 to 663.42 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X@!B/fall | 763.27 | 763.37 to 763.37 | -0.01% |
| sg13g2_xor2_1/ss/slew/A-X@!B/fall | 556.11 | 557.24 to 557.24 | -0.20% |
| sg13g2_xor2_1/ss/delay/A-X@!B/fall/between | 306.24 | 309.90 to 309.90 | -1.18% |
| sg13g2_xor2_1/ss/slew/A-X@!B/fall/between | 82.74 | 82.86 to 82.86 | -0.15% |
| sg13g2_xor2_1/ss/delay/A-X@!B/rise | 529.49 | 529.42 to 529.42 | +0.01% |
| sg13g2_xor2_1/ss/slew/A-X@!B/rise | 195.17 | 195.72 to 195.72 | -0.28% |
| sg13g2_xor2_1/ss/delay/A-X@!B/rise/between | 734.09 | 737.66 to 737.66 | -0.48% |
| sg13g2_xor2_1/ss/slew/A-X@!B/rise/between | 680.67 | 682.84 to 682.84 | -0.32% |
| sg13g2_xor2_1/ss/delay/A-X@B/fall | 740.41 | 740.79 to 740.79 | -0.05% |
| sg13g2_xor2_1/ss/slew/A-X@B/fall | 621.73 | 623.46 to 623.46 | -0.28% |
| sg13g2_xor2_1/ss/delay/A-X@B/fall/between | 947.66 | 948.13 to 948.13 | -0.05% |
| sg13g2_xor2_1/ss/slew/A-X@B/fall/between | 819.61 | 816.71 to 816.71 | +0.36% |
| sg13g2_xor2_1/ss/delay/A-X@B/rise | 475.55 | 474.90 to 474.90 | +0.14% |
| sg13g2_xor2_1/ss/slew/A-X@B/rise | 361.37 | 363.25 to 363.25 | -0.52% |
| sg13g2_xor2_1/ss/delay/A-X@B/rise/between | 938.00 | 938.71 to 938.71 | -0.08% |
| sg13g2_xor2_1/ss/slew/A-X@B/rise/between | 1118.26 | 1119.99 to 1119.99 | -0.15% |
| sg13g2_xor2_1/ss/delay/A-X/fall | 290.23 | 218.41 to 290.09 | +0.05% |
| sg13g2_xor2_1/ss/slew/A-X/fall | 50.83 | 50.50 to 121.11 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X/fall/between | 307.52 | 286.74 to 309.90 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall/between | 111.57 | 82.86 to 167.91 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X/fall/bend1 | 183.80 | 137.23 to 183.94 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall/bend1 | 88.12 | 88.45 to 145.83 | -0.37% |
| sg13g2_xor2_1/ss/delay/A-X/fall/bend2 | 227.36 | 213.91 to 227.49 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall/bend2 | 140.46 | 140.94 to 246.37 | -0.34% |
| sg13g2_xor2_1/ss/delay/A-X/fall/bend3 | 319.85 | 285.66 to 319.92 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/fall/bend3 | 385.33 | 215.79 to 386.17 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X/rise | 348.41 | 313.42 to 348.71 | +0.00% |
| sg13g2_xor2_1/ss/slew/A-X/rise | 326.60 | 327.62 to 335.85 | -0.31% |
| sg13g2_xor2_1/ss/delay/A-X/rise/between | 2520.51 | 2509.60 to 2516.97 | +0.14% |
| sg13g2_xor2_1/ss/slew/A-X/rise/between | 3021.59 | 3033.63 to 3037.04 | -0.40% |
| sg13g2_xor2_1/ss/delay/A-X/rise/bend1 | 692.40 | 669.10 to 692.27 | +0.02% |
| sg13g2_xor2_1/ss/slew/A-X/rise/bend1 | 212.53 | 213.24 to 523.49 | -0.33% |
| sg13g2_xor2_1/ss/delay/A-X/rise/bend2 | 892.11 | 792.27 to 891.22 | +0.10% |
| sg13g2_xor2_1/ss/slew/A-X/rise/bend2 | 665.92 | 337.78 to 668.40 | +0.00% |
| sg13g2_xor2_1/ss/delay/A-X/rise/bend3 | 1134.00 | 932.11 to 1133.42 | +0.05% |
| sg13g2_xor2_1/ss/slew/A-X/rise/bend3 | 838.38 | 526.47 to 843.51 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X@!A/fall | 338.78 | 338.77 to 338.77 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X@!A/fall | 215.38 | 216.03 to 216.03 | -0.30% |
| sg13g2_xor2_1/ss/delay/B-X@!A/fall/between | 589.59 | 596.98 to 596.98 | -1.24% |
| sg13g2_xor2_1/ss/slew/B-X@!A/fall/between | 205.42 | 205.04 to 205.04 | +0.18% |
| sg13g2_xor2_1/ss/delay/B-X@!A/rise | 608.66 | 608.73 to 608.73 | -0.01% |
| sg13g2_xor2_1/ss/slew/B-X@!A/rise | 333.19 | 334.19 to 334.19 | -0.30% |
| sg13g2_xor2_1/ss/delay/B-X@!A/rise/between | 556.33 | 563.52 to 563.52 | -1.28% |
| sg13g2_xor2_1/ss/slew/B-X@!A/rise/between | 179.71 | 178.81 to 178.81 | +0.50% |
| sg13g2_xor2_1/ss/delay/B-X@A/fall | 213.29 | 213.05 to 213.05 | +0.11% |
| sg13g2_xor2_1/ss/slew/B-X@A/fall | 135.60 | 136.26 to 136.26 | -0.48% |
| sg13g2_xor2_1/ss/delay/B-X@A/fall/between | 681.59 | 697.67 to 697.67 | -2.30% |
| sg13g2_xor2_1/ss/slew/B-X@A/fall/between | 513.02 | 526.29 to 526.29 | -2.52% |
| sg13g2_xor2_1/ss/delay/B-X@A/rise | 329.73 | 329.95 to 329.95 | -0.07% |
| sg13g2_xor2_1/ss/slew/B-X@A/rise | 220.01 | 220.72 to 220.72 | -0.32% |
| sg13g2_xor2_1/ss/delay/B-X@A/rise/between | 851.26 | 852.29 to 852.29 | -0.12% |
| sg13g2_xor2_1/ss/slew/B-X@A/rise/between | 1109.04 | 1112.20 to 1112.20 | -0.28% |
| sg13g2_xor2_1/ss/delay/B-X/fall | 213.15 | 155.76 to 213.08 | +0.03% |
| sg13g2_xor2_1/ss/slew/B-X/fall | 63.27 | 63.29 to 103.54 | -0.03% |
| sg13g2_xor2_1/ss/delay/B-X/fall/between | 1680.53 | 1025.73 to 1681.46 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall/between | 2180.03 | 1207.63 to 2185.07 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/fall/bend1 | 180.06 | 132.34 to 180.18 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall/bend1 | 88.39 | 88.73 to 146.01 | -0.38% |
| sg13g2_xor2_1/ss/delay/B-X/fall/bend2 | 223.24 | 209.06 to 223.36 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall/bend2 | 140.70 | 141.11 to 246.41 | -0.29% |
| sg13g2_xor2_1/ss/delay/B-X/fall/bend3 | 315.09 | 281.20 to 315.09 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/fall/bend3 | 385.34 | 216.10 to 386.10 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/rise | 1192.15 | 1153.39 to 1192.75 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/rise | 1386.66 | 1382.04 to 1389.02 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/rise/between | 376.25 | 292.43 to 382.78 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/rise/between | 103.32 | 101.90 to 196.82 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/rise/bend1 | 657.28 | 641.30 to 657.12 | +0.02% |
| sg13g2_xor2_1/ss/slew/B-X/rise/bend1 | 217.83 | 218.79 to 520.21 | -0.44% |
| sg13g2_xor2_1/ss/delay/B-X/rise/bend2 | 871.08 | 757.49 to 870.45 | +0.07% |
| sg13g2_xor2_1/ss/slew/B-X/rise/bend2 | 661.25 | 342.50 to 665.40 | +0.00% |
| sg13g2_xor2_1/ss/delay/B-X/rise/bend3 | 1117.35 | 897.19 to 1117.43 | +0.00% |
| sg13g2_xor2_1/ss/slew/B-X/rise/bend3 | 833.34 | 530.48 to 838.53 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X@!B/fall | 556.66 | 557.01 to 557.01 | -0.06% |
| sg13g2_xor2_1/ff/slew/A-X@!B/fall | 618.57 | 621.80 to 621.80 | -0.52% |
| sg13g2_xor2_1/ff/delay/A-X@!B/fall/between | 390.72 | 391.32 to 391.32 | -0.15% |
| sg13g2_xor2_1/ff/slew/A-X@!B/fall/between | 306.66 | 307.34 to 307.34 | -0.22% |
| sg13g2_xor2_1/ff/delay/A-X@!B/rise | 344.25 | 344.25 to 344.25 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X@!B/rise | 145.31 | 145.54 to 145.54 | -0.16% |
| sg13g2_xor2_1/ff/delay/A-X@!B/rise/between | 313.20 | 313.44 to 313.44 | -0.08% |
| sg13g2_xor2_1/ff/slew/A-X@!B/rise/between | 177.40 | 177.27 to 177.27 | +0.07% |
| sg13g2_xor2_1/ff/delay/A-X@B/fall | 1267.53 | 1267.84 to 1267.84 | -0.02% |
| sg13g2_xor2_1/ff/slew/A-X@B/fall | 1183.31 | 1185.75 to 1185.75 | -0.21% |
| sg13g2_xor2_1/ff/delay/A-X@B/fall/between | 771.02 | 776.66 to 776.66 | -0.73% |
| sg13g2_xor2_1/ff/slew/A-X@B/fall/between | 640.39 | 638.74 to 638.74 | +0.26% |
| sg13g2_xor2_1/ff/delay/A-X@B/rise | 596.05 | 596.87 to 596.87 | -0.14% |
| sg13g2_xor2_1/ff/slew/A-X@B/rise | 590.94 | 592.00 to 592.00 | -0.18% |
| sg13g2_xor2_1/ff/delay/A-X@B/rise/between | 473.43 | 475.16 to 475.16 | -0.36% |
| sg13g2_xor2_1/ff/slew/A-X@B/rise/between | 477.84 | 473.98 to 473.98 | +0.81% |
| sg13g2_xor2_1/ff/delay/A-X/fall | 328.14 | 219.02 to 328.39 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall | 425.83 | 228.89 to 426.52 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/fall/between | 506.63 | 286.01 to 511.29 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall/between | 409.42 | 189.25 to 409.44 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/fall/bend1 | 76.65 | 60.48 to 76.70 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall/bend1 | 36.45 | 36.61 to 62.43 | -0.44% |
| sg13g2_xor2_1/ff/delay/A-X/fall/bend2 | 94.31 | 92.12 to 94.37 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall/bend2 | 58.02 | 58.20 to 105.03 | -0.32% |
| sg13g2_xor2_1/ff/delay/A-X/fall/bend3 | 135.78 | 117.71 to 135.85 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/fall/bend3 | 164.03 | 89.06 to 164.30 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/rise | 67.99 | 55.49 to 68.01 | +0.00% |
| sg13g2_xor2_1/ff/slew/A-X/rise | 48.29 | 48.42 to 52.35 | -0.28% |
| sg13g2_xor2_1/ff/delay/A-X/rise/between | 274.90 | 265.77 to 265.83 | +3.41% |
| sg13g2_xor2_1/ff/slew/A-X/rise/between | 181.84 | 112.43 to 247.11 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/rise/bend1 | 258.49 | 232.97 to 258.41 | +0.03% |
| sg13g2_xor2_1/ff/slew/A-X/rise/bend1 | 89.84 | 89.82 to 229.70 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/rise/bend2 | 320.45 | 298.46 to 320.21 | +0.07% |
| sg13g2_xor2_1/ff/slew/A-X/rise/bend2 | 294.85 | 140.10 to 295.82 | +0.00% |
| sg13g2_xor2_1/ff/delay/A-X/rise/bend3 | 419.84 | 354.22 to 419.79 | +0.01% |
| sg13g2_xor2_1/ff/slew/A-X/rise/bend3 | 375.08 | 216.98 to 377.31 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X@!A/fall | 424.27 | 424.51 to 424.51 | -0.06% |
| sg13g2_xor2_1/ff/slew/B-X@!A/fall | 376.89 | 377.97 to 377.97 | -0.29% |
| sg13g2_xor2_1/ff/delay/B-X@!A/fall/between | 89.72 | 89.74 to 89.74 | -0.03% |
| sg13g2_xor2_1/ff/slew/B-X@!A/fall/between | 47.38 | 47.48 to 47.48 | -0.21% |
| sg13g2_xor2_1/ff/delay/B-X@!A/rise | 83.84 | 83.80 to 83.80 | +0.05% |
| sg13g2_xor2_1/ff/slew/B-X@!A/rise | 38.10 | 38.03 to 38.03 | +0.20% |
| sg13g2_xor2_1/ff/delay/B-X@!A/rise/between | 116.35 | 116.80 to 116.80 | -0.38% |
| sg13g2_xor2_1/ff/slew/B-X@!A/rise/between | 109.57 | 109.79 to 109.79 | -0.20% |
| sg13g2_xor2_1/ff/delay/B-X@A/fall | 324.83 | 324.39 to 324.39 | +0.14% |
| sg13g2_xor2_1/ff/slew/B-X@A/fall | 308.22 | 309.80 to 309.80 | -0.51% |
| sg13g2_xor2_1/ff/delay/B-X@A/fall/between | 1481.43 | 1495.25 to 1495.25 | -0.92% |
| sg13g2_xor2_1/ff/slew/B-X@A/fall/between | 1174.74 | 1174.58 to 1174.58 | +0.01% |
| sg13g2_xor2_1/ff/delay/B-X@A/rise | 212.90 | 213.13 to 213.13 | -0.11% |
| sg13g2_xor2_1/ff/slew/B-X@A/rise | 215.27 | 215.81 to 215.81 | -0.25% |
| sg13g2_xor2_1/ff/delay/B-X@A/rise/between | 553.65 | 554.73 to 554.73 | -0.20% |
| sg13g2_xor2_1/ff/slew/B-X@A/rise/between | 749.15 | 751.57 to 751.57 | -0.32% |
| sg13g2_xor2_1/ff/delay/B-X/fall | 918.33 | 541.19 to 918.96 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall | 1153.96 | 622.36 to 1155.41 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/fall/between | 179.70 | 176.56 to 178.51 | +0.66% |
| sg13g2_xor2_1/ff/slew/B-X/fall/between | 106.64 | 46.58 to 161.93 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/fall/bend1 | 74.42 | 58.30 to 74.46 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall/bend1 | 36.57 | 36.73 to 62.38 | -0.44% |
| sg13g2_xor2_1/ff/delay/B-X/fall/bend2 | 91.95 | 90.00 to 91.99 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall/bend2 | 58.12 | 58.32 to 105.05 | -0.34% |
| sg13g2_xor2_1/ff/delay/B-X/fall/bend3 | 133.72 | 115.25 to 133.75 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/fall/bend3 | 164.03 | 89.17 to 164.24 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise | 746.01 | 582.48 to 747.29 | +0.00% |
| sg13g2_xor2_1/ff/slew/B-X/rise | 676.16 | 569.01 to 680.28 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise/between | 293.98 | 277.91 to 286.57 | +2.58% |
| sg13g2_xor2_1/ff/slew/B-X/rise/between | 212.90 | 121.21 to 296.72 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise/bend1 | 238.21 | 217.54 to 238.13 | +0.03% |
| sg13g2_xor2_1/ff/slew/B-X/rise/bend1 | 92.72 | 92.74 to 229.15 | -0.02% |
| sg13g2_xor2_1/ff/delay/B-X/rise/bend2 | 308.86 | 278.73 to 308.67 | +0.06% |
| sg13g2_xor2_1/ff/slew/B-X/rise/bend2 | 293.23 | 142.90 to 294.72 | +0.00% |
| sg13g2_xor2_1/ff/delay/B-X/rise/bend3 | 410.82 | 334.58 to 410.78 | +0.01% |
| sg13g2_xor2_1/ff/slew/B-X/rise/bend3 | 372.70 | 219.22 to 375.30 | +0.00% |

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
| sg13g2_nand2_2/ss/capacitance/A | capacitance is 5.959 fF; charge over swing in ngspice is 3.586 to 5.958 fF |
| sg13g2_nand2_2/ss/capacitance/B | capacitance is 5.57 fF; charge over swing in ngspice is 4.113 to 5.647 fF |
| sg13g2_nand2_2/ff/capacitance/A | capacitance is 6.44 fF; charge over swing in ngspice is 3.799 to 6.439 fF |
| sg13g2_nand2_2/ff/capacitance/B | capacitance is 6.077 fF; charge over swing in ngspice is 4.561 to 6.144 fF |
| sg13g2_a21oi_1/tt/capacitance/A1 | capacitance is 3.122 fF; charge over swing in ngspice is 1.965 to 3.158 fF |
| sg13g2_a21oi_1/tt/capacitance/A2 | capacitance is 2.994 fF; charge over swing in ngspice is 2.365 to 3.004 fF |
| sg13g2_a21oi_1/tt/capacitance/B1 | capacitance is 3.247 fF; charge over swing in ngspice is 1.919 to 3.245 fF |
| sg13g2_a21oi_1/ss/capacitance/A1 | capacitance is 2.994 fF; charge over swing in ngspice is 1.994 to 3.029 fF |
| sg13g2_a21oi_1/ss/capacitance/A2 | capacitance is 2.86 fF; charge over swing in ngspice is 2.252 to 2.869 fF |
| sg13g2_a21oi_1/ss/capacitance/B1 | capacitance is 3.129 fF; charge over swing in ngspice is 1.861 to 3.128 fF |
| sg13g2_a21oi_1/ff/capacitance/A1 | capacitance is 3.255 fF; charge over swing in ngspice is 2.115 to 3.286 fF |
| sg13g2_a21oi_1/ff/capacitance/A2 | capacitance is 3.135 fF; charge over swing in ngspice is 2.477 to 3.142 fF |
| sg13g2_a21oi_1/ff/capacitance/B1 | capacitance is 3.372 fF; charge over swing in ngspice is 1.974 to 3.372 fF |
| sg13g2_mux2_1/tt/capacitance/A0 | capacitance is 3.117 fF; charge over swing in ngspice is 2.085 to 3.115 fF |
| sg13g2_mux2_1/tt/capacitance/A1 | capacitance is 4.146 fF; charge over swing in ngspice is 2.504 to 4.133 fF |
| sg13g2_mux2_1/tt/capacitance/S | capacitance is 5.215 fF; charge over swing in ngspice is 4.435 to 5.219 fF |
| sg13g2_mux2_1/ss/capacitance/A0 | capacitance is 3.005 fF; charge over swing in ngspice is 2.028 to 3.004 fF |
| sg13g2_mux2_1/ss/capacitance/A1 | capacitance is 4.033 fF; charge over swing in ngspice is 2.595 to 4.034 fF |
| sg13g2_mux2_1/ss/capacitance/S | capacitance is 5.002 fF; charge over swing in ngspice is 4.247 to 4.436 fF |
| sg13g2_mux2_1/ff/capacitance/A0 | capacitance is 3.235 fF; charge over swing in ngspice is 1.989 to 3.234 fF |
| sg13g2_mux2_1/ff/capacitance/A1 | capacitance is 4.265 fF; charge over swing in ngspice is 2.572 to 4.265 fF |
| sg13g2_mux2_1/ff/capacitance/S | capacitance is 5.44 fF; charge over swing in ngspice is 4.642 to 5.444 fF |
| sg13g2_xor2_1/tt/capacitance/A | capacitance is 4.932 fF; charge over swing in ngspice is 4.865 to 4.917 fF |
| sg13g2_xor2_1/tt/capacitance/B | capacitance is 4.64 fF; charge over swing in ngspice is 4.542 to 4.644 fF |
| sg13g2_xor2_1/ss/capacitance/A | capacitance is 4.717 fF; charge over swing in ngspice is 4.651 to 4.72 fF |
| sg13g2_xor2_1/ss/capacitance/B | capacitance is 4.468 fF; charge over swing in ngspice is 4.307 to 4.39 fF |
| sg13g2_xor2_1/ff/capacitance/A | capacitance is 5.163 fF; charge over swing in ngspice is 5.105 to 5.171 fF |
| sg13g2_xor2_1/ff/capacitance/B | capacitance is 4.82 fF; charge over swing in ngspice is 4.61 to 4.807 fF |
