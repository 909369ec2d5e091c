Crosstalk characterisation
==========================

The decks, the offset search, the tables, the table reader, the playback at
unseen points and the datasheets are built (asxcap xtalk, asxcap datasheet,
tcl/asxcap/xtalk.tcl, tcl/asxcap/table.tcl, decks/xtalk.sp). The bisection of
breaks and of the noise boundary, the grid refinement after playback, the
input-slew axis and the SDF are not built yet, and each stands on
signoff/pending.

A case is a victim cell, one of its arcs in one sensitising side state, a victim
edge, a line length L and a far-end load C_L. The victim cell drives one strip of
a coupled pair, by default Metal2 at minimum width and spacing from the kit
stack, and sg13g2_buf_8 drives the other strip as the aggressor, into a fixed
10 fF. The victim's far end carries C_L and a receiver, sg13g2_inv_2 into 5 fF.
The victim's side inputs are tied to the side state, and its input is a ramp at
the library's nominal slew, which is the second index of the kit's slew grid.

The line is decks/line_segment.sp in pi sections. Its [C] comes from the
source rule (the solver's on the Metal2 pair, because the closed form's cm
misses by 47%), its substrate branches are the closed-form Ysi fitted as a
constant conductance and capacitance per metre by least squares on a log grid
from 0.1 GHz to the top of the passive band (12.78 GHz), and its strip
resistance is the stack's sheet resistance at the corner temperature. The fit's
worst errors are printed with every table. The segment count is the smallest of
8, 16, 32 and 64 for which doubling moves the quiet delay of a 2000 um line by
under 0.5% (8 on Metal2, 0.075%). A second deck per point runs the quiet case
with the substrate branches shorted, so the substrate's own effect on delay is a
measured difference.

Runs
----

All measurements of a case are separate transient runs inside one .control
block of one deck, in the order below. A delay is measured from the victim's
input crossing to the last crossing of the output threshold at the far end, and
each run also reports how many times the output crossed.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Run
     - Aggressor
     - Measured at the far end
   * - glitch low
     - switches up, victim held low
     - victim peak above the rail, its width at half the peak, aggressor
       crossing time
   * - glitch high
     - switches down, victim held high
     - the same, below the rail
   * - quiet
     - held at its rail
     - victim delay, slew and crossing time
   * - same direction
     - switches with the victim, at each offset of the search
     - victim delay, of which the least is the helped delay
   * - opposite direction
     - switches against the victim, at each offset of the search
     - victim delay, of which the greatest is the hurt delay

The deck's hash keys its cache entry. Each deck carries the SHA-256 digest of
each model, netlist and OSDI file that it loads, so a table is rebuilt wherever
its decks or the kit files under them have changed.

Alignment
---------

The aggressor is aligned at the far end, in the deck itself, because two drivers
of different speed that start together do not meet on the line. A buf_8
aggressor on a 50 um line, for example, switches after an inv_2 victim has
finished. The offset is the time of the aggressor's far-end crossing less the
victim's quiet far-end crossing. It is searched for the latest receiver output
in the opposite-direction runs and for the least helped delay in the
same-direction runs.

The window runs from two glitch widths before the aligned crossing to one
glitch width plus the quiet far-end 0 to 100% time after it (the 20 to 80%
slew divided by 0.6). Seven evenly spaced offsets are run across it, and the
interval around the best is then narrowed by 8 golden-section steps, 17 runs in
each direction; the best offset ever run is the one reported. The window's
early end is clipped to the earliest offset whose aggressor edge still starts
after time zero, because ngspice would otherwise step the aggressor's input at
zero instead of ramping it. The search runs end once the latest aggressor edge
has settled, which keeps them far shorter than the first three runs.

Because the window is bounded in time by the quiet run's own crossing, slew
and glitch width, it always closes, whatever the held peak.

A recrossing counts only where it propagates. Each deck carries a receiver
(sg13g2_inv_2 with a fixed load) at the victim's far end, and the worst offset
is the one that makes the receiver output's last crossing latest. The victim's
far-end delay is taken at that offset. A far-end dip that the receiver filters
would otherwise add its full width to the hurt delay, which put an xor2_1 path
20% above its direct run at ss.

When the glitch of a held victim crosses the delay threshold, a late enough
aggressor pulls even a settled victim back across it, and no finite hurt delay
exists. At minimum Metal2 spacing this happens on much of the grid at ss (an
xor2_1 output held high peaks at 0.607 V at 171 um and 1 fF). Every table point
therefore carries a verdict: noise where the held glitch against the victim's
edge reaches the delay threshold, misordered where the helped delay exceeds
the quiet delay or the hurt delay lies below it by more than 0.5 ps, and ok
otherwise. Either held glitch counts, whatever the victim's edge: an
aggressor that can pull the held victim across its threshold sets the helped
delay of the edge that ends at that rail, which then comes out negative (inv_2
A rising at 2000 um and 1 fF gave -196 ps when only the glitch against the
edge was judged). Such points stay in the table, marked, and are never
reordered.
The noise boundary is to be found by bisection to 1 um along each load, so
that it bounds the table's domain for the reader and the playback. At tt the
CI sample marks 8 of each inv_2 A edge's 35 points as noise, from 585 um on at
the lighter loads. An earlier run with xor2_1 A rising in the sample marked 14
of its 35 points, from 171 um on.

Input slew
----------

