Crosstalk characterisation
==========================

A case is a victim cell, one of its arcs in one sensitising side state, a victim
edge, a line length L and a far-end load C_L. The victim cell drives one strip of
a coupled pair, by default Metal2 at minimum width and spacing from the kit
stack, and sg13g2_buf_8 drives the other strip as the aggressor, into a fixed
10 fF. The victim's far end carries C_L and a receiver, sg13g2_inv_2 into 5 fF.
The victim's side inputs are tied to the side state, and its input is a ramp at
the library's nominal slew, which is the second index of the kit's slew grid.
asxcap xtalk builds the tables from decks/xtalk.sp, and asxcap datasheet plots
them, one page a cell in doc/datasheets. The heading of an arc whose playback
missed (section Playback) says that the arc is left out and quotes the worst
error of its row on signoff/pending, and a left-out arc without such a row
stops the run before any page is written. The code is in tcl/asxcap: the
constants in xtalk.tcl, the coupled pair in line_subckt.tcl, the decks and
their runs in xtalk_deck.tcl, the reader in
xtalk_reader.tcl and table.tcl, and playback.tcl, refine.tcl, step.tcl and
driver.tcl, with the commands in cmd.

The line is decks/line_segment.sp in pi sections. Its [C] comes from the
source rule (Reference solver and capacitance source, section Capacitance
source), which gives the solver's matrix on the Metal2 pair because the closed
form's cm misses there by -47.1% (reports/capacitance.md, the fresh-clone .ci/run of commit d119a80, 2026-12-20). Its substrate branches are the closed-form Ysi fitted as a
constant conductance and capacitance per metre by least squares on a log grid
from 0.1 GHz to the top of the passive band (12.78 GHz in
reports/line_model.txt), and its strip resistance is the stack's sheet
resistance at the corner temperature. The fit's worst errors are printed with
every table. The segment count is the smallest of 8, 16, 32 and 64 for which
doubling moves the quiet delay of a 2000 um line by under 0.5%. On Metal2 it is
8, where doubling moved that delay by 0.075% in the sample run of the fresh-clone .ci/run of commit d119a80, 2026-12-20
(reports/xtalk_tt_sample.md). A
second deck per point runs the quiet case with the substrate branches shorted,
so the substrate's own effect on delay is a measured difference.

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
each direction. The best offset ever run is the one reported. The coarse scan
ends early once two of its runs in a row, both after the aligned crossing,
score within 0.1 ps of each other and lie more than 2 ps below the best: the
aggressor then comes too late to
move the victim's last crossing, and the later offsets, which are the longest
runs, would give the same score again. The interval around the best is the same
as with the whole scan, so the reported values are too; at 8 points of each
sample arc, the decks of commit 3f653ae and those with the early end gave the
same values to the last printed digit, with 9% fewer searched runs and 9% less
time (reports/xtalk_cost.md, section Offset search). The scores peak sharply:
a same-direction aggressor gives a V whose point is the least delay, and an
opposite-direction one raises the receiver's crossing until, a little later, it
no longer reaches the victim in time and the crossing falls back to the quiet
one. On 32 of the 64 curves of a sweep of 61 offsets (section Offset search of
the cost report) the score falls by more than 20 ps within one step beside its
best. The search therefore narrows by golden-section steps, which need only one
peak in the bracket, and not by parabolic steps, which assume a smooth one. The
window's
early end is clipped to the earliest offset whose aggressor edge still starts
after time zero, because ngspice would otherwise step the aggressor's input at
zero instead of ramping it. Because the window is bounded in time by the quiet
run's own crossing, slew and glitch width, it always closes, whatever the held
peak. Each searched run stops as given in section Step and stop.

A recrossing counts only where it propagates. Each deck carries a receiver
(sg13g2_inv_2 with a fixed load) at the victim's far end, and the worst offset
is the one that makes the receiver output's last crossing latest. The victim's
far-end delay is taken at that offset. A far-end dip that the receiver filters
would otherwise add its full width to the hurt delay (Design review, row 18).

