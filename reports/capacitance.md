Written by asxcap capacitance --solver build/check/solver --report build/check/reports/capacitance.md in make check on 27d4fb0, 2026-12-21.

| geometry | entry | closed form (fF/um) | solver (fF/um) | error |
|---|---|---:|---:|---:|
| paper | cg1 | 0.1799 | 0.1911 | -5.9% |
| paper | cg2 | 0.1799 | 0.1911 | -5.9% |
| paper | cm | 0.0205 | 0.0037 | +451.9% |
| asymmetric | cg1 | 0.1799 | 0.1916 | -6.1% |
| asymmetric | cg2 | 0.1271 | 0.1203 | +5.6% |
| asymmetric | cm | 0.0152 | 0.0032 | +369.1% |
| metal1_pair | cg1 | 0.0502 | 0.0501 | +0.2% |
| metal1_pair | cg2 | 0.0502 | 0.0501 | +0.2% |
| metal1_pair | cm | 0.0657 | 0.1284 | -48.8% |
| metal2_pair | cg1 | 0.0426 | 0.0430 | -0.9% |
| metal2_pair | cg2 | 0.0426 | 0.0430 | -0.9% |
| metal2_pair | cm | 0.0699 | 0.1322 | -47.1% |
| metal2_unequal | cg1 | 0.0355 | 0.0393 | -9.7% |
| metal2_unequal | cg2 | 0.0612 | 0.0576 | +6.2% |
| metal2_unequal | cm | 0.0744 | 0.1373 | -45.8% |
| metal2_double_spacing | cg1 | 0.0452 | 0.0456 | -0.7% |
| metal2_double_spacing | cg2 | 0.0452 | 0.0456 | -0.7% |
| metal2_double_spacing | cm | 0.0503 | 0.0774 | -35.0% |
| metal3_wide | cg1 | 0.0505 | 0.0522 | -3.2% |
| metal3_wide | cg2 | 0.0505 | 0.0522 | -3.2% |
| metal3_wide | cm | 0.0911 | 0.1527 | -40.3% |
| metal4_unequal | cg1 | 0.0545 | 0.0528 | +3.3% |
| metal4_unequal | cg2 | 0.0320 | 0.0348 | -7.9% |
| metal4_unequal | cm | 0.0604 | 0.0781 | -22.7% |
| metal5_pair | cg1 | 0.0318 | 0.0324 | -1.9% |
| metal5_pair | cg2 | 0.0318 | 0.0324 | -1.9% |
| metal5_pair | cm | 0.0748 | 0.1371 | -45.4% |
| topmetal1_pair | cg1 | 0.0548 | 0.0544 | +0.8% |
| topmetal1_pair | cg2 | 0.0548 | 0.0544 | +0.8% |
| topmetal1_pair | cm | 0.0595 | 0.0889 | -33.0% |

Closed form 26 us against solver 0.27 s for paper, a ratio of 10500.
