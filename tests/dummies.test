# ----------------------------------------------------------------------
# dummies.test
# Tests of the dummy device check
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

# ----------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build tests dummies]
set check   [file join $root checks dummies.py]
set drawing [file join $root tests cases dummy_rows.py]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}

set orientations {r0 r90 r180 r270 m0 m45 m90 m135}

set layouts {
    all_dummies left_missing right_missing top_missing via_metal2 via_metal4
    via_open floating_side single_dummy single_device no_rows placed no_cell
    signal_sides signal_open rail_source
    loop u_dummies u_lower_inner u_upper_inner h_lower_outer h_upper_outer
}
foreach orientation $orientations {
    lappend layouts l_row_$orientation l_missing_$orientation
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Exit code and output of one script run
# A failing exec appends its own note to the output, so it is removed.
proc run {script args} {
    set status [catch {exec $::python $script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            set code -1
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc layout {name} {
    return [file join $::work $name.gds]
}

proc last_line {text} {
    return [lindex [split [string trim $text] \n] end]
}

# Exit code and last line of one check run
proc verdict {args} {
    lassign [run $::check {*}$args] code text
    return [list $code [last_line $text]]
}

# Exit code and the failing ends of every failing row
proc failures {args} {
    lassign [run $::check {*}$args] code text
    set ends {}
    foreach {match end} [regexp -all -inline -line \
            {^dummies: FAIL row \([^)]*\) um, (.*) ends? (?:is|are) not} $text] {
        lappend ends $end
    }
    return [list $code $ends [last_line $text]]
}

# Exit code, the named end gates and the last line of one check run
proc end_gates {args} {
    lassign [run $::check {*}$args] code text
    set centres {}
    foreach {match centre} [regexp -all -inline -line \
            {^dummies: FAIL end gate at (\([^)]*\)) um is not a dummy$} $text] {
        lappend centres $centre
    }
    return [list $code $centres [last_line $text]]
}

# Exit code, an error line, a pass line
proc refusal {args} {
    lassign [run $::check {*}$args] code text
    list $code \
        [regexp -line {^dummies: ERROR } $text] \
        [regexp -line {^dummies: PASS} $text]
}

# Reported box of the first failing row against a hand figure
proc box_agrees {expected args} {
    lassign [run $::check {*}$args] code text
    if {![regexp -line {^dummies: FAIL row \(([^)]*)\) um} $text match box]} {
        return "no failing row reported"
    }
    set reported [split [string map {; ,} $box] ,]
    foreach value $reported figure $expected {
        if {![string is double -strict $value] || abs($value - $figure) > 0.01} {
            return "reported $reported"
        }
    }
    return ok
}

# ----------------------------------------------------------------------
# Test layouts
# ----------------------------------------------------------------------

file delete -force $work
file mkdir $work
lassign [run $drawing $work] drawn drawing_output
testConstraint drawn [expr {$drawn == 0}]

set garbled [file join $work garbled.gds]
set channel [open $garbled w]
puts $channel "This is a text file and no GDS stream."
close $channel

test dummies-1.1 {drawing script writes every layout} -body {
    set missing {}
    foreach name $layouts {
        if {![file isfile [layout $name]]} {
            lappend missing $name
        }
    }
    list $drawn $missing
} -result {0 {}}

# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

test dummies-2.1 {dummies at every row end pass} -constraints drawn -body {
    verdict [layout all_dummies]
} -result {0 {dummies: PASS (2 rows)}}

test dummies-2.2 {missing left dummy fails} -constraints drawn -body {
    failures [layout left_missing]
} -result {1 left {dummies: FAIL (1 of 2 rows)}}

test dummies-2.3 {missing right dummy fails} -constraints drawn -body {
    failures [layout right_missing]
} -result {1 right {dummies: FAIL (1 of 2 rows)}}

test dummies-2.4 {missing top dummy of a vertical row fails} -constraints drawn -body {
    failures [layout top_missing]
} -result {1 top {dummies: FAIL (1 of 2 rows)}}

test dummies-2.5 {dummy tied through Metal2 passes} -constraints drawn -body {
    verdict [layout via_metal2]
} -result {0 {dummies: PASS (2 rows)}}

test dummies-2.6 {dummy tied through Metal4 passes} -constraints drawn -body {
    verdict [layout via_metal4]
} -result {0 {dummies: PASS (2 rows)}}

test dummies-2.7 {dummy with an open via fails} -constraints drawn -body {
    failures [layout via_open]
} -result {1 right {dummies: FAIL (1 of 2 rows)}}

test dummies-2.8 {dummy with a floating outer side fails} -constraints drawn -body {
    failures [layout floating_side]
} -result {1 left {dummies: FAIL (1 of 2 rows)}}

test dummies-2.9 {single dummy gate passes} -constraints drawn -body {
    verdict [layout single_dummy]
} -result {0 {dummies: PASS (1 rows)}}

test dummies-2.10 {single active gate fails at both ends} -constraints drawn -body {
    failures [layout single_device]
} -result {1 {{left and right}} {dummies: FAIL (1 of 1 rows)}}

test dummies-2.12 {dummies with the gate on the rail and both sides on the drain net pass} -constraints drawn -body {
    verdict [layout signal_sides]
} -result {0 {dummies: PASS (1 rows)}}

test dummies-2.13 {a gate on the rail with its two sides on two nets is no dummy} -constraints drawn -body {
    failures [layout signal_open]
} -result {1 right {dummies: FAIL (1 of 1 rows)}}

test dummies-2.14 {an end device from the rail to another net is no dummy} -constraints drawn -body {
    failures [layout rail_source]
} -result {1 {{left and right}} {dummies: FAIL (1 of 1 rows)}}

test dummies-2.11 {tie ring alone is nothing to judge} -constraints drawn -body {
    lassign [verdict [layout no_rows]] code line
    list $code [string match "dummies: FAIL no diffusion row*" $line]
} -result {1 1}

# ----------------------------------------------------------------------
# Placed cells
# ----------------------------------------------------------------------

test dummies-3.1 {good placements pass} -constraints drawn -body {
    verdict [layout placed] --cell GOOD
} -result {0 {dummies: PASS (2 rows)}}

test dummies-3.2 {bad placement fails} -constraints drawn -body {
    failures [layout placed] --cell BAD
} -result {1 left {dummies: FAIL (1 of 1 rows)}}

test dummies-3.3 {whole top cell fails} -constraints drawn -body {
    failures [layout placed]
} -result {1 left {dummies: FAIL (1 of 3 rows)}}

test dummies-3.4 {unknown cell is an error} -constraints drawn -body {
    refusal [layout placed] --cell ABSENT
} -result {2 1 0}

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

test dummies-4.1 {missing file is an error} -body {
    refusal [file join $work absent.gds]
} -result {2 1 0}

test dummies-4.2 {garbled file is an error} -body {
    refusal $garbled
} -result {2 1 0}

test dummies-4.3 {layout without a top cell is an error} -constraints drawn -body {
    refusal [layout no_cell]
} -result {2 1 0}

test dummies-4.4 {missing argument is an error} -body {
    refusal
} -result {2 1 0}

# ----------------------------------------------------------------------
# Reported boxes
# ----------------------------------------------------------------------

# The row is seven diffusion gaps of 0.48 um and six gates of 0.13 um,
# so the drawn Activ spans 4.14 um by 1.00 um from its origin.
test dummies-5.1 {box of a failing row matches the drawing} -constraints drawn -body {
    box_agrees {0.00 0.00 4.14 1.00} [layout left_missing]
} -result ok

test dummies-5.2 {box of a failing placement is in top coordinates} -constraints drawn -body {
    box_agrees {10.00 8.00 14.14 9.00} [layout placed] --cell BAD
} -result ok

# ----------------------------------------------------------------------
# Bent and strapped rows
# ----------------------------------------------------------------------

# The corner of the L is a bend of one row and no end of it, so only the
# far gates of the two legs must be dummies, whichever way the L is turned.
test dummies-6.1 {L row passes in all eight orientations} -constraints drawn -body {
    set differing {}
    foreach orientation $orientations {
        set result [verdict [layout l_row_$orientation]]
        if {$result ne {0 {dummies: PASS (1 rows)}}} {
            lappend differing $orientation $result
        }
    }
    set differing
} -result {}

# The far gate of the vertical leg sits at (6.5,6.0) um before turning.
test dummies-6.2 {L row without its far dummy fails in all eight orientations} -constraints drawn -body {
    set expected {
        r0   (6.500,6.000)   r90  (-6.000,6.500)  r180 (-6.500,-6.000) r270 (6.000,-6.500)
        m0   (6.500,-6.000)  m45  (6.000,6.500)   m90  (-6.500,6.000)  m135 (-6.000,-6.500)
    }
    set differing {}
    foreach orientation $orientations {
        set result [end_gates [layout l_missing_$orientation]]
        set wanted [list 1 [list [dict get $expected $orientation]] {dummies: FAIL (1 of 1 rows)}]
        if {$result ne $wanted} {
            lappend differing $orientation $result
        }
    }
    set differing
} -result {}

test dummies-6.3 {U rows fail at the inner end of the lower row} -constraints drawn -body {
    end_gates [layout u_lower_inner]
} -result {1 (0.545,0.500) {dummies: FAIL (1 of 2 rows)}}

test dummies-6.4 {U rows fail at the inner end of the upper row} -constraints drawn -body {
    end_gates [layout u_upper_inner]
} -result {1 (0.545,3.500) {dummies: FAIL (1 of 2 rows)}}

test dummies-6.5 {H rows fail at the outer end of the lower row} -constraints drawn -body {
    end_gates [layout h_lower_outer]
} -result {1 (3.595,0.500) {dummies: FAIL (1 of 2 rows)}}

test dummies-6.6 {H rows fail at the outer end of the upper row} -constraints drawn -body {
    end_gates [layout h_upper_outer]
} -result {1 (3.595,3.500) {dummies: FAIL (1 of 2 rows)}}

test dummies-6.7 {U rows with every dummy pass} -constraints drawn -body {
    verdict [layout u_dummies]
} -result {0 {dummies: PASS (2 rows)}}

test dummies-6.8 {closed loop of gates without ends fails} -constraints drawn -body {
    lassign [run $check [layout loop]] code text
    list $code [regexp -line {^dummies: FAIL row \(0\.000,0\.000;6\.000,6\.000\) um is closed} $text] \
        [last_line $text]
} -result {1 1 {dummies: FAIL (1 of 1 rows)}}

cleanupTests