When the glitch of a held victim crosses the delay threshold, a late enough
aggressor pulls even a settled victim back across it, and no finite hurt delay
exists. At minimum Metal2 spacing this happens on much of the grid at ss
(Design review, row 16). Every table point therefore carries a verdict:

* noise, where either held glitch reaches the delay threshold, whatever the
  victim's edge,
* misordered, where the helped delay exceeds the quiet delay or the hurt delay
  lies below it, by more than 0.5 ps,
* ok otherwise.

Either glitch counts because an aggressor that can pull the held victim across
its threshold sets the helped delay of the edge that ends at that rail, which
then comes out negative (Design review, row 21). Noise and misordered points
stay in the table, marked, and are never reordered. The noise boundary, the
greatest length at each load where both held peaks stay below the threshold,
is to be found by bisection to 1 um along each load, so that it bounds the
table's domain for the reader and the playback. That bisection is not built,
and noise points are only marked. In the sample run of the fresh-clone .ci/run of commit cc3dd41, 2026-12-20
(reports/xtalk_tt_sample.md), 11 of the 63 points of the refined sg13g2_inv_2 A
rising table and 10 of the 70 of the falling one are noise, and 14 of the 35 of
sg13g2_xor2_1 A falling with B low.

Side states
-----------

Every input edge and sensitising side state is characterised, as in the NLDM
stage, because the side state can change the number of stages between input and
output. On sg13g2_xor2_1, X rises through two stages when A rises with B low,
and through one when A falls with B high. The S pin of sg13g2_mux2_1 behaves in
the same way, and B1 of sg13g2_a21oi_1 has three sensitising states.

In the SDF, each side state of a victim's driver is a COND IOPATH entry with
the sdf_cond of the matching Liberty timing group as its condition, and the
group without when is a CONDELSE entry with the least helped, the greatest
quiet and the greatest hurt delay over the states (section SPEF and SDF).

Counted by input pin and side state, the six cells have 19 arcs, which gives 38
victim arcs and edges. The first pass of an arc takes 96 decks on its 7 by 5
grid, a full and an ideal-ground deck at each of the 35 points and 26 playback
decks. A corner therefore starts from 38 x 96 = 3,648 decks, and the per-arc
deck limit of section Refinement bounds it at 38 x 140 = 5,320.

Step and stop
-------------

Every transient run of a crosstalk deck takes the same maximum step, a
committed figure in decks/xtalk_step.txt that the decks read. make
xtalk-step finds it as the largest of 10 ps, slew/10 and slew/20 for which
halving it moves every delay by under 0.5 ps and every glitch peak by under
3 mV, over five points (both ends of both axes and the middle) of
sg13g2_inv_2 A and sg13g2_xor2_1 A with B low, on both edges. The halved run
is made at the offsets that the full run's search found, so that a search
landing elsewhere is not taken for the step's error. The study fails when no
candidate passes. Its run on the extracted cells (make xtalk-step on 87bdd47,
2026-12-21, recorded in decks/xtalk_step.txt) refused 10 ps (a helped delay of
sg13g2_xor2_1 A falling at 316.2 um and 17.32 fF moved 0.60 ps) and 9.66 ps
(the same helped delay moved 14.5 ps, with the offset held at the searched
one) and confirmed 4.83 ps, where halving moved no delay by more than 0.10 ps
and no glitch peak by more than 0.48 mV. The run of 2026-12-20 on the
schematic netlists had committed the same step. make check runs the same
comparison at one sample point against the committed step.

A glitch peak is the largest sample of the held victim, refined by a
parabola through it and its two neighbours.

The glitch and quiet runs stop at the input edge plus the slower driver's
intrinsic delay plus five time constants, each time constant being a
driver's resistance and the wire's in series with the wire's and the far
end's capacitance (the coupling counted twice). The victim's and the
aggressor's resistance and intrinsic delay come from an NLDM deck of their
arc at the nominal slew and two of the kit's loads (asxcap's own run, not
the kit's tables), and the receiver's input capacitance from the same deck.
Each searched run stops at the end of its later input ramp plus the quiet
delay, four quiet slews and twice the glitch width, all measured earlier in
the deck. The settled check requires the victim to end within 2% of the
supply of its rail. It applies to the quiet run, both held runs and every
searched run, and a deck that fails it caches nothing.

