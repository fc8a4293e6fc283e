# ----------------------------------------------------------------------
# draw.tcl
# Drawing helpers and rule table of the primitives
# ----------------------------------------------------------------------

namespace eval arnix {

    # ------------------------------------------------------------------
    # Rule table (um)
    # ------------------------------------------------------------------

    variable rule
    array set rule {
        grid            0.005
        length_min      0.45
        length_max      10.0
        width_min       0.3
        width_max       10.0
        cut             0.16
        cut_to_gate     0.11
        diff_over_cut   0.07
        series_gap      0.25
        endcap          0.18
        strip_low       0.10
        strip_high      0.40
        polycut_low     0.17
        polycut_high    0.33
        polycut_inset   0.14
        metal1_over_cut 0.05
        strap_low       0.17
        bridge_low      0.30
        bridge_high     0.10
        line            0.30
        metal1_space    0.18
        metal3_area     0.144
        line_pitch      0.60
        pad             0.30
        via             0.20
        tie_width       0.40
        tie_to_device   1.00
        well_over_pdiff 0.62
        well_over_ntie  0.62
    }

    # Device layers of Magic's ihp-sg13g2 technology
    variable layers
    array set layers {
        n,diff    hvndiff
        n,cut     hvndiffc
        n,tie     hvpsubdiff
        n,tiecut  hvpsubdiffcont
        p,diff    hvpdiff
        p,cut     hvpdiffc
        p,tie     hvnsubdiff
        p,tiecut  hvnsubdiffcont
    }

    # ------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------

    proc snap {value} {
        variable rule
        set steps [expr {round($value / $rule(grid))}]
        return [format %.3f [expr {$steps * $rule(grid)}]]
    }

    proc on_grid {value} {
        variable rule
        set steps [expr {$value / $rule(grid)}]
        return [expr {abs($steps - round($steps)) < 1e-6}]
    }

    proc rect {layer x0 y0 x1 y1} {
        if {$x1 < $x0} { lassign [list $x0 $x1] x1 x0 }
        if {$y1 < $y0} { lassign [list $y0 $y1] y1 y0 }
        box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        paint $layer
    }

    # A via on a 0.3 um pad in the metals below and above it, centred at
    # x y
    proc via {cut lower upper x y} {
        variable rule
        set h [expr {$rule(pad) / 2.0}]
        set v [expr {$rule(via) / 2.0}]
        rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect $cut   [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }

    proc via1 {x y} { via via1 metal1 metal2 $x $y }
    proc via2 {x y} { via via2 metal2 metal3 $x $y }

    # Port label on metal, in the top cell
    variable ports 0

    proc port {name layer x0 y0 x1 y1} {
        variable ports
        incr ports
        box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        label $name FreeSans 0.2 0 0 0 c $layer
        magic::port $name make $ports
    }

    # ------------------------------------------------------------------
    # Parameter checks
    # ------------------------------------------------------------------

    proc fail {cell message} {
        error "$cell: $message" {} [list ARNIX PARAMETER]
    }

    proc require {cell params keys} {
        foreach key $keys {
            if {![dict exists $params $key]} {
                fail $cell "missing parameter '$key'"
            }
        }
        foreach key [dict keys $params] {
            if {$key ni $keys} {
                fail $cell "unknown parameter '$key'"
            }
        }
    }

    proc check_number {cell name value low high} {
        if {![string is double -strict $value]} {
            fail $cell "$name '$value' is not a number"
        }
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            fail $cell "$name $value um outside the model's valid range $low to $high um"
        }
        if {![on_grid $value]} {
            fail $cell "$name $value um is off the 0.005 um grid"
        }
    }

    proc check_count {cell name value low high} {
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            fail $cell "$name '$value' must be a whole number from $low to $high"
        }
    }

    proc check_flag {cell name value} {
        if {$value ni {0 1}} {
            fail $cell "$name '$value' must be 0 or 1"
        }
    }

    proc check_type {cell value} {
        if {$value ni {n p}} {
            fail $cell "unknown device type '$value' (n or p)"
        }
    }

    # ------------------------------------------------------------------
    # Cell handling
    # ------------------------------------------------------------------

    # A fresh, empty top cell
    proc start {name} {
        variable ports
        set ports 0
        drc off
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            cellname delete $name
        }
        load $name -silent

        # a cell read back from an earlier run keeps its placed cells
        foreach use [cellname list childinst $name] {
            select cell $use
            delete
        }
        select top cell
        erase *
        select clear
    }

    proc finish {name folder} {
        box values 0 0 0 0
        file mkdir $folder
        save [file join $folder $name]
    }
}
