# Timed path of xtalk_path

Written by `asxcap sta --corner ss --line built --build build/check --solver build/check/solver --report build/check/reports/sta_ss.md` in make check on d119a80, 2026-12-20.

The path runs from port in to u_rcv/A. Quiet and hurt paths are held within 10.0% of ngspice runs of the same path at transistor level; with the SDF read, OpenSTA's min and max must equal the sums of the helped and hurt triples along the path.

| check | OpenSTA (ps) | reference (ps) | error | verdict |
|---|---:|---:|---:|---|
| quiet, start rise | 1525.19 | 1534.66 (ngspice) | -0.62% | passes |
| SDF min, start rise | 458.503 | 458.503 (sum of triples) | +0.000 ps | passes |
| SDF max, start rise | 2422.570 | 2422.570 (sum of triples) | -0.000 ps | passes |
| SDF typ sum, start rise | 1504.76 | 1534.66 (ngspice) | -1.95% | passes |
| hurt, start rise | 2422.57 | 2478.75 (ngspice) | -2.27% | passes |
| quiet, start fall | 916.55 | 931.77 (ngspice) | -1.63% | passes |
| SDF min, start fall | 276.056 | 276.056 (sum of triples) | +0.000 ps | passes |
| SDF max, start fall | 1422.087 | 1422.087 (sum of triples) | +0.000 ps | passes |
| SDF typ sum, start fall | 887.60 | 931.77 (ngspice) | -4.74% | passes |
| hurt, start fall | 1422.09 | 1483.77 (ngspice) | -4.16% | passes |