Grid and interpolation
----------------------

Each victim arc, side state and edge is tabulated on 7 lengths from 50 to
2000 um and 5 loads from 1 fF to the cell's largest kit load index, both spaced
evenly in the logarithm. A table is read (tcl/asxcap/table.tcl) linearly in C_L
at each grid length, because delay is affine in load, and then by monotone
piecewise-cubic interpolation (PCHIP) in ln L. A glitch peak goes as the
coupling over the total capacitance, so its reciprocal is what is read, and
the peak is its inverse. The helped delay is read the same way, as the quiet
delay less the help. Whether a quantity is read through its reciprocal is
decided per grid cell from its four corners. The reciprocal is taken when all
four share one sign and none is zero, and the cell is read linearly
otherwise, so a help that changes sign or is exactly zero reads without a
domain error. The cubic in ln L then spans the lengths around the cell whose
values at both bracketing loads keep that sign. A point outside the grid is
refused, never extrapolated.

Breaks
------

Where the crossing count changes between neighbouring grid points, the victim
has been pushed back across its threshold on one side only, and the hurt delay
may jump. Added grid points cannot remove a jump. A table may hold breaks, each
a load and the two lengths on either side of such a change, with the values
at both. At a break's own load and between its two lengths the reader takes
the larger hurt delay and the smaller helped delay of the two sides. Elsewhere
it interpolates across a change of crossing count, and the playback judges the
result. Nothing stores breaks yet, so the tables hold none and the reader
always interpolates.

The bisection is not built. Each change of crossing count is to be bisected
along its axis to 1 um in length or 0.1 fF in load and stored as a break. The
break moves with load, so its length is to be stored as a function of C_L,
piecewise linear through the break points. A point is then to be read only
from grid and break points on its own side of this curve, and within 1 um of
the curve the reader is to take the larger hurt and the smaller helped delay
of the two sides.

Playback
--------

The model is played back against direct ngspice runs at points that the grid
never saw: the centre of every grid cell, midway in ln L and in load, and one
point three quarters into the last interval of each axis. A cell with a noise
or misordered corner lies outside the table's domain, where no finite hurt
delay exists, so only its glitch peaks and widths are compared there. An arc
with no unseen point inside its domain has compared no delay, so it fails
playback and is listed with its glitch figures. A direct run does not reuse
the model's alignment. The table decks scan 7 offsets and take 8
golden-section steps in each direction, and a direct run scans 13 and takes 8,
usually from a bracket half as wide, so a search that misses the extreme shows
up as a playback miss. Where both searches find their best at the window's
first offset, their brackets are the same and they run the same offsets, so a
miss there is not seen (Design review, row 51). Each
played-back point must meet the bounds below against its direct run.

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

Refinement
----------

Each table starts from 7 lengths by 5 loads. After each playback pass, every
grid cell holding an unseen point that misses gets direct runs at the
midpoints of its four edges. The two midpoints on its length edges lie at a
new length, and the two on its load edges at a new load. An axis whose
midpoints miss gains that grid line across the whole table. When neither
does, the axis whose midpoints come nearer their bound is split. The table is
then run on its new lines and played back again. At most three refinement
passes are made, and an arc stops early when the next pass would take it past
its deck limit of 280 decks, counting two for each grid point or edge midpoint
(a full and an ideal-ground deck) and one for each playback point. An arc that
still misses stands on signoff/pending by name with its measured error and the
reason it stopped, and asxcap xtalk fails when those rows and its playback
disagree.

SPEF and SDF
------------

