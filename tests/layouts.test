# ----------------------------------------------------------------------
# layouts.test
# Own layout checks on the generators' layouts
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set folder  [file join $root build tests layouts]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set python  [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

file delete -force $folder
file mkdir $folder

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Draws a default instance with changed parameters into its own folder
# and writes its GDS; returns the GDS path.
proc drawn {cell tag params} {
    global folder magicrc root
    set here [file join $folder $tag]
    file mkdir $here
    foreach script {build.tcl write.tcl} {
        exec env CELL=$cell FOLDER=$here PARAMS=$params VIEW=gds \
            magic -dnull -noconsole -rcfile $magicrc [file join $root cells $script] \
            << "" 2>@1
    }
    return [file join $here $cell.gds]
}

# Exit code and last line of an own check
proc judged {check gds cell} {
    global python root
    set code [catch {exec $python [file join $root checks $check.py] $gds --cell $cell 2>@1} output]
    set code [expr {$code ? [lindex $::errorCode 2] : 0}]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

set matched {mirror_pair mirror_pair_p diff_pair diff_pair_p unit_array}

# ----------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------

foreach cell $matched {
    test dummies-$cell-default "the default $cell ends every row in dummies" -body {
        lindex [judged dummies [drawn $cell default-$cell {}] $cell] 0
    } -result 0

    test dummies-$cell-none "$cell drawn with no dummies fails the dummy check" -body {
        judged dummies [drawn $cell none-$cell {dummies 0}] $cell
    } -match glob -result {1 {dummies: FAIL*}}

    test dummies-$cell-two "$cell drawn with two dummies a row end passes" -body {
        lindex [judged dummies [drawn $cell two-$cell {dummies 2}] $cell] 0
    } -result 0
}

# ----------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------

foreach cell $matched {
    test rings-$cell-default "the default $cell lies in its ring" -body {
        lindex [judged rings [file join $folder default-$cell $cell.gds] $cell] 0
    } -result 0

    test rings-$cell-none "$cell drawn without its ring fails the ring check" -body {
        judged rings [drawn $cell bare-$cell {ring 0}] $cell
    } -match glob -result {1 {rings: FAIL*}}
}

cleanupTests
