# ----------------------------------------------------------------------
# sizing_mirror.test
# Equations and arithmetic of the mirror's sizing
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sizing mirror.tcl]
source [file join $root sizing run.tcl]

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return $value
}

proc sorted_roots {roots} {
    set pairs {}
    foreach {real imaginary} $roots {
        lappend pairs [list [format %.6g $real] [format %.6g $imaginary]]
    }
    return [lsort -index 0 -real [lsort -index 1 -real $pairs]]
}

# ----------------------------------------------------------------------
# Equations of the paper
# ----------------------------------------------------------------------

# gma 10 uS and wa 1e8 /s need at least 100 fF at the output.
test paper-least-cpa {equation (2) by hand} -body {
    close_to [paper::least_cpa 10e-6 1e8] 100e-15 1e-12
} -result ok

# 10 uS * 20 uS / (1e8 * (1 uS + 20 uS)) = 95.24 fF
test paper-least-cp {equation (6) by hand} -body {
    close_to [paper::least_cp 20e-6 10e-6 1e-6 1e8] 95.238e-15 1e-4
} -result ok

# 20 uS (1e-8 - 1 pF / 10 uS) - 1 pF * 1 uS / 10 uS < 0: no C_A needed
test paper-least-ca {equation (8) by hand} -body {
    close_to [paper::least_ca 1e-12 20e-6 10e-6 1e-6 1e8] [expr {20e-6 * (1e-8 - 1e-7) - 1e-13}] 1e-9
} -result ok

test paper-seven-reduces {equation (7) with no C_A is equation (5)} -body {
    set five  [paper::polynomial5 1e-12 0.2e-12 20e-6 1e-8 10e-6 1e-6 1e8]
    set seven [paper::polynomial7 1e-12 0.2e-12 0.0 20e-6 1e-8 10e-6 1e-6 1e8]
    expr {$five eq $seven}
} -result 1

# tau1 = 1 pF * 26 mV / (1000 * 1 nA) = 26 ns
test paper-tau1 {equation (11) by hand} -body {
    close_to [paper::tau1 1e-12 0.026 1000 1e-9] 26e-9 1e-12
} -result ok

# ln((0.9 / 0.5) * (0.5 / 0.1)^1) = ln 9
test paper-delay {equation (12) by hand} -body {
    close_to [paper::delay 1.0 0.0 0.5 0.9] [expr {log(9.0)}] 1e-12
} -result ok

test paper-delay-order {equation (12) refuses r above R} -body {
    paper::delay 1.0 0.0 0.9 0.5
} -returnCodes error -match glob -result "*need 0 < r < R < 1*"

# s^2 + 2 s + 5 has roots -1 -+ 2j; s^2 + 3 s + 2 has -2 and -1
test paper-roots {roots of a quadratic by hand} -body {
    list [sorted_roots [paper::roots 1 2 5]] [sorted_roots [paper::roots 1 3 2]]
} -result {{{-1 -2} {-1 2}} {{-2 0} {-1 0}}}

# ----------------------------------------------------------------------
# Cubic and damping
# ----------------------------------------------------------------------

# (s + 3)(s^2 + 2 s + 5) = s^3 + 5 s^2 + 11 s + 15
test cubic-hand {roots of a cubic by hand} -body {
    sorted_roots [mirror::cubic 1 5 11 15]
} -result {{-3 0} {-1 -2} {-1 2}}

# The same roots scaled by 1e6 in s, as the loop's coefficients are
test cubic-scaled {roots of a badly scaled cubic} -body {
    sorted_roots [mirror::cubic 1e-18 5e-12 11e-6 15]
} -result {{-3e+06 0} {-1e+06 -2e+06} {-1e+06 2e+06}}

# A cubic whose slope changes sign left of its real root
test cubic-turning {a cubic that defeats Newton from the left} -body {
    set roots [mirror::cubic 2.5387e-20 4.3e-12 2.1338e-4 2.883]
    expr {[llength $roots] == 6}
} -result 1

# -1 -+ 2j has damping 1/sqrt(5); -3 -+ 4j has 3/5
test damping-least {the least damping of two pairs, in both orders} -body {
    list [format %.4f [mirror::least_damping {-1 -2 -1 2 -3 -4 -3 4}]] \
         [format %.4f [mirror::least_damping {-3 -4 -3 4 -1 -2 -1 2}]]
} -result {0.4472 0.4472}

test damping-real {real roots only give a damping of one} -body {
    mirror::least_damping {-1 0 -2 0 -3 0}
} -result 1.0

