# ----------------------------------------------------------------------
# unit_array.tcl
# Array of identical unit devices with own drains
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval arnix::unit_array {

    # ------------------------------------------------------------------
    # Defaults and parameters
    # ------------------------------------------------------------------

    variable keys {type w l rows columns dummies ring}

    # Unit current sources of the weight column
    proc defaults {} {
        return {
            type     p
            w        4
            l        4
            rows     4
            columns  4
            dummies  1
            ring     1
        }
    }

    proc check {params} {
        variable keys
        set cell unit_array
        arnix::require $cell $params $keys
        variable ::arnix::rule

        arnix::check_type   $cell [dict get $params type]
        set w [dict get $params w]
        arnix::check_number $cell "unit W" $w [expr {2 * $rule(width_min)}] [expr {2 * $rule(width_max)}]
        if {![arnix::on_grid [expr {$w / 2.0}]]} {
            arnix::fail $cell "unit W $w um does not split into two fingers on the 0.005 um grid"
        }
        arnix::check_number $cell "unit L" [dict get $params l] $rule(length_min) $rule(length_max)
        arnix::check_count  $cell "rows" [dict get $params rows] 1 16
        arnix::check_count  $cell "columns" [dict get $params columns] 1 16
        arnix::check_count  $cell "dummies" [dict get $params dummies] 0 2
        arnix::check_flag   $cell ring [dict get $params ring]
        return
    }

    # ------------------------------------------------------------------
    # Pattern
    # ------------------------------------------------------------------

    # Each unit is two fingers of W/2 around its own drain, and units
    # share the source between them.
    variable letters abcdefghijklmnop

    proc row_pattern {columns} {
        variable letters
        set row ""
        for {set c 0} {$c < $columns} {incr c} {
            append row [string repeat [string index $letters $c] 2]
        }
        return $row
    }

    # Contact nets along a row: the common source at both ends and
    # between units, each unit's drain between its two fingers. A lone
    # unit would otherwise take the drain at both ends.
    proc row_nets {columns} {
        variable letters
        set nets S
        for {set c 0} {$c < $columns} {incr c} {
            lappend nets D[string index $letters $c] S
        }
        return $nets
    }

    # Port name of the drain of the unit in row r and column c
    proc drain {r c} {
        return D${r}_$c
    }

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    # Lines above each row: G next to the row, then S. Below each row, one
    # Metal2 pad per drain, long enough for the Metal2 area rule.
    proc offset {index} {
        variable ::arnix::rule
        return [expr {0.75 + $index * $rule(line_pitch)}]
    }

    proc side_of {group} {
        return up
    }

    proc line_of {yt dummy group} {
        if {[string index $group 0] ne "G"} {
            return ""
        }
        return [expr {$yt + [offset [expr {$dummy ? 1 : 0}]]}]
    }

    proc contact_line_of {y0 yt dummy net} {
        if {$net eq "S" || $dummy} {
            return [list [expr {$yt + [offset 1]}]]
        }
        return [list [expr {$y0 - 0.35}]]
    }

    proc draw {name params folder} {
        variable ::arnix::rule
        variable letters
        check $params
        set type    [dict get $params type]
        set finger  [expr {[dict get $params w] / 2.0}]
        set l       [dict get $params l]
        set rows    [dict get $params rows]
        set columns [dict get $params columns]
        set dummies [dict get $params dummies]
        set ring    [dict get $params ring]
        set line2   [expr {$rule(line) / 2.0}]

        # vertical plan: a dummy row below and above the array
        set bottom   [expr {0.35 + 0.35 + 0.30}]
        set top      [expr {[offset 1] + $line2 + 0.30}]
        set rowpitch [expr {$bottom + $finger + $top}]
        set extra    [expr {$dummies > 0 ? 1 : 0}]
        set total    [expr {$rows + 2 * $extra}]
        set row      [row_pattern $columns]
        set nets     [row_nets $columns]

        arnix::start $name
        set centres {}
        set length [lindex [arnix::rows::layout $row $nets $l 1 $dummies] 2]
        set trunk(G) -1.0
        set trunk(S) [expr {$length + 1.0}]
        set box [list [expr {$trunk(G) - $line2}] 0.0 \
                      [expr {$trunk(S) + $line2}] [expr {$total * $rowpitch}]]

        # A dummy row is tied whole by its plate, so only the units' rows
        # take the rail.
        for {set r 0} {$r < $total} {incr r} {
            set dummy [expr {$r < $extra || $r >= $rows + $extra}]
            set y0 [expr {$bottom + $r * $rowpitch}]
            set yt [expr {$y0 + $finger}]
            lassign [arnix::rows::layout $row $nets $l 1 $dummies] gates contacts length
            arnix::rows::draw $type $finger $y0 $gates $contacts $length \
                [namespace code side_of] [namespace code [list line_of $yt $dummy]] \
                [namespace code [list contact_line_of $y0 $yt $dummy]] \
                [expr {$dummy ? {} : [arnix::rows::rail $box]}]
            if {!$dummy} {
                lappend centres S [expr {$yt + [offset 1]}] G [expr {$yt + [offset 0]}]
            } elseif {!$ring} {
                lappend centres S [expr {$yt + [offset 1]}]
            }

            # A dummy row is tied whole by one plate, which joins its bars
            # and columns that would otherwise stand too close in Metal1.
            # Inside a ring the plate runs on to the ring, so the row sits
            # at the bulk and loads no signal node of the common source.
            if {$dummy} {
                set low  [expr {$yt + $rule(polycut_low) - 0.05}]
                set high [expr {$yt + [offset 1] + $line2}]
                if {$ring} {
                    set yc [expr {$yt + [offset 1]}]
                    arnix::rect metal2 0 [expr {$yc - $line2}] $length [expr {$yc + $line2}]
                    if {$r == 0} {
                        # on narrow units the plate's two parts would
                        # leave a notch under the Metal1 space: join them
                        set reach [expr {$y0 + 0.3}]
                        if {$low - $reach < $rule(metal1_space)} {
                            set reach $low
                        }
                        arnix::rect metal1 0 [expr {-$rule(tie_to_device)}] $length $reach
                    } else {
                        set high [expr {$total * $rowpitch + $rule(tie_to_device)}]
                    }
                }
                arnix::rect metal1 0 $low $length $high
                continue
            }

            # drain pads in Metal2, one port per unit
            foreach contact $contacts {
                lassign $contact x0 x1 net
                if {$net eq "S"} continue
                set column [string first [string index $net 1] $letters]
                set xc [expr {($x0 + $x1) / 2.0}]
                set yc [expr {$y0 - 0.35}]
                arnix::rect metal2 [expr {$xc - $line2}] [expr {$yc - 0.35}] [expr {$xc + $line2}] [expr {$yc + $line2}]
                arnix::port [drain [expr {$r - $extra}] $column] metal2 \
                    [expr {$xc - $line2}] [expr {$yc - $line2}] [expr {$xc + $line2}] [expr {$yc + $line2}]
            }
        }

        # gate trunk on the left, source trunk on the right
        foreach net {G S} {
            set ys {}
            foreach {which yc} $centres {
                if {$which ne $net} continue
                lappend ys $yc
                if {$net eq "G"} {
                    arnix::rows::line [expr {$trunk(G) - $line2}] $length $yc $trunk(G)
                } else {
                    arnix::rows::line 0 [expr {$trunk(S) + $line2}] $yc $trunk(S)
                }
            }
            arnix::rows::trunk $net $trunk($net) $ys
        }

        # guard ring
        arnix::rows::enclose $type [dict get $params ring] $box $dummies
        arnix::finish $name $folder
    }
}
