# ----------------------------------------------------------------------
# loop_gain.tcl
# Loop gain of the clamped mirror by double injection
# ----------------------------------------------------------------------

# Called as: tclsh blocks/clamped_mirror/loop_gain.tcl [--output FILE] [--folder DIR],
# with --bench as the command of signoff's bench "loop", or with --study
# on a flat netlist with some of its capacitance scaled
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

    # Kit transistors, each with its gate as second terminal, and the
    # block's ports
    variable transistors {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable ports       {IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS}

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
    # Cut of a netlist
    # ------------------------------------------------------------------

    # Lines of a SPICE text with continuation lines joined and comments
    # and blank lines dropped
    proc logical_lines {text} {
        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            if {[string index $line 0] eq "+"} {
                if {[llength $lines] == 0} {
                    error "loop_gain: a continuation line '$line' opens the netlist"
                }
                lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
                continue
            }
            lappend lines $line
        }
        return $lines
    }

    # Name, nodes and model of an instance line; parameters are the
    # words with an equals sign, and the model is the last word before
    # them
    proc instance {line} {
        set words [regexp -all -inline {\S+} $line]
        set plain [lmap word $words {expr {[string first = $word] < 0 ? $word : [continue]}}]
        if {[llength $plain] < 3} {
            error "loop_gain: garbled instance '$line'"
        }
        return [list [lindex $plain 0] [lrange $plain 1 end-1] [lindex $plain end]]
    }

    # Subcircuits of a text: name (lower case) to ports and body lines
    proc subcircuits {text} {
        set found {}
        set name ""
        foreach line [logical_lines $text] {
            set words [regexp -all -inline {\S+} $line]
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".subckt"} {
                if {$name ne ""} {
                    error "loop_gain: subcircuit [lindex $words 1] opens inside $name"
                }
                if {[llength $words] < 2} {
                    error "loop_gain: garbled line '$line'"
                }
                set name [string tolower [lindex $words 1]]
                if {[dict exists $found $name]} {
                    error "loop_gain: subcircuit $name is defined twice"
                }
                set ports [lmap word [lrange $words 2 end] {
                    expr {[string first = $word] < 0 ? $word : [break]}
                }]
                set body {}
            } elseif {$keyword eq ".ends"} {
                if {$name eq ""} {
                    error "loop_gain: .ends outside a subcircuit"
                }
                dict set found $name [list $ports $body]
                set name ""
            } elseif {$name ne ""} {
                lappend body $line
            }
        }
        if {$name ne ""} {
            error "loop_gain: subcircuit $name has no .ends"
        }
        return $found
    }

    # Kit transistors below a subcircuit whose gate lies on a given port
    # of it, through every level of the hierarchy
    proc gate_count {definitions top net} {
        variable transistors
        if {![dict exists $definitions $top]} {
            error "loop_gain: no subcircuit $top in the netlist"
        }
        set count 0
        foreach line [lindex [dict get $definitions $top] 1] {
            if {[string tolower [string index $line 0]] ne "x"} {
                continue
            }
            lassign [instance $line] name nodes model
            set model [string tolower $model]
            if {$model in $transistors} {
                if {[llength $nodes] != 4} {
                    error "loop_gain: transistor $name has [llength $nodes] terminals, not 4"
                }
                if {[string equal -nocase [lindex $nodes 1] $net]} {
                    incr count
                }
            } elseif {[dict exists $definitions $model]} {
                set ports [lindex [dict get $definitions $model] 0]
                if {[llength $ports] != [llength $nodes]} {
                    error "loop_gain: instance $name of $model has [llength $nodes] nodes for [llength $ports] ports"
                }
                foreach port $ports node $nodes {
                    if {[string equal -nocase $node $net]} {
                        incr count [gate_count $definitions $model $port]
                    }
                }
            }
        }
        return $count
    }

    # Kit transistors of the schematic whose gate lies on IN
    proc schematic_inputs {} {
        return [gate_count [subcircuits [schematic_text]] clamped_mirror IN]
    }

    # Whether the block's subcircuit holds an instance of another
    # subcircuit of the same text
    proc hierarchical {definitions} {
        if {![dict exists $definitions clamped_mirror]} {
            error "loop_gain: no subcircuit clamped_mirror in the netlist"
        }
        foreach line [lindex [dict get $definitions clamped_mirror] 1] {
            if {[string tolower [string index $line 0]] eq "x"
                    && [dict exists $definitions [string tolower [lindex [instance $line] 2]]]} {
                return 1
            }
        }
        return 0
    }

    # The flat block's text with the gates of every kit transistor on IN
    # moved to a new port INX of a top subcircuit clamped_mirror_loop,
    # every other line as it was. The number of transistors moved must
    # equal count. Returns the text, the names of the moved transistors
    # and the clamp offset expression.
    proc cut {text count} {
        variable transistors
        variable ports
        set definitions [subcircuits $text]
        if {[hierarchical $definitions]} {
            error "loop_gain: the block's netlist is not flat"
        }
        set found [lindex [dict get $definitions clamped_mirror] 0]
        if {[string toupper $found] ne $ports} {
            error "loop_gain: the block's ports are '$found', not '$ports'"
        }

        set lines {}
        set moved {}
        set others {}
        set inside 0
        foreach line [logical_lines $text] {
            set words [regexp -all -inline {\S+} $line]
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".subckt" && [string tolower [lindex $words 1]] eq "clamped_mirror"} {
                set inside 1
                lappend lines ".subckt clamped_mirror_loop $found INX"
                continue
            }
            if {$inside && $keyword eq ".ends"} {
                set inside 0
                lappend lines ".ends clamped_mirror_loop"
                continue
            }
            if {$inside && [lsearch -nocase -exact $words INX] >= 0} {
                error "loop_gain: the netlist already holds a net INX, in '$line'"
            }
            if {!$inside || [string tolower [string index $line 0]] ne "x"} {
                lappend lines $line
                continue
            }
            lassign [instance $line] name nodes model
            if {[string tolower $model] ni $transistors} {
                lappend lines $line
                continue
            }
            if {[llength $nodes] != 4} {
                error "loop_gain: transistor $name has [llength $nodes] terminals, not 4"
            }
            lassign $nodes drain gate source
            set device [list $name $drain $source [string tolower $model]]
            if {[string equal -nocase $gate IN]} {
                lappend moved $device
                lset words 2 INX
                set line [join $words " "]
            } elseif {[string equal -nocase $gate VCLAMP]} {
                lappend others $device
            }
            lappend lines $line
        }

        if {[llength $moved] == 0} {
            error "loop_gain: no transistor of the netlist has its gate on IN"
        }
        if {[llength $moved] != $count} {
            error "loop_gain: the cut moves [llength $moved] gates from IN, the schematic has $count"
        }
        return [list [join $lines \n] [lmap device $moved {lindex $device 0}] \
            [flat_offset $moved $others]]
    }

    # Clamp offset from the gate-source voltages of two input
    # transistors, one on INX and one on VCLAMP, that share a channel
    # terminal (the tail). The extraction may turn a finger round, but
    # the kit's PSP model reports vgs from the lower of the two channel
    # terminals, whichever is named source, so no turned finger needs
    # a correction.
    proc flat_offset {moved others} {
        foreach a $moved {
            lassign $a a_name a_drain a_source a_model
            foreach b $others {
                lassign $b b_name b_drain b_source b_model
                foreach net [list $a_source $a_drain] {
                    if {[string equal -nocase $net $b_source] || [string equal -nocase $net $b_drain]} {
                        set first  "@n.xdut.[string tolower $a_name].n$a_model"
                        set second "@n.xdut.[string tolower $b_name].n$b_model"
                        return "($first\[vgs\] - $second\[vgs\]) * 1000"
                    }
                }
            }
        }
        error "loop_gain: no transistor on VCLAMP shares a channel terminal with one on IN"
    }

    # The loop of a netlist as the deck needs it: its text with the top
    # subcircuit clamped_mirror_loop, the transistors whose gates sit on
    # INX, and the clamp offset expression. A hierarchical netlist is
    # broken at the amplifier's instance, a flat one at the gates.
    proc loop_netlist {text} {
        variable input_a
        variable input_b
        if {[hierarchical [subcircuits $text]]} {
            set broken [variant $text]
            set count [gate_count [subcircuits $broken] clamped_mirror_loop INX]
            if {$count != [schematic_inputs]} {
                error "loop_gain: the break moves $count gates from IN, the schematic has [schematic_inputs]"
            }
            return [dict create text $broken inputs $count \
                offset "(@$input_a\[vgs\] - @$input_b\[vgs\]) * 1000"]
        }
        lassign [cut $text [schematic_inputs]] broken moved offset
        return [dict create text $broken inputs [llength $moved] offset $offset]
    }

    # ------------------------------------------------------------------
    # Deck
    # ------------------------------------------------------------------

    # Deck of one corner and current with the script's own model lines
    proc deck {corner label text} {
        variable capacitors
        lassign [compare::corner $corner] section temperature
        set models [list \
            ".lib cornerMOShv.lib $section" \
            ".lib cornerCAP.lib [dict get $capacitors $section]" \
            ".temp $temperature"]
        return [loop_deck "$corner, iin = $label" $models [loop_netlist $text] $label]
    }

    # Deck of one current around a loop from loop_netlist, after the
    # given lines of models and temperature. A single operating point at
    # 10 pA can settle on a false state. The input current is first
    # swept on a log scale from 1 uA to its value, as in
    # benches/clamped_mirror/dc.sp, but ngspice solves the operating
    # point of the op and of each AC run anew, so every analysis prints
    # the clamp offset of the state it used. The AC runs read it from
    # the gate-source voltages of the input pair, which hold their
    # operating point after the run.
    proc loop_deck {title models loop label} {
        variable clamp
        variable gate
        variable vdd
        variable bias
        variable parasitic
        set current [number $label]
        set offset [dict get $loop offset]
        set lines [list \
            "* clamped mirror loop gain, $title" \
            {*}$models \
            [dict get $loop text] \
            "" \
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
        set turns [crossings $phases -180.0]
        foreach place $turns {
            set margin [expr {-[interpolate $magnitudes $place]}]
            if {$gain_margin eq "none" || $margin < $gain_margin} {
                set gain_margin $margin
            }
        }
        return [dict create crossover [lindex $worst 0] phase_margin [lindex $worst 1] \
            crossings [llength $unity] gain_margin $gain_margin phase_crossings [llength $turns] \
            low [lindex $magnitudes 0]]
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
        return [measure_deck [deck $corner $label [schematic_text]] $label $folder]
    }

    proc measure_deck {deck label folder} {
        variable offset_limit
        set output [compare::run $folder $deck]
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
    # Bench of signoff sim
    # ------------------------------------------------------------------

    # Figures of one current as printed lines, each name ending in the
    # current's label. A gain margin is printed only where the phase
    # crosses -180 degrees.
    proc figure_lines {label figures} {
        set lines [list \
            [format "crossover_mhz_%s = %.5f" $label [expr {[dict get $figures crossover] / 1e6}]] \
            [format "phase_margin_deg_%s = %.3f" $label [dict get $figures phase_margin]] \
            [format "unity_crossings_%s = %d" $label [dict get $figures crossings]] \
            [format "phase_crossings_%s = %d" $label [dict get $figures phase_crossings]]]
        if {[dict get $figures gain_margin] ne "none"} {
            lappend lines [format "gain_margin_db_%s = %.3f" $label [dict get $figures gain_margin]]
        }
        lappend lines [format "low_gain_db_%s = %.3f" $label [dict get $figures low]]
        foreach name {sweep_offset_mv op_offset_mv voltage_offset_mv current_offset_mv} {
            lappend lines [format "%s_%s = %.6f" $name $label [dict get $figures $name]]
        }
        return $lines
    }

    # Least value of a figure over the currents of a run, with its
    # label; figures of "none" are passed over, and an empty result
    # means none had a value
    proc least {results name} {
        set found {}
        dict for {label figures} $results {
            set value [dict get $figures $name]
            if {$value eq "none"} {
                continue
            }
            if {$found eq "" || $value < [lindex $found 1]} {
                set found [list $label $value]
            }
        }
        return $found
    }

    # Every current on the netlist that signoff hands over, one after
    # another, each in a folder of its own. signoff runs the corners side
    # by side. Returns the printed lines and the failures.
    proc bench {folder header netlist corner} {
        variable currents
        foreach path [list $header $netlist] {
            if {![file isfile $path] || ![file readable $path]} {
                error "loop_gain: no readable file $path"
            }
        }
        set handle [open $netlist]
        set text [read $handle]
        close $handle
        set loop [loop_netlist $text]

        set lines [list "cut_devices = [dict get $loop inputs]"]
        set results {}
        set failures {}
        foreach {label current} $currents {
            set deck [loop_deck "$corner, iin = $label" [list ".include $header"] $loop $label]
            if {[catch {measure_deck $deck $label [file join $folder $label]} figures]} {
                lappend failures "$label: $figures"
                continue
            }
            dict set results $label $figures
            lappend lines {*}[figure_lines $label $figures]
        }

        if {[dict size $results]} {
            lappend lines [format "least_phase_margin_deg = %.3f" [lindex [least $results phase_margin] 1]]
            set gain [least $results gain_margin]
            if {$gain ne ""} {
                lappend lines [format "least_gain_margin_db = %.3f" [lindex $gain 1]]
            }
        }
        return [list $lines $failures]
    }

    # Command of the bench: the files and folder from signoff's
    # variables, every figure printed, and exit code 2 when a run fails
    proc bench_command {} {
        variable vdd
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                puts stderr "loop_gain: ERROR $name is not set; the bench runs under signoff sim"
                return 2
            }
        }
        if {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) != $vdd} {
            puts stderr "loop_gain: ERROR the bench runs at VDD = $vdd V, not $::env(SIGNOFF_VDD) V"
            return 2
        }
        set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "signoff"}]
        if {[catch {bench $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $corner} result]} {
            puts stderr "loop_gain: ERROR $result"
            return 2
        }
        lassign $result lines failures
        foreach line $lines {
            puts $line
        }
        if {[llength $failures]} {
            puts stderr "loop_gain: ERROR failed runs:\n[join $failures \n]"
            return 2
        }
        return 0
    }

    # ------------------------------------------------------------------
    # Study of the extracted capacitance
    # ------------------------------------------------------------------

    # The text with every capacitor on one of the nets scaled by a
    # factor ("*" takes every capacitor). A capacitor between two of the
    # nets is scaled once. A garbled capacitor, or nets that no
    # capacitor touches, is an error.
    proc scale_capacitors {text nets factor} {
        if {![string is double -strict $factor] || $factor < 0} {
            error "loop_gain: the factor '$factor' is not a number of zero or more"
        }
        set lines {}
        set scaled 0
        foreach line [logical_lines $text] {
            if {[string tolower [string index $line 0]] ne "c"} {
                lappend lines $line
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 4 || ![compare::number [lindex $words 3]]} {
                error "loop_gain: garbled capacitor '$line'"
            }
            lassign $words name first second value
            if {$nets eq "*" || [lsearch -nocase -exact $nets $first] >= 0
                    || [lsearch -nocase -exact $nets $second] >= 0} {
                set value [expr {$factor * $value}]
                incr scaled
            }
            lappend lines "$name $first $second $value"
        }
        if {$scaled == 0} {
            error "loop_gain: no capacitor lies on [join $nets {, }]"
        }
        return [join $lines \n]
    }

    # Corner, current, netlist, scalings and folder of a study's words
    proc study_options {words} {
        set usage "usage: --study CORNER CURRENT NETLIST \[--scale NETS FACTOR\]... --folder DIR"
        lassign $words corner label path
        set rest [lrange $words 3 end]
        set scalings {}
        set folder ""
        while {[llength $rest]} {
            set flag [lindex $rest 0]
            if {$flag eq "--scale" && [llength $rest] >= 3} {
                lappend scalings [lindex $rest 1] [lindex $rest 2]
                set rest [lrange $rest 3 end]
            } elseif {$flag eq "--folder" && [llength $rest] >= 2} {
                set folder [lindex $rest 1]
                set rest [lrange $rest 2 end]
            } else {
                error $usage
            }
        }
        if {$path eq "" || $folder eq ""} {
            error $usage
        }
        return [list $corner $label $path $scalings [file normalize $folder]]
    }

    # Figures of one corner and current on a netlist with some of its
    # capacitance scaled; each scaling is a list of nets and a factor
    proc study {corner label path scalings folder} {
        if {![file isfile $path] || ![file readable $path]} {
            error "loop_gain: no readable file $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach {nets factor} $scalings {
            set text [scale_capacitors $text [split $nets ,] $factor]
        }
        return [measure_deck [deck $corner $label $text] $label $folder]
    }

    # ------------------------------------------------------------------
    # Command
    # ------------------------------------------------------------------

    proc usage {} {
        error "usage: tclsh blocks/clamped_mirror/loop_gain.tcl \[--output FILE\] \[--folder DIR\] | --bench | --study ..."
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
        if {$argv eq "--bench"} {
            return [bench_command]
        }
        if {[lindex $argv 0] eq "--study"} {
            if {[catch {study_options [lrange $argv 1 end]} options]} {
                puts stderr "loop_gain: ERROR $options"
                return 2
            }
            lassign $options corner label path scalings folder
            if {[catch {study $corner $label $path $scalings $folder} figures]} {
                puts stderr "loop_gain: ERROR $figures"
                return 2
            }
            puts [join [figure_lines $label $figures] \n]
            return 0
        }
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
