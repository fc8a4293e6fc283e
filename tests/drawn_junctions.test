# ----------------------------------------------------------------------
# drawn_junctions.test
# Tests of the drawn junctions of the dummies
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc drawn_junctions.py]
set cases  [file join $root tests cases]

proc drawn {args} {
    set code [catch {exec python3 $::script {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Device lines of a corrected netlist
proc devices {netlist} {
    lassign [drawn correct $netlist] code text
    list $code [lsearch -all -inline -regexp [split $text \n] {^X}]
}

# Expected areas: the hand calculation in the case's comment, with the
# drain side given first and then second
test dummies {each dummy's source side takes the rest of its drawn diffusion} -body {
    devices [file join $cases drawn_dummies.spice]
} -result {0 {{X0 IN VG src VSS sg13_hv_nmos ad=0.475p pd=2.88u as=0.3125p ps=2.75u w=2.5u l=10u} {X1 IN VSS IN VSS sg13_hv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=10u} {X2 IN VSS IN VSS sg13_hv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=10u}}}

test no-width {a dummy without its width is an error} -body {
    drawn correct [file join $cases drawn_no_width.spice]
} -result {2 {drawn_junctions: ERROR line 2: dummy X1 has no w}}

test too-wide {a drain side beyond the dummy's whole diffusion is an error} -body {
    drawn correct [file join $cases drawn_too_wide.spice]
} -result {2 {drawn_junctions: ERROR line 3: dummy X1 has ad or pd beyond its drawn diffusion}}

test edge {a drain side just inside the dummy's whole diffusion leaves the rest} -body {
    devices [file join $cases drawn_edge.spice]
} -result {0 {{X1 IN VSS IN VSS sg13_hv_nmos ad=1.32p pd=2.88u as=0.005p ps=5.68u w=2.5u l=10u}}}

test no-dummy {a netlist without a dummy is an error} -body {
    drawn correct [file join $cases wiring_good.spice]
} -result {2 {drawn_junctions: ERROR no dummy in the netlist}}

test missing-netlist {a missing netlist is an error} -body {
    lindex [drawn correct [file join $cases no_such.spice]] 0
} -result 2

test missing-run {a folder without a signoff run is an error} -body {
    drawn rerun $cases [file join $root build tests drawn]
} -result [list 2 "drawn_junctions: ERROR no file [file join $cases cells.spice]"]

cleanupTests