# A pair of damping 0.5 beside a far real pole overshoots by
# exp(-pi 0.5 / sqrt(0.75)) = 16.30 %, and one of 0.7071 by exp(-pi) = 4.32 %.
test overshoot-hand {step overshoot of known poles by hand} -body {
    set half [list -0.5 [expr {-sqrt(0.75)}] -0.5 [expr {sqrt(0.75)}] -1e4 0]
    list [format %.4f [mirror::overshoot $half]] [format %.4f [mirror::overshoot {-1 -1 -1 1 -1000 0}]]
} -result {0.1630 0.0432}

test overshoot-order {the overshoot does not hang on the order of the poles} -body {
    expr {[format %.6f [mirror::overshoot {-1000 0 -1 1 -1 -1}]] eq [format %.6f [mirror::overshoot {-1 -1 -1000 0 -1 1}]]}
} -result 1

test overshoot-real {three real poles do not overshoot} -body {
    mirror::overshoot {-1 0 -2 0 -3 0}
} -result 0.0

test overshoot-unstable {a pole in the right half-plane is an error} -body {
    mirror::overshoot {0.1 1 0.1 -1 -3 0}
} -returnCodes error -match glob -result "*not in the left half-plane*"

test overshoot-count {the overshoot needs three poles} -body {
    mirror::overshoot {-1 0 -2 0}
} -returnCodes error -match glob -result "*need three poles*"

# zeta^2 = wa ca^2 / (4 gms (ca + cp)): 1e8 * 9e-24 / (4 * 400e-6 * 4e-12)
test damping-top {the top-step damping by hand} -body {
    close_to [mirror::top_damping 1e8 3e-12 1e-12 400e-6] [expr {sqrt(1e8 * 9e-24 / (4 * 400e-6 * 4e-12))}] 1e-12
} -result ok

# crossover 1e8 * 3/4, zeta^2 = 3e8 / (4 * 0.75e8) = 1
test damping-low {the lowest-current damping by hand} -body {
    close_to [mirror::low_damping 1e8 3e-12 1e-12 3e8] 1.0 1e-12
} -result ok

# With the loop's second pole far away, the cubic's pair meets the top
# damping of the plan.
test damping-limit {the cubic tends to the top-step damping} -body {
    set roots [mirror::loop_roots 1e-12 3e-12 400e-6 1e8 1e14]
    close_to [mirror::least_damping $roots] [mirror::top_damping 1e8 3e-12 1e-12 400e-6] 1e-3
} -result ok

# ----------------------------------------------------------------------
# Settling and mismatch
# ----------------------------------------------------------------------

# tau = (3 pF + 1 pF / 1000) * 25.85 mV / 20 nA; 1 % of the step is 0.995
test settling-hand {1 % settling by hand} -body {
    set tau [expr {(3e-12 + 1e-15) * 0.02585 / 20e-9}]
    close_to [mirror::settling 3e-12 1e-12 1000 0.02585 20e-9] [expr {$tau * log(0.995 / 0.005)}] 1e-12
} -result ok

# sigma of VT of a pair: sqrt(2) * 7 mV / sqrt(225 um2) = 0.660 mV
test mismatch-hand {three sigma of the gain error by hand} -body {
    set threshold [expr {sqrt(2.0) * 0.007 / 15.0}]
    set factor [expr {sqrt(2.0) * 0.005 / 15.0}]
    close_to [mirror::mismatch 6.25] [expr {3 * hypot(6.25 * $threshold, $factor)}] 1e-12
} -result ok

# sigma of VT of the input pair: sqrt(2) * 7 mV / sqrt(320 um2) = 0.553 mV
test offset-hand {three sigma of the input pair's offset by hand} -body {
    set threshold [expr {sqrt(2.0) * 0.007 / sqrt(320.0)}]
    set factor [expr {sqrt(2.0) * 0.005 / sqrt(320.0)}]
    close_to [mirror::pair_offset 20.0] [expr {3 * hypot($threshold, $factor / 20.0)}] 1e-12
} -result ok

# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

test figure-found {a printed figure is read} -body {
    compare::figure "x = 1\ngate = 2.5e+00\n" gate
} -result 2.5e+00

test figure-missing {a missing figure is an error} -body {
    compare::figure "x = 1\n" gate
} -returnCodes error -match glob -result "*no figure 'gate'*"

test figure-garbled {a garbled figure is an error} -body {
    compare::figure "gate = 2.5e+0x0\n" gate
} -returnCodes error -match glob -result "*not a number*"

