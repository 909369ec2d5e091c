# Interconnect stack

Run: make check on 27d4fb0, 2026-12-21

## Layers

Heights are above the top of Trench, the silicon. In ITF sources, a+b names lines whose THICKNESS values are summed, and minus the lines taken away.

| layer | quantity | value | unit | source |
|---|---|---:|---|---|
| Metal1 | thickness_um | 0.42 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:37 |
| Metal1 | height_um | 1.08 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:38+39+41 |
| Metal1 | top_um | 1.5 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:37+38+39+41 |
| Metal1 | eps_below | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:38 |
| Metal1 | eps_above | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:36 |
| Metal1 | sheet_ohm_per_sq | 0.11 | ohm/sq | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:37 |
| Metal1 | min_width_um | 0.16 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:37 |
| Metal1 | min_spacing_um | 0.18 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:37 |
| Metal1 | isolator_below_um | 0.682 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:38+39+41 minus 42 |
| Metal1 | pitch_um | 0.42 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:73 |
| Metal1 | lef_width_um | 0.16 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:75 |
| Metal1 | lef_spacing_um | 0.18 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:82 |
| Metal1 | tc1_per_k | 0.0034 | 1/K | SG13G2 Process Specification, section 2.13, TC1RSMET1 |
| Metal1 | area_cap_below_af_per_um2 | 37 | aF/um^2 | SG13G2 Process Specification, section 2.17, CAMET1SUB |
| Metal2 | thickness_um | 0.49 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:35 |
| Metal2 | height_um | 2 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:36+38+39+41 |
| Metal2 | top_um | 2.49 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:35+36+38+39+41 |
| Metal2 | eps_below | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:36 |
| Metal2 | eps_above | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:34 |
| Metal2 | sheet_ohm_per_sq | 0.088 | ohm/sq | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:35 |
| Metal2 | min_width_um | 0.2 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:35 |
| Metal2 | min_spacing_um | 0.21 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:35 |
| Metal2 | isolator_below_um | 0.5 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:36 minus 37 |
| Metal2 | pitch_um | 0.48 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:116 |
| Metal2 | lef_width_um | 0.2 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:118 |
| Metal2 | lef_spacing_um | 0.21 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:124 |
| Metal2 | tc1_per_k | 0.0035 | 1/K | SG13G2 Process Specification, section 2.13, TC1RSMET2 |
| Metal2 | area_cap_below_af_per_um2 | 68 | aF/um^2 | SG13G2 Process Specification, section 2.17, CAMET1/2 |
| Metal3 | thickness_um | 0.49 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:33 |
| Metal3 | height_um | 3.03 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:34+36+38+39+41 |
| Metal3 | top_um | 3.52 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:33+34+36+38+39+41 |
| Metal3 | eps_below | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:34 |
| Metal3 | eps_above | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:32 |
| Metal3 | sheet_ohm_per_sq | 0.088 | ohm/sq | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:33 |
| Metal3 | min_width_um | 0.2 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:33 |
| Metal3 | min_spacing_um | 0.21 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:33 |
| Metal3 | isolator_below_um | 0.54 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:34 minus 35 |
| Metal3 | pitch_um | 0.42 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:158 |
| Metal3 | lef_width_um | 0.2 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:160 |
| Metal3 | lef_spacing_um | 0.21 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:165 |
| Metal3 | tc1_per_k | 0.0035 | 1/K | SG13G2 Process Specification, section 2.13, TC1RSMET3 |
| Metal3 | area_cap_below_af_per_um2 | 68 | aF/um^2 | SG13G2 Process Specification, section 2.17, CAMET2/3 |
| Metal4 | thickness_um | 0.49 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:31 |
| Metal4 | height_um | 4.06 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:32+34+36+38+39+41 |
| Metal4 | top_um | 4.55 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:31+32+34+36+38+39+41 |
| Metal4 | eps_below | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:32 |
| Metal4 | eps_above | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:30 |
| Metal4 | sheet_ohm_per_sq | 0.088 | ohm/sq | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:31 |
| Metal4 | min_width_um | 0.2 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:31 |
| Metal4 | min_spacing_um | 0.21 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:31 |
| Metal4 | isolator_below_um | 0.54 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:32 minus 33 |
| Metal4 | pitch_um | 0.48 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:200 |
| Metal4 | lef_width_um | 0.2 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:202 |
| Metal4 | lef_spacing_um | 0.21 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:207 |
| Metal4 | tc1_per_k | 0.0035 | 1/K | SG13G2 Process Specification, section 2.13, TC1RSMET4 |
| Metal4 | area_cap_below_af_per_um2 | 68 | aF/um^2 | SG13G2 Process Specification, section 2.17, CAMET3/4 |
| Metal5 | thickness_um | 0.49 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:29 |
| Metal5 | height_um | 5.09 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:30+32+34+36+38+39+41 |
| Metal5 | top_um | 5.58 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:29+30+32+34+36+38+39+41 |
| Metal5 | eps_below | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:30 |
| Metal5 | eps_above | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:28 |
| Metal5 | sheet_ohm_per_sq | 0.088 | ohm/sq | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:29 |
| Metal5 | min_width_um | 0.2 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:29 |
| Metal5 | min_spacing_um | 0.21 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:29 |
| Metal5 | isolator_below_um | 0.54 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:30 minus 31 |
| Metal5 | pitch_um | 0.42 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:241 |
| Metal5 | lef_width_um | 0.2 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:243 |
| Metal5 | lef_spacing_um | 0.21 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:248 |
| Metal5 | tc1_per_k | 0.0035 | 1/K | SG13G2 Process Specification, section 2.13, TC1RSMET5 |
| Metal5 | area_cap_below_af_per_um2 | 68 | aF/um^2 | SG13G2 Process Specification, section 2.17, CAMET4/5 |
| TopMetal1 | thickness_um | 2 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:27 |
| TopMetal1 | height_um | 6.43 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:28+30+32+34+36+38+39+41 |
| TopMetal1 | top_um | 8.43 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:27+28+30+32+34+36+38+39+41 |
| TopMetal1 | eps_below | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:28 |
| TopMetal1 | eps_above | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:26 |
| TopMetal1 | sheet_ohm_per_sq | 0.018 | ohm/sq | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:27 |
| TopMetal1 | min_width_um | 1.5 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:27 |
| TopMetal1 | min_spacing_um | 1.5 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:27 |
| TopMetal1 | isolator_below_um | 0.85 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:28 minus 29 |
| TopMetal1 | pitch_um | 3.28 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:281 |
| TopMetal1 | lef_width_um | 1.64 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:283 |
| TopMetal1 | lef_spacing_um | 1.64 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:288 |
| TopMetal1 | tc1_per_k | 0.0037 | 1/K | SG13G2 Process Specification, section 2.13, TC1RSTM1 |
| TopMetal1 | area_cap_below_af_per_um2 | 42.5 | aF/um^2 | SG13G2 Process Specification, section 2.17, CATOPMET1 |
| TopMetal2 | thickness_um | 3 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25 |
| TopMetal2 | height_um | 11.23 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:26+28+30+32+34+36+38+39+41 |
| TopMetal2 | top_um | 14.23 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25+26+28+30+32+34+36+38+39+41 |
| TopMetal2 | eps_below | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:26 |
| TopMetal2 | eps_above | 4.1 | relative | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:24 |
| TopMetal2 | sheet_ohm_per_sq | 0.011 | ohm/sq | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25 |
| TopMetal2 | min_width_um | 2 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25 |
| TopMetal2 | min_spacing_um | 2 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25 |
| TopMetal2 | isolator_below_um | 2.8 | um | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:26 minus 27 |
| TopMetal2 | pitch_um | 4 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:315 |
| TopMetal2 | lef_width_um | 2 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:317 |
| TopMetal2 | lef_spacing_um | 2 | um | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:323 |
| TopMetal2 | tc1_per_k | 0.0038 | 1/K | SG13G2 Process Specification, section 2.13, TC1RSTM2 |
| TopMetal2 | area_cap_below_af_per_um2 | 13 | aF/um^2 | SG13G2 Process Specification, section 2.17, CATOPMET2 |

