# ----------------------------------------------------------------------
# mirror.tcl
# Sizing of the clamped mirror over the binding corners
# ----------------------------------------------------------------------

# Called as: tclsh sizing/mirror.tcl [--folder DIR] [--set NAME=VALUE ...]
source [file join [file dirname [info script]] paper.tcl]
source [file join [file dirname [info script]] compare.tcl]
source [file join [file dirname [info script]] amplifier.tcl]

namespace eval mirror {

    # ------------------------------------------------------------------
    # Plan values
    # ------------------------------------------------------------------

    variable plan
    array set plan {
        cp            1e-12
        ca            3.0e-12
        cc            0.50e-12
        wiring        0.1e-12
        floor         5e-6
        tail          2e-6
        adaptive      0.0583
        gain          1000
        src_least     0.3
        saturation    0.2
        top           20e-6
        supply_top    10e-6
        clamp_guess   2.35
        settle_low    10e-9
        damping_least 0.75
        overshoot_most 0.028
        settle_most   50e-6
        mismatch_most 0.02
        slew_least    2.0
        mismatch_scale 1.2
        offset_mean   1e-3
        offset_random 4e-3
        supply_limit  20e-6
    }

    # Sink device MS, six 10/1 fingers
    variable sink {w=60u l=1u ng=6}

    # Step row of the overshoot limit: Ic, stepping to 2 Ic
    variable steps {
        10e-12 21.5e-12 46.4e-12 100e-12 215e-12 464e-12 1e-9 2.15e-9 4.64e-9
        10e-9 21.5e-9 46.4e-9 100e-9 215e-9 464e-9 1e-6 2.15e-6 4.64e-6 10e-6
    }

    # Supply branches of the plan at 27 C and at 125 C, the folded
    # cascode with its fold boost at Iin of 10 uA; I_floor is the plan
    # value above
    variable supply {
        reference      1.0e-6   1.0e-6
        folded_cascode 7.75e-6  7.75e-6
        cascode_bias   2.0e-6   2.0e-6
        floor          0        0
    }

    # Capacitor corners: wcs is 10 % high, bcs 10 % low
    variable capacitors {tt 1.0 ss_cold 1.1 ss_hot 1.1 ff_cold 0.9 ff_hot 0.9}

    variable root [file normalize [file join [file dirname [info script]] ..]]

    # ------------------------------------------------------------------
    # Decks
    # ------------------------------------------------------------------

    proc header {corner title} {
        variable root
        lassign [compare::corner $corner] section temperature
        return [join [list "* $title" \
            ".lib cornerMOShv.lib $section" \
            ".include [file join $root blocks clamped_mirror clamped_mirror.spice]" \
            ".temp $temperature"] \n]
    }

    # Least VG1 that carries the top current with SRC at its least level;
    # M1 and M2 both carry it, as at unity gain.
    proc gate_deck {corner} {
        variable plan
        return [join [list [header $corner "gate voltage at the top current"] \
            "vg g 0 2.5" \
            "vd d 0 $plan(clamp_guess)" \
            "vs s 0 $plan(src_least)" \
            "xpair d d g g s 0 mirror_pair" \
            ".control" \
            "dc vg 1.0 3.3 0.0005" \
            "let total = -i(vd)" \
            "meas dc gate when total=[expr {2 * $plan(top)}] rise=1" \
            ".endc" ".end"] \n]
    }

    # SRC level, source conductance and capacitance of M1 and M2 together
    # at each current of one device
    proc pair_deck {corner gate currents} {
        variable plan
        set lines [list [header $corner "pair at SRC"] \
            "vg g 0 $gate" \
            "vd d 0 $plan(clamp_guess)" \
            "vs s 0 dc 0 ac 1" \
            "xpair d d g g s 0 mirror_pair" \
            ".control"]
        set k 0
        foreach current $currents {
            set level [expr {log10(2 * $current)}]
            lappend lines \
                "dc vs 0 2.6 0.001" \
                "let level = log10(abs(-i(vd)) + 1e-30)" \
                "meas dc source_$k when level=$level fall=1" \
                "alter vs dc = \$&source_$k" \
                "ac lin 1 1e3 1e3" \
                "let y = -i(vs)" \
                "let conductance_$k = real(y)" \
                "let capacitance_$k = imag(y) / (2 * pi * 1e3)" \
                "print conductance_$k capacitance_$k"
            incr k
        }
        lappend lines ".endc" ".end"
        return [join $lines \n]
    }

