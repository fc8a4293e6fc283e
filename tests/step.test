# ----------------------------------------------------------------------
# step.test
# Figures of the step bench on ideal mirrors
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests step]
source [file join $root tests bench_cases.tcl]

file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Case settings of the ideal mirror: a clean lag of 0.2 us, with the
# bump and the IN excursion at 4 us, inside both runs, and the blips at
# 5.5 us, away from the breakpoints that the bump and the excursion set
set plain {
    case_offset   0
    case_swing    0
    case_swing_at 4u
    case_gain     1
    case_tau      0.2u
    case_bump     0
    case_bump_at  4u
    case_blip     0
    case_blip_in  0
    case_blip_at  5.5u
}

set figures {overshoot_pct settle_us final_error_pct in_excursion_mv tail_pct}

# Runs the step bench at tt 27 C on a case netlist at Ic = ic, with the
# plain settings changed by changes, and returns what ngspice printed.
# Equal runs are made once.
proc output {netlist ic changes} {
    set settings [dict merge $::plain $changes]
    set key [list $netlist $ic $settings]
    if {![dict exists $::outputs $key]} {
        set here [file join $::folder [incr ::run]]
        dict set ::places $key $here
        dict set ::outputs $key [bench_case step.sp $netlist $ic $settings $here]
    }
    return [dict get $::outputs $key]
}
set outputs {}
set places  {}

# Returns the figure name of a run, or none where the bench printed no
# number under it
proc figure {netlist ic changes name} {
    printed_number [output $netlist $ic $changes] $name
}

# Returns the names of the bench's figures that a run printed at all
proc printed {netlist ic changes} {
    set text [output $netlist $ic $changes]
    set found {}
    foreach name $::figures {
        if {[regexp -line "^$name\\s*=" $text]} {
            lappend found $name
        }
    }
    return $found
}


# Returns the largest output current, or the largest distance of IN
# from VCLAMP, in the data that a run wrote for one of its two runs
# (step_fine.txt or step.txt), to show what that run saw alone
proc largest {netlist ic changes file quantity} {
    global plain
    output $netlist $ic $changes
    set here [dict get $::places [list $netlist $ic [dict merge $plain $changes]]]
    set handle [open [file join $here $file]]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $rows] < 2} {
        error "$file of $here holds no data"
    }
    set most -1e99
    foreach row $rows {
        lassign $row -> current -> in -> clamp
        set value [expr {$quantity eq "current" ? $current : abs($in - $clamp)}]
        set most [expr {max($most, $value)}]
    }
    return $most
}

# Writes the ideal mirror without the element that makes one of its
# inner nets into the run folder, and returns its path
proc without {element} {
    global root folder
    set handle [open [file join $root tests cases step_ideal.spice]]
    set lines [split [read $handle] \n]
    close $handle
    set kept [lsearch -all -inline -not -regexp $lines "(?i)^$element\\s"]
    set path [file join $folder step_ideal_no_$element.spice]
    set handle [open $path w]
    puts $handle [join $kept \n]
    close $handle
    return $path
}

set ideal tests/cases/step_ideal.spice

# ----------------------------------------------------------------------
# Clean first-order response
# ----------------------------------------------------------------------

# At 10 uA the bench's tail time constant is 0.211 us, so the coarse run
# ends at 5.11 us and measures the tail from 4.90 us. A lag of 0.2 us
# settles to 1 % in 0.2 us ln 100 = 0.921 us, plus 1 ns for the middle
# of the 2 ns edge.

test clean-overshoot {a first-order lag reads no overshoot} -body {
    near [figure $ideal 10u {} overshoot_pct] 0.0 0.001
} -result ok

test clean-settle {a lag of 0.2 us reads 0.922 us} -body {
    near [figure $ideal 10u {} settle_us] 0.922 0.02
} -result ok

test clean-final {unity gain reads no final error} -body {
    near [figure $ideal 10u {} final_error_pct] 0.0 0.001
} -result ok

