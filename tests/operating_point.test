# ----------------------------------------------------------------------
# operating_point.test
# Reading and summing of the clamped mirror's operating point
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root blocks clamped_mirror operating_point.tcl]

set work [file join $root build tests operating_point]
file mkdir $work

# ----------------------------------------------------------------------
# Printed runs
# ----------------------------------------------------------------------

# A small block with every device the tables read: two drain units of
# M1 and a dummy beside them, one of M2, two input gates on IN, and
# twelve PMOS units from VDD
set small_block {
.subckt mirror_pair DA DB GA GB S B
xa11 DA  GA a12 B sg13_hv_nmos w=2.5u l=10u ng=1
xa12 a12 GA S   B sg13_hv_nmos w=2.5u l=10u ng=1
xa21 DA  GA a22 B sg13_hv_nmos w=2.5u l=10u ng=1
xa22 a22 GA S   B sg13_hv_nmos w=2.5u l=10u ng=1
xb11 DB  GB b12 B sg13_hv_nmos w=2.5u l=10u ng=1
xb12 b12 GB S   B sg13_hv_nmos
+ w=2.5u l=10u ng=1
xda1 DA  B  DA  B sg13_hv_nmos w=2.5u l=10u ng=1
.ends mirror_pair
.subckt amp_input DA DB GA GB S B
xa1 DA GA S B sg13_hv_nmos w=10u l=5u ng=1
xa2 DA GA S B sg13_hv_nmos w=10u l=5u ng=1
xb1 DB GB S B sg13_hv_nmos w=10u l=5u ng=1
.ends amp_input
.subckt folded_cascode INA INB X IBIAS VBP VDD VSS
xinput FA FB INA INB TAIL VSS amp_input
xref_n_1_1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xref_p_1_1 VBP VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xfold_a_1_1 FA VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xfold_a_1_2 FA VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xfold_b_1_1 FB VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xfold_b_1_2 FB VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xtail_1_1 TAIL IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xtail_1_2 TAIL IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xboost_ref_1_1 BP BP VDD VDD sg13_hv_pmos w=1u l=10u ng=1
xboost_a_1_1 FA BP VDD VDD sg13_hv_pmos w=1u l=10u ng=1
xboost_b_1_1 FB BP VDD VDD sg13_hv_pmos w=1u l=10u ng=1
xcasc_p_pull_1_1 VBPC IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xcasc_p_b_1_1 X VBPC FB VDD sg13_hv_pmos w=2u l=4u ng=1
xload_b_1_1 X CA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xstack_p_top VBPC VBPC MP VDD sg13_hv_pmos w=4u l=4u ng=1
xstack_p_bottom MP VBPC VDD VDD sg13_hv_pmos w=2u l=10u ng=1
xtail_x TAIL X VSS VSS sg13_hv_nmos w=3.5u l=1u ng=1
xboost_x BP X VSS VSS sg13_hv_nmos w=1.74u l=1u ng=1
.ends folded_cascode
.subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS
xpair IN OUT VG1 VG2 SRC VSS mirror_pair
xamp IN VCLAMP X IBIAS VBP VDD VSS folded_cascode
xsink SRC X VSS VSS sg13_hv_nmos w=40u l=1u ng=4
xfloor_1_1 SRC VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xfloor_1_2 SRC VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xfloor_2_1 SRC VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1
xca1 SRC IN cap_cmim w=22.3u l=22.3u
.ends clamped_mirror
}

proc use_block {text} {
    set parsed [operating_point::parse $text]
    operating_point::check_hierarchy $parsed
    set operating_point::netlist $parsed
}
use_block $small_block

