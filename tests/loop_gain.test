# ----------------------------------------------------------------------
# loop_gain.test
# Loop-gain measurement of the clamped mirror
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root blocks clamped_mirror loop_gain.tcl]

set work [file join $root build tests loop_gain]
file mkdir $work

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return $value
}

proc within {value expected margin} {
    if {abs($value - $expected) <= $margin} {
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

set pi [expr {acos(-1.0)}]

# Frequencies of 40 points a decade from 1 kHz to 1 GHz, shifted by half
# a step so that no crossing falls on a point
proc band {} {
    set frequencies {}
    for {set k 0} {$k < 240} {incr k} {
        lappend frequencies [expr {10 ** (3.0 + ($k + 0.5) / 40.0)}]
    }
    return $frequencies
}

# T0 / ((1 + j f / f1) (1 + j f / f2) ...) at each frequency
proc poles {frequencies gain corners} {
    set gains {}
    foreach frequency $frequencies {
        set value [list $gain 0.0]
        foreach corner $corners {
            set value [loop_gain::divide $value [list 1.0 [expr {$frequency / $corner}]]]
        }
        lappend gains $value
    }
    return $gains
}

# Complex gains from magnitudes in dB and phases in degrees
proc gains_of {magnitudes phases} {
    lmap magnitude $magnitudes phase $phases {
        set size [expr {10 ** ($magnitude / 20.0)}]
        set angle [expr {$phase * $::pi / 180.0}]
        list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]
    }
}

# ----------------------------------------------------------------------
# Variant of the schematic
# ----------------------------------------------------------------------

proc committed {} {
    set handle [open [file join $::root blocks clamped_mirror clamped_mirror.spice]]
    set text [read $handle]
    close $handle
    return $text
}

test variant-made {the committed schematic gives the broken loop} -body {
    set text [loop_gain::variant [committed]]
    list \
        [regexp -all -line {^xamp INX VCLAMP X IBIAS VBP VDD VSS folded_cascode$} $text] \
        [regexp -all -line {^xamp IN VCLAMP } $text] \
        [regexp -all -line {^\.subckt clamped_mirror_loop IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS INX$} $text] \
        [regexp -all -line {^\.ends clamped_mirror_loop$} $text] \
        [regexp -all -line {^\.subckt clamped_mirror } $text]
} -result {1 0 1 1 0}

test variant-absent {a schematic without the amplifier's line is an error} -body {
    loop_gain::variant [string map {"xamp IN VCLAMP X" "xamp VCLAMP IN X"} [committed]]
} -returnCodes error -match glob -result "*'xamp IN VCLAMP X IBIAS VBP VDD VSS folded_cascode' occurs 0 times*"

test variant-twice {a schematic with the amplifier's line twice is an error} -body {
    set line "xamp IN VCLAMP X IBIAS VBP VDD VSS folded_cascode"
    loop_gain::variant [string map [list $line "$line\n$line"] [committed]]
} -returnCodes error -match glob -result "*occurs 2 times*"

test variant-ports {a block with other ports is an error} -body {
    loop_gain::variant [string map {"clamped_mirror IN OUT VG1" "clamped_mirror OUT IN VG1"} [committed]]
} -returnCodes error -match glob -result "*'.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS' occurs 0 times*"

# ----------------------------------------------------------------------
# Cut of a flat netlist
# ----------------------------------------------------------------------

proc flat_case {} {
    set handle [open [file join $::root tests cases loop_cut_flat.spice]]
    set text [read $handle]
    close $handle
    return $text
}

# Transistors of a cut text whose gate is on a given net
proc gates_on {text net} {
    set found {}
    foreach line [loop_gain::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string match sg13_* [lindex $words 5]]
                && [string equal -nocase [lindex $words 2] $net]} {
            lappend found [lindex $words 0]
        }
    }
    return [lsort $found]
}

test schematic-inputs {the schematic has 16 transistors with their gate on IN} -body {
    loop_gain::schematic_inputs
} -result 16

test cut-moved {the cut moves the four input fingers and nothing else} -body {
    lassign [loop_gain::cut [flat_case] 4] text moved offset
    list \
        [lsort $moved] \
        [gates_on $text INX] \
        [gates_on $text IN] \
        [gates_on $text VCLAMP] \
        [regexp -all -line {^X10 net_23_92_10_15 VG1 IN VSS } $text] \
        [regexp -all -line {^X11 IN VSS IN VSS } $text] \
        [regexp -all -line {^X12 src IN cap_cmim } $text] \
        [regexp -all -line {^Cw[124] IN } $text] \
        [regexp -all -line {^\.subckt clamped_mirror_loop IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS INX$} $text] \
        [regexp -all -line {^\.ends clamped_mirror_loop$} $text]
} -result {{X1 X13 X2 X3} {X1 X13 X2 X3} {} {X4 X5 X6 X7} 1 1 1 3 1 1}