test clean-excursion {IN on VCLAMP reads no excursion} -body {
    near [figure $ideal 10u {} in_excursion_mv] 0.0 0.001
} -result ok

test clean-tail {a settled lag reads no tail} -body {
    near [figure $ideal 10u {} tail_pct] 0.0 0.001
} -result ok

# ----------------------------------------------------------------------
# Overshoot
# ----------------------------------------------------------------------

# A bump of 0.099 Ic or 0.101 Ic at 4 us, where the lag lies within 3e-7
# of its final value, reads 9.9 % or 10.1 % of the step Ic.

test overshoot-under {a bump of 9.9 % of the step reads 9.9 %} -body {
    near [figure $ideal 10u {case_bump 0.099} overshoot_pct] 9.9 0.001
} -result ok

test overshoot-over {a bump of 10.1 % of the step reads 10.1 %} -body {
    near [figure $ideal 10u {case_bump 0.101} overshoot_pct] 10.1 0.001
} -result ok

# ----------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------

# At 10 nA the bench's tail time constant is 13.4 us, so the coarse run
# lasts 137 us in steps of at most 0.27 us, and the settling time reads
# up to one step late. Lags of 10.75 us and 10.96 us settle in 49.51 us
# and 50.47 us.

test settle-under {a lag of 10.75 us at 10 nA reads 49.51 us} -body {
    near [figure $ideal 10n {case_tau 10.75u} settle_us] 49.51 0.3
} -result ok

test settle-over {a lag of 10.96 us at 10 nA reads 50.47 us} -body {
    near [figure $ideal 10n {case_tau 10.96u} settle_us] 50.47 0.3
} -result ok

# ----------------------------------------------------------------------
# Final error
# ----------------------------------------------------------------------

test final-under {a gain of 1.0099 reads 0.99 %} -body {
    near [figure $ideal 10u {case_gain 1.0099} final_error_pct] 0.99 0.001
} -result ok

test final-over {a gain of 1.0101 reads 1.01 %} -body {
    near [figure $ideal 10u {case_gain 1.0101} final_error_pct] 1.01 0.001
} -result ok

test final-low {a gain of 0.9899 reads 1.01 %} -body {
    near [figure $ideal 10u {case_gain 0.9899} final_error_pct] 1.01 0.001
} -result ok

# ----------------------------------------------------------------------
# IN excursion
# ----------------------------------------------------------------------

test excursion-above {IN 12.3 mV above VCLAMP at 4 us reads 12.3 mV} -body {
    near [figure $ideal 10u {case_swing 12.3m} in_excursion_mv] 12.3 0.001
} -result ok

test excursion-below {IN 12.3 mV below VCLAMP at 4 us reads 12.3 mV} -body {
    near [figure $ideal 10u {case_swing -12.3m} in_excursion_mv] 12.3 0.001
} -result ok

test excursion-offset {IN held 3 mV off VCLAMP reads 3 mV} -body {
    near [figure $ideal 10u {case_offset 3m} in_excursion_mv] 3.0 0.001
} -result ok

# ----------------------------------------------------------------------
# Larger of the two runs
# ----------------------------------------------------------------------

# At 10 nA the coarse run takes steps of up to 0.27 us and can step over
# a blip of 10 ns at 5.5 us, which the fine run samples every 2 ns or
# less. A blip of 0.05 Ic reads 5 %, and its last sample, 10 ns after
# 5.5 us, reads a settling time of 4.51 us. Each test also shows that
# the coarse run stepped over the blip: its output stays below 2.01 Ic,
# or IN within 1 mV.

test fine-overshoot {a blip of 5 % that the coarse run steps over reads 5 %} -body {
    set changes {case_blip 0.05}
    list [near [figure $ideal 10n $changes overshoot_pct] 5.0 0.001] \
        [expr {[largest $ideal 10n $changes step.txt current] < 20.1e-9}]
} -result {ok 1}

