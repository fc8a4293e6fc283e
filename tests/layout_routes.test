# ----------------------------------------------------------------------
# layout_routes.test
# Tests of the clamped mirror's route clash check
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks clamped_mirror layout.tcl]

# Clashes among the given shapes, each {layer net x0 y0 x1 y1}
proc clashes {args} {
    set arnix::clamped_mirror::shapes $args
    llength [arnix::clamped_mirror::clashes]
}

# ----------------------------------------------------------------------
# Space
# ----------------------------------------------------------------------

# Two 0.3 um lines of Metal5, 0.24 um and 0.25 um apart
test space-under {two nets 0.24 um apart on one layer clash} -body {
    clashes {metal5 IN 0 0 0.3 10} {metal5 OUT 0.54 0 0.84 10}
} -result 1

test space-under-other-order {the clash is found with the shapes in the other order} -body {
    clashes {metal5 OUT 0.54 0 0.84 10} {metal5 IN 0 0 0.3 10}
} -result 1

test space-kept {two nets 0.25 um apart pass} -body {
    clashes {metal5 IN 0 0 0.3 10} {metal5 OUT 0.55 0 0.85 10}
} -result 0

test space-vertical {a line 0.24 um above another clashes} -body {
    clashes {metal4 SRC 0 0 10 0.3} {metal4 X 2 0.54 3 0.84}
} -result 1

# ----------------------------------------------------------------------
# Nets and layers
# ----------------------------------------------------------------------

test same-net {shapes of one net may touch} -body {
    clashes {metal5 IN 0 0 0.3 10} {metal5 IN 0.1 0 0.4 10}
} -result 0

test other-layer {shapes of other layers never clash} -body {
    clashes {metal4 IN 0 0 0.3 10} {metal5 OUT 0 0 0.3 10}
} -result 0

test cuts {via cuts are left to the pads around them} -body {
    clashes {via4 IN 0 0 0.2 0.2} {via4 OUT 0.3 0 0.5 0.2}
} -result 0

test overlap {overlapping shapes of two nets clash once} -body {
    clashes {metal4 VDD 0 0 10 0.6} {metal4 VSS 5 0 15 0.6}
} -result 1

cleanupTests