test cut-offset {the clamp offset reads an INX finger against a VCLAMP finger on the tail} -body {
    lindex [loop_gain::cut [flat_case] 4] 2
} -result {(@n.xdut.x1.nsg13_hv_nmos[vgs] - @n.xdut.x4.nsg13_hv_nmos[vgs]) * 1000}

test cut-offset-apart {input fingers that share no terminal with a VCLAMP finger are an error} -body {
    loop_gain::cut [string map {"xamp_tail VCLAMP" "xamp_fc VCLAMP" "VCLAMP xamp_tail" "VCLAMP xamp_fc"} [flat_case]] 4
} -returnCodes error -match glob -result "*no transistor on VCLAMP shares a channel terminal*"

test cut-count {a cut that moves one gate more or fewer than the schematic has is an error} -body {
    list \
        [catch {loop_gain::cut [flat_case] 3} message] $message \
        [catch {loop_gain::cut [flat_case] 5} message] $message \
        [catch {loop_gain::cut [flat_case] 4}]
} -result {1 {loop_gain: the cut moves 4 gates from IN, the schematic has 3} 1 {loop_gain: the cut moves 4 gates from IN, the schematic has 5} 0}

test cut-schematic-count {the fixture of four fingers against the schematic's 16 is an error} -body {
    loop_gain::loop_netlist [flat_case]
} -returnCodes error -result {loop_gain: the cut moves 4 gates from IN, the schematic has 16}

test cut-none {a netlist with no gate on IN is an error} -body {
    set moved {"xamp_tail IN" "xamp_tail VCLAMP" "xamp_fa IN" "xamp_fa VCLAMP" "xamp_tail in" "xamp_tail VCLAMP"
               "+ IN" "+ VCLAMP"}
    loop_gain::cut [string map $moved [flat_case]] 4
} -returnCodes error -result {loop_gain: no transistor of the netlist has its gate on IN}

test cut-garbled {a garbled or missing netlist is an error} -body {
    set text [flat_case]
    set cases [list \
        "" \
        "garbled text\nwithout a block" \
        [string map {".subckt clamped_mirror " ".subckt clamped_mirror_x "} $text] \
        [string map {".ends" ""} $text] \
        [string map {"X14 VDD vbp xamp_fa VDD" "X14 VDD vbp xamp_fa"} $text] \
        [string map {"clamped_mirror IN OUT" "clamped_mirror OUT IN"} $text] \
        [string map {"Cw4 IN src" "Cw4 INX src"} $text] \
        [string map {"X12 src IN" "X12 inx IN"} $text] \
        "+ IN VSS\n$text"]
    lmap case $cases {catch {loop_gain::cut $case 4}}
} -result {1 1 1 1 1 1 1 1 1}

