package require tcltest
namespace import ::tcltest::*
set top [file dirname [file dirname [file normalize [info script]]]]
# the project's build folder, relative to the root unless ASXCAP_BUILD is absolute
set project_build [file join $top [expr {[info exists ::env(ASXCAP_BUILD)] ? $::env(ASXCAP_BUILD) : "build"}]]
lappend auto_path [file join $top tcl]
package require asxcap
set ::asxcap::top $top

set sample [file join $top samples asxcap_tt.lib]

# a small Liberty of one cell, its timing groups given as text
proc liberty_text {cell function timings} {
    return "library (test) \{
  cell ($cell) \{
    pin (Y) \{
      direction : output;
      function : \"$function\";
$timings
    \}
    pin (A) \{
      direction : input;
    \}
    pin (B) \{
      direction : input;
    \}
  \}
\}
"
}

proc timing_text {pin when sdf_cond rise fall {index_1 {0.01, 0.0966}} {index_2 {0.001, 0.0468}}} {
    set text "      timing () \{\n        related_pin : \"$pin\";\n        timing_sense : non_unate;\n"
    if {$when ne ""} {
        append text "        when : \"$when\";\n        sdf_cond : \"$sdf_cond\";\n"
    }
    foreach key {cell_rise cell_fall} value [list $rise $fall] {
        append text "        $key (t) \{\n          index_1 (\"$index_1\");\n          index_2 (\"$index_2\");\n"
        append text "          values (\"1, 2\", \"3, $value\");\n        \}\n"
    }
    append text "      \}"
    return $text
}

proc write_liberty {name text} {
    set path [makeFile {} $name]
    ::asxcap::write_file $path $text
    return $path
}

# which table entry each delay is
test inv-entry {the inv_2 delays are the cell_rise and cell_fall entries at the row of 0.0966 ns and the column of 0.0468 pF} -body {
    set cell [dict get [::asxcap::verilog::cells $sample] sg13g2_inv_2]
    set group [lindex [dict get $cell groups] 0]
    set rise [dict get $group cell_rise]
    set fall [dict get $group cell_fall]
    set row [lsearch -exact [dict get $rise index_1] 0.0966]
    set column [lsearch -exact [dict get $rise index_2] 0.0468]
    list [expr {$row > 0}] [expr {$column > 0}] [lindex [dict get $rise rows] $row $column] \
        [lindex [dict get $fall rows] $row $column] [::asxcap::verilog::specify sg13g2_inv_2 $cell 0.0966 0.0468]
} -result {1 1 0.114396 0.10215 {{    (A => Y) = (114396, 102150);}}}

# each corner's modules take that corner's Liberty, so a corner mixed up in
# the writer shows as a delay of another corner
proc module_delays {corner} {
    set text [::asxcap::read_file [file join $::project_build verilog $corner sg13g2_inv_2.v]]
    if {![regexp {\(A => Y\) = \((\d+), (\d+)\);} $text -> rise fall]} {
        error "no A to Y delay in the $corner module"
    }
    return [list $rise $fall]
}

proc liberty_delays {corner} {
    set context [::asxcap::nldm::corner $corner]
    set grid [::asxcap::kit::cell_grid [dict get $context files lib] sg13g2_inv_2]
    set cell [dict get [::asxcap::verilog::cells [file join $::project_build lib $corner asxcap_$corner.lib]] sg13g2_inv_2]
    set line [::asxcap::verilog::specify sg13g2_inv_2 $cell [lindex [dict get $grid index_1] 1] [lindex [dict get $grid index_2] 1]]
    regexp {\((\d+), (\d+)\)} $line -> rise fall
    return [list $rise $fall]
}

test corner-modules {the tt, ss and ff modules of inv_2 hold their own corner's entries, and the three differ} -body {
    set found [lmap corner {tt ss ff} {expr {[module_delays $corner] eq [liberty_delays $corner]}}]
    lappend found [llength [lsort -unique [lmap corner {tt ss ff} {module_delays $corner}]]]
} -result {1 1 1 3}

