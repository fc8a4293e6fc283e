# ----------------------------------------------------------------------
# step_edge.test
# Figures of the step edge study on made-up waves
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches studies step_edge.tcl]
set cases  [file join $root tests cases]
set work   [file join $root build tests step_edge]
source $script

file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc close_to {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return $value
}

# Exit code and output of one script run
proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            set code $error
        }
    }
    return [list $code $output]
}

# Rows of time, Iout, V(IN), V(SRC) and V(X): Iout at 1 nA until the
# edge at 1 us, then the given Iout values after it, with SRC and IN at
# their levels plus the given rises, every 10 ns
proc rows {before after {src_rises {}} {in_rises {}}} {
    set rows {}
    foreach {time value} $before {
        lappend rows [list $time $value 2.2 1.5 0.6]
    }
    set k 1
    foreach value $after {
        set src [expr {1.5 + ([llength $src_rises] >= $k ? [lindex $src_rises $k-1] : 0.0)}]
        set in  [expr {2.2 + ([llength $in_rises] >= $k ? [lindex $in_rises $k-1] : 0.0)}]
        lappend rows [list [expr {1e-6 + 1e-8 * $k}] $value $in $src 0.6]
        incr k
    }
    return $rows
}

set flat {0 1e-9 0.5e-6 1e-9 1e-6 1e-9}

# ----------------------------------------------------------------------
# Hand-calculated point
# ----------------------------------------------------------------------

# A step from 1 nA to 2 nA whose output falls to 0.9 nA 30 ns after the
# edge, below 0.95 nA from 30 ns to 50 ns and below 1 nA until 60 ns,
# while SRC rises by 1 mV and IN by 2 mV. At 27 C, U_T = 25.865 mV, so
# the source unit of a string of three falls by
# 3 x 1 nA x (1 - exp(-1 / 25.865)) = 0.113774 nA.
set point [step_edge::figures \
    [rows $flat {0.99e-9 0.96e-9 0.9e-9 0.93e-9 0.94e-9 0.99e-9 1.02e-9 2e-9} \
        {0.5e-3 1e-3 0.8e-3} {1e-3 1.5e-3 2e-3 1e-3}] {} 1e-9 2e-9 1e-6 27]

test hand-dip {the dip is 0.1 nA, 30 ns after the edge} -body {
    list [close_to [dict get $point dip] 1e-10 1e-9] [close_to [dict get $point dip_at] 3e-8 1e-9]
} -result {ok ok}

test hand-width {the dip lasts 20 ns at half depth and ends at 60 ns} -body {
    list [close_to [dict get $point width] 2e-8 1e-9] [close_to [dict get $point back] 6e-8 1e-9]
} -result {ok ok}

test hand-moves {SRC rises by 1 mV at 20 ns, IN by 2 mV at 30 ns} -body {
    list [close_to [dict get $point src_move] 1e-3 1e-9] [close_to [dict get $point src_at] 2e-8 1e-9] \
        [close_to [dict get $point in_move] 2e-3 1e-9] [close_to [dict get $point in_at] 3e-8 1e-9]
} -result {ok ok ok ok}

test hand-source {the weak-inversion source unit falls by 0.113774 nA} -body {
    close_to [dict get $point hand] 1.13774e-10 1e-5
} -result ok

test hand-hot {at 125 C, U_T = 34.310 mV and the source unit falls by 0.086176 nA} -body {
    set hot [step_edge::figures [rows $flat {0.9e-9 2e-9} {1e-3}] {} 1e-9 2e-9 1e-6 125]
    close_to [dict get $hot hand] 8.6176e-11 1e-5
} -result ok

test hand-down {a step down counts a rise of the output and a fall of SRC} -body {
    set down [step_edge::figures [rows $flat {1.01e-9 1.02e-9 0.99e-9 0.5e-9} {-0.5e-3 -1e-3}] {} \
        1e-9 0.5e-9 1e-6 27]
    list [close_to [dict get $down dip] 2e-11 1e-9] [close_to [dict get $down dip_at] 2e-8 1e-9] \
        [close_to [dict get $down src_move] 1e-3 1e-9] [close_to [dict get $down hand] 1.18259e-10 1e-5]
} -result {ok ok ok ok}

test no-dip {an output that only rises has no dip, time, width or end} -body {
    set rising [step_edge::figures [rows $flat {1.1e-9 1.5e-9 2e-9}] {} 1e-9 2e-9 1e-6 27]
    list [dict get $rising dip] [dict get $rising dip_at] [dict get $rising width] [dict get $rising back]
} -result {0.0 none none none}

# ----------------------------------------------------------------------
# Greatest moves, in both orders
# ----------------------------------------------------------------------

