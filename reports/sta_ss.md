# Timed path of xtalk_path

Written by `asxcap sta --corner ss --line built --build build/check --solver build/check/solver --report build/check/reports/sta_ss.md` in make check on 27d4fb0, 2026-12-21.

The path runs from port in to u_rcv/A. Quiet and hurt paths are held within 10.0% of ngspice runs of the same path at transistor level; with the SDF read, OpenSTA's min and max must equal the sums of the helped and hurt triples along the path.

| check | OpenSTA (ps) | reference (ps) | error | verdict |
|---|---:|---:|---:|---|
| quiet, start rise | 1524.81 | 1522.52 (ngspice) | +0.15% | passes |
| SDF min, start rise | 440.428 | 440.428 (sum of triples) | -0.000 ps | passes |
| SDF max, start rise | 2404.685 | 2404.685 (sum of triples) | +0.000 ps | passes |
| SDF typ sum, start rise | 1492.15 | 1522.52 (ngspice) | -1.99% | passes |
| hurt, start rise | 2404.69 | 2463.08 (ngspice) | -2.37% | passes |
| quiet, start fall | 906.15 | 921.12 (ngspice) | -1.62% | passes |
| SDF min, start fall | 264.783 | 264.783 (sum of triples) | +0.000 ps | passes |
| SDF max, start fall | 1410.700 | 1410.700 (sum of triples) | +0.000 ps | passes |
| SDF typ sum, start fall | 877.34 | 921.12 (ngspice) | -4.75% | passes |
| hurt, start fall | 1410.70 | 1463.86 (ngspice) | -3.63% | passes |
