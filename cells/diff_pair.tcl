# ----------------------------------------------------------------------
# diff_pair.tcl
# Interdigitated differential pair of HV devices
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval arnix::diff_pair {

    # ------------------------------------------------------------------
    # Defaults and parameters
    # ------------------------------------------------------------------

    variable keys {type w l fingers dummies ring}

    # Input pair of the clamped mirror's amplifier
    proc defaults {} {
        return {
            type     n
            w        10
            l        5
            fingers  8
            dummies  1
            ring     1
        }
    }

    proc check {params} {
        variable keys
        set cell diff_pair
        arnix::require $cell $params $keys
        variable ::arnix::rule

        arnix::check_type   $cell [dict get $params type]
        arnix::check_number $cell "unit W" [dict get $params w] $rule(width_min) $rule(width_max)
        arnix::check_number $cell "unit L" [dict get $params l] $rule(length_min) $rule(length_max)
        arnix::check_count  $cell "fingers" [dict get $params fingers] 4 32
        arnix::check_count  $cell "dummies" [dict get $params dummies] 0 2
        if {[dict get $params fingers] % 4 != 0} {
            arnix::fail $cell "fingers [dict get $params fingers] cannot form AABB BBAA groups with the source at both row ends (a multiple of 4)"
        }
        arnix::check_flag   $cell ring [dict get $params ring]
        return
    }

    # ------------------------------------------------------------------
    # Pattern
    # ------------------------------------------------------------------

    # Fingers of one letter come in pairs around their drain, the pairs in
    # the order A B B A, so both centroids fall on the row's centre.
    proc pattern {fingers} {
        return [string repeat AABBBBAA [expr {$fingers / 4}]]
    }

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    # Lines from the row outwards: GA, S and DB above it, GB, S and DA below
    proc offset {index} {
        variable ::arnix::rule
        return [expr {0.75 + $index * $rule(line_pitch)}]
    }

    proc side_of {group} {
        return [expr {[string index $group end] eq "B" ? "down" : "up"}]
    }

    proc line_of {y0 yt group} {
        if {[string index $group 0] ne "G"} {
            return ""
        }
        if {[string index $group end] eq "A"} {
            return [expr {$yt + [offset 0]}]
        }
        return [expr {$y0 - [offset 0]}]
    }

    proc contact_line_of {y0 yt net} {
        switch -- $net {
            S  { return [list [expr {$yt + [offset 1]}] [expr {$y0 - [offset 1]}]] }
            DA { return [list [expr {$y0 - [offset 2]}]] }
            DB { return [list [expr {$yt + [offset 2]}]] }
        }
        error "diff_pair: no line for net '$net'"
    }

    proc draw {name params folder} {
        variable ::arnix::rule
        check $params
        set type    [dict get $params type]
        set w       [dict get $params w]
        set l       [dict get $params l]
        set dummies [dict get $params dummies]
        set row     [pattern [dict get $params fingers]]
        set nets    [arnix::rows::contacts $row]
        set line2   [expr {$rule(line) / 2.0}]

        arnix::start $name
        set y0 [expr {[offset 2] + $line2}]
        set yt [expr {$y0 + $w}]
        lassign [arnix::rows::layout $row $nets $l 1 $dummies] gates contacts length
        set trunk(left)  -1.0
        set trunk(right) [expr {$length + 1.0}]
        set box [list [expr {$trunk(left) - $line2}] 0.0 \
                      [expr {$trunk(right) + $line2}] [expr {$yt + [offset 2] + $line2}]]
        arnix::rows::draw $type $w $y0 $gates $contacts $length \
            [namespace code side_of] [namespace code [list line_of $y0 $yt]] \
            [namespace code [list contact_line_of $y0 $yt]] [arnix::rows::rail $box]

        # lines, labelled at their left ends
        foreach {net yc} [list GA [expr {$yt + [offset 0]}] DB [expr {$yt + [offset 2]}] \
                               GB [expr {$y0 - [offset 0]}] DA [expr {$y0 - [offset 2]}]] {
            arnix::rect metal2 0 [expr {$yc - $line2}] $length [expr {$yc + $line2}]
            arnix::port $net metal2 0 [expr {$yc - $line2}] $rule(line) [expr {$yc + $line2}]
        }

        # source lines joined by a trunk at both ends
        set sources [list [expr {$yt + [offset 1]}] [expr {$y0 - [offset 1]}]]
        foreach yc $sources {
            arnix::rows::line [expr {$trunk(left) - $line2}] [expr {$trunk(right) + $line2}] $yc $trunk(left)
            arnix::via2 $trunk(right) $yc
        }
        arnix::rows::trunk S $trunk(right) $sources
        set low  [expr {[lindex [lsort -real $sources] 0] - $line2}]
        set high [expr {[lindex [lsort -real $sources] end] + $line2}]
        arnix::rect metal3 [expr {$trunk(left) - $line2}] $low [expr {$trunk(left) + $line2}] $high

        # guard ring
        arnix::rows::enclose $type [dict get $params ring] $box $dummies
        arnix::finish $name $folder
    }
}