test dip-deeper-first {the deeper of two dips counts when it comes first} -body {
    set figures [step_edge::figures [rows $flat {0.9e-9 1.1e-9 0.95e-9 2e-9}] {} 1e-9 2e-9 1e-6 27]
    list [close_to [dict get $figures dip] 1e-10 1e-9] [close_to [dict get $figures dip_at] 1e-8 1e-9]
} -result {ok ok}

test dip-deeper-second {the deeper of two dips counts when it comes second} -body {
    set figures [step_edge::figures [rows $flat {0.95e-9 1.1e-9 0.9e-9 2e-9}] {} 1e-9 2e-9 1e-6 27]
    list [close_to [dict get $figures dip] 1e-10 1e-9] [close_to [dict get $figures dip_at] 3e-8 1e-9]
} -result {ok ok}

test release-larger-first {the larger release swing counts when it comes first} -body {
    set figures [step_edge::figures [rows {0 1e-9 0.3e-6 1.05e-9 0.6e-6 0.97e-9 1e-6 1e-9} {2e-9}] {} \
        1e-9 2e-9 1e-6 27]
    list [close_to [dict get $figures release] 5e-11 1e-9] [close_to [dict get $figures release_at] 3e-7 1e-9]
} -result {ok ok}

test release-larger-second {the larger release swing counts when it comes second} -body {
    set figures [step_edge::figures [rows {0 1e-9 0.3e-6 0.97e-9 0.6e-6 1.05e-9 1e-6 1e-9} {2e-9}] {} \
        1e-9 2e-9 1e-6 27]
    list [close_to [dict get $figures release] 5e-11 1e-9] [close_to [dict get $figures release_at] 6e-7 1e-9]
} -result {ok ok}

# ----------------------------------------------------------------------
# Least dip
# ----------------------------------------------------------------------

test least-past {a dip just deeper than 1e-4 of the step has a time, width and end} -body {
    set figures [step_edge::figures [rows $flat {0.999899e-9 2e-9}] {} 1e-9 2e-9 1e-6 27]
    list [close_to [dict get $figures dip_at] 1e-8 1e-9] [dict get $figures width] \
        [close_to [dict get $figures back] 1e-8 1e-9]
} -result {ok 0.0 ok}

test least-short {a dip just shallower than 1e-4 of the step has none} -body {
    set figures [step_edge::figures [rows $flat {0.999901e-9 2e-9}] {} 1e-9 2e-9 1e-6 27]
    list [dict get $figures dip_at] [dict get $figures width] [dict get $figures back]
} -result {none none none}

# ----------------------------------------------------------------------
# String currents
# ----------------------------------------------------------------------

test strings-dips {the dips of M2's drain and source ends} -body {
    set edge [rows $flat {0.9e-9 2e-9}]
    set strings [lmap row $edge {list [lindex $row 0] [lindex $row 1] [lindex $row 1]}]
    lset strings 3 1 0.95e-9
    lset strings 3 2 0.7e-9
    set figures [step_edge::figures $edge $strings 1e-9 2e-9 1e-6 27]
    list [close_to [dict get $figures drain_dip] 5e-11 1e-9] [close_to [dict get $figures source_dip] 3e-10 1e-9]
} -result {ok ok}

test strings-count {string currents of another length are an error} -body {
    set edge [rows $flat {0.9e-9 2e-9}]
    set strings [lmap row [lrange $edge 0 end-1] {list [lindex $row 0] 1e-9 1e-9}]
    step_edge::figures $edge $strings 1e-9 2e-9 1e-6 27
} -returnCodes error -match glob -result "*string currents hold 4 rows, not 5*"

test strings-time {string currents on other times are an error} -body {
    set edge [rows $flat {0.9e-9 2e-9}]
    set strings [lmap row $edge {list [lindex $row 0] 1e-9 1e-9}]
    lset strings 4 0 3e-6
    step_edge::figures $edge $strings 1e-9 2e-9 1e-6 27
} -returnCodes error -match glob -result "*differ in time*"

# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

test edge-none-before {a wave that starts after the edge is an error} -body {
    step_edge::figures {{1.1e-6 1e-9 2.2 1.5 0.6} {1.2e-6 2e-9 2.2 1.5 0.6}} {} 1e-9 2e-9 1e-6 27
} -returnCodes error -match glob -result "*no row at or before the edge*"

test edge-none-after {a wave that ends at the edge is an error} -body {
    step_edge::figures {{0 1e-9 2.2 1.5 0.6} {1e-6 1e-9 2.2 1.5 0.6}} {} 1e-9 2e-9 1e-6 27
} -returnCodes error -match glob -result "*no row after the edge*"

