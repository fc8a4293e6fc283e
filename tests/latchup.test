# ----------------------------------------------------------------------
# latchup.test
# Tests of the latch-up tie distance check
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

# ----------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build tests latchup]
set mag     [file join $root build mag]
set check   [file join $root checks latchup.py]
set drawing [file join $root tests cases latchup_layouts.py]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}

set layouts {
    inside_limit past_limit far_first far_second bare_tie strip_only
    well_tie_only well_only well_far straddling corner between placed no_cell
    block_tie half_near half_far half_inside block_only block_strip no_activ
}

set cells {mirror_pair mirror_pair_p guard_ring}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Runs a command and returns its exit code and its output.
# A failing exec appends its own note to the output, which is removed.
proc run_command {args} {
    set status [catch {exec {*}$args 2>@1} output options]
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

proc run {script args} {
    return [run_command $::python $script {*}$args]
}

proc layout {name} {
    return [file join $::work $name.gds]
}

proc real {name} {
    return [file join $::mag $name.gds]
}

proc last_line {text} {
    return [lindex [split [string trim $text] \n] end]
}

# Exit code and last line of one check run
proc verdict {args} {
    lassign [run $::check {*}$args] code text
    return [list $code [last_line $text]]
}

# Exit code and every distance and box of a failing last line, in order
proc failures {args} {
    lassign [run $::check {*}$args] code text
    set line [last_line $text]
    set found {}
    if {[regexp {^latchup: FAIL worst (.*)$} $line match listed]} {
        foreach {match distance box} [regexp -all -inline \
                {([0-9.]+) um at \(([^)]*)\) um} $listed] {
            lappend found $distance [split [string map {; ,} $box] ,]
        }
    }
    return [list $code $found]
}

# Exit code, an error line, a pass line
proc refusal {args} {
    lassign [run $::check {*}$args] code text
    list $code \
        [regexp -line {^latchup: ERROR } $text] \
        [regexp -line {^latchup: PASS} $text]
}

