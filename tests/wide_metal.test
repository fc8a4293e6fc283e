# ----------------------------------------------------------------------
# wide_metal.test
# Tests of the wide-metal space check
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

# ----------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build tests wide_metal]
set mag     [file join $root build mag]
set check   [file join $root checks wide_metal.py]
set drawing [file join $root tests cases wide_metal_layouts.py]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}

set layouts {
    m1_wide_021 m1_wide_022 m1_limit_019 m1_above_021 m1_run_100 m1_run_110
    m1_both_021 m1_merged_021 m1_notch_021 layers_apart
    m1_stepped m1_steps_101 m1_steps_100 m1_steps_near_top m1_steps_left m1_steps_left_100
    m1_steps_drawn_first m1_steps_apart m1_stepped_line m2_steps_101 m2_steps_100
    m2_wide_023 m2_wide_024 m2_limit_023 m3_wide_023 m3_wide_024 m3_limit_023
    m4_wide_023 m4_wide_024 m4_limit_023 m5_wide_023 m5_wide_024 m5_limit_023
    m1_big_059 m1_big_060 m1_big_short_059 m1_big_short_021 m1_big_limit_059
    m3_big_059 m1_big_steps_1001 m1_big_steps_1000 m1_big_steps_width tm2_wide_49 tm2_wide_50 tm2_short_49
    order_first order_second order_layers placed two_tops no_metal no_cell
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

# Layer, rule, space and box of every reported violation, in order
proc violations {text} {
    set found {}
    foreach {match layer rule space box} [regexp -all -inline -line \
            {^wide_metal: FAIL (\S+) (\S+) space ([0-9.]+) um .* at \(([^)]*)\) um$} $text] {
        lappend found [list $layer $rule $space [split [string map {; ,} $box] ,]]
    }
    return $found
}

# Exit code and last line of one check run
proc verdict {args} {
    lassign [run $::check {*}$args] code text
    return [list $code [last_line $text]]
}

# Exit code, layer and rule of every violation, last line
proc failures {args} {
    lassign [run $::check {*}$args] code text
    set rules {}
    foreach violation [violations $text] {
        lappend rules [lrange $violation 0 1]
    }
    return [list $code $rules [last_line $text]]
}

# Reported spaces in the order of the report
proc spaces {args} {
    lassign [run $::check {*}$args] code text
    set values {}
    foreach violation [violations $text] {
        lappend values [lindex $violation 2]
    }
    return $values
}

# Reported runs in the order of the report
proc runs {args} {
    lassign [run $::check {*}$args] code text
    return [regexp -all -inline -line {run [0-9.]+ um} $text]
}

# Exit code, an error line, a pass line
proc refusal {args} {
    lassign [run $::check {*}$args] code text
    list $code \
        [regexp -line {^wide_metal: ERROR } $text] \
        [regexp -line {^wide_metal: PASS} $text]
}

