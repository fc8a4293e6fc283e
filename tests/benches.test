# ----------------------------------------------------------------------
# benches.test
# Figures of the primitives' benches against known cases
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests benches]
set pdk    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Runs a bench deck on a netlist of its cell at tt 27 C, as the sign-off
# does without mismatch, and returns what it printed under name.
proc figure {bench netlist name} {
    global root folder pdk
    set here [file join $folder [file rootname [file tail $netlist]]-$bench]
    file mkdir $here
    file copy -force [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $here

    set handle [open [file join $root benches primitives $bench.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [list [lindex $lines 0] \
        ".lib cornerMOShv.lib mos_tt" \
        ".include [file join $root $netlist]" \
        ".temp 27"]
    set deck [concat $deck [lrange $lines 1 end]]
    set handle [open [file join $here deck.sp] w]
    puts $handle [join $deck \n]
    close $handle

    set code [catch {
        exec env PDK=ihp-sg13g2 PDK_ROOT=$pdk OMP_NUM_THREADS=1 \
            sh -c "cd '$here' && ngspice -b deck.sp" 2>@1
    } output]
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $output -> value]} {
        return $value
    }
    return "none"
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return "no figure ($value)"
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return $value
}

# ----------------------------------------------------------------------
# Offset of diff_pair
# ----------------------------------------------------------------------

test diff-nominal {the drawn schematic has no offset without mismatch} -body {
    near [figure diff cells/diff_pair.spice offset_mv] 0.0 0.02
} -result ok

# Device B's gate 2 mV above GB balances at V(GB) = V(GA) - 2 mV.
test diff-planted {a planted 2 mV gate offset reads -2 mV} -body {
    near [figure diff tests/cases/diff_pair_planted.spice offset_mv] -2.0 0.02
} -result ok

test diff-far {an offset beyond the sweep gives no figure} -body {
    figure diff tests/cases/diff_pair_far.spice offset_mv
} -result none

# ----------------------------------------------------------------------
# Ratio of mirror_pair
# ----------------------------------------------------------------------

test pair-nominal {the drawn schematic has no ratio error without mismatch} -body {
    near [figure pair cells/mirror_pair.spice mismatch_pct] 0.0 0.01
} -result ok

# Device B 2 % wider carries about 2 % more at the same voltages; the
# narrow-width effect of the model moves it by a few hundredths.
test pair-wide {device B 2 % wider reads close to +2 %} -body {
    near [figure pair tests/cases/mirror_pair_wide.spice mismatch_pct] 2.0 0.2
} -result ok

cleanupTests