test fine-settle {a blip that the coarse run steps over, ending at 5.51 us, reads 4.51 us} -body {
    set changes {case_blip 0.05}
    list [near [figure $ideal 10n $changes settle_us] 4.51 0.003] \
        [expr {[largest $ideal 10n $changes step.txt current] < 20.1e-9}]
} -result {ok 1}

test fine-excursion {an IN blip of 12.3 mV that the coarse run steps over reads 12.3 mV} -body {
    set changes {case_blip_in 12.3m}
    list [near [figure $ideal 10n $changes in_excursion_mv] 12.3 0.001] \
        [expr {[largest $ideal 10n $changes step.txt excursion] < 1e-3}]
} -result {ok 1}

# At 1 uA the coarse run lasts 10.04 us and the fine run 7 us, so a bump
# at 8.5 us lies in the coarse run alone. A bump of 0.05 Ic stays
# outside the band of 0.01 Ic until 80 ns after its peak, and the coarse
# run's steps of up to 14 ns make the settling time read up to one step
# late. Each test also shows that the fine run's output stays below
# 2.01 Ic, or IN within 1 mV.

test coarse-overshoot {a bump of 5 % after the fine run reads 5 %} -body {
    set changes {case_bump 0.05 case_bump_at 8.5u}
    list [near [figure $ideal 1u $changes overshoot_pct] 5.0 0.001] \
        [expr {[largest $ideal 1u $changes step_fine.txt current] < 2.01e-6}]
} -result {ok 1}

test coarse-settle {a bump after the fine run, ending at 8.58 us, reads 7.58 us} -body {
    set changes {case_bump 0.05 case_bump_at 8.5u}
    list [near [figure $ideal 1u $changes settle_us] 7.58 0.015] \
        [expr {[largest $ideal 1u $changes step_fine.txt current] < 2.01e-6}]
} -result {ok 1}

test coarse-excursion {an excursion of 12.3 mV after the fine run reads 12.3 mV} -body {
    set changes {case_swing 12.3m case_swing_at 8.5u}
    list [near [figure $ideal 1u $changes in_excursion_mv] 12.3 0.001] \
        [expr {[largest $ideal 1u $changes step_fine.txt excursion] < 1e-3}]
} -result {ok 1}

# ----------------------------------------------------------------------
# Unsettled tail
# ----------------------------------------------------------------------

# At 1 uA the bench's tail time constant is 0.704 us, so the coarse run
# ends 9.042 us after the step and measures the tail from 8.338 us. A lag of 4 us is
# left with 10.43 % of the step at the end and 12.44 % at the hold,
# which reads (12.44 - 10.43) / (100 - 10.43) = 2.24 % of the step seen.
# The last point before the hold lies up to 14 ns early, which adds up
# to 0.05 %.

test tail-unsettled {a lag of 4 us at 1 uA reads a tail of 2.24 %} -body {
    near [figure $ideal 1u {case_tau 4u} tail_pct] 2.24 0.06
} -result ok

# At 10 uA the coarse run ends at 5.11 us and the fine run at 7 us. A lag
# of 3 us rises all the way and has no overshoot, so the fine run's
# points after 5.11 us, which lie above the coarse run's last point,
# must not read as one.

test tail-overshoot {a slow lag that rises all the way reads no overshoot} -body {
    near [figure $ideal 10u {case_tau 3u} overshoot_pct] 0.0 0.01
} -result ok

# ----------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------

test broken-netlist {a missing netlist prints no figure} -body {
    printed tests/cases/step_ideal_absent.spice 10u {}
} -result {}

test broken-src {a mirror without the net SRC prints no figure} -body {
    printed [without rsrc] 10u {}
} -result {}

test broken-x {a mirror without the net X prints no figure} -body {
    printed [without rx] 10u {}
} -result {}

test broken-output {an output that never moves gives no overshoot} -body {
    figure $ideal 10u {case_gain 0} overshoot_pct
} -result none

cleanupTests