# Space and box of the first violation against hand figures
proc figures_agree {space box args} {
    lassign [run $::check {*}$args] code text
    set found [violations $text]
    if {![llength $found]} {
        return "no violation reported"
    }
    lassign [lindex $found 0] layer rule reported corners
    if {abs($reported - $space) > 0.005} {
        return "reported space $reported"
    }
    foreach value $corners figure $box {
        if {![string is double -strict $value] || abs($value - $figure) > 0.005} {
            return "reported box $corners"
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

test wide_metal-1.1 {drawing script writes every layout} -body {
    set missing {}
    foreach name $layouts {
        if {![file isfile [layout $name]]} {
            lappend missing $name
        }
    }
    list $drawn $missing
} -result {0 {}}

# ----------------------------------------------------------------------
# Metal1
# ----------------------------------------------------------------------

test wide_metal-2.1 {Metal1 wide line at 0.21 um fails} -constraints drawn -body {
    failures [layout m1_wide_021]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-2.2 {Metal1 wide line at 0.22 um passes} -constraints drawn -body {
    verdict [layout m1_wide_022]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-2.3 {Metal1 line of 0.30 um at 0.19 um passes} -constraints drawn -body {
    verdict [layout m1_limit_019]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-2.4 {Metal1 line of 0.305 um at 0.21 um fails} -constraints drawn -body {
    failures [layout m1_above_021]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-2.5 {Metal1 run of exactly 1.0 um passes} -constraints drawn -body {
    verdict [layout m1_run_100]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-2.6 {Metal1 run of 1.1 um fails} -constraints drawn -body {
    failures [layout m1_run_110]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-2.7 {two wide lines give one violation} -constraints drawn -body {
    failures [layout m1_both_021]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-2.8 {touching shapes merge into one wide line} -constraints drawn -body {
    failures [layout m1_merged_021]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-2.9 {notch between wide arms of one polygon fails} -constraints drawn -body {
    failures [layout m1_notch_021]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 1 shapes)}}

test wide_metal-2.10 {shapes of other layers are not neighbours} -constraints drawn -body {
    verdict [layout layers_apart]
} -result {0 {wide_metal: PASS (2 layers, 2 shapes)}}

# A neighbour in two steps of 0.6 um each faces the wide line under
# 0.22 um over 1.2 um in all.
test wide_metal-2.11 {stepped neighbour under 0.22 um over 1.2 um fails} -constraints drawn -body {
    lindex [verdict [layout m1_stepped]] 0
} -result 1

test wide_metal-2.12 {steps of 0.50 and 0.51 um under 0.22 um fail} -constraints drawn -body {
    failures [layout m1_steps_101]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-2.13 {steps of 0.50 and 0.50 um under 0.22 um pass} -constraints drawn -body {
    verdict [layout m1_steps_100]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-2.14 {steps with the nearer step second fail} -constraints drawn -body {
    failures [layout m1_steps_near_top]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-2.15 {steps left of the line over 1.01 um fail} -constraints drawn -body {
    failures [layout m1_steps_left]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-2.16 {steps left of the line over 1.00 um pass} -constraints drawn -body {
    verdict [layout m1_steps_left_100]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-2.17 {steps drawn before the line fail} -constraints drawn -body {
    failures [layout m1_steps_drawn_first]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

# Each neighbour runs 0.6 um, and runs of separate shapes do not add.
test wide_metal-2.18 {two separate neighbours of 0.6 um each pass} -constraints drawn -body {
    verdict [layout m1_steps_apart]
} -result {0 {wide_metal: PASS (1 layers, 3 shapes)}}

test wide_metal-2.19 {line drawn in steps beside a straight neighbour fails} -constraints drawn -body {
    failures [layout m1_stepped_line]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

# ----------------------------------------------------------------------
# Metal2 to Metal5
# ----------------------------------------------------------------------

set index 0
foreach number {2 3 4 5} {
    test wide_metal-3.[incr index] "Metal$number wide line at 0.23 um fails" -constraints drawn -body {
        failures [layout m${number}_wide_023]
    } -result [list 1 [list [list Metal$number M$number.e]] \
        {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}]

    test wide_metal-3.[incr index] "Metal$number wide line at 0.24 um passes" -constraints drawn -body {
        verdict [layout m${number}_wide_024]
    } -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

    test wide_metal-3.[incr index] "Metal$number line of 0.39 um at 0.23 um passes" -constraints drawn -body {
        verdict [layout m${number}_limit_023]
    } -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}
}

test wide_metal-3.13 {Metal2 steps of 0.50 and 0.51 um under 0.24 um fail} -constraints drawn -body {
    failures [layout m2_steps_101]
} -result {1 {{Metal2 M2.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-3.14 {Metal2 steps of 0.50 and 0.50 um under 0.24 um pass} -constraints drawn -body {
    verdict [layout m2_steps_100]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

# ----------------------------------------------------------------------
# Lines wider than 10 um
# ----------------------------------------------------------------------

test wide_metal-4.1 {10.5 um line over 11 um at 0.59 um fails} -constraints drawn -body {
    failures [layout m1_big_059]
} -result {1 {{Metal1 M1.f}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-4.2 {10.5 um line over 11 um at 0.60 um passes} -constraints drawn -body {
    verdict [layout m1_big_060]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-4.3 {10.5 um line over 9.5 um at 0.59 um passes} -constraints drawn -body {
    verdict [layout m1_big_short_059]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-4.4 {10.5 um line over 9.5 um at 0.21 um fails the narrow rule} -constraints drawn -body {
    failures [layout m1_big_short_021]
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-4.5 {10.0 um line over 11 um at 0.59 um passes} -constraints drawn -body {
    verdict [layout m1_big_limit_059]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-4.6 {Metal3 10.5 um line over 11 um at 0.59 um fails} -constraints drawn -body {
    failures [layout m3_big_059]
} -result {1 {{Metal3 M3.f}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-4.7 {10.01 um line, steps of 5.00 and 5.01 um at 0.59 um fail} -constraints drawn -body {
    failures [layout m1_big_steps_1001]
} -result {1 {{Metal1 M1.f}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-4.8 {10.01 um line, steps of 5.00 and 5.00 um at 0.59 um pass} -constraints drawn -body {
    verdict [layout m1_big_steps_1000]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-4.9 {10.00 um line, steps of 5.00 and 5.01 um at 0.59 um pass} -constraints drawn -body {
    verdict [layout m1_big_steps_width]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

# ----------------------------------------------------------------------
# TopMetal2
# ----------------------------------------------------------------------

test wide_metal-5.1 {TopMetal2 over 55 um at 4.9 um fails} -constraints drawn -body {
    failures [layout tm2_wide_49]
} -result {1 {{TopMetal2 TM2.bR}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-5.2 {TopMetal2 over 55 um at 5.0 um passes} -constraints drawn -body {
    verdict [layout tm2_wide_50]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-5.3 {TopMetal2 over 45 um at 4.9 um passes} -constraints drawn -body {
    verdict [layout tm2_short_49]
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

# ----------------------------------------------------------------------
# Order and reported figures
# ----------------------------------------------------------------------

test wide_metal-6.1 {worst violation first when drawn first} -constraints drawn -body {
    spaces [layout order_first]
} -result {0.190 0.210}

test wide_metal-6.2 {worst violation first when drawn second} -constraints drawn -body {
    spaces [layout order_second]
} -result {0.190 0.210}

# Metal2 at 0.22 um is 92 % of its limit and Metal1 at 0.21 um is 95 %.
test wide_metal-6.3 {order follows the space against its limit} -constraints drawn -body {
    failures [layout order_layers]
} -result {1 {{Metal2 M2.e} {Metal1 M1.e}} {wide_metal: FAIL (2 violations, 2 layers, 4 shapes)}}

# The line is 0.50 um wide and its neighbour starts 0.21 um to its right,
# so the gap spans 0.50 to 0.71 um over the 2 um run.
test wide_metal-6.4 {Metal1 space and box match the drawing} -constraints drawn -body {
    figures_agree 0.21 {0.50 0.00 0.71 2.00} [layout m1_wide_021]
} -result ok

test wide_metal-6.5 {TopMetal2 space and box match the drawing} -constraints drawn -body {
    figures_agree 4.90 {5.50 0.00 10.40 55.00} [layout tm2_wide_49]
} -result ok

test wide_metal-6.6 {box of the worst violation drawn second} -constraints drawn -body {
    figures_agree 0.19 {10.50 0.00 10.69 2.00} [layout order_second]
} -result ok

test wide_metal-6.7 {least space of steps with the nearer step first} -constraints drawn -body {
    spaces [layout m1_steps_101]
} -result 0.210

test wide_metal-6.8 {least space of steps with the nearer step second} -constraints drawn -body {
    spaces [layout m1_steps_near_top]
} -result 0.210

test wide_metal-6.9 {run of a stepped neighbour is reported whole} -constraints drawn -body {
    runs [layout m1_steps_101]
} -result {{run 1.010 um}}

# The gap spans 0.50 to 0.715 um, and the steps 0.40 to 1.41 um.
test wide_metal-6.10 {box of a stepped neighbour covers both steps} -constraints drawn -body {
    figures_agree 0.21 {0.50 0.40 0.715 1.41} [layout m1_steps_101]
} -result ok

test wide_metal-6.11 {box of a stepped neighbour left of the line} -constraints drawn -body {
    figures_agree 0.21 {-0.715 0.40 -0.50 1.41} [layout m1_steps_left]
} -result ok

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

test wide_metal-7.1 {good cell passes} -constraints drawn -body {
    verdict [layout placed] --cell GOOD
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-7.2 {bad cell fails} -constraints drawn -body {
    failures [layout placed] --cell BAD
} -result {1 {{Metal1 M1.e}} {wide_metal: FAIL (1 violations, 1 layers, 2 shapes)}}

test wide_metal-7.3 {placed cells are judged flattened} -constraints drawn -body {
    figures_agree 0.21 {20.50 10.00 20.71 12.00} [layout placed]
} -result ok

test wide_metal-7.4 {one of two top cells by name} -constraints drawn -body {
    verdict [layout two_tops] --cell OTHER
} -result {0 {wide_metal: PASS (1 layers, 2 shapes)}}

test wide_metal-7.5 {layout without metal is nothing to judge} -constraints drawn -body {
    verdict [layout no_metal]
} -result {1 {wide_metal: FAIL no metal to judge}}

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

set index 0
foreach cell $cells {
    test wide_metal-8.[incr index] "$cell passes" -body {
        lassign [verdict [real $cell]] code line
        list $code [regexp {^wide_metal: PASS \([1-9][0-9]* layers, [1-9][0-9]* shapes\)$} $line]
    } -result {0 1}
}

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

test wide_metal-9.1 {missing file is an error} -body {
    refusal [file join $work absent.gds]
} -result {2 1 0}

test wide_metal-9.2 {garbled file is an error} -body {
    refusal $garbled
} -result {2 1 0}

test wide_metal-9.3 {unknown cell is an error} -constraints drawn -body {
    refusal [layout placed] --cell ABSENT
} -result {2 1 0}

test wide_metal-9.4 {two top cells without a choice are an error} -constraints drawn -body {
    refusal [layout two_tops]
} -result {2 1 0}

test wide_metal-9.5 {layout without a top cell is an error} -constraints drawn -body {
    refusal [layout no_cell]
} -result {2 1 0}

test wide_metal-9.6 {missing argument is an error} -body {
    refusal
} -result {2 1 0}

cleanupTests
