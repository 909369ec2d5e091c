Crosstalk characterisation
==========================

The crosstalk characterisation described on this page is not built yet.

A case is a victim cell, one of its arcs in one sensitising side state, a victim
edge, a line length L and a far-end load C_L. The victim cell drives one strip of
a coupled pair, by default Metal2 at minimum width and spacing from the kit
stack, and sg13g2_buf_8 drives the other strip as the aggressor. Both strips use
the line model, and each table names the source of the line's capacitance
matrix. The victim's side inputs are tied to the side state, and its input is a
ramp at the library's nominal slew, which is the second index of the kit's slew
grid.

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
victim's quiet far-end crossing. It is searched for the greatest hurt delay in
the opposite-direction runs and for the least helped delay in the
same-direction runs.

The search window opens where the aggressor's far-end crossing precedes the
victim's input crossing by two glitch widths. It closes where the quiet victim
has moved further from its threshold than the glitch peak plus 10%, because an
aggressor edge after that point cannot pull the victim back. Eight evenly spaced
offsets are run across the window, and the extreme is then refined to 0.5 ps.
Where the hurt delay comes from a recrossing, the worst offset is the one at
which the victim only just recrosses, and a slightly later aggressor leaves the
delay near its quiet value. That extreme is found by bisection between the last
offset that recrosses and the first that does not. A smooth extreme is refined
by golden-section search.

The window also closes no later than the quiet crossing plus the held glitch
width plus the quiet far-end 10 to 90% time, and the level of the rule above is
clamped to 2% of the supply inside the rail. Without these bounds a held peak
just below the threshold puts the closing level beyond the rail (inv_2 at ss,
316 um and 1 fF, peak 0.507 V against a 0.54 V threshold), and the window
never closes.

A recrossing counts only where it propagates. Each deck carries a receiver
(sg13g2_inv_2 with a fixed load) at the victim's far end, and the worst offset
is the one that makes the receiver output's last crossing latest. The victim's
far-end delay is taken at that offset. A far-end dip that the receiver filters
would otherwise add its full width to the hurt delay, which put an xor2_1 path
20% above its direct run at ss.

When the glitch of a held victim crosses the delay threshold, a late enough
aggressor pulls even a settled victim back across it, and no finite hurt delay
exists. At minimum Metal2 spacing this happens on much of the grid at ss (an
xor2_1 output held high peaks at 0.607 V at 171 um and 1 fF). Before a table is
built, the held glitch is therefore measured along each load, and the greatest
length at which the peak stays below the threshold is found by bisection to
1 um. That curve bounds the table's domain. Grid and playback points lie
inside it, and points beyond it are listed as noise failures with their peak,
never as arc misses. A case
whose helped delay exceeds its quiet delay, or whose hurt delay is below it, by
more than 0.5 ps is refused and named, never reordered.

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

The offset search runs about 42 transients in a grid deck and about 79 in a
playback deck, at 0.12 to 0.28 s a run for inv_2 and 0.27 to 0.72 s for xor2_1
on one thread at ss (static-limit line, so a lower bound). Six arcs and edges
would then take about 150 CPU-minutes, far past CI's limit. CI's fixed sample
is therefore sg13g2_inv_2 A on both edges and one side state and edge of
sg13g2_xor2_1 A, and the playback's fine offset sweep runs only in make xtalk.
The stage prints its deck count and measured deck time, and the sample is cut
further where their product exceeds 15 minutes on 2 cores.

Grid and interpolation
----------------------

Each victim arc, side state and edge is tabulated on at least 7 lengths from 50
to 2000 um and 5 loads from 1 fF to the cell's largest kit load index. A table
is read by monotone piecewise-cubic interpolation in ln L and linearly in C_L,
because delay is affine in load.

Breaks
------

Where the crossing count changes between neighbouring grid points, the victim
has been pushed back across its threshold on one side only, and the hurt delay
jumps. Added grid points cannot remove a jump. The interval is bisected along
its axis to 1 um in length or 0.1 fF in load, and the result is stored as a
break point with the values on each side of it.

The break moves with load, so its length is stored as a function of C_L,
piecewise linear through the break points. A point is read only from grid and
break points that lie on the same side of this curve as the point itself.
Within 1 um of the curve the reader takes the larger hurt delay and the smaller
helped delay of the two sides.

Playback
--------

The model is played back against direct ngspice runs at points that the grid
never saw. These are the midpoint of every grid interval in both axes and one
point in the last interval of each axis. A direct run does not reuse the
model's alignment. It sweeps the offset over the same window in steps of a
quarter of the search's first step and refines the extremes it finds, so a search
that misses the worst offset shows up as a playback miss. Each played-back point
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

The grid gains points where these bounds need them, in at most three passes. A
victim arc that still misses is left out of the written views and listed by name
with its measured error.
