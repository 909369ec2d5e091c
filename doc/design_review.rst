Design review
=============

The plan was reviewed before design work by working concrete cases through it
until it failed. Each row below gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Several cases in rows 1
to 10 were run in ngspice on the kit's models or in a finite-difference solve.
Rows 11 to 15 come from a second reading of the plan, and their figures are hand
estimates that have not been simulated. Rows 16 to 20 come from a review of the
changed design (the crosstalk characterisation and the cache key) by a reviewer
who had only the requirements and the design. Their figures come from short
ngspice runs at ss on a static-limit Metal2 line, except the run counts, which
are estimates. Rows 21 to 25 come from a second such review, of the built
crosstalk decks, search, reader and playback, with ngspice runs at tt on the
project's own decks. Rows 26 to 30 come from a review of what had landed,
by reading the code and probing its checks, with an independent
implementation of the line model in Python. Rows 31 to 36 come from the same
review's brute-force offset sweep and timing study of the crosstalk decks,
and from one fresh reviewer of the amended refinement, step and stop rules,
who worked the sample's cached tables and 14 ngspice runs. Rows 37 to 42
record changes made while the crosstalk stage was built, each found in the
project's own runs at tt. Each names the commit or run that recorded its
figure, and the current code no longer reproduces those runs. Rows 43 to 47
record the changes to the offset search, the CI sample and the NLDM stop,
each found in the project's own runs at tt or in its tests. Row 48 comes from
the first run of the timed-path check. Rows 49 to 55 come from one fresh
reviewer of the changed search, NLDM stop and Verilog models, who ran ngspice,
Icarus Verilog and Yosys on them. Rows 56 to 62 come from one fresh reviewer
of the test design, its SPEF and SDF and the timed-path check, who ran them
with OpenSTA and reran the path decks. Row 63 comes from the first runs of
CharLib as a peer. Rows 64 to 70 come from the first runs at corners ss and
ff and of the full crosstalk set, and rows 71 to 73 and the second half of
rows 66 and 68 from one fresh reviewer of those changes, who reran the NLDM
and path decks at ss and ff. Rows 74 to 78 come from a reliability probe of
b271b01 (bad input, interruption, a failing ngspice run and two runs at once,
each in its own clone, with the project's own commands), and rows 79 to 86
from one fresh reviewer of the amended run queue and committed sets, who
drove the run queue with a stub ngspice and ran make and Tcl's file commands.
Rows 87 to 95 come from one fresh reviewer of the built run queue and
publishing on 6246f14, who killed child processes at chosen points, ran two
and three writers at once, published through a bind mount and ran the make
targets in copies with stubbed commands. Rows 96 to 100 record the move to
extracted cell netlists, the SDF that annotates every cell arc, the marks of
left-out arcs on the datasheets and the kit's cell footprints, each found in
the project's own runs or by reading the written views with OpenSTA. Rows 101
to 109 come from one fresh reviewer of that change on 87bdd47, who reran
playback and NLDM decks, edited copies of the extracted netlists, ran
OpenSTA on the written views and expanded the make targets, and rows 110
to 112 from the fresh-clone make checks of that change. A row whose part
is not built yet stands on signoff/pending until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - On the default crosstalk line (kit Metal2, w 0.2 um, s 0.21 um, t 0.49
       um, h 2.0 um) the image-method closed form (Influence of a Lossy Silicon
       Substrate on Conductance and Capacitance of Coupled Interconnects,
       section 2) gives cm = 0.070 fF/um, where a finite-difference solve gives
       0.118 to 0.128 fF/um. An inv_2 victim at 1000 um and 10 fF under a buf_8
       aggressor then shows a hurt delay of 328 ps instead of 491 ps. All
       checks simulate the same line, so none of them sees it.
     - high
     - Every geometry used by a deck, table or SPEF is one of the solver's
       geometries. Where the closed form misses the solver there by more than
       10%, the line takes its capacitance matrix from the solver and keeps the
       closed-form substrate admittance. Each view names its matrix source, and
       the closed-form miss stays listed.
     - asxcap capacitance in make check compares the ten geometries, and
       the Metal2 pair's cm misses by -47.1%, as found here. tests/capsource.test
       covers the source rule (solver where cm misses, closed form where not)
       and a line with no solver result. No deck uses a line yet; that test
       comes with the crosstalk tables.
   * - 2
     - At the kit's bulk conductivity (2 S/m) the substrate model of a Metal2
       pair stops being passive at 12.8 GHz, and the smaller eigenvalue of G
       reaches -0.13 S/m at 20 GHz. The transient fit of G_si then depends on
       the frequency grid (0.545 or 0.161 S/m), and the AC check cannot see
       this because it simulates the same model.
     - high
     - Passivity is checked at each swept frequency, and the model's band ends
       at the first violation. The transient fit stays inside the band and
       prints its error. A request beyond the band is refused with the
       geometry, conductivity and frequency named. The conductivity comes from
       the kit's bulk resistivity, and the epitaxial layer is reported as a
       sensitivity.
     - tests/line.test: the Metal2 pair at 2 S/m asked for 20 GHz is refused
       at 13.43 GHz, the paper's example is passive to 20 GHz, and a G just
       indefinite is found. The transient fit is not built yet and stands
       with the crosstalk tables on signoff/pending.
   * - 3
     - The AC check started at 0 Hz, where the substrate admittance is not
       defined and C = Im Y / w divides by zero, so the check would fail on
       each run.
     - high
     - The AC check uses 40 frequencies from 0.5 to 20 GHz. The static limit
       is checked separately, with C at 1 MHz against the static matrix within
       1%.
     - asxcap accheck in make check (40 frequencies from 0.5 GHz, and C at
       1 MHz from ngspice and from the model against [C]); tests/accheck.test.
   * - 4
     - A monotone cubic in ln C_L misses in the last load interval. For inv_2 at
       50 um with loads from 1 to 600 fF, the table gives 383.8 ps at 269.7 fF
       against 353.8 ps from a direct run (8.5% high).
     - high
     - Tables are read linearly in C_L and as a monotone cubic in ln L
       (Crosstalk characterisation, section Grid and interpolation).
     - Not built yet. The crosstalk model stands on signoff/pending.
   * - 5
     - Where the victim crosses its threshold twice, the hurt delay jumps with
       length (inv_2 at 1 fF gives 82.7 ps at 196.5 um and 91.1 ps at 196.6
       um). Refinement cannot converge on a jump, and the grid grows until CI
       runs out of time.
     - high
     - Each run reports its crossing count. A change between neighbours is
       bisected and stored as a break, which is read on the safe side.
       Refinement stops after three passes, and an arc that still misses is
       left out and listed with its error (Crosstalk characterisation, section
       Breaks, as amended by row 14).
     - Not built yet. The crosstalk model stands on signoff/pending.
   * - 6
     - With the input edges aligned, a buf_8 aggressor on a 50 um line switches
       after an inv_2 victim has finished. Quiet, same-direction and
       opposite-direction delays come out at 47.25, 47.49 and 46.67 ps, so the
       SDF would hold a minimum above its maximum.
     - high
     - The aggressor is aligned at the far end, in the deck, against the
       victim's quiet crossing. A misordered case is refused rather than
       reordered. The three fixed offsets of this fix were replaced by a search
       (row 11).
     - Not built yet. The crosstalk stage and the SDF ordering test stand on
       signoff/pending.
   * - 7
     - Wire resistance was taken at 27 C at each corner. A buf_8 victim on 2000
       um of Metal2 with 300 fF is then 12% fast at ss and 18% slow at ff.
     - high
     - Sheet resistance is scaled to the corner temperature with the kit's
       temperature coefficients, and their source is recorded.
     - tests/stack.test: Metal2 reads 0.118 ohm/sq at 125 C and 0.067 ohm/sq
       at -40 C. The crosstalk decks that use it are not built yet.
   * - 8
     - A solver box 20 pitches wide is too narrow for kit lines, whose height
       exceeds their pitch. On the Metal2 pair the walls lower cg by 17% and
       raise cm by 5%, and Metal5 cg is 37% low.
     - high
     - The box is at least 20 x max(pitch, h) wide and 20 h tall, and doubling
       it must move cg and cm by less than 1%.
     - solver/tests: box doubling on the Metal2 pair moves cg by 0.58%,
       under the 1% bound; the refinement study moves cg and cm by under
       0.1%.
   * - 9
     - Summing the ITF dielectrics from the bottom counts the Trench layer as
       oxide, which puts Metal2 at 2.40 um instead of 2.00 um and moves cg by
       6%.
     - medium
     - Heights are measured from the top of Trench (Metal1 1.08 um, Metal2
       2.00 um), and the difference from the kit's cross-section file is
       printed.
     - tests/stack.test: Metal1 at 1.08 um and Metal2 at 2.00 um with their
       ITF source lines; reports/stack_sg13g2.md prints the cross-section
       file's 1.04 um for Metal1.
   * - 10
     - The crosstalk stage needs 1,464 to 2,280 decks of 1.4 to 2 s each, 7 to
       11 times its budget, so CI on 2 cores would take 57 to 67 minutes
       against its 60-minute limit.
     - medium
     - Budgets are counted as decks times measured deck time. Each transient
       has a step limit of min(10 ps, slew / 20). CI runs a fixed crosstalk
       sample, and the full set is built outside CI.
     - The NLDM arc decks use the step limit, and make check prints each
       stage's elapsed time. The crosstalk stage is not built yet and stands
       on signoff/pending.
   * - 11
     - Three fixed aggressor offsets miss the worst one. For a victim with time
       constant T that a buf_8 edge kicks by 0.4 Vdd (Metal2, 100 um, about 14
       fF load), the latest offset tried gives a last crossing at 1.65T, while
       an aggressor at 2.2T gives 2.22T, so the SDF maximum is about 26% low.
       Playback repeats the same offsets and passes. With a kick above half the
       swing even a settled victim recrosses, and no hurt delay exists.
     - high
     - The offset is searched for the extreme delays, playback sweeps it
       independently on a finer grid, and a case whose held-victim glitch
       crosses the delay threshold is refused and listed (Crosstalk
       characterisation, section Alignment).
     - Not built yet. The case stands on signoff/pending.
   * - 12
     - The tables are measured only at the nominal input slew, yet they supply
       the SDF of multi-stage paths. A cell fed by 2000 um of Metal2 at ss
       (1180 ohm and at least 250 fF) sees a slew of several hundred ps.
       Playback and the check of OpenSTA's path against the sum of the triples
       both pass at the wrong slew.
     - high
     - Each SDF triple comes from a deck run at the slew that reaches that
       cell, or the tables carry input slew as an axis, and the SDF's quiet
       path is compared with ngspice (Crosstalk characterisation, section Input
       slew).
     - Not built yet. The case stands on signoff/pending.
   * - 13
     - Only two victim arcs and edges were planned for each input pin. On
       sg13g2_xor2_1, X rises both when A rises with B low and when A falls
       with B high, through two stages and through one. One SDF triple then
       serves both, and its maximum can fall below the quiet delay of the
       state that was not measured. The S pin of sg13g2_mux2_1 is the same.
     - high
     - Every input edge and sensitising side state is characterised, the SDF
       carries COND IOPATH entries that match the Liberty sdf_cond, and the
       deck count is recomputed (Crosstalk characterisation, section Side
       states).
     - Not built yet. The case stands on signoff/pending.
   * - 14
     - A break in the hurt delay moves with load, but it was stored along
       length only. With a 1 kohm victim driver the recrossing begins near 3 um
       of length per fF of C_L. At 150 um, interpolation between 45 fF and 55
       fF is 9% low at 49 fF and 13% high at 50 fF. Added loads only narrow
       the wrong band, so the arc is dropped after three passes.
     - medium
     - The break length is stored as a function of load, and each side of the
       curve is interpolated from points on that side only (Crosstalk
       characterisation, section Breaks).
     - Not built yet. The case stands on signoff/pending.
   * - 15
     - The cache key covered the deck text, the .spiceinit text and the ngspice
       version, but not the models, netlists and OSDI files that they load.
       After the kit is updated in place, each job hits the cache, and the
       views and their playback keep the old kit's values while the checks
       pass.
     - high
     - Each deck carries a line ``* sha256 DIGEST PATH`` for each file that it
       loads by .lib or .include, followed recursively, and for each OSDI file
       that .spiceinit loads, so the deck hash changes with them.
     - tests/ngspice.test (deck digests). A netlist changed two .include
       levels down changes the cache key, every OSDI file of the corner is
       digested in the deck, and a missing included file fails.
   * - 16
     - At minimum Metal2 spacing the held victim's glitch crosses the delay
       threshold on much of the grid at ss (xor2_1 held high peaks at 0.607 V
       at 171 um and 1 fF against 0.54 V). Refusing those cases leaves holes
       in the table, so the xor2_1 A arc could never be written and CI's
       sample would fail on every run.
     - high
     - The table's domain is bounded by each arc's noise limit, the greatest
       length at each load where the held peak stays below threshold, and
       points beyond it are listed as noise failures (Crosstalk
       characterisation, section Alignment).
     - Not built yet. The case stands on signoff/pending.
   * - 17
     - The rule that closes the offset window puts its level beyond the rail
       when the held peak lies just below threshold (inv_2 at ss, 316 um,
       1 fF, peak 0.507 V), so the window never closes.
     - medium
     - The window also closes at the quiet crossing plus the held glitch width
       plus the quiet 10 to 90% time, and the level is clamped inside the
       rail (Crosstalk characterisation, section Alignment).
     - Not built yet. The case stands on signoff/pending.
   * - 18
     - A far-end dip that the receiving gate filters still sets the last
       crossing. An xor2_1 victim on 100 um into an inv_2 receiver at ss gives
       718.0 ps at the worst offset, while the receiver does not switch; the
       SDF hurt path is 20% above the direct run.
     - medium
     - A receiver sits at the far end of each deck, and the worst offset is
       the one that makes its output latest (Crosstalk characterisation,
       section Alignment).
     - Not built yet. The case stands on signoff/pending.
   * - 19
     - The offset search makes a deck 42 to 79 transients long. CI's planned
       sample of six arcs and edges would take about 150 CPU-minutes, far
       past the 60-minute limit (estimate from measured run times).
     - high
     - CI's sample is inv_2 A on both edges, each arc held to a deck limit,
       and make check prints each stage's wall and CPU time
       (reports/xtalk_cost.md). sg13g2_xor2_1 A does not fit and runs only in
       make xtalk.
     - .ci/run's stage times; xtalk:ci_budget on signoff/pending, because the
       sample's worst case at its deck limit is over its 20 minutes.
   * - 20
     - Digesting the kit files for every deck's key with a pure-Tcl SHA-256
       takes about 14 s a deck, in the main process and for cache hits too.
     - high
     - Digests are taken by sha256sum, and each file and its includes are
       read and digested once a run. A deck's key then costs about 2.6 ms on
       this machine, against 92 ms with sha256sum and no reuse.
     - tests/ngspice.test (deck digests): a file changed between runs still
       changes the key.
   * - 21
     - The noise verdict judged only the glitch against the victim's edge.
       inv_2 A rising at 585 um and 1 fF was marked ok although the held-high
       glitch reaches 0.656 V against 0.6 V, and its helped delay came out at
       -85 ps, the output crossing before the input.
     - high
     - Either held glitch at or past the threshold marks the point noise
       (Crosstalk characterisation, section Alignment).
     - tests/xtalk.test (noise from either glitch, in either order).
   * - 22
     - The helped delay is neither affine in load nor monotone in length
       (at 1470 um: -96.8, +6.5, +50.4 ps at 24.5, 48.7, 72.9 fF), so the
       reader misses its direct runs at 9 of inv_2 A rising's 26 playback
       points, worst 15 times the bound.
     - high
     - The help is read through its reciprocal in load. The grid refinement
       after playback is not built, so an arc that still misses is left out
       and listed with its measured error.
     - asxcap xtalk in make check compares its misses with signoff/pending;
       the refinement stands on signoff/pending.
   * - 23
     - The playback point in the last length interval came out on the grid
       node at 1081 um, because the integer lengths were divided as integers.
     - medium
     - The division is done in floating point.
     - tests/xtalk.test (last interval with integer lengths).
   * - 24
     - At 2000 um and 1 fF the window's early end put the aggressor's start at
       -481 ps, so ngspice stepped its input at zero instead of ramping it.
     - low
     - The window's early end is clipped to the earliest realisable offset, and
       a log that reports a pwl source running backwards fails the run.
     - tests/ngspice.test (backwards pwl fails the run).
   * - 25
     - The budget counted 21 runs a deck and a 210-deck sample; the built decks
       run 37, and the sample would take about 15.5 minutes of a 2-core CI
       machine, leaving no room for corners ss and ff.
     - medium
     - The budget is restated from measured deck times, CI's sample is
       inv_2 A only, and the segment count stops after two decks when 8
       segments suffice.
     - make check prints each stage's time; xtalk:ci_budget stands on
       signoff/pending.
   * - 26
     - cm depended on which strip was called 1. On w 1 and 3 um, s 2 um,
       t 0.5 um, h 0.5 um the printed form of equation (3) gave cm
       21.75 pF/m, and 15.04 pF/m with the strips relabelled (31%).
     - high
     - The mean of P12 and P21 stands in the determinant, cg1, cg2 and cm
       (Line model, section Static capacitance). An exchange of r1 and r2
       still exchanges cg1 and cg2 on an asymmetric pair.
     - tests/line.test (relabelling to 1e-12); the r1 and r2 fault is still
       caught by tests/hand.test.
   * - 27
     - An arc with no unseen point in its ok domain passed playback with
       "misses 0" and "worst -1", and glitches at noise points were never
       compared although a glitch is defined there.
     - high
     - Such an arc fails playback, is left out and is listed with its glitch
       figures. Glitch peaks and widths are played back at every unseen
       point, noise points included.
     - tests/xtalk.test (all-noise table, a glitch missing at a noise
       point, the worst pick in both orders).
   * - 28
     - Whether the help was read through its reciprocal was set by the last
       point stored. Corners of -0.3 and +30 ps read -0.61 or 14.85 ps at
       5.5 fF by storage order, and a help of exactly 0 raised a domain
       error.
     - high
     - The reading is chosen per grid cell from its four corners. Corners of
       mixed sign or with a zero are read linearly.
     - tests/xtalk.test (mixed sign in both orders, zero help, a negative
       help in another cell).
   * - 29
     - The pending check let any row starting "left out:" or "not built
       yet" stand, so "xtalk:playback left out: every arc misses" and
       "sta:paths not built yet: paths miss by 30%" both passed, and no
       check noticed a missing row for an unbuilt cell, corner or view.
     - medium
     - A key that names an accuracy gate fails whatever its reason. A
       "left out:" row names a cell, arc or corner and carries its measured
       error, and a "not built yet" row carries no measured figure. The list
       is compared with the specification's cells, corners, faults and
       views.
     - tests/pending.test (one case per form, a missing row, the project's
       own list); asxcap pending in make check.
   * - 30
     - A test killed ngspice by pattern after 1.5 s of wall clock, and a
       failed kill would have left a 10 ms transient at a 1 ps step running
       for hours. The test runner also ignored a test file's exit status.
     - medium
     - The failing runs come from decks that end themselves within a count
       limit, with no kill by name or clock. tests/all.tcl counts a file
       that errors, exits non-zero or prints no totals as a failure.
     - tests/ngspice.test (a deck that ends its own ngspice); tests/runner.test.
   * - 31
     - The helped delay missed playback because the load axis was read
       linearly across a bend, not because the search missed. At 316 um the
       help was 112.5, 95.3 and 96.3 ps at 24.5, 50 and 121 fF, and the table
       read 107.7 ps at 50 fF; a brute-force sweep matched the project's own
       direct run within 0.2 ps.
     - high
     - The grid is refined after each playback pass in the axis whose edge
       midpoints show the miss, in at most three passes (Crosstalk
       characterisation, section Refinement).
     - tests/refine.test (a load bend gains a load line and no length line,
       and the converse); the sample's playback in make check.
   * - 32
     - The solver's self-tests took 793 of 1,284 s of CI on 8 loaded cores,
       with 15 BLAS threads in one process.
     - medium
     - numpy and scipy run on one thread (the Makefile exports
       OPENBLAS_NUM_THREADS=1 and OMP_NUM_THREADS=1, and the self-tests refuse
       to run otherwise); the self-tests took 38.5 CPU-s single-threaded.
     - solver/tests/test_threads.py; the solver-tests stage time printed by
       .ci/run.
   * - 33
     - Crosstalk runs were held to a 4.83 ps step and ran 10.5 ns where 3 ns
       served; 34 of one deck's 37 runs were the search.
     - medium
     - The step is the committed result of a study, and each run's stop is
       measured in the deck (Crosstalk characterisation, section Step and
       stop). The study kept 4.83 ps, so only the stop rule shortens the
       decks.
     - tests/step.test (the study's limits, the stop against a hand
       calculation); reports/xtalk_cost.md.
   * - 34
     - A stop tied to a multiple of the line's Elmore constant cannot serve,
       because the driver sets settling on short lines: the multiple needed
       runs from about 11 (2000 um, 600 fF) to about 1,300 (50 um, 1 fF), and
       a searched run cut early reads an earlier crossing silently.
     - high
     - The first three runs stop at five driver-plus-line time constants
       after the input edge and the slower driver's intrinsic delay, and each
       searched run at its later edge plus the quiet delay, four slews and two
       glitch widths. Every run, the searched ones included, passes the
       settled check or fails.
     - tests/step.test (a searched run cut early fails and caches nothing;
       unsettled searched and held runs fail).
   * - 35
     - A step rule with a 1 mV peak limit had no passing candidate, and a step
       chosen on each run could flip with an update and invalidate the cache.
     - high
     - The peak limit is 3 mV, the step a committed figure that decks read,
       and make check compares it at one point. The study still found no
       passing candidate until the peak was refined by a parabola and the
       halved run kept the full run's offsets.
     - tests/step.test (just past 0.5 ps and 3 mV, a garbled study); the
       xtalk-step stage of make check.
   * - 36
     - Refinement that splits both axes on every miss blows the budget: 266
       more decks per arc in the first pass on a 7x7 grid.
     - high
     - Only the axis whose midpoints miss is split, from a 7x5 start, and an
       arc stops at a per-arc deck limit.
     - tests/refine.test (an arc stops at its deck limit and is listed; a
       fourth pass is never started).
   * - 37
     - Glitch peaks read like delays, linear in load and by the cubic in
       ln L, missed their direct runs by up to 54 mV against the 10 mV bound
       in the sample's playback (recorded with commit 4191445). A peak goes
       as the coupling over the total capacitance, which is not affine in
       load.
     - high
     - A glitch peak is read through its reciprocal, and the peak is its
       inverse (Crosstalk characterisation, section Grid and
       interpolation).
     - tests/xtalk.test (glitch-reciprocal); the sample's playback in make
       check.
   * - 38
     - Reading the help through its reciprocal in load (row 22) cut the
       sample's playback misses only from 22 to 18, in its first playback,
       before the noise verdict took both glitches (recorded with commit
       7ea5b01).
     - high
     - The grid gains lines by axis after each playback pass, within three
       passes and the arc's deck limit, and an arc that still misses is
       listed with its error (Crosstalk characterisation, section
       Refinement).
     - tests/refine.test; the sample's playback in make check.
   * - 39
     - Taking the worse end over a whole grid interval whose crossing count
       changes put the hurt delay up to 160 ps above its direct runs at
       795 um (recorded with commit 4191445), because the receiver-based
       search leaves little of the jump.
     - high
     - The reader interpolates across a change of crossing count and takes
       the worse side only inside a stored break, and the playback judges the
       result. The bisection that would store breaks is not built
       (Crosstalk characterisation, section Breaks).
     - tests/xtalk.test (break-larger-hurt, outside-break); xtalk:load_breaks
       stands on signoff/pending.
   * - 40
     - A search of 5 offsets and two halving steps left the tables' helped
       delay up to 15 ps less helped than a converged search at 316 um and
       1 fF (recorded with commit 4191445).
     - high
     - The table decks scan 7 offsets and take 8 golden-section steps in
       each direction, and a direct run of the playback scans 13 and takes
       10, so a search that misses the extreme shows up as a playback miss
       (Crosstalk characterisation, section Playback).
     - The sample's playback in make check.
   * - 41
     - A weak victim puts much of its table outside the noise domain at tt
       too. sg13g2_xor2_1 A rising, run in the sample before it was cut to
       inv_2 A (recorded with commit 61f8c10), marked 14 of its 35 points
       noise from 171 um on, against 8 of 35 from 585 um on for each inv_2 A
       edge. At grid resolution the domain's edge is known only to the next
       grid length.
     - medium
     - Each arc's noise boundary is to be bisected to 1 um along each load
       (Crosstalk characterisation, section Alignment). Until then noise
       points are marked and only their glitches are played back.
     - Not built yet. xtalk:noise_domain stands on signoff/pending.
   * - 42
     - The sampled maximum of a held victim's glitch moved by 4.7 mV between
       steps of 9.66 ps and 4.83 ps on a 50 um line, past the step study's
       3 mV limit (study in the work tree, 2026-12-20).
     - medium
     - The peak is the largest sample refined by a parabola through it and
       its two neighbours (Crosstalk characterisation, section Step and
       stop). The study's run of 2026-12-20 then moved glitch peaks by at
       most 2.41 mV at 9.66 ps and 1.03 mV at 4.83 ps (decks/xtalk_step.txt).
     - The xtalk-step stage of make check at one point. No unit test holds
       the parabola on its own.
   * - 43
     - The coarse scan of the offset search ran its latest offsets, the
       longest runs of a deck, where the aggressor comes too late to move the
       victim and the score no longer changes (sweep of 61 offsets by
       tools/offset_sweep.tcl, reports/xtalk_cost.md, section Offset search).
     - medium
     - The scan ends once two of its runs in a row score within 0.1 ps of each
       other, both more than 2 ps below the best; the bracket is that of the
       whole scan (Crosstalk characterisation, section Alignment). A direct run
       of the playback takes 8 golden-section steps instead of 10.
     - tests/search.test (flat-just-inside, flat-just-past, drop-just-inside,
       drop-just-past, flat-then-best); the side-by-side run of
       reports/xtalk_cost.md, section Offset search.
   * - 44
     - No test held the offset search on its own: a search that missed the
       extreme showed only as a playback miss, and only where the playback's
       finer search found better.
     - medium
     - The product's deck is run with its circuit replaced by behavioural
       sources whose score at every offset is known, and the search must find
       the best, between coarse offsets too.
     - tests/search.test (synthetic-quiet, best-between-offsets).
   * - 45
     - sg13g2_xor2_1 A rising, built with the other three arcs of the step
       study, took 6,007 of their 9,584 CPU-s, 80 minutes on 2 cores for the
       four; its runs end four quiet slews of up to several ns after a quiet
       delay near 8 ns, at the 4.83 ps step (reports/xtalk_cost.md, section CI
       sample).
     - high
     - CI's sample is sg13g2_inv_2 A on both edges and sg13g2_xor2_1 A with B
       low, falling; A rising runs in make xtalk.
     - xtalk:ci_budget on signoff/pending, because the sample's worst case at
       its deck limit, 41 minutes on 2 cores, is over its 20 minutes.
   * - 46
     - The NLDM stop, 0.5 ns plus 1e4 s/F times the load after the input
       ramp, was set on sg13g2_inv_2 and sg13g2_nand2_2. sg13g2_xor2_1 A
       rising with B low at 0.0186 ns and 0.3 pF ends at 1.02 V of 1.2 V there,
       and 13 of the 38 first decks of the six cells failed the settled check.
     - high
     - A point that has not settled is run again with the time after its input
       ramp doubled, at most three times, and reports its doublings
       (NLDM characterisation, section Arc decks).
     - tests/nldm.test (settle-no-doubling, settle-one-doubling).
   * - 47
     - An NLDM deck of one point lists each of its sweep values once, and
       ngspice cannot index a vector of one value, so such a deck fails. A
       refinement pass that needs one point would stop the run.
     - medium
     - The deck loops over a count written into it, and a lone point's values
       are listed twice.
     - tests/nldm.test (settle-one-doubling runs a deck of one point).
   * - 48
     - OpenSTA keeps one slew a pin and transition, the largest over every
       arc into the pin, including arcs that case analysis turns off and
       default arcs beside conditional ones. With B held low, sg13g2_xor2_1's
       output took the 0.462 ns slew of its B-high state against 0.253 ns, and
       the quiet path from a falling start came out 13.4% above ngspice (run
       of asxcap sta in the work tree on 7f615b9, 2026-12-20).
     - high
     - The OpenSTA script sets cond_default_arcs_enabled off and disables with
       set_disable_timing every edge that is disabled by a constant or is a
       default arc beside conditional ones (Crosstalk characterisation,
       section Timed paths). The path then came out 1.0% below ngspice.
     - The sta stage of make check.
   * - 49
     - Yosys does not read ifnone, so read_verilog -specify stopped at the
       sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_xor2_1 modules.
     - high
     - The path without when is written under the condition that none of the
       other conditions of the same path holds.
     - tests/verilog.test (yosys-reads-modules, when-complement).
   * - 50
     - Yosys keeps a specify delay written as a real number only as a string,
       so its own timing of a chain of two sg13g2_inv_2 came out at
       1751539822.
     - medium
     - Delays are whole femtoseconds under a timescale of 1fs/1fs. signoff's
       Liberty check reads them in that unit: a delay planted at 114.3 ns was
       refused against tables of 0.01538 to 1.923 ns.
     - tests/verilog.test (inv-entry); the liberty check of signoff run.
   * - 51
     - Where both the table's search and a direct run find their best at the
       window's first offset, their brackets are the same and they run the
       same offsets (sg13g2_inv_2 A rising, 2000 um, 1 fF: both give
       -198.162 ps), so the playback does not see a search miss there. The
       errors shown were 0.15 and 0.39 ps against bounds of 9.9 and 64 ps.
     - low
     - None yet. Crosstalk characterisation, section Playback, states it.
     - The case stands as a weakness of the playback.
   * - 52
     - The early end of the coarse scan could drop a later, better peak: on
       the synthetic circuit with shifts of -10, 0, 0, -30, 0, 0 and 0 ps it
       stopped after 13 runs at -10 ps, against a best of -30 ps.
     - low
     - The scan ends early only where both flat runs lie after the aligned
       crossing. All early ends of the sweep of 61 offsets lie there.
     - tests/search.test (flat-before-best).
   * - 53
     - asxcap verilog took the time unit from the kit's Liberty, not from the
       Liberty that it read, so a Liberty in ps was written as ns.
     - medium
     - The units are read from the library group of the Liberty read, and
       anything but 1ns and (1,pf) is refused.
     - tests/verilog.test (units-ps, units-ff, units-sample).
   * - 54
     - A timing group without related_pin, with an unknown related_pin, or
       with when but no sdf_cond was written into a module that Icarus
       refused or that lost its condition.
     - low
     - Each fails with its own numbered error, as do two groups of one path
       under one condition.
     - tests/verilog.test (when-without-sdf-cond, unknown-related-pin,
       empty-related-pin, twice-one-condition).
   * - 55
     - The gates of sg13g2_mux2_1 give x where the kit's mux primitive gives
       1, for A0 = A1 = 1 and an unknown S. Every 0 and 1 vector agrees.
     - low
     - None. The gates follow the Liberty function, which has no consensus
       term.
     - tests/verilog.test (primitives-six) for 0 and 1 vectors.
   * - 56
     - The hurt path was run with each aggressor at the offset that the tables
       give at the nominal slew. The inverter sees a slower edge on the path,
       so a later aggressor still pulled its victim back: 60 ps later the path
       came out at 938.79 ps, 11.9% above OpenSTA's SDF max of 826.96 ps.
     - high
     - The hurt run searches each aggressor's offset in the path deck, for the
       latest crossing of the receiver's output, and the test design's SDF is
       written from case decks at the slews that reach its drivers. The falling
       start's hurt path then came out 4.8% above OpenSTA's SDF max
       (Crosstalk characterisation, sections Timed paths and Input slew).
     - The sta stage of make check.
   * - 57
     - An SDF without the path's IOPATH entries, one word or the first 22
       lines, passed asxcap sta with exit 0: the sums were empty and reported
       as not compared.
     - high
     - Every triple along the path must be present and not empty, or the check
       fails. OpenSTA reads the SDF for both start edges.
     - tests/sta.test (sdf-sums-empty, sdf-sums-missing-instance).
   * - 58
     - The zero INTERCONNECT covered both edges, so an edge whose IOPATH was ()
       and fell back to the Liberty also lost its SPEF wire delay: a rising
       start reached u_rcv/A at 951.322 ps against 970.184 ps without the SDF.
     - medium
     - The INTERCONNECT is written a edge, () where the driver's IOPATH edge is
       ().
     - tests/sdf.test (interconnect).
   * - 59
     - set_case_analysis 0 [get_ports {side_b}] was not read, so the path deck
       left side_b floating and its quiet falling path came out at 853.06 ps
       against 581.18 ps.
     - low
     - The port may be in braces, any other set_case_analysis line fails, and a
       design input without a source in the deck fails.
     - tests/sta.test (sdc-case-braces, sdc-case-garbled,
       deck-unsourced-input).
   * - 60
     - The aggressor's own far-end delay was measured while its victim was
       still switching, 192.52 ps against 189.21 ps with the victim settled.
     - low
     - The run that measures it holds the start port.
     - The sta stage of make check.
   * - 61
     - asxcap sta ran the tables file as a script in its own interpreter, so a
       file holding exit 0 ended it with exit 0 and no report.
     - low
     - The tables are read as asxcap sdf reads them, in a safe interpreter.
     - tests/sdf.test (the tables-file tests of asxcap sdf).
   * - 62
     - The 1e-5 ns tolerance of the SDF sums had no test, and the document
       named a pending key that does not exist.
     - low
     - The comparison is a procedure with tests just inside and just past,
       and the document names xtalk:input_slew.
     - tests/sta.test (sum-just-inside, sum-just-past, sum-garbled).
   * - 63
     - CharLib 1.0.0 with PySpice 1.5 does not run here as published: PySpice
       never returns the .measure results that CharLib reads, it fails a run
       on a gmin-stepping note that ngspice writes to its standard error
       (sg13g2_a21oi_1's input capacitance), and CharLib's stored test
       vectors depend on Python's string hashing (with PYTHONHASHSEED=2,
       sg13g2_a21oi_1 got vectors that do not switch its output).
     - medium
     - charlib/run.py reads the measurements from ngspice's printed output,
       accepts a run whose standard error holds only notes and warnings, and
       stops before any simulation when a stored vector does not switch the
       output as it states; make charlib fixes the hash seed (Comparison with
       CharLib, section Running CharLib).
     - The make charlib run named in reports/charlib_tt.md, outside CI.
   * - 64
     - sg13g2_xor2_1 B rising at ss printed an end voltage of 1.0584 V, on the
       2% limit of 1.08 V after rounding to six digits. The deck had judged
       the unrounded value settled and stopped doubling, and the caller,
       judging the printed value again, failed the run.
     - medium
     - The deck judges settling and prints its verdict, which the caller
       reads; the printed voltage is only named in the message.
     - tests/nldm.test (point-settled-on-limit, point-verdict-garbled,
       point-verdict-missing, settle-no-doubling).
   * - 65
     - The device models give ngspice no truncation error, so the step stays
       at min(10 ps, slew / 20) through the output edge. sg13g2_mux2_1 S
       falling with A0 high and A1 low at ff, 0.174 ns and 1 fF: a 13.6 ps
       edge at an 8.7 ps step came out 15.9 ps, and signoff's arcs check
       failed the entry (+16.5%, 2.25 ps). .options trtol changed nothing.
     - high
     - A point whose output slew spans fewer than five steps is run again at
       a step of a tenth of its slew. The NLDM stage took about 23% more CPU
       at ff (698 against 856 CPU-s on a loaded machine).
     - tests/nldm.test (refined-step against a 0.2 ps run, refined-step-limit
       at 2.6 and 2.9 ps); signoff's arcs check at all three corners.
   * - 66
     - ngspice can end a run with "timestep too small" when its steps leave a
       sliver of about 1e-24 s before a breakpoint. sg13g2_mux2_1 S at ff,
       0.174 ns and 1 fF, did so at 2.6 ps steps (850 ps). Rounding every
       stop up to a whole step aborted two sg13g2_buf_8 decks at ff, and
       rounding it to half a step past a whole step 4 of 57 step limits from
       0.2 to 3 ps against 1 of 57 unrounded. The first run of the full
       crosstalk set stopped on one such deck of 2,660 (6.04e-24 s).
     - high
     - Stops are left unrounded. The run queue takes a last step below
       1e-20 s with the abort line that follows it; every deck's settled
       check fails a run cut short before its output settles.
     - tests/ngspice.test (log-sliver, log-sliver-just-inside,
       log-sliver-just-past, log-abort-alone, log-sliver-then-error,
       log-sliver-garbled); tests/nldm.test (end-of-run-sliver).
   * - 67
     - sg13g2_nand2_2 A at ff still missed between grid points after four
       refinement passes (1.06 of its bound) and was left out.
     - medium
     - At most five refinement passes; it passes at 0.68 after the fifth.
       The tt and ss grids close within four, so their tables are unchanged
       by the limit.
     - make corners in the work tree on c5e4e1a (reports/signoff_corners.md).
   * - 68
     - The hurt run's window opens twice the glitch width before the victim's
       crossing. At ss, from a falling start, the first coarse offset for v1
       (-839 ps) put the aggressor's ramp 45 ps before the path deck's time
       zero, and ngspice refused the source. Starting the path later, the
       first fix, searched another window than the case decks (from -839 ps
       against their -774 ps at ss), and an aggressor starting at exactly 0
       was written although ngspice refuses it.
     - medium
     - The window is clipped where the aggressor's edge would start 20 ps
       into the run, as the case decks clip theirs. A path deck refuses an
       aggressor at or before time zero (Error 1127), and an empty window
       fails (Error 1128).
     - tests/sta.test (window-open, window-clipped, window-just-clipped,
       window-just-open, window-empty, deck-aggressor-before-zero,
       deck-aggressor-at-zero, deck-aggressor-just-after-zero); the sta-ss
       stage of make check.
   * - 69
     - The six cells at ss and ff in make check would add about 2,400 CPU-s
       (ss 1,272, ff 856, after row 65), bringing 2-core CI to about
       59 minutes with the crosstalk sample.
     - high
     - make check characterises the test design's cells (sg13g2_inv_2,
       sg13g2_buf_8, sg13g2_xor2_1) at ss and ff, and make corners all six,
       judged by signoff/asxcap_corners.toml. The other three cells at ss
       and ff stand on signoff/pending. The crosstalk tables at ss and ff
       are not in make check (xtalk:ss, xtalk:ff).
     - CI's stage times (reports/xtalk_cost.md, section CI stages).
   * - 70
     - make xtalk passed make check's run name to the full report, so the
       report of the full set would have named make check.
     - low
     - make xtalk and make xtalk-sample name themselves. The full set's run
       was restarted from its cache with its own name.
     - The full set's report (reports/xtalk_tt_full.md).
   * - 71
     - The committed samples of ss and ff held all six cells from an earlier
       deck, while make check builds three, so signoff's rebuilt check failed;
       their sg13g2_mux2_1 S entry was the 15.9 ps of row 65.
     - high
     - The samples are written from the three-cell Liberty that make check
       builds, with the committed decks.
     - signoff's rebuilt check in make check.
   * - 72
     - The corners' stages add about 1,330 CPU-s (nldm-ss 556, nldm-ff 393,
       sdf and sta at both corners 372, measured on 2 workers), so make check
       comes to about 46 minutes on 2 cores, and about 64 in the worst case
       of the crosstalk sample at its deck limit.
     - medium
     - Stated in reports/xtalk_cost.md and on signoff/pending
       (xtalk:ci_budget). No cut was found that keeps every stage's method.
     - CI's stage times.
   * - 73
     - The Verilog modules of ss and ff were written but never compared with
       their Liberty; signoff reads the tt modules at every corner, so a
       corner mixed up in the writer would pass.
     - low
     - A test holds each corner's inv_2 module to its own Liberty at the
       kit's nominal slew and load, and the three corners to differ.
     - tests/verilog.test (corner-modules).
   * - 74
     - Two runs on one clone shared build/runs/wK, and deck names carry no
       corner. A tt run and an ss run of two cells at once both exited 1,
       and the tt cache entry of sg13g2_buf_8 A falling held the ss values
       (delay_0 7.56433e-11 against 5.1719e-11), so every later tt run on
       that clone failed until build/cache was deleted. Two tt runs at once
       both failed (Error 526, 4 and 10 of 38 decks).
     - high
     - Each call of the run queue makes a run folder of its own by
       exclusive creation, with an owner file, and a result is cached only
       under the key that its log carries (row 82).
     - tests/concurrent.test (two-corners-at-once: tt and ss of
       sg13g2_inv_2 at once on one empty cache, each Liberty byte for byte
       that of its clean run); tests/ngspice.test (shared-folder).
   * - 75
     - A cache entry edited to another valid number was used silently: exit
       0, and the Liberty differed from the clean run's.
     - medium
     - Every entry ends in a checksum over its key and its value lines. A
       wrong checksum stops the run with Error 531 naming the entry.
     - tests/ngspice.test (entry-changed).
   * - 76
     - asxcap datasheet on a tables file whose second table was garbled
       exited 1, but had rewritten the first cell's page and six plots in
       doc/datasheets.
     - high
     - The tables are loaded and checked whole before anything is written
       (Errors 162 to 165, and 1050 to 1054 by the SDF writer's reader, so a
       file without left_out is refused too). The pages are written under
       build/staging and published as one set (row 80).
     - tests/publish.test (datasheet-garbled, the target unchanged byte for
       byte; datasheet-no-left-out; datasheet-no-quantity).
   * - 77
     - Messages named the wrong thing or nothing. Error 1054 printed the
       asked corner twice, a garbled value in a tables file surfaced as
       Error 199 or as Error 603 with no file or table, and Error 526 ran to
       3,643 lines.
     - medium
     - Error 1054 names the corner stored and the one asked for. A crosstalk
       table's values are checked before any is read, and Error 604 names
       the file, the table, the quantity and the point. Error 526 lists at
       most five failed decks, each with its path under build/failed and the
       last 15 lines of its log, and counts the rest.
     - tests/sdf.test (made-elsewhere, garbled-value); tests/xtalk.test
       (garbled-table); tests/ngspice.test (failures-bounded).
   * - 78
     - asxcap pending took a repeated row and a row bogus:thing with exit 0.
     - low
     - A key that stands twice fails with Error 707 naming both lines, and
       a key whose first field is neither one of signoff's configurations
       nor a part of the project fails with Error 706.
     - tests/pending.test (pending-duplicate, pending-unknown-prefix,
       pending-known-prefixes).
   * - 79
     - make plots wrote committed reports through tee without pipefail.
       Under make, false | tee out.txt emptied out.txt, ran the next command
       and exited 0, so a failing asxcap line would truncate
       reports/line_model.txt with make plots green.
     - high
     - Every recipe runs in bash with pipefail. asxcap line and asxcap
       lossy write their reports by --report into the staged set, which is
       published only when every command of the recipe has passed.
     - tests/publish.test (plots-failing-line: make plots in a copy whose
       asxcap line fails exits non-zero and leaves reports and doc/line
       unchanged byte for byte; line-report, lossy-report).
   * - 80
     - Moving a set into place was neither one operation nor defined.
       doc/line is written by five invocations, so a folder swap deletes
       four of them, file rename -force of a folder onto an existing one
       moved it inside with no error, a kill after k of 120 renames left a
       silent mix, two writers interleaved, and an arc that left the tables
       left its plots behind.
     - high
     - Sets are staged under build/staging and published by asxcap publish:
       a lock by exclusive creation, a journal of the incoming files, plain
       files renamed one by one, stale files of the old manifest and of a
       killed run's journal deleted, and the manifest, naming the run and
       each file's SHA-256, written last.
     - tests/publish.test (publish-killed, publish-killed-twice,
       publish-second-writer, publish-stale-lock, publish-shrink,
       datasheet-arc-leaves).
   * - 81
     - A checksum alone said nothing of entries already in caches, one of
       which held another corner's values. A key taken without the key line
       equals the old key, so the poisoned entry of row 74 would still be
       found, and an error on a missing checksum would stop every existing
       clone.
     - high
     - The key hashes a cache-format tag (asxcap-cache 2) as well, so no
       older entry is looked up, and an entry without a checksum line, or
       with a malformed one, is a miss that runs its deck again.
     - tests/ngspice.test (entry-old-format, with an entry of the old form
       in tests/cases/ngspice; entry-without-checksum).
   * - 82
     - A deck that prints its own key, where the key hashes the deck, is
       circular.
     - medium
     - The key hashes the deck without its key line, and the key line is
       then placed at the start of the deck's .control block. A result is
       cached only when its log carries exactly one key line, equal to the
       job's. A deck without a .control block fails (Error 528).
     - tests/ngspice.test (two-key-lines, shared-folder, no-control).
   * - 83
     - Run folders made for each invocation would never be removed. A
       crosstalk deck and its log average 13,912 and 118,773 bytes, so the
       full tt set would leave about 1.0 GB, and a folder stays for ever
       after SIGKILL.
     - medium
     - A deck and its log are deleted once cached, failed ones move to
       build/failed/RUN, the run folder is removed at the end, and at start
       the folders whose owner on this host has ended are removed.
     - tests/ngspice.test (run-and-cache, failing-not-cached, sweep-ended).
   * - 84
     - make check's rm -rf of build/cache, build/runs and build/solver
       would cut a running make xtalk on the same clone.
     - medium
     - make check builds in build/check, and the tests read it through
       ASXCAP_BUILD.
     - make check in CI.
   * - 85
     - A folder name unique to the process is not unique across hosts or
       containers, and file mkdir on an existing folder raises nothing. Two
       containers on one bind mount both run as process 1.
     - medium
     - The run folder's name comes from mktemp and the folder is made by
       mkdir without -p, which fails on a name that exists (Error 532). The
       owner file names the host, and only folders of this host are swept.
     - tests/ngspice.test (create-existing, sweep-ended).
   * - 86
     - The covering test of row 74 depends on timing: unique folders alone
       pass it, so a regression of the key check fails it only by chance.
     - low
     - A test with a stub ngspice drives two real queues into one forced
       folder through fifos, with no sleeps. The first queue fails naming
       both keys and only the second queue's entry is cached.
     - tests/ngspice.test (shared-folder).
   * - 87
     - Writer B judged a lock stale, writer A then broke it and took the
       target, and B renamed A's live lock aside and was killed before it put
       it back. A third writer then published while A was in the middle of
       its set, both exited 0, and publish.lock.stale17231 was left in the
       folder.
     - medium
     - A stale lock is removed only under a second lock taken by exclusive
       creation (publish.lock.break), and only while it still holds the text
       judged stale. A breaker of a live process is Error 566, one of an
       ended process is removed, and one without an owner is Error 567.
     - tests/publish.test (publish-lock-taken-between,
       publish-breaker-live, publish-breaker-ended,
       publish-breaker-unowned).
   * - 88
     - Staging and target on a bind mount of one file system share st_dev,
       so Error 558 did not fire, and rename(2) answered EXDEV. Tcl's file
       rename then copied the 50 MB file with O_TRUNC and exited 0, so a
       reader or a kill could meet it half written.
     - medium
     - Files are moved by mv -T --no-copy, which refuses where a rename is
       not possible (Error 568).
     - tests/publish.test (publish-no-copy, a move from /dev/shm refused
       with the staged file kept and the target empty). A bind mount needs
       privileges that the tests do not take, so the reviewer's case itself
       is not rerun.
   * - 89
     - make publish-check and make xtalk-sample at the default corner both
       publish reports/xtalk_tt_sample.md, so whichever ran second failed
       with Error 564 after its whole run, and in one order samples were
       never published.
     - medium
     - make xtalk-sample refuses CORNER=tt. The sample at tt is make
       check's, and publish-check publishes it.
     - make xtalk-sample CORNER=tt, run once in the work tree with this
       change on a97299a: exit 2 with the message, before any deck.
   * - 90
     - A lock or run folder naming pid 1 with a start in 2020 was held for
       ever, because pid 1 runs again after a reboot.
     - low
     - An owner has ended also when the process now holding its id started
       after the owner's start time (/proc/PID/stat field 22 and the boot
       time).
     - tests/publish.test (publish-reused-pid); tests/ngspice.test
       (sweep-by-name, the reused folder).
   * - 91
     - A run killed after making its folder and before writing the owner
       file, or between the owner's temporary file and its rename, left a
       folder that no sweep removed.
     - low
     - The folder's name carries the host and the process id, and a folder
       without an owner file is judged by them.
     - tests/ngspice.test (sweep-by-name).
   * - 92
     - A publish killed while it wrote its manifest left
       alpha.manifest.tmp18110 in the committed folder after the next
       publish.
     - low
     - Under the lock, temporary manifest and journal files of the set are
       removed, because no other writer of the folder can own them.
     - tests/publish.test (publish-temporary-leftovers).
   * - 93
     - A staged file named a, carriage return, b gave Error 560 from
       sha256sum's escaped line instead of the refusal of its name.
     - low
     - A carriage return in a file name is refused (Error 554).
     - tests/publish.test (publish-carriage-return).
   * - 94
     - A deck whose .control line carries a comment after a semicolon, or
       whose lines end in a carriage return, failed with Error 528, though
       ngspice runs both. The project's own decks have neither.
     - low
     - The key line is placed after such a .control line too.
     - tests/ngspice.test (control-comment).
   * - 95
     - make publish-check read build/signoff/asxcap/report.json without
       checking which run wrote it, so a report of an older run would be
       published under the new run's name. signoff writes that folder by its
       own rule, outside build/check.
     - low
     - make publish-check refuses a report.json older than build/check's tt
       Liberty. The report's own run is still not compared with CHECK_RUN.
     - make publish-check after the fresh-clone make check of this change.
   * - 96
     - Every deck simulated the kit's schematic netlists, while signoff's arcs
       check simulates the kit's layout extracted with C-only parasitics. On
       the tt Liberty of b271b01, signoff with parasitics = "c" raised the
       median delay or slew error from 0.39% to 0.89% and failed 8 of 236
       items beyond 5% or 2 ps (worst 9.5%, sg13g2_mux2_1 S to X falling slew
       at 1 fF).
     - serious
     - Every deck family includes BUILD/extracted/CELL.spice, made by
       signoff extract in every make target that simulates, and its digest
       enters the deck's cache key. A missing or garbled extraction stops
       the run with the cell named. The sign-off configurations set
       parasitics = "c", so the kit median is held to the 10% extracted bound.
     - tests/extracted.test (family-arc, family-case, family-path,
       family-charlib, checker-catches-schematic, key-follows-text and the
       garbled cases); the fresh-clone make check of this change.
   * - 97
     - OpenSTA annotated 2 of the test design's 10 cell arcs from the SDF. The
       SDF carried one side state a driver, so a plain script timed
       sg13g2_xor2_1's other arcs, and the receiver and aggressor drivers,
       from the Liberty. An IOPATH without a condition matches every arc
       between its pins in OpenSTA 3.1.0, conditional ones included, so it
       cannot stand for the group without when.
     - moderate
     - An entry for every timing arc: a COND entry for each side state from a
       case deck of that state, a CONDELSE entry with the least helped,
       greatest quiet and greatest hurt delay over the states, and the quiet
       delay of the path runs for the instances that drive no victim net
       (signoff/pending, sdf:quiet_only_arcs).
     - tests/sdf.test (opensta-annotated, opensta-cond-removed,
       envelope-either-order, quiet-by-hand, path-missing-state).
   * - 98
     - The datasheets plotted arcs that missed playback without saying so on
       their section.
     - moderate
     - The heading of a left-out arc says so and quotes the worst error of its
       row on signoff/pending. A left-out arc without such a row stops the
       run (Error 166 or 167) before any page is written.
     - tests/publish.test (datasheet-left-out-mark, datasheet-checker-catches,
       datasheet-left-out-no-row, datasheet-left-out-no-error).
   * - 99
     - The written header copies the kit's in_place_swap_mode :
       match_footprint, but no written cell carried a cell_footprint, so a
       tool that swaps cells by footprint found none.
     - low
     - Each cell carries the kit's cell_footprint of the same corner. A kit
       cell without one, or with a garbled one, fails (Error 233 or 234).
     - tests/liberty.test (footprint-writer, footprint-missing,
       footprint-garbled).
   * - 100
     - The case decks of sg13g2_xor2_1's B arcs need the slew that reaches
       B, and the test design's SDC gave side_b, which case analysis holds,
       no input transition.
     - low
     - The SDC sets the input transition of side_b too, and the path reads
       one transition a port.
     - tests/sta.test (sdc-transitions, pin-slew).
   * - 101
     - The pending row of the sample's sg13g2_inv_2 A rising quoted a direct
       run of 51.0 ps at 501.5 um and 48.67 fF on the schematic netlists. The
       same playback deck on the extracted cells gives 50.9 ps, so the
       crosstalk stage of make check would stop with Error 157. The full
       set's 18 rows are schematic figures too.
     - serious
     - The sample's rows are taken from the fresh-clone make check of this
       change. The full set's rows stay as measured until make xtalk runs on
       the extracted cells, and the manual says which netlists they come
       from.
     - The fresh-clone make check of this change.
   * - 102
     - A capacitor of 0.1 pF placed after .ends in inv_2's extracted netlist
       was taken, and the NLDM deck of A rising at 0.0966 ns and 0.01 pF gave
       171.6 ps against 56.0 ps with no error. A .param before .subckt was
       taken too.
     - moderate
     - Only comments, .global and .end may stand outside the subcircuit
       (Error 283).
     - tests/extracted.test (extracted-after-ends, extracted-param-before,
       extracted-global).
   * - 103
     - doc/datasheets had no manifest, so a publish of new pages would have
       kept the full set's pages of four cells from the schematic run, with
       12 left-out arcs unmarked, beside the new ones.
     - moderate
     - The full set's pages are removed, and make publish-check writes the
       pages of make check's crosstalk sample as a set with its manifest.
       The full set's pages stand on signoff/pending (xtalk:datasheets).
     - make publish-check after the fresh-clone make check of this change.
   * - 104
     - tools/offset_sweep.tcl stopped with Error 280, because it set up its
       corner without a build folder.
     - moderate
     - It passes its build folder.
     - Not rerun, because the sweep is a study outside CI that takes about
       an hour.
   * - 105
     - A capacitor line with a stray brace ended in Error 199, "unmatched
       open brace in list", with no cell or file named.
     - low
     - Lines are split into words by a regular expression, and the line is
       refused with Error 299, naming the cell.
     - tests/extracted.test (extracted-brace).
   * - 106
     - The kit's schematic subcircuit of inv_2, saved as its extracted
       netlist, was taken.
     - low
     - A netlist without wiring capacitors is refused (Error 284).
     - tests/extracted.test (extracted-schematic-copy).
   * - 107
     - A build folder whose path holds a blank gave Error 503 naming part of
       the path as a missing included file.
     - low
     - Such a path is refused with Error 285, naming the cell.
     - tests/extracted.test (extracted-blank-path).
   * - 108
     - With HOME unset, Magic crashed in signoff extract, which every target
       that simulates now runs first.
     - low
     - The Makefile sets HOME to build/home where it is unset.
     - make -pn with HOME unset shows HOME as build/home. Extraction itself
       was not run without HOME.
   * - 109
     - With --source tables, an arc into a victim net without a triple of an
       edge whose wire is zero is timed from the Liberty without the wire
       (6.4 ps lost at v1 falling with side_b held high).
     - low
     - asxcap sdf prints each such arc, and the manual states the limit. make
       check writes the SDF from case decks, where every arc has both edges.
     - tests/sdf.test (wire-lost).
   * - 110
     - On the extracted cells the crosstalk sample of make check took 7,405
       CPU-s against 2,893 on the schematic ones, which would take make check
       past 60 minutes on 2 cores. Magic writes every finger as a device, so
       a crosstalk deck's buf_8 aggressor has 22 devices against 4, and one
       deck at 430 um and 48.67 fF took 15.9 s against 5.5 s.
     - serious
     - The decks include a reduced copy of each extracted netlist, in which
       fingers in parallel are one device with m, which the kit's MOS
       subcircuits pass to the model as its multiplier. The same deck gave
       every value to its last printed digit in 8.4 s.
     - tests/extracted.test (reduce-swapped, reduce-distinct,
       reduce-multiplier, reduce-other-gate, reduce-same-run); the
       fresh-clone make check of this change.
   * - 111
     - signoff's fault run rebuilt the whole tt library in its copy of the
       project from an empty cache (the signoff stage took 1,476 CPU-s
       against about 100), because each deck named the reduced netlists by
       their path in the build folder, and the copy's path differs.
     - moderate
     - A key leaves the configured build folder's own path out, and the
       reduced netlist names no path. The digests of the files stay in the
       key.
     - tests/ngspice.test (key-build-copy), tests/concurrent.test
       (two-corners-at-once, whose builds now hold copies of the extracted
       netlists); the fresh-clone make check of this change.
   * - 112
     - .ci/run held to 2 cores took 3,860 s, 64 minutes, against the 60
       allowed. The crosstalk sample took 1,817 s of it, because on the
       extracted cells both sg13g2_inv_2 arcs stop at the deck limit of 280
       and each pass waits for its slowest decks. The estimate from halved
       CPU-s had given 55 minutes.
     - serious
     - None in this change. The deck limit is to be set by count from the
       measured cost a deck, after the decks' own cost levers (settle stop,
       alter, search start, a step that follows the deck's edges).
     - The 2-core run of 17afd08; signoff/pending (xtalk:ci_budget).
   * - 113
     - NLDM tables missed between probes: sg13g2_mux2_1 S fall_transition
       -6.4% at 2.05 ns, 6 fF.
     - serious
     - Split when twice a probe's miss exceeds the least value's bound.
     - tests/between.test; tools/between.tcl at tt, ss and ff.
   * - 114
     - Quiet-path figures held only with the check script's OpenSTA settings
       (default: falling start +14.3% at tt); Yosys cannot map make check's
       ss and ff Liberty. Neither was written.
     - moderate
     - README, NLDM characterisation and signoff/pending say so.
     - OpenSTA and Yosys runs on b729460's make check.
   * - 115
     - The group without when took the slowest state's slew, read across
       states between entries (sg13g2_xor2_1 A rise_transition -30% at
       2.5074 ns, 15 fF).
     - serious
     - Largest delay and slew over the states, refined with the kink of the
       largest and checked between entries.
     - tests/between.test, tests/nldm.test; make between at tt, ss and ff.
