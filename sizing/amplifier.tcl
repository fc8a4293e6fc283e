# ----------------------------------------------------------------------
# amplifier.tcl
# Measured folded cascode of the clamped mirror
# ----------------------------------------------------------------------

namespace eval amplifier {

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable netlist [file join $root blocks clamped_mirror clamped_mirror.spice]

    # ------------------------------------------------------------------
    # Bench
    # ------------------------------------------------------------------

    # Supply, bias fed into IBIAS, step of the sweeps of X, drive of the
    # slew and the least saturation margin of the devices on X
    variable bench {
        supply      3.3
        bias        1e-6
        step        0.01
        drive       0.3
        saturation  0.05
    }

    # Kit mismatch of each device type: delvto A_VT in V um and factuo
    # in fractions um, for one device of area W L
    variable mismatch {
        sg13_hv_nmos {7e-3   0.5e-2}
        sg13_hv_pmos {4.5e-3 0.4e-2}
    }

    # Groups whose operating points are read: the two sides of the fold
    # sources, their boost and the load mirror, which set the offset;
    # the tail and the fold sources with its adaptive parts; and the
    # devices on X, whose saturation bounds its swing
    variable matched {fold_a fold_b boost_a boost_b load_a load_b}
    variable tail    {tail tail_x}
    variable folds   {fold_a fold_b boost_a boost_b}
    variable outputs {load load_b_1_1 cascode casc_p_b_1_1}

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    # A SPICE length with its suffix, in um
    proc micron {text} {
        set scale {f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3}
        if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} [string tolower $text] -> number suffix]} {
            error "amplifier: length '$text' is not a number"
        }
        if {$suffix eq ""} {
            return [expr {$number * 1e6}]
        }
        return [expr {$number * [dict get $scale $suffix]}]
    }

    # Instance name, device type, W and L in um of every device of a
    # group of the folded_cascode subcircuit: its units, or the one
    # device of that name
    proc devices {text group} {
        if {![regexp {\n\.subckt folded_cascode [^\n]*\n(.*)\n\.ends folded_cascode} $text -> body]} {
            error "amplifier: no folded_cascode subcircuit in the netlist"
        }
        set found {}
        foreach line [split $body \n] {
            set pattern "^x(${group}(?:_\\d+_\\d+)?)\\s+(?:\\S+\\s+){4}(sg13_hv_\[np\]mos)\\s+w=(\\S+)\\s+l=(\\S+)"
            if {[regexp $pattern $line -> name model w l]} {
                lappend found [list $name $model [micron $w] [micron $l]]
            }
        }
        if {![llength $found]} {
            error "amplifier: no devices of group '$group' in the folded_cascode"
        }
        return $found
    }

    # Sum of one operating-point quantity over the devices of a group
    proc total {devices quantity} {
        set terms {}
        foreach device $devices {
            lassign $device name model
            lappend terms "@n.xamp.x$name.n$model\[$quantity\]"
        }
        return [join $terms " + "]
    }

    # ------------------------------------------------------------------
    # Deck
    # ------------------------------------------------------------------

    # The folded cascode alone, with X held by vx. At each level of X it
    # prints the output current per volt of differential input at 1 kHz,
    # the current drawn from VDD, the tail and fold currents, the
    # operating points of the matched groups and the saturation margins
    # of the devices on X. Sweeps of X then write the output current
    # with the inputs driven 0.3 V apart either way.
    proc deck {corner clamp levels} {
        variable netlist
        variable bench
        variable matched
        variable tail
        variable folds
        variable outputs
        dict with bench {}
        lassign [compare::corner $corner] section temperature
        set handle [open $netlist]
        set text [read $handle]
        close $handle

        set lines [list \
            "* folded cascode alone" \
            ".lib cornerMOShv.lib $section" \
            ".include $netlist" \
            ".temp $temperature" \
            "vdd vdd 0 $supply" \
            "ibias 0 ibias $bias" \
            "vina ina 0 dc $clamp ac 0.5" \
            "vinb inb 0 dc $clamp ac -0.5" \
            "vx x 0 dc [lindex $levels 0]" \
            "xamp ina inb x ibias vbp vdd 0 folded_cascode" \
            ".control"]

        # operating point and g_m,in at each level
        set k 0
        foreach level $levels {
            set printed [list drawn_$k tail_$k folds_$k]
            set tails [concat {*}[lmap group $tail {devices $text $group}]]
            set sources [concat {*}[lmap group $folds {devices $text $group}]]
            lappend lines \
                "alter vx dc = $level" \
                "op" \
                "let drawn_$k = -i(vdd)" \
                "let tail_$k = [total $tails ids]" \
                "let folds_$k = abs([total $sources ids])"
            foreach group $matched {
                set members [devices $text $group]
                lappend lines \
                    "let ${group}_gm_$k = [total $members gm]" \
                    "let ${group}_current_$k = abs([total $members ids])"
                lappend printed ${group}_gm_$k ${group}_current_$k
            }
            foreach {name instance} $outputs {
                lassign [lindex [devices $text $instance] 0] device model
                lappend lines "let margin_${name}_$k = @n.xamp.x$device.n$model\[vsat\]"
                lappend printed margin_${name}_$k
            }
            lappend lines \
                "print $printed" \
                "ac lin 1 1e3 1e3" \
                "let gain_$k = real(i(vx))" \
                "print gain_$k"
            incr k
        }

        # sweeps of X
        set apart [expr {$drive / 2.0}]
        foreach {name offset} [list source $apart sink [expr {-$apart}]] {
            lappend lines \
                [format "alter vina dc = %.6g" [expr {$clamp + $offset}]] \
                [format "alter vinb dc = %.6g" [expr {$clamp - $offset}]] \
                "dc vx 0 $supply $step" \
                "wrdata $name.txt i(vx)"
        }
        lappend lines ".endc" ".end"
        return [join $lines \n]
    }

    # ------------------------------------------------------------------
    # Reading
    # ------------------------------------------------------------------

    # Levels and values of a curve as wrdata writes it, one pair a line
    proc curve {path} {
        set levels {}
        set values {}
        foreach fields [compare::data_rows $path 2 amplifier] {
            lappend levels [lindex $fields 0]
            lappend values [lindex $fields 1]
        }
        if {[llength $levels] < 3} {
            error "amplifier: curve $path holds fewer than three points"
        }
        return [list $levels $values]
    }

    # Index of the level nearest a voltage; the levels must rise
    proc nearest {levels voltage} {
        if {[llength $levels] < 3} {
            error "amplifier: a curve needs three levels or more"
        }
        for {set i 1} {$i < [llength $levels]} {incr i} {
            if {[lindex $levels $i] <= [lindex $levels [expr {$i - 1}]]} {
                error "amplifier: the levels of a curve must rise"
            }
        }
        if {$voltage < [lindex $levels 0] || $voltage > [lindex $levels end]} {
            error "amplifier: level $voltage V lies outside the curve"
        }
        set best 0
        for {set i 1} {$i < [llength $levels]} {incr i} {
            if {abs([lindex $levels $i] - $voltage) < abs([lindex $levels $best] - $voltage)} {
                set best $i
            }
        }
        return $best
    }

    # ------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------

    # The slew current: the smaller of the current sourced and sunk
    proc slew {source sink} {
        foreach value [list $source $sink] {
            if {![compare::number $value] || !($value > 0)} {
                error "amplifier: slew current '$value' is not a positive number"
            }
        }
        return [expr {min($source, $sink)}]
    }

    # Three sigma of the input-referred offset of the matched groups. Each
    # group is {type gm current area in um2} and adds (gm A_VT)^2 / area +
    # (I A_beta)^2 / area; both sides of each pair are listed.
    proc offset {groups gain} {
        variable mismatch
        if {!([compare::number $gain] && $gain > 0)} {
            error "amplifier: g_m,in '$gain' is not a positive number"
        }
        set sum 0.0
        foreach group $groups {
            lassign $group model gm current area
            if {![dict exists $mismatch $model]} {
                error "amplifier: no mismatch of device type '$model'"
            }
            if {!($area > 0)} {
                error "amplifier: area '$area' of a group is not positive"
            }
            lassign [dict get $mismatch $model] threshold factor
            set sum [expr {$sum + ($gm * $threshold) ** 2 / $area + ($current * $factor) ** 2 / $area}]
        }
        return [expr {3.0 * sqrt($sum) / $gain}]
    }

    # ------------------------------------------------------------------
    # One corner
    # ------------------------------------------------------------------

    # Figures of the folded cascode at one corner, with X at the gates
    # that MS needs at I_floor, at the top step and at the top of the
    # supply row (Iin of 10 uA). The tail, the fold sources and the slew
    # are read at the top step's gate, where the adaptive bias is at its
    # top-step value, and the current drawn at the supply row's gate.
    proc measure {corner folder clamp measured} {
        variable netlist
        variable bench
        variable matched
        variable outputs
        set here [file join $folder $corner amplifier]
        set gates [list [dict get $measured floor_gate] [dict get $measured top_gate]]
        set output [compare::run $here [deck $corner $clamp [concat $gates [dict get $measured supply_gate]]]]
        set handle [open $netlist]
        set text [read $handle]
        close $handle

        # g_m,in, offset and margins at each level of the loop
        set gains {}
        set offsets {}
        set margins {}
        for {set k 0} {$k < 2} {incr k} {
            set gain [compare::figure $output gain_$k]
            lappend gains $gain
            set groups {}
            foreach group $matched {
                set area 0.0
                foreach device [devices $text $group] {
                    lassign $device name model w l
                    set area [expr {$area + $w * $l}]
                }
                lappend groups [list $model [compare::figure $output ${group}_gm_$k] \
                    [compare::figure $output ${group}_current_$k] $area]
            }
            lappend offsets [offset $groups $gain]
            foreach {name instance} $outputs {
                dict lappend margins $name [compare::figure $output margin_${name}_$k]
            }
        }
        set drawn [compare::figure $output drawn_2]
        set tail [compare::figure $output tail_1]
        set folds [compare::figure $output folds_1]

        # slew at the top step's gate
        lassign [curve [file join $here source.txt]] levels sourced
        lassign [curve [file join $here sink.txt]] others sunk
        if {$levels ne $others} {
            error "amplifier: the two slew curves have different levels"
        }
        set index [nearest $levels [dict get $measured top_gate]]
        set source [lindex $sourced $index]
        set sink [expr {-[lindex $sunk $index]}]

        return [dict create \
            gains $gains gm_in [::tcl::mathfunc::min {*}$gains] drawn $drawn tail $tail folds $folds \
            offset [::tcl::mathfunc::max {*}$offsets] \
            margin_load [::tcl::mathfunc::min {*}[dict get $margins load]] \
            margin_cascode [::tcl::mathfunc::min {*}[dict get $margins cascode]] \
            gate_low [::tcl::mathfunc::min {*}$gates] gate_high [::tcl::mathfunc::max {*}$gates] \
            source $source sink $sink slew_current [slew $source $sink]]
    }

    # The sizing figures of one corner with the measured amplifier. The
    # first stage's bias grows with MS's current, so the lowest-current
    # damping takes g_m,in at I_floor's gate and the top damping takes it
    # at the top step's gate; the damping and overshoot over the step row
    # are the worse of the two. The supply adds I_floor and IBIAS to the
    # current drawn at the top of the supply row.
    proc table {corner measured figures} {
        variable bench
        set current [dict get $figures slew_current]
        lassign [dict get $figures gains] floor_gain top_gain
        set low [mirror::evaluate $corner [dict replace $measured gm_input $floor_gain slew_current $current]]
        set high [mirror::evaluate $corner [dict replace $measured gm_input $top_gain slew_current $current]]
        set result $low
        dict set result zeta_top [dict get $high zeta_top]
        foreach {name pick} {worst min highest max} {
            dict set result $name [::tcl::mathfunc::$pick [dict get $low $name] [dict get $high $name]]
        }
        dict set result gm_input [dict get $figures gm_in]
        dict set result slew_current $current
        dict set result supply [expr {[dict get $figures drawn] + $mirror::plan(floor) + [dict get $bench bias]}]
        return $result
    }

    # Names of the amplifier's own targets that the figures miss: the
    # devices on X must stay saturated at both gates MS needs, and the
    # offset must stay within its budget
    proc misses {figures budget} {
        variable bench
        set missed {}
        foreach name {margin_load margin_cascode offset} {
            if {![dict exists $figures $name]} {
                error "no figure '$name' of the amplifier to judge"
            }
            if {![compare::number [dict get $figures $name]]} {
                error "figure '$name' of the amplifier is '[dict get $figures $name]', not a number"
            }
        }
        if {![compare::number $budget]} {
            error "offset budget '$budget' is not a number"
        }
        foreach name {margin_load margin_cascode} {
            if {[dict get $figures $name] < [dict get $bench saturation]} {
                lappend missed $name
            }
        }
        if {[dict get $figures offset] > $budget} {
            lappend missed offset
        }
        return $missed
    }
}
