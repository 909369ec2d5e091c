Messages
========

Every error that asxcap raises carries a number, and the command line prints
it on the standard error as ``asxcap: Error NNN: message``. The number is kept
in the error code, so the message reads the same when a caller catches it. A
mistake on the command line exits with status 2, any other failure with
status 1, and a finished command with status 0. ``asxcap help`` and
``asxcap help COMMAND`` print to the standard output and exit with status 0,
while asxcap without arguments prints its usage on the standard error and
exits with status 2.

The numbers are given in blocks by the part of asxcap that raises them. In the
messages below, words in capitals stand for the values that the message
carries.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Numbers
     - Part
   * - 101 to 199
     - Command line
   * - 200 to 299
     - Kit files
   * - 300 to 399
     - Interconnect stack
   * - 400 to 499
     - Line model
   * - 500 to 599
     - Files, decks and runs
   * - 600 to 699
     - Crosstalk
   * - 700 to 799
     - Pending list
   * - 800 to 899
     - Plots
   * - 900 to 949
     - Verilog models
   * - 950 to 999
     - Mapping
   * - 1000 to 1049
     - Test design and SPEF
   * - 1050 to 1099
     - Tables file and SDF
   * - 1100 to 1149
     - Timed paths
   * - 1150 to 1199
     - CharLib configuration and Liberty comparison
   * - 1200 to 1249
     - NLDM tables between the grid points

Command line
------------

Errors 101 to 149 come from the command line itself and exit with status 2.
Errors 150 to 199 end a command that ran, with status 1.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 101
     - ``unknown command 'NAME'; asxcap help lists the commands``
     - The first word is not a command of asxcap.
   * - 102
     - ``unknown option 'WORD' of asxcap NAME; asxcap help NAME lists its options``
     - The option is not one that the command takes.
   * - 103
     - ``option WORD of asxcap NAME needs a value``
     - The last option on the line has no value after it.
   * - 104
     - ``asxcap NAME takes N arguments, not COUNT: SYNOPSIS``
     - The command takes positional arguments, and the line gives too few or too many.
   * - 110
     - ``line: --KEY 'VALUE' is not a number``
     - A numeric option of asxcap line was given a value that is not a number.
   * - 111
     - ``accheck: --f-max-ghz 'F_MAX_GHZ' is not a number``
     - The top frequency of asxcap accheck is not a number.
   * - 112
     - ``xtalk: --set is sample or full, not 'SET'``
     - The victim set of asxcap xtalk is neither sample nor full.
   * - 113
     - ``stack: a report needs --run naming the run that makes it``
     - The stack report names the run that made it, so --report needs --run.
   * - 150
     - ``signoff/pending has N rows that may not stand and lacks N rows``
     - Rows of signoff/pending break its rules or are missing for parts not built. Each is printed before the error.
   * - 151
     - ``ac check: N values past the bound, then one line for each``
     - The line model misses ngspice by more than 1% at the values listed.
   * - 152
     - ``signoff/pending and the comparison disagree, then the disagreements and the rows the comparison gives``
     - The solver rows of signoff/pending differ from the geometries whose closed form misses the solver.
   * - 153
     - ``lossy: no geometry NAME in GEOMETRIES``
     - The geometry named by --geometry is not in the geometry table.
   * - 154
     - ``PATH: not a lossy solver result``
     - The solver's lossy result is missing or has no points. It is made by python3 -m solver lossy.
   * - 155
     - ``geometries: CHECK differs from what SPECS and the kit stack give; rerun bin/asxcap geometries --out CHECK``
     - The committed geometry table differs from the one that the specifications and the kit stack give.
   * - 156
     - ``xtalk: the sample names a victim that the cells do not have``
     - CI's sample names a victim that the six cells do not have.
   * - 157
     - ``signoff/pending and the playback disagree, then the disagreements and the rows the playback gives``
     - The playback rows of signoff/pending differ from the arcs whose playback misses.
   * - 158
     - ``xtalk-step: the committed step fails its own limits, then the changes past the limits``
     - Halving the committed step moves a delay or a glitch peak past its limit at the check point.
   * - 159
     - ``xtalk-step: no step candidate passes, then each candidate's result``
     - No candidate step keeps every change under its limit, so no step file is written.
   * - 162
     - ``datasheet: PATH, table NAME, at LENGTH um and LOAD fF: QUANTITY 'VALUE' is not a number``
     - A value that a datasheet plots is not a number. The run stops before it writes anything, so the pages in --out stay as they were.
   * - 163
     - ``datasheet: PATH, table NAME, at LENGTH um and LOAD fF: no QUANTITY``
     - A table point lacks a value that a datasheet plots, such as ideal_quiet_delay, which the table check of asxcap sdf does not ask for.
   * - 164
     - ``datasheet: PATH: the provenance of the tables of CORNER has no KEY``
     - The provenance lacks the run, the command, the line name or the line's capacitance source or reason, which the pages name.
   * - 165
     - ``datasheet: PATH: table NAME has no victim KEY``
     - A table's victim lacks its cell, edge, pin or side state, which the pages name.
   * - 166
     - ``datasheet: PATH leaves out NAME, and PENDING has no row xtalk:NAME``
     - An arc on the tables' left_out list has no row on the pending list given by --pending, so its heading could not give its measured error. Nothing is written.
   * - 167
     - ``datasheet: PENDING: xtalk:NAME is left out of PATH, and its row does not read 'left out: ... worst QUANTITY at LENGTH um and LOAD fF, table VALUE against direct VALUE UNIT (bound VALUE UNIT)': 'REASON'``
     - The pending row of a left-out arc is not a left-out row, or its worst error is missing or garbled. Nothing is written.
   * - 199
     - ``MESSAGE``
     - An error raised without a number of its own, with the message that Tcl gave it, such as a point of a lossy solver result that lacks G11.

Kit files
---------

