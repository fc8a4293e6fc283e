# ----------------------------------------------------------------------
# sizing_amplifier.test
# Measured folded cascode in the mirror's sizing
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sizing mirror.tcl]
set build [file join $root build tests sizing_amplifier]
file mkdir $build

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return $value
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------

# Fold sources: pmos, gm 20 uS, 3 uA, 48 um2 a side:
#   (20e-6 * 4.5e-3)^2 / 48 + (3e-6 * 4e-3)^2 / 48 = 1.7175e-16
# Load mirror: nmos, gm 16 uS, 1 uA, 64 um2 a side:
#   (16e-6 * 7e-3)^2 / 64 + (1e-6 * 5e-3)^2 / 64 = 1.96391e-16
# Two sides each: 7.36281e-16 A2; sqrt 2.71345e-8 A over 40 uS is
# 0.678363 mV, three sigma 2.03509 mV.
test offset-hand {three sigma of the fold sources and load mirror by hand} -body {
    set groups {
        {sg13_hv_pmos 20e-6 3e-6 48} {sg13_hv_pmos 20e-6 3e-6 48}
        {sg13_hv_nmos 16e-6 1e-6 64} {sg13_hv_nmos 16e-6 1e-6 64}
    }
    close_to [amplifier::offset $groups 40e-6] 2.03509e-3 1e-5
} -result ok

# One side each, types swapped: (20e-6 * 7e-3)^2 / 48 + (3e-6 * 5e-3)^2 / 48
# + (16e-6 * 4.5e-3)^2 / 64 + (1e-6 * 4e-3)^2 / 64 = 4.94271e-16 A2, three
# sigma 1.66742 mV over 40 uS, against 1.43902 mV with the right types.
test offset-types {each group takes the mismatch of its own device type} -body {
    list \
        [close_to [amplifier::offset {{sg13_hv_pmos 20e-6 3e-6 48} {sg13_hv_nmos 16e-6 1e-6 64}} 40e-6] 1.43902e-3 1e-5] \
        [close_to [amplifier::offset {{sg13_hv_nmos 20e-6 3e-6 48} {sg13_hv_pmos 16e-6 1e-6 64}} 40e-6] 1.66742e-3 1e-5]
} -result {ok ok}

test offset-unknown {an unknown device type is an error} -body {
    amplifier::offset {{sg13_lv_nmos 20e-6 3e-6 48}} 40e-6
} -returnCodes error -match glob -result "*no mismatch of device type 'sg13_lv_nmos'*"

test offset-gain {a g_m,in of zero or garbled is an error} -body {
    list [catch {amplifier::offset {{sg13_hv_pmos 20e-6 3e-6 48}} 0}] \
         [catch {amplifier::offset {{sg13_hv_pmos 20e-6 3e-6 48}} 4e-5x}]
} -result {1 1}

test devices-area {the devices and the area of each group, and a lone device, are read from the netlist} -body {
    set handle [open [file join $root blocks clamped_mirror clamped_mirror.spice]]
    set text [read $handle]
    close $handle
    set area 0.0
    foreach device [amplifier::devices $text fold_a] {
        set area [expr {$area + [lindex $device 2] * [lindex $device 3]}]
    }
    list [llength [amplifier::devices $text fold_a]] [llength [amplifier::devices $text load_b]] $area \
        [lindex [amplifier::devices $text tail_x] 0 0]
} -result {4 2 40.0 tail_x}

test devices-missing {a group missing from the netlist is an error} -body {
    amplifier::devices "* x\n.subckt folded_cascode A B\nxtail_1_1 a b c d sg13_hv_nmos w=2u l=4u ng=1\n.ends folded_cascode\n" fold_a
} -returnCodes error -match glob -result "*no devices of group 'fold_a'*"

# ----------------------------------------------------------------------
# Level of a curve
# ----------------------------------------------------------------------

set levels {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}

# 0.649 lies nearer 0.6, 0.651 nearer 0.7; the ends are found
test nearest-sides {the nearest level on either side of a midpoint} -body {
    list [amplifier::nearest $levels 0.649] [amplifier::nearest $levels 0.651] \
         [amplifier::nearest $levels 0.0] [amplifier::nearest $levels 1.0]
} -result {6 7 0 10}

test nearest-outside {a voltage outside the curve is an error} -body {
    list [catch {amplifier::nearest $levels -0.01}] [catch {amplifier::nearest $levels 1.01}]
} -result {1 1}

test nearest-short {a curve of fewer than three levels is an error} -body {
    amplifier::nearest {0.0 0.1} 0.05
} -returnCodes error -match glob -result "*three levels or more*"

test nearest-order {levels that do not rise are an error} -body {
    amplifier::nearest {0.0 0.2 0.1} 0.1
} -returnCodes error -match glob -result "*must rise*"

# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

test curve-read {a curve written by wrdata is read} -body {
    amplifier::curve [write_text [file join $build good.txt] \
        " 0.00000000e+00  2.16e-05 \n 1.00000000e-02 -2.41e-05 \n 2.0e-02  2.65e-05 \n"]
} -result {{0.00000000e+00 1.00000000e-02 2.0e-02} {2.16e-05 -2.41e-05 2.65e-05}}

test curve-missing {a missing curve is an error} -body {
    amplifier::curve [file join $build nowhere.txt]
} -returnCodes error -match glob -result "*amplifier: no data file*"

test curve-garbled {a garbled, short or infinite line is an error} -body {
    list \
        [catch {amplifier::curve [write_text [file join $build bad1.txt] "0 1\n0.1 2.0x\n0.2 3\n"]}] \
        [catch {amplifier::curve [write_text [file join $build bad2.txt] "0 1\n0.1\n0.2 3\n"]}] \
        [catch {amplifier::curve [write_text [file join $build bad3.txt] "0 1\n0.1 nan\n0.2 3\n"]}] \
        [catch {amplifier::curve [write_text [file join $build bad4.txt] "0 1\n0.1 2 3\n0.2 3\n"]}]
} -result {1 1 1 1}

test curve-short {a curve of fewer than three points is an error} -body {
    amplifier::curve [write_text [file join $build short.txt] "0 1\n0.1 2\n"]
} -returnCodes error -match glob -result "*fewer than three points*"

# Figures that the deck prints at both levels of X
proc printed {} {
    set lines {}
    foreach k {0 1 2} {
        lappend lines "drawn_$k = 9.34e-06" "tail_$k = 4.07e-06" "folds_$k = 8.2e-06" "gain_$k = 4.32e-05" \
            "margin_load_$k = 0.3" "margin_cascode_$k = 1.5"
        foreach group {fold_a fold_b boost_a boost_b load_a load_b} {
            lappend lines "${group}_gm_$k = 2.1e-05" "${group}_current_$k = 3.1e-06"
        }
    }
    return [join $lines \n]
}

# amplifier::measure with ngspice replaced by a fixed output
proc measured_from {output} {
    set ::stub_output $output
    rename compare::run compare::run_kept
    proc compare::run {folder deck} { return $::stub_output }
    set code [catch {amplifier::measure tt $::build 2.2 {floor_gate 0.61 top_gate 1.0 supply_gate 0.8}} result]
    rename compare::run {}
    rename compare::run_kept compare::run
    return [list $code $result]
}

test measure-missing {a figure missing from the deck's output is an error} -body {
    measured_from [regsub {drawn_2 = \S+\n} [printed] ""]
} -match glob -result {1 *no figure 'drawn_2'*}

test measure-garbled {a garbled figure in the deck's output is an error} -body {
    measured_from [regsub {gain_1 = \S+} [printed] "gain_1 = 4.3e-05x"]
} -match glob -result {1 *figure 'gain_1' is '4.3e-05x', not a number*}

# ----------------------------------------------------------------------
# Slew and the amplifier's own targets
# ----------------------------------------------------------------------

test slew-least {the slew current is the smaller of the two, in both orders} -body {
    list [amplifier::slew 2.1e-6 3.0e-6] [amplifier::slew 3.0e-6 2.1e-6]
} -result {2.1e-6 2.1e-6}

test slew-sign {a current of the wrong sign or garbled is an error} -body {
    list [catch {amplifier::slew -2.1e-6 3.0e-6}] [catch {amplifier::slew 3.0e-6 0}] \
         [catch {amplifier::slew 3.0e-6 2x}]
} -result {1 1 1}

set own_figures {margin_load 0.3 margin_cascode 1.5 offset 2.0e-3}

test own-met {figures with room meet the amplifier's own targets} -body {
    amplifier::misses $own_figures 3.71e-3
} -result {}

test own-past {each target of the amplifier a little past its limit is missed} -body {
    list \
        [amplifier::misses [dict replace $own_figures margin_load 0.049] 3.71e-3] \
        [amplifier::misses [dict replace $own_figures margin_cascode 0.049] 3.71e-3] \
        [amplifier::misses [dict replace $own_figures offset 3.72e-3] 3.71e-3]
} -result {margin_load margin_cascode offset}

test own-inside {each target of the amplifier a little inside its limit is met} -body {
    list \
        [amplifier::misses [dict replace $own_figures margin_load 0.051] 3.71e-3] \
        [amplifier::misses [dict replace $own_figures margin_cascode 0.051] 3.71e-3] \
        [amplifier::misses [dict replace $own_figures offset 3.70e-3] 3.71e-3]
} -result {{} {} {}}

