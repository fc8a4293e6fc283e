# ----------------------------------------------------------------------
# netlists.test
# One body for each subcircuit name in the shipped schematics
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root checks subcircuits.tcl]
source [file join $root cells instances.tcl]

proc case {name} {
    global cases
    return [file join $cases subcircuits_$name.spice]
}

# Clashes with the files named by their tails
proc clashes {args} {
    set result {}
    foreach clash [arnix::subcircuits::clashes $args] {
        set names [list [lindex $clash 0]]
        foreach path [lrange $clash 1 end] {
            lappend names [file rootname [file tail $path]]
        }
        lappend result $names
    }
    return $result
}

# ----------------------------------------------------------------------
# Shipped schematics
# ----------------------------------------------------------------------

# The default instances of the primitives and both blocks, read as one
# library, as a tile that holds them will read them
set library {}
foreach {instance generator parameters} $instances {
    lappend library [file join $root cells $instance.spice]
}
lappend library \
    [file join $root blocks clamped_mirror clamped_mirror.spice] \
    [file join $root blocks weight_column weight_column.spice]

test library-one-body {no subcircuit name of the shipped schematics has two bodies} -body {
    clashes {*}$library
} -result {}

test library-read {the library holds the primitives and the blocks} -body {
    set names {}
    foreach path $library {
        lappend names {*}[dict keys [arnix::subcircuits::read_file $path]]
    }
    set wanted {}
    foreach name {mirror_pair diff_pair unit_array clamped_mirror weight_column} {
        lappend wanted [expr {$name in $names}]
    }
    set wanted
} -result {1 1 1 1 1}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

test same-body {bodies that differ only in case, spacing, comments and line order agree} -body {
    clashes [case first] [case respelled]
} -result {}

test wider-first {one device a tenth of a micron wider is a second body} -body {
    clashes [case first] [case wider]
} -result {{pair subcircuits_first subcircuits_wider}}

test wider-last {the same clash read in the other order} -body {
    clashes [case wider] [case first]
} -result {{pair subcircuits_wider subcircuits_first}}

test pins-swapped {the same devices under pins in another order are a second body} -body {
    clashes [case first] [case pins_swapped]
} -result {{pair subcircuits_first subcircuits_pins_swapped}}

test equal-bodies-once {a body read twice is named once among the clashing files} -body {
    clashes [case first] [case respelled] [case wider] [case first]
} -result {{pair subcircuits_first subcircuits_wider}}

# ----------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------

foreach {name message} {
    unclosed     {pair has no .ends}
    stray_ends   {.ends outside a subcircuit}
    nested       {.subckt inside pair}
    wrong_ends   {.ends tie closes pair}
    twice        {tie defined twice in one file}
    include      {.include is not followed}
} {
    test refused-$name "a netlist with $message fails" -body {
        list [catch {clashes [case first] [case $name]} output] [string match "*$message" $output]
    } -result {1 1}
}

test refused-missing {a missing netlist fails} -body {
    list [catch {clashes [case first] [case absent]} output] [string match "*no such file" $output]
} -result {1 1}

test refused-none {no netlist at all fails} -body {
    catch {clashes} output
    set output
} -result {no netlist given}

cleanupTests
