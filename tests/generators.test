# ----------------------------------------------------------------------
# generators.test
# Parameter checks of the primitive generators
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells mirror_pair.tcl]
source [file join $root cells guard_ring.tcl]
source [file join $root cells diff_pair.tcl]
source [file join $root cells unit_array.tcl]

proc pair {args} {
    return [dict merge [arnix::mirror_pair::defaults] $args]
}

proc without {params key} {
    return [dict remove $params $key]
}

proc ring {args} {
    return [dict merge [arnix::guard_ring::defaults] $args]
}

proc diff {args} {
    return [dict merge [arnix::diff_pair::defaults] $args]
}

proc units {args} {
    return [dict merge [arnix::unit_array::defaults] $args]
}

# ----------------------------------------------------------------------
# mirror_pair: accepted calls
# ----------------------------------------------------------------------

test pair-default {the default instance passes} -body {
    arnix::mirror_pair::check [pair]
} -result {}

test pair-pmos {the PMOS instance passes} -body {
    arnix::mirror_pair::check [pair type p w 2 l 4 series 2 strings 2 pattern {AB BA}]
} -result {}

test pair-edges {units at the edges of the valid range pass} -body {
    arnix::mirror_pair::check [pair w 0.3 l 0.45]
    arnix::mirror_pair::check [pair w 10 l 10]
} -result {}

test pair-even {an exact common centroid of four strings passes} -body {
    arnix::mirror_pair::check [pair strings 4 pattern {ABBA BAAB}]
} -result {}

# ----------------------------------------------------------------------
# mirror_pair: refused calls
# ----------------------------------------------------------------------

foreach key {type w l series strings pattern dummies ring} {
    test pair-missing-$key "a call without $key is refused" -body {
        arnix::mirror_pair::check [without [pair] $key]
    } -returnCodes error -match glob -result "*missing parameter '$key'*"
}

test pair-unknown-key {an unknown parameter is refused} -body {
    arnix::mirror_pair::check [pair fingers 2]
} -returnCodes error -match glob -result "*unknown parameter 'fingers'*"

test pair-type {an unknown device type is refused} -body {
    arnix::mirror_pair::check [pair type q]
} -returnCodes error -match glob -result "*unknown device type 'q'*"

test pair-w-low {a unit W just under 0.3 um is refused} -body {
    arnix::mirror_pair::check [pair w 0.295]
} -returnCodes error -match glob -result "*unit W 0.295 um outside*"

test pair-w-high {a unit W just over 10 um is refused} -body {
    arnix::mirror_pair::check [pair w 10.005]
} -returnCodes error -match glob -result "*unit W 10.005 um outside*"

test pair-l-low {a unit L just under 0.45 um is refused} -body {
    arnix::mirror_pair::check [pair l 0.445]
} -returnCodes error -match glob -result "*unit L 0.445 um outside*"

test pair-l-high {a unit L just over 10 um is refused} -body {
    arnix::mirror_pair::check [pair l 10.005]
} -returnCodes error -match glob -result "*unit L 10.005 um outside*"

test pair-l-word {a unit L that is no number is refused} -body {
    arnix::mirror_pair::check [pair l ten]
} -returnCodes error -match glob -result "*unit L 'ten' is not a number*"

test pair-grid {a unit off the 5 nm grid is refused} -body {
    arnix::mirror_pair::check [pair w 2.501]
} -returnCodes error -match glob -result "*off the 0.005 um grid*"

test pair-dummies {three dummies at a row end are refused} -body {
    arnix::mirror_pair::check [pair dummies 3]
} -returnCodes error -match glob -result "*dummies '3' must be*"

test pair-series {zero units in series are refused} -body {
    arnix::mirror_pair::check [pair series 0]
} -returnCodes error -match glob -result "*units in series '0'*"

test pair-ring {a ring flag other than 0 or 1 is refused} -body {
    arnix::mirror_pair::check [pair ring yes]
} -returnCodes error -match glob -result "*ring 'yes' must be 0 or 1*"

test pair-count {a pattern with the wrong string count is refused} -body {
    arnix::mirror_pair::check [pair pattern {AB BA}]
} -returnCodes error -match glob -result "*holds 2 strings of A, not 3*"

test pair-letters {a pattern with other letters is refused} -body {
    arnix::mirror_pair::check [pair pattern {AB BC AB}]
} -returnCodes error -match glob -result "*only the letters A and B*"

test pair-aba {rows of ABA and BAB cannot share their drains} -body {
    arnix::mirror_pair::check [pair pattern {ABA BAB}]
} -returnCodes error -match glob -result "*cannot share its drains*"

test pair-length {pattern rows that differ in length are refused} -body {
    arnix::mirror_pair::check [pair strings 3 pattern {AB BABA}]
} -returnCodes error -match glob -result "*differ in length*"

