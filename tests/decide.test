# ----------------------------------------------------------------------
# decide.test
# Read decisions of the pattern bench on made-up waves
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root      [file normalize [file join [file dirname [info script]] ..]]
set script    [file join $root benches weight_column decide.tcl]
set sequencer [file join $root blocks weight_column sequencer.v]
set cases     [file join $root tests cases]
set work      [file join $root build tests decide]
source $script

file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc close_to {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return $value
}

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Exit code and output of one script run
proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            set code $error
        }
    }
    return [list $code $output]
}

# Exit code, the number of figure lines and the output of a run on a
# folder
proc refused {folder} {
    lassign [run $folder] code output
    set figures [regexp -all -line {^\s*(errors|reads|margin_lsb|weakest_one_lsb|strongest_zero_lsb)\s*=} $output]
    return [list $code $figures $output]
}

# Folder holding a schedule and a wave, each a case file name or, when
# it holds a line break, the text itself; an empty name leaves the file out
proc folder {name schedule out} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    foreach source [list $schedule $out] target {pattern_schedule.txt pattern_out.txt} {
        if {$source eq ""} {
            continue
        }
        if {[string first \n $source] >= 0} {
            write [file join $folder $target] $source
        } else {
            file copy [file join $::cases $source] [file join $folder $target]
        }
    }
    return $folder
}

# Schedule of the made-up runs, with a short period
set period     1e-8
set first_edge 1e-7
set unit       5e-7
set schedule   "period 1E-08\nfirst_edge 1e-07\nunit 5e-07\n"

# Current of every read at the nominal unit, in the order of the reads
proc nominal {} {
    lmap entry [decide::reads $::period $::first_edge] {
        expr {[lindex $entry 2] * $::unit}
    }
}

# Wave that holds each given current from a quarter period before its
# strobe to a quarter period after it, as wrdata prints it; changes
# maps a read's index to the current a quarter period before its strobe
# and the current three quarters of a period after it
proc wave_text {currents {changes {}}} {
    set lines [list [format " %.12e  %.12e" 0.0 0.0]]
    set k 0
    foreach entry [decide::reads $::period $::first_edge] value $currents {
        set time [lindex $entry 3]
        if {[dict exists $changes $k]} {
            lassign [dict get $changes $k] before after
            lappend lines [format " %.12e  %.12e" [expr {$time - $::period / 4}] $before]
            lappend lines [format " %.12e  %.12e" [expr {$time + 3 * $::period / 4}] $after]
        } else {
            lappend lines [format " %.12e  %.12e" [expr {$time - $::period / 4}] $value]
            lappend lines [format " %.12e  %.12e" [expr {$time + $::period / 4}] $value]
        }
        incr k
    }
    lappend lines [format " %.12e  %.12e" [expr {$time + $::period}] 0.0]
    return "[join $lines \n]\n"
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return none
}

# Row of reads.csv for a pass and cell
proc csv_row {folder pass cell} {
    foreach line [split [text_of [file join $folder reads.csv]] \n] {
        if {[string match "$pass,$cell,*" $line]} {
            return [split $line ,]
        }
    }
    return none
}

# Index of a read in the order of the reads
proc index {pass cell} {
    expr {$pass * 16 + $cell}
}

# ----------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------

test counts-sequencer {the four cycle counts are the parameter defaults of sequencer.v} -body {
    set text [text_of $sequencer]
    lmap name {STARTUP WRITE GAP READ} {
        if {![regexp "parameter\\s+(?:\\\[15:0\\\]\\s+)?$name\\s*=\\s*(?:16'd)?(\\d+)" $text -> value]} {
            list $name missing
        } elseif {$value != [decide::count $name]} {
            list $name $value [decide::count $name]
        } else {
            list $name ok
        }
    }
} -result {{STARTUP ok} {WRITE ok} {GAP ok} {READ ok}}

