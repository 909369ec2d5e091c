# Timed path of xtalk_path

Written by `asxcap sta --corner tt --build build/check --solver build/check/solver --report build/check/reports/sta_tt.md` in make check on 27d4fb0, 2026-12-21.

The path runs from port in to u_rcv/A. Quiet and hurt paths are held within 10.0% of ngspice runs of the same path at transistor level; with the SDF read, OpenSTA's min and max must equal the sums of the helped and hurt triples along the path.

| check | OpenSTA (ps) | reference (ps) | error | verdict |
|---|---:|---:|---:|---|
| quiet, start rise | 964.13 | 956.57 (ngspice) | +0.79% | passes |
| SDF min, start rise | 262.591 | 262.591 (sum of triples) | +0.000 ps | passes |
| SDF max, start rise | 1546.745 | 1546.745 (sum of triples) | +0.000 ps | passes |
| SDF typ sum, start rise | 941.48 | 956.57 (ngspice) | -1.58% | passes |
| hurt, start rise | 1546.75 | 1555.74 (ngspice) | -0.58% | passes |
| quiet, start fall | 565.79 | 571.92 (ngspice) | -1.07% | passes |
| SDF min, start fall | 167.849 | 167.849 (sum of triples) | +0.000 ps | passes |
| SDF max, start fall | 883.426 | 883.426 (sum of triples) | +0.000 ps | passes |
| SDF typ sum, start fall | 545.75 | 571.92 (ngspice) | -4.58% | passes |
| hurt, start fall | 883.43 | 921.04 (ngspice) | -4.08% | passes |
