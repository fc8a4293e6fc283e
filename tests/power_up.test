# ----------------------------------------------------------------------
# power_up.test
# Figures of the power-up bench on ideal mirrors
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests power_up]
source [file join $root tests bench_cases.tcl]

file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Case settings of the ideal mirror, settled before the ramp ends
set plain {
    case_offset   0
    case_gain     1
    case_supply   0
    case_in_late  5u
    case_out_late 5u
}

# Runs the power-up bench at tt 27 C and Ic = 10 uA on a case netlist,
# with the plain settings changed by changes, and returns the figure
# name, or none where the bench printed no number under it.
proc figure {netlist changes name} {
    set here [file join $::folder [incr ::run]]
    printed_number [bench_case power_up.sp $netlist 10u [dict merge $::plain $changes] $here] $name
}

set ideal  tests/cases/clamped_mirror_ideal.spice

# Time after the ramp in the whole run at 10 uA: 20 us plus four times
# 3 pF / 10 uA
set whole 21.2

# ----------------------------------------------------------------------
# Settled mirror
# ----------------------------------------------------------------------

test settled-time {a mirror settled within the ramp reads zero} -body {
    near [figure $ideal {} power_up_us] 0.0 0.01
} -result ok

test settled-clamp {no clamp error reads zero} -body {
    near [figure $ideal {} in_error_mv] 0.0 0.001
} -result ok

test settled-output {unity gain reads zero} -body {
    near [figure $ideal {} out_error_pct] 0.0 0.001
} -result ok

test settled-supply {a block that draws nothing from VDD reads the 1 uA of IBIAS} -body {
    near [figure $ideal {} supply_ua] 1.0 0.001
} -result ok

# ----------------------------------------------------------------------
# Clamp error
# ----------------------------------------------------------------------

test clamp-above {IN 5.5 mV above VCLAMP reads 5.5 mV} -body {
    near [figure $ideal {case_offset 5.5m} in_error_mv] 5.5 0.001
} -result ok

test clamp-below {IN 5.5 mV below VCLAMP reads 5.5 mV} -body {
    near [figure $ideal {case_offset -5.5m} in_error_mv] 5.5 0.001
} -result ok

test clamp-inside {IN 4.5 mV off is inside the band from the ramp on} -body {
    near [figure $ideal {case_offset 4.5m} power_up_us] 0.0 0.01
} -result ok

test clamp-outside {IN 5.5 mV off never settles and reads the whole run} -body {
    near [figure $ideal {case_offset 5.5m} power_up_us] $whole 0.001
} -result ok

# ----------------------------------------------------------------------
# Output error
# ----------------------------------------------------------------------

test output-high {a gain of 1.011 reads 1.1 %} -body {
    near [figure $ideal {case_gain 1.011} out_error_pct] 1.1 0.001
} -result ok

test output-low {a gain of 0.989 reads 1.1 %} -body {
    near [figure $ideal {case_gain 0.989} out_error_pct] 1.1 0.001
} -result ok

# ----------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------

test late-clamp {IN settling last at 17 us reads 7 us} -body {
    near [figure $ideal {case_in_late 17u case_out_late 13u} power_up_us] 7.0 0.02
} -result ok

test late-output {Iout settling last at 17 us reads 7 us} -body {
    near [figure $ideal {case_in_late 13u case_out_late 17u} power_up_us] 7.0 0.02
} -result ok

# ----------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------

# The figure is the current out of VDD at the end plus the 1 uA of IBIAS,
# as the dc bench's supply figure.
test supply-drawn {16.5 uA drawn from VDD reads 17.5 uA} -body {
    near [figure $ideal {case_supply 16.5u} supply_ua] 17.5 0.001
} -result ok

test supply-small {0.5 uA drawn from VDD reads 1.5 uA} -body {
    near [figure $ideal {case_supply 0.5u} supply_ua] 1.5 0.001
} -result ok

# ----------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------

test broken-netlist {a missing netlist gives no figure} -body {
    figure tests/cases/clamped_mirror_absent.spice {} power_up_us
} -result none

cleanupTests
