# ----------------------------------------------------------------------
# compliance.test
# Figures of the output compliance bench on ideal mirrors
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests compliance]
source [file join $root tests bench_cases.tcl]

file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

set conductance tests/cases/clamped_mirror_conductance.spice

# Runs the compliance bench at tt 27 C on the case netlist with the given
# settings and returns what it printed
proc compliance_run {settings} {
    set here [file join $::folder [incr ::run]]
    bench_case compliance.sp $::conductance 0 $settings $here
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# 0.02 /V times 0.5 V above VCLAMP is +1 % of gain, and 0.5 V below -1 %.
test compliance-above {OUT 0.5 V above VCLAMP on 0.02 /V reads +1 %} -body {
    near [printed_number [compliance_run {iin 1u vout 2.7 case_slope 0.02 case_src 1.5}] gain_pct] 1.0 1e-4
} -result ok

test compliance-below {OUT 0.5 V below VCLAMP on 0.02 /V reads -1 % and an error of 1 %} -body {
    set text [compliance_run {iin 1u vout 1.7 case_slope 0.02 case_src 1.5}]
    list [near [printed_number $text gain_pct] -1.0 1e-4] [near [printed_number $text gain_error_pct] 1.0 1e-4]
} -result {ok ok}

test compliance-headroom {OUT at 1.8 V over SRC at 1.5 V reads 0.3 V of headroom} -body {
    set text [compliance_run {iin 10n vout 1.8 case_slope 0 case_src 1.5}]
    list [near [printed_number $text headroom_v] 0.3 1e-6] [near [printed_number $text src_v] 1.5 1e-6]
} -result {ok ok}

test compliance-at-clamp {OUT at VCLAMP reads no gain error whatever the slope} -body {
    near [printed_number [compliance_run {iin 1n vout 2.2 case_slope 0.5 case_src 1.5}] gain_pct] 0.0 1e-4
} -result ok

test compliance-no-vout {a run without vout gives no figure} -body {
    printed_number [compliance_run {iin 1u case_slope 0.02 case_src 1.5}] gain_pct
} -result none

cleanupTests