asxcap spef and asxcap sdf carry the line and the tables into the test design
in tests/cases/path. Its netlist (xtalk_path.v) holds the cells, and nets.txt
beside it lists the nets that run on a coupled line, one line each, with the
fields below. A victim net must connect its driver and its receiver and
nothing else, and an aggressor net its driver and one far end, a port or a
cell input. Drivers must be cell outputs and receivers cell inputs by the
kit's cell functions.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Field
     - Content
   * - net
     - victim net
   * - driver
     - victim driver pin, as INSTANCE/PIN
   * - arc
     - table name prefix of the driver's arc, without _rise or _fall
   * - length_um
     - length of the line in um
   * - load_ff
     - far-end load of the victim in fF, besides the receiver's pin
   * - receiver
     - victim receiver pin
   * - aggressor
     - aggressor net beside the victim over its whole length
   * - aggressor_driver
     - aggressor driver pin

The SPEF (IEEE 1481-1998, in ns, pF and ohm) holds one D_NET for each victim
and each aggressor, and none for the other nets of the netlist. Each pair is
cut as the decks' line is, into the segment count that the tables file
records, with a half segment at each end. Strip 1 is the victim and strip 2
the aggressor. Node k of each net carries its share of cg1 or cg2 to ground
and of cm to node k of the other net, and each segment carries the strip
resistance at the corner temperature. The victim's far node also carries
load_ff, and the aggressor's far node the decks' 10 fF. Pin capacitances are
left to the Liberty. A net's totals are therefore exactly the following.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - capacitance of a victim
     - L (cg1 + cm) + load
   * - capacitance of an aggressor
     - L (cg2 + cm) + 10 fF
   * - resistance of either
     - r L

The line is built again from the solver results and must match the line
recorded in the tables file to 1e-9 in cg1, cg2, cm and r, so the SPEF holds
the line that the decks measured. Its comments name the source of [C] and the
reason for it. The substrate branches are left out, because SPEF has no shunt
conductance, and the comments say so. The capacitances then go straight to
ground, as in the decks' ideal-ground line.

The SDF (version 3.0, TIMESCALE 1ns as in the Liberty) holds an entry for
every timing arc of every instance of the test design, so that a plain
OpenSTA script (read_liberty, read_verilog, link_design, read_spef,
read_sdf, report_checks) annotates every cell arc without disabling any. The
entries follow the Liberty's timing groups. An input pin with one arc to the
output gets a plain IOPATH entry. A pin with several sensitising side states
gets a COND entry for each, whose condition is the sdf_cond of the matching
group, and a CONDELSE entry for the group without when. A plain entry is not
used there, because OpenSTA matches an IOPATH without a condition to every
group between the two pins, the conditional ones included, and would then
overwrite their delays or hide a missing one. Each entry has one triple for
the output's rise and one for its fall, with min, typ and max as shown
below. The input edge of each output edge follows from the arc's sense.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Entry
     - Triple
     - Source
   * - victim's driver, each side state of each pin
     - helped, quiet, hurt
     - a case deck of that state (--source path) or its own table (--source tables)
   * - victim's driver, CONDELSE
     - least helped, greatest quiet, greatest hurt over the pin's states
     - the states' triples
   * - receiver that drives no victim net (u_rcv)
     - quiet delay in all three places
     - its output's crossing less the far-end crossing of its input net, in
       the quiet path run of each edge
   * - aggressor's driver (u_agg1, u_agg2)
     - quiet delay in all three places
     - its net's far-end crossing less its input's 50% crossing, in a path
       run with the start port held and every aggressor switching on the edge

With --source path, each case deck runs at the net's length and load, with
the playback's search, and at the slew that reaches the arc's pin in the quiet
path run: the SDC's input transition for a pin on an input port (side_b
included, which is held by case analysis), and the far-end slew of the
victim net that feeds the pin for the others. The aggressor's input is a straight ramp
from its port's transition, so its 50% crossing is worked out from the source.
The quiet-only entries carry no crosstalk, because the receiver's slew change
under crosstalk and the aggressor nets' own coupling are not characterised
(signoff/pending, sdf:quiet_only_arcs). An entry that these runs cannot give
fails the command, an arc of a victim's driver with Error 1071 and any other
with Error 1072.

