# ----------------------------------------------------------------------
# tune.test
# Figures of the tune bench on ideal exponential mirrors
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests tune]
source [file join $root tests bench_cases.tcl]

file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

set exponential tests/cases/clamped_mirror_exponential.spice

# Runs the tune bench at tt 27 C with the two slopes of the gain law and
# returns what it printed
proc tune_run {low high} {
    set here [file join $::folder [incr ::run]]
    bench_case tune.sp $::exponential 0 [list case_low $low case_high $high] $here
}

# ----------------------------------------------------------------------
# Gains either side of unity
# ----------------------------------------------------------------------

# exp(0.005 / 0.05), exp(0.1 / 0.05) and exp(-0.1 / 0.05)
test tune-gain-5mv {+5 mV on a slope of 50 mV reads 1.10517 at 1 nA} -body {
    near [printed_number [tune_run 0.05 0.05] gain_1n_p5mv] 1.10517 1e-4
} -result ok

test tune-gain-100mv {+100 mV on a slope of 50 mV reads 7.389 at 1 nA} -body {
    near [printed_number [tune_run 0.05 0.05] gain_1n_p100mv] 7.38906 1e-3
} -result ok

test tune-gain-down {-100 mV on a slope of 50 mV reads 0.13534 at 1 nA} -body {
    near [printed_number [tune_run 0.05 0.05] gain_1n_m100mv] 0.135335 1e-5
} -result ok

test tune-gain-currents {slopes of 50 mV at 1 nA and 25 mV at 10 nA read apart, not swapped} -body {
    set text [tune_run 0.05 0.025]
    list [near [printed_number $text gain_1n_p100mv] 7.38906 1e-3] \
         [near [printed_number $text gain_10n_p100mv] 54.5982 1e-2]
} -result {ok ok}

# ----------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------

# Equal laws agree over the whole sweep, from VG1 = 2.54 V up to 3.3 V and
# down to 1.84 V.
test tune-span-whole {equal laws give the whole sweep} -body {
    set text [tune_run 0.05 0.05]
    list [near [printed_number $text span_up_mv] 760 1e-6] [near [printed_number $text span_down_mv] -700 1e-6]
} -result {ok ok}

# With slopes of 50 and 50.5 mV the two gains part by exp(0.198 dV), so
# they stay within 1 % up to 50.8 mV: the step at 50 mV is the last.
test tune-span-edge {slopes of 50 and 50.5 mV agree up to 50 mV and no further} -body {
    set text [tune_run 0.05 0.0505]
    list [near [printed_number $text span_up_mv] 50 1e-6] [near [printed_number $text span_down_mv] -50 1e-6] \
         [near [printed_number $text gain_max] [expr {exp(0.05 / 0.05)}] 1e-3]
} -result {ok ok ok}

test tune-missing {a missing netlist gives no figure} -body {
    set here [file join $::folder [incr ::run]]
    printed_number [bench_case tune.sp tests/cases/clamped_mirror_absent.spice 0 {} $here] gain_max
} -result none

cleanupTests
