# ----------------------------------------------------------------------
# pelgrom.test
# Pelgrom estimate of the M1 and M2 gain mismatch
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root blocks clamped_mirror pelgrom.tcl]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc close_to {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return $value
}

set kit_values {delvto 0.007 factuo 0.005 dw 3e-9 dl 3e-9}
set nine_units {w 2.5 l 10.0 count 9}

# A mirror_pair of two units a device; changes replace whole lines
proc pair {{changes {}}} {
    set text {
.subckt mirror_pair DA DB GA GB S B
xa11 DA  GA a12 B sg13_hv_nmos w=2.5u l=10u ng=1
xa12 a12 GA S   B sg13_hv_nmos w=2.5u l=10u ng=1
xb11 DB  GB b12 B sg13_hv_nmos w=2.5u l=10u ng=1
xb12 b12 GB S   B sg13_hv_nmos
+ w=2.5u l=10u ng=1
xda1 DA B DA B sg13_hv_nmos w=2.5u l=10u ng=1
.ends mirror_pair
.subckt other A B
xa11 A GA B B sg13_hv_nmos w=1u l=1u ng=1
.ends other
}
    return [string map $changes $text]
}

# Output of a run whose output current moves by exp(+-0.025) around
# 1 nA as VG2 steps by 1 mV, so gm/Id is 25 /V; changes replace figures
proc printed {{changes {}}} {
    set figures [dict create \
        sweep_low 1.05   input_low 1e-9   output_low [expr {1e-9 * exp(-0.025)}] \
        sweep_level 1.05 input_level 1e-9 output_level 1.002e-9 \
        sweep_high 1.05  input_high 1e-9  output_high [expr {1e-9 * exp(0.025)}]]
    foreach {name value} $changes {
        if {$value eq "-"} {
            dict unset figures $name
        } else {
            dict set figures $name $value
        }
    }
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------

# Hand calculation, 9 units of 2.5/10 at 6.3 /V: per unit 6.3 x 7 mV / 5 um
# = 8.82e-3, 0.005 / 5 = 1.0e-3, 3 nm / 2.5 um = 1.2e-3, 3 nm / 10 um =
# 0.3e-3, root sum of squares 8.96228e-3; the pair gives
# sqrt(2/9) x 8.96228e-3 = 0.422486 %
test pelgrom-hand {a hand-calculated point} -body {
    close_to [pelgrom::sigma_pct $kit_values $nine_units 6.3] 0.422486 1e-5
} -result ok

# One unit of 1/1 a device at 25 /V: sqrt(2) x sqrt(0.175^2 + 0.005^2 +
# 0.003^2 + 0.003^2) = 24.7661 %
test pelgrom-one-unit {one unit a device, no averaging} -body {
    close_to [pelgrom::sigma_pct $kit_values {w 1.0 l 1.0 count 1} 25] 24.7661 1e-5
} -result ok

test pelgrom-gm-id-zero {a gm/Id of zero fails} -body {
    pelgrom::sigma_pct $kit_values $nine_units 0
} -returnCodes error -result {pelgrom: gm/Id is 0, not positive}

test pelgrom-gm-id-small {a gm/Id just above zero leaves the geometry and mobility terms} -body {
    close_to [pelgrom::sigma_pct $kit_values $nine_units 1e-9] \
        [expr {100 * sqrt(2.0 / 9) * sqrt(1e-6 + 1.44e-6 + 0.09e-6)}] 1e-6
} -result ok

test pelgrom-gm-id-garbled {a gm/Id that is not a number fails} -body {
    pelgrom::sigma_pct $kit_values $nine_units 6.3x
} -returnCodes error -result {pelgrom: '6.3x' is not a number}

test pelgrom-no-units {a device of no units fails} -body {
    pelgrom::sigma_pct $kit_values {w 2.5 l 10.0 count 0} 6.3
} -returnCodes error -match glob -result {pelgrom: a unit of 2.5/10.0, 0 units,*}

# ----------------------------------------------------------------------
# Kit parameters
# ----------------------------------------------------------------------

test pelgrom-parameters {the NMOS set is read, the PMOS set and other parameters are not} -body {
    pelgrom::parameters [file join $cases pelgrom_mismatch_good.lib] sg13g2_hv_nmos
} -result {delvto 0.007 factuo 0.005 dw 3e-9 dl 3e-9}

test pelgrom-parameters-pmos {the PMOS set by its own prefix} -body {
    pelgrom::parameters [file join $cases pelgrom_mismatch_good.lib] sg13g2_hv_pmos
} -result {delvto 0.0045 factuo 0.004 dw 3e-9 dl 3e-9}

test pelgrom-parameters-kit {the kit's own file gives the HV NMOS set} -body {
    pelgrom::parameters [pelgrom::mismatch_file] sg13g2_hv_nmos
} -result {delvto 0.007 factuo 0.005 dw 3e-9 dl 3e-9}

test pelgrom-file-missing {a missing mismatch file fails} -body {
    pelgrom::parameters [file join $cases pelgrom_mismatch_none.lib] sg13g2_hv_nmos
} -returnCodes error -match glob -result {pelgrom: no mismatch file *pelgrom_mismatch_none.lib}

test pelgrom-parameter-missing {a missing parameter fails} -body {
    pelgrom::parameters [file join $cases pelgrom_mismatch_no_dl.lib] sg13g2_hv_nmos
} -returnCodes error -match glob -result {pelgrom: no sg13g2_hv_nmos_dl_mm in *}

test pelgrom-parameter-garbled {a garbled parameter fails} -body {
    pelgrom::parameters [file join $cases pelgrom_mismatch_garbled.lib] sg13g2_hv_nmos
} -returnCodes error -match glob -result {pelgrom: sg13g2_hv_nmos_delvto_mm is '0.0o7' in *}

test pelgrom-parameter-twice {a parameter given twice fails} -body {
    pelgrom::parameters [file join $cases pelgrom_mismatch_twice.lib] sg13g2_hv_nmos
} -returnCodes error -match glob -result {pelgrom: sg13g2_hv_nmos_factuo_mm is given twice in *}

test pelgrom-parameter-zero {a parameter of zero fails} -body {
    pelgrom::parameters [file join $cases pelgrom_mismatch_zero.lib] sg13g2_hv_nmos
} -returnCodes error -match glob -result {pelgrom: sg13g2_hv_nmos_dw_mm is '0' in *}

test pelgrom-wrong-device {a device with no parameters fails} -body {
    pelgrom::parameters [file join $cases pelgrom_mismatch_good.lib] nokit_nmos
} -returnCodes error -match glob -result {pelgrom: no nokit_nmos_delvto_mm in *}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

test pelgrom-geometry {units of both devices across a continued line, dummies and other cells left out} -body {
    pelgrom::geometry [pair] sg13_hv_nmos
} -result {w 2.5 l 10.0 count 2}

test pelgrom-geometry-schematic {the block's schematic gives nine units of 2.5/10} -body {
    set handle [open $pelgrom::schematic]
    set text [read $handle]
    close $handle
    pelgrom::geometry $text sg13_hv_nmos
} -result {w 2.5 l 10.0 count 9}

test pelgrom-geometry-unequal {units of two sizes fail} -body {
    pelgrom::geometry [pair {"xa12 a12 GA S   B sg13_hv_nmos w=2.5u l=10u" "xa12 a12 GA S   B sg13_hv_nmos w=2u l=10u"}] \
        sg13_hv_nmos
} -returnCodes error -result {pelgrom: units of 2.5/10.0 and 2.0/10.0 in one pair}

test pelgrom-geometry-uneven {devices of unequal unit counts fail} -body {
    pelgrom::geometry [pair {"xb11 DB  GB b12 B sg13_hv_nmos w=2.5u l=10u ng=1\n" ""}] sg13_hv_nmos
} -returnCodes error -result {pelgrom: device A has 2 units and device B 1}

test pelgrom-geometry-model {a unit of another model fails} -body {
    pelgrom::geometry [pair {"xa12 a12 GA S   B sg13_hv_nmos" "xa12 a12 GA S   B sg13_lv_nmos"}] sg13_hv_nmos
} -returnCodes error -result {pelgrom: 'xa12' of mirror_pair is a sg13_lv_nmos, not a sg13_hv_nmos}

test pelgrom-geometry-no-width {a unit without a width fails} -body {
    pelgrom::geometry [pair {"xa11 DA  GA a12 B sg13_hv_nmos w=2.5u" "xa11 DA  GA a12 B sg13_hv_nmos"}] sg13_hv_nmos
} -returnCodes error -result {pelgrom: 'xa11' of mirror_pair has no w in um}

test pelgrom-geometry-no-pair {a schematic without mirror_pair fails} -body {
    pelgrom::geometry [pair {mirror_pair mirror_twin}] sg13_hv_nmos
} -returnCodes error -result {pelgrom: no mirror_pair in the schematic}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

test pelgrom-run {gm/Id from the three sweeps, the gain from the level one} -body {
    set figures [pelgrom::read_run [printed] 1n]
    list [close_to [dict get $figures gm_id] 25.0 1e-9] [close_to [dict get $figures gain] 1.002 1e-9]
} -result {ok ok}

test pelgrom-run-missing {a missing figure fails} -body {
    pelgrom::read_run [printed {output_high -}] 1n
} -returnCodes error -result {compare: no figure 'output_high' in the output}

test pelgrom-run-garbled {a garbled figure fails} -body {
    pelgrom::read_run [printed {output_low 9.7e-1O}] 1n
} -returnCodes error -result {compare: figure 'output_low' is '9.7e-1O', not a number}

test pelgrom-run-short {a sweep that stops short of the target fails} -body {
    pelgrom::read_run [printed {sweep_high 0.99}] 1n
} -returnCodes error -result {pelgrom: the sweep with VG2 high did not end at the target}

test pelgrom-run-end {a sweep that ends exactly at the target passes} -body {
    close_to [dict get [pelgrom::read_run [printed {sweep_high 1.0}] 1n] gm_id] 25.0 1e-9
} -result ok

test pelgrom-run-input-off {an input 2 ppm off its target fails} -body {
    pelgrom::read_run [printed {input_level 1.000002e-9}] 1n
} -returnCodes error -result {pelgrom: the input current is 1.000002e-9, not 1e-9}

test pelgrom-run-input-near {an input 0.5 ppm off its target passes} -body {
    close_to [dict get [pelgrom::read_run [printed {input_level 1.0000005e-9}] 1n] gm_id] 25.0 1e-9
} -result ok

test pelgrom-run-falling {an output that falls as VG2 rises fails} -body {
    pelgrom::read_run [printed {output_low 1.1e-9 output_high 0.9e-9}] 1n
} -returnCodes error -result {pelgrom: the output does not rise with VG2 (1.1e-9 to 9e-10)}

test pelgrom-run-zero {an output of zero fails} -body {
    pelgrom::read_run [printed {output_low 0}] 1n
} -returnCodes error -result {pelgrom: the output current with VG2 low is 0.0}

test pelgrom-run-label {an input label that is not a current fails} -body {
    pelgrom::read_run [printed] 1x
} -returnCodes error -result {'1x' is not a current}

cleanupTests
