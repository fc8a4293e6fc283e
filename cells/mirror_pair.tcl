# ----------------------------------------------------------------------
# mirror_pair.tcl
# Common-centroid pair of HV devices A and B
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval arnix::mirror_pair {

    # ------------------------------------------------------------------
    # Defaults and parameters
    # ------------------------------------------------------------------

    variable keys {type w l series strings pattern dummies ring}

    # M1 and M2 of the clamped mirror
    proc defaults {} {
        return {
            type     n
            w        2.5
            l        10
            series   3
            strings  3
            pattern  {AB BA AB}
            dummies  1
            ring     1
        }
    }

    proc check {params} {
        variable keys
        set cell mirror_pair
        arnix::require $cell $params $keys
        variable ::arnix::rule

        arnix::check_type   $cell [dict get $params type]
        arnix::check_number $cell "unit W" [dict get $params w] $rule(width_min) $rule(width_max)
        arnix::check_number $cell "unit L" [dict get $params l] $rule(length_min) $rule(length_max)
        arnix::check_count  $cell "units in series" [dict get $params series] 1 10
        arnix::check_count  $cell "strings in parallel" [dict get $params strings] 1 16
        arnix::check_count  $cell "dummies" [dict get $params dummies] 0 2
        arnix::check_flag   $cell ring [dict get $params ring]
        plan_rows $params
        return
    }

    # ------------------------------------------------------------------
    # Pattern
    # ------------------------------------------------------------------

    proc plan_rows {params} {
        set cell mirror_pair
        set pattern [dict get $params pattern]
        set strings [dict get $params strings]
        if {[llength $pattern] == 0} {
            arnix::fail $cell "pattern is empty"
        }
        set width [string length [lindex $pattern 0]]
        set plan {}
        set sum(A,x) 0.0; set sum(A,y) 0.0; set total(A) 0
        set sum(B,x) 0.0; set sum(B,y) 0.0; set total(B) 0
        set y 0
        foreach row $pattern {
            if {![regexp {^[AB]+$} $row]} {
                arnix::fail $cell "pattern row '$row' may hold only the letters A and B"
            }
            if {[string length $row] != $width} {
                arnix::fail $cell "pattern rows '$pattern' differ in length"
            }
            set nets [arnix::rows::contacts $row]
            if {[llength $nets] == 0} {
                arnix::fail $cell "pattern row '$row' cannot share its drains (A and B meet at a drain)"
            }
            set x 0
            foreach letter [split $row ""] {
                set sum($letter,x) [expr {$sum($letter,x) + $x}]
                set sum($letter,y) [expr {$sum($letter,y) + $y}]
                incr total($letter)
                incr x
            }
            lappend plan [list $row $nets]
            incr y
        }
        foreach letter {A B} {
            if {$total($letter) != $strings} {
                arnix::fail $cell "pattern '$pattern' holds $total($letter) strings of $letter, not $strings"
            }
        }
        set dx [expr {abs($sum(A,x) - $sum(B,x)) / $strings}]
        set dy [expr {abs($sum(A,y) - $sum(B,y)) / $strings}]
        if {$dx > 0.5 + 1e-9 || $dy > 0.5 + 1e-9} {
            arnix::fail $cell [format "pattern '%s' cannot place A and B about one centre (centroids %.2f strings and %.2f rows apart)" $pattern $dx $dy]
        }
        return $plan
    }

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    # Channel plan: DA, S and DB below each row, GA and GB above it. The
    # source line and trunk lie between those of the two drains, so the
    # drains of A and B never run side by side.
    variable below {DA 0 S 1 DB 2}
    variable above {A 0 B 1}

    proc below_line {y0 net} {
        variable below
        variable ::arnix::rule
        return [expr {$y0 - 0.35 - [dict get $below $net] * $rule(line_pitch)}]
    }

    proc above_line {yt letter} {
        variable above
        variable ::arnix::rule
        return [expr {$yt + 0.75 + [dict get $above $letter] * $rule(line_pitch)}]
    }

    proc side_of {group} {
        return up
    }

    proc line_of {yt group} {
        if {[string index $group 0] ne "G"} {
            return ""
        }
        return [above_line $yt [string index $group end]]
    }

    proc draw {name params folder} {
        variable ::arnix::rule
        variable below
        check $params
        set plan [plan_rows $params]
        set type    [dict get $params type]
        set w       [dict get $params w]
        set l       [dict get $params l]
        set series  [dict get $params series]
        set dummies [dict get $params dummies]

        # vertical plan of one row
        set line2  [expr {$rule(line) / 2.0}]
        set bottom [expr {0.35 + 2 * $rule(line_pitch) + $line2}]
        set top    [expr {0.75 + $rule(line_pitch) + $line2 + 0.30}]
        set rowpitch [expr {$bottom + $w + $top}]

        arnix::start $name
        set rows [llength $plan]
        set centres {}

        # trunks in Metal3, gates on the left and diffusion nets on the right
        lassign [lindex $plan 0] row nets
        set length [lindex [arnix::rows::layout $row $nets $l $series $dummies] 2]
        set trunk(GA) -1.0
        set trunk(GB) -1.6
        set trunk(DA) [expr {$length + 1.0}]
        set trunk(S)  [expr {$length + 1.6}]
        set trunk(DB) [expr {$length + 2.2}]
        set box [list [expr {$trunk(GB) - $line2}] 0.0 \
                      [expr {$trunk(DB) + $line2}] [expr {$rows * $rowpitch}]]
        set rail [arnix::rows::rail $box]

        # rows with their channels
        for {set r 0} {$r < $rows} {incr r} {
            lassign [lindex $plan $r] row nets
            lassign [arnix::rows::layout $row $nets $l $series $dummies] gates contacts length
            set y0 [expr {$bottom + $r * $rowpitch}]
            set yt [expr {$y0 + $w}]
            arnix::rows::draw $type $w $y0 $gates $contacts $length \
                [namespace code side_of] [namespace code [list line_of $yt]] \
                [namespace code [list below_line $y0]] $rail
            foreach net {S DA DB} {
                lappend centres $net [below_line $y0 $net]
            }
            foreach letter {A B} {
                lappend centres G$letter [above_line $yt $letter]
            }
        }

        # lines to the trunks
        foreach net {GA GB S DA DB} {
            set ys {}
            foreach {which yc} $centres {
                if {$which ne $net} continue
                lappend ys $yc
                if {[string index $net 0] eq "G"} {
                    arnix::rows::line [expr {$trunk($net) - $line2}] $length $yc $trunk($net)
                } else {
                    arnix::rows::line 0 [expr {$trunk($net) + $line2}] $yc $trunk($net)
                }
            }
            arnix::rows::trunk $net $trunk($net) $ys
        }

        # guard ring around the whole pair
        arnix::rows::enclose $type [dict get $params ring] $box $dummies
        arnix::finish $name $folder
    }
}