A delay runs from the cell's input to the far end of the line that the cell
drives, so the whole delay is placed on the IOPATH, and every victim net and
every aggressor net gets an INTERCONNECT of zero from its driver to its far
end, the receiver's pin or the aggressor's port. SDF has no comments, so this
rule is stated here and not in the file.

With --source tables, each side state's triple is read with the tables
reader at the net's length and load. An arc on the tables' left_out list,
whose playback missed, or one that the tables do not hold, gets an empty
triple () for its edge, and asxcap sdf prints each such edge. A CONDELSE edge
is () where any of its states has none, and the instances that drive no
victim net get () on both edges. OpenSTA then takes those edges from the
Liberty. A victim net's INTERCONNECT edge follows the arc that nets.txt names
and is () where that arc's is, so its wire delay comes from the SPEF. Where
that edge is zero, another arc into the net that has no triple of the edge is
timed from the Liberty without the wire's delay, which SDF cannot give one
arc and not another, and asxcap sdf prints each such arc. The SDF of make
check comes from case decks, where every arc has both edges. A
tables file without left_out is refused. A net whose point lies outside its
table's grid, or in a grid cell with a noise or misordered corner (the
playback's domain rule), fails, because no finite hurt delay is known there.

A triple whose helped delay exceeds its quiet delay, or whose quiet delay
exceeds its hurt delay, fails with Error 1063 or 1064 and is never reordered.
Every state is checked before it enters a CONDELSE envelope, and an envelope
of ordered triples is ordered.

