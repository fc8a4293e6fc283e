# ----------------------------------------------------------------------
# blocks.test
# Tests of the block schematics and their fault patches
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

# ----------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------

set root      [file dirname [file dirname [file normalize [info script]]]]
set work      [file join $root build tests blocks]
set generator [file join $root blocks clamped_mirror netlist.tcl]
set schematic [file join $root blocks clamped_mirror clamped_mirror.spice]

file delete -force $work
file mkdir $work

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Exit code and output of a generator run
proc generate {script} {
    set code [catch {exec [info nameofexecutable] $script 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# Instance lines of one subcircuit of a netlist text
proc instances {text name} {
    if {![regexp "\\.subckt $name \[^\\n\]*\\n(.*?)\\.ends $name" $text -> body]} {
        return {}
    }
    return [lsearch -all -inline -regexp [split $body \n] {^x}]
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

test schematic-current {the committed schematic is the generator's output} -body {
    lassign [generate $generator] code output
    list $code [expr {"$output\n" eq [slurp $schematic]}]
} -result {0 1}

test schematic-primitives {the mirror pair is copied unchanged} -body {
    set text [slurp $schematic]
    expr {[instances $text mirror_pair] eq [instances [slurp [file join $root cells mirror_pair.spice]] mirror_pair]}
} -result 1

# The input pair amp_input is the diff_pair primitive with other
# fingers: the same pins and instance lines, sixteen of 10/2 a device
test schematic-input-pair {the input pair has the primitive's pins, 16 fingers of 10/2 a device and two dummies on S} -body {
    set text [slurp $schematic]
    set primitive [slurp [file join $root cells diff_pair.spice]]
    set pins [regexp -line -inline {^\.subckt amp_input .*$} $text]
    set wanted [regexp -line -inline {^\.subckt diff_pair .*$} $primitive]
    set same [expr {[llength $pins] == 1 && [lrange [lindex $pins 0] 2 end] eq [lrange [lindex $wanted 0] 2 end]}]
    set shapes {}
    foreach line [instances $text amp_input] {
        regsub {^x([a-z]+)\d+ } $line {x\1 } shape
        dict incr shapes $shape
    }
    list $same $shapes
} -result {1 {{xa DA GA S B sg13_hv_nmos w=10u l=2u ng=1} 16 {xb DB GB S B sg13_hv_nmos w=10u l=2u ng=1} 16 {xds S B S B sg13_hv_nmos w=10u l=2u ng=1} 2}}

test schematic-no-m {no instance of an own subcircuit carries m=} -body {
    set text [slurp $schematic]
    lsearch -all -inline -regexp [split $text \n] {^x.*\s(mirror_pair|amp_input|folded_cascode)(\s.*)?\sm\s*=}
} -result {}

test schematic-ports {the block has the pins of the plan in order} -body {
    regexp -line -inline {^\.subckt clamped_mirror .*$} [slurp $schematic]
} -result {{.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS}}

test schematic-kit-only {every device is a kit device or an own subcircuit} -body {
    set models {}
    foreach line [split [slurp $schematic] \n] {
        if {[regexp {^x\S+((?:\s+[^\s=]+)+?)\s+(\S+)(\s+\S+=\S+)*\s*$} $line -> nodes model]} {
            lappend models $model
        } elseif {[regexp {^[a-wyz]} $line]} {
            lappend models "element [lindex $line 0]"
        }
    }
    lsort -unique $models
} -result {amp_input cap_cmim folded_cascode mirror_pair sg13_hv_nmos sg13_hv_pmos}

test generator-missing-primitive {a missing primitive schematic is an error} -body {
    set tree [file join $work tree]
    file mkdir [file join $tree blocks clamped_mirror] [file join $tree cells]
    file copy -force $generator [file join $tree blocks clamped_mirror netlist.tcl]
    file copy -force [file join $root cells diff_pair.spice] [file join $tree cells]
    lassign [generate [file join $tree blocks clamped_mirror netlist.tcl]] code output
    list [expr {$code != 0}] [string match "*mirror_pair.spice*" $output]
} -result {1 1}

# ----------------------------------------------------------------------
# Fault patches
# ----------------------------------------------------------------------

# A copy of the block's schematic and layout script, patched
proc patched {name patch} {
    global work root schematic
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir [file join $copy blocks clamped_mirror]
    file copy -force $schematic [file join $root blocks clamped_mirror layout.tcl] \
        [file join $copy blocks clamped_mirror]
    exec patch -s -p1 -d $copy < [file join $root tests faults $patch.patch]
    return [file join $copy blocks clamped_mirror]
}

# Lines of a file in one that are not in the other
proc added {old new} {
    set lines {}
    foreach line [split [slurp $new] \n] {
        if {$line ni [split [slurp $old] \n]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

test fault-missized {the output fault cuts one string of three off OUT in M2 only, in both views} -body {
    set copy [patched missized output_missized]
    set before [instances [slurp $schematic] mirror_pair]
    set after  [instances [slurp [file join $copy clamped_mirror.spice]] mirror_pair]
    list [llength [lsearch -all -regexp $before {^xa\d+ DA }]] [llength [lsearch -all -regexp $after {^xa\d+ DA }]] \
        [llength [lsearch -all -regexp $before {^xb\d+ DB }]] [llength [lsearch -all -regexp $after {^xb\d+ DB }]] \
        [added [file join $root blocks clamped_mirror layout.tcl] [file join $copy layout.tcl]]
} -result {3 3 3 2 {{load pair_m1_m2} {box values 84.92um 12.05um 85.12um 12.25um} {erase via2} save}}

# The starved tail: the four fixed fingers go from W/L = 2/4 to 0.3/4
# and tail_x from 3.5/1 to 0.44/1; nothing else changes
test fault-starved {the starved-bias fault cuts the first-stage tail only, in both views} -body {
    set copy [patched starved ota_bias_starved]
    set before [instances [slurp $schematic] folded_cascode]
    set after  [instances [slurp [file join $copy clamped_mirror.spice]] folded_cascode]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            regexp {w=(\S+)u l=(\S+)u} $old -> w0 l0
            regexp {w=(\S+)u l=(\S+)u} $new -> w1 l1
            lappend changed [lindex $new 0] [format %.4f [expr {(double($w1) / $l1) / (double($w0) / $l0)}]]
        }
    }
    list [llength $before] [llength $after] $changed \
        [lmap line [added [file join $root blocks clamped_mirror layout.tcl] [file join $copy layout.tcl]] {lrange $line 0 5}]
} -match glob -result {* * {xtail_1_1 0.1500 xtail_1_2 0.1500 xtail_2_1 0.1500 xtail_2_2 0.1500 xtail_x 0.1257} {{amp_tail unit_array {type n w 0.6 l 4 rows 2 columns 1}} {amp_tail_x sg13g2::sg13_hv_nmos {w 0.44 l 1 nf 1 guard 0 viasrc 0 viadrn 0}}}}

test fault-layout-only {the layout faults leave the schematic as it is and change the pair's call} -body {
    lmap patch {output_missized_layout block_guard_ring_removed block_dummies_removed} {
        set copy [patched $patch $patch]
        list [expr {[slurp $schematic] eq [slurp [file join $copy clamped_mirror.spice]]}] \
            [lrange [lsearch -inline [added [file join $root blocks clamped_mirror layout.tcl] [file join $copy layout.tcl]] pair_m1_m2*] 0 end]
    }
} -result {{1 {pair_m1_m2 mirror_pair {w 2}}} {1 {pair_m1_m2 mirror_pair {ring 0}}} {1 {pair_m1_m2 mirror_pair {dummies 0}}}}

test fault-first-lines {each of the ten fault patches says it is a deliberate test bug} -body {
    set patches [lsort [glob -tails -directory [file join $root tests faults] *.patch]]
    list [llength $patches] [lmap patch $patches {
        if {[string match "Deliberate test bug:*" [lindex [split [slurp [file join $root tests faults $patch]] \n] 0]]} {
            continue
        }
        set patch
    }]
} -result {10 {}}

cleanupTests