# Output of a run of the small block at a current label, every unit
# carrying 1 uA and the drains of M1 sharing the input; changes replace
# or drop figures (a value of "-" drops one).
proc printed {label {changes {}}} {
    set input [operating_point::number $label]
    set share [expr {$input / [llength [operating_point::touching_paths IN drain]]}]
    set figures [dict create sweep_end 1.05 input $input clamp_mv 1e-4 clamp_held_mv 1e-4 source 1.3 \
        node_x 0.6 supply 12e-6 output $input]
    foreach name [dict keys [operating_point::device_vectors]] {
        switch -glob -- $name {
            *_vsat  { dict set figures $name 0.5 }
            *_ids   { dict set figures $name 1e-6 }
            *_ide   { dict set figures $name $share }
            default { dict set figures $name 0.0 }
        }
    }
    foreach {name value} $changes {
        if {$value eq "-"} {
            dict unset figures $name
        } else {
            dict set figures $name $value
        }
    }
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

# Changes that give every drain of M1 the same current
proc drains_of_m1 {current} {
    set changes {}
    foreach path [operating_point::touching_paths IN drain] {
        lappend changes [operating_point::figure_name $path ide] $current
    }
    return $changes
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

test op-parse {instances are read with their nodes and model, across a continued line} -body {
    set parsed [operating_point::parse $small_block]
    list [dict get $parsed mirror_pair xb12] [dict get $parsed clamped_mirror xca1]
} -result {{{b12 GB S B} sg13_hv_nmos} {{SRC IN} cap_cmim}}

test op-units {the units of a group and the devices on IN and OUT come from the schematic} -body {
    list [operating_point::branch_paths fold_a] [operating_point::branch_paths floor] \
         [operating_point::branch_paths stack_p] [operating_point::touching_paths IN drain] \
         [operating_point::touching_paths IN gate] [operating_point::touching_paths OUT drain] \
         [operating_point::touching_paths IN source] [operating_point::touching_paths OUT source]
} -result {{xamp.xfold_a_1_1 xamp.xfold_a_1_2} {xfloor_1_1 xfloor_1_2 xfloor_2_1} xamp.xstack_p_bottom {xpair.xa11 xpair.xa21 xpair.xda1} {xamp.xinput.xa1 xamp.xinput.xa2} xpair.xb11 xpair.xda1 {}}

test op-device {the kit's device inside a unit, and a capacitor refused} -body {
    list [operating_point::device xamp.xinput.xa2] [operating_point::device xfloor_2_1] \
         [catch {operating_point::device xca1} message] $message
} -result {n.xdut.xamp.xinput.xa2.nsg13_hv_nmos n.xdut.xfloor_2_1.nsg13_hv_pmos 1 {operating_point: xca1 is a cap_cmim, not an HV transistor}}

test op-device-absent {a device the schematic lacks is an error} -body {
    operating_point::device xamp.xtail_4_1
} -returnCodes error -match glob -result "*no instance xtail_4_1 in folded_cascode*"

test op-hierarchy-swapped {a block whose pair has IN and OUT swapped is refused} -body {
    operating_point::check_hierarchy [operating_point::parse \
        [string map {"xpair IN OUT" "xpair OUT IN"} $small_block]]
} -returnCodes error -match glob -result "*xpair in clamped_mirror has OUT, not IN, at node 1*"

test op-hierarchy-gate {an amplifier whose input pair is not driven from IN is refused} -body {
    operating_point::check_hierarchy [operating_point::parse \
        [string map {"xinput FA FB INA INB" "xinput FA FB INB INA"} $small_block]]
} -returnCodes error -match glob -result "*xinput in folded_cascode has INB, not INA, at node 3*"

test op-group-absent {a group with no unit is an error, not a zero} -body {
    use_block [regsub -all {(?n)^xtail_.*$} $small_block ""]
    set code [catch {operating_point::branch_paths tail} message]
    use_block $small_block
    list $code $message
} -result {1 {operating_point: no instance of folded_cascode matches ^xtail_\d+_\d+$}}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

test op-figure-found {a printed figure is read as a number} -body {
    operating_point::value "x = 1\nsource = 1.3258519206e+00\n" source
} -result 1.3258519206

test op-figure-missing {a missing figure is an error} -body {
    operating_point::read_run [printed 1u {node_x -}] 1u
} -returnCodes error -match glob -result "*no figure 'node_x'*"

test op-figure-garbled {a garbled figure is an error} -body {
    operating_point::read_run [printed 1u {xpair_xa11_vsat 5.6e-0x1}] 1u
} -returnCodes error -match glob -result "*figure 'xpair_xa11_vsat' is '5.6e-0x1', not a number*"

test op-unit-missing {a missing unit current is an error, not a smaller sum} -body {
    operating_point::read_run [printed 1u {xamp_xfold_a_1_2_ids -}] 1u
} -returnCodes error -match glob -result "*no figure 'xamp_xfold_a_1_2_ids'*"

test op-figure-twice {a figure printed twice is an error} -body {
    operating_point::read_run "[printed 1u]\nsupply = 1e-6" 1u
} -returnCodes error -match glob -result "*printed 2 times*"

test op-run-read {a whole run is read} -body {
    set figures [operating_point::read_run [printed 1u] 1u]
    lmap key {margin,M1 branch,fold_a branch,boost_a branch,floor leak,IN,junction} {
        format %.6g [dict get $figures $key]
    }
} -result {0.5 2e-06 1e-06 3e-06 0}

# ----------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------

test op-group-orders {the group sum of unequal units, in both orders} -body {
    set output "u1_ids = 1.25e-6\nu2_ids = 3.5e-7\nu3_ids = 2e-9\n"
    set backwards "u3_ids = 2e-9\nu2_ids = 3.5e-7\nu1_ids = 1.25e-6\n"
    list [format %.6g [operating_point::group_sum $output {u1 u2 u3} ids]] \
         [format %.6g [operating_point::group_sum $backwards {u3 u2 u1} ids]]
} -result {1.602e-06 1.602e-06}

test op-group-signs {a group sum keeps the signs of its units} -body {
    format %.6g [operating_point::group_sum "u1_ids = 2e-6\nu2_ids = -5e-7\n" {u1 u2} ids]
} -result 1.5e-06

test op-magnitude-orders {leakage adds magnitudes of unequal units, in both orders} -body {
    set output "u1_ijd = -2e-13\nu1_igd = 1e-14\nu2_ijd = -3e-13\nu2_igd = 0\n"
    list [format %.6g [operating_point::magnitude_sum $output {u1 u2} {ijd igd}]] \
         [format %.6g [operating_point::magnitude_sum $output {u2 u1} {igd ijd}]]
} -result {5.1e-13 5.1e-13}

test op-leakage-kinds {junction, gate and gidl currents go to their own columns} -body {
    set figures [operating_point::read_run [printed 1n {
        xpair_xa11_ijd -1e-13 xpair_xa21_ijd -2e-13 xpair_xa21_igidl 5e-15
        xpair_xa11_igd 1e-15 xamp_xinput_xa2_igb -3e-15 xpair_xb11_ijd -4e-13
    }] 1n]
    lmap key {leak,IN,junction leak,IN,gate leak,IN,gidl leak,OUT,junction leak,OUT,gate} {
        format %.6g [dict get $figures $key]
    }
} -result {3e-13 4e-15 5e-15 4e-13 0}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

test op-input-past {an input a little more than a millionth off its target is an error} -body {
    operating_point::read_run [printed 1u {input 1.0000011e-6}] 1u
} -returnCodes error -match glob -result "*the input current is*"

test op-input-inside {an input a little less than a millionth off its target is read} -body {
    dict get [operating_point::read_run [printed 1u {input 0.9999991e-6}] 1u] input
} -result 9.999991e-7

test op-sweep-short {a sweep that stops short of the target is an error} -body {
    operating_point::read_run [printed 1u {sweep_end 0.99}] 1u
} -returnCodes error -match glob -result "*did not end at the target*"

# The clamp offset settles within 1 uV over the held points
test op-settle-past {a clamp offset moving a little more than 1 uV is an error, both ways} -body {
    list \
        [catch {operating_point::read_run [printed 1u {clamp_mv 0.5 clamp_held_mv 0.4989}] 1u}] \
        [catch {operating_point::read_run [printed 1u {clamp_mv 0.4989 clamp_held_mv 0.5}] 1u} message] $message
} -result {1 1 {operating_point: the clamp offset moves by -0.0011 mV between the last two points}}

test op-settle-inside {a clamp offset moving a little less than 1 uV is read} -body {
    list \
        [format %.4f [dict get [operating_point::read_run [printed 1u {clamp_mv 0.5 clamp_held_mv 0.4991}] 1u] clamp_step]] \
        [format %.4f [dict get [operating_point::read_run [printed 1u {clamp_mv 0.4991 clamp_held_mv 0.5}] 1u] clamp_step]]
} -result {0.0009 -0.0009}

# M1's drains and the dummy beside them take the input current within a
# thousandth
test op-kcl-past {currents at IN a little past a thousandth off are an error, both ways} -body {
    list \
        [catch {operating_point::read_run [printed 1n [drains_of_m1 [expr {1.0011e-9 / 3}]]] 1n}] \
        [catch {operating_point::read_run [printed 1n [drains_of_m1 [expr {0.9989e-9 / 3}]]] 1n}]
} -result {1 1}

test op-kcl-inside {currents at IN a little inside a thousandth are read} -body {
    set figures [operating_point::read_run [printed 1n [drains_of_m1 [expr {1.0009e-9 / 3}]]] 1n]
    format %.4f [expr {1e3 * [dict get $figures kcl_in]}]
} -result 0.9000

test op-kcl-gate {a gate current on IN counts in the currents at IN} -body {
    operating_point::read_run [printed 1n {xamp_xinput_xa2_ige 2e-12}] 1n
} -returnCodes error -match glob -result "*miss the input by +0.2 %*"

test op-kcl-dummy {the source side of a dummy on IN counts in the currents at IN} -body {
    operating_point::read_run [printed 1n {xpair_xda1_ise 2e-12}] 1n
} -returnCodes error -match glob -result "*miss the input by +0.2 %*"

# The supply branches of printed runs add up to 10 uA
proc supply_results {supplies} {
    set results {}
    foreach {corner supply} $supplies {
        dict set results $corner,1u [operating_point::read_run [printed 1u [list supply $supply]] 1u]
    }
    return $results
}

test op-supply-past {a supply a little past a thousandth off its branches is named, both ways} -body {
    set results [supply_results {tt 11.98752e-6 ss_hot 12.01248e-6 ff_hot 12.0e-6}]
    operating_point::supply_misses {tt ss_hot ff_hot} $results
} -result {{tt +0.104 %} {ss_hot -0.104 %}}

test op-supply-inside {a supply a little inside a thousandth of its branches passes} -body {
    set results [supply_results {tt 11.988012e-6 ss_hot 12.011988e-6}]
    operating_point::supply_misses {tt ss_hot} $results
} -result {}

test op-number {current labels are read, and a garbled one is an error} -body {
    list [expr {[operating_point::number 10p] == 10e-12}] [expr {[operating_point::number 20u] == 20e-6}] \
         [expr {[operating_point::number 2.15n] == 2.15e-9}] [catch {operating_point::number 10x}]
} -result {1 1 1 1}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

test op-table {a simple table with right-aligned figures} -body {
    operating_point::table "Caption" {name value} {{a 1.5} {longer 22.25}}
} -result ".. table:: Caption\n\n   ======  =====\n   name    value\n   ======  =====\n   a         1.5\n   longer  22.25\n   ======  ====="

test op-current-text {current labels are written with their unit} -body {
    list [operating_point::current_text 10p] [operating_point::current_text 1u]
} -result {{10 pA} {1 uA}}

# ----------------------------------------------------------------------
# Exit code
# ----------------------------------------------------------------------

# Runs the script with the simulator replaced by a stand-in that prints
# the output of a chosen procedure for each deck
proc script_code {stand_in} {
    set ::stand_in $stand_in
    rename compare::run compare::run_kept
    proc compare::run {folder deck} {
        regexp {iin = (\S+)} $deck -> label
        return [$::stand_in $label]
    }
    set code [operating_point::command [list --folder [file join $::work stub] \
        --output [file join $::work stub.rst]]]
    rename compare::run {}
    rename compare::run_kept compare::run
    return $code
}

proc good_run {label} { printed $label }
proc missing_run {label} { printed $label {source -} }
proc failed_run {label} { error "compare: ngspice failed in stub" }
proc off_run {label} { printed $label {supply 13.2e-6} }

test op-command-good {runs that read and add up exit 0 and write the tables} -body {
    set code [script_code good_run]
    set handle [open [file join $work stub.rst]]
    set first [gets $handle]
    close $handle
    list $code $first
} -result {0 {.. Generated by blocks/clamped_mirror/operating_point.tcl; do not edit.}}

test op-command-failed {a failed run exits 2} -body {
    script_code failed_run
} -match glob -errorOutput "*operating_point: ERROR compare: ngspice failed*" -result 2

test op-command-missing {a missing figure exits 2} -body {
    script_code missing_run
} -match glob -errorOutput "*operating_point: ERROR*no figure 'source'*" -result 2

test op-command-supply {a supply that does not add up exits 1} -body {
    script_code off_run
} -match glob -errorOutput "*differs from its branches*" -result 1

test op-command-usage {an unknown option exits 2} -body {
    operating_point::command {--colour red}
} -match glob -errorOutput "*usage*" -result 2

# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

# At tt and 1 uA the supply source equals the ids summed here over
# every PMOS of the block whose source is on VDD, found in the
# schematic apart from the script's own lists.
test op-hand-supply {at tt 1 uA the supply equals the sum of the branch currents within 0.1 %} -body {
    unset operating_point::netlist
    set handle [open [file join $root blocks clamped_mirror clamped_mirror.spice]]
    set text [read $handle]
    close $handle
    set places {folded_cascode xamp. clamped_mirror {}}
    set units {}
    set inside ""
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> inside]} {
            continue
        }
        if {[dict exists $places $inside] &&
            [regexp {^(x\S+)\s+\S+\s+\S+\s+VDD\s+VDD\s+sg13_hv_pmos} $line -> name]} {
            lappend units [dict get $places $inside]$name
        }
    }
    set output [compare::run [file join $work tt_1u] [operating_point::deck tt 1u]]
    set sum 0.0
    foreach unit $units {
        set sum [expr {$sum + [compare::figure $output [string map {. _} $unit]_ids]}]
    }
    set supply [compare::figure $output supply]
    list [expr {[llength $units] > 10}] [expr {abs($sum - $supply) <= 1e-3 * $supply}] [expr {$supply > 10e-6}]
} -result {1 1 1}

cleanupTests