test own-missing {a missing or garbled figure of the amplifier is an error} -body {
    list [catch {amplifier::misses [dict remove $own_figures offset] 3.71e-3}] \
         [catch {amplifier::misses [dict replace $own_figures margin_load 0.0x9] 3.71e-3}] \
         [catch {amplifier::misses $own_figures nan}]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Table with the measured amplifier
# ----------------------------------------------------------------------

# mirror::evaluate replaced by figures that move with g_m,in: the top
# damping rises with it, the low damping and overshoot fall
proc table_from {gains} {
    rename mirror::evaluate mirror::evaluate_kept
    proc mirror::evaluate {corner measured} {
        set gm [dict get $measured gm_input]
        return [dict create zeta_top [expr {$gm * 2e4}] zeta_low [expr {1e-5 / $gm}] \
            worst [expr {1e-5 / $gm}] highest [expr {$gm * 1e2}] \
            wa [expr {$gm / 0.42e-12}] slew [expr {[dict get $measured slew_current] * 3 / 4.2e-6}]]
    }
    set figures [dict create gains $gains gm_in [::tcl::mathfunc::min {*}$gains] \
        slew_current 2.1e-6 drawn 9.3e-6]
    set result [amplifier::table tt {} $figures]
    rename mirror::evaluate {}
    rename mirror::evaluate_kept mirror::evaluate
    return [lmap name {zeta_top zeta_low worst highest wa slew supply} {
        format %.4g [dict get $result $name]
    }]
}

# g_m,in of 40 uS at I_floor's gate and 50 uS at the top step's: zeta
# top 1.0 of 50 uS, zeta low 0.25 of 40 uS, the worse row damping 0.2 and
# overshoot 0.005, w_a of 40 uS; swapped, zeta top 0.8 and zeta low 0.2,
# w_a of 50 uS. Supply 9.3 uA + 5 uA + 1 uA.
test table-levels {each damping takes its own level and the row the worse} -body {
    list [table_from {40e-6 50e-6}] [table_from {50e-6 40e-6}]
} -result {{1 0.25 0.2 0.005 9.524e+07 1.5 1.53e-05} {0.8 0.2 0.2 0.005 1.19e+08 1.5 1.53e-05}}

# ----------------------------------------------------------------------
# Exit code of the sizing
# ----------------------------------------------------------------------

# mirror::command with the simulator replaced; the evaluation's slew
# follows the slew current it is given, as mirror::evaluate's does
proc sizing_code {amplifier args} {
    set ::stub_amplifier $amplifier
    rename compare::run compare::run_kept
    rename mirror::measure mirror::measure_kept
    rename mirror::evaluate mirror::evaluate_kept
    rename amplifier::measure amplifier::measure_kept
    proc compare::run {folder deck} { return "gate = 2.5" }
    proc mirror::measure {corner folder gate} {
        return {gm_input 41.9e-6 slew_current 4e-6}
    }
    proc mirror::evaluate {corner measured} {
        set slew [expr {[dict get $measured slew_current] * 3.0e-12 / (0.42e-12 * 10e-6)}]
        return [dict merge $::evaluation [dict create slew $slew \
            gm_input [dict get $measured gm_input] slew_current [dict get $measured slew_current]]]
    }
    proc amplifier::measure {corner folder clamp measured} { return $::stub_amplifier }
    set code [catch {mirror::command [list --folder [file join $::build stub] {*}$args]} result]
    foreach name {compare::run mirror::measure mirror::evaluate amplifier::measure} {
        rename $name {}
        rename ${name}_kept $name
    }
    return [list $code $result]
}

set evaluation {
    rows {} worst 0.63 highest 0.0 top_source 0.538 low_source 1.801
    nA_source 1.681 zeta_top 1.04 zeta_low 0.87 settle 28.0e-6 gm_over_id 6.3
    wa 7.9e7 p2_low 1.8e8 csrc_low 0.03e-12 csrc_top 0.96e-12 input_offset 1.4e-3
}

set amplifier_figures {
    gains {43.2e-6 43.3e-6} gm_in 43.2e-6 drawn 9.3e-6 tail 4.07e-6 folds 6.2e-6
    offset 2.0e-3 margin_load 0.3 margin_cascode 1.5 gate_low 0.61 gate_high 1.0
    source 3.1e-6 sink 3.1e-6 slew_current 3.1e-6
}

test command-both-met {both tables meeting every target exit 0} -body {
    sizing_code $amplifier_figures
} -match glob -output "*sizing table with the measured amplifier:*sizing: every target met*" -result {0 0}

# 2.7 uA gives a slew ratio of 1.93 with the measured amplifier; the
# modelled 4 uA gives 2.86
test command-measured-slew {a slew missed with the measured amplifier exits 1} -body {
    sizing_code [dict replace $amplifier_figures slew_current 2.7e-6]
} -match regexp -output {.*sizing: targets missed with the measured amplifier \(tt slew, ss_cold slew, ss_hot slew, ff_cold slew, ff_hot slew\)\n$} -result {0 1}

test command-modelled-line {the modelled table keeps its own verdict line} -body {
    sizing_code [dict replace $amplifier_figures slew_current 2.7e-6]
} -match regexp -output {^(?!.*sizing: targets missed \().*$} -result {0 1}

test command-margin {a cascode on X out of saturation exits 1} -body {
    sizing_code [dict replace $amplifier_figures margin_cascode 0.04]
} -match glob -output "*targets missed with the measured amplifier (tt margin_cascode,*ff_hot margin_cascode)*" -result {0 1}

test command-supply {a measured supply past its limit exits 1} -body {
    sizing_code [dict replace $amplifier_figures drawn 14.1e-6]
} -match glob -output "*targets missed with the measured amplifier (tt supply,*" -result {0 1}

test command-amplifier-garbled {a garbled figure of the amplifier exits 2} -body {
    sizing_code [dict replace $amplifier_figures offset 2.0e-3x]
} -match glob -output "*sizing: ERROR*" -result {0 2}

# ----------------------------------------------------------------------
# Simulation at tt
# ----------------------------------------------------------------------

# MS gates at I_floor with SRC at its 10 pA level (1.801 V), at
# 2 x 20 uA + I_floor with SRC at its 20 uA level (0.538 V) and at
# 2 x 10 uA + I_floor with SRC at its 10 uA level (0.822 V), VCLAMP 2.20 V
proc measured_tt {} {
    if {![info exists ::amplifier_tt]} {
        set output [compare::run [file join $::build tt sink] [mirror::sink_deck tt {5e-6 1.801 45e-6 0.538 25e-6 0.822}]]
        set gates [dict create floor_gate [compare::figure $output gate_0] top_gate [compare::figure $output gate_1] \
            supply_gate [compare::figure $output gate_2]]
        set ::amplifier_tt [amplifier::measure tt $::build 2.20 $gates]
    }
    return $::amplifier_tt
}

test simulated-sane {the measured figures at tt are sane} -body {
    set a [measured_tt]
    list \
        [expr {[llength [dict get $a gains]] == 2}] \
        [lmap gain [dict get $a gains] {expr {$gain > 20e-6 && $gain < 200e-6}}] \
        [expr {[dict get $a slew_current] > 1e-6 && [dict get $a slew_current] < 8e-6}] \
        [expr {[dict get $a margin_load] > 0 && [dict get $a margin_cascode] > 0}] \
        [expr {[dict get $a gate_low] < [dict get $a gate_high]}] \
        [expr {[dict get $a offset] > 0.5e-3 && [dict get $a offset] < 10e-3}] \
        [expr {[dict get $a drawn] > 5e-6 && [dict get $a drawn] < 20e-6}]
} -result {1 {1 1} 1 1 1 1 1}

# The bias grows with MS's current, so g_m,in at the top step's gate
# exceeds that at I_floor's
test simulated-adaptive {g_m,in rises from I_floor's gate to the top step's} -body {
    lassign [dict get [measured_tt] gains] floor top
    expr {$top > 1.5 * $floor}
} -result 1

# One half of the input pair at half the tail measured at the top step's
# gate, by mirror::input_deck, against the output current per volt of
# the whole folded cascode there: the fold adds little loss, so within
# 15 %.
test simulated-gm {g_m,in agrees with one half of the input pair at the measured tail} -body {
    set a [measured_tt]
    array set kept [array get mirror::plan]
    set mirror::plan(tail) [dict get $a tail]
    set mirror::plan(clamp_guess) 2.20
    set output [compare::run [file join $::build tt input] [mirror::input_deck tt]]
    array set mirror::plan [array get kept]
    set half [compare::figure $output input_transconductance]
    lindex [compare::agree [lindex [dict get $a gains] 1] $half 0.15] 0
} -result 1

# Driven 0.3 V apart, the whole tail leaves one side. While each side's
# fold sources carry more than the tail, X sources and sinks the tail;
# else the starved side takes only its fold current and X gets both
# folds less the tail.
test simulated-slew {the slew current is the tail or both folds less the tail, the lesser} -body {
    set a [measured_tt]
    set tail [dict get $a tail]
    set expected [expr {min($tail, [dict get $a folds] - $tail)}]
    list [lindex [compare::agree [dict get $a source] $expected 0.1] 0] \
         [lindex [compare::agree [dict get $a sink] $expected 0.1] 0]
} -result {1 1}

cleanupTests
