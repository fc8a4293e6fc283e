# ----------------------------------------------------------------------
# mirror_pair.tcl
# Common-centroid pair of HV devices A and B
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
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
        set ring [dict get $params ring]
        if {$ring ni {0 1}} {
            arnix::fail $cell "ring '$ring' must be 0 or 1"
        }
        plan_rows $params
        return
    }

    # ------------------------------------------------------------------
    # Pattern
    # ------------------------------------------------------------------

    # Contact nets along one row of strings, or an empty list when the
    # row cannot share its drains. Contacts alternate drain and source,
    # so a shared drain must join two strings of the same device.
    proc row_contacts {row} {
        set letters [split $row ""]
        set count [llength $letters]
        foreach phase {0 1} {
            set nets {}
            set good 1
            for {set k 0} {$k <= $count} {incr k} {
                set drain [expr {($k + $phase) % 2 == 0}]
                if {!$drain} {
                    lappend nets S
                    continue
                }
                set left  [expr {$k > 0 ? [lindex $letters [expr {$k - 1}]] : ""}]
                set right [expr {$k < $count ? [lindex $letters $k] : ""}]
                if {$left ne "" && $right ne "" && $left ne $right} {
                    set good 0
                    break
                }
                lappend nets D[expr {$left ne "" ? $left : $right}]
            }
            if {$good} {
                return $nets
            }
        }
        return {}
    }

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
            set nets [row_contacts $row]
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
    # Row plan along x
    # ------------------------------------------------------------------

    # Gates as {x0 x1 group} and contacts as {x0 x1 net dummyside};
    # group is Gk for string k, or DL and DR for the dummies.
    proc row_layout {params row nets} {
        variable ::arnix::rule
        set l       [dict get $params l]
        set series  [dict get $params series]
        set dummies [dict get $params dummies]
        set end  [expr {$rule(diff_over_cut) + $rule(cut) + $rule(cut_to_gate)}]
        set gap  [expr {2 * $rule(cut_to_gate) + $rule(cut)}]
        set gates {}
        set contacts {}
        set x 0.0
        set first [lindex $nets 0]
        set last  [lindex $nets end]

        # left end and dummies
        set cx [expr {$rule(diff_over_cut)}]
        if {$dummies > 0} {
            lappend contacts [list $cx [expr {$cx + $rule(cut)}] $first L]
            set x $end
            for {set d 0} {$d < $dummies} {incr d} {
                lappend gates [list $x [expr {$x + $l}] DL]
                set x [expr {$x + $l}]
                set cx [expr {$x + $rule(cut_to_gate)}]
                set side [expr {$d < $dummies - 1 ? "L" : "LT"}]
                lappend contacts [list $cx [expr {$cx + $rule(cut)}] $first $side]
                set x [expr {$x + $gap}]
            }
        } else {
            lappend contacts [list $cx [expr {$cx + $rule(cut)}] $first T]
            set x $end
        }

        # strings
        set letters [split $row ""]
        set count [llength $letters]
        for {set k 0} {$k < $count} {incr k} {
            for {set u 0} {$u < $series} {incr u} {
                lappend gates [list $x [expr {$x + $l}] G$k[lindex $letters $k]]
                set x [expr {$x + $l}]
                if {$u < $series - 1} {
                    set x [expr {$x + $rule(series_gap)}]
                }
            }
            if {$k < $count - 1} {
                set cx [expr {$x + $rule(cut_to_gate)}]
                lappend contacts [list $cx [expr {$cx + $rule(cut)}] [lindex $nets [expr {$k + 1}]] T]
                set x [expr {$x + $gap}]
            }
        }

        # right end and dummies
        if {$dummies > 0} {
            set cx [expr {$x + $rule(cut_to_gate)}]
            lappend contacts [list $cx [expr {$cx + $rule(cut)}] $last RT]
            set x [expr {$x + $gap}]
            for {set d 0} {$d < $dummies} {incr d} {
                lappend gates [list $x [expr {$x + $l}] DR]
                set x [expr {$x + $l}]
                set cx [expr {$x + $rule(cut_to_gate)}]
                lappend contacts [list $cx [expr {$cx + $rule(cut)}] $last R]
                set x [expr {$x + ($d < $dummies - 1 ? $gap : $end)}]
            }
        } else {
            set cx [expr {$x + $rule(cut_to_gate)}]
            lappend contacts [list $cx [expr {$cx + $rule(cut)}] $last T]
            set x [expr {$x + $end}]
        }
        return [list $gates $contacts $x]
    }

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    proc draw {name params folder} {
        variable ::arnix::rule
        variable ::arnix::layers
        check $params
        set plan [plan_rows $params]
        set type [dict get $params type]
        set w    [dict get $params w]
        set diff $layers($type,diff)
        set cut  $layers($type,cut)

        # vertical plan of one row
        set line   $rule(line)
        set pitch  $rule(line_pitch)
        set bottom [expr {0.35 + 2 * $pitch + $line / 2.0}]
        set top    [expr {0.75 + $pitch + $line / 2.0 + 0.30}]
        set rowpitch [expr {$bottom + $w + $top}]
        set diffline(S)  0
        set diffline(DA) 1
        set diffline(DB) 2
        set gateline(A)  0
        set gateline(B)  1

        arnix::start $name
        set rows [llength $plan]
        set length 0.0
        set lines {}

        # rows
        for {set r 0} {$r < $rows} {incr r} {
            lassign [lindex $plan $r] row nets
            lassign [row_layout $params $row $nets] gates contacts length
            set y0 [expr {$bottom + $r * $rowpitch}]
            set yt [expr {$y0 + $w}]

            # diffusion and gates
            arnix::rect $diff 0 $y0 $length $yt
            foreach gate $gates {
                lassign $gate x0 x1
                arnix::rect poly $x0 [expr {$y0 - $rule(endcap)}] $x1 [expr {$yt + $rule(strip_high)}]
            }

            # gate strips, one per string or dummy group
            set groups {}
            foreach gate $gates {
                lassign $gate x0 x1 group
                if {[dict exists $groups $group]} {
                    dict set groups $group [list [lindex [dict get $groups $group] 0] $x1]
                } else {
                    dict set groups $group [list $x0 $x1]
                }
            }
            dict for {group span} $groups {
                lassign $span x0 x1
                arnix::rect poly $x0 [expr {$yt + $rule(strip_low)}] $x1 [expr {$yt + $rule(strip_high)}]
                set p0 [expr {$x0 + $rule(polycut_inset)}]
                set p1 [expr {$x1 - $rule(polycut_inset)}]
                arnix::rect polycont $p0 [expr {$yt + $rule(polycut_low)}] $p1 [expr {$yt + $rule(polycut_high)}]
                set m0 [expr {$p0 - $rule(metal1_over_cut)}]
                set m1 [expr {$p1 + $rule(metal1_over_cut)}]
                if {[string index $group 0] eq "G"} {
                    set letter [string index $group end]
                    set yc [expr {$yt + 0.75 + $gateline($letter) * $pitch}]
                    arnix::rect metal1 $m0 [expr {$yt + $rule(polycut_low) - 0.05}] $m1 [expr {$yc + $line / 2.0}]
                    foreach gate $gates {
                        lassign $gate x0 x1 owner
                        if {$owner eq $group} {
                            arnix::via1 [expr {($x0 + $x1) / 2.0}] $yc
                        }
                    }
                    lappend lines [list G$letter $yc]
                } else {
                    arnix::rect metal1 $m0 [expr {$yt + $rule(polycut_low) - 0.05}] $m1 [expr {$yt + $rule(strip_high) + 0.05}]
                }
            }

            # diffusion contacts and their columns
            foreach contact $contacts {
                lassign $contact x0 x1 net side
                arnix::rect $cut $x0 [expr {$y0 + $rule(diff_over_cut)}] $x1 [expr {$yt - $rule(diff_over_cut)}]
                set xc [expr {($x0 + $x1) / 2.0}]
                if {[string match *T $side] || $side eq "T"} {
                    set yc [expr {$y0 - 0.35 - $diffline($net) * $pitch}]
                    arnix::rect metal1 $x0 $yc $x1 [expr {$yt - 0.02}]
                    arnix::via1 $xc $yc
                    lappend lines [list $net $yc]
                }
                if {$side ne "T"} {
                    arnix::rect metal1 $x0 [expr {$y0 + 0.02}] $x1 [expr {$yt + $rule(strip_high) + 0.05}]
                }
            }

            # dummy straps join the gate strip to the contacts beside it
            foreach {group sides} {DL {L LT} DR {RT R}} {
                if {![dict exists $groups $group]} continue
                set xs {}
                foreach contact $contacts {
                    lassign $contact x0 x1 net side
                    if {$side in $sides} { lappend xs $x0 $x1 }
                }
                set xs [lsort -real $xs]
                arnix::rect metal1 [lindex $xs 0] [expr {$yt + $rule(polycut_low) - 0.05}] \
                                   [lindex $xs end] [expr {$yt + $rule(strip_high) + 0.05}]
            }

            # diffusion lines below the row, gate lines above it
            foreach net {S DA DB} {
                lappend lines [list $net [expr {$y0 - 0.35 - $diffline($net) * $pitch}]]
            }
            foreach letter {A B} {
                lappend lines [list G$letter [expr {$yt + 0.75 + $gateline($letter) * $pitch}]]
            }
        }

        # trunks in Metal3, gates on the left and diffusion nets on the right
        set trunk(GA) -1.0
        set trunk(GB) -1.6
        set trunk(S)  [expr {$length + 1.0}]
        set trunk(DA) [expr {$length + 1.6}]
        set trunk(DB) [expr {$length + 2.2}]
        set lines [lsort -unique $lines]
        foreach net {GA GB S DA DB} {
            set ys {}
            foreach entry $lines {
                lassign $entry which yc
                if {$which ne $net} continue
                lappend ys $yc
                if {[string index $net 0] eq "G"} {
                    arnix::rect metal2 [expr {$trunk($net) - 0.15}] [expr {$yc - $line / 2.0}] \
                                       $length [expr {$yc + $line / 2.0}]
                } else {
                    arnix::rect metal2 0 [expr {$yc - $line / 2.0}] \
                                       [expr {$trunk($net) + 0.15}] [expr {$yc + $line / 2.0}]
                }
                arnix::via2 $trunk($net) $yc
            }
            set ys [lsort -real -unique $ys]
            set low  [expr {[lindex $ys 0] - $line / 2.0}]
            set high [expr {[lindex $ys end] + $line / 2.0}]
            arnix::rect metal3 [expr {$trunk($net) - 0.15}] $low [expr {$trunk($net) + 0.15}] $high
            arnix::port $net metal3 [expr {$trunk($net) - 0.15}] $low [expr {$trunk($net) + 0.15}] [expr {$low + 0.3}]
        }

        # guard ring around the whole pair
        if {[dict get $params ring]} {
            set margin $rule(tie_to_device)
            set height [expr {$rows * $rowpitch}]
            set box [list [expr {$trunk(GB) - 0.15 - $margin}] [expr {0.0 - $margin}] \
                          [expr {$trunk(DB) + 0.15 + $margin}] [expr {$height + $margin}]]
            set box [lmap value $box {arnix::snap $value}]
            set kind [expr {$type eq "n" ? "substrate" : "well"}]
            arnix::guard_ring::paint_ring [list type $kind box $box width $rule(tie_width) port B]
        } elseif {$type eq "p"} {
            set grow $rule(well_over_pdiff)
            arnix::rect nwell [expr {0 - $grow}] [expr {$bottom - $grow}] \
                [expr {$length + $grow}] [expr {$rows * $rowpitch - $top + $grow}]
        }
        arnix::finish $name $folder
    }
}
