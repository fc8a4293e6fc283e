# ----------------------------------------------------------------------
# bench_cases.tcl
# Runs a block bench on a case netlist
# ----------------------------------------------------------------------

set bench_root [file normalize [file join [file dirname [info script]] ..]]

# Writes the bench at tt 27 C with a case netlist in place of the block,
# at Ic = ic and with the case's .param settings, into the folder here,
# runs ngspice there on one thread and returns what it printed
proc bench_case {bench netlist ic settings here} {
    set root $::bench_root
    set pdk  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    file mkdir $here
    file copy -force [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $here

    set handle [open [file join $root benches clamped_mirror $bench]]
    set lines [split [read $handle] \n]
    close $handle
    set deck [list [lindex $lines 0] \
        ".lib cornerMOShv.lib mos_tt" \
        ".include [file join $root $netlist]" \
        ".temp 27" \
        ".param vdd=3.3 ic=$ic"]
    dict for {name value} $settings {
        lappend deck ".param $name=$value"
    }
    set deck [concat $deck [lrange $lines 1 end]]
    set handle [open [file join $here deck.sp] w]
    puts $handle [join $deck \n]
    close $handle

    catch {
        exec env PDK=ihp-sg13g2 PDK_ROOT=$pdk OMP_NUM_THREADS=1 \
            sh -c "cd '$here' && ngspice -b deck.sp" 2>@1
    } text
    return $text
}

# The number printed under a name, or none where there is no number
proc printed_number {text name} {
    if {[regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
            && [string is double -strict $value]} {
        return $value
    }
    return none
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return "no figure ($value)"
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return $value
}