test pair-drains {a row where A and B meet at a drain is refused} -body {
    arnix::mirror_pair::check [pair strings 2 pattern {ABAB}]
} -returnCodes error -match glob -result "*row 'ABAB' cannot share its drains*"

test pair-centroid-x {centroids one string apart across the rows are refused} -body {
    arnix::mirror_pair::check [pair pattern {AB AB AB}]
} -returnCodes error -match glob -result "*centroids 1.00 strings and 0.00 rows apart*"

test pair-centroid-y {centroids one row apart are refused} -body {
    arnix::mirror_pair::check [pair strings 2 pattern {AA BB}]
} -returnCodes error -match glob -result "*centroids 0.00 strings and 1.00 rows apart*"

test pair-single {a single string each cannot share one centre} -body {
    arnix::mirror_pair::check [pair strings 1 pattern {AB}]
} -returnCodes error -match glob -result "*cannot place A and B about one centre*"

test pair-empty {an empty pattern is refused} -body {
    arnix::mirror_pair::check [pair pattern {}]
} -returnCodes error -match glob -result "*pattern is empty*"

# ----------------------------------------------------------------------
# guard_ring
# ----------------------------------------------------------------------

test ring-default {the default ring passes} -body {
    arnix::guard_ring::check [ring]
} -result {}

test ring-width-edge {a ring of 0.3 um passes} -body {
    arnix::guard_ring::check [ring width 0.3]
} -result {}

test ring-width-low {a ring just under 0.3 um is refused} -body {
    arnix::guard_ring::check [ring width 0.295]
} -returnCodes error -match glob -result "*ring width '0.295'*"

test ring-type {an unknown ring type is refused} -body {
    arnix::guard_ring::check [ring type deep]
} -returnCodes error -match glob -result "*unknown ring type 'deep'*"

test ring-box {a box of three numbers is refused} -body {
    arnix::guard_ring::check [ring box {0 0 5}]
} -returnCodes error -match glob -result "*must be four numbers*"

test ring-small {an inner box under 1 um is refused} -body {
    arnix::guard_ring::check [ring box {0 0 0.995 5}]
} -returnCodes error -match glob -result "*at least 1 um*"

foreach key {type box width port} {
    test ring-missing-$key "a ring without $key is refused" -body {
        arnix::guard_ring::check [without [ring] $key]
    } -returnCodes error -match glob -result "*missing parameter '$key'*"
}

# ----------------------------------------------------------------------
# diff_pair
# ----------------------------------------------------------------------

test diff-default {the default diff_pair passes} -body {
    arnix::diff_pair::check [diff]
} -result {}

test diff-pattern {fingers pair up about the drains in the order A B B A} -body {
    list [arnix::diff_pair::pattern 4] [arnix::rows::contacts [arnix::diff_pair::pattern 4]]
} -result {AABBBBAA {S DA S DB S DB S DA S}}

test diff-fingers-edge {four fingers pass} -body {
    arnix::diff_pair::check [diff fingers 4]
} -result {}

test diff-fingers-six {six fingers cannot keep the source at both row ends} -body {
    arnix::diff_pair::check [diff fingers 6]
} -returnCodes error -match glob -result "*fingers 6 cannot form*"

test diff-fingers-two {two fingers are refused} -body {
    arnix::diff_pair::check [diff fingers 2]
} -returnCodes error -match glob -result "*fingers '2' must be*"

test diff-w-high {a finger W just over 10 um is refused} -body {
    arnix::diff_pair::check [diff w 10.005]
} -returnCodes error -match glob -result "*unit W 10.005 um outside*"

test diff-l-low {a finger L just under 0.45 um is refused} -body {
    arnix::diff_pair::check [diff l 0.445]
} -returnCodes error -match glob -result "*unit L 0.445 um outside*"

test diff-type {an unknown device type is refused} -body {
    arnix::diff_pair::check [diff type nokit]
} -returnCodes error -match glob -result "*unknown device type 'nokit'*"

foreach key {type w l fingers dummies ring} {
    test diff-missing-$key "a diff_pair without $key is refused" -body {
        arnix::diff_pair::check [without [diff] $key]
    } -returnCodes error -match glob -result "*missing parameter '$key'*"
}

# ----------------------------------------------------------------------
# unit_array
# ----------------------------------------------------------------------

test units-default {the default unit_array passes} -body {
    arnix::unit_array::check [units]
} -result {}

test units-pattern {each unit has its own drain between two fingers} -body {
    arnix::unit_array::row_nets 3
} -result {S Da S Db S Dc S}

test units-pattern-lone {a lone unit has its drain between its fingers, not at both ends} -body {
    arnix::unit_array::row_nets 1
} -result {S Da S}

