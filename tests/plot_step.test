# ----------------------------------------------------------------------
# plot_step.test
# Plot of the clamped mirror's step response
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root doc plots clamped_mirror_step.py]
set cases  [file join $root tests cases]
set work   [file join $root build tests plot_step]
file delete -force $work
file mkdir $work

# Runs the plot script with these arguments after the output; returns
# the exit code and what it printed
proc run_script {png arguments} {
    set code [catch {exec python3 $::script $png {*}$arguments 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "plot_step: python3 did not run: $output"
        }
        set code [lindex $status 2]

        # exec adds a line of its own for the exit code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Runs the plot script on pairs of a label and a case
proc plot {png runs} {
    set arguments [list --title "test case [file rootname [file tail $png]]"]
    foreach {label name} $runs {
        lappend arguments --run "$label=[file join $::cases $name]"
    }
    return [run_script $png $arguments]
}

# Exit code, whether the message matches, whether a PNG was written and
# the number of lines printed
proc refused {png runs pattern} {
    lassign [plot $png $runs] code output
    list $code [string match $pattern $output] [file exists $png] [line_count $output]
}

# Number of lines printed
proc line_count {output} {
    llength [split [string trim $output] \n]
}

# Lines naming the columns
proc columns {output} {
    lsearch -all -inline [split $output \n] "column *"
}

# Width, height and size in bytes of a PNG file
proc png_shape {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "plot_step: $path is not a PNG"
    }
    binary scan $data @16II width height
    return [list $width $height [string length $data]]
}

set both {"tt 10 nA" step_10n_tt.txt "ff_cold 10 nA" step_10n_ff.txt "tt 10 uA" step_10u_tt.txt}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

# A missing matplotlib fails the tests, it never skips them
test step-matplotlib {matplotlib is importable by the python3 on PATH} -body {
    catch {exec python3 -c "import matplotlib"}
} -result 0

test step-good {three good runs give a PNG of about 900 x 450 px under 150 kB} -body {
    set png [file join $work good.png]
    lassign [plot $png $both] code output
    lassign [png_shape $png] width height size
    list $code [expr {abs($width - 900) <= 20}] [expr {abs($height - 450) <= 20}] [expr {$size < 150000}]
} -result {0 1 1 1}

test step-columns {runs of one Ic share a column, and a run just over 2 ms switches it to ms} -body {
    lassign [plot [file join $work columns.png] $both] code output
    list $code {*}[columns $output]
} -result {0 {column 1: Ic = 1e-08 A, time in us, runs: tt 10 nA, ff_cold 10 nA}\
    {column 2: Ic = 1e-05 A, time in ms, runs: tt 10 uA}}

test step-order-up {runs given by increasing Ic give columns by increasing Ic} -body {
    lassign [plot [file join $work up.png] {"ff_cold 10 nA" step_10n_ff.txt "tt 10 uA" step_10u_tt.txt}] code output
    list $code {*}[columns $output]
} -result {0 {column 1: Ic = 1e-08 A, time in us, runs: ff_cold 10 nA}\
    {column 2: Ic = 1e-05 A, time in ms, runs: tt 10 uA}}

test step-order-down {runs given by decreasing Ic give columns by increasing Ic as well} -body {
    lassign [plot [file join $work down.png] {"tt 10 uA" step_10u_tt.txt "ff_cold 10 nA" step_10n_ff.txt}] code output
    list $code {*}[columns $output]
} -result {0 {column 1: Ic = 1e-08 A, time in us, runs: ff_cold 10 nA}\
    {column 2: Ic = 1e-05 A, time in ms, runs: tt 10 uA}}

# ----------------------------------------------------------------------
# Refusals of a wave file
# ----------------------------------------------------------------------

test step-no-file {a missing file fails and draws nothing} -body {
    refused [file join $work absent.png] {tt step_absent.txt} "*no file*step_absent.txt"
} -result {2 1 0 1}

test step-short-row {a row of 9 columns fails} -body {
    refused [file join $work short_row.png] {tt step_short_row.txt} "*step_short_row.txt line 13: 9 columns, not 10"
} -result {2 1 0 1}

test step-number {a garbled number fails} -body {
    refused [file join $work number.png] {tt step_number.txt} "*step_number.txt line 12: '1.3e-0x8' is not a number"
} -result {2 1 0 1}

test step-nan {a value that is not finite fails} -body {
    refused [file join $work nan.png] {tt step_nan.txt} "*step_nan.txt line 12: 'nan' is not a number"
} -result {2 1 0 1}

test step-rows {9 rows fail, one fewer than the 10 of the ff_cold case} -body {
    refused [file join $work rows.png] {tt step_nine_rows.txt} "*step_nine_rows.txt: 9 rows, fewer than 10"
} -result {2 1 0 1}

test step-times {a time of v(vclamp) unlike the time of iout fails} -body {
    refused [file join $work times.png] {tt step_times.txt} \
        "*step_times.txt line 8: time 2.7586206897e-04 of v(vclamp) is not time 4.8275862069e-04 of iout"
} -result {2 1 0 1}

test step-time-repeated {a time equal to the one before fails} -body {
    refused [file join $work repeated.png] {tt step_repeated.txt} \
        "*step_repeated.txt line 6: time 2.7586206897e-04 does not increase"
} -result {2 1 0 1}

test step-ic-drift {a v(tic) that moves fails} -body {
    refused [file join $work ic_drift.png] {tt step_ic_drift.txt} \
        "*step_ic_drift.txt line 15: v(tic) 1.0000000100e-08 is not 1.0000000000e-08 of line 1"
} -result {2 1 0 1}

test step-ic-zero {a v(tic) of zero fails} -body {
    refused [file join $work ic_zero.png] {tt step_ic_zero.txt} \
        "*step_ic_zero.txt: v(tic) 0.0000000000e+00 is not a positive current"
} -result {2 1 0 1}

test step-delay-drift {a v(tdelay) that moves fails} -body {
    refused [file join $work delay_drift.png] {tt step_delay_drift.txt} \
        "*step_delay_drift.txt line 20: v(tdelay) 1.0010000000e-06 is not 1.0000000000e-06 of line 1"
} -result {2 1 0 1}

test step-delay-late {a step at the last time fails} -body {
    refused [file join $work delay_late.png] {tt step_delay_late.txt} \
        "*step_delay_late.txt: v(tdelay) 2.0000000000e-05 lies outside the time span 0 to 2e-05 s"
} -result {2 1 0 1}

test step-bad-among-good {a bad file after good ones still draws nothing} -body {
    refused [file join $work among.png] {tt step_10n_tt.txt ff step_number.txt} "*is not a number"
} -result {2 1 0 1}

# ----------------------------------------------------------------------
# Refusals of the arguments
# ----------------------------------------------------------------------

test step-run-no-equals {a --run without LABEL= fails} -body {
    set png [file join $work no_equals.png]
    lassign [run_script $png [list --title test --run [file join $cases step_10n_tt.txt]]] code output
    list $code [string match "*--run '*.txt' is not LABEL=FILE" $output] [file exists $png] [line_count $output]
} -result {2 1 0 1}

test step-run-no-label {a --run with an empty label fails} -body {
    set png [file join $work no_label.png]
    lassign [run_script $png [list --title test --run "=[file join $cases step_10n_tt.txt]"]] code output
    list $code [string match "*is not LABEL=FILE" $output] [file exists $png] [line_count $output]
} -result {2 1 0 1}

test step-no-run {no --run fails} -body {
    set png [file join $work no_run.png]
    lassign [run_script $png [list --title test]] code output
    list $code [string match "*ERROR no --run given" $output] [file exists $png] [line_count $output]
} -result {2 1 0 1}

test step-label-twice {one label given to two runs fails} -body {
    refused [file join $work twice.png] {tt step_10n_tt.txt tt step_10u_tt.txt} "*run label 'tt' given twice"
} -result {2 1 0 1}

test step-no-title {a plot without a title naming its runs fails} -body {
    set png [file join $work untitled.png]
    lassign [run_script $png [list --run "tt=[file join $cases step_10n_tt.txt]"]] code output
    list $code [file exists $png]
} -result {2 0}

cleanupTests
