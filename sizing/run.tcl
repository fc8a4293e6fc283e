# ----------------------------------------------------------------------
# run.tcl
# Runs the paper comparisons and the mirror's sizing
# ----------------------------------------------------------------------

# Called as: tclsh sizing/run.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# ----------------------------------------------------------------------
# Pending comparisons
# ----------------------------------------------------------------------

# Every comparison has a pending row arnix:sizing:NAME while it does not
# agree; an agreeing comparison with a row, or a disagreeing one without,
# fails the run.
set expected {stability stability.tcl poles stability.tcl time_constant timing.tcl delay timing.tcl}

set listed {}
set handle [open [file join $root signoff pending]]
foreach line [split [read $handle] \n] {
    if {[regexp {^arnix:sizing:(\S+)\s} $line -> name]} {
        lappend listed $name
    }
}
close $handle

# ----------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------

set status 0
set verdict {}
foreach script [lsort -unique [dict values $expected]] {
    set code [catch {exec tclsh [file join $here $script] 2>@1} output]
    puts $output
    foreach line [split $output \n] {
        if {[regexp {^comparison (\S+): (agrees|DISAGREES)} $line -> name word]} {
            dict set verdict $name $word
        }
    }
    if {$code && ![regexp {DISAGREES} $output]} {
        puts "sizing: $script failed"
        set status 1
    }
}
dict for {name script} $expected {
    if {![dict exists $verdict $name]} {
        puts "sizing: no verdict for $name from $script"
        set status 1
        continue
    }
    set agrees [expr {[dict get $verdict $name] eq "agrees"}]
    set pending [expr {$name in $listed}]
    if {$agrees && $pending} {
        puts "sizing: $name agrees, so its row arnix:sizing:$name must be dropped"
        set status 1
    } elseif {!$agrees && !$pending} {
        puts "sizing: $name disagrees and has no pending row"
        set status 1
    } elseif {!$agrees} {
        puts "sizing: $name disagrees, listed as pending"
    }
}

# ----------------------------------------------------------------------
# Sizing of the clamped mirror
# ----------------------------------------------------------------------

set code [catch {exec tclsh [file join $here mirror.tcl] 2>@1} output]
puts $output
if {$code} {
    puts "sizing: mirror.tcl failed"
    set status 1
}
exit $status
