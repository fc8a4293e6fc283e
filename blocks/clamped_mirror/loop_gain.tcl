# ----------------------------------------------------------------------
# loop_gain.tcl
# Loop gain of the clamped mirror schematic
# ----------------------------------------------------------------------

# Called as: tclsh blocks/clamped_mirror/loop_gain.tcl [--output FILE] [--folder DIR]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing compare.tcl]
source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval loop_gain {

    namespace import ::tables::*

    variable root   [file normalize [file join [file dirname [info script]] .. ..]]
    variable script [file normalize [info script]]

    # ------------------------------------------------------------------
    # Bench
    # ------------------------------------------------------------------

    variable schematic [file join $root blocks clamped_mirror clamped_mirror.spice]

    # Input currents: label and value
    variable currents {10p 10e-12 10n 10e-9 1u 1e-6 20u 20e-6}
    variable corners  {tt ss_cold ss_hot ff_cold ff_hot}

    # Capacitor corner that goes with each model section
    variable capacitors {mos_tt cap_typ mos_ss cap_wcs mos_ff cap_bcs}

    variable clamp     2.20
    variable gate      2.54
    variable vdd       3.3
    variable bias      1e-6
    variable parasitic 1p

    # Band of the AC sweeps: first and last frequency, points a decade
    variable band {1e3 1e9 40}

    # Largest V(IN) - VCLAMP of a true operating point, in V
    variable offset_limit 1e-3

    # ngspice runs at once
    variable parallel 2

    # The amplifier's instance, whose input gate breaks the loop
    variable amplifier "xamp IN VCLAMP X IBIAS VBP VDD VSS folded_cascode"
    variable broken    "xamp INX VCLAMP X IBIAS VBP VDD VSS folded_cascode"
    variable header    ".subckt clamped_mirror IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS"

    # Input devices of the two sides of the amplifier's pair
    variable input_a n.xdut.xamp.xinput.xa1.nsg13_hv_nmos
    variable input_b n.xdut.xamp.xinput.xb1.nsg13_hv_nmos

    # ------------------------------------------------------------------
    # Variant with the loop broken
    # ------------------------------------------------------------------

    # Lines of a text equal to a given line, apart from end spaces
    proc matching_lines {lines line} {
        set found {}
        set k 0
        foreach candidate $lines {
            if {[string trimright $candidate] eq $line} {
                lappend found $k
            }
            incr k
        }
        return $found
    }

    # The schematic text with the amplifier's input moved to a new port
    # INX of a top subcircuit clamped_mirror_loop
    proc variant {text} {
        variable amplifier
        variable broken
        variable header
        set lines [split $text \n]
        foreach {line replacement} [list \
                $amplifier $broken \
                $header "[string map {clamped_mirror clamped_mirror_loop} $header] INX" \
                ".ends clamped_mirror" ".ends clamped_mirror_loop"] {
            set found [matching_lines $lines $line]
            if {[llength $found] != 1} {
                error "loop_gain: the line '$line' occurs [llength $found] times in the schematic, not once"
            }
            lset lines [lindex $found 0] $replacement
        }
        return [join $lines \n]
    }

    # ------------------------------------------------------------------
    # Deck
    # ------------------------------------------------------------------

    # Deck of one corner and current. A single operating point at 10 pA
    # can settle on a false state. The input current is first swept on a
    # log scale from 1 uA to its value, as in benches/clamped_mirror/dc.sp,
    # but ngspice solves the operating point of the op and of each AC run
    # anew, so every analysis prints the clamp offset of the state it
    # used. The AC runs read it from the gate-source voltages of the
    # input pair, which hold their operating point after the run.
    proc deck {corner label text} {
        variable capacitors
        variable clamp
        variable gate
        variable vdd
        variable bias
        variable parasitic
        variable band
        variable input_a
        variable input_b
        lassign [compare::corner $corner] section temperature
        set current [number $label]
        set offset "(@$input_a\[vgs\] - @$input_b\[vgs\]) * 1000"
        set lines [list \
            "* clamped mirror loop gain, $corner, iin = $label" \
            ".lib cornerMOShv.lib $section" \
            ".lib cornerCAP.lib [dict get $capacitors $section]" \
            [variant $text] \
            "" \
            ".temp $temperature" \
            {*}[bench_lines $clamp $gate $vdd $bias $current 1.05] \
            "cp      in      0       $parasitic" \
            "vp      inx     in      dc 0 ac 0" \
            "ip      0       inx     dc 0 ac 0" \
            "xdut    in out vg1 vg2 vclamp ibias vdd 0 inx clamped_mirror_loop" \
            ".option abstol=1e-15 gmin=1e-15 reltol=1e-5" \
            ".control" \
            "set numdgt=10" \
            "dc vramp 0 1.05 0.01" \
            "let last = length(v(in)) - 1" \
            "let sweep_offset_mv = (v(in)\[last\] - v(vclamp)\[last\]) * 1000" \
            "print sweep_offset_mv" \
            "op" \
            "let op_offset_mv = (v(in) - v(vclamp)) * 1000" \
            "let input = i(vsense)" \
            "print op_offset_mv" \
            "print input" \
            {*}[injection [list "let voltage_offset_mv = $offset" "print voltage_offset_mv"] \
                          [list "let current_offset_mv = $offset" "print current_offset_mv"]] \
            ".endc" \
            ".end"]
        return [join $lines \n]
    }

    # Control lines of the two AC runs of the double injection, each
    # followed by its own lines: the first drives Vp from INX to IN, the
    # second Ip from ground into INX. The deck names the two sides of
    # the break in and inx.
    proc injection {after_voltage after_current} {
        variable band
        lassign $band first last points
        set sweep "ac dec $points $first $last"
        return [list \
            "alter vp ac = 1" \
            "alter ip ac = 0" \
            $sweep \
            "wrdata voltage.txt v(in) v(inx)" \
            {*}$after_voltage \
            "alter vp ac = 0" \
            "alter ip ac = 1" \
            $sweep \
            "wrdata current.txt i(vp)" \
            {*}$after_current]
    }


    # ------------------------------------------------------------------
    # Reading
    # ------------------------------------------------------------------

    # Rows of numbers as wrdata writes them: for each vector its
    # frequency, real part and imaginary part. A missing file, a garbled
    # line, a frequency that differs between vectors, or fewer rows than
    # the band holds is an error.
    proc read_data {path vectors rows} {
        set data {}
        foreach fields [compare::data_rows $path [expr {3 * $vectors}] loop_gain] {
            set frequency [lindex $fields 0]
            set row [list [expr {double($frequency)}]]
            foreach {scale real imaginary} $fields {
                if {$scale != $frequency} {
                    error "loop_gain: vectors on different frequencies in line '$fields' of $path"
                }
                lappend row [list [expr {double($real)}] [expr {double($imaginary)}]]
            }
            lappend data $row
        }
        if {[llength $data] != $rows} {
            error "loop_gain: $path holds [llength $data] rows, not $rows"
        }
        return $data
    }

    # Number of points of the band
    proc band_rows {} {
        variable band
        lassign $band first last points
        return [expr {int(round(log10($last / $first) * $points)) + 1}]
    }

    # ------------------------------------------------------------------
    # Complex arithmetic on {real imaginary}
    # ------------------------------------------------------------------

    proc add {a b} {
        lassign $a ar ai
        lassign $b br bi
        return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
    }

    proc multiply {a b} {
        lassign $a ar ai
        lassign $b br bi
        return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
    }

    proc divide {a b} {
        lassign $a ar ai
        lassign $b br bi
        set norm [expr {$br * $br + $bi * $bi}]
        if {$norm == 0.0} {
            error "loop_gain: division by zero"
        }
        return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
    }

    proc scale {a factor} {
        lassign $a ar ai
        return [list [expr {$factor * $ar}] [expr {$factor * $ai}]]
    }

    # ------------------------------------------------------------------
    # Double injection
    # ------------------------------------------------------------------

    # Loop gain from the voltage run (V(IN), V(INX)) and the current run
    # (I(Vp)). ngspice counts I(Vp) from INX through the source into IN,
    # so the injected unit current splits into I(Vp) towards IN and
    # 1 - I(Vp) into the amplifier's gate. T = (Tv Ti - 1) / (Tv + Ti + 2).
    proc double_injection {in inx vp} {
        set one {1.0 0.0}
        set voltage [scale [divide $in $inx] -1.0]
        set current [divide $vp [add $one [scale $vp -1.0]]]
        set numerator [add [multiply $voltage $current] {-1.0 0.0}]
        set denominator [add [add $voltage $current] {2.0 0.0}]
        return [divide $numerator $denominator]
    }

    # Frequencies and loop gains of the two data files of a run
    proc loop_response {voltage current} {
        if {[llength $voltage] != [llength $current]} {
            error "loop_gain: the two runs hold different numbers of rows"
        }
        set frequencies {}
        set gains {}
        foreach row $voltage other $current {
            lassign $row frequency in inx
            lassign $other again vp
            if {abs($frequency - $again) > 1e-9 * $frequency} {
                error "loop_gain: the two runs differ in frequency at $frequency Hz"
            }
            lappend frequencies $frequency
            lappend gains [double_injection $in $inx $vp]
        }
        return [list $frequencies $gains]
    }

    # ------------------------------------------------------------------
    # Margins
    # ------------------------------------------------------------------

    # Magnitudes in dB and phases in degrees, the phase unwrapped from
    # its principal value at the first frequency. The loop's phase falls
    # from 0 at dc, so a first phase past +90 degrees is taken as the
    # same phase less 360 (two integrators and a pole below the band put
    # it just under -180 degrees, whose principal value is near +180).
    proc polar {gains} {
        set pi [expr {acos(-1.0)}]
        set magnitudes {}
        set phases {}
        set previous {}
        foreach gain $gains {
            lassign $gain real imaginary
            set size [expr {hypot($real, $imaginary)}]
            if {$size == 0.0} {
                error "loop_gain: a loop gain of zero"
            }
            lappend magnitudes [expr {20.0 * log10($size)}]
            set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
            if {$previous ne ""} {
                set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
            }
            lappend phases $phase
            set previous $phase
        }
        if {[lindex $phases 0] > 90.0} {
            set phases [lmap phase $phases {expr {$phase - 360.0}}]
        }
        return [list $magnitudes $phases]
    }

    # Places where a curve crosses a level between two points: index of
    # the point before and the share of the step, for linear
    # interpolation in log frequency
    proc crossings {values level} {
        set found {}
        for {set k 0} {$k < [llength $values] - 1} {incr k} {
            set a [expr {[lindex $values $k] - $level}]
            set b [expr {[lindex $values $k+1] - $level}]
            if {($a >= 0.0) != ($b >= 0.0)} {
                lappend found [list $k [expr {$a / ($a - $b)}]]
            }
        }
        return $found
    }

    proc interpolate {values place} {
        lassign $place k share
        set a [lindex $values $k]
        set b [lindex $values $k+1]
        return [expr {$a + $share * ($b - $a)}]
    }

    # Figures of a loop gain: the unity crossing of least phase margin
    # (frequency and margin), the number of unity crossings, the least
    # gain margin where the phase crosses -180 degrees ("none" when it
    # never does) and the gain at the first frequency in dB. A response
    # without a unity crossing is an error.
    proc margins {frequencies gains} {
        if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} {
            error "loop_gain: a response needs two or more points, one gain each"
        }
        set logs [lmap frequency $frequencies {expr {log10($frequency)}}]
        lassign [polar $gains] magnitudes phases

        set unity [crossings $magnitudes 0.0]
        if {[llength $unity] == 0} {
            error "loop_gain: the loop gain has no unity crossing in the band"
        }
        set worst {}
        foreach place $unity {
            set margin [expr {180.0 + [interpolate $phases $place]}]
            if {$worst eq "" || $margin < [lindex $worst 1]} {
                set worst [list [expr {10 ** [interpolate $logs $place]}] $margin]
            }
        }

        set gain_margin none
        foreach place [crossings $phases -180.0] {
            set margin [expr {-[interpolate $magnitudes $place]}]
            if {$gain_margin eq "none" || $margin < $gain_margin} {
                set gain_margin $margin
            }
        }
        return [dict create crossover [lindex $worst 0] phase_margin [lindex $worst 1] \
            crossings [llength $unity] gain_margin $gain_margin low [lindex $magnitudes 0]]
    }

    # ------------------------------------------------------------------
    # One run
    # ------------------------------------------------------------------

    proc schematic_text {} {
        variable schematic
        set handle [open $schematic]
        set text [read $handle]
        close $handle
        return $text
    }

    # Figures of one corner and current. A failed run, a missing or
    # garbled figure, an input current off its value, or a state whose
    # clamp offset exceeds the limit in any analysis is an error.
    proc measure {corner label folder} {
        variable offset_limit
        set output [compare::run $folder [deck $corner $label [schematic_text]]]
        set current [number $label]
        set input [expr {double([compare::figure $output input])}]
        if {abs($input - $current) > 1e-6 * $current} {
            error "loop_gain: the input current is $input, not $current"
        }
        set offsets {}
        foreach name {sweep_offset_mv op_offset_mv voltage_offset_mv current_offset_mv} {
            set offset [expr {double([compare::figure $output $name])}]
            if {abs($offset) > 1e3 * $offset_limit} {
                error [format "loop_gain: %s is %+.4g mV, past %.3g mV, a false operating point" \
                    $name $offset [expr {1e3 * $offset_limit}]]
            }
            dict set offsets $name $offset
        }
        set rows [band_rows]
        set voltage [read_data [file join $folder voltage.txt] 2 $rows]
        set current [read_data [file join $folder current.txt] 1 $rows]
        set figures [margins {*}[loop_response $voltage $current]]
        return [dict merge $figures $offsets]
    }

    # ------------------------------------------------------------------
    # Runs, two at once
    # ------------------------------------------------------------------

    # Each case runs in a child tclsh that calls measure and prints its
    # figures as one line
    proc start {folder} {
        variable queue
        variable running
        variable script
        set case [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $case corner label
        set command [list [info nameofexecutable] $script --case $corner $label \
            --folder [file join $folder ${corner}_$label]]
        set pipe [open |$command r]
        fconfigure $pipe -blocking 0
        dict set running $pipe [list $case ""]
        fileevent $pipe readable [list [namespace current]::collect $pipe $folder]
    }

    proc collect {pipe folder} {
        variable running
        variable results
        variable failures
        variable queue
        variable done
        lassign [dict get $running $pipe] case text
        append text [read $pipe]
        if {![eof $pipe]} {
            dict set running $pipe [list $case $text]
            return
        }
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            lappend failures "[join $case { }]: [string trim $message]"
        } elseif {[catch {dict size [string trim $text]}]} {
            lappend failures "[join $case { }]: garbled figures '[string trim $text]'"
        } else {
            dict set results [join $case ,] [string trim $text]
        }
        dict unset running $pipe
        if {[llength $queue]} {
            start $folder
        } elseif {[dict size $running] == 0} {
            set done 1
        }
    }

    # Figures of every case, keyed "corner,label"; any failed case is an
    # error that names every failure
    proc run_all {cases folder} {
        variable parallel
        variable queue    $cases
        variable running  [dict create]
        variable results  [dict create]
        variable failures {}
        variable done     0
        while {[llength $queue] && [dict size $running] < $parallel} {
            start $folder
        }
        if {[dict size $running]} {
            vwait [namespace current]::done
        }
        if {[llength $failures]} {
            error "loop_gain: failed runs:\n[join $failures \n]"
        }
        return $results
    }

    # ------------------------------------------------------------------
    # Table
    # ------------------------------------------------------------------



    proc frequency_text {frequency} {
        foreach {size unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
            if {$frequency >= $size} {
                return "[format %g [expr {$frequency / $size}]] $unit"
            }
        }
        return "[format %g $frequency] Hz"
    }


    proc report {results} {
        variable corners
        variable currents
        variable band
        variable clamp
        variable gate
        variable vdd
        variable parasitic
        lassign $band first last points
        set header [list corner Iin "crossover (MHz)" "phase margin (deg)" "gain margin (dB)" \
            "loop gain at [frequency_text $first] (dB)"]
        set rows {}
        set several 0
        foreach corner $corners {
            foreach {label current} $currents {
                set figures [dict get $results $corner,$label]
                set gain_margin [dict get $figures gain_margin]
                if {$gain_margin ne "none"} {
                    set gain_margin [format %.1f $gain_margin]
                }
                set crossover [format %.4f [expr {[dict get $figures crossover] / 1e6}]]
                if {[dict get $figures crossings] > 1} {
                    append crossover " (of [dict get $figures crossings])"
                    set several 1
                }
                lappend rows [list [corner_label $corner] [current_text $label] $crossover \
                    [format %.1f [dict get $figures phase_margin]] $gain_margin \
                    [format %.1f [dict get $figures low]]]
            }
        }
        set lines [list \
            ".. Generated by blocks/clamped_mirror/loop_gain.tcl; do not edit." \
            "" \
            "Clamped mirror loop gain" \
            "========================" \
            "" \
            "The loop is broken at the amplifier's input gate by Middlebrook's double injection, which keeps\
the operating point, on a bench with VDD = $vdd V, 1 uA into IBIAS, VG1 = VG2 = $gate V, VCLAMP and OUT\
at $clamp V, a dc input current into IN and [string trimright $parasitic p] pF from IN to ground."]
        if {$several} {
            lappend lines "" "Where the loop gain crosses unity more than once, the row gives the crossing of\
least phase margin and the number of crossings."
        }
        lappend lines "" [table "Loop gain of the clamped mirror from [frequency_text $first] to [frequency_text $last]" \
            $header $rows 2]
        return [join $lines \n]
    }

    # ------------------------------------------------------------------
    # Command
    # ------------------------------------------------------------------

    proc usage {} {
        error "usage: tclsh blocks/clamped_mirror/loop_gain.tcl \[--output FILE\] \[--folder DIR\]"
    }

    proc main {argv} {
        variable root
        variable corners
        variable currents
        set folder [file join $root build loop_gain]
        set output ""
        if {[llength $argv] % 2} {
            usage
        }
        foreach {option value} $argv {
            switch -- $option {
                --output { set output $value }
                --folder { set folder [file normalize $value] }
                default  { usage }
            }
        }

        set cases {}
        foreach corner $corners {
            compare::corner $corner
            foreach {label current} $currents {
                lappend cases [list $corner $label]
            }
        }
        set text [report [run_all $cases $folder]]
        if {$output eq ""} {
            puts $text
        } else {
            set handle [open $output w]
            puts $handle $text
            close $handle
        }
    }

    # Exit code: 0 when the table is written, 2 when a run or a figure
    # fails
    proc command {argv} {
        if {[lindex $argv 0] eq "--case"} {
            lassign $argv option corner label flag folder
            if {[llength $argv] != 5 || $flag ne "--folder"} {
                puts stderr "loop_gain: ERROR usage: --case CORNER CURRENT --folder DIR"
                return 2
            }
            if {[catch {measure $corner $label $folder} figures]} {
                puts stderr "loop_gain: ERROR $figures"
                return 2
            }
            puts $figures
            return 0
        }
        if {[catch {main $argv} message]} {
            puts stderr "loop_gain: ERROR $message"
            return 2
        }
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [loop_gain::command $argv]
}