test when-complement {groups with when take their sdf_cond, and the group without when beside them holds when none of theirs does} -body {
    set path [write_liberty when.lib [liberty_text xo A^B [join [list \
        [timing_text A !B {B == 1'b0} 40 50] [timing_text A B {B == 1'b1} 41 51] [timing_text A "" "" 41 51]] \n]]]
    ::asxcap::verilog::specify xo [dict get [::asxcap::verilog::cells $path] xo] 0.0966 0.0468
} -result {{    if (B == 1'b0) (A => Y) = (40000000, 50000000);} {    if (B == 1'b1) (A => Y) = (41000000, 51000000);} {    if (!(B == 1'b0) && !(B == 1'b1)) (A => Y) = (41000000, 51000000);}}

test when-without-sdf-cond {a group with when but no sdf_cond fails, so no condition is lost} -body {
    set path [write_liberty nocond.lib [liberty_text g A&B [string map {"        sdf_cond : \"B == 1'b1\";\n" ""} \
        [timing_text A B {B == 1'b1} 41 51]]]]
    ::asxcap::verilog::cells $path
} -returnCodes error -match glob -result {verilog: *nocond.lib:*: a timing group of g has when or sdf_cond without the other}

test unknown-related-pin {a group whose related_pin is not an input of the cell fails} -body {
    set path [write_liberty unknown.lib [liberty_text g A&B [timing_text C "" "" 4 5]]]
    ::asxcap::verilog::cells $path
} -returnCodes error -match glob -result {verilog: *unknown.lib:*: a timing group of g names related_pin 'C', which is not one of its inputs}

test empty-related-pin {a group without related_pin fails} -body {
    set path [write_liberty empty.lib [liberty_text g A&B [string map {"related_pin : \"A\";" ""} [timing_text A "" "" 4 5]]]]
    ::asxcap::verilog::cells $path
} -returnCodes error -match glob -result {verilog: *empty.lib:*: a timing group of g names related_pin '', which is not one of its inputs}

test twice-one-condition {two groups of one path under one condition fail} -body {
    set path [write_liberty twice.lib [liberty_text g A&B [join [list [timing_text A "" "" 4 5] [timing_text A "" "" 6 7]] \n]]]
    ::asxcap::verilog::cells $path
} -returnCodes error -match glob -result {verilog: *twice.lib:*: g has two timing groups from A to Y under one condition}

test units-ps {a Liberty in ps is refused, as the modules are written for 1ns} -body {
    set path [write_liberty ps.lib [string map {"library (test) \{" "library (test) \{\n  time_unit : \"1ps\";\n  capacitive_load_unit (1,pf);"} \
        [liberty_text g A&B [timing_text A "" "" 4 5]]]]
    ::asxcap::verilog::check_units $path
} -returnCodes error -match glob -result {verilog: *ps.lib has time_unit '1ps' and capacitive_load_unit '1,pf', and the modules are written for 1ns and (1,pf)}

test units-ff {a Liberty with loads in fF is refused} -body {
    set path [write_liberty ff.lib [string map {"library (test) \{" "library (test) \{\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,ff);"} \
        [liberty_text g A&B [timing_text A "" "" 4 5]]]]
    ::asxcap::verilog::check_units $path
} -returnCodes error -match glob -result {verilog: *ff.lib has time_unit '1ns' and capacitive_load_unit '1,ff', *}

test units-sample {the written Liberty's units are taken} -body {
    ::asxcap::verilog::check_units $sample
} -result {}

# the written modules, read by the tools that use them
test yosys-reads-modules {Yosys reads every written module with its specify block, without a warning} -body {
    set folder [file join $project_build verilog tt]
    set found [lsort [glob -nocomplain -directory $folder *.v]]
    set problems {}
    foreach path $found {
        set log [exec yosys -q -p "read_verilog -specify $path" 2>@1]
        if {[string trim $log] ne ""} {
            lappend problems "[file tail $path]: $log"
        }
    }
    list [llength $found] $problems
} -result {6 {}}

test no-arc {a cell with no timing arc gets no module} -body {
    set path [write_liberty noarc.lib [liberty_text tie A ""]]
    ::asxcap::verilog::specify tie [dict get [::asxcap::verilog::cells $path] tie] 0.0966 0.0468
} -returnCodes error -result {verilog: tie has no timing arc, so no specify block can be written}

test no-nominal-slew {a table without the nominal slew fails, never interpolates} -body {
    set path [write_liberty noslew.lib [liberty_text g A&B [timing_text A "" "" 4 5 {0.01, 0.1}]]]
    ::asxcap::verilog::specify g [dict get [::asxcap::verilog::cells $path] g] 0.0966 0.0468
} -returnCodes error -result {verilog: g A to Y cell_rise has no entry at input transition 0.0966 and load 0.0468}

test no-nominal-load {a table without the named load fails} -body {
    set path [write_liberty noload.lib [liberty_text g A&B [timing_text A "" "" 4 5 {0.01, 0.0966} {0.001, 0.05}]]]
    ::asxcap::verilog::specify g [dict get [::asxcap::verilog::cells $path] g] 0.0966 0.0468
} -returnCodes error -result {verilog: g A to Y cell_rise has no entry at input transition 0.0966 and load 0.0468}

test garbled-value {a table value that is not a number fails} -body {
    set path [write_liberty garbled.lib [string map {"3, 40" "3, x4"} [liberty_text g A&B [timing_text A "" "" 40 5]]]]
    ::asxcap::verilog::cells $path
} -returnCodes error -match glob -result {verilog: *garbled.lib:*: values holds 'x4', not a number}

test unclosed {a Liberty whose groups do not close fails} -body {
    set path [write_liberty unclosed.lib [string range [liberty_text g A&B [timing_text A "" "" 4 5]] 0 end-3]]
    ::asxcap::verilog::cells $path
} -returnCodes error -match glob -result {verilog: *unclosed.lib: 1 groups are not closed}

test missing-liberty {a missing Liberty fails} -body {
    ::asxcap::verilog::cells [file join [temporaryDirectory] none.lib]
} -returnCodes error -match glob -result {verilog: no Liberty at *none.lib}

test bad-function {a function with an open parenthesis fails} -body {
    ::asxcap::verilog::parse {!(A&B}
} -returnCodes error -result {verilog: missing ')' in function '!(A&B'}

# The primitives of each function are simulated with Icarus Verilog through
# every input vector and compared with the function itself.
proc simulate {function inputs {reference ""}} {
    if {$reference eq ""} {
        set reference $function
    }
    set state [dict create lines {} wires {}]
    ::asxcap::verilog::gates [::asxcap::verilog::parse $function] Y state
    set folder [makeDirectory sim_[llength [glob -nocomplain -directory [temporaryDirectory] sim_*]]]
    set vectors [expr {1 << [llength $inputs]}]
    set lines [list "module bench;" "  reg \[[expr {[llength $inputs] - 1}]:0\] v;" "  wire [join $inputs {, }], Y;"]
    if {[dict size [dict get $state wires]]} {
        lappend lines "  wire [join [dict keys [dict get $state wires]] {, }];"
    }
    foreach input $inputs index [::asxcap::verilog::range [llength $inputs]] {
        lappend lines "  assign $input = v\[$index\];"
    }
    lappend lines {*}[lmap line [dict get $state lines] {string cat "  " $line}]
    lappend lines "  integer i;" "  initial begin" "    for (i = 0; i < $vectors; i = i + 1) begin" \
        "      v = i; #1 \$display(\"%0d %b\", i, Y);" "    end" "  end" "endmodule"
    ::asxcap::write_file [file join $folder bench.v] "[join $lines \n]\n"
    exec iverilog -o [file join $folder bench.vvp] [file join $folder bench.v]
    set misses 0
    foreach line [split [string trim [exec vvp -n [file join $folder bench.vvp]]] \n] {
        lassign $line vector output
        set values [dict create]
        foreach input $inputs index [::asxcap::verilog::range [llength $inputs]] {
            dict set values $input [expr {($vector >> $index) & 1}]
        }
        if {$output ne [::asxcap::kit::evaluate $reference $values]} {
            incr misses
        }
    }
    return $misses
}

test primitives-six {the primitives of the six cells' functions agree with the functions at every input vector} -body {
    list [simulate !A {A}] [simulate A {A}] [simulate !(A&B) {A B}] [simulate !((A1&A2)|B1) {A1 A2 B1}] \
        [simulate (A0&!S)|(A1&S) {A0 A1 S}] [simulate A^B {A B}]
} -result {0 0 0 0 0 0}

test primitives-catch {the comparison counts the vectors where primitives and function differ} -body {
    # a21oi's primitives against the function with its and written as or
    simulate !((A1&A2)|B1) {A1 A2 B1} !((A1|A2)|B1)
} -result 2

cleanupTests