test words-sequencer {the 20 words are those of the word function of sequencer.v} -body {
    set text [text_of $sequencer]
    if {![regexp {function\s+\[15:0\]\s+word;(.*?)endfunction} $text -> body]} {
        error "no word function in sequencer.v"
    }
    set listed [dict create]
    foreach {-> pass value} [regexp -all -inline {5'd(\d+):\s*word\s*=\s*16'h([0-9a-fA-F]+);} $body] {
        dict set listed $pass [expr {"0x$value"}]
    }
    if {![regexp {default:\s*word\s*=\s*16'h([0-9a-fA-F]+)\s*<<\s*\(pass\s*-\s*5'd(\d+)\);} $body -> base offset]} {
        error "no shift of the walking one in sequencer.v"
    }
    set differ {}
    for {set pass 0} {$pass < 20} {incr pass} {
        if {[dict exists $listed $pass]} {
            set word [dict get $listed $pass]
        } else {
            set word [expr {(("0x$base") << ($pass - $offset)) & 0xffff}]
        }
        if {$word != [lindex $decide::words $pass]} {
            lappend differ $pass
        }
    }
    list [decide::passes] [dict size $listed] $differ
} -result {20 4 {}}

test words-last-pass {sequencer.v ends after pass 19} -body {
    regexp {LAST_PASS\s*=\s*5'd(\d+);} [text_of $sequencer] -> last
    set last
} -result 19

test expected-bits {expected bits come from the words} -body {
    list [decide::expected 0 5] [decide::expected 1 5] [decide::expected 2 5] [decide::expected 3 5] \
        [decide::expected 9 5] [decide::expected 9 4] [decide::expected 19 15] [decide::expected 19 14]
} -result {0 1 1 0 1 0 1 0}

test expected-outside {a read outside the 20 passes is an error} -body {
    decide::expected 20 0
} -returnCodes error -match glob -result "*no read of cell 0 in pass 20*"

# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

# Hand calculation for pass 2, cell 5 at a period of 50 ns and a first
# edge at 1 us: S(2) = 161 + 2 x 193 = 547, R = 547 + 48 + 1 + 5 x 9 = 641,
# the wordline falls after edge 650, and the strobe is at
# 1 us + 649 x 50 ns - 25 ns = 33.425 us.
test timing-hand {the strobe of pass 2, cell 5 is at 33.425 us} -body {
    list [decide::fall_edge 2 5] [close_to [decide::strobe 2 5 50e-9 1e-6] 33.425e-6 1e-12]
} -result {650 ok}

test timing-ends {the first read falls after edge 219, the last after edge 4021} -body {
    list [decide::fall_edge 0 0] [decide::fall_edge 19 15]
} -result {219 4021}

test timing-reads {320 reads in order of pass and cell, 9 periods apart within a pass} -body {
    set reads [decide::reads 50e-9 1e-6]
    list [llength $reads] [lrange [lindex $reads 37] 0 2] \
        [close_to [expr {[lindex $reads 38 3] - [lindex $reads 37 3]}] 450e-9 1e-12]
} -result {320 {2 5 1} ok}

# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

# Between 1 us at 200 nA and 3 us at 800 nA, 1.5 us lies a quarter of
# the way, at 200 nA + 0.25 x 600 nA = 350 nA.
test interpolate-between {a strobe between two samples takes the line between them} -body {
    close_to [decide::current {{0 0} {1e-6 2e-7} {3e-6 8e-7} {4e-6 0}} 1.5e-6] 3.5e-7 1e-12
} -result ok

test interpolate-sample {a strobe on a sample takes its value} -body {
    decide::current {{0 0} {1e-6 2e-7} {3e-6 8e-7}} 1e-6
} -result 2e-7

test interpolate-twice {at a time printed twice the later sample counts} -body {
    decide::current {{0 0} {1e-6 2e-7} {1e-6 3e-7} {3e-6 8e-7}} 1e-6
} -result 3e-7

test interpolate-ends {strobes on the first and last samples take their values} -body {
    list [decide::current {{1e-6 2e-7} {3e-6 8e-7}} 1e-6] [decide::current {{1e-6 2e-7} {3e-6 8e-7}} 3e-6]
} -result {2e-7 8e-7}

test interpolate-early {a strobe before the wave is an error} -body {
    decide::current {{1e-6 2e-7} {3e-6 8e-7}} 0.999e-6
} -returnCodes error -match glob -result "*starts at 1e-06 s, after the strobe at 9.99e-07 s*"

test interpolate-late {a strobe after the wave is an error} -body {
    decide::current {{1e-6 2e-7} {3e-6 8e-7}} 3.001e-6
} -returnCodes error -match glob -result "*ends at 3e-06 s, before the strobe at 3.001e-06 s*"

# ----------------------------------------------------------------------
# Threshold
# ----------------------------------------------------------------------

# Half the unit of 500 nA is 250 nA; 0.1 pA is 2e-7 of the unit.
set zero {0 1 0 0 0.0}
set one  {1 1 1 0 5e-7}

test threshold-one-above {an expected one just above half the unit reads 1} -body {
    set figures [decide::judge [list {0 0 1 0 2.500001e-7} $zero] 5e-7]
    list [dict get $figures errors] [close_to [dict get $figures margin] 2e-7 1e-6] \
        [lindex [dict get $figures rows] 0 end]
} -result {0 ok 1}

test threshold-one-below {an expected one just below half the unit reads 0} -body {
    set figures [decide::judge [list {0 0 1 0 2.499999e-7} $zero] 5e-7]
    list [dict get $figures errors] [close_to [dict get $figures margin] -2e-7 1e-6] \
        [lindex [dict get $figures rows] 0 end]
} -result {1 ok 0}

test threshold-zero-below {an expected zero just below half the unit reads 0} -body {
    set figures [decide::judge [list {0 0 0 0 2.499999e-7} $one] 5e-7]
    list [dict get $figures errors] [close_to [dict get $figures margin] 2e-7 1e-6] \
        [lindex [dict get $figures rows] 0 end]
} -result {0 ok 0}

test threshold-zero-above {an expected zero just above half the unit reads 1} -body {
    set figures [decide::judge [list {0 0 0 0 2.500001e-7} $one] 5e-7]
    list [dict get $figures errors] [close_to [dict get $figures margin] -2e-7 1e-6] \
        [lindex [dict get $figures rows] 0 end]
} -result {1 ok 1}

test threshold-unit {a unit of zero is an error} -body {
    decide::judge [list $zero $one] 0
} -returnCodes error -match glob -result "*unit 0 is not positive*"

test threshold-one-kind {reads without an expected zero are an error} -body {
    decide::judge [list $one $one] 5e-7
} -returnCodes error -match glob -result "*no expected one or no expected zero*"

# ----------------------------------------------------------------------
# Means
# ----------------------------------------------------------------------

# Ones at 400 nA and 500 nA give a mean of 0.9 unit; zeros at 0 and
# 50 nA and 100 nA give 0.1 unit.
test mean-levels {the means of the ones and the zeros, in units} -body {
    set figures [decide::judge [list {0 0 1 0 4e-7} {0 1 0 0 0.0} {0 2 1 0 5e-7} \
        {0 3 0 0 5e-8} {0 4 0 0 1e-7}] 5e-7]
    list [close_to [dict get $figures mean_one] 0.9 1e-12] [close_to [dict get $figures mean_zero] 0.1 1e-12]
} -result {ok ok}

# ----------------------------------------------------------------------
# Worst reads, in both orders
# ----------------------------------------------------------------------

proc worst {reads} {
    set figures [decide::judge $reads 5e-7]
    list [format %.6g [dict get $figures margin]] [format %.6g [dict get $figures weakest]] \
        [format %.6g [dict get $figures strongest]]
}

proc levels {bit args} {
    lmap level $args {list 0 0 $bit 0 [expr {$level * 5e-7}]}
}

test weakest-one-first {the weakest one counts when it is read first} -body {
    worst [concat [levels 1 0.6 0.8 0.9] [levels 0 0.1]]
} -result {0.1 0.6 0.1}

test weakest-one-last {the weakest one counts when it is read last} -body {
    worst [concat [levels 0 0.1] [levels 1 0.9 0.8 0.6]]
} -result {0.1 0.6 0.1}

test strongest-zero-first {the strongest zero counts when it is read first} -body {
    worst [concat [levels 0 0.45 0.1 0.2] [levels 1 1.0]]
} -result {0.05 1 0.45}

test strongest-zero-last {the strongest zero counts when it is read last} -body {
    worst [concat [levels 1 1.0] [levels 0 0.2 0.1 0.45]]
} -result {0.05 1 0.45}

test margin-one-worse-first {a one nearer the threshold than every zero sets the margin, read first} -body {
    worst [concat [levels 1 0.55 0.9] [levels 0 0.1 0.4]]
} -result {0.05 0.55 0.4}

test margin-zero-worse-last {a zero nearer the threshold than every one sets the margin, read last} -body {
    worst [concat [levels 1 0.9 0.55] [levels 0 0.1 0.48]]
} -result {0.02 0.55 0.48}

# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

test schedule-good {the schedule reads numbers as ngspice prints them} -body {
    set times [decide::schedule [file join $cases decide_schedule_good.txt]]
    list [dict get $times period] [dict get $times first_edge] [dict get $times unit]
} -result {1e-8 1e-7 5e-7}

test schedule-each-key {a schedule without any one of its keys is an error} -body {
    set lines [split [string trim $schedule] \n]
    lmap line $lines {
        set path [file join $work without.txt]
        write $path "[join [lsearch -all -inline -exact -not $lines $line] \n]\n"
        catch {decide::schedule $path} message
        regexp -inline {no key '\w+'} $message
    }
} -result {{{no key 'period'}} {{no key 'first_edge'}} {{no key 'unit'}}}

test schedule-twice {a key given twice is an error} -body {
    set path [file join $work twice.txt]
    write $path "${schedule}unit 5e-07\n"
    decide::schedule $path
} -returnCodes error -match glob -result "*key 'unit' given twice*"

test schedule-not-positive {a negative period and a unit of zero are errors, a tiny period is not} -body {
    set path [file join $work signs.txt]
    set result {}
    foreach {key value} {period -1E-08 unit 0 period 1e-30} {
        write $path [string map [list "$key [dict get {period 1E-08 unit 5e-07} $key]" "$key $value"] $schedule]
        if {[catch {decide::schedule $path} message]} {
            lappend result [regexp -inline {\w+ \S+ in \S+ is not positive} $message]
        } else {
            lappend result [dict get $message $key]
        }
    }
    regsub -all {in \S+ } $result {} result
    set result
} -result {{{period -1e-08 is not positive}} {{unit 0 is not positive}} 1e-30}

test schedule-octal {a number with a leading zero stays decimal} -body {
    decide::number 010
} -result 10.0

test schedule-hexadecimal {hexadecimal, inf and nan are not numbers} -body {
    list [decide::number 0x10] [decide::number inf] [decide::number nan] [decide::number 1e400]
} -result {{} {} {} {}}

test wave-good {a wave with leading spaces and a time printed twice is read} -body {
    set path [file join $work twice_wave.txt]
    write $path " 0.0e+00  1.0e-07\n 1.0e-06  2.0e-07\n 1.0e-06  2.0e-07\n\n 2.0e-06  3.0e-07\n"
    decide::wave $path
} -result {{0.0 1e-7} {1e-6 2e-7} {1e-6 2e-7} {2e-6 3e-7}}

test wave-missing {a missing wave is an error} -body {
    decide::wave [file join $work nowhere.txt]
} -returnCodes error -match glob -result "*no file*nowhere.txt*"

# ----------------------------------------------------------------------
# Runs of 320 reads
# ----------------------------------------------------------------------

test run-nominal {every read at its nominal current is right, with half a unit of margin} -body {
    set folder [folder nominal $schedule [wave_text [nominal]]]
    lassign [run $folder] code output
    list $code [figure $output errors] [figure $output reads] [figure $output margin_lsb] \
        [figure $output weakest_one_lsb] [figure $output strongest_zero_lsb] \
        [llength [split [string trim [text_of [file join $folder reads.csv]]] \n]]
} -result {0 0 320 0.5 1 0 321}

# A run of the first four passes holds 64 reads; the wave is cut a
# period after the last strobe of pass 3, so a fifth pass would fail. A
# flat wave at zero reads every one wrong: 16 in all ones and 8 in each
# checkerboard.
test run-passes {a run of the first four passes is judged on its 64 reads} -body {
    set reads [decide::reads $period $first_edge 4]
    set text [format "0 0\n%.17g 0\n" [expr {[lindex $reads end 3] + $period}]]
    lassign [run [folder passes "${schedule}passes 4\n" $text]] code output
    list $code [figure $output reads] [figure $output errors]
} -result {0 64 32}

foreach {name value} {zero 0 many 21 part 2.5} {
    test refuse-passes-$name "a count of passes of $value fails with no figure" -body {
        refused [folder passes_$name "${schedule}passes $value\n" "0 0\n1 0\n"]
    } -match glob -result [list 2 0 "*passes $value in*is not a whole number from 1 to 20*"]
}

test run-csv {reads.csv holds the header and one row a read} -body {
    set folder [file join $work nominal]
    list [lindex [split [text_of [file join $folder reads.csv]] \n] 0] [lrange [csv_row $folder 3 1] 0 2] \
        [lindex [csv_row $folder 3 1] end]
} -result {pass,cell,expected,strobe_s,current_a,read {3 1 0} 0}

test run-flipped-one {an expected one read as zero is one error} -body {
    set currents [lreplace [nominal] [index 3 0] [index 3 0] 0.0]
    set folder [folder flipped_one $schedule [wave_text $currents]]
    lassign [run $folder] code output
    list $code [figure $output errors] [figure $output margin_lsb] [figure $output weakest_one_lsb] \
        [lindex [csv_row $folder 3 0] 2] [lindex [csv_row $folder 3 0] end]
} -result {0 1 -0.5 0 1 0}

test run-flipped-zero {an expected zero read as one is one error} -body {
    set currents [lreplace [nominal] [index 12 7] [index 12 7] $unit]
    set folder [folder flipped_zero $schedule [wave_text $currents]]
    lassign [run $folder] code output
    list $code [figure $output errors] [figure $output margin_lsb] [figure $output strongest_zero_lsb] \
        [lindex [csv_row $folder 12 7] 2] [lindex [csv_row $folder 12 7] end]
} -result {0 1 -0.5 1 0 1}

# The strobe of pass 2, cell 5 is at 100 ns + 649 x 10 ns - 5 ns =
# 6.585 us. The wave holds 300 nA a quarter period before it and 700 nA
# three quarters after it, so the strobe reads 300 nA + 0.25 x 400 nA =
# 400 nA, 0.8 of the unit.
test run-between {the strobe of pass 2, cell 5 lands between two samples} -body {
    set folder [folder between $schedule [wave_text [nominal] [dict create [index 2 5] {3e-7 7e-7}]]]
    lassign [run $folder] code output
    set row [csv_row $folder 2 5]
    list $code [figure $output errors] [figure $output weakest_one_lsb] \
        [close_to [lindex $row 3] 6.585e-6 1e-9] [close_to [lindex $row 4] 4e-7 1e-9] [lindex $row end]
} -result {0 0 0.8 ok ok 1}

test run-signoff-dir {without a folder the script reads SIGNOFF_DIR} -body {
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) [file join $work nominal]
    lassign [run] code output
    if {$saved eq ""} {
        unset env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $saved
    }
    list $code [figure $output errors] [figure $output reads]
} -result {0 0 320}