## Substrate

| quantity | value | unit | source |
|---|---:|---|---|
| bulk_resistivity_ohm_cm | 50 | ohm cm | SG13G2 Process Specification, section 2.13, RSBLK |
| bulk_conductivity_s_per_m | 2 | S/m | 100 / bulk_resistivity_ohm_cm, from SG13G2 Process Specification, section 2.13, RSBLK |
| epi_thickness_um | 3.75 | um | SG13G2 Process Specification, section 1.1, epi layer thickness |
| epi_resistivity_ohm_cm | 20 | ohm cm | SG13G2 Process Specification, section 1.1, epi layer resistivity |
| eps_si | 11.9 | relative | SG13G2 Process Specification, section 1.1, epi layer eR |

## Disagreements beyond 1%

The ITF value is the one used; the other is listed as read.

| layer | quantity | ITF value | ITF source | other value | other source | difference |
|---|---|---:|---|---:|---|---:|
| Metal1 | height_um | 1.08 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:38+39+41 | 1.04 | ihp-sg13g2/libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs:70 | -3.7% |
| Metal1 | thickness_um | 0.42 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:37 | 0.4 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:90 | -4.8% |
| Metal1 | height_um | 1.08 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:38+39+41 | 0.93 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:88 | -13.9% |
| Metal1 | sheet_ohm_per_sq | 0.11 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:37 | 0.135 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:93 | +22.7% |
| Metal1 | isolator_below_um | 0.682 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:38+39+41 minus 42 | 0.64 | SG13G2 Process Specification, section 2.16, TILD0 | -6.2% |
| Metal2 | thickness_um | 0.49 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:35 | 0.45 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:133 | -8.2% |
| Metal2 | height_um | 2 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:36+38+39+41 | 1.88 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:131 | -6.0% |
| Metal2 | sheet_ohm_per_sq | 0.088 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:35 | 0.103 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:136 | +17.0% |
| Metal2 | isolator_below_um | 0.5 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:36 minus 37 | 0.54 | SG13G2 Process Specification, section 2.16, TILD1 | +8.0% |
| Metal3 | thickness_um | 0.49 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:33 | 0.45 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:174 | -8.2% |
| Metal3 | height_um | 3.03 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:34+36+38+39+41 | 2.88 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:172 | -5.0% |
| Metal3 | sheet_ohm_per_sq | 0.088 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:33 | 0.103 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:177 | +17.0% |
| Metal4 | thickness_um | 0.49 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:31 | 0.45 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:216 | -8.2% |
| Metal4 | height_um | 4.06 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:32+34+36+38+39+41 | 3.88 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:214 | -4.4% |
| Metal4 | sheet_ohm_per_sq | 0.088 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:31 | 0.103 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:219 | +17.0% |
| Metal5 | thickness_um | 0.49 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:29 | 0.45 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:257 | -8.2% |
| Metal5 | height_um | 5.09 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:30+32+34+36+38+39+41 | 4.88 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:255 | -4.1% |
| Metal5 | sheet_ohm_per_sq | 0.088 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:29 | 0.103 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:260 | +17.0% |
| TopMetal1 | height_um | 6.43 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:28+30+32+34+36+38+39+41 | 6.16 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:289 | -4.2% |
| TopMetal1 | sheet_ohm_per_sq | 0.018 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:27 | 0.021 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:294 | +16.7% |
| TopMetal2 | sheet_ohm_per_sq | 0.011 | ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:25 | 0.0145 | ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef:332 | +31.8% |