These come from reading the kit's Liberty, Verilog, SPICE netlist and LEF. A message that starts with a path and a line number points at the kit file.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 200
     - ``PATH:0: no such file``
     - A kit file is missing.
   * - 201
     - ``PATH:0: cannot open: REASON``
     - A kit file could not be opened.
   * - 202
     - ``PATH:LINE: 'TEXT' is not a number``
     - A kit file holds text where a number belongs.
   * - 203
     - ``PATH:LINE: no numbers in (TEXT)``
     - A kit list of numbers is empty.
   * - 204
     - ``PDK_ROOT is not set``
     - The kit is found through PDK_ROOT, which is not set.
   * - 205
     - ``FOLDER:0: no such folder``
     - The kit folder PDK_ROOT/ihp-sg13g2 is missing.
   * - 206
     - ``unknown corner 'CORNER', expected one of: CORNERS``
     - The corner is not one whose kit Liberty asxcap knows.
   * - 207
     - ``FOLDER:0: no *.osdi files``
     - The kit's ngspice OSDI folder holds no models.
   * - 208
     - ``corner CORNER: the kit has no Liberty PATH``
     - The kit lacks the Liberty of the corner's supply and temperature, whose header the corner's Liberty copies.
   * - 209
     - ``corner CORNER: the kit Liberty gives NAME VALUE, the corner WANT``
     - The kit Liberty's nominal supply or temperature is not the corner's.
   * - 210
     - ``PATH:LINE: comment is not closed``
     - A comment in the kit Liberty is never closed.
   * - 211
     - ``PATH:LINE: file ends inside a statement``
     - The kit Liberty ends inside a statement.
   * - 212
     - ``PATH:LINE: unbalanced ')'``
     - A closing parenthesis in the kit Liberty has no opening one.
   * - 213
     - ``PATH:LINE: missing ';' after 'TEXT'``
     - A statement in the kit Liberty lacks its semicolon.
   * - 214
     - ``PATH:LINE: string is not closed``
     - A quoted string in the kit Liberty is never closed.
   * - 215
     - ``PATH:LINE: '(' is not closed``
     - A parenthesis in the kit Liberty is never closed.
   * - 216
     - ``PATH:LINE: cannot parse 'TEXT'``
     - A statement in the kit Liberty cannot be read.
   * - 217
     - ``PATH:LINE: cannot parse 'TEXT'``
     - A statement in the kit Liberty cannot be read.
   * - 218
     - ``PATH:LINE: cannot parse group header 'TEXT'``
     - A group header in the kit Liberty cannot be read.
   * - 219
     - ``PATH:LINE: no library group``
     - The kit Liberty has no library group.
   * - 220
     - ``PATH:LINE: expected 'library (NAME) {', found NAME``
     - The kit Liberty does not begin with its library group.
   * - 221
     - ``PATH:LINE: group KIND (NAME) is not closed``
     - A group in the kit Liberty is never closed.
   * - 222
     - ``PATH:LINE: group KIND (NAME) is not closed before cell (CELL) at line LINE``
     - A group in the kit Liberty is still open where the next cell begins.
   * - 223
     - ``PATH:LINE: library group inside KIND``
     - The kit Liberty opens a library group inside another group.
   * - 224
     - ``PATH:LINE: library LIBRARY has no operating_conditions group``
     - The kit Liberty has no operating conditions.
   * - 225
     - ``PATH:LINE: several operating_conditions groups and no default_operating_conditions``
     - The kit Liberty has several operating conditions and names no default.
   * - 226
     - ``PATH:LINE: no operating_conditions (NAME)``
     - The default operating conditions that the kit Liberty names are not among its groups.
   * - 227
     - ``PATH:LINE: library LIBRARY has no NAME``
     - The kit Liberty lacks a header attribute that the written Liberty copies.
   * - 228
     - ``PATH:LINE: cannot read NAME TEXT``
     - A numeric header attribute of the kit Liberty cannot be read.
   * - 229
     - ``PATH:LINE: no cell (CELL)``
     - The cell is not in the kit Liberty.
   * - 230
     - ``PATH:LINE: cell_rise (TEMPLATE) of CELL has no INDEX``
     - The kit's delay template lacks an index.
   * - 231
     - ``PATH:LINE: cell (CELL) is not closed``
     - A cell group in the kit Liberty is never closed.
   * - 232
     - ``PATH:LINE: cell (CELL) has no cell_rise table``
     - A cell in the kit Liberty has no cell_rise table to take its grid from.
   * - 233
     - ``PATH:LINE: cell (CELL) has no cell_footprint``
     - A cell in the kit Liberty has no footprint for the written Liberty to copy, whose header matches footprints for in-place swaps.
   * - 234
     - ``PATH:LINE: cell (CELL) has the cell_footprint 'TEXT', which is not a name``
     - A cell's footprint in the kit Liberty is not a name of letters, digits and underscores, quoted or bare.
   * - 240
     - ``PATH:LINE: no KEYWORD NAME``
     - The module or primitive is not in the kit Verilog.
   * - 241
     - ``PATH:LINE: compiler directive inside KEYWORD NAME``
     - A compiler directive stands inside a module or primitive of the kit Verilog.
   * - 242
     - ``PATH:LINE: missing ';' before TOKEN``
     - A statement in the kit Verilog lacks its semicolon.
   * - 243
     - ``PATH:LINE: KEYWORD NAME has no END_KEYWORD``
     - A module or primitive of the kit Verilog is never closed.
   * - 244
     - ``PATH:LINE: cannot read name 'FIELD'``
     - A name in the kit Verilog cannot be read.
   * - 245
     - ``PATH:LINE: cannot read 'TEXT'``
     - A primitive header in the kit Verilog cannot be read.
   * - 246
     - ``PATH:LINE: primitive NAME is sequential (row 'TEXT')``
     - A primitive of the kit Verilog has a sequential table row.
   * - 247
     - ``PATH:LINE: cannot read table row 'TEXT'``
     - A table row of a kit primitive cannot be read.
   * - 248
     - ``PATH:LINE: primitive NAME is sequential ('TEXT')``
     - A kit primitive declares a reg or an initial block, so it is sequential.
   * - 249
     - ``PATH:LINE: cannot read 'TEXT'``
     - A statement inside a kit primitive cannot be read.
   * - 250
     - ``PATH:LINE: port PORT of primitive NAME has no direction``
     - A port of a kit primitive has no direction.
   * - 251
     - ``PATH:LINE: first port OUTPUT of primitive NAME is not an output``
     - The first port of a kit primitive is not its output.
   * - 252
     - ``PATH:LINE: port PORT of primitive NAME is not an input``
     - A port after the first of a kit primitive is not an input.
   * - 253
     - ``PATH:LINE: primitive NAME has COUNT inputs``
     - A kit primitive has no inputs, or more than 12.
   * - 254
     - ``PATH:LINE: table row has N inputs, primitive NAME has COUNT``
     - A table row of a kit primitive has the wrong number of inputs.
   * - 255
     - ``PATH:LINE: primitive NAME gives x for inputs COMBINATION``
     - A kit primitive gives x for some inputs, so it has no Boolean function.
   * - 256
     - ``PATH:LINE: table of primitive NAME disagrees with itself for inputs COMBINATION``
     - Two table rows of a kit primitive give different outputs for the same inputs.
   * - 257
     - ``PATH:LINE: table of primitive NAME leaves inputs COMBINATION undefined``
     - The table of a kit primitive leaves some inputs without an output.
   * - 258
     - ``PATH:LINE: cannot read 'TEXT'``
     - A module header in the kit Verilog cannot be read.
   * - 259
     - ``PATH:LINE: NET is declared DIRECTION but is not a port``
     - A net of a kit module is declared with a direction but is not in its port list.
   * - 260
     - ``VERILOG:LINE: module CELL is sequential ('TEXT')``
     - A kit module is sequential, which asxcap does not characterise.
   * - 261
     - ``VERILOG:LINE: module CELL has an inout port ('TEXT')``
     - A kit module has an inout port.
   * - 262
     - ``PATH:LINE: cannot read primitive PRIMITIVE``
     - A gate instance uses a primitive that asxcap does not read.
   * - 263
     - ``VERILOG:LINE: cannot read terminal 'TERMINAL'``
     - A terminal of a gate instance cannot be read.
   * - 264
     - ``VERILOG:LINE: PRIMITIVE needs an output and an input``
     - A gate instance lacks its output or input.
   * - 265
     - ``VERILOG:LINE: unknown primitive PRIMITIVE``
     - A gate instance names a primitive that is neither built in nor in the kit's primitives.
   * - 266
     - ``PATH:LINE: PRIMITIVE takes N inputs, not COUNT``
     - A gate instance has the wrong number of inputs for its primitive.
   * - 267
     - ``VERILOG:LINE: PRIMITIVE drives a constant``
     - A gate instance drives a constant.
   * - 268
     - ``PATH:LINE: net NET already driven at line LINE``
     - Two gate instances drive the same net.
   * - 269
     - ``VERILOG:LINE: PRIMITIVE drives input NET``
     - A gate instance drives an input of the module.
   * - 270
     - ``PATH:LINE: cannot read 'TEXT'``
     - A statement of a kit module cannot be read.
   * - 271
     - ``VERILOG:LINE: port PORT has no direction``
     - A port of a kit module has no direction.
   * - 272
     - ``PATH:LINE: combinational loop through net NET``
     - The gates of a kit module form a loop, so its function is not combinational.
   * - 273
     - ``PATH:LINE: net NET is not driven``
     - A net of a kit module that an output needs is driven by nothing.
   * - 274
     - ``unexpected 'TOKEN' in 'EXPRESSION'``
     - A cell function holds an unexpected token.
   * - 275
     - ``'EXPRESSION' ends early``
     - A cell function ends before its expression does.
   * - 276
     - ``missing ')' in 'EXPRESSION'``
     - A parenthesis in a cell function is never closed.
   * - 277
     - ``unexpected 'TOKEN' in 'EXPRESSION'``
     - A cell function holds an unexpected token.
   * - 278
     - ``unknown pin TOKEN in 'EXPRESSION'``
     - A cell function names a pin that the cell does not have.
   * - 279
     - ``pin TOKEN is 'VALUE', not 0 or 1``
     - A pin is given a value other than 0 or 1.
   * - 280
     - ``CELL: no extracted netlist, because the corner was set up without a build folder``
     - A deck was asked for by a command that takes no build folder, so the extracted netlists cannot be found.
   * - 281
     - ``CELL: the extracted netlist PATH has the line 'LINE', neither a device nor a capacitor``
     - The extracted netlist holds an element other than a device or a C-only parasitic.
   * - 282
     - ``CELL: the extracted netlist PATH has no devices``
     - The extracted subcircuit holds no transistors.
   * - 283
     - ``CELL: the extracted netlist PATH has the line 'LINE' outside its subcircuit``
     - Only comments, .global and .end may stand outside the extracted subcircuit, because anything else would enter every deck that includes it.
   * - 284
     - ``CELL: the extracted netlist PATH has no wiring capacitance, so it is no C-only extraction``
     - The file holds devices but no parasitic capacitors, as a copy of the schematic would.
   * - 285
     - ``CELL: the extracted netlist's path 'PATH' holds a blank, which a deck's .include cannot carry``
     - The build folder's path holds a blank or another white-space character.
   * - 290
     - ``NETLIST:LINE: no .subckt CELL``
     - The cell is not in the kit's SPICE netlist.
   * - 291
     - ``NETLIST:LINE: .subckt CELL has no ports``
     - A subcircuit of the kit netlist has no ports.
   * - 292
     - ``LEF:LINE: MACRO CELL has no SIZE``
     - A MACRO of the kit LEF has no SIZE.
   * - 293
     - ``LEF:LINE: MACRO CELL has no END``
     - A MACRO of the kit LEF is never closed.
   * - 294
     - ``LEF:LINE: no MACRO CELL``
     - The cell is not in the kit LEF.
   * - 295
     - ``CELL: no extracted netlist PATH; make extracts it with signoff extract``
     - The build folder's extracted/ has no netlist of the cell. Every make target that simulates runs signoff extract first.
   * - 296
     - ``CELL: the extracted netlist PATH holds N subcircuits (NAMES), not the one .subckt CELL``
     - The extracted file must hold exactly one subcircuit, named as the cell.
   * - 297
     - ``CELL: the extracted netlist PATH has the ports 'PORTS', and the schematic 'PORTS'``
     - The extracted subcircuit's ports differ from the kit schematic's in name or order.
   * - 298
     - ``CELL: the extracted netlist PATH has no .ends``
     - The extracted subcircuit is never closed.
   * - 299
     - ``CELL: the extracted netlist PATH has the capacitor line 'LINE'``
     - A parasitic capacitor does not read as a name, two nodes and a value of at least zero.