The tables are built at the nominal slew, but a cell in the test design sees the
slew that its input line delivers, which can reach several hundred picoseconds at
the far end of 2000 um of Metal2 at ss. Each SDF IOPATH triple is therefore
written from a case deck run at the slew measured at that cell's input in the
quiet ngspice run of the test-design path. Tables meant for other designs carry
input slew as a third axis instead.

The quiet path is compared with ngspice as well. The path delay summed from the
typical values of the SDF must lie within 10% of the quiet ngspice run of the
same path, which is the specification's bound for whole timed paths.

Side states
-----------

Every input edge and sensitising side state is characterised, as in the NLDM
stage, because the side state can change the number of stages between input and
output. On sg13g2_xor2_1, X rises through two stages when A rises with B low,
and through one when A falls with B high. The S pin of sg13g2_mux2_1 behaves in
the same way, and B1 of sg13g2_a21oi_1 has three sensitising states.

The SDF carries one COND IOPATH entry for each side state, with the sdf_cond of
the matching Liberty timing group as its condition. An unconditioned IOPATH entry
follows with the least helped, the slowest quiet and the greatest hurt delay
over the states, which keeps min, typ and max in order.

Counted by input pin and side state, the six cells have 19 arcs, which gives 38
victim arcs and edges. A corner then needs 38 x (35 grid + 30 playback) = 2,470
decks.

Budget
------

A table deck holds 37 transient runs (3 fixed and 17 in each direction), a
playback deck 53 and a quiet deck one. The segment count takes two quiet decks
when 8 segments suffice. CI's fixed sample is sg13g2_inv_2 A on both edges, on
7 lengths from 50 to 2000 um and 5 loads from 1 fF to 600 fF: 70 table decks,
70 quiet decks and one playback deck for every cell centre inside the noise
domain. The stage took 263 s on 8 workers in .ci/run on a fresh clone of
commit 61f8c10 (140 table and 34 playback decks). A separate review measured
the same work at about 31 CPU-minutes, about 15.5 minutes on 2 cores, which with the other stages of make check comes to
about 41 minutes on 2 cores, so the sample leaves no room for corners ss and
ff, and the other arcs and sg13g2_xor2_1 A run only in make xtalk. The full set
is about 19 times the sample and has not been run.

Grid and interpolation
----------------------

Each victim arc, side state and edge is tabulated on 7 lengths from 50 to
2000 um and 5 loads from 1 fF to the cell's largest kit load index, both spaced
evenly in the logarithm. A table is read (tcl/asxcap/table.tcl) linearly in C_L
at each grid length, because delay is affine in load, and then by monotone
piecewise-cubic interpolation (PCHIP) in ln L. A glitch peak goes as the
coupling over the total capacitance, so its reciprocal is what is read, and
the peak is its inverse; read directly, the peaks missed their direct runs by
up to 54 mV in the sample's playback. The helped delay is read the same way,
as the quiet delay less the help, whose reciprocal is interpolated in load; in
the sample's first playback, before the noise verdict took both glitches, this
cut the misses from 22 to 18. A point outside the
grid is refused, never extrapolated.

Breaks
------

Where the crossing count changes between neighbouring grid points, the victim
has been pushed back across its threshold on one side only, and the hurt delay
may jump. Added grid points cannot remove a jump. The interval is to be bisected
along its axis to 1 um in length or 0.1 fF in load, and the result stored as a
break with the values on each side of it. The reader already takes the larger
hurt and the smaller helped delay inside a stored break, but the bisection
that stores them is not built. Taking the worse end over a whole grid interval
instead was tried, and it put the hurt delay up to 160 ps above its direct runs
at 795 um, because the receiver-based search leaves little of the jump. The
reader therefore interpolates across a change of crossing count until the
bisection exists, and the playback judges the result.

The break moves with load, so its length is stored as a function of C_L,
piecewise linear through the break points. A point is read only from grid and
break points that lie on the same side of this curve as the point itself.
Within 1 um of the curve the reader takes the larger hurt delay and the smaller
helped delay of the two sides.

Playback
--------

The model is played back against direct ngspice runs at points that the grid
never saw: the centre of every grid cell, midway in ln L and in load, and one
point three quarters into the last interval of each axis. A cell with a noise
or misordered corner lies outside the table's domain and is counted, not
played back. A direct run does not reuse the model's alignment. The table
decks scan 7 offsets and take 8 golden-section steps in each direction; a
direct run scans 13 and takes 10, so a search that misses the extreme shows up
as a playback miss. With 5 offsets and two halving steps the tables' helped
delay came out up to 15 ps less helped than a converged search at 316 um and
1 fF, which is why the tables' search was made finer. Each played-back point
must meet the bounds below against its direct run.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Quantity
     - Bound
   * - quiet, helped and hurt delay, and both deltas
     - 5% or 2 ps, whichever is larger
   * - glitch peak
     - 10 mV
   * - glitch width
     - 5% or 2 ps, whichever is larger

In the last run both inv_2 A edges miss, at 6 and 5 of 153 compared values
(reports/xtalk_tt_sample.txt), mostly the helped delay at mid loads, where the
5-point load axis is too coarse. The grid is to gain points where these bounds
need them, in at most three passes; that refinement is not built. A victim arc that misses is left out of
the written views and stands on signoff/pending by name with its measured
error, and asxcap xtalk fails when those rows and its playback disagree.
