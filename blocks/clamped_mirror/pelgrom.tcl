# ----------------------------------------------------------------------
# pelgrom.tcl
# Pelgrom estimate of the gain mismatch of M1 and M2
# ----------------------------------------------------------------------

# Called as: tclsh blocks/clamped_mirror/pelgrom.tcl [--corner CORNER] [--folder DIR] [--currents 1n,10n,...]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing compare.tcl]
source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval pelgrom {

    namespace import ::tables::*

    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # ------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------

    variable schematic [file join $root blocks clamped_mirror clamped_mirror.spice]
    variable prefix    sg13g2_hv_nmos
    variable model     sg13_hv_nmos

    # Mismatch parameters of the kit, one sigma each: threshold (V um),
    # mobility factor (um), width and length (m, not scaled by area)
    variable names {delvto factuo dw dl}

    # Input currents of the table
    variable currents {1n 10n 100n 1u 10u}

    # Bench levels of benches/clamped_mirror/dc.sp
    variable clamp 2.20
    variable gate  2.54
    variable vdd   3.3
    variable bias  1e-6

    # VG2 is stepped this far either side of VG1 to read gm/Id of M2
    variable step 1e-3

    variable capacitors {mos_tt cap_typ mos_ss cap_wcs mos_ff cap_bcs}

    proc mismatch_file {} {
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        return [file join $pdk ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    }

    # ------------------------------------------------------------------
    # Kit parameters
    # ------------------------------------------------------------------

    # The mismatch parameters of one device from a .param file, as a dict
    # delvto factuo dw dl. A missing file, a missing parameter, one given
    # twice or a value that is not a positive number is an error.
    proc parameters {path prefix} {
        variable names
        if {![file exists $path]} {
            error "pelgrom: no mismatch file $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set found [dict create]
        foreach line [split $text \n] {
            if {![regexp -nocase "^\\s*\\.param\\s+${prefix}_(\\w+)_mm\\s*=\\s*(\\S+)\\s*$" $line -> name value]} {
                continue
            }
            set name [string tolower $name]
            if {$name ni $names} {
                continue
            }
            if {[dict exists $found $name]} {
                error "pelgrom: ${prefix}_${name}_mm is given twice in $path"
            }
            if {![compare::number $value] || $value <= 0} {
                error "pelgrom: ${prefix}_${name}_mm is '$value' in $path, not a positive number"
            }
            dict set found $name [expr {double($value)}]
        }
        foreach name $names {
            if {![dict exists $found $name]} {
                error "pelgrom: no ${prefix}_${name}_mm in $path"
            }
        }
        return $found
    }

    # ------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------

    # Units of device A (gate GA) and device B (gate GB) of mirror_pair
    # in a schematic text, as a dict w l count, with w and l in um. Both
    # devices must hold the same number of units, all of one size.
    proc geometry {text model} {
        set text [regsub -all {\n\+} $text " "]
        set inside 0
        set units {GA {} GB {}}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+mirror_pair\s} $line]} {
                set inside 1
                continue
            }
            if {$inside && [regexp -nocase {^\.ends} $line]} {
                break
            }
            if {!$inside || ![regexp -nocase {^x} $line]} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            set gate [lindex $words 2]
            if {$gate ni {GA GB}} {
                continue
            }
            if {[lindex $words 5] ne $model} {
                error "pelgrom: '[lindex $words 0]' of mirror_pair is a [lindex $words 5], not a $model"
            }
            set size {}
            foreach key {w l} {
                if {![regexp -nocase "\\m$key=(\[0-9.eE+-\]+)u\\M" $line -> value] || ![compare::number $value]} {
                    error "pelgrom: '[lindex $words 0]' of mirror_pair has no $key in um"
                }
                lappend size [expr {double($value)}]
            }
            dict lappend units $gate $size
        }
        if {!$inside} {
            error "pelgrom: no mirror_pair in the schematic"
        }
        set count [llength [dict get $units GA]]
        if {$count == 0} {
            error "pelgrom: mirror_pair holds no unit of device A"
        }
        if {[llength [dict get $units GB]] != $count} {
            error "pelgrom: device A has $count units and device B [llength [dict get $units GB]]"
        }
        set first [lindex [dict get $units GA] 0]
        foreach size [concat [dict get $units GA] [dict get $units GB]] {
            if {$size ne $first} {
                error "pelgrom: units of [join $first /] and [join $size /] in one pair"
            }
        }
        lassign $first width length
        return [dict create w $width l $length count $count]
    }

    # ------------------------------------------------------------------
    # Estimate
    # ------------------------------------------------------------------

    # One sigma of the current ratio of the pair, in percent. Each unit
    # varies in threshold and mobility as one over the root of its area
    # and in width and length by a fixed amount; the units of a device
    # are taken to share its current equally, so their deviations average
    # over the count. In strong inversion the units nearest the source
    # weigh more, and the estimate is then a lower bound.
    proc sigma_pct {parameters geometry gm_id} {
        foreach value [list $gm_id {*}[dict values $geometry] {*}[dict values $parameters]] {
            if {![string is double -strict $value]} {
                error "pelgrom: '$value' is not a number"
            }
        }
        if {$gm_id <= 0} {
            error "pelgrom: gm/Id is $gm_id, not positive"
        }
        set width  [dict get $geometry w]
        set length [dict get $geometry l]
        set count  [dict get $geometry count]
        if {$width <= 0 || $length <= 0 || $count < 1} {
            error "pelgrom: a unit of $width/$length, $count units, is no device"
        }
        set root_area [expr {sqrt($width * $length)}]

        # one unit, relative
        set threshold [expr {$gm_id * [dict get $parameters delvto] / $root_area}]
        set mobility  [expr {[dict get $parameters factuo] / $root_area}]
        set narrow    [expr {[dict get $parameters dw] / ($width * 1e-6)}]
        set short     [expr {[dict get $parameters dl] / ($length * 1e-6)}]
        set unit [expr {sqrt($threshold**2 + $mobility**2 + $narrow**2 + $short**2)}]

        # pair of devices
        return [expr {100.0 * sqrt(2.0 / $count) * $unit}]
    }

    # ------------------------------------------------------------------
    # Operating point
    # ------------------------------------------------------------------

    # Deck of one corner and current. The input current is swept from
    # 1 uA as in the dc bench, once with VG2 below VG1 by the step, once
    # level and once above, and the output current is read at the end
    # of each sweep.
    proc deck {corner current} {
        variable schematic
        variable capacitors
        variable clamp
        variable gate
        variable vdd
        variable bias
        variable step
        set lines [schematic_head "clamped mirror gm/Id of M2, $corner, iin = $current" \
            $corner $capacitors $schematic $clamp $gate $vdd $bias $current]
        foreach {name level} [list low [expr {$gate - $step}] level $gate high [expr {$gate + $step}]] {
            lappend lines \
                "alter vg2 dc = $level" \
                "dc vramp 0 1.05 0.01" \
                "let last = length(in) - 1" \
                "let sweep_$name = ramp\[last\]" \
                "let input_$name = i(vsense)\[last\]" \
                "let output_$name = -i(vout)\[last\]" \
                "print sweep_$name input_$name output_$name"
        }
        lappend lines ".endc" ".end"
        return [join $lines \n]
    }

    # gm/Id of M2 in 1/V and the gain at VG2 = VG1 from the output of a
    # run. Every sweep must end at the target current with a positive
    # output, and the output must rise with VG2.
    proc read_run {output current} {
        variable step
        set target [number $current]
        set figures [dict create]
        foreach name {low level high} {
            if {[compare::figure $output sweep_$name] < 1.0} {
                error "pelgrom: the sweep with VG2 $name did not end at the target"
            }
            set input [expr {double([compare::figure $output input_$name])}]
            if {abs($input - $target) > 1e-6 * $target} {
                error "pelgrom: the input current is $input, not $target"
            }
            set value [expr {double([compare::figure $output output_$name])}]
            if {$value <= 0} {
                error "pelgrom: the output current with VG2 $name is $value"
            }
            dict set figures $name $value
        }
        set low  [dict get $figures low]
        set high [dict get $figures high]
        if {$high <= $low} {
            error "pelgrom: the output does not rise with VG2 ($low to $high)"
        }
        set gm_id [expr {log($high / $low) / (2 * $step)}]
        return [dict create gm_id $gm_id gain [expr {[dict get $figures level] / $target}]]
    }

    # ------------------------------------------------------------------
    # Report
    # ------------------------------------------------------------------

    proc report {corner parameters geometry results} {
        variable currents
        variable prefix
        set rows {}
        foreach label $currents {
            set gm_id [dict get $results $label gm_id]
            set sigma [sigma_pct $parameters $geometry $gm_id]
            lappend rows [list [current_text $label] [format %.2f $gm_id] \
                [format %.3f $sigma] [format %.2f [expr {3 * $sigma}]]]
        }
        set lines [list \
            "pelgrom: ${prefix}, delvto [dict get $parameters delvto] V um, factuo [dict get $parameters factuo] um,\
dw [dict get $parameters dw] m, dl [dict get $parameters dl] m" \
            "pelgrom: M1 and M2 each [dict get $geometry count] units of [dict get $geometry w]/[dict get $geometry l]" \
            "" \
            [table "Gain mismatch estimate at [corner_label $corner]" \
                 {Iin "gm/Id (1/V)" "sigma (%)" "3 sigma (%)"} $rows]]
        return [join $lines \n]
    }

    proc main {argv} {
        variable root
        variable schematic
        variable prefix
        variable model
        variable currents
        set usage "usage: tclsh blocks/clamped_mirror/pelgrom.tcl \[--corner CORNER\] \[--folder DIR\] \[--currents 1n,10n,...\]"
        set corner tt
        set folder [file join $root build pelgrom]
        if {[llength $argv] % 2} {
            error $usage
        }
        foreach {option value} $argv {
            switch -- $option {
                --corner   { set corner $value }
                --folder   { set folder $value }
                --currents { set currents [split $value ,] }
                default    { error $usage }
            }
        }
        compare::corner $corner
        foreach label $currents {
            number $label
        }

        set parameters [parameters [mismatch_file] $prefix]
        set handle [open $schematic]
        set geometry [geometry [read $handle] $model]
        close $handle

        set results [dict create]
        foreach label $currents {
            set text [compare::run [file join $folder ${corner}_$label] [deck $corner $label]]
            dict set results $label [read_run $text $label]
        }
        puts [report $corner $parameters $geometry $results]
    }

    proc command {argv} {
        if {[catch {main $argv} message]} {
            puts stderr "pelgrom: ERROR $message"
            return 1
        }
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [pelgrom::command $argv]
}