Interconnect stack
------------------

These come from reading the kit's ITF file, tech LEF, cross-section script, process specification and OpenRCX rules.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 300
     - ``PATH:LINE: WHAT 'TEXT' is not a number``
     - A stack file holds text where a number belongs.
   * - 301
     - ``PATH: no such file``
     - A stack file of the kit is missing.
   * - 302
     - ``PATH:LINE: cannot parse 'TEXT'``
     - A line of the ITF file cannot be read.
   * - 303
     - ``PATH:LINE: cannot parse 'TEXT'``
     - A line of the ITF file holds text besides its name and value pairs.
   * - 304
     - ``PATH:LINE: KIND NAME has no KEY``
     - An ITF layer lacks a field that the stack needs.
   * - 305
     - ``PATH: no layers``
     - The ITF file has no layers.
   * - 306
     - ``PATH:LINE: bottom layer is NAME, expected DIELECTRIC Trench``
     - The ITF file does not end with the Trench dielectric, from which heights are summed.
   * - 307
     - ``PATH:LINE: CONDUCTOR NAME is listed twice``
     - The ITF file lists a conductor twice.
   * - 308
     - ``PATH:LINE: no dielectric SIDE CONDUCTOR NAME``
     - An ITF conductor has no dielectric on one side.
   * - 309
     - ``PATH: no CONDUCTOR NAME``
     - The ITF file lacks a metal layer.
   * - 310
     - ``PATH:LINE: LAYER NAME has no END``
     - A LAYER of the tech LEF is never closed.
   * - 311
     - ``PATH:LINE: LAYER NAME: no ';' after 'TEXT'``
     - A LAYER statement of the tech LEF lacks its semicolon.
   * - 312
     - ``PATH: no LAYER NAME``
     - The tech LEF lacks a metal layer.
   * - 313
     - ``PATH:LINE: LAYER NAME SPACINGTABLE has no WIDTH row``
     - A SPACINGTABLE of the tech LEF has no WIDTH row.
   * - 314
     - ``PATH:LINE: cannot parse LAYER NAME 'WORDS'``
     - A LAYER statement of the tech LEF has more than one value.
   * - 315
     - ``PATH:LINE: LAYER NAME has no KEYWORD``
     - A LAYER of the tech LEF lacks a value that the stack needs.
   * - 316
     - ``PATH:LINE: NAME grows before z is set``
     - The cross-section script grows a layer before it sets z.
   * - 317
     - ``PATH:LINE: unknown thickness NAME``
     - The cross-section script grows a layer by an unknown thickness.
   * - 318
     - ``PATH: no layer NAME is grown``
     - The cross-section script never grows a metal layer.
   * - 319
     - ``PATH:LINE: unknown name TOKEN in 'EXPRESSION'``
     - An expression of the cross-section script names an unknown value.
   * - 320
     - ``PATH:LINE: cannot parse 'EXPRESSION'``
     - An expression of the cross-section script holds an unexpected token.
   * - 321
     - ``PATH:LINE: cannot parse 'EXPRESSION'``
     - An expression of the cross-section script does not evaluate.
   * - 322
     - ``PATH: no such file``
     - The process specification PDF is missing.
   * - 323
     - ``pdftotext is not installed; it is needed to read PATH``
     - The process specification is read with pdftotext, which is not installed.
   * - 324
     - ``pdftotext could not read PATH: REASON``
     - pdftotext failed on the process specification.
   * - 325
     - ``the process specification text does not name itself 'TITLE'``
     - The text given as the process specification does not carry its title.
   * - 326
     - ``TITLE: no section SECTION``
     - The process specification lacks a section that the stack reads.
   * - 327
     - ``SOURCE: unit 'UNIT' is not the expected PATTERN``
     - A parameter of the process specification has an unexpected unit.
   * - 328
     - ``SOURCE: cannot tell the target among 'VALUES'``
     - A parameter row of the process specification has neither one value nor a minimum, target and maximum.
   * - 329
     - ``TITLE, section SECTION: no row for NAME``
     - A section of the process specification lacks a parameter.
   * - 330
     - ``TITLE, section 1.1: no epi layer in the cross-section``
     - The process specification's cross-section has no epi layer.
   * - 331
     - ``TITLE, section 1.1: no epi layer WHAT``
     - The process specification's epi layer lacks its permittivity, resistivity or thickness.
   * - 332
     - ``LAYER QUANTITY: cannot compare with a zero value from SOURCE``
     - A value to compare against is zero.
   * - 333
     - ``ROOT: no such kit folder``
     - The kit folder given to the stack reader is missing.
   * - 334
     - ``SOURCE: resistivity RHO is not positive``
     - The substrate resistivity of the process specification is not positive.
   * - 335
     - ``no layer 'LAYER' in the stack, expected one of: LAYERS``
     - The layer is not one of the stack's metal layers.
   * - 336
     - ``temperature 'TEMPERATURE_C' is not a number``
     - The temperature is not a number.
   * - 337
     - ``spacing factor 'SPACING_FACTOR' is not a positive number``
     - The spacing factor of a kit pair is not a positive number.
   * - 338
     - ``PATH:LINE: Metal N OVER 0 is for width WIDTH, the minimum is MINIMUM``
     - An OpenRCX block is for another width than the layer's minimum.
   * - 339
     - ``PATH:LINE: Metal N OVER 0 has no row at the minimum spacing SPACING``
     - An OpenRCX block has no row at the layer's minimum spacing.
   * - 340
     - ``PATH:LINE: Metal N OVER 0 has no row without a neighbour``
     - An OpenRCX block has no row for a lone wire.
   * - 341
     - ``PATH: no block Metal N OVER 0``
     - The OpenRCX rules lack a block for a metal layer.
   * - 342
     - ``PATH:LINE: cannot parse 'TEXT'``
     - The header of an OpenRCX block cannot be read.
   * - 343
     - ``PATH:LINE: cannot parse 'TEXT'``
     - A row of an OpenRCX block does not hold four values.
   * - 344
     - ``PATH:LINE: expected END DIST after COUNT rows``
     - An OpenRCX block has more rows than its header counts.

