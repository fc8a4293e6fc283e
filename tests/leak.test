# ----------------------------------------------------------------------
# leak.test
# Figures of the leak bench on ideal leaky mirrors
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests leak]
source [file join $root tests bench_cases.tcl]

file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

set leaky tests/cases/clamped_mirror_leaky.spice
set plain {case_in 1p case_out 0.5p case_jump -100 case_factor 1}

# Runs the leak bench at tt 27 C on a case netlist with the plain
# settings changed and returns what it printed
proc leak_run {netlist changes} {
    set here [file join $::folder [incr ::run]]
    bench_case leak.sp $netlist 0 [dict merge $::plain $changes] $here
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# The sweep ends at 27 C, where the set currents hold exactly.
test leak-in {1 pA sunk at IN reads 1 pA} -body {
    near [printed_number [leak_run $leaky {}] in_leak_pa] 1.0 1e-4
} -result ok

test leak-out {0.5 pA sunk at OUT reads 0.5 pA} -body {
    near [printed_number [leak_run $leaky {}] out_leak_pa] 0.5 1e-4
} -result ok

test leak-unequal {3 pA at IN and 2 pA at OUT read apart, not swapped} -body {
    set text [leak_run $leaky {case_in 3p case_out 2p}]
    list [near [printed_number $text in_leak_pa] 3.0 1e-3] [near [printed_number $text out_leak_pa] 2.0 1e-3]
} -result {ok ok}

test leak-source {SRC at VDD reads 3.3 V} -body {
    near [printed_number [leak_run $leaky {}] src_v] 3.3 1e-6
} -result ok

# ----------------------------------------------------------------------
# False states
# ----------------------------------------------------------------------

# The last step runs from 30.12 C to 27 C, over which the set current
# falls to 0.806 of itself, so a jump by a factor F at the last step
# moves the figure by more than its former size where 0.806 F > 2, that
# is F > 2.48.
test leak-jump-past {a jump by 2.6 at the last step gives no figure} -body {
    set text [leak_run $leaky {case_jump 28 case_factor 2.6}]
    list [printed_number $text in_leak_pa] [regexp {false state} $text]
} -result {none 1}

test leak-jump-inside {a jump by 2.4 at the last step reads 2.4 pA} -body {
    near [printed_number [leak_run $leaky {case_jump 28 case_factor 2.4}] in_leak_pa] 2.4 1e-3
} -result ok

test leak-jump-down {a fall to a hundredth at the last step is no false state and reads 0.01 pA} -body {
    near [printed_number [leak_run $leaky {case_jump 28 case_factor 0.01}] in_leak_pa] 0.01 1e-5
} -result ok

test leak-missing {a missing netlist gives no figure} -body {
    printed_number [leak_run tests/cases/clamped_mirror_absent.spice {}] in_leak_pa
} -result none

cleanupTests