    # Gate transconductance of one device of the pair at a current
    proc unit_deck {corner gate current} {
        variable plan
        return [join [list [header $corner "gate transconductance of M1"] \
            "vg g 0 dc $gate ac 0" \
            "vd d 0 $plan(clamp_guess)" \
            "vs s 0 dc 0" \
            "xpair d d2 g 0 s 0 mirror_pair" \
            "vd2 d2 0 $plan(clamp_guess)" \
            ".control" \
            "dc vs 0 2.6 0.001" \
            "let level = log10(abs(-i(vd)) + 1e-30)" \
            "meas dc source when level=[expr {log10($current)}] fall=1" \
            "alter vs dc = \$&source" \
            "alter vg ac = 1" \
            "ac lin 1 1e3 1e3" \
            "let gate_transconductance = real(-i(vd))" \
            "print gate_transconductance" \
            ".endc" ".end"] \n]
    }

    # Transconductance and drain capacitance of MS at each current and
    # drain level
    proc sink_deck {corner points} {
        variable sink
        set lines [list [header $corner "sink device MS"] \
            "vg g 0 dc 1 ac 0" \
            "vd d 0 dc 1 ac 0" \
            "xsink d g 0 0 sg13_hv_nmos $sink" \
            ".control"]
        set k 0
        foreach {current drain} $points {
            lappend lines \
                "alter vd dc = $drain" \
                "alter vd ac = 0" \
                "alter vg ac = 0" \
                "dc vg 0 3.3 0.0005" \
                "let drawn = -i(vd)" \
                "let level = log10(abs(drawn) + 1e-30)" \
                "meas dc gate_$k when level=[expr {log10($current)}] rise=1" \
                "alter vg dc = \$&gate_$k" \
                "alter vg ac = 1" \
                "ac lin 1 1e3 1e3" \
                "let transconductance_$k = real(-i(vd))" \
                "print transconductance_$k" \
                "alter vg ac = 0" \
                "alter vd ac = 1" \
                "ac lin 1 1e3 1e3" \
                "let output_$k = real(-i(vd))" \
                "let drain_capacitance_$k = imag(-i(vd)) / (2 * pi * 1e3)" \
                "print output_$k drain_capacitance_$k"
            incr k
        }
        lappend lines ".endc" ".end"
        return [join $lines \n]
    }

    # Transconductance of one half of the input pair at half the tail
    proc input_deck {corner} {
        variable plan
        return [join [list [header $corner "input pair"] \
            "vga ga 0 dc $plan(clamp_guess) ac 1" \
            "vgb gb 0 $plan(clamp_guess)" \
            "vda da 0 3.0" \
            "vdb db 0 3.0" \
            "vs s 0 dc 1" \
            "xpair da db ga gb s 0 amp_input" \
            ".control" \
            "dc vs 0 2.3 0.0005" \
            "let total = -(i(vda) + i(vdb))" \
            "meas dc source when total=$plan(tail) fall=1" \
            "alter vs dc = \$&source" \
            "ac lin 1 1e3 1e3" \
            "let input_transconductance = real(-i(vda))" \
            "print input_transconductance" \
            ".endc" ".end"] \n]
    }

    # ------------------------------------------------------------------
    # Roots of a cubic
    # ------------------------------------------------------------------

