Comparison with CharLib
=======================

CharLib 1.0.0 characterises the same six cells at tt as a peer of asxcap nldm,
and asxcap compare lists the differences between the two Liberty files. The
comparison is a report and not a gate. It fails only on an input that it
cannot read or match.

Configuration
-------------

asxcap charlib writes CharLib's configuration to build/charlib/config from the
same kit files that asxcap nldm reads, and a .spiceinit that sets one thread
and loads the kit's OSDI models, which CharLib's shared ngspice reads from its
working folder.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - models, netlist
     - cornerMOSlv.lib section mos_tt, and the six cells' extracted netlists
       joined into config/cells.spice
   * - supply, temperature
     - VDD at the header's nom_voltage, VSS at 0 V, nom_temperature
   * - thresholds
     - the header's slew and delay thresholds, as fractions of the supply
   * - loads
     - index_2 of the cell's first kit cell_rise table
   * - slews
     - index_1 of the same table, as whole ramp times
   * - function, area
     - the kit's Verilog model and LEF

CharLib drives its input with a ramp whose whole 0 to 100% time is the table
slew. asxcap's ramp has the table slew between the slew thresholds, so each
slew is given to CharLib as slew times derate over the thresholds' span (0.6
at tt), and the two inputs are the same waveform. CharLib then writes these
ramp times as its index_1, which asxcap compare turns back with
--b-transition ramp. CharLib takes one threshold for both edges and one for
input and output, and asxcap charlib stops if the kit's header differs there.

Running CharLib
---------------

``make charlib`` makes build/charlib-venv with charlib 1.0.0 and PySpice 1.5
from PyPI, extracts the six cells under build/charlib/asxcap, runs asxcap nldm from an empty cache there,
runs CharLib through charlib/run.py on one thread, and writes
reports/charlib_tt.md. Both runs are timed by tools/stage. CharLib runs
each point of each test vector in its own ngspice run, 1,862 runs for the six
cells, on one thread. The target is not part of ``make check``, because its
run on 27d4fb0, 2026-12-21 (reports/charlib_tt.md), on the extracted cells and
on a machine shared with other runs, took 4,875 s and 4,847 CPU-s for
CharLib, against 1,588 s and 2,985 CPU-s on 2 workers for asxcap nldm on its
refined grids, a CPU ratio of 1.6.

In that run the median difference over the 2,352 common points is 0.00%. The
large differences lie in the cells with several side states. On
sg13g2_xor2_1 and the pins of sg13g2_mux2_1, CharLib's one group comes from a
single state for each output edge, while asxcap's group without when holds the
largest delay and the largest slew over the states at each entry, so delays
differ by up to -58% and transitions by up to -55% there (section Differences
of method).

charlib/run.py works around three faults of the published packages:

* CharLib 1.0.0 reads each .measure result from PySpice's analysis, which
  PySpice 1.5 never fills in. The launcher reads the results from the lines
  that ngspice prints after the run.
* PySpice fails a run on any line that ngspice writes to its standard error.
  ngspice writes a note there when an operating point needs gmin stepping,
  as the input capacitance run of sg13g2_a21oi_1 does. The launcher accepts
  a run whose standard error holds only notes and warnings.
* A function that CharLib recognises takes stored test vectors whose operand
  order follows Python's string hashing. The run sets PYTHONHASHSEED to 0, and
  the launcher stops before any simulation if a vector does not switch the
  output as it states.

Differences of method
---------------------

The tables differ by method as well as by simulator settings.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - asxcap nldm
     - CharLib 1.0.0
   * - grid
     - the kit's grid, refined where interpolation misses
     - the kit's grid
   * - side states
     - a group for each state, and one without when that holds the largest
       delay and the largest slew over the states at each entry
     - one group without when, from the state with the largest mean delay,
       chosen apart for each output edge
   * - delay end
     - last output crossing
     - first output crossing
   * - time step
     - min(10 ps, slew / 20)
     - a quarter of the cell's smallest ramp
   * - stop
     - settled output, run again with a longer stop if not
     - all measurements done, at most 10,000 ramps

Comparison
----------

asxcap compare A B matches cells, output pins, related pins, timing types and
when conditions without regard to case, because CharLib writes cell names in
capitals. For each of cell_rise, cell_fall, rise_transition and
fall_transition it takes B minus A over A, in percent, at each grid point,
and reports the median and the largest by magnitude with its point. Index
values within 1 ppm are one grid point. Where in each axis one grid holds the
other, only points on both grids are compared. Otherwise each point of B
inside A's grid is compared with A interpolated bilinearly between its four
entries, and the report counts these points. Every arc or table that one side
lacks is listed. With --stages, the report adds the wall and CPU time of two
tools/stage runs, A's tool first, and their ratio.
