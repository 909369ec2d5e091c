# Timed path of xtalk_path

Written by `asxcap sta --corner ff --line built --build build/check --solver build/check/solver --report build/check/reports/sta_ff.md` in make check on d119a80, 2026-12-20.

The path runs from port in to u_rcv/A. Quiet and hurt paths are held within 10.0% of ngspice runs of the same path at transistor level; with the SDF read, OpenSTA's min and max must equal the sums of the helped and hurt triples along the path.

| check | OpenSTA (ps) | reference (ps) | error | verdict |
|---|---:|---:|---:|---|
| quiet, start rise | 617.56 | 614.02 (ngspice) | +0.58% | passes |
| SDF min, start rise | 169.681 | 169.681 (sum of triples) | +0.000 ps | passes |
| SDF max, start rise | 1018.919 | 1018.919 (sum of triples) | -0.000 ps | passes |
| SDF typ sum, start rise | 606.30 | 614.02 (ngspice) | -1.26% | passes |
| hurt, start rise | 1018.92 | 1003.87 (ngspice) | +1.50% | passes |
| quiet, start fall | 381.22 | 383.09 (ngspice) | -0.49% | passes |
| SDF min, start fall | 119.899 | 119.899 (sum of triples) | +0.000 ps | passes |
| SDF max, start fall | 591.626 | 591.626 (sum of triples) | +0.000 ps | passes |
| SDF typ sum, start fall | 366.58 | 383.09 (ngspice) | -4.31% | passes |
| hurt, start fall | 591.63 | 620.71 (ngspice) | -4.69% | passes |