test units-pattern-shared {the row nets agree with the shared drain rule where it has one answer} -body {
    expr {[arnix::unit_array::row_nets 4] eq [arnix::rows::contacts [arnix::unit_array::row_pattern 4]]}
} -result 1

test units-w-edges {units of 0.6 um and 20 um pass} -body {
    arnix::unit_array::check [units w 0.6]
    arnix::unit_array::check [units w 20]
} -result {}

test units-w-low {a unit W just under 0.6 um leaves fingers under 0.3 um} -body {
    arnix::unit_array::check [units w 0.595]
} -returnCodes error -match glob -result "*unit W 0.595 um outside*"

test units-w-high {a unit W just over 20 um leaves fingers over 10 um} -body {
    arnix::unit_array::check [units w 20.005]
} -returnCodes error -match glob -result "*unit W 20.005 um outside*"

test units-w-split {a unit W that does not halve on the grid is refused} -body {
    arnix::unit_array::check [units w 1.005]
} -returnCodes error -match glob -result "*does not split into two fingers*"

test units-columns {seventeen columns are refused} -body {
    arnix::unit_array::check [units columns 17]
} -returnCodes error -match glob -result "*columns '17' must be*"

test units-rows {zero rows are refused} -body {
    arnix::unit_array::check [units rows 0]
} -returnCodes error -match glob -result "*rows '0' must be*"

foreach key {type w l rows columns dummies ring} {
    test units-missing-$key "a unit_array without $key is refused" -body {
        arnix::unit_array::check [without [units] $key]
    } -returnCodes error -match glob -result "*missing parameter '$key'*"
}

# ----------------------------------------------------------------------
# unit_array: typed-out schematics and the edge cases
# ----------------------------------------------------------------------

set netlister [file join $root cells unit_array_netlist.tcl]
set table     [file join $root tests cases unit_array_cases.tcl]

