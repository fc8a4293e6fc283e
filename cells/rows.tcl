# ----------------------------------------------------------------------
# rows.tcl
# Diffusion rows of gates shared by the primitives
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

namespace eval arnix::rows {

    # ------------------------------------------------------------------
    # Contacts along a row
    # ------------------------------------------------------------------

    # Contact nets along one row of letters, or an empty list when the
    # row cannot share its drains. Contacts alternate drain and the common
    # source S, so a shared drain must join two elements of one letter.
    proc contacts {row} {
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

    # ------------------------------------------------------------------
    # Plan along x
    # ------------------------------------------------------------------

    # Gates as {x0 x1 group} and contacts as {x0 x1 net side}. A group is
    # Gk<letter> for element k, or DL and DR for the dummies. The side of
    # a contact is T for a terminal, L or R for a contact of the dummies
    # alone, and LT or RT for the terminal beside the dummies.
    proc layout {row nets l series dummies} {
        variable ::arnix::rule
        set end  [expr {$rule(diff_over_cut) + $rule(cut) + $rule(cut_to_gate)}]
        set gap  [expr {2 * $rule(cut_to_gate) + $rule(cut)}]
        set gates {}
        set contacts {}
        set first [lindex $nets 0]
        set last  [lindex $nets end]

        # left end and dummies
        set cx $rule(diff_over_cut)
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

        # elements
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

    # Spans of the gate groups, in order of first appearance
    proc groups {gates} {
        set groups {}
        foreach gate $gates {
            lassign $gate x0 x1 group
            if {[dict exists $groups $group]} {
                dict set groups $group [list [lindex [dict get $groups $group] 0] $x1]
            } else {
                dict set groups $group [list $x0 $x1]
            }
        }
        return $groups
    }

    # ------------------------------------------------------------------
    # Drawing one row
    # ------------------------------------------------------------------

    # Whether a contact lies between x0 and x1
    proc spans_contact {x0 x1 contacts} {
        foreach contact $contacts {
            lassign $contact c0 c1
            if {$c0 > $x0 && $c1 < $x1} {
                return 1
            }
        }
        return 0
    }

    # The row lies from y0 to y0 + w. The callbacks give, for a gate group,
    # its strip side (up or down) and the centre of the Metal2 line that
    # its bar reaches ("" for a dummy group), and for a terminal contact the
    # centres of the Metal2 lines that its columns reach. Dummy straps lie
    # on the upper side.
    #
    # With a rail, given as the x of its left and right Metal1 bars, each
    # dummy's gate is strapped out to the rail and its outer diffusion is
    # bridged below the row to the terminal beside it, so the dummy holds
    # no channel across the terminal's net and adds only its own diffusion
    # to it. Without a rail the dummy's gate and contacts are strapped
    # together, for rows that the caller ties whole.
    proc draw {type w y0 gates contacts length side_of line_of contact_line_of {rail {}}} {
        variable ::arnix::rule
        variable ::arnix::layers
        set diff $layers($type,diff)
        set cut  $layers($type,cut)
        set yt [expr {$y0 + $w}]
        set line2 [expr {$rule(line) / 2.0}]
        set groups [groups $gates]

        # diffusion and gates
        arnix::rect $diff 0 $y0 $length $yt
        foreach gate $gates {
            lassign $gate x0 x1 group
            if {[{*}$side_of $group] eq "up"} {
                arnix::rect poly $x0 [expr {$y0 - $rule(endcap)}] $x1 [expr {$yt + $rule(strip_high)}]
            } else {
                arnix::rect poly $x0 [expr {$y0 - $rule(strip_high)}] $x1 [expr {$yt + $rule(endcap)}]
            }
        }

        # gate strips, one per group
        dict for {group span} $groups {
            lassign $span x0 x1
            set up [expr {[{*}$side_of $group] eq "up"}]
            set sign  [expr {$up ? 1 : -1}]
            set edge  [expr {$up ? $yt : $y0}]
            arnix::rect poly $x0 [expr {$edge + $sign * $rule(strip_low)}] \
                             $x1 [expr {$edge + $sign * $rule(strip_high)}]
            set p0 [expr {$x0 + $rule(polycut_inset)}]
            set p1 [expr {$x1 - $rule(polycut_inset)}]
            arnix::rect polycont $p0 [expr {$edge + $sign * $rule(polycut_low)}] \
                                 $p1 [expr {$edge + $sign * $rule(polycut_high)}]
            set m0 [expr {$p0 - $rule(metal1_over_cut)}]
            set m1 [expr {$p1 + $rule(metal1_over_cut)}]
            set inner [expr {$edge + $sign * ($rule(polycut_low) - 0.05)}]

            # Two or more dummies strapped to the rail span a contact
            # whose column stops under the row, so their strip starts
            # where the strap does, a Metal1 space above the column.
            if {[llength $rail] == 2 && $group in {DL DR} && [spans_contact $x0 $x1 $contacts]} {
                set inner [expr {$edge + $sign * $rule(strap_low)}]
            }
            set yc [{*}$line_of $group]
            if {$yc ne ""} {
                arnix::rect metal1 $m0 $inner $m1 [expr {$yc + $sign * $line2}]
                foreach gate $gates {
                    lassign $gate g0 g1 owner
                    if {$owner eq $group} {
                        arnix::via1 [expr {($g0 + $g1) / 2.0}] $yc
                    }
                }
            } else {
                arnix::rect metal1 $m0 $inner $m1 [expr {$edge + $sign * ($rule(strip_high) + 0.05)}]
            }
        }

        # diffusion contacts and their columns
        foreach contact $contacts {
            lassign $contact x0 x1 net side
            arnix::rect $cut $x0 [expr {$y0 + $rule(diff_over_cut)}] $x1 [expr {$yt - $rule(diff_over_cut)}]
            set xc [expr {($x0 + $x1) / 2.0}]
            if {[string index $side end] eq "T"} {
                foreach yc [{*}$contact_line_of $net] {
                    if {$yc < $y0} {
                        arnix::rect metal1 $x0 $yc $x1 [expr {$yt - 0.02}]
                    } else {
                        arnix::rect metal1 $x0 [expr {$y0 + 0.02}] $x1 $yc
                    }
                    arnix::via1 $xc $yc
                }
            }
            if {$side eq "T"} continue
            if {[llength $rail] == 2} {
                arnix::rect metal1 $x0 [expr {$y0 - $rule(bridge_low)}] $x1 [expr {$yt - 0.02}]
            } else {
                arnix::rect metal1 $x0 [expr {$y0 + 0.02}] $x1 [expr {$yt + $rule(strip_high) + 0.05}]
            }
        }

        # dummy straps
        foreach {group sides} {DL {L LT} DR {RT R}} {
            if {![dict exists $groups $group]} continue
            set xs {}
            foreach contact $contacts {
                lassign $contact x0 x1 net side
                if {$side in $sides} { lappend xs $x0 $x1 }
            }
            set xs [lsort -real $xs]
            set low  [lindex $xs 0]
            set high [lindex $xs end]
            if {[llength $rail] != 2} {
                arnix::rect metal1 $low [expr {$yt + $rule(polycut_low) - 0.05}] \
                                   $high [expr {$yt + $rule(strip_high) + 0.05}]
                continue
            }

            # outer diffusion bridged to the terminal below the row
            arnix::rect metal1 $low [expr {$y0 - $rule(bridge_low)}] \
                               $high [expr {$y0 - $rule(bridge_high)}]

            # gate strip strapped out to the rail, clear of the contact columns
            lassign [dict get $groups $group] g0 g1
            set strip [expr {$group eq "DL" ? $g1 - $rule(polycut_inset) + $rule(metal1_over_cut)
                                            : $g0 + $rule(polycut_inset) - $rule(metal1_over_cut)}]
            set end   [lindex $rail [expr {$group eq "DL" ? 0 : 1}]]
            arnix::rect metal1 $end [expr {$yt + $rule(strap_low)}] \
                               $strip [expr {$yt + $rule(strip_high) + 0.05}]
        }
    }

    # ------------------------------------------------------------------
    # Lines and trunks
    # ------------------------------------------------------------------

    # A Metal2 line from x0 to x1 joined by Via2 to a Metal3 trunk at xt
    proc line {x0 x1 yc xt} {
        variable ::arnix::rule
        set line2 [expr {$rule(line) / 2.0}]
        arnix::rect metal2 $x0 [expr {$yc - $line2}] $x1 [expr {$yc + $line2}]
        arnix::via2 $xt $yc
    }

    # A Metal3 trunk through the given line centres, labelled at its foot.
    # A trunk through one line alone is lengthened about its centre to
    # the Metal3 minimum area.
    proc trunk {net xt centres} {
        variable ::arnix::rule
        set line2 [expr {$rule(line) / 2.0}]
        set centres [lsort -real -unique $centres]
        set low  [expr {[lindex $centres 0] - $line2}]
        set high [expr {[lindex $centres end] + $line2}]
        set least [expr {ceil($rule(metal3_area) / $rule(line) / (2 * $rule(grid)) - 1e-6) * 2 * $rule(grid)}]
        if {$high - $low < $least - 1e-9} {
            set middle [expr {($low + $high) / 2.0}]
            set low  [expr {$middle - $least / 2.0}]
            set high [expr {$middle + $least / 2.0}]
        }
        arnix::rect metal3 [expr {$xt - $line2}] $low [expr {$xt + $line2}] $high
        arnix::port $net metal3 [expr {$xt - $line2}] $low [expr {$xt + $line2}] [expr {$low + $rule(line)}]
    }

    # ------------------------------------------------------------------
    # Ring or well around the drawn box
    # ------------------------------------------------------------------

    # Inner box of the ring around the drawn box
    proc ring_box {box} {
        variable ::arnix::rule
        lassign $box x0 y0 x1 y1
        set margin $rule(tie_to_device)
        return [lmap value [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
                                 [expr {$x1 + $margin}] [expr {$y1 + $margin}]] {arnix::snap $value}]
    }

    # Centres of the ring's left and right bars, where dummy straps end
    proc rail {box} {
        variable ::arnix::rule
        lassign [ring_box $box] x0 y0 x1 y1
        set half [expr {$rule(tie_width) / 2.0}]
        return [list [arnix::snap [expr {$x0 - $half}]] [arnix::snap [expr {$x1 + $half}]]]
    }

    # A cell without its ring keeps the ring's Metal1 as the rail B of its
    # dummies' gates, with no tie under it.
    proc enclose {type ring box {dummies 0}} {
        variable ::arnix::rule
        lassign $box x0 y0 x1 y1
        set inner [ring_box $box]
        if {$ring} {
            set kind [expr {$type eq "n" ? "substrate" : "well"}]
            arnix::guard_ring::paint_ring [list type $kind box $inner width $rule(tie_width) port B]
            return
        }
        if {$type eq "p"} {
            set grow $rule(well_over_pdiff)
            arnix::rect nwell [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
                              [expr {$x1 + $grow}] [expr {$y1 + $grow}]
        }
        if {$dummies > 0} {
            lassign $inner i0 j0 i1 j1
            set width $rule(tie_width)
            arnix::rect metal1 [expr {$i0 - $width}] [expr {$j0 - $width}] [expr {$i1 + $width}] $j0
            arnix::rect metal1 [expr {$i0 - $width}] $j1 [expr {$i1 + $width}] [expr {$j1 + $width}]
            arnix::rect metal1 [expr {$i0 - $width}] $j0 $i0 $j1
            arnix::rect metal1 $i1 $j0 [expr {$i1 + $width}] $j1
            set mid [expr {($i0 + $i1) / 2.0}]
            arnix::port B metal1 [expr {$mid - 0.1}] [expr {$j0 - $width}] [expr {$mid + 0.1}] $j0
        }
    }
}