    # Roots of a3 s^3 + a2 s^2 + a1 s + a0 as {real imaginary ...}. The
    # variable is scaled so that the constant term is one, a real root is
    # found by bisection inside the Cauchy bound, and the quadratic left
    # over is solved directly; a root that does not satisfy the cubic
    # raises an error.
    proc cubic {a3 a2 a1 a0} {
        if {$a3 == 0} {
            return [paper::roots $a2 $a1 $a0]
        }
        if {$a0 == 0} {
            return [concat [list 0.0 0.0] [paper::roots $a3 $a2 $a1]]
        }
        set k  [expr {pow(abs(double($a0) / $a3), 1.0 / 3.0)}]
        set q2 [expr {double($a2) / $a3 / $k}]
        set q1 [expr {double($a1) / $a3 / ($k * $k)}]
        set q0 [expr {double($a0) / $a3 / ($k * $k * $k)}]
        set bound [expr {1.0 + max(abs($q2), abs($q1), abs($q0))}]
        set low  [expr {-$bound}]
        set high $bound
        for {set i 0} {$i < 200 && $high - $low > 1e-15 * $bound} {incr i} {
            set x [expr {($low + $high) / 2.0}]
            if {(($x + $q2) * $x + $q1) * $x + $q0 < 0} {
                set low $x
            } else {
                set high $x
            }
        }
        set x [expr {($low + $high) / 2.0}]
        set b [expr {$q2 + $x}]
        set c [expr {$q1 + $b * $x}]
        set roots [concat [list $x 0.0] [paper::roots 1.0 $b $c]]

        # back to the unscaled variable, with a check of each root
        set scaled {}
        set size [expr {1.0 + abs($q2) + abs($q1) + abs($q0)}]
        foreach {real imaginary} $roots {
            set zr $real
            set zi $imaginary
            set vr [expr {$zr + $q2}]
            set vi $zi
            foreach coefficient [list $q1 $q0] {
                set tr [expr {$vr * $zr - $vi * $zi + $coefficient}]
                set vi [expr {$vr * $zi + $vi * $zr}]
                set vr $tr
            }
            set magnitude [expr {max(1.0, hypot($zr, $zi))}]
            if {hypot($vr, $vi) > 1e-9 * $size * pow($magnitude, 3)} {
                error "mirror::cubic: root $zr $zi misses the cubic $a3 $a2 $a1 $a0"
            }
            lappend scaled [expr {$real * $k}] [expr {$imaginary * $k}]
        }
        return $scaled
    }

    # Least damping over the complex pairs, 1.0 when every root is real
    proc least_damping {roots} {
        set least 1.0
        foreach {real imaginary} $roots {
            if {$imaginary == 0} continue
            set magnitude [expr {hypot($real, $imaginary)}]
            set least [expr {min($least, -$real / $magnitude)}]
        }
        return $least
    }

    # Overshoot of the unit step response of k / ((s - r1)(s - r2)(s - r3))
    # with k = -r1 r2 r3, as a fraction of the step, from the residues of
    # its three poles sampled on a logarithmic grid of count points.
    proc overshoot {roots {count 4000}} {
        set poles {}
        foreach {real imaginary} $roots {
            lappend poles [list [expr {double($real)}] [expr {double($imaginary)}]]
        }
        if {[llength $poles] != 3} {
            error "mirror::overshoot: need three poles, have [llength $poles]"
        }
        foreach pole $poles {
            if {[lindex $pole 0] >= 0} {
                error "mirror::overshoot: pole $pole is not in the left half-plane"
            }
        }

        # k = -r1 r2 r3, real for a real polynomial
        lassign [cmul {*}[lindex $poles 0] {*}[lindex $poles 1]] pr pi
        lassign [cmul $pr $pi {*}[lindex $poles 2]] kr ki
        set k [expr {-$kr}]

        # residue of pole i: k / (r_i prod (r_i - r_j))
        set residues {}
        for {set i 0} {$i < 3} {incr i} {
            lassign [lindex $poles $i] ri ii
            set dr $ri
            set di $ii
            for {set j 0} {$j < 3} {incr j} {
                if {$j == $i} continue
                lassign [lindex $poles $j] rj ij
                lassign [cmul $dr $di [expr {$ri - $rj}] [expr {$ii - $ij}]] dr di
            }
            set size [expr {$dr * $dr + $di * $di}]
            if {$size == 0} {
                error "mirror::overshoot: repeated poles"
            }
            lappend residues [list [expr {$k * $dr / $size}] [expr {-$k * $di / $size}]]
        }

        # sample from a tenth of the fastest to forty of the slowest
        set fastest 0.0
        set slowest inf
        foreach pole $poles {
            set rate [expr {hypot([lindex $pole 0], [lindex $pole 1])}]
            set fastest [expr {max($fastest, $rate)}]
            set slowest [expr {min($slowest, -[lindex $pole 0])}]
        }
        set start [expr {0.1 / $fastest}]
        set stop  [expr {40.0 / $slowest}]
        set ratio [expr {pow($stop / $start, 1.0 / ($count - 1))}]
        set highest 0.0
        set t $start
        for {set n 0} {$n < $count} {incr n} {
            set y 1.0
            for {set i 0} {$i < 3} {incr i} {
                lassign [lindex $poles $i] ri ii
                lassign [lindex $residues $i] ar ai
                set magnitude [expr {exp($ri * $t)}]
                set y [expr {$y + $magnitude * ($ar * cos($ii * $t) - $ai * sin($ii * $t))}]
            }
            set highest [expr {max($highest, $y - 1.0)}]
            set t [expr {$t * $ratio}]
        }
        return $highest
    }