# Exit code and output of the netlist script
proc netlist {args} {
    global netlister
    set code [catch {exec [info nameofexecutable] $netlister {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [expr {$code ? 1 : 0}] $output]
}

# Names of a case table, in order
proc case_names {path} {
    source $path
    set names {}
    foreach {name generator params} $cases {
        lappend names $name
    }
    return $names
}

test units-netlist-default {the committed unit_array schematic is the script's output} -body {
    set handle [open [file join $root cells unit_array.spice]]
    set committed [read $handle]
    close $handle
    lassign [netlist] code output
    list $code [expr {$output eq [string trimright $committed \n]}]
} -result {0 1}

test units-netlist-case {a case with two dummies a row end types out its units and four dummies} -body {
    lassign [netlist $table unit_array_n_1x2_two] code output
    list $code \
        [regexp -line {^\.subckt unit_array_n_1x2_two D0_0 D0_1 G S B$} $output] \
        [llength [regexp -all -inline -line {^xu0_[01]_[12] D0_[01] G S B sg13_hv_nmos w=0\.4u l=1u ng=1$} $output]] \
        [llength [regexp -all -inline -line {^xd0_[1-4] S B S B sg13_hv_nmos w=0\.4u l=1u ng=1$} $output]]
} -result {0 1 4 4}

test units-netlist-pmos {a PMOS case of one row types out sg13_hv_pmos fingers of half the unit} -body {
    lassign [netlist $table unit_array_p_1x1_l10] code output
    list $code [regexp -all -line {^xu0_0_[12] D0_0 G S B sg13_hv_pmos w=0\.3u l=10u ng=1$} $output]
} -result {0 2}

test units-netlist-unknown {an unknown case fails} -body {
    netlist $table nokit_case
} -result [list 1 "error: unit_array_netlist: no case 'nokit_case' in $table"]

test units-netlist-no-ring {a case without a ring has no bulk port and fails} -body {
    netlist [file join $root tests cases unit_array_cases_no_ring.tcl] unit_array_bare
} -match glob -result {1 {error: unit_array_netlist: unit_array_bare has no ring*}}

test units-netlist-refused {a case the generator's check refuses fails} -body {
    netlist [file join $root tests cases unit_array_cases_refused.tcl] unit_array_thin
} -match glob -result {1 {error: unit_array: unit W 0.5 um*}}

test units-netlist-other-generator {a case drawn by another generator fails} -body {
    netlist [file join $root tests cases unit_array_cases_refused.tcl] mirror_wrong
} -match glob -result {1 {error: unit_array_netlist: case 'mirror_wrong' is drawn by mirror_pair}}

test units-netlist-garbled {a garbled case table fails} -body {
    lindex [netlist [file join $root tests cases unit_array_cases_garbled.tcl] unit_array_half] 0
} -result 1

test units-netlist-arguments {one argument alone is a usage error} -body {
    netlist $table
} -match glob -result {1 {error: usage:*}}

test units-cases-accepted {every edge case passes the generator's check} -body {
    source $table
    set refused {}
    foreach {name generator params} $cases {
        if {[catch {arnix::unit_array::check [units {*}$params]}]} {
            lappend refused $name
        }
    }
    set refused
} -result {}

test units-cases-judged {every edge case is a cell of the primitives sign-off, in the table's order} -body {
    set handle [open [file join $root signoff primitives.toml]]
    set text [read $handle]
    close $handle
    set judged {}
    foreach {-> name} [regexp -all -inline -line {^name\s*=\s*"(unit_array_[^"]+)"$} $text] {
        lappend judged $name
    }
    expr {$judged eq [case_names $table] && [llength $judged] > 0}
} -result 1

test units-cases-edges {the edge cases hold one row, one column, 0.6 um units, the shortest and longest L, and both types} -body {
    source $table
    set seen {}
    foreach {name generator params} $cases {
        set p [units {*}$params]
        if {[dict get $p rows] == 1}      { dict set seen one_row 1 }
        if {[dict get $p columns] == 1}   { dict set seen one_column 1 }
        if {[dict get $p w] == 0.6}       { dict set seen narrowest 1 }
        if {[dict get $p l] == 0.45}      { dict set seen shortest 1 }
        if {[dict get $p l] == 10}        { dict set seen longest 1 }
        dict set seen [dict get $p type] 1
    }
    lsort [dict keys $seen]
} -result {longest n narrowest one_column one_row p shortest}

# ----------------------------------------------------------------------
# Magic runs: a refused call writes no layout
# ----------------------------------------------------------------------

set folder [file join $root build tests generators]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc magic_build {cell params} {
    global folder magicrc root
    file delete -force $folder
    file mkdir $folder
    set code [catch {
        exec env CELL=$cell FOLDER=$folder PARAMS=$params \
            magic -dnull -noconsole -rcfile $magicrc [file join $root cells build.tcl] \
            << "" 2>@1
    } output]
    return [list $code [file exists [file join $folder $cell.mag]]]
}

test magic-good {a good call writes its layout} -body {
    magic_build mirror_pair_p {}
} -result {0 1}

test magic-bad {a refused call exits non-zero and writes no layout} -body {
    magic_build mirror_pair_p {w 0.2}
} -result {1 0}

test magic-bad-diff {a refused diff_pair call writes no layout} -body {
    magic_build diff_pair {fingers 6}
} -result {1 0}

test magic-bad-units {a refused unit_array call writes no layout} -body {
    magic_build unit_array {w 0.5}
} -result {1 0}

test magic-unknown {an unknown instance exits non-zero} -body {
    magic_build nokit_cell {}
} -result {1 0}

proc magic_case {cell table} {
    global folder magicrc root
    file delete -force $folder
    file mkdir $folder
    set code [catch {
        exec env CELL=$cell FOLDER=$folder TABLE=$table \
            magic -dnull -noconsole -rcfile $magicrc [file join $root cells build.tcl] \
            << "" 2>@1
    } output]
    return [list $code [file exists [file join $folder $cell.mag]]]
}

test magic-case {a case of the table is built under its own name} -body {
    magic_case unit_array_n_1x2_w06 [file join $root tests cases unit_array_cases.tcl]
} -result {0 1}

test magic-case-refused {a refused case writes no layout} -body {
    magic_case unit_array_thin [file join $root tests cases unit_array_cases_refused.tcl]
} -result {1 0}

test magic-case-garbled {a garbled table exits non-zero} -body {
    magic_case unit_array_half [file join $root tests cases unit_array_cases_garbled.tcl]
} -result {1 0}


# ----------------------------------------------------------------------
# Weight column schematic
# ----------------------------------------------------------------------

proc column_text {} {
    set status [catch {exec tclsh [file join $::root blocks weight_column netlist.tcl]} output]
    return [list $status $output]
}

test column-netlist-committed {the committed weight column schematic is the script's output} -body {
    set handle [open [file join $root blocks weight_column weight_column.spice]]
    set committed [read $handle]
    close $handle
    lassign [column_text] code output
    list $code [expr {$output eq [string trimright $committed \n]}]
} -result {0 1}

test column-netlist-cells {the column holds 16 cells, each with three wordline inverters, and no m=} -body {
    lassign [column_text] code output
    list $code [regexp -all -line {^xcell_\d+ BL WBL WBLB WWLI\d+ RWLB\d+ IREF VDD VSS weight_cell$} $output] \
        [regexp -all -line {^xdrive_(wwlb|wwl|rwlb)_\d+ } $output] [regexp -all {\sm=} $output]
} -result {0 16 48 0}

cleanupTests
