# ----------------------------------------------------------------------
# all.tcl
# Runs every unit test file and counts
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

# A failing test named arnix:miss:NAME in signoff/pending is a listed
# miss: it is counted as failed but does not fail the run.
set listed {}
set pending [file join $root signoff pending]
if {![file exists $pending]} {
    puts "error: $pending is missing"
    exit 1
}
set handle [open $pending]
foreach line [split [read $handle] \n] {
    if {[regexp {^arnix:miss:([^\s*]+)\s} $line -> name]} {
        lappend listed $name
    }
}
close $handle

# ----------------------------------------------------------------------
# Test files
# ----------------------------------------------------------------------

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "error: no test file in $here"
    exit 1
}

set passed 0
set failed 0
set broken {}
set unlisted {}
set misses {}
cd $root
foreach file $files {
    set name [file tail $file]
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total good skipped bad]} {
        lappend broken $name
        continue
    }
    if {$skipped > 0} {
        lappend broken "$name ($skipped skipped)"
    }
    incr passed $good
    incr failed $bad
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$test in $listed} {
            lappend misses $test
        } else {
            lappend unlisted $test
        }
    }
    if {$bad != [llength [regexp -all -inline -line {^==== \S+ FAILED} $output]]} {
        lappend broken "$name (failures not named)"
    }
}

# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

foreach name $listed {
    if {$name ni $misses} {
        lappend broken "arnix:miss:$name is listed but did not fail"
    }
}
if {[llength $misses]} { puts "listed misses: [join $misses {, }]" }
if {[llength $unlisted]} { puts "failed, not listed: [join $unlisted {, }]" }
if {[llength $broken]} { puts "broken: [join $broken {; }]" }
puts "tcltest: $passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
