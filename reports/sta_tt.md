# Timed path of xtalk_path

Written by `asxcap sta --corner tt --build build/check --solver build/check/solver --report build/check/reports/sta_tt.md` in make check on d119a80, 2026-12-20.

The path runs from port in to u_rcv/A. Quiet and hurt paths are held within 10.0% of ngspice runs of the same path at transistor level; with the SDF read, OpenSTA's min and max must equal the sums of the helped and hurt triples along the path.

| check | OpenSTA (ps) | reference (ps) | error | verdict |
|---|---:|---:|---:|---|
| quiet, start rise | 970.18 | 966.56 (ngspice) | +0.37% | passes |
| SDF min, start rise | 275.183 | 275.183 (sum of triples) | +0.000 ps | passes |
| SDF max, start rise | 1561.580 | 1561.580 (sum of triples) | -0.000 ps | passes |
| SDF typ sum, start rise | 951.70 | 966.56 (ngspice) | -1.54% | passes |
| hurt, start rise | 1561.58 | 1567.98 (ngspice) | -0.41% | passes |
| quiet, start fall | 575.36 | 581.18 (ngspice) | -1.00% | passes |
| SDF min, start fall | 175.520 | 175.520 (sum of triples) | +0.000 ps | passes |
| SDF max, start fall | 892.966 | 892.966 (sum of triples) | +0.000 ps | passes |
| SDF typ sum, start fall | 554.75 | 581.18 (ngspice) | -4.55% | passes |
| hurt, start fall | 892.97 | 937.82 (ngspice) | -4.78% | passes |
