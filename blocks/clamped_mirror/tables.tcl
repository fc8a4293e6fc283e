# ----------------------------------------------------------------------
# tables.tcl
# Bench lines, tables and labels of the block's reports
# ----------------------------------------------------------------------

namespace eval tables {

    namespace export table widths number corner_label current_text bench_lines schematic_head

    # Supplies and biases of the dc bench, and the input current reached
    # on a log scale from 1 uA as the source ramp goes from 0 to 1
    proc bench_lines {clamp gate vdd bias current ramp} {
        return [list \
            "vdd     vdd     0       $vdd" \
            "ibias   0       ibias   dc $bias" \
            "vout    out     0       $clamp" \
            "vg1     vg1     0       $gate" \
            "vg2     vg2     0       $gate" \
            "vclamp  vclamp  0       $clamp" \
            "vramp   ramp    0       $ramp" \
            "biin    0       feed    i = 'pow(10, -6 + min(v(ramp), 1) * (log10($current) + 6))'" \
            "vsense  feed    in      0"]
    }

    # Opening lines of a deck of the schematic at one corner and current,
    # up to the start of the control section
    proc schematic_head {title corner capacitors schematic clamp gate vdd bias current} {
        lassign [compare::corner $corner] section temperature
        return [list \
            "* $title" \
            ".lib cornerMOShv.lib $section" \
            ".lib cornerCAP.lib [dict get $capacitors $section]" \
            ".include $schematic" \
            ".temp $temperature" \
            {*}[bench_lines $clamp $gate $vdd $bias $current 0] \
            "xdut    in out vg1 vg2 vclamp ibias vdd 0 clamped_mirror" \
            ".option abstol=1e-15 gmin=1e-15 reltol=1e-6 vntol=1e-10" \
            ".control" \
            "set numdgt=10"]
    }

    # Width of each column, the longest of its header and cells
    proc widths {header rows} {
        set widths {}
        foreach cell $header {
            lappend widths [string length $cell]
        }
        foreach row $rows {
            set k 0
            foreach cell $row {
                lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
                incr k
            }
        }
        return $widths
    }

    # reStructuredText simple table; the first left columns are aligned
    # left, the others right
    proc table {caption header rows {left 1}} {
        set widths [widths $header $rows]
        set border [join [lmap width $widths {string repeat = $width}] "  "]
        set lines [list ".. table:: $caption" "" "   $border"]
        foreach row [concat [list $header] $rows] {
            set cells {}
            set k 0
            foreach cell $row {
                set width [lindex $widths $k]
                lappend cells [format [expr {$k < $left ? "%-*s" : "%*s"}] $width $cell]
                incr k
            }
            lappend lines "   [string trimright [join $cells "  "]]"
            if {[llength $lines] == 4} {
                lappend lines "   $border"
            }
        }
        lappend lines "   $border"
        return [join $lines \n]
    }

    # Current of a label such as 10p or 2.15n, in amperes
    proc number {label} {
        set exponents {p -12 n -9 u -6 m -3 {} 0}
        if {![regexp {^([0-9]+\.?[0-9]*)([pnum]?)$} $label -> mantissa unit]} {
            error "'$label' is not a current"
        }
        return [expr {double("${mantissa}e[dict get $exponents $unit]")}]
    }

    proc corner_label {corner} {
        lassign [compare::corner $corner] section temperature
        return "[string range $section 4 end] $temperature C"
    }

    proc current_text {label} {
        return "[string trimright $label pnum] [string index $label end]A"
    }
}
