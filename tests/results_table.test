# ----------------------------------------------------------------------
# results_table.test
# Tests of the datasheet's results table
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc results_table.py]
set cases  [file join $root tests cases]
set limits [file join $cases results_limits.toml]

# Exit code and output of one run
proc table {values args} {
    set code [catch {exec python3 $::script [file join $::cases $values] $::limits {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# Cells of the line of one row
proc cells {text row} {
    set line [lsearch -inline -regexp [split $text \n] "^$row "]
    return [lrange [regexp -all -inline {\S+(?: \S+)*} $line] 1 end]
}

# ----------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------

# error: worst of 0.25 and 0.75 is 0.75 at tt, of 0.9 and 0.3 is 0.9 at
# ss_hot, so the greatest is taken in both orders
test worst-max {a row with a lone max gives its greatest figure} -body {
    lassign [table values_good.csv] code text
    list $code [cells $text error]
} -result {0 {{at most 1 %} 0.75 0.9}}

test worst-min {a row with a lone min gives its least figure in both orders} -body {
    lassign [table values_good.csv] code text
    cells $text floor
} -result {{at least 10} 12 11}

test worst-both {a row with both limits gives both ends} -body {
    lassign [table values_good.csv] code text
    cells $text offset
} -result {{-5 to 5 mV} {-2.5 to 2.25} {not run}}

# area: one value of the layout, past its limit of 100 um2
test area {an area row gives its one value under the table} -body {
    lassign [table values_area.csv] code text
    list $code [lindex [split $text \n] end] [cells $text error]
} -result {0 {area: 120.5 (at most 100 um2), bounding box of the layout} {{at most 1 %} 0.75 0.9}}

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

test area-where-other-row {a bounding box as the place of a row that is no area is an error} -body {
    lassign [table values_area_wrong.csv] code text
    list $code [string match "*unknown corner*" $text]
} -result {2 1}

test garbled {a garbled value is an error} -body {
    lassign [table values_garbled.csv] code text
    list $code [string match "*'0.7x5' is not a number*" $text]
} -result {2 1}

test unknown-corner {a value at an unknown corner is an error} -body {
    lassign [table values_corner.csv] code text
    list $code [string match "*unknown corner*" $text]
} -result {2 1}

test no-header {a file without the header is an error} -body {
    lindex [table values_header.csv] 0
} -result 2

test missing {a missing file is an error} -body {
    lindex [table values_absent.csv] 0
} -result 2

cleanupTests