test figure-nan {a figure of nan or inf is an error, not a number} -body {
    list [catch {compare::figure "gate = nan\n" gate}] [catch {compare::figure "gate = inf\n" gate}] \
         [catch {compare::figure "gate = 0x10\n" gate}]
} -result {1 1 1}

test figure-twice {a figure printed twice is an error} -body {
    compare::figure "gate = 1\ngate = 2\n" gate
} -returnCodes error -match glob -result "*printed 2 times*"

test run-error {a deck that ngspice rejects is an error} -body {
    compare::run [file join $root build tests sizing_mirror bad] "* bad deck\nx1 a b nokit_device\n.end"
} -returnCodes error -match glob -result "compare: ngspice*"

test corner-unknown {an unknown corner is an error} -body {
    compare::corner nokit
} -returnCodes error -match glob -result "*unknown corner 'nokit'*"

# ----------------------------------------------------------------------
# Pending comparisons
# ----------------------------------------------------------------------

test run-listed {pending rows of the comparisons are read} -body {
    run::listed "arnix:sizing:poles   some reason\narnix:miss:x  other\narnix:sizing:delay  why not\n"
} -result {poles delay}

test run-agree {agreeing comparisons without rows pass} -body {
    run::judge {stability delay} {stability agrees delay agrees} {}
} -result {}

test run-listed-agrees {an agreeing comparison with a row fails} -body {
    run::judge {stability delay} {stability agrees delay agrees} {delay}
} -result {{delay agrees, so its row arnix:sizing:delay must be dropped}}

test run-unlisted-disagrees {a disagreeing comparison without a row fails} -body {
    run::judge {stability delay} {stability DISAGREES delay agrees} {}
} -result {{stability disagrees and has no pending row}}

test run-listed-disagrees {a disagreeing comparison with a row is a listed miss} -body {
    run::judge {stability delay} {stability DISAGREES delay agrees} {stability}
} -result {}

test run-missing {a comparison with no verdict fails} -body {
    run::judge {stability delay} {stability agrees} {}
} -result {{no verdict for delay}}

test run-verdicts {closing lines are read} -body {
    run::verdicts "x\ncomparison poles: agrees (worst error 2 %)\ncomparison delay: DISAGREES (worst 40 %)\n"
} -result {poles agrees delay DISAGREES}

# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------

# Figures of one corner that meet every target with some room
set corner_figures {
    zeta_top   1.04
    zeta_low   0.87
    highest    0.0
    slew       2.18
    settle     28.0e-6
    mismatch   0.0152
    supply     14.5e-6
    top_source 0.538
}

# Each target with its limit and the side on which it is missed
set target_limits {
    zeta_top   {0.75   below}
    zeta_low   {0.75   below}
    highest    {0.028  above}
    slew       {2.0    below}
    settle     {50e-6  above}
    mismatch   {0.02   above}
    supply     {20e-6  above}
    top_source {0.299  below}
}

# Figures with one target moved to a thousandth past or inside its limit
proc moved_figures {name step} {
    lassign [dict get $::target_limits $name] limit side
    set sign [expr {$side eq "above" ? 1.0 : -1.0}]
    set value [expr {$limit * (1.0 + $sign * $step)}]
    return [dict replace $::corner_figures $name $value]
}

test targets-met {figures with room meet every target} -body {
    mirror::misses $corner_figures
} -result {}

test targets-past {each target a thousandth past its limit is missed} -body {
    lmap name [dict keys $target_limits] {mirror::misses [moved_figures $name 1e-3]}
} -result {zeta_top zeta_low highest slew settle mismatch supply top_source}

test targets-inside {each target a thousandth inside its limit is met} -body {
    lmap name [dict keys $target_limits] {llength [mirror::misses [moved_figures $name -1e-3]]}
} -result {0 0 0 0 0 0 0 0}

test targets-two {two missed targets are both named, in both orders} -body {
    list \
        [mirror::misses [dict replace $corner_figures slew 1.9 settle 60e-6]] \
        [mirror::misses [dict replace $corner_figures settle 60e-6 slew 1.9]]
} -result {{slew settle} {slew settle}}

test targets-missing {a missing figure is an error} -body {
    mirror::misses [dict remove $corner_figures supply]
} -returnCodes error -match glob -result "*no figure 'supply'*"

