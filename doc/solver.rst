Reference solver and capacitance source
=======================================

The closed-form capacitances of the line model are judged against an
independent two-dimensional field solver, solver/, written in Python with numpy
and scipy. Where the closed form misses the solver on a line, that line takes
its capacitance matrix from the solver.

Method
------

The solver takes the cross-section of two rectangular strips of widths w1 and
w2 and thickness t at height h over the silicon surface. The region below the
strips' bottom has eps_ox and everything above it eps_above. Laplace's equation
is solved by finite differences on a non-uniform rectilinear grid with the
five-point, flux-conserving stencil and the permittivity taken per cell, by a
direct sparse solve. Grid lines fall on every conductor edge, on the silicon
surface and on y = h. The finest spacing there is the smallest feature over 64,
the spacing grows by at most 1.1 per cell, and every conductor, gap and the
oxide has at least 16 cells. The silicon surface is the ground, and the box is
closed by Neumann walls 20 x max(pitch, h) wide and 20 x max(pitch, h) tall.
Each strip in turn is held at 1 V, and the charge on each strip is the stencil
flux out of it, so the Maxwell matrix is exact for the discrete system. Then
cg1 = C11 + C12, cg2 = C22 + C21 and cm = -(C12 + C21)/2.

The lossy mode solves the quasi-static problem with the complex permittivity
eps - j sigma / (w eps0) in a silicon layer 500 um thick over a grounded back,
in a box at least 8 times the silicon thickness wide, and gives G(w) and C(w)
for a trend comparison with the closed form.

Self-tests
----------

The solver is judged on its own before it judges anything (pytest,
solver/tests).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - Bound
   * - parallel-plate limit, w/h = 50
     - charge density under the centre equals eps0 eps_ox / h within 1e-6,
       fringe share of cg under 3% and halving from w/h = 25 to 50
   * - circle over a plane, staircase of 50 cells a radius
     - within 2% of 2 pi eps0 eps / acosh(h / r)
   * - round coaxial line, b/a = 3
     - within 2% of 2 pi eps0 eps / ln(b / a)
   * - two dielectrics between plates, side by side and stacked
     - exact to 1e-9
   * - refinement study on the Metal2 pair
     - cg and cm change by under 1% from the default grid to the next finer
   * - box doubling on the Metal2 pair
     - cg and cm change by under 1%
   * - symmetric and mirrored pairs
     - cg1 = cg2 on a symmetric pair, values exchanged on a mirrored one

On the Metal2 pair, doubling the box moves cg by 0.58% and cm by 0.09%, and
the next finer grid moves both by under 0.1%. A box of 160 x max(pitch, h)
against the default raises cg by 0.51% (metal5_pair) to 1.00% (topmetal1_pair)
and lowers cm by 0.06% to 0.30% on the eight metal-stack geometries. These
figures come from solve_static of the work tree at each setting, run in Python
on one BLAS thread on 2026-12-20.

Ten geometries
--------------

tests/cases/geometries.txt holds the ten geometries: the paper's example, the
kit-like Metal2 pair at minimum width and spacing, three unequal pairs, and
five spreads of width, spacing, thickness and height that a router produces on
SG13G2. asxcap capacitance compares the closed form with the solver entry by
entry. The target is 10% per entry. It does not fail CI, and every geometry
that misses it stands on signoff/pending with its measured errors. The command
fails when those rows and its comparison disagree. The table below is
reports/capacitance.md, the fresh-clone .ci/run of commit d119a80, 2026-12-20, whose closed form has
cm independent of the strips' labelling (the mean of P12 and P21 in the
line model).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Geometry
     - cg1 error
     - cg2 error
     - cm error
   * - paper
     - -5.9%
     - -5.9%
     - +451.9%
   * - asymmetric
     - -6.1%
     - +5.6%
     - +369.1%
   * - metal1_pair
     - +0.2%
     - +0.2%
     - -48.8%
   * - metal2_pair
     - -0.9%
     - -0.9%
     - -47.1%
   * - metal2_unequal
     - -9.7%
     - +6.2%
     - -45.8%
   * - metal2_double_spacing
     - -0.7%
     - -0.7%
     - -35.0%
   * - metal3_wide
     - -3.2%
     - -3.2%
     - -40.3%
   * - metal4_unequal
     - +3.3%
     - -7.9%
     - -22.7%
   * - metal5_pair
     - -1.9%
     - -1.9%
     - -45.4%
   * - topmetal1_pair
     - +0.8%
     - +0.8%
     - -33.0%

The ground capacitances lie within 10% on all ten geometries, metal2_unequal's
cg1 closest to the bound at -9.7%. The mutual capacitance misses on all ten.
On tall, narrow strips the equivalent cylinders are too small to see the
facing sidewalls, and cm comes out about half the solver's value. On wide,
flat strips close to the silicon (the paper's example and the asymmetric
pair) the cylinders stand far above the strips' real height, and cm comes out
several times too large. A thickness-aware conversion, fitted on a separate
training set of solver geometries and judged on these ten, is the route back
to the closed form, and it is not built.

Capacitance source
------------------

A line used by a deck, a table or a SPEF must be one of the solver's
geometries, and a line without a solver result cannot be used. The line takes
[C] from the closed form where all of cg1, cg2 and cm lie within 10% of the
solver, and from the solver otherwise. It keeps the closed-form substrate
admittance either way. The choice and its reason travel with the line's data,
for example "closed form misses the solver by cm -47.1%" for the Metal2 pair,
which therefore takes the solver's cm of 0.1322 fF/um (reports/capacitance.md,
the fresh-clone .ci/run of commit d119a80, 2026-12-20).

Lossy mode
----------

The lossy mode is compared with the closed form as a trend only. The figures
below are reports/lossy.txt, written by make plots on 6246f14, 2026-12-20. For the paper's example both show G rising and C11 falling with
frequency, and C12 growing in magnitude. At 20 GHz the closed form gives
G11 = 4.20 S/m and C11 = 181.7 pF/m against 6.53 S/m and 149.2 pF/m from the
solver. The closed
form's static cm is several times the solver's on this geometry, so the two
C12 curves start far apart and meet near 13 GHz.

For the Metal2 pair at 2 S/m the two agree in trend only below about 3 GHz.
The solver's G11 rises and levels off near 0.093 S/m above 10 GHz, while the
closed form peaks at 0.070 S/m near 4 GHz and falls until its passive band
ends at 12.78 GHz. This is the band limit of the line model, and the higher
band is the next release's clock-net item. The plots are line/*_lossy_*.svg,
written by the same make plots.

The closed form's static solve took 29 us against 0.17 s for the solver on the
paper's example, a ratio of 5,974 (one run each, on a machine running other
work, reports/capacitance.md,
the fresh-clone .ci/run of commit d119a80, 2026-12-20).