    proc cmul {ar ai br bi} {
        return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
    }

    # ------------------------------------------------------------------
    # Loop model
    # ------------------------------------------------------------------

    # The amplifier drives SRC as w_a / (s (1 + s / p2)), and IN sees cp
    # and C_A, so (cp + ca) s^2 (1 + s/p2) + (gms + ca s) w_a = 0.
    proc loop_roots {cp ca gms wa p2} {
        return [cubic [expr {($cp + $ca) / $p2}] [expr {$cp + $ca}] [expr {$ca * $wa}] [expr {$gms * $wa}]]
    }

    # The two limits of the plan: the top step and the lowest currents
    proc top_damping {wa ca cp gms} {
        return [expr {sqrt($wa * $ca * $ca / (4.0 * $gms * ($ca + $cp)))}]
    }

    proc low_damping {wa ca cp p2} {
        set crossover [expr {$wa * $ca / ($ca + $cp)}]
        return [expr {sqrt($p2 / (4.0 * $crossover))}]
    }

    # 1 % settling of a step from Ic to 2 Ic in weak inversion, where the
    # response follows the first-order law of the low-current analysis
    # with tau = (ca + cp / Av) nUT / 2Ic.
    proc settling {ca cp gain nut final} {
        set tau [expr {($ca + $cp / $gain) * $nut / $final}]
        return [paper::delay $tau 0.0 0.5 [expr {1.0 - 0.01 * 0.5}]]
    }

    # Three sigma of the gain error at 1 uA from the kit's mismatch
    # parameters: delvto 7 mV um and factuo 0.5 % um for each unit, nine
    # units a device, and g_m / I_D of M1 at 1 uA. The table scales it by
    # mismatch_scale, the ratio of the 40-sample Monte Carlo of the
    # extracted mirror_pair (sigma 0.504 %) to this estimate at tt
    # (0.42 %), because the units of a string do not weigh equally.
    proc mismatch {gm_over_id} {
        set area 25.0
        set units 9
        set threshold [expr {0.007 / sqrt($area) / sqrt($units) * sqrt(2.0)}]
        set factor    [expr {0.005 / sqrt($area) / sqrt($units) * sqrt(2.0)}]
        return [expr {3.0 * hypot($gm_over_id * $threshold, $factor)}]
    }

    # Three sigma of the input pair's offset: sixteen 10/2 fingers a
    # device, delvto 7 mV um and factuo 0.5 % um a finger, at gm / I of
    # one half
    proc pair_offset {gm_over_id} {
        set area 20.0
        set fingers 16
        set threshold [expr {0.007 / sqrt($area) / sqrt($fingers) * sqrt(2.0)}]
        set factor    [expr {0.005 / sqrt($area) / sqrt($fingers) * sqrt(2.0)}]
        return [expr {3.0 * hypot($threshold, $factor / $gm_over_id)}]
    }

    # ------------------------------------------------------------------
    # One corner
    # ------------------------------------------------------------------

