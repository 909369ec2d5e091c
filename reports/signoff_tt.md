# Sign-off figures

Written by tools/signoff_report.tcl from the report.json of the signoff run of .ci/run (make check) on a fresh clone of commit 1ae7ab1, 2026-12-20, 8 cores.
The verdict of that run was SIGNOFF OPEN.

- kit_median_error_tt_plain_pct: 6.27

| item | table (ps) | ngspice (ps) | error |
|---|---:|---:|---:|
| sg13g2_inv_2/tt/delay/A-Y/fall | 52.06 | 52.08 | -0.03% |
| sg13g2_inv_2/tt/slew/A-Y/fall | 47.32 | 46.83 | +1.05% |
| sg13g2_inv_2/tt/delay/A-Y/fall/between | 299.08 | 302.87 | -1.25% |
| sg13g2_inv_2/tt/slew/A-Y/fall/between | 305.90 | 311.00 | -1.64% |
| sg13g2_inv_2/tt/delay/A-Y/rise | 140.68 | 140.88 | -0.14% |
| sg13g2_inv_2/tt/slew/A-Y/rise | 160.96 | 161.99 | -0.64% |
| sg13g2_inv_2/tt/delay/A-Y/rise/between | 260.40 | 260.64 | -0.09% |
| sg13g2_inv_2/tt/slew/A-Y/rise/between | 223.74 | 221.07 | +1.21% |
| sg13g2_nand2_2/tt/delay/A-Y/fall | 103.39 | 103.32 | +0.07% |
| sg13g2_nand2_2/tt/slew/A-Y/fall | 70.44 | 70.23 | +0.30% |
| sg13g2_nand2_2/tt/delay/A-Y/fall/between | 192.52 | 192.58 | -0.03% |
| sg13g2_nand2_2/tt/slew/A-Y/fall/between | 185.14 | 185.49 | -0.19% |
| sg13g2_nand2_2/tt/delay/A-Y/rise | 564.95 | 565.84 | -0.16% |
| sg13g2_nand2_2/tt/slew/A-Y/rise | 726.86 | 729.43 | -0.35% |
| sg13g2_nand2_2/tt/delay/A-Y/rise/between | 60.83 | 61.22 | -0.64% |
| sg13g2_nand2_2/tt/slew/A-Y/rise/between | 47.01 | 46.91 | +0.21% |
| sg13g2_nand2_2/tt/delay/B-Y/fall | 1299.49 | 1302.23 | -0.21% |
| sg13g2_nand2_2/tt/slew/B-Y/fall | 1683.84 | 1691.04 | -0.43% |
| sg13g2_nand2_2/tt/delay/B-Y/fall/between | 503.50 | 509.71 | -1.22% |
| sg13g2_nand2_2/tt/slew/B-Y/fall/between | 382.73 | 388.28 | -1.43% |
| sg13g2_nand2_2/tt/delay/B-Y/rise | 45.10 | 45.17 | -0.15% |
| sg13g2_nand2_2/tt/slew/B-Y/rise | 28.73 | 28.69 | +0.14% |
| sg13g2_nand2_2/tt/delay/B-Y/rise/between | 1055.93 | 1070.91 | -1.40% |
| sg13g2_nand2_2/tt/slew/B-Y/rise/between | 791.44 | 788.46 | +0.38% |

| item | result |
|---|---|
| sg13g2_inv_2/tt/capacitance/A | capacitance is 6.718 fF; charge over swing in ngspice is 6.718 to 6.719 fF |
| sg13g2_nand2_2/tt/capacitance/A | capacitance is 6.642 fF; charge over swing in ngspice is 4.046 to 6.642 fF |
| sg13g2_nand2_2/tt/capacitance/B | capacitance is 6.486 fF; charge over swing in ngspice is 5.001 to 6.551 fF |
