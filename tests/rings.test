# ----------------------------------------------------------------------
# rings.test
# Tests of the tie ring check
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

# ----------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build tests rings]
set mag     [file join $root build mag]
set check   [file join $root checks rings.py]
set drawing [file join $root tests cases ring_layouts.py]

if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}

set layouts {
    nmos_ring nmos_ring_open nmos_beside strap_cut left_bare no_cont
    pmos_ring pmos_p_ring pmos_other_well pmos_straddling
    outside_first outside_second
    lone_ring lone_well_ring lone_unlabelled lone_other lone_off
    placed no_cell
    two_windows windows_middle windows_lower windows_strap windows_frame
    corner_bars corner_closed corner_one corner_reach corner_strap
    l_ring l_ring_bare l_ring_right octagon octagon_bare
    kit_nmos kit_pmos kit_pmos_p_ring
}

set cells {mirror_pair mirror_pair_p guard_ring clamped_mirror}
set block [file join $root blocks clamped_mirror layout.tcl]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Runs a command and returns its exit code and its output.
# A failing exec appends its own note to the output, which is removed.
proc run_command {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            set code -1
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc run {script args} {
    return [run_command $::python $script {*}$args]
}

proc layout {name} {
    return [file join $::work $name.gds]
}

proc real {name} {
    return [file join $::mag $name.gds]
}

proc last_line {text} {
    return [lindex [split [string trim $text] \n] end]
}

# Exit code and last line of one check run
proc verdict {args} {
    lassign [run $::check {*}$args] code text
    return [list $code [last_line $text]]
}

# Exit code, what each failing array misses, last line
proc failures {args} {
    lassign [run $::check {*}$args] code text
    set faults {}
    foreach {match fault} [regexp -all -inline -line \
            {^rings: FAIL array \([^)]*\) um, [^:]*: (.*)$} $text] {
        lappend faults $fault
    }
    return [list $code $faults [last_line $text]]
}

# Exit code and every fault of a lone ring
proc lone_faults {port args} {
    lassign [run $::check {*}$args --lone $port] code text
    set faults {}
    foreach {match fault} [regexp -all -inline -line \
            "^rings: FAIL lone ring $port: (.*)\$" $text] {
        lappend faults $fault
    }
    return [list $code $faults [last_line $text]]
}

# Exit code, an error line, a pass line
proc refusal {args} {
    lassign [run $::check {*}$args] code text
    list $code \
        [regexp -line {^rings: ERROR } $text] \
        [regexp -line {^rings: PASS} $text]
}

# Boxes of the report lines matching a pattern, as lists of numbers.
# The word BOX in the pattern stands for the reported box.
proc boxes {pattern args} {
    lassign [run $::check {*}$args] code text
    set pattern [string map {BOX {\(([^)]*)\) um}} $pattern]
    set found {}
    foreach {match box} [regexp -all -inline -line $pattern $text] {
        lappend found [split [string map {; ,} $box] ,]
    }
    return $found
}

# Reported boxes against hand figures, to 0.01 um
proc boxes_agree {expected reported} {
    if {[llength $reported] != [llength $expected]} {
        return "reported $reported"
    }
    foreach box $reported figures $expected {
        foreach value $box figure $figures {
            if {![string is double -strict $value] || abs($value - $figure) > 0.01} {
                return "reported $reported"
            }
        }
    }
    return ok
}

# ----------------------------------------------------------------------
# Test layouts
# ----------------------------------------------------------------------

file delete -force $work
file mkdir $work
lassign [run $drawing $work] drawn drawing_output

set garbled [file join $work garbled.gds]
set channel [open $garbled w]
puts $channel "This is a text file and no GDS stream."
close $channel

# Kit device block cut off in the middle of its stream
set truncated [file join $work truncated.gds]
if {[file isfile [layout kit_nmos]]} {
    set channel [open [layout kit_nmos] rb]
    set stream [read $channel]
    close $channel
    set channel [open $truncated wb]
    puts -nonewline $channel [string range $stream 0 [expr {[string length $stream] / 2}]]
    close $channel
}

