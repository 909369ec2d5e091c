Written by bin/asxcap capacitance in .ci/run (make check) on a fresh clone of commit c49c914, 2026-12-19, 8 cores. Solver results from python3 -m solver static in the same run.

| geometry | entry | closed form (fF/um) | solver (fF/um) | error |
|---|---|---:|---:|---:|
| paper | cg1 | 0.1799 | 0.1911 | -5.9% |
| paper | cg2 | 0.1799 | 0.1911 | -5.9% |
| paper | cm | 0.0205 | 0.0037 | +451.9% |
| metal2_pair | cg1 | 0.0426 | 0.0430 | -0.9% |
| metal2_pair | cg2 | 0.0426 | 0.0430 | -0.9% |
| metal2_pair | cm | 0.0699 | 0.1322 | -47.1% |
| asymmetric | cg1 | 0.1782 | 0.1916 | -7.0% |
| asymmetric | cg2 | 0.1287 | 0.1203 | +6.9% |
| asymmetric | cm | 0.0136 | 0.0032 | +319.4% |
| metal2_unequal | cg1 | 0.0348 | 0.0393 | -11.4% |
| metal2_unequal | cg2 | 0.0619 | 0.0576 | +7.3% |
| metal2_unequal | cm | 0.0737 | 0.1373 | -46.3% |
| wide_narrow | cg1 | 0.0987 | 0.0981 | +0.6% |
| wide_narrow | cg2 | 0.0594 | 0.0609 | -2.6% |
| wide_narrow | cm | 0.0476 | 0.0614 | -22.5% |
| metal1_pair | cg1 | 0.0499 | 0.0498 | +0.2% |
| metal1_pair | cg2 | 0.0499 | 0.0498 | +0.2% |
| metal1_pair | cm | 0.0653 | 0.1242 | -47.5% |
| metal2_double_spacing | cg1 | 0.0452 | 0.0456 | -0.7% |
| metal2_double_spacing | cg2 | 0.0452 | 0.0456 | -0.7% |
| metal2_double_spacing | cm | 0.0503 | 0.0774 | -35.0% |
| metal3_wide | cg1 | 0.0515 | 0.0532 | -3.3% |
| metal3_wide | cg2 | 0.0515 | 0.0532 | -3.3% |
| metal3_wide | cm | 0.0908 | 0.1523 | -40.4% |
| metal5_pair | cg1 | 0.0325 | 0.0331 | -1.9% |
| metal5_pair | cg2 | 0.0325 | 0.0331 | -1.9% |
| metal5_pair | cm | 0.0745 | 0.1368 | -45.5% |
| thin_oxide_flat | cg1 | 0.3715 | 0.4691 | -20.8% |
| thin_oxide_flat | cg2 | 0.3715 | 0.4691 | -20.8% |
| thin_oxide_flat | cm | 0.0649 | 0.0257 | +152.6% |

Closed form 20 us against solver 0.45 s for paper, a ratio of 22844.