test step-flat {a step of no height is an error} -body {
    step_edge::figures [rows $flat {1e-9}] {} 1e-9 1e-9 1e-6 27
} -returnCodes error -match glob -result "*has no height*"

test wave-good {a wave file of five columns is read} -body {
    set rows [step_edge::wave [file join $cases step_edge_good.txt] 5]
    list [llength $rows] [lindex $rows 2 1]
} -result {4 9.000000000000e-10}

test wave-missing {a missing wave file is an error} -body {
    step_edge::wave [file join $work nowhere.txt] 5
} -returnCodes error -match glob -result "*no data file*"

test wave-garbled {a wave file with nan is an error} -body {
    step_edge::wave [file join $cases step_edge_garbled.txt] 5
} -returnCodes error -match glob -result "*garbled line*"

test wave-short-row {a wave file with a short row is an error} -body {
    step_edge::wave [file join $cases step_edge_short_row.txt] 5
} -returnCodes error -match glob -result "*garbled line*"

test wave-backwards {a wave file whose time repeats is an error} -body {
    step_edge::wave [file join $cases step_edge_backwards.txt] 5
} -returnCodes error -match glob -result "*does not increase*"

test measure-no-strings {a schematic run without its string currents is an error} -body {
    set folder [file join $work no_strings]
    file mkdir $folder
    file copy -force [file join $cases step_edge_good.txt] [file join $folder edge.txt]
    set handle [open [file join $folder point.spice] w]
    puts $handle [lindex [step_edge::point_lines tt $step_edge::schematic 1e-9 2e-9 3e-6 1] end]
    close $handle
    step_edge::measure $folder 1e-9 2e-9 27
} -returnCodes error -match glob -result "*no data file*strings.txt*"

# ----------------------------------------------------------------------
# Points and the deck
# ----------------------------------------------------------------------

test point-schematic {a schematic point names the corner's models and asks for the strings} -body {
    set lines [step_edge::point_lines ss_hot $step_edge::schematic 1e-9 2e-9 3e-6 1]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 4] [lindex $lines 5]
} -result {{.lib cornerMOShv.lib mos_ss} {.lib cornerCAP.lib cap_wcs} {.temp 125} {.param i1=1e-09 i2=2e-09 span=3e-06 exact=1 strings=1}}

test point-other {another netlist gets no string currents} -body {
    lindex [step_edge::point_lines ff_cold [file join $cases step_ideal.spice] 1e-9 2e-9 3e-6 0] end
} -result {.param i1=1e-09 i2=2e-09 span=3e-06 exact=0 strings=0}

test point-corner {an unknown corner is an error} -body {
    step_edge::point_lines nokit_hot $step_edge::schematic 1e-9 2e-9 3e-6 1
} -returnCodes error -match glob -result "*unknown corner 'nokit_hot'*"

test deck-lines {the deck includes its point and writes the columns that are read} -body {
    set handle [open $step_edge::deck]
    set text [read $handle]
    close $handle
    list [regexp -all -line {^\.include point\.spice$} $text] \
        [regexp -all -line {^wrdata edge\.txt iout v\(in\) v\(xdut\.src\) v\(xdut\.x\)$} $text] \
        [regexp -all -line {^\s+wrdata strings\.txt drain_end source_end$} $text]
} -result {1 1 1}

test sets-overshoot {the overshoot set holds the 19 currents of the overshoot row, each doubled} -body {
    set steps [dict get [step_edge::steps overshoot] steps]
    list [expr {[llength $steps] / 2}] [lindex $steps 0] [lindex $steps end] \
        [llength [lmap {first second} $steps {if {abs($second - 2 * $first) > 1e-6 * $first} {list $first} else continue}]]
} -result {19 10e-12 20e-6 0}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

test command-set {an unknown set fails with exit code 2} -body {
    run --set nothing
} -match glob -result {2 {*unknown set 'nothing'*}}

test command-holds {an unknown kind of hold fails with exit code 2} -body {
    run --holds loose
} -match glob -result {2 {*holds 'loose' is neither exact nor bench*}}

test command-netlist {a missing netlist fails with exit code 2} -body {
    run --netlist [file join $work nowhere.spice]
} -match glob -result {2 {*no netlist*}}

test command-corner {an unknown corner fails with exit code 2 before any run} -body {
    list {*}[run --corners tt,nokit_hot --folder [file join $work command]] \
        [file exists [file join $work command]]
} -match glob -result {2 {*unknown corner 'nokit_hot'*} 0}

test command-odd {an option without its value fails with exit code 2} -body {
    run --set
} -match glob -result {2 {*usage*}}

cleanupTests