test rings-1.1 {drawing script writes every layout} -body {
    set missing {}
    foreach name $layouts {
        if {![file isfile [layout $name]]} {
            lappend missing $name
        }
    }
    list $drawn $missing
} -result {0 {}}

# ----------------------------------------------------------------------
# Single arrays
# ----------------------------------------------------------------------

test rings-2.1 {NMOS row in a closed p+ ring passes} -body {
    verdict [layout nmos_ring]
} -result {0 {rings: PASS (1 arrays)}}

test rings-2.2 {ring with a gap fails as open} -body {
    failures [layout nmos_ring_open]
} -result {1 {{ring open}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.3 {NMOS row beside its ring fails} -body {
    failures [layout nmos_beside]
} -result {1 {{no ring}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.4 {ring with a cut Metal1 strap fails} -body {
    failures [layout strap_cut]
} -result {1 {{no Metal1 strap}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.5 {ring without contacts on its left side fails} -body {
    failures [layout left_bare]
} -result {1 {{no contacts on the left side}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.6 {ring without any Cont layer fails on four sides} -body {
    lassign [run $::check [layout no_cont]] code text
    lassign [failures [layout no_cont]] code faults line
    list $code \
        [regexp -line {^layers absent: .*Cont 6/0} $text] \
        [regexp -all {no contacts on the (?:bottom|top|left|right) side} [lindex $faults 0]] \
        $line
} -result {1 1 4 {rings: FAIL (1 of 1 arrays)}}

test rings-2.7 {PMOS row in a closed n+ ring passes} -body {
    verdict [layout pmos_ring]
} -result {0 {rings: PASS (1 arrays)}}

test rings-2.8 {PMOS row in a p+ ring fails as the wrong type} -body {
    failures [layout pmos_p_ring]
} -result {1 {{wrong type (p+ substrate ring, PMOS needs an n+ well ring)}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.9 {n+ ring in another NWell fails as the wrong type} -body {
    failures [layout pmos_other_well]
} -result {1 {{wrong type (n+ well ring in another NWell)}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.10 {row across the NWell edge fails} -body {
    failures [layout pmos_straddling]
} -result {1 {{straddles the NWell edge}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.11 {ring alone is nothing to judge} -body {
    verdict [layout lone_ring]
} -result {1 {rings: FAIL no array to judge}}

# Four tie bars around the row meet only at their corner points, so the
# diffusion is open at each corner whatever the strap above it.
test rings-2.12 {bars meeting at corner points fail as open} -body {
    failures [layout corner_bars]
} -result {1 {{ring open (tie closed only through corner points)}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.13 {bars meeting at corner points under a closed strap fail as open} -body {
    failures [layout corner_closed]
} -result {1 {{ring open (tie closed only through corner points)}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.14 {ring closed at one corner point only fails as open} -body {
    failures [layout corner_one]
} -result {1 {{ring open (tie closed only through corner points)}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.15 {bars joined along a 0.01 um edge at each corner pass} -body {
    verdict [layout corner_reach]
} -result {0 {rings: PASS (1 arrays)}}

test rings-2.16 {closed ring under a strap meeting at corner points fails} -body {
    failures [layout corner_strap]
} -result {1 {{no Metal1 strap}} {rings: FAIL (1 of 1 arrays)}}

test rings-2.17 {octagonal ring with contacts on every bar passes} -body {
    verdict [layout octagon]
} -result {0 {rings: PASS (1 arrays)}}

test rings-2.18 {octagonal ring without contacts on its slanted bars fails} -body {
    lassign [failures [layout octagon_bare]] code faults line
    set fault [lindex $faults 0]
    list $code \
        [regexp -all {no contacts on the (?:lower|upper) (?:left|right) bar \([^)]*\) um} $fault] \
        [regexp {the (?:bottom|top|left|right) (?:side|bar)} $fault] \
        $line
} -result {1 4 0 {rings: FAIL (1 of 1 arrays)}}

# ----------------------------------------------------------------------
# Two arrays
# ----------------------------------------------------------------------

test rings-3.1 {outside array drawn first is the one named} -body {
    list \
        [failures [layout outside_first]] \
        [boxes_agree {{0.00 0.00 2.92 1.00}} [boxes {^rings: FAIL array BOX} [layout outside_first]]]
} -result {{1 {{no ring}} {rings: FAIL (1 of 2 arrays)}} ok}

test rings-3.2 {outside array drawn second is the one named} -body {
    list \
        [failures [layout outside_second]] \
        [boxes_agree {{8.00 0.00 10.92 1.00}} [boxes {^rings: FAIL array BOX} [layout outside_second]]]
} -result {{1 {{no ring}} {rings: FAIL (1 of 2 arrays)}} ok}

test rings-3.3 {inside array is reported ok in both orders} -body {
    set pattern {^array BOX, NMOS, 4 gates: ok in p\+ substrate ring}
    list \
        [boxes_agree {{8.00 0.00 10.92 1.00}} [boxes $pattern [layout outside_first]]] \
        [boxes_agree {{0.00 0.00 2.92 1.00}} [boxes $pattern [layout outside_second]]]
} -result {ok ok}

# One tie spans both rows with a middle bar between its two windows,
# each window closed around its own row.
test rings-3.4 {tie with two windows passes as two rings} -body {
    verdict [layout two_windows]
} -result {0 {rings: PASS (2 arrays)}}

test rings-3.5 {bare middle bar fails both rows on their own sides} -body {
    failures [layout windows_middle]
} -result {1 {{no contacts on the top side} {no contacts on the bottom side}} {rings: FAIL (2 of 2 arrays)}}

test rings-3.6 {bare right bar of the lower window fails the lower row only} -body {
    list \
        [failures [layout windows_lower]] \
        [boxes_agree {{0.00 0.00 2.92 1.00}} [boxes {^rings: FAIL array BOX} [layout windows_lower]]]
} -result {{1 {{no contacts on the right side}} {rings: FAIL (1 of 2 arrays)}} ok}

test rings-3.7 {strap cut at the upper window fails the upper row only} -body {
    list \
        [failures [layout windows_strap]] \
        [boxes_agree {{0.00 4.00 2.92 5.00}} [boxes {^rings: FAIL array BOX} [layout windows_strap]]]
} -result {{1 {{no Metal1 strap}} {rings: FAIL (1 of 2 arrays)}} ok}

test rings-3.8 {strap around the outer frame of two windows passes} -body {
    verdict [layout windows_frame]
} -result {0 {rings: PASS (2 arrays)}}

# The L ring turns in at x = 4.32 um and y = 3.00 um, so its inner
# corner bars are 3.92 to 4.32 by 3.00 to 6.00 and 4.32 to 7.84 by
# 2.60 to 3.00 without the shared corner square.
test rings-3.9 {L ring with contacts on every bar passes} -body {
    verdict [layout l_ring]
} -result {0 {rings: PASS (2 arrays)}}

test rings-3.10 {L ring without contacts on its inner corner bars fails} -body {
    failures [layout l_ring_bare]
} -result {1 {{no contacts on the top bar (4.320,2.600;7.840,3.000) um; no contacts on the right bar (3.920,3.000;4.320,6.000) um} {no contacts on the top bar (4.320,2.600;7.840,3.000) um; no contacts on the right bar (3.920,3.000;4.320,6.000) um}} {rings: FAIL (2 of 2 arrays)}}

test rings-3.11 {L ring without contacts on one inner corner bar fails} -body {
    failures [layout l_ring_right]
} -result {1 {{no contacts on the right bar (3.920,3.000;4.320,6.000) um} {no contacts on the right bar (3.920,3.000;4.320,6.000) um}} {rings: FAIL (2 of 2 arrays)}}

# ----------------------------------------------------------------------
# Lone rings
# ----------------------------------------------------------------------

test rings-4.1 {lone p+ ring with its label passes} -body {
    verdict [layout lone_ring] --lone B
} -result {0 {rings: PASS (lone ring B)}}

test rings-4.2 {lone n+ ring with its label passes} -body {
    verdict [layout lone_well_ring] --lone B
} -result {0 {rings: PASS (lone ring B)}}

test rings-4.3 {lone ring without a label fails} -body {
    lone_faults B [layout lone_unlabelled]
} -result {1 {{no Metal1 label B (no Metal1 label at all)}} {rings: FAIL (lone ring B)}}

test rings-4.4 {lone ring labelled with another name fails} -body {
    lone_faults B [layout lone_other]
} -result {1 {{no Metal1 label B (Metal1 labels found: A)}} {rings: FAIL (lone ring B)}}

test rings-4.5 {lone ring passes under its own label name} -body {
    verdict [layout lone_other] --lone A
} -result {0 {rings: PASS (lone ring A)}}

test rings-4.6 {label off the ring's Metal1 fails} -body {
    lone_faults B [layout lone_off]
} -result {1 {{label B lies off the ring's Metal1}} {rings: FAIL (lone ring B)}}

test rings-4.7 {ring around an array is no lone ring} -body {
    lassign [lone_faults B [layout nmos_ring]] code faults line
    list $code [string match {holds 1 array (*) um, a lone ring holds none} [lindex $faults 0]] $line
} -result {1 1 {rings: FAIL (lone ring B)}}

test rings-4.8 {open lone ring fails} -body {
    lassign [lone_faults B [layout nmos_ring_open]] code faults line
    list $code [lrange $faults 1 end] $line
} -result {1 {{ring open}} {rings: FAIL (lone ring B)}}

test rings-4.9 {tie with two windows is two rings, not a lone ring} -body {
    lassign [lone_faults B [layout two_windows]] code faults line
    list $code [lrange $faults 1 end] $line
} -result {1 {{2 closed tie rings, a lone ring has one}} {rings: FAIL (lone ring B)}}

test rings-4.10 {lone ring of bars meeting at corner points fails as open} -body {
    lassign [lone_faults B [layout corner_bars]] code faults line
    list $code [lrange $faults 1 end] $line
} -result {1 {{ring open}} {rings: FAIL (lone ring B)}}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

test rings-5.1 {placed row and ring are judged flattened} -body {
    verdict [layout placed] --cell PLACED
} -result {0 {rings: PASS (1 arrays)}}

test rings-5.2 {second top cell is judged by name} -body {
    failures [layout placed] --cell OPEN
} -result {1 {{ring open}} {rings: FAIL (1 of 1 arrays)}}

test rings-5.3 {two top cells without a name is an error} -body {
    refusal [layout placed]
} -result {2 1 0}

test rings-5.4 {unknown cell is an error} -body {
    refusal [layout nmos_ring] --cell ABSENT
} -result {2 1 0}

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

test rings-6.1 {missing file is an error} -body {
    refusal [file join $work absent.gds]
} -result {2 1 0}

test rings-6.2 {garbled file is an error} -body {
    refusal $garbled
} -result {2 1 0}

test rings-6.3 {layout without a top cell is an error} -body {
    refusal [layout no_cell]
} -result {2 1 0}

test rings-6.4 {missing argument is an error} -body {
    refusal
} -result {2 1 0}

test rings-6.5 {lone mode without a port name is an error} -body {
    refusal [layout lone_ring] --lone
} -result {2 1 0}

# ----------------------------------------------------------------------
# Reported boxes
# ----------------------------------------------------------------------

# The row is four gates of 0.13 um between five diffusion gaps of
# 0.48 um, so the drawn Activ spans 2.92 um by 1.00 um from its origin.
test rings-7.1 {box of a failing array matches the drawing} -body {
    boxes_agree {{0.00 0.00 2.92 1.00}} [boxes {^rings: FAIL array BOX} [layout nmos_beside]]
} -result ok

# The row cell is placed at (5, 3) um, and its ring hole is the row
# grown by 1.00 um, so the 0.40 um ring spans 3.60 to 9.32 by 1.60 to 5.40.
test rings-7.2 {boxes of a placed array and ring are in top coordinates} -body {
    list \
        [boxes_agree {{5.00 3.00 7.92 4.00}} [boxes {^array BOX} [layout placed] --cell PLACED]] \
        [boxes_agree {{3.60 1.60 9.32 5.40}} [boxes {p\+ substrate ring BOX} [layout placed] --cell PLACED]]
} -result {ok ok}

# ----------------------------------------------------------------------
# Real layouts
# ----------------------------------------------------------------------

# Layouts are made only when one is missing, and a failing make leaves
# the files missing, so the tests below fail rather than skip.
set absent {}
foreach cell $cells {
    if {![file isfile [real $cell]]} {
        lappend absent $cell
    }
}
if {[llength $absent]} {
    lassign [run_command make -C $root layouts] made making_output
    if {$made != 0} {
        puts "make layouts failed:\n$making_output"
    }
}

test rings-8.1 {NMOS mirror pair passes} -body {
    lassign [verdict [real mirror_pair] --cell mirror_pair] code line
    list $code [regexp {^rings: PASS \([1-9][0-9]* arrays\)$} $line]
} -result {0 1}

test rings-8.2 {PMOS mirror pair passes} -body {
    lassign [verdict [real mirror_pair_p] --cell mirror_pair_p] code line
    list $code [regexp {^rings: PASS \([1-9][0-9]* arrays\)$} $line]
} -result {0 1}

test rings-8.3 {guard ring passes as a lone ring} -body {
    verdict [real guard_ring] --cell guard_ring --lone B
} -result {0 {rings: PASS (lone ring B)}}

test rings-8.4 {guard ring alone fails in normal mode} -body {
    verdict [real guard_ring] --cell guard_ring
} -result {1 {rings: FAIL no array to judge}}

test rings-8.5 {guard ring fails under another port name} -body {
    lone_faults A [real guard_ring] --cell guard_ring
} -result {1 {{no Metal1 label A (Metal1 labels found: B)}} {rings: FAIL (lone ring A)}}

test rings-8.6 {mirror pair fails as a lone ring} -body {
    lassign [lone_faults B [real mirror_pair] --cell mirror_pair] code faults line
    list $code [string match {holds * arrays *} [lindex $faults 0]] $line
} -result {1 1 {rings: FAIL (lone ring B)}}

# The single kit devices of the clamped mirror as its layout script
# lists them: name and the kit's device
set reader [interp create]
$reader eval [list source $block]
set kit [lmap {name device params} [$reader eval {set arnix::clamped_mirror::kit}] {list $name $device}]
interp delete $reader

test rings-8.7 {each kit device of the block passes in its own cell with its own ring} -body {
    set judged {}
    foreach pair $kit {
        lassign $pair name device
        if {[string match *nmos $device]} {
            set pattern {^array BOX, NMOS, 1 gates: ok in p\+ substrate ring}
        } else {
            set pattern {^array BOX, PMOS, 1 gates: ok in n\+ well ring}
        }
        lappend judged [list $name \
            [verdict [real clamped_mirror] --cell $name] \
            [llength [boxes $pattern [real clamped_mirror] --cell $name]]]
    }
    set judged
} -result {{amp_tail_x {0 {rings: PASS (1 arrays)}} 1} {amp_boost_x {0 {rings: PASS (1 arrays)}} 1} {amp_stack_bottom {0 {rings: PASS (1 arrays)}} 1}}

test rings-8.8 {make check-rings judges every kit device of the block} -body {
    lassign [run_command make -s --no-print-directory -C $root \
                 --eval {kit-names: ; @echo $(BLOCK_KIT)} kit-names] code names
    set unjudged {}
    foreach pair $kit {
        if {[lindex $pair 0] ni $names} {
            lappend unjudged [lindex $pair 0]
        }
    }
    list $code $unjudged [llength $names]
} -result {0 {} 3}

# ----------------------------------------------------------------------
# Single kit devices
# ----------------------------------------------------------------------

# A kit device is one gate across its diffusion, 1.68 um by 3.50 um, in
# a cell of its own beside its like at a pitch of 6 um. Its own ring hole
# is the device grown by 1.00 um, so the 0.40 um ring spans -1.40 to 3.08
# by -1.40 to 4.90. The block's outer ring encloses every cell.
test rings-9.1 {kit NMOS in its own p+ ring passes in its cell} -body {
    list \
        [verdict [layout kit_nmos] --cell KIT_NMOS] \
        [boxes_agree {{-1.40 -1.40 3.08 4.90}} \
             [boxes {NMOS, 1 gates: ok in p\+ substrate ring BOX} [layout kit_nmos] --cell KIT_NMOS]]
} -result {{0 {rings: PASS (1 arrays)}} ok}

test rings-9.2 {kit NMOS without its ring fails in its cell inside the outer ring} -body {
    failures [layout kit_nmos] --cell KIT_NMOS_BARE
} -result {1 {{no ring}} {rings: FAIL (1 of 1 arrays)}}

test rings-9.3 {kit NMOS with an open ring fails in its cell inside the outer ring} -body {
    failures [layout kit_nmos] --cell KIT_NMOS_OPEN
} -result {1 {{ring open}} {rings: FAIL (1 of 1 arrays)}}

# Judged flattened, the bare and the open device lie in the outer ring,
# so only their own cells tell them.
test rings-9.4 {whole NMOS block passes on its outer ring} -body {
    verdict [layout kit_nmos] --cell KIT_NMOS_BLOCK
} -result {0 {rings: PASS (3 arrays)}}

test rings-9.5 {kit PMOS in its own n+ ring passes in its cell} -body {
    list \
        [verdict [layout kit_pmos] --cell KIT_PMOS] \
        [boxes_agree {{-1.40 -1.40 3.08 4.90}} \
             [boxes {PMOS, 1 gates: ok in n\+ well ring BOX} [layout kit_pmos] --cell KIT_PMOS]]
} -result {{0 {rings: PASS (1 arrays)}} ok}

test rings-9.6 {kit PMOS without its ring fails in its cell inside an n+ outer ring} -body {
    list \
        [failures [layout kit_pmos] --cell KIT_PMOS_BARE] \
        [verdict [layout kit_pmos] --cell KIT_PMOS_BLOCK]
} -result {{1 {{no ring}} {rings: FAIL (1 of 1 arrays)}} {0 {rings: PASS (2 arrays)}}}

# Inside a p+ outer ring, as in the clamped mirror, the whole block
# reports the bare PMOS only as of the wrong type.
test rings-9.7 {kit PMOS without its ring fails in its cell inside a p+ outer ring} -body {
    list \
        [failures [layout kit_pmos_p_ring] --cell KIT_PMOS_BARE] \
        [failures [layout kit_pmos_p_ring] --cell KIT_PMOS_P_RING]
} -result {{1 {{no ring}} {rings: FAIL (1 of 1 arrays)}} {1 {{wrong type (p+ substrate ring, PMOS needs an n+ well ring)}} {rings: FAIL (1 of 2 arrays)}}}

test rings-9.8 {truncated kit block is an error} -body {
    refusal $truncated --cell KIT_NMOS
} -result {2 1 0}

test rings-9.9 {kit cell missing from the layout is an error} -body {
    refusal [layout kit_nmos] --cell amp_tail_x
} -result {2 1 0}

cleanupTests
