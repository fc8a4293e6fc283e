# ----------------------------------------------------------------------
# step_edge.tcl
# Output dip of the clamped mirror at an input edge
# ----------------------------------------------------------------------

# Called as: tclsh benches/studies/step_edge.tcl [--set overshoot|column] [--corners tt,ss_hot,...]
#            [--netlist FILE] [--holds exact|bench] [--folder DIR]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing compare.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] blocks clamped_mirror tables.tcl]

namespace eval step_edge {

    variable root      [file normalize [file join [file dirname [info script]] .. ..]]
    variable deck      [file join $root benches studies step_edge.sp]
    variable schematic [file join $root blocks clamped_mirror clamped_mirror.spice]

    # ------------------------------------------------------------------
    # Points
    # ------------------------------------------------------------------

    # MOS section, capacitor section and temperature of each corner, as
    # the sign-off corners set them
    variable corners {
        tt       {mos_tt cap_typ 27}
        ss_cold  {mos_ss cap_wcs -40}
        ss_hot   {mos_ss cap_wcs 125}
        ff_cold  {mos_ff cap_bcs -40}
        ff_hot   {mos_ff cap_bcs 125}
    }

    # Steps of each set, as pairs of currents before and after the edge,
    # and the time kept after the edge
    variable sets {
        overshoot {
            span  3e-6
            steps {
                10e-12 20e-12      21.5e-12 43e-12     46.4e-12 92.8e-12
                100e-12 200e-12    215e-12 430e-12     464e-12 928e-12
                1e-9 2e-9          2.15e-9 4.3e-9      4.64e-9 9.28e-9
                10e-9 20e-9        21.5e-9 43e-9       46.4e-9 92.8e-9
                100e-9 200e-9      215e-9 430e-9       464e-9 928e-9
                1e-6 2e-6          2.15e-6 4.3e-6      4.64e-6 9.28e-6
                10e-6 20e-6
            }
        }
        column {
            span  6e-6
            steps {
                300e-9 600e-9      600e-9 300e-9      1e-9 500e-9
            }
        }
    }

    # Edge time of the deck, in s
    variable delay 1e-6

    # A dip shallower than this share of the step is reported without
    # its time, width and end, which solver noise would set
    variable least_dip 1e-4

    # Boltzmann constant over the elementary charge, in V/K
    variable k_over_q 8.617333e-5

    # Units in series in each string of M2
    variable series 3

    # ngspice runs at once
    variable parallel 2

    proc corner {name} {
        variable corners
        if {![dict exists $corners $name]} {
            error "step_edge: unknown corner '$name'"
        }
        return [dict get $corners $name]
    }

    proc steps {name} {
        variable sets
        if {![dict exists $sets $name]} {
            error "step_edge: unknown set '$name' (overshoot or column)"
        }
        return [dict get $sets $name]
    }

    # ------------------------------------------------------------------
    # Runs
    # ------------------------------------------------------------------

    # Lines of point.spice for one run. The string currents are written
    # only on the block's schematic, which names M2's units.
    proc point_lines {corner netlist first second span exact} {
        variable schematic
        lassign [corner $corner] mos capacitor temperature
        set strings [expr {[file normalize $netlist] eq $schematic}]
        return [list \
            "* $corner, [format %g $first] A to [format %g $second] A" \
            ".lib cornerMOShv.lib $mos" \
            ".lib cornerCAP.lib $capacitor" \
            ".include [file normalize $netlist]" \
            ".temp $temperature" \
            [format ".param i1=%g i2=%g span=%g exact=%d strings=%d" \
                $first $second $span $exact $strings]]
    }

    # Folder with the kit's start-up file on one thread, the deck and its
    # point
    proc prepare {folder lines} {
        variable deck
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set handle [open [file join $folder .spiceinit] a]
        puts $handle "set num_threads=1"
        close $handle
        file copy $deck [file join $folder deck.sp]
        set handle [open [file join $folder point.spice] w]
        puts $handle [join $lines \n]
        close $handle
    }

