# ----------------------------------------------------------------------
# wiring_caps.test
# Tests of the wiring capacitance sum
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc wiring_caps.py]
set cases  [file join $root tests cases]

proc caps {netlist args} {
    set code [catch {exec python3 $::script $netlist {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Expected sums: the hand calculation in the case's comment
test sums {each net sums its capacitors, a coupling one on both nets} -body {
    caps [file join $cases wiring_good.spice] IN src x
} -result {0 {IN 512.5 fF
src 42.5 fF
x 3.0 fF}}

test missing-net {a net with no capacitor is an error} -body {
    caps [file join $cases wiring_good.spice] IN OUT
} -result {2 {wiring_caps: ERROR no capacitor on net OUT}}

test missing-file {a missing netlist is an error} -body {
    lindex [caps [file join $cases no_such.spice] IN] 0
} -result 2

test garbled {a capacitor of no number is an error} -body {
    caps [file join $cases wiring_garbled.spice] IN
} -result {2 {wiring_caps: ERROR line 2: capacitance 'ten' is not a number}}

# ----------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------

# Expected sums: the hand calculation in the case's comment
test junction-sums {each net sums the areas and perimeters of its drains and sources} -body {
    caps [file join $cases junction_good.spice] IN OUT src --junctions
} -result {0 {IN 37.35 um2 192.14 um
OUT 1.90 um2 10.38 um
src 0.31 um2 2.75 um}}

test junction-missing-net {a net with no device terminal is an error} -body {
    caps [file join $cases junction_good.spice] VG --junctions
} -result {2 {wiring_caps: ERROR no junction on net VG}}

test junction-no-area {a device without a source area is an error} -body {
    caps [file join $cases junction_garbled.spice] IN --junctions
} -result {2 {wiring_caps: ERROR line 2: device X0 has no as or ps}}

test junction-garbled {a drain area of no number is an error} -body {
    caps [file join $cases junction_number.spice] IN --junctions
} -result {2 {wiring_caps: ERROR line 2: ad 'large' is not a number}}

test junction-no-device {a netlist without a MOS device is an error} -body {
    caps [file join $cases wiring_garbled.spice] IN --junctions
} -result {2 {wiring_caps: ERROR no MOS device in */wiring_garbled.spice}} -match glob

cleanupTests