test cut-hierarchical {the schematic is broken at the amplifier's instance, not cut} -body {
    set loop [loop_gain::loop_netlist [committed]]
    list \
        [dict get $loop inputs] \
        [regexp -all -line {^xamp INX VCLAMP X } [dict get $loop text]] \
        [string match "*xinput.xa1.*xinput.xb1.*" [dict get $loop offset]] \
        [catch {loop_gain::cut [committed] 16} message] $message
} -result {16 1 1 1 {loop_gain: the block's netlist is not flat}}

test cut-hierarchical-count {a broken schematic with another count on INX is an error} -body {
    loop_gain::loop_netlist [string map {"xa16 DA GA S B" "xa16 DA B S B"} [committed]]
} -returnCodes error -result {loop_gain: the break moves 15 gates from IN, the schematic has 16}

# ----------------------------------------------------------------------
# Capacitance of a study
# ----------------------------------------------------------------------

test scale-nets {the capacitors on the named nets are scaled, each once} -body {
    set text [loop_gain::scale_capacitors [flat_case] {xamp_fa xamp_fb} 0.5]
    list \
        [regexp -all -inline -line {^Cw\d .*$} $text] \
        [regexp -all -line {^Cw\d } [loop_gain::scale_capacitors [flat_case] * 0]]
} -result {{{Cw1 IN VSS 7.40169e-14} {Cw2 IN xamp_fa 2.973615e-15} {Cw3 xamp_fa xamp_fb 6.485e-15} {Cw4 IN src 6.2829e-14}} 4}

test scale-refused {no capacitor on the nets, a garbled capacitor or a bad factor is an error} -body {
    list \
        [catch {loop_gain::scale_capacitors [flat_case] {nowhere} 0} message] $message \
        [catch {loop_gain::scale_capacitors [string map {7.40169e-14 7.4f} [flat_case]] IN 0}] \
        [catch {loop_gain::scale_capacitors [string map {"Cw1 IN VSS" "Cw1 IN"} [flat_case]] IN 0}] \
        [catch {loop_gain::scale_capacitors [flat_case] IN -1}] \
        [catch {loop_gain::scale_capacitors [flat_case] IN x}]
} -result {1 {loop_gain: no capacitor lies on nowhere} 1 1 1 1}

test study-options {a study's words give corner, current, netlist, scalings and folder} -body {
    lassign [loop_gain::study_options {ff_cold 10p net.spice --scale xamp_fa,xamp_fb 0 --scale IN 2 --folder out}] \
        corner label path scalings folder
    list $corner $label $path $scalings [file tail $folder] \
        [catch {loop_gain::study_options {ff_cold 10p net.spice --scale IN --folder out}}] \
        [catch {loop_gain::study_options {ff_cold 10p net.spice}}]
} -result {ff_cold 10p net.spice {xamp_fa,xamp_fb 0 IN 2} out 1 1}

test study-missing {a study of a missing netlist exits 2} -body {
    loop_gain::command [list --study ff_cold 10p [file join $work nowhere.spice] --folder [file join $work study]]
} -match glob -errorOutput "*no readable file*" -result 2

# ----------------------------------------------------------------------
# Data written by wrdata
# ----------------------------------------------------------------------

set two_vectors " 1.00000000e+03 -9.99e-01  6.26e-04  1.00000000e+03  9.98e-04  6.26e-04 \n\
 3.16227766e+03 -9.98e-01  1.98e-03  3.16227766e+03  1.00e-03  1.98e-03 \n\
 1.00000000e+04 -9.97e-01  6.26e-03  1.00000000e+04  1.03e-03  6.26e-03 \n"

test read-good {rows of two vectors are read} -body {
    loop_gain::read_data [write_text [file join $work good.txt] $two_vectors] 2 3
} -result {{1000.0 {-0.999 0.000626} {0.000998 0.000626}} {3162.27766 {-0.998 0.00198} {0.001 0.00198}} {10000.0 {-0.997 0.00626} {0.00103 0.00626}}}

test read-missing {a missing data file is an error} -body {
    loop_gain::read_data [file join $work nowhere.txt] 2 3
} -returnCodes error -match glob -result "*no data file*"

test read-garbled {a garbled, infinite, short or long line is an error} -body {
    set lines [split [string trimright $two_vectors \n] \n]
    set results {}
    foreach {old new} {-9.98e-01 -9.98e-0x1 -9.98e-01 nan 1.00e-03 inf "1.00e-03  1.98e-03" "1.00e-03" "1.98e-03 " "1.98e-03 7 "} {
        set text [join [lreplace $lines 1 1 [string map [list $old $new] [lindex $lines 1]]] \n]
        lappend results [catch {loop_gain::read_data [write_text [file join $work bad.txt] $text] 2 3} message] \
            [string match "*garbled line*" $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test read-frequency {vectors on different frequencies are an error} -body {
    set text [string map {"3.16227766e+03  1.00e-03" "3.16227767e+03  1.00e-03"} $two_vectors]
    loop_gain::read_data [write_text [file join $work apart.txt] $text] 2 3
} -returnCodes error -match glob -result "*different frequencies*"

test read-short {a row fewer or more than the band is an error} -body {
    set path [write_text [file join $work short.txt] $two_vectors]
    list \
        [catch {loop_gain::read_data $path 2 4} message] $message \
        [catch {loop_gain::read_data $path 2 2}] \
        [catch {loop_gain::read_data [write_text [file join $work empty.txt] ""] 2 3}]
} -match glob -result {1 {*holds 3 rows, not 4} 1 1}

test band-rows {the band of 1 kHz to 1 GHz at 40 a decade holds 241 points} -body {
    loop_gain::band_rows
} -result 241

# ----------------------------------------------------------------------
# Margins of known responses
# ----------------------------------------------------------------------

# T = T0 / ((1 + j f / 10 kHz) (1 + j f / 1 MHz)) with T0 = sqrt(2 (1 + 100^2))
# = 141.42. At 1 MHz |T| = T0 / (sqrt(1 + 100^2) sqrt(2)) = 1, so the
# crossover is 1 MHz, and the phase there is -atan(100) - 45 = -89.427 - 45
# = -134.427 degrees: a phase margin of 45.573 degrees. The phase never
# reaches -180 degrees. At the first point, 1.029 kHz,
# |T| = 141.42 / sqrt(1.0106) = 140.68, or 42.965 dB.
test margins-two-pole {a two-pole loop gain by hand} -body {
    set figures [loop_gain::margins [band] [poles [band] [expr {sqrt(2.0 * 10001.0)}] {1e4 1e6}]]
    list \
        [close_to [dict get $figures crossover] 1e6 1e-3] \
        [within [dict get $figures phase_margin] 45.573 0.01] \
        [dict get $figures gain_margin] \
        [dict get $figures crossings] \
        [within [dict get $figures low] 42.965 0.005]
} -result {ok ok none 1 ok}

# T = 4 / (1 + j f / 1 MHz)^3. The phase is -180 degrees where
# atan(f / 1 MHz) = 60 degrees, at f = sqrt(3) MHz, and |T| there is
# 4 / (1 + 3)^1.5 = 0.5: a gain margin of 20 log10(2) = 6.021 dB. |T| = 1
# where (1 + x^2)^1.5 = 4, x^2 = 4^(2/3) - 1 = 1.5198, x = 1.2328, so the
# crossover is 1.2328 MHz, the phase -3 atan(1.2328) = -3 * 50.951 =
# -152.85 degrees, and the phase margin 27.15 degrees. The phase passes
# -180 degrees, so it must be unwrapped.
test margins-three-pole {a three-pole loop gain by hand} -body {
    set figures [loop_gain::margins [band] [poles [band] 4.0 {1e6 1e6 1e6}]]
    list \
        [close_to [dict get $figures crossover] 1.2328e6 1e-3] \
        [within [dict get $figures phase_margin] 27.15 0.02] \
        [within [dict get $figures gain_margin] 6.021 0.005]
} -result {ok ok ok}

test margins-unwrapped {a phase past -360 degrees is unwrapped} -body {
    lassign [loop_gain::polar [poles [band] 1.0 {1e4 1e4 1e4 1e4 1e4 1e4}]] magnitudes phases
    within [lindex $phases end] [expr {-6.0 * atan([lindex [band] end] / 1e4) * 180.0 / $pi}] 1e-6
} -result ok

# A loop whose phase at the first frequency is just past -180 degrees:
# -181, -150 and -130 degrees at 20, 10 and -10 dB cross unity half-way
# from 1 MHz to 10 MHz at -140 degrees, a margin of 40 degrees, though
# the principal value of the first phase is +179. The same loop at
# -179 degrees first needs no shift.
test margins-first-phase {a first phase just past -180 degrees is not read as +179} -body {
    set frequencies {1e5 1e6 1e7}
    list \
        [within [dict get [loop_gain::margins $frequencies [gains_of {20 10 -10} {-181 -150 -130}]] phase_margin] 40.0 1e-9] \
        [within [dict get [loop_gain::margins $frequencies [gains_of {20 10 -10} {-179 -150 -130}]] phase_margin] 40.0 1e-9] \
        [within [lindex [loop_gain::polar [gains_of {20} {179}]] 1 0] -181.0 1e-9] \
        [within [lindex [loop_gain::polar [gains_of {20} {89}]] 1 0] 89.0 1e-9]
} -result {ok ok ok ok}

test margins-negative {a negative phase margin is measured, not judged} -body {
    set figures [loop_gain::margins [band] [poles [band] 100.0 {1e6 1e6 1e6}]]
    list [expr {[dict get $figures phase_margin] < 0}] [expr {[dict get $figures gain_margin] < 0}]
} -result {1 1}

# Two crossings of unity, the first at 10^5.5 Hz with the phase at -105
# degrees (margin 75), the second at 10^6.5 Hz at -135 (margin 45); then
# the same with the phases reversed, the worse crossing first
test margins-two-crossings {the worse of two crossings, in both orders} -body {
    set frequencies {1e5 1e6 1e7}
    set later  [loop_gain::margins $frequencies [gains_of {-20 20 -20} {-90 -120 -150}]]
    set sooner [loop_gain::margins $frequencies [gains_of {-20 20 -20} {-150 -120 -90}]]
    list \
        [within [dict get $later phase_margin] 45.0 1e-9] \
        [close_to [dict get $later crossover] [expr {10 ** 6.5}] 1e-9] \
        [dict get $later crossings] \
        [within [dict get $sooner phase_margin] 45.0 1e-9] \
        [close_to [dict get $sooner crossover] [expr {10 ** 5.5}] 1e-9] \
        [dict get $sooner crossings]
} -result {ok ok 2 ok ok 2}

# The phase crosses -180 degrees twice, at gains of 8 dB and -2 dB: the
# gain margins are -8 and 2 dB, and the lesser is kept in both orders
test margins-two-phase-crossings {the worse of two gain margins, in both orders} -body {
    set frequencies {1e5 1e6 1e7}
    set phases {-170 -190 -170}
    list \
        [within [dict get [loop_gain::margins $frequencies [gains_of {12 4 -8} $phases]] gain_margin] -8.0 1e-9] \
        [within [dict get [loop_gain::margins $frequencies [gains_of {-8 4 12} $phases]] gain_margin] -8.0 1e-9]
} -result {ok ok}

test margins-no-crossing {a loop gain that stays above unity is an error} -body {
    loop_gain::margins {1e5 1e6 1e7} [gains_of {40 20 0.001} {-90 -90 -90}]
} -returnCodes error -match glob -result "*no unity crossing*"

test margins-just-crossing {a loop gain just below unity at the last point crosses} -body {
    dict get [loop_gain::margins {1e5 1e6 1e7} [gains_of {40 20 -0.001} {-90 -90 -90}]] crossings
} -result 1

test margins-short {a response of one point is an error} -body {
    loop_gain::margins {1e5} [gains_of {40} {-90}]
} -returnCodes error -match glob -result "*two or more points*"

# ----------------------------------------------------------------------
# Double injection on a loop of known gain
# ----------------------------------------------------------------------

# Two transconductors in a ring: gm1 from INX into R1 || C1 at A,
# inverting, and gm2 from A into IN. The break has R3 || C3 on the INX
# side and R2 || C2 on the IN side, so
# T = gm1 R1 / (1 + s R1 C1) * gm2 Rp / (1 + s Rp (C2 + C3)), Rp = R2 || R3,
# while the voltage injection alone misses the loading of R3 and C3.
set toy {
    gm1 1e-3  r1 100e3  c1 1.6e-9
    gm2 1e-3  r2 20e3   c2 10e-12
    r3  20e3  c3 6e-12
}

proc toy_deck {} {
    set lines [list "* toy loop of two transconductors"]
    dict with ::toy {
        lappend lines \
            "g1 a 0 inx 0 $gm1" \
            "r1 a 0 $r1" \
            "c1 a 0 $c1" \
            "g2 0 in a 0 $gm2" \
            "r2 in 0 $r2" \
            "c2 in 0 $c2" \
            "r3 inx 0 $r3" \
            "c3 inx 0 $c3"
    }
    lappend lines \
        "vp inx in dc 0 ac 0" \
        "ip 0 inx dc 0 ac 0" \
        ".control" \
        {*}[loop_gain::injection {} {}] \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# Crossover and phase margin of the toy's T, from
# (1 + (w t1)^2) (1 + (w t2)^2) = T0^2 as a quadratic in w^2
proc toy_expected {} {
    dict with ::toy {
        set parallel [expr {$r2 * $r3 / ($r2 + $r3)}]
        set t1 [expr {$r1 * $c1}]
        set t2 [expr {$parallel * ($c2 + $c3)}]
        set gain [expr {$gm1 * $r1 * $gm2 * $parallel}]
    }
    set a [expr {$t1 * $t1 * $t2 * $t2}]
    set b [expr {$t1 * $t1 + $t2 * $t2}]
    set c [expr {1.0 - $gain * $gain}]
    set w [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set margin [expr {180.0 - (atan($w * $t1) + atan($w * $t2)) * 180.0 / $::pi}]
    return [list [expr {$w / (2.0 * $::pi)}] $margin]
}

proc toy_run {} {
    set folder [file join $::work toy]
    compare::run $folder [toy_deck]
    set rows [loop_gain::band_rows]
    return [list \
        [loop_gain::read_data [file join $folder voltage.txt] 2 $rows] \
        [loop_gain::read_data [file join $folder current.txt] 1 $rows]]
}

test toy-double-injection {the double injection gives the toy's loop gain} -body {
    lassign [toy_run] voltage current
    set figures [loop_gain::margins {*}[loop_gain::loop_response $voltage $current]]
    lassign [toy_expected] crossover margin
    list \
        [close_to [dict get $figures crossover] $crossover 0.02] \
        [within [dict get $figures phase_margin] $margin 1.0] \
        [dict get $figures gain_margin]
} -result {ok ok none}

# The toy is a real check: the voltage ratio alone, without R3 || C3 as
# load, misses the crossover by more than the tolerance
test toy-loading {the voltage injection alone misses the toy's crossover} -body {
    lassign [toy_run] voltage current
    set frequencies {}
    set gains {}
    foreach row $voltage {
        lassign $row frequency in inx
        lappend frequencies $frequency
        lappend gains [loop_gain::scale [loop_gain::divide $in $inx] -1.0]
    }
    set figures [loop_gain::margins $frequencies $gains]
    lassign [toy_expected] crossover margin
    expr {abs([dict get $figures crossover] / $crossover - 1.0) > 0.02}
} -result 1

test response-frequency {two runs on different frequencies are an error} -body {
    loop_gain::loop_response {{1e3 {1 0} {0 1}} {2e3 {1 0} {0 1}}} {{1e3 {0.5 0}} {2.1e3 {0.5 0}}}
} -returnCodes error -match glob -result "*differ in frequency*"

test response-rows {two runs of different lengths are an error} -body {
    loop_gain::loop_response {{1e3 {1 0} {0 1}} {2e3 {1 0} {0 1}}} {{1e3 {0.5 0}}}
} -returnCodes error -match glob -result "*different numbers of rows*"

# ----------------------------------------------------------------------
# One run with ngspice replaced
# ----------------------------------------------------------------------

# Figures printed by the deck, and the two data files of a two-pole
# loop gain that crosses unity: the voltage run with V(INX) = 1 and
# V(IN) = -T, the current run with I(Vp) = T / (1 + T), for which the
# double injection returns T
set stub_printed {
    sweep_offset_mv -0.0019 op_offset_mv -0.0006 input 1e-06
    voltage_offset_mv -0.0006 current_offset_mv -0.0006
}

proc stub_files {} {
    set frequencies {}
    set rows [loop_gain::band_rows]
    for {set k 0} {$k < $rows} {incr k} {
        lappend frequencies [expr {10 ** (3.0 + $k / 40.0)}]
    }
    set voltage {}
    set current {}
    foreach frequency $frequencies gain [poles $frequencies 1000.0 {1e3 1e7}] {
        set f [format %.8e $frequency]
        lassign [loop_gain::scale $gain -1.0] in_real in_imaginary
        append voltage [format " %s %.8e %.8e %s 1.0 0.0 \n" $f $in_real $in_imaginary $f]
        lassign [loop_gain::divide $gain [loop_gain::add $gain {1.0 0.0}]] vp_real vp_imaginary
        append current [format " %s %.8e %.8e \n" $f $vp_real $vp_imaginary]
    }
    return [list $voltage $current]
}

# Runs loop_gain::measure with compare::run writing the given files and
# printing the given figures
proc stub_measure {printed voltage current} {
    set ::stub [list $printed $voltage $current]
    rename compare::run compare::run_kept
    proc compare::run {folder deck} {
        lassign $::stub printed voltage current
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder voltage.txt] $voltage
        write_text [file join $folder current.txt] $current
        return [join [lmap {name value} $printed {string cat "$name = $value"}] \n]
    }
    set code [catch {loop_gain::measure tt 1u [file join $::work stub]} result]
    rename compare::run {}
    rename compare::run_kept compare::run
    return [list $code $result]
}

test measure-good {a run with good figures and data is measured} -body {
    lassign [stub_measure $stub_printed {*}[stub_files]] code figures
    list $code [dict get $figures crossings] [dict get $figures gain_margin] [dict get $figures op_offset_mv]
} -result {0 1 none -0.0006}

test measure-offset {a clamp offset just past 1 mV in any analysis is a false state} -body {
    lassign [stub_files] voltage current
    set results {}
    foreach name {sweep_offset_mv op_offset_mv voltage_offset_mv current_offset_mv} {
        foreach value {1.001 -1.001 0.999} {
            lassign [stub_measure [dict replace $stub_printed $name $value] $voltage $current] code message
            lappend results $code
        }
    }
    set results
} -result {1 1 0 1 1 0 1 1 0 1 1 0}

test measure-offset-missing {a missing or garbled clamp offset is an error} -body {
    lassign [stub_files] voltage current
    list \
        [lindex [stub_measure [dict remove $stub_printed current_offset_mv] $voltage $current] 0] \
        [lindex [stub_measure [dict replace $stub_printed voltage_offset_mv 1e-4x] $voltage $current] 0] \
        [lindex [stub_measure [dict replace $stub_printed op_offset_mv nan] $voltage $current] 0]
} -result {1 1 1}

test measure-input {an input current off its value is an error} -body {
    lassign [stub_files] voltage current
    stub_measure [dict replace $stub_printed input 1.0001e-06] $voltage $current
} -match glob -result {1 {*input current is*}}

test measure-garbled {garbled or short data of a run is an error} -body {
    lassign [stub_files] voltage current
    set lines [split [string trimright $current \n] \n]
    list \
        [lindex [stub_measure $stub_printed $voltage [join [lrange $lines 0 end-1] \n]] 0] \
        [lindex [stub_measure $stub_printed [string map {" 1.0 0.0 " " 1.0 0,0 "} $voltage] $current] 0] \
        [lindex [stub_measure $stub_printed $voltage ""] 0]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Bench of signoff sim with ngspice replaced
# ----------------------------------------------------------------------

# Runs loop_gain::bench on a netlist with compare::run writing the stub
# files and printing the stub figures, except for the currents listed
# as failing
proc stub_bench {netlist {failing {}}} {
    set ::stub [concat [list $::stub_printed] [stub_files]]
    set ::stub_failing $failing
    set ::stub_decks {}
    rename compare::run compare::run_kept
    proc compare::run {folder deck} {
        lassign $::stub printed voltage current
        lappend ::stub_decks $deck
        if {[file tail $folder] in $::stub_failing} {
            error "compare: ngspice failed in $folder"
        }
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder voltage.txt] $voltage
        write_text [file join $folder current.txt] $current
        set input [tables::number [file tail $folder]]
        set printed [dict replace $printed input $input]
        return [join [lmap {name value} $printed {string cat "$name = $value"}] \n]
    }
    set header [write_text [file join $::work header.spice] "* header\n"]
    set code [catch {loop_gain::bench [file join $::work bench] $header $netlist tt} result]
    rename compare::run {}
    rename compare::run_kept compare::run
    return [list $code $result]
}

test bench-figures {the bench prints every figure of every current under its name} -body {
    lassign [stub_bench [file join $root blocks clamped_mirror clamped_mirror.spice]] code result
    lassign $result lines failures
    set names [lmap line $lines {lindex [split $line =] 0}]
    list $code $failures [llength $lines] [lrange $names 0 11] [lrange $names end-1 end] \
        [lsearch -all -inline -glob $lines "*_20u = *"] \
        [string match "*.include *header.spice*" [lindex $::stub_decks 0]]
} -result {0 {} 38 {{cut_devices } {crossover_mhz_10p } {phase_margin_deg_10p } {unity_crossings_10p } {phase_crossings_10p } {low_gain_db_10p } {sweep_offset_mv_10p } {op_offset_mv_10p } {voltage_offset_mv_10p } {current_offset_mv_10p } {crossover_mhz_10n } {phase_margin_deg_10n }} {{current_offset_mv_20u } {least_phase_margin_deg }} {{crossover_mhz_20u = 0.59589} {phase_margin_deg_20u = 56.741} {unity_crossings_20u = 1} {phase_crossings_20u = 0} {low_gain_db_20u = 50.960} {sweep_offset_mv_20u = -0.001900} {op_offset_mv_20u = -0.000600} {voltage_offset_mv_20u = -0.000600} {current_offset_mv_20u = -0.000600}} 1}

# The stub's loop never reaches -180 degrees, so a gain margin is
# printed only from figures that hold one
test bench-gain-margin {a gain margin is printed where the phase crosses -180 degrees} -body {
    loop_gain::figure_lines 10p {crossover 8395625.7 phase_margin 27.4137 crossings 1 gain_margin 4.9329
        phase_crossings 1 low 79.8604 sweep_offset_mv -0.3107 op_offset_mv -0.3107
        voltage_offset_mv -0.3107 current_offset_mv -0.3107}
} -result {{crossover_mhz_10p = 8.39563} {phase_margin_deg_10p = 27.414} {unity_crossings_10p = 1} {phase_crossings_10p = 1} {gain_margin_db_10p = 4.933} {low_gain_db_10p = 79.860} {sweep_offset_mv_10p = -0.310700} {op_offset_mv_10p = -0.310700} {voltage_offset_mv_10p = -0.310700} {current_offset_mv_10p = -0.310700}}

test bench-failed {a failed current is listed and the others are printed} -body {
    lassign [stub_bench [file join $root blocks clamped_mirror clamped_mirror.spice] {1u}] code result
    lassign $result lines failures
    list $code [llength $failures] [string match "1u: *ngspice failed*" [lindex $failures 0]] \
        [llength [lsearch -all -glob $lines "*_1u = *"]] [llength [lsearch -all -glob $lines "*_20u = *"]]
} -result {0 1 1 0 9}

test bench-netlist {a missing or garbled netlist fails the bench} -body {
    list \
        [stub_bench [file join $work nowhere.spice]] \
        [lindex [stub_bench [write_text [file join $work garbled.spice] "garbled\n.ends\n"]] 0] \
        [lindex [stub_bench [write_text [file join $work flat.spice] [flat_case]]] 0]
} -match glob -result {{1 {*no readable file*}} 1 1}

test bench-unset {the bench outside signoff sim exits 2} -body {
    set kept [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set code [loop_gain::command --bench]
    array set env $kept
    set code
} -match glob -errorOutput "*SIGNOFF_DIR is not set*" -result 2

# Least phase margin of 20 degrees at 1u against 30 at 10p, in both
# orders; a gain margin of none is passed over
test least-both-orders {the least figure over the currents, in both orders} -body {
    set a {phase_margin 30.0 gain_margin none}
    set b {phase_margin 20.0 gain_margin 6.5}
    set c {phase_margin 25.0 gain_margin 4.5}
    list \
        [loop_gain::least [dict create 10p $a 1u $b] phase_margin] \
        [loop_gain::least [dict create 1u $b 10p $a] phase_margin] \
        [loop_gain::least [dict create 10p $a 1u $b 20u $c] gain_margin] \
        [loop_gain::least [dict create 20u $c 1u $b 10p $a] gain_margin] \
        [loop_gain::least [dict create 10p $a] gain_margin]
} -result {{1u 20.0} {1u 20.0} {20u 4.5} {20u 4.5} {}}

# ----------------------------------------------------------------------
# Runs and exit code
# ----------------------------------------------------------------------

# A stand-in for the script that prints fixed figures, fails for the
# corner "bad" and prints garbled figures for the corner "garbled"
set stand_in [write_text [file join $work stand_in.tcl] {
    lassign $argv option corner label flag folder
    if {$corner eq "bad"} {
        puts stderr "loop_gain: ERROR stand-in failure"
        exit 2
    }
    if {$corner eq "garbled"} {
        puts "crossover 1e6 phase_margin"
        exit 0
    }
    puts "crossover 1e6 phase_margin 40.0 crossings 1 gain_margin none low 80.0 corner $corner label $label"
}]

proc stand_in_runs {cases} {
    set kept $loop_gain::script
    set loop_gain::script $::stand_in
    set code [catch {loop_gain::run_all $cases [file join $::work runs]} result]
    set loop_gain::script $kept
    return [list $code $result]
}

test runs-good {every case of good runs is collected} -body {
    lassign [stand_in_runs {{tt 1u} {ss_cold 10p} {ff_hot 20u}}] code results
    list $code [lsort [dict keys $results]] [dict get $results ss_cold,10p label]
} -result {0 {ff_hot,20u ss_cold,10p tt,1u} 10p}

test runs-failed {a failed run among good ones is an error that names it} -body {
    stand_in_runs {{tt 1u} {bad 10p} {ff_hot 20u}}
} -match glob -result {1 {*failed runs:*bad 10p: *stand-in failure*}}

test runs-garbled {garbled figures of a run are an error} -body {
    stand_in_runs {{garbled 1u} {tt 10p}}
} -match glob -result {1 {*garbled 1u: garbled figures*}}

test command-failed {a failed run exits 2} -body {
    rename loop_gain::run_all loop_gain::run_all_kept
    proc loop_gain::run_all {cases folder} { error "loop_gain: failed runs" }
    set code [loop_gain::command [list --output [file join $work table.rst]]]
    rename loop_gain::run_all {}
    rename loop_gain::run_all_kept loop_gain::run_all
    set code
} -match glob -errorOutput "*ERROR*failed runs*" -result 2

test command-case {a case whose run fails exits 2} -body {
    loop_gain::command [list --case nokit 1u --folder [file join $work nokit]]
} -match glob -errorOutput "*unknown corner 'nokit'*" -result 2

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

test report-table {the table gives each corner and current, with none for no gain margin} -body {
    set results {}
    foreach corner $loop_gain::corners {
        foreach {label current} $loop_gain::currents {
            dict set results $corner,$label \
                {crossover 6.05e6 phase_margin 6.74 crossings 1 gain_margin none low 130.48}
        }
    }
    dict set results ff_cold,20u {crossover 8.07e6 phase_margin -10.04 crossings 2 gain_margin -2.71 low 144.3}
    set text [loop_gain::report $results]
    list \
        [string match ".. Generated by blocks/clamped_mirror/loop_gain.tcl*" $text] \
        [regexp -all -line {^   tt 27 C   10 pA\s+6\.0500\s+6\.7\s+none\s+130\.5$} $text] \
        [regexp -all -line {^   ff -40 C  20 uA\s+8\.0700 \(of 2\)\s+-10\.0\s+-2\.7\s+144\.3$} $text] \
        [regexp -all -line {^   (tt|ss|ff) } $text]
} -result {1 1 1 20}

cleanupTests
