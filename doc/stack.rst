Kit stack
=========

Every kit number that the line model, the solver geometries and the decks use
comes from the installed kit at $PDK_ROOT/ihp-sg13g2, through
tcl/asxcap/stack.tcl, and carries the file and line it was read from. No kit
number is typed anywhere else. The solver's table tests/cases/geometries.txt
is written by asxcap geometries from tests/cases/geometry_specs.txt, whose kit
rows name a layer and multiples of its minimum width and spacing, and make
check fails when the committed table differs from what the kit gives.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Value
     - Source
   * - metal thickness, dielectric thickness and permittivity, sheet
       resistance at 27 C, minimum width and spacing
     - libs.tech/parasitics/itf/sg13g2_typ.itf (primary)
   * - layer names, routing pitch and width
     - libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
   * - heights and thicknesses, cross-check
     - libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs, the tech LEF and
       the SG13G2 Process Specification, section 2.16
   * - temperature coefficients TC1RSMETn, TC1RSTMn
     - SG13G2 Process Specification, section 2.13
   * - substrate resistivity RSBLK (50 ohm cm, so 2 S/m)
     - SG13G2 Process Specification, section 2.13
   * - epitaxial layer (3.75 um at 20 ohm cm) and eps_si (11.9)
     - SG13G2 Process Specification, section 1.1
   * - area capacitances
     - SG13G2 Process Specification, section 2.17
   * - wire tables
     - libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules

The process specification is read with pdftotext. A missing file, layer or
parameter, or a line that cannot be parsed, stops the run with the file and
line, or the specification's section, named.

Heights and resistance
----------------------

The ITF lists its layers from the top. A conductor sits on the dielectric
listed below it and is embedded in the one above it, so its thickness does not
add to the height. The height of a conductor is the sum of the dielectric
thicknesses below it down to the top of Trench, which holds the active silicon
and is not oxide over the substrate. This gives Metal1 at 1.08 um and Metal2 at
2.00 um (reports/stack_sg13g2.md, the fresh-clone .ci/run of commit d119a80, 2026-12-20). Sheet resistance is taken at the corner temperature as
R(T) = R(27 C)(1 + TC1 (T - 27 C)), so Metal2 reads 0.118 ohm/sq at 125 C and
0.067 ohm/sq at -40 C (the test sheet-resistance in tests/stack.test).

Disagreements
-------------

Where two kit files differ by more than 1%, the ITF value is used and both are
printed in the report with their sources. The committed report,
reports/stack_sg13g2.md from the same run, lists 21 of them. The largest are
the tech LEF's sheet resistances (17% to 32% above the ITF and the process
specification) and its heights (Metal2 at 1.88 um against 2.00 um). The Metal1
height is 1.04 um in the cross-section file against 1.08 um in the ITF,
because the ITF carries a separate 0.04 um nitride under Metal1.

Kit wire tables
---------------

The report sets the closed form and the solver beside the kit's OpenRCX rules
for Metal1 to Metal5 at minimum width and spacing. The rules' coupling and
fringe columns are read as fF per nm of wire, from which the report explains
the evidence. In the same report their coupling at minimum spacing is 0.45 to
0.48 fF/um, about 3.5 times the solver's 0.13 fF/um and 5.3 to 5.6 times the
parallel-plate term eps t / s between the facing sidewalls. The comparison is
reported, not gated.
