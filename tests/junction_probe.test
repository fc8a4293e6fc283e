# ----------------------------------------------------------------------
# junction_probe.test
# Junction areas that signoff's extraction gives a probe layout
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set folder  [file join $root build tests junction]
set sums    [file join $root doc wiring_caps.py]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# ----------------------------------------------------------------------
# Probe layout and its extraction
# ----------------------------------------------------------------------

# The probe is drawn by Magic and extracted by signoff as every layout
# of the project is, from the project's root.
file delete -force $folder
file mkdir $folder
set built [catch {
    exec env FOLDER=$folder magic -dnull -noconsole -rcfile $magicrc \
        [file join $cases junction_probe.tcl] </dev/null
    exec sh -c "cd '$root' && signoff extract tests/cases/junction_probe.toml junction_probe" 2>@1
} output]
set netlist [file join $root build extracted junction_probe.spice]
testConstraint extracted [expr {!$built && [file isfile $netlist]}]

# Area and perimeter of one net's drains and sources
proc junction {net} {
    exec python3 $::sums $::netlist $net --junctions
}

# Parameters of the device on the given nodes
proc device {nodes} {
    set handle [open $::netlist]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[join [lrange $line 1 4]] eq $nodes} {
            return [lsearch -all -inline -regexp [lrange $line 6 end] {^(ad|pd|as|ps)=}]
        }
    }
    return "no device on $nodes"
}

test junction-built {the probe is drawn and extracted} -body {
    list $built [file isfile $netlist]
} -result {0 1}

# ----------------------------------------------------------------------
# Areas against the drawing
# ----------------------------------------------------------------------

# Each side of either device is 0.34 um by 1 um of diffusion with a
# perimeter of 2 x 0.34 + 2 x 1 = 2.68 um.
test junction-ordinary {an ordinary device carries its drawn diffusion on each side} -constraints extracted -body {
    device {D G2 S B}
} -result {ad=0.34p pd=2.68u as=0.34p ps=2.68u}

test junction-shorted-device {a device whose source and drain are one net carries its drawn diffusion on each side} -constraints extracted -body {
    device {A G1 A B}
} -result {ad=0.34p pd=2.68u as=0.34p ps=2.68u}

# Metal1 of net A, hand calculation: the plate of 2 x 5 um and two
# columns of 0.26 um by 1.98 um give 11.0296 um2
test junction-metal-area {signoff's extraction gives net A the area of its Metal1 in place of one side's diffusion} -constraints extracted -body {
    junction A
} -result {A 11.37 um2 24.60 um}

cleanupTests
