# ----------------------------------------------------------------------
# operating_point.tcl
# Operating-point tables of the clamped mirror schematic
# ----------------------------------------------------------------------

# Called as: tclsh blocks/clamped_mirror/operating_point.tcl [--output FILE] [--folder DIR]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing compare.tcl]
source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval operating_point {

    namespace import ::tables::*

    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # ------------------------------------------------------------------
    # Points and devices
    # ------------------------------------------------------------------

    # Input currents of the tables: label and value
    variable currents {10p 10e-12 1n 1e-9 1u 1e-6 10u 10e-6 20u 20e-6}

    # Current of the branch table and of the leakage table
    variable branch_current  1u
    variable leakage_current 1n
    variable leakage_corners {ss_hot ff_hot}

    # Bench levels of benches/clamped_mirror/dc.sp
    variable clamp 2.20
    variable gate  2.54
    variable vdd   3.3
    variable bias  1e-6

    # Capacitor corner that goes with each model section
    variable capacitors {mos_tt cap_typ mos_ss cap_wcs mos_ff cap_bcs}

    # The supply check allows this share between the total from VDD and
    # the sum of its branches, and a run this share between the input
    # current and the currents taken at IN
    variable supply_tolerance 1e-3
    variable kcl_tolerance    1e-3

    # Largest step of the clamp offset between the last two held points,
    # in mV
    variable settle_tolerance 1e-3

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    variable schematic [file join $root blocks clamped_mirror clamped_mirror.spice]

    # Subcircuits by their place in the block
    variable places {
        clamped_mirror {}
        mirror_pair    xpair.
        folded_cascode xamp.
        amp_input      xamp.xinput.
    }

    # How the block holds its subcircuits: subcircuit, instance, model,
    # and the node expected at a position of the instance
    variable hierarchy {
        clamped_mirror xpair  mirror_pair    {0 IN 1 OUT}
        clamped_mirror xamp   folded_cascode {0 IN}
        folded_cascode xinput amp_input      {2 INA}
    }

    # Saturation margins: label, instance path
    variable margins {
        M1             xpair.xa11
        M2             xpair.xb11
        MS             xsink
        "PMOS cascode" xamp.xcasc_p_b_1_1
        "load mirror"  xamp.xload_b_1_1
        "fold source"  xamp.xfold_b_1_1
        tail           xamp.xtail_1_1
        "fold boost"   xamp.xboost_b_1_1
    }

    # Branches: name, label, subcircuit, instance names. A cascode bias
    # stack carries one current through both devices, so it is read at
    # its bottom device alone.
    variable branches {
        reference_n  "IBIAS reference"         folded_cascode {^xref_n_\d+_\d+$}
        reference_p  "PMOS reference"          folded_cascode {^xref_p_\d+_\d+$}
        fold_a       "fold source A"           folded_cascode {^xfold_a_\d+_\d+$}
        fold_b       "fold source B"           folded_cascode {^xfold_b_\d+_\d+$}
        tail         "tail"                    folded_cascode {^xtail_\d+_\d+$}
        tail_x       "adaptive tail"           folded_cascode {^xtail_x$}
        boost_ref    "boost reference"         folded_cascode {^xboost_ref_\d+_\d+$}
        boost_a      "fold boost A"            folded_cascode {^xboost_a_\d+_\d+$}
        boost_b      "fold boost B"            folded_cascode {^xboost_b_\d+_\d+$}
        stack_p      "PMOS cascode bias stack" folded_cascode {^xstack_p_bottom$}
        stack_p_pull "PMOS stack pull-down"    folded_cascode {^xcasc_p_pull_\d+_\d+$}
        floor        "I_floor"                 clamped_mirror {^xfloor_\d+_\d+$}
        sink         "MS"                      clamped_mirror {^xsink$}
    }

    # Branches drawn from VDD
    variable supply_branches {reference_p fold_a fold_b boost_ref boost_a boost_b stack_p floor}

    # Devices with a terminal on IN or OUT: node, terminal, subcircuit,
    # position of the terminal and the net there
    variable touching {
        IN   drain  mirror_pair 0 DA
        IN   source mirror_pair 2 DA
        IN   gate   amp_input   1 GA
        OUT  drain  mirror_pair 0 DB
        OUT  source mirror_pair 2 DB
    }

    # PSP currents through each terminal that are not channel current,
    # by kind. Gate current into a drain flows through the overlap (igd)
    # and the channel share at the drain (igcd); a gate on the node
    # carries all five gate components.
    variable leak_parameters {
        drain  {junction {ijd} gidl {igidl} gate {igd igcd}}
        source {junction {ijs} gidl {igisl} gate {igs igcs}}
        gate   {junction {}    gidl {}      gate {igs igd igb igcs igcd}}
    }

    # Terminal current of each kind of terminal
    variable terminal_current {drain ide source ise gate ige}

    # Instances of a SPICE text: {subcircuit {instance {nodes model}}}
    proc parse {text} {
        set text [regsub -all {\n\+} $text " "]
        set netlist [dict create]
        set inside ""
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                set inside $name
                dict set netlist $inside {}
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set inside ""
            } elseif {$inside ne "" && [regexp -nocase {^x\S*} $line]} {
                set words [regexp -all -inline {\S+} $line]
                set model ""
                set last 0
                for {set k 1} {$k < [llength $words]} {incr k} {
                    if {[string first = [lindex $words $k]] < 0} {
                        set model [lindex $words $k]
                        set last $k
                    }
                }
                if {$last < 2} {
                    error "operating_point: instance line '$line' has no nodes"
                }
                dict set netlist $inside [lindex $words 0] [list [lrange $words 1 $last-1] $model]
            }
        }
        return $netlist
    }

    # The parsed schematic, read once
    proc netlist {} {
        variable schematic
        variable netlist
        if {![info exists netlist]} {
            set handle [open $schematic]
            set text [read $handle]
            close $handle
            set parsed [parse $text]
            check_hierarchy $parsed
            set netlist $parsed
        }
        return $netlist
    }

    proc check_hierarchy {parsed} {
        variable hierarchy
        foreach {subcircuit instance model nodes} $hierarchy {
            if {![dict exists $parsed $subcircuit $instance]} {
                error "operating_point: no instance $instance in $subcircuit"
            }
            lassign [dict get $parsed $subcircuit $instance] found used
            if {$used ne $model} {
                error "operating_point: $instance in $subcircuit is a $used, not a $model"
            }
            foreach {position node} $nodes {
                if {[lindex $found $position] ne $node} {
                    error "operating_point: $instance in $subcircuit has [lindex $found $position], not $node, at node [expr {$position + 1}]"
                }
            }
        }
    }

    # Instance path of a unit of a subcircuit
    proc path {subcircuit instance} {
        variable places
        return "[dict get $places $subcircuit]$instance"
    }

    # Subcircuit and instance of a path
    proc locate {path} {
        variable places
        dict for {subcircuit prefix} $places {
            if {[string equal -length [string length $prefix] $prefix $path]} {
                set instance [string range $path [string length $prefix] end]
                if {[string first . $instance] < 0} {
                    return [list $subcircuit $instance]
                }
            }
        }
        error "operating_point: no subcircuit holds $path"
    }

    # Name of the kit's device inside the instance of a path
    proc device {path} {
        lassign [locate $path] subcircuit instance
        if {![dict exists [netlist] $subcircuit $instance]} {
            error "operating_point: no instance $instance in $subcircuit"
        }
        set model [lindex [dict get [netlist] $subcircuit $instance] 1]
        if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
            error "operating_point: $path is a $model, not an HV transistor"
        }
        return "n.xdut.$path.n$model"
    }

    # Paths of the instances of a subcircuit whose names match
    proc matching {subcircuit pattern} {
        set paths {}
        foreach instance [lsort -dictionary [dict keys [dict get [netlist] $subcircuit]]] {
            if {[regexp $pattern $instance]} {
                lappend paths [path $subcircuit $instance]
            }
        }
        if {[llength $paths] == 0} {
            error "operating_point: no instance of $subcircuit matches $pattern"
        }
        return $paths
    }

    # Paths of the units of a branch
    proc branch_paths {name} {
        variable branches
        foreach {branch label subcircuit pattern} $branches {
            if {$branch eq $name} {
                return [matching $subcircuit $pattern]
            }
        }
        error "operating_point: no branch $name"
    }

    # Paths of the devices with a terminal on a node
    proc touching_paths {node terminal} {
        variable touching
        foreach {name side subcircuit position net} $touching {
            if {$name eq $node && $side eq $terminal} {
                set paths {}
                dict for {instance record} [dict get [netlist] $subcircuit] {
                    if {[lindex $record 0 $position] eq $net} {
                        lappend paths [path $subcircuit $instance]
                    }
                }
                # a pair drawn without dummies has no source on its drains
                if {[llength $paths] == 0 && $side ne "source"} {
                    error "operating_point: no $terminal on $net in $subcircuit"
                }
                return [lsort -dictionary $paths]
            }
        }
        error "operating_point: no $terminal on $node"
    }

    # ------------------------------------------------------------------
    # Deck
    # ------------------------------------------------------------------

    # Name of a printed device figure, safe inside a regular expression
    proc figure_name {path parameter} {
        return "[string map {. _} $path]_$parameter"
    }

    # Device vectors of one run: {figure vector ...}
    proc device_vectors {} {
        variable margins
        variable branches
        variable touching
        variable leak_parameters
        variable terminal_current
        set vectors {}
        foreach {label path} $margins {
            dict set vectors [figure_name $path vsat] "@[device $path]\[vsat\]"
        }
        foreach {name label subcircuit pattern} $branches {
            foreach path [branch_paths $name] {
                dict set vectors [figure_name $path ids] "@[device $path]\[ids\]"
            }
        }
        foreach {node terminal subcircuit position net} $touching {
            set parameters [concat {*}[dict values [dict get $leak_parameters $terminal]]]
            lappend parameters [dict get $terminal_current $terminal]
            foreach path [touching_paths $node $terminal] {
                foreach parameter $parameters {
                    dict set vectors [figure_name $path $parameter] "@[device $path]\[$parameter\]"
                }
            }
        }
        return $vectors
    }

    # Deck of one corner and current. The input current is swept on a
    # log scale from 1 uA to the target so that the last point, read for
    # every figure, starts from a true state; a single operating point at
    # 10 pA can settle on a false one. The sweep then holds the target for
    # five more points, because the solver accepts the first point at the
    # target with the source's current still 0.03 % short of it.
    # The clamp offset is microvolts on a 2.2 V node, far below the
    # default tolerance of 1e-3 of the node voltage, so the deck tightens
    # reltol and vntol. At the defaults the offset jumps by 20 uV from one
    # held point to the next. At reltol 1e-7 the run at tt 1 uA does not
    # finish.
    proc deck {corner current} {
        variable schematic
        variable capacitors
        variable clamp
        variable gate
        variable vdd
        variable bias
        set vectors [device_vectors]
        set lines [schematic_head "clamped mirror operating point, $corner, iin = $current" \
            $corner $capacitors $schematic $clamp $gate $vdd $bias $current]
        lappend lines "save in vclamp ramp xdut.src xdut.x vsense#branch vdd#branch vout#branch"
        foreach vector [dict values $vectors] {
            lappend lines "save $vector"
        }
        lappend lines \
            "dc vramp 0 1.05 0.01" \
            "let last = length(in) - 1" \
            "let held = last - 1" \
            "let sweep_end = ramp\[last\]" \
            "let input = i(vsense)\[last\]" \
            "let clamp_mv = (in\[last\] - vclamp\[last\]) * 1000" \
            "let clamp_held_mv = (in\[held\] - vclamp\[held\]) * 1000" \
            "let source = v(xdut.src)\[last\]" \
            "let node_x = v(xdut.x)\[last\]" \
            "let supply = -i(vdd)\[last\]" \
            "let output = -i(vout)\[last\]" \
            "print sweep_end input clamp_mv clamp_held_mv source node_x supply output"
        dict for {name vector} $vectors {
            lappend lines "let value = $vector" "let $name = value\[last\]" "print $name"
        }
        lappend lines ".endc" ".end"
        return [join $lines \n]
    }

    # ------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------

    proc value {output name} {
        return [expr {double([compare::figure $output $name])}]
    }

    # Sum of one parameter over the units of a group
    proc group_sum {output paths parameter} {
        set sum 0.0
        foreach path $paths {
            set sum [expr {$sum + [value $output [figure_name $path $parameter]]}]
        }
        return $sum
    }

    # Sum of the magnitudes of several parameters over several units
    proc magnitude_sum {output paths parameters} {
        set sum 0.0
        foreach path $paths {
            foreach parameter $parameters {
                set sum [expr {$sum + abs([value $output [figure_name $path $parameter]])}]
            }
        }
        return $sum
    }

    # Figures of one run as a dict. A run whose last point is not the
    # target, or whose currents at IN do not add up, is an error.
    proc read_run {output current} {
        variable margins
        variable branches
        variable touching
        variable leak_parameters
        variable terminal_current
        variable kcl_tolerance
        variable settle_tolerance
        set target [number $current]

        if {[value $output sweep_end] < 1.0} {
            error "operating_point: the sweep did not end at the target"
        }
        set input [value $output input]
        if {abs($input - $target) > 1e-6 * $target} {
            error "operating_point: the input current is $input, not $target"
        }
        set figures [dict create input $input]
        foreach name {clamp_mv source node_x supply output} {
            dict set figures $name [value $output $name]
        }
        set step [expr {[dict get $figures clamp_mv] - [value $output clamp_held_mv]}]
        if {abs($step) > $settle_tolerance} {
            error [format "operating_point: the clamp offset moves by %+.3g mV between the last two points" $step]
        }
        dict set figures clamp_step $step

        foreach {label path} $margins {
            dict set figures margin,$label [value $output [figure_name $path vsat]]
        }

        foreach {name label subcircuit pattern} $branches {
            dict set figures branch,$name [group_sum $output [branch_paths $name] ids]
        }

        foreach {node terminal subcircuit position net} $touching {
            set paths [touching_paths $node $terminal]
            foreach {kind parameters} [dict get $leak_parameters $terminal] {
                set key leak,$node,$kind
                if {![dict exists $figures $key]} {
                    dict set figures $key 0.0
                }
                dict set figures $key [expr {[dict get $figures $key] + [magnitude_sum $output $paths $parameters]}]
            }
        }

        # KCL at IN: the drain terminals of M1, both sides of the dummies
        # beside them and the input gates take the whole input current
        set taken 0.0
        foreach {node terminal subcircuit position net} $touching {
            if {$node ne "IN"} continue
            set taken [expr {$taken + [group_sum $output [touching_paths IN $terminal] \
                                           [dict get $terminal_current $terminal]]}]
        }
        set kcl [expr {($taken - $input) / $input}]
        if {abs($kcl) > $kcl_tolerance} {
            error [format "operating_point: the currents at IN miss the input by %+.3g %%" [expr {100 * $kcl}]]
        }
        dict set figures kcl_in $kcl
        return $figures
    }


    # Total from VDD, sum of its branches and their relative difference
    proc supply_check {figures} {
        variable supply_branches
        set sum 0.0
        foreach name $supply_branches {
            set sum [expr {$sum + [dict get $figures branch,$name]}]
        }
        set total [dict get $figures supply]
        return [list $total $sum [expr {($sum - $total) / $total}]]
    }

    # Corners whose supply differs from its branches by more than the
    # tolerance, each with the difference
    proc supply_misses {corners results} {
        variable branch_current
        variable supply_tolerance
        set off {}
        foreach corner $corners {
            set difference [lindex [supply_check [dict get $results $corner,$branch_current]] 2]
            if {abs($difference) > $supply_tolerance} {
                lappend off [format "%s %+.3f %%" $corner [expr {100 * $difference}]]
            }
        }
        return $off
    }

    # ------------------------------------------------------------------
    # Tables
    # ------------------------------------------------------------------



    # A small count in words
    proc count {number} {
        set words {zero one two three four five six seven eight nine ten eleven twelve}
        return [expr {$number < [llength $words] ? [lindex $words $number] : $number}]
    }


    proc operating_table {corner results} {
        variable currents
        variable margins
        set header [list Iin "V(IN) - VCLAMP (mV)" "V(SRC) (V)" "V(X) (V)"]
        foreach {label path} $margins {
            lappend header $label
        }
        set rows {}
        foreach {label current} $currents {
            set figures [dict get $results $corner,$label]
            set row [list [current_text $label] \
                [format %+.2e [dict get $figures clamp_mv]] \
                [format %.3f [dict get $figures source]] \
                [format %.3f [dict get $figures node_x]]]
            foreach {margin path} $margins {
                lappend row [format %.3f [dict get $figures margin,$margin]]
            }
            lappend rows $row
        }
        return [table "Operating point at [corner_label $corner], margins vds - vdss in V" $header $rows]
    }

    proc branch_table {corners results} {
        variable branches
        variable branch_current
        variable bias
        set header [list "branch (uA)"]
        foreach corner $corners {
            lappend header [corner_label $corner]
        }
        set rows {}
        foreach {name label subcircuit pattern} $branches {
            set row [list $label]
            foreach corner $corners {
                lappend row [format %.4f [expr {1e6 * [dict get $results $corner,$branch_current branch,$name]}]]
            }
            lappend rows $row
        }
        foreach {label index scale form} {
            "sum of the VDD branches"  1 1e6 %.4f
            "total from VDD"           0 1e6 %.4f
            "difference (%)"           2 1e2 %+.1e
        } {
            set row [list $label]
            foreach corner $corners {
                set value [lindex [supply_check [dict get $results $corner,$branch_current]] $index]
                lappend row [format $form [expr {$scale * $value}]]
            }
            lappend rows $row
        }
        set row [list "total from VDD plus IBIAS"]
        foreach corner $corners {
            lappend row [format %.4f [expr {1e6 * ([dict get $results $corner,$branch_current supply] + $bias)}]]
        }
        lappend rows $row
        return [table "Branch currents at Iin = [current_text $branch_current]" $header $rows]
    }

    proc leakage_table {corners results} {
        variable leakage_current
        set header [list corner node "junction (pA)" "gate (pA)" "gidl (pA)" "total (pA)" "share of Iin (%)"]
        set rows {}
        foreach corner $corners {
            set figures [dict get $results $corner,$leakage_current]
            foreach node {IN OUT} {
                set row [list [corner_label $corner] $node]
                set total 0.0
                foreach kind {junction gate gidl} {
                    set current [dict get $figures leak,$node,$kind]
                    set total [expr {$total + $current}]
                    lappend row [format %.4f [expr {1e12 * $current}]]
                }
                lappend row [format %.4f [expr {1e12 * $total}]] \
                    [format %.4f [expr {100 * $total / [number $leakage_current]}]]
                lappend rows $row
            }
        }
        return [table "Leakage at IN and OUT, Iin = [current_text $leakage_current]" $header $rows]
    }

    # ------------------------------------------------------------------
    # Report
    # ------------------------------------------------------------------

    proc report {corners results} {
        variable branch_current
        variable leakage_current
        variable leakage_corners
        variable supply_branches
        variable branches
        variable leak_parameters
        variable clamp
        variable gate
        variable vdd

        set lines [list \
            ".. Generated by blocks/clamped_mirror/operating_point.tcl; do not edit." \
            "" \
            "Clamped mirror operating point" \
            "==============================" \
            "" \
            "These tables come from the schematic with OUT held at VCLAMP = $clamp V, VG1 = VG2 = $gate V,\
1 uA into IBIAS and VDD = $vdd V. Each point is reached by a dc sweep of the input current on a log\
scale from 1 uA to its value and held there for five more points, and every figure is read at the last\
point of that sweep." \
            "" \
            "The saturation margin is the PSP figure vds - vdss of one unit. It is read at the drain-side\
unit of M1 (xa11) and of M2 (xb11), at the sink MS, and at the first unit on side B of the PMOS cascode,\
the load mirror, the fold source, the tail and the fold boost of the amplifier."]
        foreach corner $corners {
            lappend lines "" [operating_table $corner $results]
        }

        set labels [dict create]
        foreach {name label subcircuit pattern} $branches {
            dict set labels $name $label
        }
        set names [lmap name $supply_branches {dict get $labels $name}]
        set worst 0.0
        foreach corner $corners {
            set worst [expr {max($worst, abs([lindex [supply_check [dict get $results $corner,$branch_current]] 2]))}]
        }
        lappend lines "" "Branch currents" "---------------" "" \
            "Each branch is the sum of the ids of its units. A cascode bias stack is read at its bottom\
device, which carries the whole stack current. The total from VDD is the current of the supply source,\
and the branches drawn from VDD are the [join [lrange $names 0 end-1] {, }] and [lindex $names end]. The\
two differ by at most [format %.4f [expr {100 * $worst}]] % over the corners." \
            "" [branch_table $corners $results]

        set drain [dict get $leak_parameters drain]
        set source [dict get $leak_parameters source]
        set gates [dict get $leak_parameters gate]
        set inputs [count [llength [touching_paths IN gate]]]
        set sides_in [count [llength [touching_paths IN source]]]
        set sides_out [count [llength [touching_paths OUT source]]]
        set drains_in [count [expr {[llength [touching_paths IN drain]] - [llength [touching_paths IN source]]}]]
        set drains_out [count [expr {[llength [touching_paths OUT drain]] - [llength [touching_paths OUT source]]}]]
        lappend lines "" "Leakage" "-------" "" \
            "The leakage at IN sums the $drains_in drain-side units of M1, both sides of the $sides_in dummies beside\
them and the $inputs gates of the input pair on IN, and the leakage at OUT sums the $drains_out drain-side units of\
M2 and both sides of the $sides_out dummies beside them. For a drain the sum takes the junction current\
[join [dict get $drain junction] {, }], the gidl current [join [dict get $drain gidl] {, }] and the gate\
currents [join [dict get $drain gate] { and }] that flow through the drain terminal, and for a dummy's source\
side likewise [join [dict get $source junction] {, }], [join [dict get $source gidl] {, }],\
[join [dict get $source gate] { and }]. For a gate it takes\
[join [lrange [dict get $gates gate] 0 end-1] {, }] and [lindex [dict get $gates gate] end]. Each\
parameter of each unit enters in absolute value." \
            "" [leakage_table $leakage_corners $results]
        set other 0.0
        foreach corner $leakage_corners {
            foreach node {IN OUT} {
                foreach kind {gate gidl} {
                    set other [expr {$other + [dict get $results $corner,$leakage_current leak,$node,$kind]}]
                }
            }
        }
        if {$other == 0.0} {
            lappend lines "" "The HV models give no gate and no gidl current at these corners, so the drain\
junctions carry the whole leakage."
        }

        set kcl 0.0
        set step 0.0
        foreach key [dict keys $results] {
            set kcl [expr {max($kcl, abs([dict get $results $key kcl_in]))}]
            set step [expr {max($step, abs([dict get $results $key clamp_step]))}]
        }
        lappend lines "" "Accuracy" "--------" "" \
            "The runs tighten the solver's reltol to 1e-6 and vntol to 0.1 nV, because the clamp offset lies\
far below the default tolerance of a 2.2 V node. Between the last two points of a sweep, both at the\
target current, V(IN) - VCLAMP moves by at most [format %.1e $step] mV, which is the resolution of that\
column. At every point the drain currents of M1, both sides of its dummies and the input gates add up\
to the input current within [format %.2g [expr {100 * $kcl}]] %."
        return [join $lines \n]
    }

    proc main {argv} {
        variable root
        variable currents
        variable leakage_current
        variable leakage_corners
        set folder [file join $root build operating_point]
        set output ""
        if {[llength $argv] % 2} {
            error "usage: tclsh blocks/clamped_mirror/operating_point.tcl \[--output FILE\] \[--folder DIR\]"
        }
        foreach {option value} $argv {
            switch -- $option {
                --output { set output $value }
                --folder { set folder $value }
                default {
                    error "usage: tclsh blocks/clamped_mirror/operating_point.tcl \[--output FILE\] \[--folder DIR\]"
                }
            }
        }

        set corners [dict keys $compare::corners]
        set results [dict create]
        foreach corner $corners {
            foreach {label current} $currents {
                set text [compare::run [file join $folder ${corner}_$label] [deck $corner $label]]
                dict set results $corner,$label [read_run $text $label]
            }
        }
        foreach corner $leakage_corners {
            if {![dict exists $results $corner,$leakage_current]} {
                error "operating_point: no run at $corner, $leakage_current"
            }
        }

        set text [report $corners $results]
        if {$output eq ""} {
            puts $text
        } else {
            set handle [open $output w]
            puts $handle $text
            close $handle
        }

        set off [supply_misses $corners $results]
        if {[llength $off]} {
            puts stderr "operating_point: the supply differs from its branches ([join $off {, }])"
            return 0
        }
        return 1
    }

    # Exit code: 0 when the tables are written and the supply adds up,
    # 1 when it does not, 2 when a run or a figure fails
    proc command {argv} {
        if {[catch {main $argv} good]} {
            puts stderr "operating_point: ERROR $good"
            return 2
        }
        return [expr {$good ? 0 : 1}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [operating_point::command $argv]
}
