Mapping check
=============

asxcap yosys maps two small combinational designs onto the six cells with
Yosys, proves each mapped netlist equivalent to its RTL with Yosys's SAT solver,
and has OpenSTA report the longest path through it. It is the project's own
check that a written Liberty serves synthesis and timing. Whether the Liberty
reads without warnings is judged by signoff and is not repeated here.

Designs
-------

Each design is one Verilog file whose top module is named after the file. Both
are written with assign statements only.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - File
     - Ports
     - Function
   * - tests/cases/yosys/adder8.v
     - inputs a[7:0], b[7:0], carry_in, outputs sum[7:0], carry_out
     - {carry_out, sum} = a + b + carry_in
   * - tests/cases/yosys/comparator8.v
     - inputs a[7:0], b[7:0], outputs less, equal
     - less = a < b (unsigned), equal = a == b

Other designs can be given with --designs. They must be combinational, because
no flip-flop is mapped.

Use
---

.. code-block:: sh

   bin/asxcap yosys --corner tt --report build/reports/yosys_tt.md

The Liberty is BUILD/lib/CORNER/asxcap_CORNER.lib unless --lib names another.
The default designs are given relative to the top of the repository, so the
command is run from there. yosys and OpenSTA's sta must be on PATH.

The command prints one line for each design with its cell count by cell type,
the result of the proof, and the path's data arrival time in ps with its start
and end points. --report writes the same results as a Markdown table with the
area that stat gives. The first failure stops the command with a numbered
error (section Mapping of messages.rst).

Steps
-----

Before any design is run, the Liberty is read with the reader of asxcap
verilog. An unclosed comment or string, an unbalanced brace, a group header
that cannot be parsed or a missing cell fails the command, and every missing
cell among sg13g2_inv_2, sg13g2_buf_8, sg13g2_nand2_2, sg13g2_a21oi_1,
sg13g2_mux2_1 and sg13g2_xor2_1 is named. A cell that the designs do not use
must still be present.

Each design is then run in BUILD/yosys/DESIGN, where every script and log is
kept.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Step
     - Files
     - What is run and judged
   * - mapping
     - map.ys, map.log, mapped.v
     - One yosys process runs read_verilog, synth -top, abc -liberty,
       opt_clean, stat -liberty and write_verilog -noattr -noexpr. It fails on
       a non-zero exit, on any warning but ABC's note that the network is
       combinational, or when stat gives no chip area.
   * - cell check
     - mapped.v
     - Every instance must be one of the six cells. Another cell, an internal
       yosys cell such as $_AND_, an assign with an operator, or a netlist
       without cells fails. The instances are counted by cell.
   * - equivalence
     - prove.ys, prove.log
     - A second yosys process reads the RTL as gold, the Liberty with
       read_liberty and the mapped netlist as gate, builds a miter with
       miter -equiv -flatten and proves its trigger 0 with sat -verify. A
       counterexample fails, and so does a log without the SUCCESS verdict.
   * - timing path
     - sta.tcl, sta.log
     - sta runs the script in batch on one thread and reports the worst path
       with report_checks -path_delay max. Any line with Warning or Error, a
       missing path, or an arrival time that is not above 0 ps fails.

read_liberty is given without -lib, so the cells come in with the functions of
their output pins, and the proof compares logic rather than black boxes. The
mapped netlist is written with -noexpr, so a gate that ABC left unmapped stands
as an instance that the cell check finds.

yosys runs with TMPDIR set to the run folder and YOSYS_MAX_THREADS set to 1.
ABC's temporary folders and yosys's cache of converted Liberty files then stay
with the run, and no run shares them with another through /tmp.

Timing constraints
------------------

The path report needs a clock and port delays, and the constraints below
are used for every design. The figure it gives is a check that the Liberty
times a mapped netlist, not a characterised delay.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Constraint
     - Value
   * - units
     - set_cmd_units -time ps -capacitance fF, confirmed by report_units
   * - clock
     - virtual clock of 10000 ps, with no port
   * - input and output delay
     - 0 ps against the virtual clock on every port
   * - input drive
     - set_driving_cell sg13g2_inv_2, pin Y
   * - output load
     - the capacitance of pin A of sg13g2_inv_2, read from the Liberty

The driving cell gives the design's first gates a real input slew, and the
load gives its last gates a real load, where OpenSTA would otherwise take zero
for both. The driving cell's own arc is read at zero input slew and is part of
the arrival time at the input port.