    proc measure {corner folder gate} {
        variable plan
        variable steps
        set here [file join $folder $corner]

        # pair at every current of the step row, the low end, 1 uA and
        # the top of the supply row
        set currents [list 10e-12 1e-9 1e-6 $plan(top) $plan(supply_top)]
        foreach ic $steps {
            lappend currents [expr {2 * $ic}]
        }
        set output [compare::run [file join $here pair] [pair_deck $corner $gate $currents]]
        set k 0
        foreach current $currents {
            dict set pair $current [list \
                [compare::figure $output source_$k] \
                [expr {[compare::figure $output conductance_$k] / 2.0}] \
                [compare::figure $output capacitance_$k]]
            incr k
        }

        # MS at twice the mirror current plus I_floor, drain at SRC
        set points [list $plan(floor) [lindex [dict get $pair 10e-12] 0]]
        foreach ic $steps {
            set final [expr {2 * $ic}]
            lappend points [expr {2 * $final + $plan(floor)}] [lindex [dict get $pair $final] 0]
        }
        lappend points [expr {2 * $plan(supply_top) + $plan(floor)}] [lindex [dict get $pair $plan(supply_top)] 0]
        set output [compare::run [file join $here sink] [sink_deck $corner $points]]
        set sinks {}
        set k 0
        foreach {current drain} [lrange $points 0 end-2] {
            lappend sinks [list [compare::figure $output transconductance_$k] \
                                [compare::figure $output output_$k] \
                                [compare::figure $output drain_capacitance_$k]]
            incr k
        }
        set floor_gate [compare::figure $output gate_0]
        set top_gate [compare::figure $output gate_[expr {$k - 1}]]
        set supply_gate [compare::figure $output gate_$k]

        set output [compare::run [file join $here input] [input_deck $corner]]
        set gm_input [compare::figure $output input_transconductance]

        set output [compare::run [file join $here unit] [unit_deck $corner $gate 1e-6]]
        set gm_unit [compare::figure $output gate_transconductance]
        # the tail at the top step: the fixed part and the share of MS's
        # current that tail_x adds
        set top_tail [expr {$plan(tail) + $plan(adaptive) * (2 * $plan(top) + $plan(floor))}]
        return [dict create pair $pair sinks $sinks gm_input $gm_input gm_unit $gm_unit \
            floor_gate $floor_gate top_gate $top_gate supply_gate $supply_gate slew_current $top_tail]
    }

    # Loop, settling and mismatch of one corner from its measured values
    proc evaluate {corner measured} {
        variable plan
        variable steps
        variable capacitors
        set pair  [dict get $measured pair]
        set sinks [dict get $measured sinks]
        set scale [dict get $capacitors $corner]
        set ca [expr {$plan(ca) * $scale}]
        set cc [expr {$plan(cc) * $scale}]
        set wa [expr {[dict get $measured gm_input] / $cc}]

        # loop at every step: least damping and overshoot of the step
        set worst 1.0
        set highest 0.0
        set rows {}
        set k 1
        foreach ic $steps {
            set final [expr {2 * $ic}]
            lassign [dict get $pair $final] source gms csrc
            lassign [lindex $sinks $k] gms_sink output cdrain
            set p2 [expr {$gms_sink / ($csrc + $cdrain + $cc + $plan(wiring))}]
            set roots [loop_roots $plan(cp) $ca $gms $wa $p2]
            set zeta [least_damping $roots]
            set rise [overshoot $roots]
            set worst [expr {min($worst, $zeta)}]
            set highest [expr {max($highest, $rise)}]
            lappend rows [list $ic $zeta $rise $source $p2]
            incr k
        }

        # slew of the first stage into C_c against the top step into C_A
        set top_step [lindex $steps end]
        set slew [expr {[dict get $measured slew_current] * $ca / ($cc * $top_step)}]

        # the two limits of the plan
        lassign [dict get $pair $plan(top)] top_source top_gms top_csrc
        lassign [dict get $pair 10e-12] low_source low_gms low_csrc
        lassign [lindex $sinks 0] floor_gm floor_output floor_cdrain
        set p2_low [expr {$floor_gm / ($low_csrc + $floor_cdrain + $cc + $plan(wiring))}]
        set zeta_top [top_damping $wa $ca $plan(cp) $top_gms]
        set zeta_low [low_damping $wa $ca $plan(cp) $p2_low]

        # settling at 10 nA, mismatch at 1 uA
        set final [expr {2 * $plan(settle_low)}]
        lassign [dict get $pair $final] settle_source settle_gms
        set settle [settling $ca $plan(cp) $plan(gain) [expr {$final / $settle_gms}] $final]

        return [dict create \
            corner $corner rows $rows worst $worst highest $highest slew $slew \
            top_source $top_source low_source $low_source \
            nA_source [lindex [dict get $pair 1e-9] 0] \
            zeta_top $zeta_top zeta_low $zeta_low \
            settle $settle gm_over_id [expr {[dict get $measured gm_unit] / 1e-6}] \
            wa $wa p2_low $p2_low csrc_low $low_csrc csrc_top $top_csrc \
            gm_input [dict get $measured gm_input] slew_current [dict get $measured slew_current] \
            input_offset [pair_offset [expr {[dict get $measured gm_input] / ($plan(tail) / 2.0)}]]]
    }