test run-span {a wave from exactly the first strobe to exactly the last is decided} -body {
    set reads [decide::reads $period $first_edge]
    set text [format "%.17g 0\n%.17g 0\n" [lindex $reads 0 3] [lindex $reads end 3]]
    lassign [run [folder span $schedule $text]] code output
    list $code [figure $output errors] [figure $output weakest_one_lsb] [figure $output strongest_zero_lsb]
} -result {0 48 0 0}

test run-flat {a flat wave of two points over the whole run reads 48 ones wrong} -body {
    lassign [run [folder flat decide_schedule_good.txt decide_out_flat.txt]] code output
    list $code [figure $output errors] [figure $output reads] [figure $output margin_lsb]
} -result {0 48 320 -0.5}

# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

test refuse-folder {a missing folder fails with no figure} -body {
    refused [file join $work nowhere]
} -match glob -result {2 0 {*no folder*nowhere*}}

test refuse-schedule-file {a missing schedule fails with no figure} -body {
    refused [folder no_schedule "" decide_out_flat.txt]
} -match glob -result {2 0 {*no file*pattern_schedule.txt*}}

test refuse-wave-file {a missing wave fails with no figure} -body {
    refused [folder no_wave decide_schedule_good.txt ""]
} -match glob -result {2 0 {*no file*pattern_out.txt*}}