# Reported worst distance against a hand figure, to 0.01 um
proc worst_agrees {expected args} {
    lassign [run $::check {*}$args] code text
    set line [last_line $text]
    if {![regexp {^latchup: (?:PASS \(worst|FAIL worst) ([0-9.]+) um} $line match worst]} {
        return "no worst distance in: $line"
    }
    if {abs($worst - $expected) > 0.01} {
        return "reported $worst"
    }
    return ok
}

# Reported values against hand figures, to 0.01 um
proc numbers_agree {expected reported} {
    if {[llength $reported] != [llength $expected]} {
        return "reported $reported"
    }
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

set garbled [file join $work garbled.gds]
set channel [open $garbled w]
puts $channel "This is a text file and no GDS stream."
close $channel

test latchup-1.1 {drawing script writes every layout} -body {
    set missing {}
    foreach name $layouts {
        if {![file isfile [layout $name]]} {
            lappend missing $name
        }
    }
    list $drawn $missing
} -result {0 {}}

# ----------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------

test latchup-2.1 {strip end 19.9 um from its tie passes} -body {
    verdict [layout inside_limit]
} -result {0 {latchup: PASS (worst 19.90 um of 20 um)}}

test latchup-2.2 {strip end 20.1 um from its tie fails} -body {
    verdict [layout past_limit]
} -result {1 {latchup: FAIL worst 20.10 um at (1.000,0.000;20.100,1.000) um}}

test latchup-2.3 {part of a strip outside NWell is judged alone} -body {
    verdict [layout straddling]
} -result {0 {latchup: PASS (worst 15.00 um of 20 um)}}

# PWell:block covers the right half of the tie, from x = -0.3 um, so
# the strip end is measured from there and not from x = 0.
test latchup-2.4 {strip end 19.9 um from the unblocked half of its tie passes} -body {
    verdict [layout half_near]
} -result {0 {latchup: PASS (worst 19.90 um of 20 um)}}

test latchup-2.5 {strip end 20.1 um from the unblocked half of its tie fails} -body {
    verdict [layout half_far]
} -result {1 {latchup: FAIL worst 20.10 um at (1.000,0.000;19.800,1.000) um}}

test latchup-2.6 {part of a strip outside PWell:block is judged alone} -body {
    verdict [layout block_strip]
} -result {0 {latchup: PASS (worst 15.00 um of 20 um)}}

# ----------------------------------------------------------------------
# Two far strips
# ----------------------------------------------------------------------

test latchup-3.1 {far strip drawn first is named worst} -body {
    lassign [failures [layout far_first]] code found
    list $code [lindex $found 0] \
        [numbers_agree {1.00 0.00 27.00 1.00} [lindex $found 1]] \
        [lindex $found 2] \
        [numbers_agree {1.00 6.00 23.00 7.00} [lindex $found 3]]
} -result {1 27.00 ok 23.00 ok}

test latchup-3.2 {far strip drawn second is named worst} -body {
    lassign [failures [layout far_second]] code found
    list $code [lindex $found 0] \
        [numbers_agree {1.00 6.00 27.00 7.00} [lindex $found 1]] \
        [lindex $found 2] \
        [numbers_agree {1.00 0.00 23.00 1.00} [lindex $found 3]]
} -result {1 27.00 ok 23.00 ok}

# ----------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------

test latchup-4.1 {P+ Activ without Cont is no tie} -body {
    lassign [run $::check [layout bare_tie]] code text
    list $code \
        [regexp -line {^P\+ Activ \([^)]*\) um without Cont, no tie$} $text] \
        [last_line $text]
} -result {1 1 {latchup: FAIL no substrate tie for N+ area at (1.000,0.000;5.000,1.000) um}}

test latchup-4.2 {N+ strip without any tie fails} -body {
    verdict [layout strip_only]
} -result {1 {latchup: FAIL no substrate tie for N+ area at (0.000,0.000;5.000,1.000) um}}

test latchup-4.3 {contacted P+ Activ inside NWell is no tie} -body {
    verdict [layout well_tie_only]
} -result {1 {latchup: FAIL no substrate tie for N+ area at (1.000,0.000;5.000,1.000) um}}

test latchup-4.4 {contacted P+ Activ inside PWell:block is no tie} -body {
    lassign [run $::check [layout block_tie]] code text
    list $code \
        [regexp -line {^P\+ Activ \(-0\.500,0\.000;0\.000,1\.000\) um in PWell:block, no tie$} $text] \
        [last_line $text]
} -result {1 1 {latchup: FAIL no substrate tie for N+ area at (0.200,0.000;10.000,1.000) um}}

test latchup-4.5 {tie contacted only inside PWell:block is no tie} -body {
    lassign [run $::check [layout half_inside]] code text
    list $code \
        [regexp -line {^P\+ Activ \(-0\.600,-1\.000;-0\.300,2\.000\) um without Cont, no tie$} $text] \
        [last_line $text]
} -result {1 1 {latchup: FAIL no substrate tie for N+ area at (1.000,0.000;5.000,1.000) um}}

# ----------------------------------------------------------------------
# NWell and PWell:block
# ----------------------------------------------------------------------

test latchup-5.1 {N+ inside NWell alone is nothing to measure} -body {
    verdict [layout well_only]
} -result {0 {latchup: PASS (no N+ area outside NWell)}}

test latchup-5.2 {far N+ inside NWell is ignored} -body {
    verdict [layout well_far]
} -result {0 {latchup: PASS (worst 5.00 um of 20 um)}}

test latchup-5.3 {N+ inside PWell:block alone is nothing to measure} -body {
    lassign [run $::check [layout block_only]] code text
    list $code \
        [regexp -line {^N\+ Activ \(0\.000,0\.000;5\.000,1\.000\) um in PWell:block, not judged$} $text] \
        [last_line $text]
} -result {0 1 {latchup: PASS (no N+ area outside NWell and PWell:block)}}

# ----------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------

# The tie corner nearest the strip is at the origin and the far strip
# corner at (17, 4) um, so the worst is sqrt(17^2 + 4^2) = 17.46 um.
test latchup-6.1 {worst to a tie corner matches the hand figure} -body {
    worst_agrees [expr {hypot(17.0, 4.0)}] [layout corner]
} -result ok

# Ties end the strip at x = 0 and x = 44 um, so its worst point lies
# halfway along its edge, 22 um from both.
test latchup-6.2 {worst between two ties matches the hand figure} -body {
    list [lindex [verdict [layout between]] 0] [worst_agrees 22.0 [layout between]]
} -result {1 ok}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

# The strip cell is placed at (1, 3) um, so its far end is 11 um
# from the tie drawn in the top cell.
test latchup-7.1 {placed strip is judged flattened} -body {
    verdict [layout placed] --cell PLACED
} -result {0 {latchup: PASS (worst 11.00 um of 20 um)}}

test latchup-7.2 {second top cell is judged by name} -body {
    verdict [layout placed] --cell OTHER
} -result {1 {latchup: FAIL no substrate tie for N+ area at (0.000,0.000;5.000,1.000) um}}

test latchup-7.3 {two top cells without a name is an error} -body {
    refusal [layout placed]
} -result {2 1 0}

test latchup-7.4 {unknown cell is an error} -body {
    refusal [layout inside_limit] --cell ABSENT
} -result {2 1 0}

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

test latchup-8.1 {missing file is an error} -body {
    refusal [file join $work absent.gds]
} -result {2 1 0}

test latchup-8.2 {garbled file is an error} -body {
    refusal $garbled
} -result {2 1 0}

test latchup-8.3 {layout without a top cell is an error} -body {
    refusal [layout no_cell]
} -result {2 1 0}

test latchup-8.4 {missing argument is an error} -body {
    refusal
} -result {2 1 0}

test latchup-8.5 {layout without Activ is nothing to judge} -body {
    verdict [layout no_activ]
} -result {1 {latchup: FAIL no diffusion to judge}}

# ----------------------------------------------------------------------
# Real layouts
# ----------------------------------------------------------------------

# Layouts are made only when one is missing, and a failing make leaves
# the files missing, so the tests below fail rather than skip.
set absent {}
foreach cell $cells {
    if {![file isfile [real $cell]]} {
        lappend absent $cell
    }
}
if {[llength $absent]} {
    lassign [run_command make -C $root layouts] made making_output
    if {$made != 0} {
        puts "make layouts failed:\n$making_output"
    }
}

test latchup-9.1 {NMOS mirror pair in its p+ ring passes} -body {
    lassign [verdict [real mirror_pair] --cell mirror_pair] code line
    list $code [regexp {^latchup: PASS \(worst [0-9]+\.[0-9]{2} um of 20 um\)$} $line]
} -result {0 1}

test latchup-9.2 {PMOS mirror pair has no N+ outside NWell} -body {
    verdict [real mirror_pair_p] --cell mirror_pair_p
} -result {0 {latchup: PASS (no N+ area outside NWell)}}

test latchup-9.3 {lone guard ring has no N+ area} -body {
    verdict [real guard_ring] --cell guard_ring
} -result {0 {latchup: PASS (no N+ area outside NWell)}}

# ----------------------------------------------------------------------
# Large unit arrays
# ----------------------------------------------------------------------

# The unit_array generator ties its array only in the ring around it, so
# an array whose middle lies more than 20 um from the ring leaves its
# N+ too far from a tie. The largest NMOS call of the default units is
# expected to pass; it does not (listed miss arnix:miss:unit-array-inner-ties
# in signoff/pending, since the generator draws no tie inside the array).
proc drawn_array {name params} {
    global root work
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [file join $work $name]
    file delete -force $here
    file mkdir $here
    foreach script {build.tcl write.tcl} {
        lassign [run_command env CELL=unit_array FOLDER=$here PARAMS=$params VIEW=gds \
            magic -dnull -noconsole -rcfile $magicrc [file join $root cells $script] << ""] code output
        if {$code != 0} {
            return -code error "magic $script failed: $output"
        }
    }
    return [file join $here unit_array.gds]
}

test unit-array-inner-ties {an NMOS unit_array of 16 rows and 16 columns keeps its N+ within 20 um of a tie} -body {
    lindex [verdict [drawn_array large_n {type n rows 16 columns 16}] --cell unit_array] 0
} -result 0

test unit-array-one-unit-wide {an NMOS unit_array of one 20/10 unit, whose middle lies 20.2 um from its ring, keeps its N+ within 20 um of a tie} -body {
    lindex [verdict [drawn_array one_wide {type n w 20 l 10 rows 1 columns 1}] --cell unit_array] 0
} -result 0

cleanupTests