Line model
----------

These come from the closed-form line model, its ac check against ngspice and the capacitance source rule with its geometry tables.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 400
     - ``no example geometry 'NAME', expected one of: NAMES``
     - The geometry is neither an example nor a kit pair.
   * - 401
     - ``singular 2 x 2 matrix``
     - A 2 x 2 matrix of the substrate model has no inverse.
   * - 402
     - ``line geometry: KEY is missing``
     - A line geometry lacks a key.
   * - 403
     - ``line geometry NAME: KEY 'VALUE' is not a number``
     - A line geometry value is not a number.
   * - 404
     - ``line geometry NAME: unknown key KEY``
     - A line geometry has a key that the model does not take.
   * - 405
     - ``line geometry NAME: KEY must be positive``
     - A width, spacing, height or permittivity is not positive.
   * - 406
     - ``line geometry NAME: KEY must not be negative``
     - A thickness or conductivity is negative.
   * - 407
     - ``line geometry NAME: REASON``
     - The closed form fails on the geometry, for the reason given (a logarithm of a value that is not positive, a determinant that is not positive, a sweep past the passive band or a fit beyond it).
   * - 408
     - ``line quantities: frequency 'FREQUENCY' is not a number of 0 Hz or more``
     - The frequency asked of the line model is not a number, or is negative.
   * - 409
     - ``line sweep: the top frequency must be above 1 MHz``
     - A sweep's top frequency lies at or below its 1 MHz start.
   * - 420
     - ``substrate branch LABEL has conductance G S/m, so the segment is not passive``
     - A substrate branch has a negative conductance, which the ac deck cannot hold.
   * - 421
     - ``substrate branch LABEL has susceptance B S/m, which its template cannot realise``
     - A substrate branch has a negative susceptance where the ac deck has no inductor for it.
   * - 422
     - ``ac check NAME: no ngspice value NAME``
     - The ac deck's log lacks a value.
   * - 423
     - ``ac check NAME: model QUANTITY is zero at FREQUENCY Hz``
     - A model value is zero, so no relative error can be taken.
   * - 424
     - ``ac check: no values to pick the worst of``
     - The check has no values.
   * - 430
     - ``PATH:LINE: header must be 'KEYS'``
     - The first data line of a geometry table is not the expected header.
   * - 431
     - ``PATH:LINE: N fields, expected COUNT``
     - A row of a geometry table has the wrong number of fields.
   * - 432
     - ``PATH:LINE: geometry NAME is given twice``
     - A geometry table gives a name twice.
   * - 433
     - ``PATH:LINE: REASON``
     - A row of a geometry table is not a valid line geometry.
   * - 434
     - ``PATH: no geometries``
     - A geometry table has no rows.
   * - 435
     - ``PATH: not a solver result (RESULT)``
     - A solver result is not JSON of the expected form.
   * - 436
     - ``PATH: KEY is missing``
     - A solver result lacks a capacitance entry.
   * - 437
     - ``PATH: KEY 'VALUE' is not a positive number``
     - A solver capacitance entry is not a positive number.
   * - 438
     - ``line NAME has no solver result (PATH), so no deck may use it``
     - A line's capacitance source rule needs the solver's result for its geometry, which is missing. It is made by python3 -m solver static.
   * - 439
     - ``PATH:LINE: values must come as name and value pairs``
     - A row of a geometry specification table has a name without its value.
   * - 440
     - ``PATH:LINE: geometry NAME is given twice``
     - A geometry specification table gives a name twice.
   * - 441
     - ``PATH:LINE: a stack row needs KEY``
     - A stack row lacks its layer, width factors or spacing factor.
   * - 442
     - ``PATH:LINE: KEY 'VALUE' is not a positive number``
     - A factor of a stack row is not a positive number.
   * - 443
     - ``PATH:LINE: REASON``
     - A stack row does not give a kit pair.
   * - 444
     - ``PATH:LINE: kind 'KIND' is neither explicit nor stack``
     - A row's kind is neither explicit nor stack.
   * - 445
     - ``PATH:LINE: REASON``
     - A row of a geometry specification table is not a valid line geometry.

Files, decks and runs
---------------------

