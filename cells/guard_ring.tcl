# ----------------------------------------------------------------------
# guard_ring.tcl
# Closed tie ring around an inner box
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

namespace eval arnix::guard_ring {

    # ------------------------------------------------------------------
    # Defaults and parameters
    # ------------------------------------------------------------------

    variable keys {type box width port}

    proc defaults {} {
        return {type substrate box {0 0 12 6} width 0.4 port B}
    }

    proc check {params} {
        variable keys
        set cell guard_ring
        arnix::require $cell $params $keys
        set type [dict get $params type]
        if {$type ni {substrate well}} {
            arnix::fail $cell "unknown ring type '$type' (substrate or well)"
        }
        set box [dict get $params box]
        if {[llength $box] != 4} {
            arnix::fail $cell "box '$box' must be four numbers x0 y0 x1 y1"
        }
        foreach value $box {
            if {![string is double -strict $value] || ![arnix::on_grid $value]} {
                arnix::fail $cell "box coordinate '$value' is not a number on the 0.005 um grid"
            }
        }
        lassign $box x0 y0 x1 y1
        if {$x1 - $x0 < 1.0 || $y1 - $y0 < 1.0} {
            arnix::fail $cell "inner box '$box' must be at least 1 um on each side"
        }
        set width [dict get $params width]
        if {![string is double -strict $width] || $width < 0.3 || $width > 5.0
                || ![arnix::on_grid $width]} {
            arnix::fail $cell "ring width '$width' must lie from 0.3 to 5 um on the 0.005 um grid"
        }
        set port [dict get $params port]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $port]} {
            arnix::fail $cell "port name '$port' is not a plain name"
        }
    }

    # ------------------------------------------------------------------
    # Drawing into the current cell
    # ------------------------------------------------------------------

    proc paint_ring {params} {
        variable ::arnix::rule
        variable ::arnix::layers
        check $params
        set type  [dict get $params type]
        set width [dict get $params width]
        lassign [dict get $params box] x0 y0 x1 y1
        set device [expr {$type eq "substrate" ? "n" : "p"}]
        set tie    $layers($device,tie)
        set tiecut $layers($device,tiecut)

        # outer edge
        set ox0 [expr {$x0 - $width}]
        set oy0 [expr {$y0 - $width}]
        set ox1 [expr {$x1 + $width}]
        set oy1 [expr {$y1 + $width}]

        # well under the ring and the inner box
        if {$type eq "well"} {
            set grow $rule(well_over_ntie)
            arnix::rect nwell [expr {$ox0 - $grow}] [expr {$oy0 - $grow}] \
                              [expr {$ox1 + $grow}] [expr {$oy1 + $grow}]
        }

        # tie diffusion
        foreach side [list \
                [list $ox0 $oy0 $ox1 $y0] \
                [list $ox0 $y1 $ox1 $oy1] \
                [list $ox0 $y0 $x0 $y1] \
                [list $x1 $y0 $ox1 $y1]] {
            arnix::rect $tie {*}$side
            arnix::rect metal1 {*}$side
        }

        # contacts along each side
        set e $rule(diff_over_cut)
        arnix::rect $tiecut [expr {$ox0 + $e}] [expr {$oy0 + $e}] [expr {$ox1 - $e}] [expr {$y0 - $e}]
        arnix::rect $tiecut [expr {$ox0 + $e}] [expr {$y1 + $e}] [expr {$ox1 - $e}] [expr {$oy1 - $e}]
        arnix::rect $tiecut [expr {$ox0 + $e}] [expr {$oy0 + $e}] [expr {$x0 - $e}] [expr {$oy1 - $e}]
        arnix::rect $tiecut [expr {$x1 + $e}] [expr {$oy0 + $e}] [expr {$ox1 - $e}] [expr {$oy1 - $e}]

        # port on the lower side
        set mid [expr {($x0 + $x1) / 2.0}]
        arnix::port [dict get $params port] metal1 \
            [expr {$mid - 0.1}] $oy0 [expr {$mid + 0.1}] $y0

        return [list $ox0 $oy0 $ox1 $oy1]
    }

    # ------------------------------------------------------------------
    # Stand-alone cell
    # ------------------------------------------------------------------

    proc draw {name params folder} {
        check $params
        arnix::start $name
        paint_ring $params
        arnix::finish $name $folder
    }
}
