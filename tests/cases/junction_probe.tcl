# ----------------------------------------------------------------------
# junction_probe.tcl
# Two NMOS devices for the extracted junction areas
# ----------------------------------------------------------------------

# Called by Magic with FOLDER set. Device P1 has its source and drain on
# one net A, joined by a Metal1 plate of 2 x 5 um, and its gate on G1.
# Device P2 has source S, gate G2 and drain D apart. Each device is
# 1/1 um with 0.34 um of diffusion beyond its gate on each side, so each
# side holds 0.34 um2 and 2.68 um of perimeter.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] cells draw.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] cells guard_ring.tcl]

arnix::start junction_probe

# one device at x0, contacts on both sides
proc device {x0} {
    arnix::rect hvndiff  $x0 0 [expr {$x0 + 1.68}] 1.0
    arnix::rect poly     [expr {$x0 + 0.34}] -0.18 [expr {$x0 + 1.34}] 1.9
    arnix::rect polycont [expr {$x0 + 0.67}] 1.5 [expr {$x0 + 0.83}] 1.66
    arnix::rect metal1   [expr {$x0 + 0.62}] 1.45 [expr {$x0 + 0.88}] 2.3
    arnix::rect hvndiffc [expr {$x0 + 0.07}] 0.07 [expr {$x0 + 0.23}] 0.93
    arnix::rect hvndiffc [expr {$x0 + 1.45}] 0.07 [expr {$x0 + 1.61}] 0.93
    arnix::rect metal1   [expr {$x0 + 0.02}] 0.02 [expr {$x0 + 0.28}] 0.98
    arnix::rect metal1   [expr {$x0 + 1.40}] 0.02 [expr {$x0 + 1.66}] 0.98
}

# P1: both sides joined under the row to the plate
device 0
arnix::rect metal1 0.02 -1.0 0.28 0.02
arnix::rect metal1 1.40 -1.0 1.66 0.02
arnix::rect metal1 -0.32 -6.0 1.68 -1.0
arnix::port A  metal1 -0.32 -6.0 1.68 -5.5
arnix::port G1 metal1 0.62 1.45 0.88 2.3

# P2: ordinary device
device 6
arnix::rect metal1 6.02 -1.0 6.28 0.02
arnix::rect metal1 7.40 -1.0 7.66 0.02
arnix::port S  metal1 6.02 -1.0 6.28 -0.5
arnix::port D  metal1 7.40 -1.0 7.66 -0.5
arnix::port G2 metal1 6.62 1.45 6.88 2.3

# substrate ring
arnix::guard_ring::paint_ring {type substrate box {-2.0 -8.0 10.0 4.0} width 0.4 port B}

arnix::finish junction_probe $::env(FOLDER)
quit -noprompt