These come from file access, deck templates, the ngspice run queue and its cache, NLDM characterisation and the publishing of committed sets.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 500
     - ``PATH: no such file``
     - A file that asxcap reads is missing.
   * - 501
     - ``PATH: no such file``
     - A file to digest is missing.
   * - 502
     - ``deck template: no value for LEFT``
     - A deck template has a placeholder that the deck does not fill.
   * - 503
     - ``deck: included file PATH is missing``
     - A deck includes a file that is missing.
   * - 520
     - ``ASXCAP_JOBS must be a positive whole number, not 'VALUE'``
     - ASXCAP_JOBS is not a positive whole number.
   * - 521
     - ``ngspice -v failed: REASON``
     - ngspice could not be run.
   * - 522
     - ``ngspice -v printed no version line``
     - ngspice -v printed no version, which the cache key needs.
   * - 523
     - ``measurement NAME is missing, or measurement NAME is not a number: 'VALUE', one line for each``
     - A deck's log lacks a measurement or holds one that is not a number.
   * - 524
     - ``PATH: garbled cache line 'LINE'``
     - A cache entry is garbled. Deleting the build's cache folder makes it again.
   * - 525
     - ``ngspice: configure the build folder first``
     - ngspice was run before its build folder was set.
   * - 526
     - ``ngspice: N of TOTAL decks failed; their decks and logs are under BUILD/failed/RUN``, then up to five failed decks, each with its path, problems and the last 15 lines of its log, then ``and N more under BUILD/failed/RUN``
     - Decks failed. Each failed deck and its log are kept under BUILD/failed, in a folder named after the run folder.
   * - 527
     - ``cache entry lacks NAME``
     - A cache entry lacks a measurement.
   * - 528
     - ``ngspice: deck NAME has no .control line to carry its key``
     - The deck has no .control line (which may carry a comment after a semicolon), so the line that echoes its cache key into the log cannot be placed.
   * - 529
     - ``log carries COUNT key lines, not one``
     - A deck's log has no key line or more than one, so it cannot be matched to its job. It is listed under 526 and not cached.
   * - 530
     - ``log carries key FOUND, not the job's key KEY``
     - The log belongs to another deck, as when two runs write into one folder. It is listed under 526 and not cached.
   * - 531
     - ``PATH: checksum does not match the entry's key and values``
     - A cache entry was changed after it was written. Deleting the entry runs its deck again.
   * - 532
     - ``ngspice: cannot make run folder PATH: REASON``
     - The run folder could not be made, or its name was already taken.
   * - 540
     - ``nldm: no QUANTITY measured at slew SLEW, load LOAD``
     - A point that the refinement needs was not measured.
   * - 541
     - ``largest: no candidates``
     - No side state gave a value for the group without when.
   * - 542
     - ``nldm: CELL pin PIN has no arc, so no capacitance was measured``
     - A pin has no arc, so no deck measured its capacitance.
   * - 543
     - ``nldm: PIN EDGE point INDEX ends at SETTLED V, not settled at RAIL V``
     - An NLDM deck's output ends more than 2% of the supply off its rail after its last doubling, by the deck's own verdict, so the run stopped too early.
   * - 544
     - ``nldm: PIN EDGE point INDEX draws no charge from its input (CHARGE C)``
     - An NLDM deck draws no charge from its input, so the pin capacitance cannot be taken.
   * - 545
     - ``nldm: PIN EDGE point INDEX has settled verdict 'VALUE', not 0 or 1``
     - An NLDM deck printed a garbled verdict on whether its output settled.
   * - 546
     - ``nldm: a side state has no value at slew SLEW, load LOAD``
     - The side states of a pin were not measured at the same points, so the group without when cannot be built there.
   * - 550
     - ``publish: 'NAME' is not a set name; a set is named by letters, digits, _ and -``
     - The set name, which also names the set's manifest, holds other characters.
   * - 551
     - ``publish: set NAME names no run, and its manifest records the run that made it``
     - asxcap publish was given no --run.
   * - 552
     - ``publish: STAGING is not a folder``
     - The staging folder is missing or is a file.
   * - 553
     - ``publish: STAGING holds no files``
     - The staging folder is empty. Publishing it would remove every file of the set.
   * - 554
     - ``publish: 'NAME' is refused as the name of a file of a set``
     - A file of a set may not be hidden, begin with ~, hold a slash, a backslash, a carriage return or a newline, end in .manifest or .journal, or begin with publish.lock.
   * - 555
     - ``publish: STAGING has no file NAME``
     - --files names a file that the staging folder does not hold.
   * - 556
     - ``publish: PATH is not a plain file, and a set holds plain files only``
     - The staging folder holds a folder or another entry that is not a plain file. A set is moved one plain file at a time, never as a folder.
   * - 557
     - ``publish: TARGET is not a folder``
     - The target exists and is a file.
   * - 558
     - ``publish: STAGING and TARGET lie on different file systems, so a move would be a copy``
     - A rename across file systems is a copy, which a kill can leave half written. Staging folders belong under build/staging of the same clone.
   * - 559
     - ``publish: PATH is a folder, and the file NAME of set SET cannot replace it``
     - The target holds a folder where a file of the set goes. A rename onto a folder would move the file into it.
   * - 560
     - ``publish: sha256sum gave no digest of every file of FOLDER: OUTPUT``
     - sha256sum is missing, failed, or printed a line that is not a digest of the file asked for.
   * - 561
     - ``publish: PATH line N is not a manifest line: 'LINE'``
     - A manifest or journal in the target holds a line that is neither ``# run RUN`` nor a SHA-256, two spaces and a plain file name. Nothing is moved or deleted.
   * - 562
     - ``publish: TARGET is locked by process PID on HOST since TIME``
     - Another publish holds TARGET/publish.lock, or a publish of another host, whose process cannot be seen, left it. A lock whose process on this host has ended, or whose process id now belongs to a process that started after the lock was taken, is removed with a note instead.
   * - 563
     - ``publish: TARGET is locked by LOCK, which names no owner; remove it once no publish runs``
     - The lock file is empty or garbled, as a kill just after it was made can leave it.
   * - 564
     - ``publish: NAME of set SET is a file of set OTHER in TARGET``
     - The manifest or journal of another set in the target names the file, and a set never replaces another set's file.
   * - 565
     - ``publish: PATH differs from its staged file after the move``
     - A moved file's SHA-256 is not that of its staged file, so something else wrote into the target during the publish. The journal stays and no manifest is written, so the next publish rewrites the set whole.
   * - 566
     - ``publish: the stale lock of TARGET is being broken by process PID on HOST since TIME``
     - Another publish holds TARGET/publish.lock.break while it removes a stale lock. A stale lock is removed only under this second lock, and only while it still holds the text judged stale, so a writer that took the target in between keeps its lock.
   * - 567
     - ``publish: TARGET is being unlocked by PATH, which names no owner; remove it once no publish runs``
     - The lock breaker file is empty or garbled, as a kill just after it was made can leave it.
   * - 568
     - ``publish: cannot rename FROM to TO: REASON``
     - mv --no-copy could not rename a staged file into place, as across a bind mount of one file system, where Tcl's own rename would have copied it.

Crosstalk
---------

These come from the crosstalk decks, tables, playback, drivers and step study.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 600
     - ``table: abscissae must increase, not X then X``
     - A table axis does not increase.
   * - 601
     - ``table: X lies outside LOW to HIGH``
     - A table is read outside its grid.
   * - 602
     - ``table: no value at length LENGTH, load LOAD``
     - A table lacks a grid point.
   * - 603
     - ``table: the value at length LENGTH, load LOAD is not a number: 'VALUE'``
     - A table given to the interpolator holds a value that is not a number.
   * - 604
     - ``WHERE: the QUANTITY value at length LENGTH um, load LOAD F is not a number: 'VALUE'``
     - A crosstalk table holds a value that is not a number. WHERE names the tables file and the table when the table was read from a file (asxcap sdf), and is ``table`` for a table in memory. Every value of the table is checked before any is read, so a garbled value never reaches Tcl's arithmetic as Error 199.
   * - 610
     - ``xtalk: the quiet delay with RUN segments is 'DELAY', not a positive number``
     - The quiet delay of the segment study is not a positive number.
   * - 611
     - ``xtalk: LABEL needs more than 64 segments (CHANGES)``
     - Doubling the segments still moves the quiet delay of the longest line by 0.5% or more at 64 segments.
   * - 620
     - ``xtalk: the decks take one delay threshold, but the header's KEY differs``
     - The kit Liberty gives different delay thresholds, and the decks take one.
   * - 621
     - ``xtalk: the quiet victim ends at VALUE V, not settled at RAIL V``
     - The quiet run's output ends off its rail, so its stop was too early.
   * - 622
     - ``xtalk: a searched run ends VALUE V from its rail, not settled``
     - A run of the offset search ends off its rail.
   * - 623
     - ``xtalk: the held victim of KEY ends at VALUE V, not settled at RAIL V``
     - A held victim ends off its rail after the glitch.
   * - 650
     - ``xtalk: playback of NAME has no direct run at LENGTH um and LOAD F``
     - A playback point has no direct run.
   * - 670
     - ``xtalk: driver fit on 'VALUE', not a number``
     - A driver fit is given a value that is not a number.
   * - 671
     - ``xtalk: driver fit needs two increasing loads, not LOAD_LOW and LOAD_HIGH``
     - A driver fit needs two increasing loads.
   * - 672
     - ``xtalk: the delay falls from DELAY to DELAY s as the load grows``
     - A driver's delay falls as its load grows, so no resistance can be fitted.
   * - 680
     - ``PATH:LINE: garbled line 'TEXT'``
     - A line of the committed step file cannot be read.
   * - 681
     - ``PATH: no KEY``
     - The committed step file lacks its slew or step.
   * - 682
     - ``xtalk: the committed step was found at slew SLEW, not SLEW; run make xtalk-step``
     - The committed step was found at another slew. make xtalk-step finds it again.
   * - 683
     - ``xtalk: the step study has no number for QUANTITY``
     - A run of the step study lacks a measurement.

Pending list
------------

These come from reading signoff/pending and the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 700
     - ``PATH:LINE: a row needs a key and a reason: 'TEXT'``
     - A row of signoff/pending lacks its reason.
   * - 701
     - ``PATH:LINE: 'KEY' is not a key of the form NAME:CHECK or NAME:CHECK:ITEM``
     - A key of signoff/pending is not of the form NAME:CHECK or NAME:CHECK:ITEM.
   * - 702
     - ``PATH: no cells list``
     - The sign-off configuration has no cells list.
   * - 703
     - ``pending: CELL has no crosstalk victims``
     - A cell of the pending check has no crosstalk victims.
   * - 704
     - ``PATH:LINE: a playback row needs 8 fields ending in passes or fails: 'LINE'``
     - A row of the full crosstalk report's playback table cannot be read.
   * - 705
     - ``PATH: no playback rows``
     - The full crosstalk report holds no playback verdict.
   * - 706
     - ``PATH:LINE: 'KEY' begins with 'PREFIX', which is none of the list's names: NAMES``
     - A row's key starts with a name that is neither one of signoff's configurations (asxcap, asxcap_corners) nor a part of the project (cells, charlib, fault, line, sdf, solver, spef, sta, verilog, xtalk, yosys).
   * - 707
     - ``PATH:LINE: 'KEY' stands already on line FIRST``
     - A key is listed twice. Each unmet figure stands on the list once.