## Kit wire tables at minimum width and spacing

From the kit's OpenRCX rules, blocks Metal N OVER 0 (over the substrate). Their coupling and fringe columns are read as fF per nm of wire and scaled by 1000 to fF/um. Metal1's lone-wire ground, 55.8563 aF/um, is 9.43519 times its bare area term CAMET1SUB times the width (5.92 aF/um), as fringing on a line narrower than its height makes it; read as fF/um it would be 0.00943519 times that term, less than the area alone.

| layer | coupling (fF/um) | source | ground (fF/um) | source | coupling / (eps t / s) |
|---|---:|---|---:|---|---:|
| Metal1 | 0.446543 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:77, coupling column times 1000 | 0.00642112 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:77, fringe column times 1000 | 5.27 |
| Metal2 | 0.459943 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:340, coupling column times 1000 | 0.00389311 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:340, fringe column times 1000 | 5.43 |
| Metal3 | 0.44776 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:686, coupling column times 1000 | 0.0025429 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:686, fringe column times 1000 | 5.29 |
| Metal4 | 0.47644 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:1080, coupling column times 1000 | 0.0019001 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:1080, fringe column times 1000 | 5.62 |
| Metal5 | 0.466658 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:1477, coupling column times 1000 | 0.00152922 | ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:1477, fringe column times 1000 | 5.51 |

Metal1 bare area term: 0.00592 fF/um (SG13G2 Process Specification, section 2.17, CAMET1SUB times min_width_um from ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:37). Metal1 lone-wire ground: 0.0558563 fF/um (ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules:88, fringe column times 1000 at 2.16 um).

## Closed form and solver against the kit's tables

Minimum width and spacing, fF/um. This comparison is reported, not gated.

| layer | cg closed form | cg solver | cg OpenRCX | cm closed form | cm solver | cm OpenRCX |
|---|---:|---:|---:|---:|---:|---:|
| Metal1 | 0.0502 | 0.0501 | 0.0064 | 0.0657 | 0.1284 | 0.4465 |
| Metal2 | 0.0426 | 0.0430 | 0.0039 | 0.0699 | 0.1322 | 0.4599 |
| Metal3 | 0.0371 | 0.0376 | 0.0025 | 0.0723 | 0.1346 | 0.4478 |
| Metal4 | 0.0339 | 0.0345 | 0.0019 | 0.0738 | 0.1361 | 0.4764 |
| Metal5 | 0.0318 | 0.0324 | 0.0015 | 0.0748 | 0.1371 | 0.4667 |

Metal2 sheet resistance at 125 C: 0.1182 ohm/sq (R(T) = R(27 C) (1 + TC1 (T - 27 C)), R(27 C) from ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf:35, TC1 from SG13G2 Process Specification, section 2.13, TC1RSMET2).
