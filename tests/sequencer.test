# ----------------------------------------------------------------------
# sequencer.test
# Icarus runs of the wordline sequencer testbench
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set rtl   [file join $root blocks weight_column sequencer.v]
set cases [file join $root tests cases]
set bench [file join $cases sequencer_tb.v]
set work  [file join $root build tests sequencer]

file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------

# Parameter sets of the testbench: small counts, the least counts that
# still raise every wordline, and the defaults of the RTL
set builds {
    small   {-Psequencer_tb.STARTUP=6 -Psequencer_tb.WRITE=5 -Psequencer_tb.GAP=3 -Psequencer_tb.READ=2}
    least   {-Psequencer_tb.STARTUP=1 -Psequencer_tb.WRITE=3 -Psequencer_tb.GAP=1 -Psequencer_tb.READ=1}
    default {-DDEFAULTS}
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on the path"
    }
    return [lindex $path 0]
}

proc tail_of {text} {
    join [lrange [split [string trimright $text] \n] end-20 end] \n
}

# Compiles a testbench with the sequencer into NAME.vvp. A warning on
# the testbench fails the build, while warnings on the RTL only go to
# the log.
proc compile {name flags source {compiler iverilog}} {
    set program [file join $::work $name.vvp]
    file delete $program
    set status [catch {exec [tool $compiler] -g2005 -Wall -o $program {*}$flags $source $::rtl 2>@1} output]
    write_file [file join $::work $name.compile.log] $output
    if {$status} {
        error "compile of $name failed: [tail_of $output]"
    }
    foreach line [split $output \n] {
        if {[string first "[file tail $source]:" $line] >= 0} {
            error "compile of $name warns on the testbench: $line"
        }
    }
    if {![file exists $program]} {
        error "compile of $name wrote no program"
    }
    return $program
}

proc program {build} {
    if {![info exists ::programs($build)]} {
        set ::programs($build) [compile $build [dict get $::builds $build] $::bench]
    }
    return $::programs($build)
}

# Runs a program and returns what it printed
proc simulate {name program arguments {runner vvp}} {
    set status [catch {exec [tool $runner] -n $program {*}$arguments 2>@1} output]
    write_file [file join $::work $name.log] $output
    if {$status} {
        error "run of $name failed: [tail_of $output]"
    }
    return $output
}

proc run_case {build case args} {
    set name [join [list $build $case {*}[lmap argument $args {string trimleft $argument +}]] -]
    simulate [regsub -all {[^A-Za-z0-9_-]} $name _] [program $build] [list +case=$case {*}$args]
}

# PASS 0 or FAIL N from the summary line, which must be the only one
# and the last line; any other output is an error
proc verdict {output} {
    set lines     [split [string trimright $output] \n]
    set summaries [lsearch -all -regexp $lines {^sequencer:}]
    if {[llength $summaries] == 0} {
        error "no summary line"
    }
    if {[llength $summaries] > 1} {
        error "[llength $summaries] summary lines"
    }
    if {[lindex $summaries 0] != [llength $lines] - 1} {
        error "the summary line is not the last line"
    }
    set last [lindex $lines end]
    if {$last eq "sequencer: PASS"} {
        return {PASS 0}
    }
    if {[regexp {^sequencer: FAIL ([1-9][0-9]*)$} $last -> count]} {
        return [list FAIL $count]
    }
    error "garbled summary line '$last'"
}

proc rules {output} {
    set found {}
    foreach {-> rule} [regexp -all -inline -line {: rule (\d),} $output] {
        lappend found $rule
    }
    lsort -unique $found
}

# ----------------------------------------------------------------------
# Good cases
# ----------------------------------------------------------------------

foreach build {small least default} {
    test pattern-$build "the full pattern run to done passes ($build counts)" -body {
        verdict [run_case $build pattern]
    } -result {PASS 0}

    test reset-$build "resets during a write, a read, the wait and done pass ($build counts)" -body {
        verdict [run_case $build reset]
    } -result {PASS 0}

    test mac-$build "MAC runs with held and changing vectors pass ($build counts)" -body {
        verdict [run_case $build mac]
    } -result {PASS 0}
}

# ----------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------

# Each fault is forced on the DUT's outputs for one edge in pass 1 or 2
# and must be named by its own rule.
foreach {plant rule text} {
    two_write        1 "two write wordlines high at once"
    two_read         2 "two read wordlines high at once"
    write_read       3 "a write and a read wordline high at once"
    read_after_write 4 "a read wordline one edge after a write wordline"
} {
    test planted-[string map {_ -} $plant] "$text fails on rule $rule" -body {
        set output [run_case small pattern +plant=$plant]
        list [lindex [verdict $output] 0] [rules $output]
    } -result [list FAIL $rule]
}

# ----------------------------------------------------------------------
# Parameter range
# ----------------------------------------------------------------------