    # ------------------------------------------------------------------
    # Targets
    # ------------------------------------------------------------------

    # Names of the targets that the figures of one corner miss
    proc misses {figures} {
        variable plan
        set limits [list \
            zeta_top   least $plan(damping_least) \
            zeta_low   least $plan(damping_least) \
            highest    most  $plan(overshoot_most) \
            slew       least $plan(slew_least) \
            settle     most  $plan(settle_most) \
            mismatch   most  $plan(mismatch_most) \
            supply     most  $plan(supply_limit) \
            top_source least [expr {$plan(src_least) - 1e-3}]]
        set missed {}
        foreach {name sense limit} $limits {
            if {![dict exists $figures $name]} {
                error "no figure '$name' to judge"
            }
            set value [dict get $figures $name]
            if {![compare::number $value]} {
                error "figure '$name' is '$value', not a number"
            }
            if {($sense eq "least" && $value < $limit) || ($sense eq "most" && $value > $limit)} {
                lappend missed $name
            }
        }
        return $missed
    }

    # ------------------------------------------------------------------
    # Report
    # ------------------------------------------------------------------

    # Heading and one row of the sizing table
    proc heading {} {
        return [format "%-8s %8s %8s %8s %8s %8s %8s %8s %8s %6s %9s %8s %9s %5s" corner \
            "SRC 20u" "SRC 1n" "SRC 10p" "M1 VDS" "z top" "z low" "z row" "ovs row" "slew" \
            "settle" "3s mism" "supply" "met"]
    }

    proc row {corner r clamp mismatch supply met} {
        return [format "%-8s %8.3f %8.3f %8.3f %8.3f %8.2f %8.2f %8.2f %7.2f%% %6.2f %7.1fus %7.2f%% %7.1fuA %5s" \
            $corner [dict get $r top_source] [dict get $r nA_source] [dict get $r low_source] \
            [expr {$clamp - [dict get $r top_source]}] [dict get $r zeta_top] [dict get $r zeta_low] \
            [dict get $r worst] [expr {100 * [dict get $r highest]}] [dict get $r slew] \
            [expr {[dict get $r settle] * 1e6}] [expr {100 * $mismatch}] [expr {$supply * 1e6}] \
            [expr {$met ? "yes" : "no"}]]
    }

    # A modelled and a measured figure side by side
    proc beside {form modelled measured} {
        return "[format $form $modelled] / [format $form $measured]"
    }

