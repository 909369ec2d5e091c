NLDM characterisation
=====================

Each cell is characterised from the kit's own files at one corner. The six
cells are sg13g2_inv_2, sg13g2_buf_8, sg13g2_nand2_2, sg13g2_a21oi_1,
sg13g2_mux2_1 and sg13g2_xor2_1. The arcs
come from the cell's function, read from the kit's Verilog model, and every
number in the written Liberty comes from an ngspice run of the cell's
extracted netlist with the kit's device models. The Liberty header is taken from the
kit's Liberty of the same corner, attribute by attribute, with the
exceptions given in section Liberty header.

Kit files
---------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Value
     - Source, relative to $PDK_ROOT/ihp-sg13g2
   * - thresholds, slew derate, units, nominal and operating conditions
     - libs.ref/sg13g2_stdcell/lib, the corner's Liberty header
   * - starting slew and load grid of a cell
     - the same file, the cell's first cell_rise table
   * - cell function and port order
     - libs.ref/sg13g2_stdcell/verilog (gate primitives and the kit's UDPs)
   * - cell netlist
     - the kit's layout (libs.ref/sg13g2_stdcell/gds), extracted by
       ``signoff extract`` with C-only parasitics into BUILD/extracted/CELL.spice
   * - port order
     - libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, the schematic netlist
   * - cell area
     - libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
   * - device models
     - libs.tech/ngspice/models/cornerMOSlv.lib, section mos_tt, mos_ss or mos_ff,
       and the OSDI files in libs.tech/ngspice/osdi

Extracted netlists
------------------

Every deck includes the cells it instantiates from BUILD/extracted, where
BUILD is the command's --build folder: the NLDM arc decks, the crosstalk case
decks (victim, sg13g2_buf_8 aggressor and sg13g2_inv_2 receiver), the case
and path decks of asxcap sdf and asxcap sta, and CharLib's configuration.
Every make target that simulates runs ``signoff extract`` on the six cells
first, and it takes a few seconds. This is the netlist that signoff's arcs
and reference checks simulate (``parasitics = "c"`` in the sign-off
configurations), so the tables and signoff judge the same transistors and
wiring, and the kit median is held to the 10% extracted bound rather than the
25% plain one. The extracted netlists are the same at every corner.

Magic writes each finger as a device of its own, so sg13g2_buf_8 has 22
devices where its schematic has 4, and a crosstalk deck at 430 um and 48.67 fF
took 15.9 s against 5.5 s on the schematic. The decks therefore include a
reduced copy, BUILD/reduced/CELL.spice, in which fingers with the same nodes,
model and parameters are one device with m, a finger whose drain and source
are swapped counting as the same device with its diffusion areas and
perimeters swapped. The kit's MOS subcircuits pass m to the model as its
multiplier, so the reduction is exact. That deck gave every value to its
last printed digit in 8.4 s, and buf_8 keeps 8 devices. The reduced copy is
written from the extracted file, whose text therefore sets the digest in the
key.

A netlist is read only if it holds exactly one subcircuit, named as the cell,
with the schematic's ports in the schematic's order, closed by .ends, with at
least one device, at least one wiring capacitor and no element other than
devices and capacitors of zero or more farads, and with nothing outside the
subcircuit but comments, .global and .end. Anything else, a missing file or
a build path with a blank stops the run with the cell named (errors 280 to
285 and 295 to 299). Each deck carries the SHA-256 of
every file it includes, so an edited extraction changes the cache key of
every deck that includes it.

The corner's supply and temperature are the header's nom_voltage and
nom_temperature. A missing file, cell or attribute, or a line that cannot be
parsed, stops the run with the file and line named.

Corners
-------

The three corners are those of the sign-off configuration. Each takes its
header from the kit's Liberty of the same supply and temperature and its
devices from the matching section of cornerMOSlv.lib.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 52

   * - Corner
     - Supply (V)
     - Temperature (C)
     - Kit Liberty and model section
   * - tt
     - 1.20
     - 25
     - sg13g2_stdcell_typ_1p20V_25C.lib, mos_tt
   * - ss
     - 1.08
     - 125
     - sg13g2_stdcell_slow_1p08V_125C.lib, mos_ss
   * - ff
     - 1.32
     - -40
     - sg13g2_stdcell_fast_1p32V_m40C.lib, mos_ff

A corner whose kit Liberty is missing stops the run with the corner named, and
so does a kit Liberty whose nom_voltage or nom_temperature is not the corner's.

Liberty header
--------------

The written library is named after the kit's with the prefix asxcap\_. Every
simple and complex attribute of the kit's library group is copied in the
kit's order, except comment, date, revision, default_wire_load and
default_wire_load_selection. The operating_conditions group named by
default_operating_conditions, or the only one, is copied with its attributes.
No other group of the kit's header is copied. asxcap writes its own comment,
which names the corner and the command, and one lu_table_template for each
grid that its tables use. For tt (sg13g2_stdcell_typ_1p20V_25C.lib) this
gives the following.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Kit header item
     - In the written Liberty
   * - delay_model, in_place_swap_mode
     - copied
   * - capacitive_load_unit, current_unit, leakage_power_unit,
       pulling_resistance_unit, time_unit, voltage_unit
     - copied
   * - default_cell_leakage_power, default_fanout_load,
       default_inout_pin_cap, default_input_pin_cap,
       default_leakage_power_density, default_max_capacitance,
       default_max_fanout, default_max_transition, default_output_pin_cap
     - copied
   * - default_wire_load_area, default_wire_load_capacitance,
       default_wire_load_mode, default_wire_load_resistance
     - copied, although the wire-load groups are not
   * - input_threshold_pct, output_threshold_pct, slew_lower_threshold_pct
       and slew_upper_threshold_pct, each for rise and fall, and
       slew_derate_from_library
     - copied
   * - nom_process, nom_temperature, nom_voltage,
       default_operating_conditions
     - copied
   * - operating_conditions (sg13g2_stdcell_typ_1p20V_25C)
     - copied with process, temperature and voltage
   * - comment, date, revision
     - not copied, and asxcap's own comment stands in their place
   * - default_wire_load, default_wire_load_selection
     - not copied
   * - 12 wire_load groups and wire_load_selection (4_metls_routing)
     - not copied
   * - 3 lu_table_template and 2 power_lut_template groups
     - not copied, and asxcap writes its own delay templates

Arcs and side states
--------------------

For each output and input pin, every assignment of the other inputs is tried.
An assignment sensitises the pin when the output differs between the pin low
and the pin high, and the sense follows from which level gives a high output.
Each sensitised pin and side state is simulated for a rising and a falling
input.

Where a pin has one sensitising state, it gets one timing group. Where it has
several, each state gets its own group with when and sdf_cond, and a group
without when carries, at each table entry, the largest delay and the largest
slew over the states whose output takes the table's edge, each taken apart.
Both are continuous wherever each state's values are, so the group is refined
and checked between its entries like the groups of each state (section Grid
refinement). Its timing_sense is non_unate when the states differ in sense.

OpenSTA keeps one slew a pin and transition, the largest over every arc into
the pin, and under case analysis it still counts the arcs that the constants
disable and the group without when beside conditional ones. To time with
this Liberty under set_case_analysis, set the two settings of the check
script (Crosstalk characterisation, section Timed paths): before
read_liberty,

.. code-block:: tcl

   sta::set_cond_default_arcs_enabled 0

and after read_sdc,

.. code-block:: tcl

   foreach cell [get_cells *] {
     foreach edge [concat {*}[get_timing_edges -of_objects $cell]] {
       if {[$edge is_disabled_constant] || [$edge is_disabled_cond_default]} {
         set_disable_timing $edge
       }
     }
   }

Without them the test design's quiet path from a falling start, with
side_b held low, comes out 14.3% to 14.9% above ngspice (README, Reference
figures).

Arc decks
---------

One deck (decks/arc.sp) serves one arc, input edge and side state. It loads the
models once and sweeps its list of slew and load points in a .control loop with
alterparam. The input is a straight ramp whose 0 to 100% time is the table's
slew times slew_derate_from_library, divided by the span between the header's
lower and upper slew thresholds for that edge. Delay runs from the input's
crossing of input_threshold_pct to the output's last crossing of
output_threshold_pct. Output slew runs between the slew thresholds and is
divided by the derate. The transient step limit is min(10 ps, slew / 20).

The device models give ngspice no truncation error, so the step stays at its
limit through the output edge, and an edge much faster than the input ramp is
sampled by a few points. sg13g2_mux2_1 S falling with A0 high and A1 low at
ff, at 0.174 ns and 1 fF, has a 13.6 ps output edge (at a 0.2 ps step), and the
8.7 ps step gave 15.9 ps, so signoff's arcs check failed that entry. A point
whose output slew spans fewer than five steps is therefore run again with a
step of a tenth of that slew (tests/nldm.test, refined-step and
refined-step-limit).

ngspice can end a run with "timestep too small", when its steps leave a
sliver of about 1e-24 s before a breakpoint, and then reports the run aborted.
The point above did so at one of 57 step limits from 0.2 to 3 ps (2.6 ps), and
at four when every stop was rounded to half a step past a whole step, so no
rounding of the stop avoids it. The run queue takes such an end when the last
step is below 1e-20 s (doc section Run queue and cache), because the run is
whole; a run cut short before its output has settled still fails its settled
check (tests/nldm.test, end-of-run-sliver).

Each run stops 0.5 ns plus 1e4 s/F times the load after the end of the input
ramp, which settles sg13g2_inv_2 and sg13g2_nand2_2 at every point of their
grids. Weaker cells do not always settle in that time. sg13g2_xor2_1 A rising
with B low, at 0.0186 ns and 0.3 pF, ends at 1.02 V of 1.2 V at the first stop
and at 1.193 V after one doubling, with the same delay (tests/nldm.test), and
in the first run of the six cells at tt, 13 of the 38 first decks of
sg13g2_a21oi_1 and sg13g2_xor2_1 failed this way. A point whose output has not settled within 2% of the
supply at its rail is therefore run again with the time after its input ramp
doubled, at most three times, and reports how many doublings it took.

Each point also reports the charge drawn from the input source and the output
voltage at the end of its last run. A point whose output has still not settled
within 2% of the supply at its rail fails the run. The deck makes that
judgement and prints it, because the printed end voltage is rounded to six
digits: sg13g2_xor2_1 B rising at ss printed 1.0584 V, on the 2% limit of
1.08 V, after the deck had judged the unrounded value settled. Pin capacitance is that charge over
the supply voltage, at the first slew and load of the kit's grid. The written
rise_capacitance and fall_capacitance are the largest over the pin's side
states, and capacitance is their mean.

Grid refinement
---------------

The grid of an output and input pin starts from the kit's index values for the
cell and is shared by all side states and both edges, so the group without
when can be built entry by entry. Each pass simulates, besides the grid, the
midpoint of every slew interval at every grid load, the midpoint of every load
interval at every grid slew, and the centre of every cell. The bound must hold
between these points too, where the Liberty is read and nothing was
simulated. Linear interpolation across an interval on which the value bends one
way misses by at most twice its miss at the midpoint, and the bound, 5% or
2 ps, is tightest where the value is least. So an interval is split at its
midpoint when twice the miss of linear interpolation between its ends at a
simulated midpoint delay or slew exceeds the bound of the least of the three
values, and a cell centre is judged the same way against the average of its
four corners and the least of those five values. A cell centre that misses
splits both of its intervals unless an edge has already split one of them.
At most five refinement passes follow the first. A pin whose grid still misses
after them is left out of the Liberty, and the cell stands on signoff/pending
with its worst miss. The report's worst probe is that ratio, the largest of
the unit's last pass.

Where a pin has several states, the group without when of each output edge
is judged at the same probes. Read bilinearly, the largest of the states'
values stands above the largest of each state's own bilinear reading wherever
the slowest state changes inside an interval or cell, and this kink adds to
each state's miss. So its judged miss is twice the largest probe miss of any
of its states plus the peak of the kink, against the bound of the least
largest value around the probe. Along an interval the peak lies where two
states' lines cross and is found exactly; inside a cell it is sought at the
7 by 7 points that divide the cell into eighths, and a peak between them is
underestimated (tests/nldm.test, cell-kink-lattice-listed-miss: 6.19 found
where the largest misses by 6.95 ps, 1.04 of the bound). The largest is least
where the states cross, which can lie below every probe value, so the bound
there is smaller than the one the probe is judged against
(largest-bound-at-kink-listed-miss: judged 0.99, 1.01 at the crossing).

The factor of two holds only where the value bends one way across an
interval. A value with an inflection near an interval's midpoint, or a cell
whose surface is a saddle, can lie on the line or the corners' average at its
probe and still miss between, and nothing in the rule finds that.

tools/between.tcl checks the written tables where the refinement never
simulates: at the quarter points of every grid cell and of every grid line,
for each timing group with when (or the pin's only group) and both edges, it
runs the characterisation's decks and compares the Liberty read bilinearly,
and it compares each group without when beside groups with when against the
largest delay and slew of the same runs. It exits with 1 when any point
misses the bound. make between runs it on the Liberty of make corners at a
corner and publishes reports/nldm_between_CORNER.md, whose last lines give the
count of points, the misses and the worst ratio.
tests/between.test runs four points at which sg13g2_mux2_1 S and
sg13g2_nand2_2 B missed on grids refined by a rule that split an interval
only when its midpoint missed the whole bound there, and three points of the
group without when of sg13g2_xor2_1 A rising inside one load interval at the
last slew, where B low and B high run and the largest of their values is
taken.

Verilog models
--------------

asxcap verilog writes one module a cell of a written Liberty, to
build/verilog/CORNER/CELL.v, which the sign-off configuration names as the
cells' Verilog. The module's ports are the Liberty's output pins and then its
input pins, in file order. Its body is the Liberty function of each output as
gate primitives (and, or, xor, their negations, not and buf), with a wire for
each inner term.

The specify block has one path a timing group. Its rise and fall delays are
the group's cell_rise and cell_fall entries at the kit's nominal input
transition and a named load of each cell, the second index value of each axis
of the cell's first kit table (0.0966 ns for all six cells, and 0.0468 pF for
sg13g2_inv_2, 0.1872 pF for sg13g2_buf_8, 0.0468 pF for sg13g2_nand2_2 and
0.0234 pF for the other three). The refined grid keeps the kit's index values,
so the entry is read, never interpolated, and a table without it stops the
command. A group with when takes its sdf_cond as the path's condition. The
group without when beside such groups holds when none of their conditions
does, which is what ifnone means; it is written as that condition because
Yosys does not read ifnone. The delays are whole femtoseconds under a
timescale of 1fs/1fs, so the Liberty's six significant figures are kept and
Yosys keeps them as numbers, and the command refuses a Liberty whose time unit
is not 1 ns or whose load unit is not 1 pF. A group with when but no sdf_cond,
or the reverse, a related pin that is not an input of the cell, and two groups
of one path under one condition also stop it.

Run queue and cache
-------------------

Decks run in a pool of workers, one per core unless ASXCAP_JOBS sets the count.
Each call of the queue makes a run folder of its own,
build/runs/run.HOST.PID.XXXXXX, by exclusive creation, and writes an owner
file there with the host, the process id and the start time. Each worker runs in a subfolder wN of it, with a
.spiceinit that sets num_threads=1 and loads the kit's OSDI models, and runs
ngspice -b there. Deck names carry no corner, so two invocations on one clone
that shared a folder overwrote each other's decks, and a tt run and an ss run
at once once left the ss values of sg13g2_buf_8 A falling under the tt key. A
deck and its log are deleted once their result is cached. A failed deck and
its log are moved to build/failed/RUN, where RUN is the run folder's name. At
start, run folders whose owner on this host has ended are removed. An owner
has ended when its process is gone, or when the process that now holds its id
started after the owner's start time, so the id was reused. A folder without
an owner file is judged by the host and process id in its name, and is left
alone while that process runs, because it may be about to write the file. There is no wall-clock limit. Limits are counts of workers,
refinement passes and the transient step.

A log line of ngspice's that names an error, a failed measurement, a singular
matrix, a too small time step, an aborted run or a PWL source whose time runs
backwards fails the deck. The one exception is a time step below 1e-20 s with
the abort line that follows it, which is rounding at a breakpoint: the full
crosstalk run met it once in 2,660 decks (sg13g2_mux2_1 A0 rising with A1 high
and S low, 316.2 um and 4.16 fF, a last step of 6.04e-24 s at 2.83 ns).

A job's cache key is the SHA-256 of the cache format's tag (asxcap-cache 2),
the deck text, the .spiceinit text and ngspice's version line. The tag keeps
every entry written before the key line and checksum from being looked up.
Every deck carries a comment line with the SHA-256 of each file it loads by
.lib or .include, followed to the last level, and of each OSDI file, so an
edited model or netlist changes the key. The key is then written into the deck
as a line that echoes it at the start of the .control block, and a result is
cached only when the log carries exactly one key line, equal to the job's. A
log with another deck's key or with two key lines fails the job.

An entry under build/cache holds one name and value a line and ends in a
checksum line, the SHA-256 of the key and the value lines. It is written to a
temporary file and renamed. An entry without a checksum line, or with a
malformed one, is a miss: the deck runs again and the entry is overwritten. A
checksum that is present and wrong stops the run with Error 531 naming the
entry, because the entry was changed after it was written.

A run fails when ngspice exits non-zero or is killed, when its log holds an
error, a failed measurement or a key other than its own, or when an expected
value is missing or not a number. A failed run is never cached. The command
ends non-zero and prints, for at most five failed decks, the path under
build/failed and the last 15 lines of the log, and counts the rest. One
progress line is printed for each finished deck.

Committed sets
--------------

Every command that writes a set of committed files (the datasheets, the line
model's plots and reports, make check's reports and the Liberty samples) writes
it under build/staging first. asxcap publish then moves the set into its
folder one plain file at a time, in this order:

#. A lock, TARGET/publish.lock, is made by exclusive creation and holds the
   host, the process id and the start time. A second writer on the same folder
   fails by name (Error 562). A lock whose owner on this host has ended is
   removed with a note, under a second lock (publish.lock.break) and only
   while it still holds the text judged stale, so a writer that took the
   folder in between keeps its lock.
#. A journal of the incoming files, TARGET/SET.journal, is written.
#. The files are renamed into place by mv --no-copy. Tcl's own rename
   copies where the system call answers EXDEV, as across a bind mount of one
   file system, and a copy can be seen or killed half written.
#. Files of the set's previous manifest, and of a journal left by a killed
   run, that the new set lacks are deleted.
#. The manifest, TARGET/SET.manifest, is written last. It names the run and
   the SHA-256 of every file, so sha256sum -c checks it. The journal and the
   lock are then removed.

A set whose manifest does not name its files is incomplete, and the next
publish rewrites it whole. Files of other sets and files that no manifest names
are left in place, so a file that stood in a folder before its first manifest
is not removed when the set no longer writes it.

Every make target runs its recipe in bash with pipefail, and no committed file
is written through a pipe. Reports are written by each command's own --report
option. make check builds in build/check, so that it never deletes the runs and
cache of a make xtalk on the same clone, and make publish-check CHECK_RUN=RUN
publishes its reports and Liberty samples afterwards.
