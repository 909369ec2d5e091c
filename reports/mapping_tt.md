# Mapping with Yosys and OpenSTA

Written by `asxcap yosys --corner tt --build build/check --report build/check/reports/mapping_tt.md` with `build/check/lib/tt/asxcap_tt.lib`.

| design | cells | area (um2) | equivalence | path | arrival (ps) |
|---|---|---:|---|---|---:|
| adder8 | 11 sg13g2_inv_2, 16 sg13g2_nand2_2, 8 sg13g2_a21oi_1, 14 sg13g2_xor2_1 | 529.80 | proved equivalent | b[0] to sum[7] | 963.7 |
| comparator8 | 25 sg13g2_inv_2, 12 sg13g2_nand2_2, 14 sg13g2_a21oi_1, 1 sg13g2_xor2_1 | 453.60 | proved equivalent | b[7] to equal | 584.8 |