    proc main {argv} {
        variable plan
        variable supply
        variable root
        set folder [file join $root build sizing mirror]
        foreach {option value} $argv {
            switch -- $option {
                --folder { set folder $value }
                --set {
                    lassign [split $value =] name number
                    if {![info exists plan($name)] || ![string is double -strict $number]} {
                        error "no plan value '$value'"
                    }
                    set plan($name) $number
                }
                default { error "usage: tclsh sizing/mirror.tcl \[--folder DIR\] \[--set NAME=VALUE ...\]" }
            }
        }
        if {[llength $argv] % 2} {
            error "usage: tclsh sizing/mirror.tcl \[--folder DIR\] \[--set NAME=VALUE ...\]"
        }
        set corners [dict keys $compare::corners]

        # VG1 so that SRC keeps its least level at the top current, and
        # VCLAMP so that M1 stays saturated at the lowest current. The
        # drains sit at VCLAMP, so a second pass runs at the first VCLAMP.
        for {set pass 0} {$pass < 2} {incr pass} {
            set gate 0.0
            foreach corner $corners {
                set output [compare::run [file join $folder $corner gate] [gate_deck $corner]]
                set needed($corner) [compare::figure $output gate]
                set gate [expr {max($gate, $needed($corner))}]
            }
            set gate [expr {ceil($gate * 100.0) / 100.0}]
            foreach corner $corners {
                set measured($corner) [measure $corner $folder $gate]
                set result($corner) [evaluate $corner $measured($corner)]
            }
            set highest 0.0
            foreach corner $corners {
                set highest [expr {max($highest, [dict get $result($corner) low_source])}]
            }
            set clamp [expr {ceil(($highest + $plan(saturation)) * 100.0) / 100.0}]
            set plan(clamp_guess) $clamp
        }

        puts [format "VG1 = %.2f V (least needed %s), VCLAMP = %.2f V, VDD - VCLAMP = %.2f V" \
            $gate [join [lmap corner $corners {format "%s %.3f" $corner $needed($corner)}] ", "] \
            $clamp [expr {3.3 - $clamp}]]
        puts ""
        puts [heading]
        set missing {}
        foreach corner $corners {
            set r $result($corner)
            set hot [expr {[lindex [compare::corner $corner] 1] > 100}]
            set current 0.0
            foreach {branch cool warm} $supply {
                if {$branch eq "floor"} {
                    set current [expr {$current + $plan(floor)}]
                } else {
                    set current [expr {$current + ($hot ? $warm : $cool)}]
                }
            }
            set supplied($corner) $current
            set mism($corner) [expr {$plan(mismatch_scale) * [mismatch [dict get $r gm_over_id]]}]
            set missed [misses [dict merge $r [dict create mismatch $mism($corner) supply $current]]]
            foreach target $missed {
                lappend missing "$corner $target"
            }
            puts [row $corner $r $clamp $mism($corner) $current [expr {[llength $missed] == 0}]]
        }
        puts ""
        set pair 0.0
        foreach corner $corners {
            set pair [expr {max($pair, [dict get $result($corner) input_offset])}]
        }
        set rest [expr {sqrt(max(0.0, $plan(offset_random) ** 2 - $pair ** 2))}]
        puts [format "clamp offset budget: mean %.2f mV, random %.2f mV at three sigma; input pair %.2f mV at most; fold sources and load mirror %.2f mV referred to the input" \
            [expr {$plan(offset_mean) * 1e3}] [expr {$plan(offset_random) * 1e3}] [expr {$pair * 1e3}] [expr {$rest * 1e3}]]
        puts ""
        puts "capacitance of M1 and M2 at SRC, amplifier crossover and MS pole at I_floor:"
        foreach corner $corners {
            set r $result($corner)
            puts [format "%-8s C_SRC %.2f pF at 2 x 20 uA, %.3f pF at 2 x 10 pA; w_a %.3g /s; p2 %.3g /s" \
                $corner [expr {[dict get $r csrc_top] * 1e12}] [expr {[dict get $r csrc_low] * 1e12}] \
                [dict get $r wa] [dict get $r p2_low]]
        }
        puts ""
        puts "least damping and overshoot (%) of the loop model over the step row, by corner and Ic:"
        foreach corner $corners {
            set line [format "%-8s" $corner]
            set rises [format "%-8s" ""]
            foreach row [dict get $result($corner) rows] {
                append line [format " %5.2f" [lindex $row 1]]
                append rises [format " %5.2f" [expr {100 * [lindex $row 2]}]]
            }
            puts $line
            puts $rises
        }
        puts ""

        # The amplifier as drawn, with its own targets: the devices on X
        # stay saturated at the gates MS needs, and the offset stays
        # within its budget
        set shortfall {}
        set offset 0.0
        foreach corner $corners {
            set amplified($corner) [amplifier::measure $corner $folder $clamp $measured($corner)]
            set real($corner) [amplifier::table $corner $measured($corner) $amplified($corner)]
            set offset [expr {max($offset, [dict get $amplified($corner) offset])}]
        }
        puts [format "folded cascode alone, IBIAS %.1f uA, VDD %.1f V, inputs at VCLAMP = %.2f V, X held at MS's gates:" \
            [expr {[dict get $amplifier::bench bias] * 1e6}] [dict get $amplifier::bench supply] $clamp]
        puts [format "%-8s %9s %9s %7s %7s %9s %9s %8s %8s %8s %8s %8s %9s" corner \
            "gm floor" "gm top" "MS low" "MS high" "load sat" "casc sat" "tail" "folds" \
            "source" "sink" "drawn" "3s offs"]
        foreach corner $corners {
            set a $amplified($corner)
            lassign [dict get $a gains] floor_gain top_gain
            puts [format "%-8s %7.2fuS %7.2fuS %7.3f %7.3f %+9.3f %+9.3f %6.3fuA %6.3fuA %6.3fuA %6.3fuA %6.2fuA %7.2fmV" \
                $corner [expr {$floor_gain * 1e6}] [expr {$top_gain * 1e6}] \
                [dict get $a gate_low] [dict get $a gate_high] \
                [dict get $a margin_load] [dict get $a margin_cascode] \
                [expr {[dict get $a tail] * 1e6}] [expr {[dict get $a folds] * 1e6}] \
                [expr {[dict get $a source] * 1e6}] [expr {[dict get $a sink] * 1e6}] \
                [expr {[dict get $a drawn] * 1e6}] [expr {[dict get $a offset] * 1e3}]]
        }
        puts [format "fold sources and load mirror: %.2f mV at most, against the budget of %.2f mV referred to the input" \
            [expr {$offset * 1e3}] [expr {$rest * 1e3}]]
        puts ""
        puts "sizing table with the measured amplifier:"
        puts [heading]
        foreach corner $corners {
            set r $real($corner)
            set missed [concat \
                [misses [dict merge $r [dict create mismatch $mism($corner)]]] \
                [amplifier::misses $amplified($corner) $rest]]
            foreach target $missed {
                lappend shortfall "$corner $target"
            }
            puts [row $corner $r $clamp $mism($corner) [dict get $r supply] [expr {[llength $missed] == 0}]]
        }
        puts ""
        puts "modelled / measured amplifier:"
        puts [format "%-8s %15s %21s %13s %13s %13s %13s %13s %15s %15s" corner \
            "g_m,in uS" "w_a /s" "slew uA" "slew" "z top" "z low" "z row" "ovs row %" "supply uA"]
        foreach corner $corners {
            set m $result($corner)
            set r $real($corner)
            set line [format "%-8s" $corner]
            foreach {form name scale width} {
                %.2f   gm_input     1e6  15
                %.3g   wa           1    21
                %.2f   slew_current 1e6  13
                %.2f   slew         1    13
                %.2f   zeta_top     1    13
                %.2f   zeta_low     1    13
                %.2f   worst        1    13
                %.2f   highest      100  15
            } {
                append line [format " %*s" $width [beside $form \
                    [expr {[dict get $m $name] * $scale}] [expr {[dict get $r $name] * $scale}]]]
            }
            append line [format " %15s" [beside %.1f [expr {$supplied($corner) * 1e6}] [expr {[dict get $r supply] * 1e6}]]]
            puts $line
        }
        puts ""
        if {[llength $missing]} {
            puts "sizing: targets missed ([join $missing {, }])"
        }
        if {[llength $shortfall]} {
            puts "sizing: targets missed with the measured amplifier ([join $shortfall {, }])"
        }
        if {[llength $missing] || [llength $shortfall]} {
            return 0
        }
        puts "sizing: every target met"
        return 1
    }

    # Exit code of the script: 0 when every target is met, 1 when one is
    # missed, 2 when a run or a figure fails
    proc command {argv} {
        if {[catch {main $argv} met]} {
            puts "sizing: ERROR $met"
            return 2
        }
        return [expr {$met ? 0 : 1}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [mirror::command $argv]
}
