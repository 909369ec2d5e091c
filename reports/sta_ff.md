# Timed path of xtalk_path

Written by `asxcap sta --corner ff --line built --build build/check --solver build/check/solver --report build/check/reports/sta_ff.md` in make check on 27d4fb0, 2026-12-21.

The path runs from port in to u_rcv/A. Quiet and hurt paths are held within 10.0% of ngspice runs of the same path at transistor level; with the SDF read, OpenSTA's min and max must equal the sums of the helped and hurt triples along the path.

| check | OpenSTA (ps) | reference (ps) | error | verdict |
|---|---:|---:|---:|---|
| quiet, start rise | 613.28 | 605.44 (ngspice) | +1.29% | passes |
| SDF min, start rise | 160.471 | 160.471 (sum of triples) | +0.000 ps | passes |
| SDF max, start rise | 1006.320 | 1006.320 (sum of triples) | +0.000 ps | passes |
| SDF typ sum, start rise | 597.61 | 605.44 (ngspice) | -1.29% | passes |
| hurt, start rise | 1006.32 | 994.30 (ngspice) | +1.21% | passes |
| quiet, start fall | 373.15 | 375.33 (ngspice) | -0.58% | passes |
| SDF min, start fall | 113.014 | 113.014 (sum of triples) | +0.000 ps | passes |
| SDF max, start fall | 583.645 | 583.645 (sum of triples) | +0.000 ps | passes |
| SDF typ sum, start fall | 358.95 | 375.33 (ngspice) | -4.36% | passes |
| hurt, start fall | 583.64 | 609.95 (ngspice) | -4.31% | passes |