Plots
-----

These come from the SVG plotter, and a command that passes it bad data raises them.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 800
     - ``plot options are not a dict: OPTIONS``
     - The plot options are not a dict.
   * - 801
     - ``unknown plot option "KEY", expected one of: KEYS``
     - A plot option is not one that the plotter takes.
   * - 802
     - ``plot options lack KEY``
     - The plot options lack a title or an axis label.
   * - 803
     - ``KEY "RANGE" is not two finite numbers``
     - A plot range is not two finite numbers.
   * - 804
     - ``KEY "RANGE": min is not below max``
     - A plot range is empty or reversed.
   * - 805
     - ``marker "MARKER" is not a dict with x and label``
     - A plot marker lacks its x or label.
   * - 806
     - ``marker "LABEL": x "X" is not a finite number``
     - A plot marker's x is not a finite number.
   * - 807
     - ``no series to plot``
     - A plot has no series.
   * - 808
     - ``series INDEX is not a dict with label and points``
     - A plot series lacks its label or points.
   * - 809
     - ``series "LABEL" has no points``
     - A plot series has no points.
   * - 810
     - ``series "LABEL" has an odd number of coordinates (N)``
     - A plot series has an odd number of coordinates.
   * - 811
     - ``series "LABEL": coordinate POSITION "VALUE" is not a finite number``
     - A plot coordinate is not a finite number.
   * - 812
     - ``marker "LABEL" at x X is outside the x range LOW to HIGH``
     - A plot marker lies outside the x range given.

Verilog models
--------------

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 901
     - ``verilog: no Liberty at PATH``
     - The Liberty to read does not exist.
   * - 902
     - ``verilog: PATH:LINE: a group closes that was never opened``
     - The Liberty's braces do not balance.
   * - 903
     - ``verilog: PATH holds no single library group``
     - The file is not one Liberty library.
   * - 904
     - ``verilog: PATH:LINE: NAME holds 'WORD', not a number``
     - An index or table value is not a number.
   * - 905
     - ``verilog: PATH:LINE: TABLE has N values for I by J indices``
     - A table's values do not fill its indices.
   * - 906
     - ``verilog: PATH:LINE: CELL timing of PIN to OUTPUT has N TABLE tables``
     - A timing group lacks its cell_rise or cell_fall table, or has two.
   * - 907
     - ``verilog: PATH:LINE: pin PIN of CELL has direction 'DIRECTION'``
     - A pin is neither an input nor an output.
   * - 908
     - ``verilog: unexpected 'TOKEN' in function 'FUNCTION'``
     - A Liberty function cannot be read.
   * - 909
     - ``verilog: missing ')' in function 'FUNCTION'``
     - A Liberty function has an open parenthesis.
   * - 910
     - ``verilog: function 'FUNCTION' ends early``
     - A Liberty function ends inside an operation.
   * - 911
     - ``verilog: WHAT has no entry at input transition SLEW and load LOAD``
     - A table lacks the nominal slew or the named load, and is never interpolated.
   * - 912
     - ``verilog: CELL has no timing arc, so no specify block can be written``
     - A cell has no timing group.
   * - 913
     - ``verilog: output PIN of CELL has no function``
     - An output pin has no function.
   * - 914
     - ``verilog: PATH holds no cell``
     - The Liberty has no cell group.
   * - 915
     - ``verilog: PATH has time_unit 'UNIT' and capacitive_load_unit 'UNIT', and the modules are written for 1ns and (1,pf)``
     - The Liberty read is not in ns and pF.
   * - 916
     - ``verilog: PATH: N groups are not closed``
     - The Liberty ends inside a group.
   * - 917
     - ``verilog: 'TOKEN' cannot start an operand in function 'FUNCTION'``
     - A Liberty function has an operator where a pin or parenthesis belongs.
   * - 918
     - ``verilog: PATH:LINE: a timing group of CELL has when or sdf_cond without the other``
     - A conditional timing group lacks the condition that its path would need.
   * - 919
     - ``verilog: PATH:LINE: a timing group of CELL names related_pin 'PIN', which is not one of its inputs``
     - A timing group's related pin is missing or unknown.
   * - 920
     - ``verilog: PATH:LINE: CELL has two timing groups from PIN to OUTPUT under one condition``
     - Two timing groups would write the same specify path.

Mapping
-------

These come from asxcap yosys, which maps the test designs with the Liberty and
checks the result.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 950
     - ``yosys: TOOL is not on PATH``
     - yosys or OpenSTA's sta is not found on PATH.
   * - 956
     - ``yosys: PATH has no cell CELLS``
     - The Liberty lacks one or more of the six cells, each named.
   * - 957
     - ``yosys: TOOL failed with REASON, the last lines of LOG:``
     - yosys or sta exited with a non-zero status, as it does on a Liberty or netlist that it cannot read. The last 15 lines of its log follow the message.
   * - 958
     - ``yosys: LOG gives no chip area``
     - The mapping log lacks the area line of stat -liberty.
   * - 959
     - ``yosys: the mapped netlist holds NAMES, not one of the six cells``
     - The mapped netlist instantiates a cell outside the six, an internal yosys cell such as $_AND_, or logic left as an expression.
   * - 960
     - ``yosys: the mapped netlist holds no cells``
     - The mapped netlist has no cell instance.
   * - 961
     - ``yosys: NETLIST is not equivalent to DESIGN, see LOG``
     - The SAT proof found inputs on which the mapped netlist and its RTL differ. The log shows them.
   * - 962
     - ``yosys: the proof of NETLIST against DESIGN did not finish, see LOG``
     - The proof's log carries no verdict.
   * - 963
     - ``yosys: OpenSTA reports N warnings or errors, then the lines``
     - The OpenSTA log has a line with Warning or Error.
   * - 964
     - ``yosys: OpenSTA does not report its time unit as 1ps``
     - The OpenSTA log does not confirm the ps time unit that the arrival time is read in.
   * - 965
     - ``yosys: OpenSTA reports no path``
     - The OpenSTA log lacks the path's start point, end point or data arrival time.
   * - 966
     - ``yosys: OpenSTA gives the arrival time 'VALUE'``
     - The path's data arrival time is not a number above 0 ps.
   * - 967
     - ``yosys: DESIGN: no such design``
     - A design file named by --designs is missing.
   * - 968
     - ``yosys: LOG holds N warnings, then the lines``
     - A yosys log has a warning other than ABC's note that the network is combinational.

Test design and SPEF
--------------------