test refuse-key {a schedule without the unit fails with no figure} -body {
    refused [folder no_unit decide_schedule_no_unit.txt decide_out_flat.txt]
} -match glob -result {2 0 {*no key 'unit'*}}

test refuse-schedule-garbled {a schedule line of three fields fails with no figure} -body {
    refused [folder schedule_garbled decide_schedule_garbled.txt decide_out_flat.txt]
} -match glob -result {2 0 {*garbled line 'period 1E-08 s'*}}

test refuse-schedule-word {a schedule value with a unit suffix fails with no figure} -body {
    refused [folder schedule_word decide_schedule_word.txt decide_out_flat.txt]
} -match glob -result {2 0 {*garbled line 'unit 500n'*}}

test refuse-period {a period of zero fails with no figure} -body {
    refused [folder period_zero decide_schedule_period_zero.txt decide_out_flat.txt]
} -match glob -result {2 0 {*period 0 in *is not positive*}}

test refuse-unit {a negative unit fails with no figure} -body {
    refused [folder unit_negative decide_schedule_unit_negative.txt decide_out_flat.txt]
} -match glob -result {2 0 {*unit -5e-07 in *is not positive*}}

test refuse-wave-garbled {a wave line of one field fails with no figure} -body {
    refused [folder wave_garbled decide_schedule_good.txt decide_out_garbled.txt]
} -match glob -result {2 0 {*garbled line '5.000000000000e-05'*}}