# The least build above holds the lower end of each count; one below it
# must stop the build.
foreach {name counts} {
    startup {-Psequencer_tb.STARTUP=0 -Psequencer_tb.WRITE=3 -Psequencer_tb.GAP=1 -Psequencer_tb.READ=1}
    write   {-Psequencer_tb.STARTUP=1 -Psequencer_tb.WRITE=2 -Psequencer_tb.GAP=1 -Psequencer_tb.READ=1}
    gap     {-Psequencer_tb.STARTUP=1 -Psequencer_tb.WRITE=3 -Psequencer_tb.GAP=0 -Psequencer_tb.READ=1}
    read    {-Psequencer_tb.STARTUP=1 -Psequencer_tb.WRITE=3 -Psequencer_tb.GAP=1 -Psequencer_tb.READ=0}
} {
    test range-$name "a count of $name under its least value stops the build" -body {
        compile range-$name $counts $bench
    } -returnCodes error -match glob -result "compile of range-$name failed:*sequencer_parameter_out_of_range*"
}

# ----------------------------------------------------------------------
# Runs that must not pass
# ----------------------------------------------------------------------

test time-out {a run cut at 100 cycles fails with a time-out} -body {
    set output [run_case small pattern +limit=100]
    list [lindex [verdict $output] 0] [regexp -line {^time-out: 100 cycles} $output]
} -result {FAIL 1}

# A small pattern run takes 2669 rising edges: 2 in reset, 6 of
# start-up, 20 passes of 131 and 41 with done.
test time-out-exact {a run given exactly the cycles of a small pattern run passes} -body {
    verdict [run_case small pattern +limit=2669]
} -result {PASS 0}

test time-out-short {a run given one cycle less fails with a time-out} -body {
    set output [run_case small pattern +limit=2668]
    list [lindex [verdict $output] 0] [regexp -line {^time-out: 2668 cycles} $output]
} -result {FAIL 1}

test no-cycle {a run of no cycle fails as never compared} -body {
    set output [run_case small pattern +limit=0]
    list [lindex [verdict $output] 0] [regexp -line {^no comparison: the reference model was never compared$} $output]
} -result {FAIL 1}

test no-case {an unknown case fails} -body {
    set output [run_case small nothing]
    list [lindex [verdict $output] 0] [regexp -line {^error: unknown case 'nothing'$} $output]
} -result {FAIL 1}

test no-plant {an unknown planted fault fails} -body {
    set output [run_case small pattern +plant=nothing]
    list [lindex [verdict $output] 0] [regexp -line {^error: unknown planted fault 'nothing'$} $output]
} -result {FAIL 1}

# ----------------------------------------------------------------------
# Tools and programs
# ----------------------------------------------------------------------

test compiler-missing {a missing compiler is an error} -body {
    compile missing {} $bench no_such_iverilog
} -returnCodes error -result "compile of missing failed: no_such_iverilog is not on the path"

test runner-missing {a missing simulator is an error} -body {
    simulate missing [program small] {+case=pattern} no_such_vvp
} -returnCodes error -result "run of missing failed: no_such_vvp is not on the path"

test compile-error {a testbench that does not compile is an error} -body {
    compile garbled {} [file join $cases sequencer_garbled_tb.v]
} -returnCodes error -match glob -result "compile of garbled failed:*syntax error*"

test compile-warning {a testbench warning is an error} -body {
    compile warning {} [file join $cases sequencer_warning_tb.v]
} -returnCodes error -match glob -result "compile of warning warns on the testbench:*implicit definition*"

test crash {a garbled program is an error} -body {
    set program [file join $work crash.vvp]
    write_file $program "garbled\n"
    simulate crash $program {+case=pattern}
} -returnCodes error -match glob -result "run of crash failed:*"

test program-missing {a missing program is an error} -body {
    simulate absent [file join $work absent.vvp] {+case=pattern}
} -returnCodes error -match glob -result "run of absent failed:*Unable to open*"

# ----------------------------------------------------------------------
# Summary line
# ----------------------------------------------------------------------

test verdict-pass {a last line of PASS passes} -body {
    verdict "case pattern\ncompared: 9 edges\nsequencer: PASS\n"
} -result {PASS 0}

test verdict-fail {a last line of FAIL 3 fails with 3} -body {
    verdict "cycle 7, edge 5: rule 1, wwl 0003 holds more than one high bit\nsequencer: FAIL 3"
} -result {FAIL 3}

test verdict-truncated {the first half of a passing run's output is an error} -body {
    set output [run_case small pattern]
    verdict [string range $output 0 [expr {[string length $output] / 2}]]
} -returnCodes error -result "no summary line"

test verdict-cut-line {a run's output cut inside its summary line is an error} -body {
    set output [string trimright [run_case small pattern]]
    verdict [string range $output 0 end-2]
} -returnCodes error -result "garbled summary line 'sequencer: PA'"

test verdict-empty {no output is an error} -body {
    verdict ""
} -returnCodes error -result "no summary line"

test verdict-zero {FAIL with no count of failures is an error} -body {
    verdict "sequencer: FAIL 0"
} -returnCodes error -result "garbled summary line 'sequencer: FAIL 0'"

test verdict-two {two summary lines are an error} -body {
    verdict "sequencer: PASS\nsequencer: FAIL 2"
} -returnCodes error -result "2 summary lines"

test verdict-not-last {a summary line before other output is an error} -body {
    verdict "sequencer: PASS\ncycle 7, edge 5: wd 0001, expected 0000 (done, count 0)"
} -returnCodes error -result "the summary line is not the last line"

cleanupTests