tests/spef.test works the totals of v1 and agg_out2 by hand, and
tests/sdf.test checks the ordering with unequal delays in both orders, the
empty triples, the domain and the tables file. Both have OpenSTA read the
Liberty, the netlist, the SPEF and (in sdf.test) the SDF, and fail on any log
line with Warning or Error. tests/sdf.test also has a plain OpenSTA script
report the annotation of an SDF written with --source path (10 of 10 cell
arcs), and the same check fail on a copy without the COND entry of A with B
high. It feeds the envelope unequal states in both orders, removes one side
state's case deck (Error 1071), and works u_rcv's and u_agg1's rising delays
by hand from the crossings of the runs. Its last test compares v1's triple
with one direct run of its arc at 250 um and 30 fF, searched as in playback,
within the playback bounds. On the tables of make check on cc3dd41 (the sample, in
which v1's falling edge is the only one of its arc), that run, made in the
work tree on 7f615b9 with these commands not yet committed, gave the
following, and v1's rising edge and v2's falling edge were written as ().

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Quantity
     - SDF (ps)
     - Direct run (ps)
     - Bound (ps)
   * - helped delay
     - 135.19
     - 141.14
     - 7.06
   * - quiet delay
     - 295.05
     - 295.13
     - 14.76
   * - hurt delay
     - 457.02
     - 457.33
     - 22.87

Timed paths
-----------

asxcap sta times the test design with OpenSTA and runs the same path in
ngspice. The path runs from the input port that feeds the first victim's
driver through every victim net of nets.txt, each net's receiver driving the
next, to the last receiver's input pin (u_rcv/A). The ngspice deck holds the
netlist's cells at transistor level, the coupled line of each victim and its
aggressor as in the case decks, with the substrate branch, the far-end loads
and the aggressors' 10 fF, and the ports under case analysis held at their
level. The start port ramps at the SDC's input transition, and the path delay
runs from its 50% crossing to the last crossing of the last far end. The step
is the committed crosstalk step, and the run ends five time constants of each
net after the slower driver's intrinsic delay, summed over the nets, and fails
when a far end has not settled at a rail.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - OpenSTA
     - Against
   * - quiet path, each start edge
     - Liberty, netlist, SDC and SPEF, max arrival at the end pin
     - ngspice run with every aggressor held low, within 10%
   * - SDF min and max
     - the same with the SDF read, min and max arrival
     - the sums of the helped and of the hurt values of the triples along
       the path, to 1e-5 ns
   * - SDF typ sum
     - the sum of the quiet values of the triples along the path
     - the quiet ngspice run, within 10%
   * - hurt path
     - the SDF's max arrival
     - ngspice run with each aggressor switching against its victim, within
       10%

In the hurt run, each aggressor in turn switches against its victim at the
offset that makes its receiver's output cross last, searched in the path deck
as the case decks search it: a coarse scan of 7 offsets over the decks'
window, its glitch width from the net's case deck, then 8 golden-section
steps. The offset is the aggressor's far-end crossing less the victim's
crossing in the run before, and the aggressor's own delay to its far end
comes from a run whose start port is held. The path delay of the hurt run is
the last crossing at the end pin in the run that scores best for the last
net. Every check needs every triple along the path, and a missing or empty
one fails.

OpenSTA keeps one slew a pin and transition, the largest over every arc into
the pin, and it counts in that largest the arcs that case analysis turns off
and the arcs without when beside conditional ones. On the test design, the
xor2's output would then carry the slew of its B-high state, 0.462 ns against
0.253 ns with B low, and the quiet path from a falling start came out 13.4%
above ngspice (Design review, row 48). The script therefore sets
cond_default_arcs_enabled off and disables with set_disable_timing every edge
that OpenSTA reports as disabled by a constant or as a default arc beside
conditional ones. Every OpenSTA log is read, and a warning or an error fails
the check.

The fresh-clone .ci/run of commit 2f5e7ab, 2026-12-20, with the SDF written by
asxcap sdf --source path, gave the following (reports/sta_tt.md is that run's
report; build/check/reports/sta_tt.md of make check gives the figures of each run).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Check
     - OpenSTA (ps)
     - Reference (ps)
     - Error
   * - quiet, start rising
     - 970.18
     - 966.56
     - +0.37%
   * - SDF typ sum, start rising
     - 951.70
     - 966.56
     - -1.54%
   * - hurt, start rising
     - 1561.58
     - 1567.98
     - -0.41%
   * - quiet, start falling
     - 575.36
     - 581.18
     - -1.00%
   * - SDF typ sum, start falling
     - 554.75
     - 581.18
     - -4.55%
   * - hurt, start falling
     - 892.97
     - 937.82
     - -4.78%

OpenSTA's SDF min and max equal the sums of the helped and hurt values of the
triples to the printed digits on both edges. The helped path is not held
against ngspice.

Corners without tables
----------------------

The crosstalk tables are too costly for CI at ss and ff, but the SPEF, the
SDF from case decks and the timed path are made at every corner. asxcap spef,
asxcap sdf --source path and asxcap sta therefore take --line built, which
builds the line at the corner from the stack and the solver results instead
of reading it from build/xtalk/CORNER.tcl, so no tables file is needed. Its
segment count comes from the segment rule of asxcap xtalk, run as asxcap
xtalk --set sample runs it: on the sample's first victim (sg13g2_inv_2 A
rising, which is also the first of the full set) and the 2000 um line, at the
corner's supply and temperature. asxcap xtalk and the three commands take
the line from one proc, ::asxcap::xtalk::rule_line. The strip resistance follows the corner
temperature, so Metal2 has 590920 ohm/m at 125 C against 436920 ohm/m at
25 C. The SPEF's first comment names the corner and the segment count instead
of the tables file. --line tables, the default, reads the line from the
tables. asxcap sdf --source tables reads its triples from the tables and
refuses --line built (Error 1070).

At tt the built line has the 8 segments that
tests/cases/xtalk/tables_tt.tcl records, and tests/spef.test checks that the
SPEF written both ways differs only in that comment. It also checks the strip
resistance at ss against the hand value above. The three commands build the
line independently, and nothing checks that the SPEF, the SDF and the timed
path of one corner were made with the same --layer and --solver.

At tt, asxcap sta --line built on 6f4cb2e printed the same table as the
tables' line. At ss the
rule chose 8 segments (doubling moved the delay by 0.069%) and at ff 8
(0.072%).