These come from reading the test design's netlist and nets.txt, which asxcap
spef and asxcap sdf share, and from the SPEF writer.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 1000
     - ``design: FOLDER holds N Verilog netlists, not one``
     - The design folder must hold exactly one ``.v`` file beside its nets.txt.
   * - 1001
     - ``design: PATH: buses are not read: 'STATEMENT'``
     - The netlist declares or connects a bus, and the reader takes single bits only.
   * - 1002
     - ``design: PATH holds more than one module``
     - The netlist holds a second module, and the reader takes one flat module.
   * - 1003
     - ``design: PATH: NET is declared KIND but is not a port of MODULE``
     - An input or output declaration names a net that the module header lacks.
   * - 1004
     - ``design: PATH: instance INSTANCE is given twice``
     - Two instances share a name.
   * - 1005
     - ``design: PATH: instance INSTANCE has the connection 'TEXT', not .PIN(NET)``
     - An instance connects a pin by position or by an expression.
   * - 1006
     - ``design: PATH: cannot read 'STATEMENT'``
     - A statement of the netlist is neither a declaration nor a cell instance.
   * - 1007
     - ``design: PATH holds no module``
     - The netlist has no module.
   * - 1008
     - ``design: PATH: port PORT of MODULE has no direction``
     - A port of the module header is not declared input or output.
   * - 1009
     - ``design: PATH: INSTANCE/PIN connects NET, which is neither a port nor a wire``
     - An instance connects a net that is not declared.
   * - 1010
     - ``design: PATH: cannot read the name list 'TEXT'``
     - A port or declaration list holds something other than plain names.
   * - 1011
     - ``design: PATH:LINE: N fields, expected 8 (FIELDS)``
     - A line of nets.txt has the wrong number of fields.
   * - 1012
     - ``design: PATH:LINE: FIELD 'VALUE' is not a KIND number``
     - A length is not a positive number, or a load not a non-negative one.
   * - 1013
     - ``design: PATH:LINE: arc 'ARC' is not a table name prefix``
     - The arc field holds characters that no table name has.
   * - 1014
     - ``design: PATH:LINE: FIELD 'VALUE' is not INSTANCE/PIN``
     - A driver, receiver or aggressor driver is not written as an instance and a pin.
   * - 1015
     - ``design: PATH:LINE: MODULE has no pin INSTANCE/PIN``
     - A pin named in nets.txt is not connected in the netlist.
   * - 1016
     - ``design: PATH:LINE: MODULE has no net NET``
     - A victim or aggressor net of nets.txt is not in the netlist.
   * - 1017
     - ``design: PATH:LINE: net NET is given a line twice``
     - A net stands twice in nets.txt, as victim or aggressor.
   * - 1018
     - ``design: PATH:LINE: net NET connects PINS, not only PINS``
     - A victim net connects other pins than its driver and its receiver, so one line does not model it.
   * - 1019
     - ``design: PATH:LINE: net NET connects PINS, not its driver PIN and one far end``
     - An aggressor net does not run from its driver to exactly one port or pin.
   * - 1020
     - ``design: PATH lists no nets``
     - nets.txt has no data line.
   * - 1021
     - ``design: FIELD PIN of net NET is not a cell DIRECTION``
     - A driver is not an output of its cell, or a receiver not an input, by the kit's cell function.
   * - 1022
     - ``design: the far end PIN of net NET is not a cell input``
     - The far end of an aggressor net is a pin that is not a cell input.
   * - 1023
     - ``design: the far end of net NET is the input port PORT``
     - The far end of an aggressor net is an input port.
   * - 1030
     - ``spef: the tables' provenance names no line with its layer and segments``
     - The tables file does not record the line that its decks used.
   * - 1031
     - ``spef: the tables were built on LAYER, not LAYER``
     - The layer given differs from the tables' line.
   * - 1032
     - ``spef: the tables were built with KEY VALUE, the line here has VALUE``
     - The line built from the solver results differs from the tables' line in cg1, cg2, cm, r1 or r2 by more than 1e-9 of its value, so the SPEF would not be the line that the decks measured.
   * - 1033
     - ``COMMAND: --line is tables or built, not 'LINE'``
     - asxcap spef, sdf or sta was given a line source other than the tables' line or one built at the corner.

Tables file and SDF
-------------------

Errors 1050 to 1054 come from reading a tables file written by asxcap xtalk,
which asxcap spef does too, and the rest from the SDF writer.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 1050
     - ``tables: PATH cannot be read: REASON``
     - The tables file could not be run as Tcl.
   * - 1051
     - ``tables: PATH holds no crosstalk tables for CORNER``
     - The tables file sets no xtalk entry for the corner.
   * - 1052
     - ``tables: PATH: the tables of CORNER are not a dict``
     - The corner's entry is not a dict.
   * - 1053
     - ``tables: PATH: the tables of CORNER have no KEY``
     - The entry lacks its provenance, tables or left_out. A file without left_out cannot say which arcs missed playback.
   * - 1054
     - ``tables: PATH: the tables stored as xtalk(CORNER) name corner 'MADE' in their provenance, and corner CORNER was asked for``
     - The provenance names another corner than the one asked for, or none (``name no corner``).
   * - 1055
     - ``sdf: table NAME has no KEY``
     - A table lacks its victim, output edge, axes or points.
   * - 1056
     - ``sdf: table NAME has the AXIS axis 'VALUES'``
     - A table axis is empty or holds something other than numbers.
   * - 1057
     - ``sdf: table NAME has points that are not a dict``
     - A table's points cannot be read.
   * - 1058
     - ``sdf: table NAME has no point at LENGTH um and LOAD F``
     - A grid point of a table is missing.
   * - 1059
     - ``sdf: table NAME has no KEY at LENGTH um and LOAD F``
     - A grid point lacks its status or a quantity that the reader takes.
   * - 1060
     - ``sdf: WHERE: LENGTH um and LOAD fF lie outside the grid of NAME (RANGES), and a table is never extrapolated``
     - A net's length or load lies outside its table's grid.
   * - 1061
     - ``sdf: WHERE: LENGTH um and LOAD fF lie outside the ok domain of NAME, its grid cell having CORNERS``
     - A corner of the grid cell around the net's point is marked noise or misordered.
   * - 1062
     - ``sdf: WHERE: the delay 'VALUE' is not a number``
     - A delay read from a table is not a number.
   * - 1063
     - ``sdf: WHERE: the helped delay DELAY ps exceeds the quiet delay DELAY ps``
     - The triple's minimum would lie above its typical value. It is never reordered.
   * - 1064
     - ``sdf: WHERE: the quiet delay DELAY ps exceeds the hurt delay DELAY ps``
     - The triple's typical value would lie above its maximum. It is never reordered.
   * - 1065
     - ``sdf: net NET: arc ARC drives OUTPUT, not the driver pin PIN``
     - The arc of nets.txt ends at another output of the cell than the driver pin.
   * - 1066
     - ``sdf: net NET: ARC is no victim arc of CELL``
     - The arc of nets.txt names no input pin and side state of the driver's cell.
   * - 1067
     - ``sdf: table NAME holds ARC to EDGE, not the kit's arc ARC to EDGE``
     - A table's victim or output edge differs from what its name stands for.
   * - 1068
     - ``sdf: the Liberty's time unit is UNIT s, and the SDF is written in ns``
     - The corner's time unit is not 1 ns.
   * - 1069
     - ``sdf: --source is tables or path, not 'SOURCE'``
     - The source of the triples is neither the tables nor case decks at the path's slews.
   * - 1070
     - ``sdf: --source tables reads the triples from the tables, so it cannot take --line built``
     - Triples read from the tables need the tables' own line, so a built line is used with --source path only.
   * - 1071
     - ``sdf: WHERE: no case deck of NAME``
     - With --source path, an arc of a victim's driver into its net, named by its side state and input edge, has no case deck result.
   * - 1072
     - ``sdf: WHERE: the path runs give no quiet delay of NAME``
     - With --source path, an instance that drives no victim net has an arc that is neither a receiver's arc nor an aggressor driver's, so no path run times it.

Timed paths
-----------