test refuse-wave-word {a wave value of nan fails with no figure} -body {
    refused [folder wave_word decide_schedule_good.txt decide_out_word.txt]
} -match glob -result {2 0 {*garbled line '5.000000000000e-05  nan'*}}

test refuse-one-point {a wave of one point fails with no figure} -body {
    refused [folder one_point decide_schedule_good.txt decide_out_one_point.txt]
} -match glob -result {2 0 {*holds fewer than 2 points (1)*}}

test refuse-empty {an empty wave fails with no figure} -body {
    refused [folder empty decide_schedule_good.txt "\n"]
} -match glob -result {2 0 {*holds fewer than 2 points (0)*}}

test refuse-backwards {a wave whose time falls fails with no figure} -body {
    refused [folder backwards decide_schedule_good.txt decide_out_backwards.txt]
} -match glob -result {2 0 {*time 4.000000000000e-05 falls back*}}

# The last strobe is at 100 ns + 4020 x 10 ns - 5 ns = 40.295 us and the
# first at 100 ns + 218 x 10 ns - 5 ns = 2.275 us; the waves below miss
# them by 1 ns.
test refuse-short {a wave that ends 1 ns before the last strobe fails with no figure} -body {
    refused [folder short decide_schedule_good.txt decide_out_short.txt]
} -match glob -result {2 0 {*ends at 4.0294e-05 s, before the strobe at 4.0295e-05 s*}}

test refuse-late {a wave that starts 1 ns after the first strobe fails with no figure} -body {
    refused [folder late decide_schedule_good.txt decide_out_late.txt]
} -match glob -result {2 0 {*starts at 2.276e-06 s, after the strobe at 2.275e-06 s*}}

test refuse-no-folder {no folder and no SIGNOFF_DIR fails with no figure} -body {
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    unset -nocomplain env(SIGNOFF_DIR)
    lassign [run] code output
    if {$saved ne ""} {
        set env(SIGNOFF_DIR) $saved
    }
    list $code [regexp -line {^errors =} $output] $output
} -match glob -result {2 0 {*SIGNOFF_DIR is not set*}}

test refuse-arguments {two folders fail with no figure} -body {
    lassign [run [file join $work nominal] [file join $work flat]] code output
    list $code [regexp -line {^errors =} $output] $output
} -match glob -result {2 0 {*usage*}}

cleanupTests