The hurt run's search window opens twice the glitch width before the victim's
crossing. At ss the first coarse offset for v1, -839 ps from a falling start,
put the aggressor's ramp 45 ps before the path deck's time zero, where ngspice
refuses the source. The window is therefore clipped where the aggressor's
edge would start 20 ps into the run, as the case decks clip theirs, and a
path deck refuses an aggressor that starts at or before time zero (Error
1127). A window clipped past its last offset fails (Error 1128).

The timed paths at ss and ff, from asxcap sta --line built in the work tree on
c5e4e1a on 2026-12-20 with the Liberty of the test design's cells, against the
bound of 10%:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - check
     - ss, rising start
     - ss, falling start
     - ff, rising start
     - ff, falling start
   * - quiet path, Liberty and SPEF
     - -0.62%
     - -1.63%
     - +0.58%
     - -0.49%
   * - sum of the SDF's quiet values
     - -1.95%
     - -4.74%
     - -1.26%
     - -4.31%
   * - hurt path, SDF max against a searched hurt run
     - -2.27%
     - -4.16%
     - +1.50%
     - -4.69%

Input slew
----------

The tables are built at the nominal slew only, but a cell in the test design
sees the slew that its input line delivers. On the test design the inverter
sees 250 ps (falling start) and 673 ps (rising start) between 20 and 80%,
against the nominal 96.6 ps. Triples read from the tables at the nominal slew
put the hurt path from a falling start 11.9% below a searched ngspice run of
the path, past the bound (Design review, row 56). asxcap sdf --source path
therefore writes each triple from a case deck run at the slew that reaches
that driver in the quiet ngspice run of the path, at the net's length and
load, with the playback's search, and make check writes the test design's
SDF that way. Tables meant for other designs are to carry input slew as a
third axis, which is not built.

Not built
---------

The tables and their playback have been run at tt only, for CI's sample of
sg13g2_inv_2 A on both edges and sg13g2_xor2_1 A with B low, falling, and
once, outside CI, for sg13g2_xor2_1 A rising (reports/xtalk_cost.md, section
CI sample). make xtalk builds the full set of 38 arcs and edges at one corner;
its run of 2026-12-20, on the kit's schematic netlists before the decks took
the extracted ones, passes playback on 20 and leaves 18 out
(reports/xtalk_tt_full.md). The SDF of make check comes from case decks at the
test design's own lengths, loads and slews, not from the tables. At ss and ff
only the SPEF, the SDF from case decks and the timed path are made (section
Corners without tables). Each part below
stands on signoff/pending until it is built.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Part
     - Section
     - signoff/pending key
   * - bisection of crossing-count changes, break curves over load
     - Breaks
     - xtalk:load_breaks
   * - bisection of each arc's noise boundary
     - Alignment
     - xtalk:noise_domain
   * - input slew as an axis of the tables
     - Input slew
     - xtalk:input_slew
   * - crosstalk on the SDF entries of the instances that drive no victim net
     - SPEF and SDF
     - sdf:quiet_only_arcs
   * - tables and playback of the other five cells and of corners ss and ff
     - Side states
     - xtalk:sg13g2_buf_8 and the other cells, xtalk:ss, xtalk:ff
   * - a 2-core budget of 20 minutes for the sample with refinement, and
       sg13g2_xor2_1 A rising in it
     - Refinement
     - xtalk:ci_budget

Report
------

asxcap xtalk --report writes the run as Markdown. Its first line names the
command and the run that made it, once. A table of the run follows (arcs,
decks, time, limits, the source of [C] and the segment count), then the
substrate fit of each branch, and one row for each arc with its grid size,
the decks it used, its ok, noise and misordered counts, the range of its helped and hurt deltas
in ps over the ok points and the range of the substrate's own delta on the
quiet delay in percent. Each refinement pass of each arc is a row of its own.
The playback table gives, for each arc, its unseen points inside and outside
the ok domain, its misses, its worst ratio of error to bound with the
quantity and point where it falls, and whether the arc passes.