test targets-garbled {a garbled or infinite figure is an error} -body {
    list \
        [catch {mirror::misses [dict replace $corner_figures slew 2.1x]} message] $message \
        [catch {mirror::misses [dict replace $corner_figures settle inf]}] \
        [catch {mirror::misses [dict replace $corner_figures settle nan]}]
} -result {1 {figure 'slew' is '2.1x', not a number} 1 1}

# ----------------------------------------------------------------------
# Exit code of the sizing
# ----------------------------------------------------------------------

# Runs mirror::command with the simulator replaced: every corner gives
# the figures of one evaluation, and the amplifier figures that meet
# its own targets.
proc sizing_code {evaluation args} {
    set ::stub_evaluation $evaluation
    rename compare::run compare::run_kept
    rename mirror::measure mirror::measure_kept
    rename mirror::evaluate mirror::evaluate_kept
    rename amplifier::measure amplifier::measure_kept
    proc compare::run {folder deck} { return "gate = 2.5" }
    proc mirror::measure {corner folder gate} { return {} }
    proc mirror::evaluate {corner measured} { return $::stub_evaluation }
    proc amplifier::measure {corner folder clamp measured} { return $::amplifier_figures }
    set code [catch {mirror::command [list --folder [file join $::root build tests sizing_mirror stub] {*}$args]} result]
    rename compare::run {}
    rename mirror::measure {}
    rename mirror::evaluate {}
    rename amplifier::measure {}
    rename compare::run_kept compare::run
    rename mirror::measure_kept mirror::measure
    rename mirror::evaluate_kept mirror::evaluate
    rename amplifier::measure_kept amplifier::measure
    return [list $code $result]
}

set evaluation {
    rows {} worst 0.63 highest 0.0 slew 2.18 top_source 0.538 low_source 1.801
    nA_source 1.681 zeta_top 1.04 zeta_low 0.87 settle 28.0e-6 gm_over_id 6.3
    wa 7.9e7 p2_low 1.8e8 csrc_low 0.03e-12 csrc_top 0.96e-12 input_offset 1.4e-3
    gm_input 41.9e-6 slew_current 4e-6
}

set amplifier_figures {
    gains {43.2e-6 43.3e-6} gm_in 43.2e-6 drawn 9.3e-6 tail 4.07e-6 folds 6.2e-6
    offset 2.0e-3 margin_load 0.3 margin_cascode 1.5 gate_low 0.61 gate_high 1.0
    source 3.1e-6 sink 3.1e-6 slew_current 3.1e-6
}

test command-met {a sizing that meets every target exits 0} -body {
    sizing_code $evaluation
} -match glob -output "*sizing: every target met*" -result {0 0}

test command-missed {a missed target exits 1 and is named} -body {
    sizing_code [dict replace $evaluation slew 1.9]
} -match glob -output "*sizing: targets missed (tt slew, *ff_hot slew)*" -result {0 1}

test command-raised {a target raised past the figures exits 1} -body {
    sizing_code $evaluation --set slew_least=100
} -match glob -output "*sizing: targets missed*" -result {0 1}

test command-error {a figure that cannot be read exits 2} -body {
    sizing_code [dict remove $evaluation settle]
} -match glob -output "*sizing: ERROR*" -result {0 2}

# run.tcl fails when mirror.tcl exits non-zero: stand-in scripts in a
# copy of the folder layout give agreeing comparisons and a chosen exit.
proc gate_status {mirror_code} {
    set top [file join $::root build tests sizing_mirror gate]
    file delete -force $top
    file mkdir [file join $top sizing] [file join $top signoff]
    close [open [file join $top signoff pending] w]
    foreach {script text} {
        stability.tcl {puts "comparison stability: agrees (worst error 1 %)\ncomparison poles: agrees (worst error 1 %)"}
        timing.tcl    {puts "comparison late_time_constant: agrees (worst error 1 %)\ncomparison tau1: agrees (worst error 1 %)\ncomparison delay: agrees (worst error 1 %)"}
    } {
        set handle [open [file join $top sizing $script] w]
        puts $handle $text
        close $handle
    }
    set handle [open [file join $top sizing mirror.tcl] w]
    puts $handle "puts {sizing: stand-in}\nexit $mirror_code"
    close $handle
    set kept $run::here
    set run::here [file join $top sizing]
    set status [run::main]
    set run::here $kept
    return $status
}

test gate-mirror {make sizing fails when the mirror's sizing fails} -body {
    list [gate_status 0] [gate_status 1] [gate_status 2]
} -match glob -output "*" -result {0 1 1}

cleanupTests