    proc start {} {
        variable queue
        variable running
        set folder [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set command [list env PDK=ihp-sg13g2 PDK_ROOT=$pdk OMP_NUM_THREADS=1 \
            sh -c "cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1"]
        set pipe [open |$command r]
        fconfigure $pipe -blocking 0
        dict set running $pipe $folder
        fileevent $pipe readable [list [namespace current]::collect $pipe]
    }

    proc collect {pipe} {
        variable running
        variable failures
        variable queue
        variable done
        read $pipe
        if {![eof $pipe]} {
            return
        }
        set folder [dict get $running $pipe]
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe}]} {
            lappend failures "ngspice failed in $folder"
        } else {
            set handle [open [file join $folder run.log]]
            foreach line [split [read $handle] \n] {
                if {[regexp -nocase {^\s*error} $line]} {
                    lappend failures "ngspice reported '[string trim $line]' in $folder"
                    break
                }
            }
            close $handle
        }
        dict unset running $pipe
        if {[llength $queue]} {
            start
        } elseif {[dict size $running] == 0} {
            set done 1
        }
    }

    # Runs ngspice in every folder, parallel at once; any failed run is
    # an error that names every failure
    proc run_all {folders} {
        variable parallel
        variable queue    $folders
        variable running  [dict create]
        variable failures {}
        variable done     0
        while {[llength $queue] && [dict size $running] < $parallel} {
            start
        }
        if {[dict size $running]} {
            vwait [namespace current]::done
        }
        if {[llength $failures]} {
            error "step_edge: failed runs:\n[join $failures \n]"
        }
    }

    # ------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------

    # Rows of a wrdata file whose times increase
    proc wave {path count} {
        set rows [compare::data_rows $path $count step_edge]
        if {[llength $rows] < 2} {
            error "step_edge: $path holds [llength $rows] rows, fewer than 2"
        }
        set previous {}
        foreach row $rows {
            set time [lindex $row 0]
            if {$previous ne "" && $time <= $previous} {
                error "step_edge: time $time does not increase in $path"
            }
            set previous $time
        }
        return $rows
    }

    # Index of the last row at or before the edge
    proc edge_index {rows delay} {
        set index -1
        set k 0
        foreach row $rows {
            if {[lindex $row 0] <= $delay} {
                set index $k
            }
            incr k
        }
        if {$index < 0} {
            error "step_edge: no row at or before the edge at $delay s"
        }
        if {$index == [llength $rows] - 1} {
            error "step_edge: no row after the edge at $delay s"
        }
        return $index
    }

    # Largest move of column against sign after the edge, with its time
    # after the edge: sign +1 takes the largest fall below the value at
    # the edge, -1 the largest rise above it. No move gives 0 at 0.
    proc against {rows column index sign delay} {
        set level [lindex $rows $index $column]
        set move 0.0
        set at 0.0
        foreach row [lrange $rows $index+1 end] {
            set shift [expr {$sign * ($level - [lindex $row $column])}]
            if {$shift > $move} {
                set move $shift
                set at [expr {[lindex $row 0] - $delay}]
            }
        }
        return [list $move $at]
    }

    # Figures of one run from the rows of edge.txt (time, Iout, V(IN),
    # V(SRC), V(X)) and, where given, of strings.txt (time, drain end,
    # source end of M2), for a step from first to second at the edge
    # time delay and a temperature in C
    proc figures {rows strings first second delay temperature} {
        variable least_dip
        variable k_over_q
        variable series
        if {$first == $second} {
            error "step_edge: a step from $first A to $second A has no height"
        }
        set sign [expr {$second > $first ? 1 : -1}]
        set height [expr {abs($second - $first)}]
        set index [edge_index $rows $delay]
        set before [lindex $rows $index 1]

        # disturbance of the release of the holds
        set start [lindex $rows 0 1]
        set release 0.0
        set release_at 0.0
        foreach row [lrange $rows 0 $index] {
            set shift [expr {abs([lindex $row 1] - $start)}]
            if {$shift > $release} {
                set release $shift
                set release_at [lindex $row 0]
            }
        }

        # dip against the step, its width at half depth and its end
        lassign [against $rows 1 $index $sign $delay] dip dip_at
        set width none
        set back none
        if {$dip < $least_dip * $height} {
            set dip_at none
        } else {
            set half [expr {$before - $sign * $dip / 2.0}]
            set inside {}
            set outside {}
            foreach row [lrange $rows $index+1 end] {
                set time [expr {[lindex $row 0] - $delay}]
                if {$sign * ([lindex $row 1] - $half) < 0} {
                    lappend inside $time
                }
                if {$sign * ([lindex $row 1] - $before) < 0} {
                    lappend outside $time
                }
            }
            set width [expr {[lindex $inside end] - [lindex $inside 0]}]
            set back [lindex $outside end]
        }

        # SRC and IN move with the step through C_A
        lassign [against $rows 3 $index [expr {-$sign}] $delay] src_move src_at
        lassign [against $rows 2 $index [expr {-$sign}] $delay] in_move in_at

        # Hand calculation of the dip at M2's source end. In weak
        # inversion a string of n equal units carries I = I_f / n, where
        # I_f is the forward current of its source unit, so that unit
        # alone, with the node above it held, carries n I exp(-dV_SRC / U_T).
        set thermal [expr {$k_over_q * ($temperature + 273.15)}]
        set hand [expr {abs($series * $before * (1.0 - exp(-$sign * $src_move / $thermal)))}]

        set result [dict create before $before height $height dip $dip dip_at $dip_at \
            width $width back $back src_move $src_move src_at $src_at in_move $in_move \
            in_at $in_at hand $hand release $release release_at $release_at \
            drain_dip none source_dip none]
        if {$strings ne ""} {
            if {[llength $strings] != [llength $rows]} {
                error "step_edge: the string currents hold [llength $strings] rows, not [llength $rows]"
            }
            foreach row $strings other $rows {
                if {[lindex $row 0] != [lindex $other 0]} {
                    error "step_edge: the string currents differ in time at [lindex $other 0] s"
                }
            }
            dict set result drain_dip [lindex [against $strings 1 $index $sign $delay] 0]
            dict set result source_dip [lindex [against $strings 2 $index $sign $delay] 0]
        }
        return $result
    }

    # Figures of the run in a folder
    proc measure {folder first second temperature} {
        variable delay
        set rows [wave [file join $folder edge.txt] 5]
        set strings {}
        set point [file join $folder point.spice]
        set handle [open $point]
        set text [read $handle]
        close $handle
        if {[regexp {strings=1} $text]} {
            set strings [wave [file join $folder strings.txt] 3]
        }
        return [figures $rows $strings $first $second $delay $temperature]
    }

    # ------------------------------------------------------------------
    # Table
    # ------------------------------------------------------------------

    proc amperes {value} {
        if {$value eq "none"} {
            return -
        }
        foreach {size prefix} {1e-6 u 1e-9 n 1e-12 p 1e-15 f 1e-18 a} {
            if {abs($value) >= $size} {
                return "[format %.3g [expr {$value / $size}]] ${prefix}A"
            }
        }
        return [format "%.2g A" $value]
    }

    proc nanoseconds {value} {
        if {$value eq "none"} {
            return -
        }
        return [format %.1f [expr {$value * 1e9}]]
    }

    proc row {corner figures first second} {
        set height [dict get $figures height]
        return [list $corner [amperes $first] [amperes $second] \
            [amperes [dict get $figures dip]] \
            [format %.3g [expr {100.0 * [dict get $figures dip] / $height}]] \
            [nanoseconds [dict get $figures dip_at]] \
            [nanoseconds [dict get $figures width]] \
            [nanoseconds [dict get $figures back]] \
            [format %.4g [expr {1e3 * [dict get $figures src_move]}]] \
            [format %.4g [expr {1e3 * [dict get $figures in_move]}]] \
            [amperes [dict get $figures hand]] \
            [amperes [dict get $figures source_dip]] \
            [amperes [dict get $figures drain_dip]] \
            [format %.3g [expr {100.0 * [dict get $figures release] / $first}]]]
    }

    proc report {rows} {
        set header {corner I1 I2 dip "dip/step %" "at ns" "width ns" "back ns" \
            "SRC mV" "IN mV" "hand WI" "source end" "drain end" "release/I1 %"}
        set widths [tables::widths $header $rows]
        set lines {}
        foreach row [concat [list $header] $rows] {
            set cells {}
            foreach cell $row width $widths {
                lappend cells [format "%*s" $width $cell]
            }
            lappend lines [string trimright [join $cells "  "]]
        }
        return [join $lines \n]
    }

    # ------------------------------------------------------------------
    # Command
    # ------------------------------------------------------------------

    proc usage {} {
        error "usage: tclsh benches/studies/step_edge.tcl \[--set overshoot|column\]\
\[--corners tt,ss_hot,...\] \[--netlist FILE\] \[--holds exact|bench\] \[--folder DIR\]"
    }

    proc main {argv} {
        variable root
        variable schematic
        set set_name overshoot
        set names    tt
        set netlist  $schematic
        set holds    exact
        set folder   [file join $root build studies step_edge]
        if {[llength $argv] % 2} {
            usage
        }
        foreach {option value} $argv {
            switch -- $option {
                --set     { set set_name $value }
                --corners { set names [split $value ,] }
                --netlist { set netlist [file normalize $value] }
                --holds   { set holds $value }
                --folder  { set folder [file normalize $value] }
                default   { usage }
            }
        }
        if {$holds ni {exact bench}} {
            error "step_edge: holds '$holds' is neither exact nor bench"
        }
        if {![file isfile $netlist]} {
            error "step_edge: no netlist $netlist"
        }
        set exact [expr {$holds eq "exact"}]
        set chosen [steps $set_name]
        set span [dict get $chosen span]

        foreach name $names {
            corner $name
        }

        # runs
        set cases {}
        set folders {}
        foreach name $names {
            foreach {first second} [dict get $chosen steps] {
                set here [file join $folder $set_name [format %s_%g_%g $name $first $second]]
                prepare $here [point_lines $name $netlist $first $second $span $exact]
                lappend cases [list $name $first $second $here]
                lappend folders $here
            }
        }
        run_all $folders

        # table
        set rows {}
        foreach case $cases {
            lassign $case name first second here
            set temperature [lindex [corner $name] 2]
            lappend rows [row $name [measure $here $first $second $temperature] $first $second]
        }
        puts "step_edge: $set_name set, netlist $netlist, holds $holds, runs in $folder"
        puts [report $rows]
    }

    # Exit code: 0 when the table is printed, 2 when a run or a figure
    # fails
    proc command {argv} {
        if {[catch {main $argv} message]} {
            puts stderr "step_edge: ERROR $message"
            return 2
        }
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [step_edge::command $argv]
}