These come from asxcap sta, which times the test design with OpenSTA and runs
its path in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 1101
     - ``path: PATH sets no input transition``
     - The SDC has no set_input_transition.
   * - 1102
     - ``path: FOLDER has no SDC``
     - The design folder has no SDC.
   * - 1103
     - ``path: net NET is not driven by the receiver of NET``
     - The victim nets of nets.txt do not form one path.
   * - 1104
     - ``path: INSTANCE has no pin PIN``
     - A pin that the path needs is not connected on its instance.
   * - 1105
     - ``path: no instance INSTANCE``
     - The path names an instance that the netlist lacks.
   * - 1106
     - ``path: no instance INSTANCE``
     - A net's driver is not an instance of the netlist.
   * - 1108
     - ``path: aggressor driver INSTANCE has N inputs, not one``
     - An aggressor's driver is not a one-input cell.
   * - 1109
     - ``path: NAME (CELL) leaves port PORT unconnected``
     - An instance of the netlist leaves a signal port open.
   * - 1110
     - ``path: net NET ends at V V, not settled at a rail``
     - A path run ends before a far end has settled.
   * - 1111
     - ``path: no direct case of net NET for its output EDGE``
     - The hurt run lacks the case deck whose glitch width sets its window.
   * - 1112
     - ``path: the OpenSTA report gives N arrivals at PIN, not one``
     - The path report does not show the end pin once.
   * - 1113
     - ``path: OpenSTA's sta is not on PATH``
     - OpenSTA is not installed.
   * - 1114
     - ``path: sta failed on SCRIPT: MESSAGE``
     - OpenSTA exited with an error.
   * - 1115
     - ``path: OpenSTA warned or failed reading the views (LOG): LINES``
     - OpenSTA printed a warning or an error while reading the Liberty, netlist, SDC, SPEF or SDF.
   * - 1116
     - ``path: LABEL has no NAME delay ('VALUE')``
     - A path delay, from OpenSTA or from ngspice, is missing or not positive.
   * - 1117
     - ``path: no SDF at PATH``
     - The SDF to check is missing.
   * - 1118
     - ``path: PATH: instance INSTANCE has the triple '(TEXT)'``
     - An SDF triple is neither empty nor three numbers.
   * - 1119
     - ``sta: no KIND file at PATH``
     - A view or the tables file that the check reads is missing.
   * - 1120
     - ``sta: PATH records no line``
     - The tables file does not record the line that its decks used.
   * - 1121
     - ``sta: LABELS outside its bound``
     - A timed path misses its bound against ngspice, or OpenSTA's SDF path differs from the sum of the triples.
   * - 1122
     - ``path: the receiver PIN drives no single output net``
     - A victim's receiver has no single output whose last crossing can be scored.
   * - 1123
     - ``path: the SDF has no EDGE triple for INSTANCE, so the path from a EDGE start cannot be summed``
     - An SDF triple along the path is missing or empty.
   * - 1124
     - ``path: 'VALUE' is not a delay``
     - An arrival or a sum that is compared is not a number.
   * - 1125
     - ``path: PATH: cannot read 'LINE'``
     - A set_case_analysis line of the SDC is not on a port with 0 or 1.
   * - 1126
     - ``path: input port PORT of DESIGN has no source in the path deck``
     - An input port of the design would float in the path deck.
   * - 1127
     - ``path: the aggressor of net NET starts at TIME s, not after the run's start``
     - A path deck would start an aggressor's ramp at or before time zero, where ngspice refuses the source.
   * - 1128
     - ``path: the hurt window of net NET is empty once its aggressor starts 20 ps into the run``
     - The hurt run's search window, clipped as the case decks clip theirs, holds no offset.
   * - 1129
     - ``path: PATH: cannot read 'LINE'``
     - A set_input_transition line of the SDC is not a number on get_ports.
   * - 1130
     - ``path: PATH sets no input transition on the start port PORT``
     - The SDC gives the path's start port no transition, so its ramp is unknown.
   * - 1131
     - ``path: no slew reaches INSTANCE/PIN: its net NET is neither an input port with a transition in the SDC nor a victim net``
     - A pin of a victim's driver has no known slew for its case decks.
   * - 1132
     - ``path: INSTANCE (CELL) has N arcs from PIN to OUTPUT, and a path run times one``
     - A receiver or an aggressor driver whose quiet delay the path runs measure has several side states on that pin, or none.
   * - 1133
     - ``path: no instance INSTANCE``
     - An aggressor's driver is not an instance of the netlist.

CharLib configuration and Liberty comparison
--------------------------------------------

These come from asxcap charlib, which writes CharLib's configuration, and
asxcap compare, which lists the table differences between two Liberty files.
The comparison fails only on an input that it cannot read or match, never on
the size of a difference.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 1151
     - ``charlib: the kit's WHAT unit is VALUE, which CharLib's configuration is not written for``
     - The kit's time unit is not 1 ns or 1 ps, or its load unit is not 1 pF or 1 fF.
   * - 1152
     - ``charlib: the kit's FIRST is VALUE and SECOND is VALUE, and CharLib takes one value for both``
     - CharLib has one slew threshold for both edges and one delay threshold for input and output, and the kit's header gives two.
   * - 1153
     - ``charlib: CELL has ports 'PORTS' besides its inputs and outputs, and CharLib is given VDD and VSS``
     - The cell's netlist has supply or other ports that are not exactly VDD and VSS.
   * - 1160
     - ``compare: PATH cannot be read: REASON``
     - The Liberty is missing, its groups do not close, it holds no single library group, or a table index or value is not a number or does not fill the table.
   * - 1161
     - ``compare: PATH has NAME 'VALUE', which is not a unit that the comparison reads``
     - The time unit is not one of fs to s, or the load unit is not one of fF to uF.
   * - 1162
     - ``compare: PATH has different slew thresholds for rise and fall, so its ramp index cannot be turned into one slew``
     - With --b-transition ramp, B must have one slew span for both edges.
   * - 1163
     - ``compare: PATH:LINE: CELL has two timing groups LABEL``
     - Two timing groups of one cell have the same output, related pin, timing type and condition, so the match would be ambiguous.
   * - 1164
     - ``compare: PATH:LINE: TABLE of CELL LABEL has template TEMPLATE over 'V1' and 'V2', and only input_net_transition by total_output_net_capacitance is compared``
     - A table's template has other variables or the reverse order.
   * - 1165
     - ``compare: PATH holds no cell``
     - The library group has no cell group.
   * - 1166
     - ``compare: PATH holds N finished stages, and the run times need two``
     - The --stages log must hold exactly two finished stages, the run of A's tool and then the run of B's.
   * - 1167
     - ``compare: --b-transition is slew or ramp, not 'VALUE'``
     - The option names neither form of B's input transition index.
   * - 1168
     - ``compare: PATH has NAME 'VALUE', not a number``
     - With --b-transition ramp, a slew threshold or the derate of B is not a number.
   * - 1169
     - ``compare: PATH:LINE: CELL LABEL has two TABLE tables``
     - A timing group holds two tables of one kind.
   * - 1170
     - ``compare: PATH:LINE: cell CELL stands twice``
     - Two cells have the same name, without regard to case.
   * - 1171
     - ``compare: stage NAME in PATH ended with exit STATUS``
     - A stage of the --stages log failed, so it has no run time to compare.

NLDM tables between the grid points
-----------------------------------

These come from the direct runs between a written Liberty's grid points that
tools/between.tcl and tests/between.test make (NLDM characterisation, section
Grid refinement).

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Number
     - Message
     - Meaning
   * - 1200
     - ``between: a grid of N slews and M loads has no interval``
     - A table has fewer than two index values on an axis, so it has no point between its entries.
   * - 1201
     - ``between: PATH holds no cell CELL``
     - The written Liberty lacks a cell that was asked for.
   * - 1202
     - ``between: PATH has no timing group of CELL PIN to OUTPUT when WHEN``
     - The Liberty lacks the group of a sensitising state that the cell's function gives, or names it otherwise.
   * - 1203
     - ``between: PATH has no TABLE in CELL PIN to OUTPUT when WHEN``
     - The group lacks the delay or transition table of an output edge.
   * - 1204
     - ``between: GROUP QUANTITY holds no value at SLEW ns, LOAD pF``
     - A point lies outside the table's grid, so the Liberty has no value to compare there.
   * - 1205
     - ``between: no point was compared``
     - A group's list of compared points is empty, so it has no worst point.
   * - 1206
     - ``between: GROUP has N runs, given M``
     - The values given for a group are not one set for each side state and input edge that it is built from.
   * - 1207
     - ``between: GROUP is not on the grid of RUN``
     - A group without when has other points than a group of one of its side states, so the runs that both read would differ.
