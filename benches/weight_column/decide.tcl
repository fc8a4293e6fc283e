# ----------------------------------------------------------------------
# decide.tcl
# Bits read by the weight column's pattern bench
# ----------------------------------------------------------------------

namespace eval decide {

    # ------------------------------------------------------------------
    # Sequencer
    # ------------------------------------------------------------------

    # Cycle counts, the parameter defaults of the sequencer
    variable counts {
        STARTUP  160
        WRITE    3
        GAP      1
        READ     8
    }

    # Word written in each pass, cell k holding bit k
    variable words {
        0x0000  0xffff  0xaaaa  0x5555
        0x0001  0x0002  0x0004  0x0008
        0x0010  0x0020  0x0040  0x0080
        0x0100  0x0200  0x0400  0x0800
        0x1000  0x2000  0x4000  0x8000
    }

    variable cells 16

    # Keys of pattern_schedule.txt
    variable keys {period first_edge unit}

    proc count {name} {
        variable counts
        return [dict get $counts $name]
    }

    proc passes {} {
        variable words
        return [llength $words]
    }

    # Bit that cell holds in pass
    proc expected {pass cell} {
        variable words
        variable cells
        if {$pass < 0 || $pass >= [passes] || $cell < 0 || $cell >= $cells} {
            error "decide: no read of cell $cell in pass $pass"
        }
        return [expr {([lindex $words $pass] >> $cell) & 1}]
    }

    # Rising edge after reset at which the read wordline of the cell
    # falls; its last high cycle ends there
    proc fall_edge {pass cell} {
        variable cells
        set write  [count WRITE]
        set gap    [count GAP]
        set read   [count READ]
        set length [expr {$cells * $write + $gap + $cells * ($read + 1)}]

        set start [expr {[count STARTUP] + 1 + $pass * $length}]
        set first [expr {$start + $cells * $write + $gap + $cell * ($read + 1)}]
        return [expr {$first + $read + 1}]
    }

    # Strobe time of the read, half a period before its wordline falls
    proc strobe {pass cell period first_edge} {
        set edge [fall_edge $pass $cell]
        return [expr {$first_edge + ($edge - 1) * $period - $period / 2.0}]
    }

    # Pass, cell, expected bit and strobe time of every read, in order
    proc reads {period first_edge {count ""}} {
        variable cells
        if {$count eq ""} {
            set count [passes]
        }
        set result {}
        for {set pass 0} {$pass < $count} {incr pass} {
            for {set cell 0} {$cell < $cells} {incr cell} {
                lappend result [list $pass $cell [expected $pass $cell] \
                    [strobe $pass $cell $period $first_edge]]
            }
        }
        return $result
    }

    # ------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------

    # Value of a decimal number as ngspice prints it, or empty. Hexadecimal,
    # nan and inf are refused. The value is taken by scan, not expr, so
    # that a leading zero stays decimal.
    proc number {text} {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
            return ""
        }
        set value [scan $text %g]
        if {![string is double -strict $value] || abs($value) > 1e300} {
            return ""
        }
        return $value
    }

    proc lines_of {path} {
        if {![file isfile $path]} {
            error "decide: no file $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        return [split $text \n]
    }

    # Dictionary of pattern_schedule.txt. Every line that is not blank
    # must be a key and a number, and each key is given once.
    proc schedule {path} {
        variable keys
        set result [dict create]
        foreach line [lines_of $path] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                continue
            }
            lassign $fields key text
            set value [number $text]
            if {[llength $fields] != 2 || ![regexp {^[A-Za-z_]\w*$} $key] || $value eq ""} {
                error "decide: garbled line '[string trim $line]' in $path"
            }
            if {[dict exists $result $key]} {
                error "decide: key '$key' given twice in $path"
            }
            dict set result $key $value
        }
        foreach key $keys {
            if {![dict exists $result $key]} {
                error "decide: no key '$key' in $path"
            }
        }
        foreach key {period unit} {
            if {[dict get $result $key] <= 0} {
                error [format "decide: %s %g in %s is not positive" $key [dict get $result $key] $path]
            }
        }

        # A run of the first passes alone names their count; without the
        # key the run holds every pass.
        if {[dict exists $result passes]} {
            set count [dict get $result passes]
            if {$count != int($count) || $count < 1 || $count > [passes]} {
                error [format "decide: passes %g in %s is not a whole number from 1 to %d" \
                    $count $path [passes]]
            }
            dict set result passes [expr {int($count)}]
        } else {
            dict set result passes [passes]
        }
        return $result
    }

    # Rows of time and current of pattern_out.txt, times never falling
    proc wave {path} {
        set rows {}
        foreach line [lines_of $path] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                continue
            }
            set values [lmap field $fields {number $field}]
            if {[llength $fields] != 2 || "" in $values} {
                error "decide: garbled line '[string trim $line]' in $path"
            }
            if {[llength $rows] && [lindex $values 0] < [lindex $rows end 0]} {
                error "decide: time [lindex $fields 0] falls back in $path"
            }
            lappend rows $values
        }
        if {[llength $rows] < 2} {
            error "decide: $path holds fewer than 2 points ([llength $rows])"
        }
        return $rows
    }

    # ------------------------------------------------------------------
    # Reads
    # ------------------------------------------------------------------

    # Current at a time, linear between the samples around it. At a time
    # printed twice the later sample counts, because the solver went on
    # from it.
    proc current {rows time} {
        set low  0
        set high [expr {[llength $rows] - 1}]
        if {$time < [lindex $rows $low 0]} {
            error [format "decide: the wave starts at %.10g s, after the strobe at %.10g s" \
                [lindex $rows $low 0] $time]
        }
        if {$time > [lindex $rows $high 0]} {
            error [format "decide: the wave ends at %.10g s, before the strobe at %.10g s" \
                [lindex $rows $high 0] $time]
        }

        # last sample at or before the time
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $rows $middle 0] <= $time} {
                set low $middle
            } else {
                set high $middle
            }
        }
        if {[lindex $rows $high 0] <= $time} {
            set low $high
        }

        lassign [lindex $rows $low] before_time before
        if {$low == [llength $rows] - 1} {
            return $before
        }
        lassign [lindex $rows $low+1] after_time after
        return [expr {$before + ($after - $before) * ($time - $before_time) / ($after_time - $before_time)}]
    }

    proc mean {values} {
        return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }

    # Figures of a list of reads, each a list of pass, cell, expected
    # bit, strobe time and current. A read is 1 above half the unit.
    proc judge {reads unit} {
        if {$unit <= 0} {
            error "decide: unit $unit is not positive"
        }
        set threshold [expr {$unit / 2.0}]
        set errors    0
        set margin    {}
        set weakest   {}
        set strongest {}
        set ones      {}
        set zeros     {}
        set rows      {}
        foreach entry $reads {
            lassign $entry pass cell bit time value
            set read [expr {$value > $threshold ? 1 : 0}]
            if {$read != $bit} {
                incr errors
            }
            set level [expr {$value / double($unit)}]
            if {$bit} {
                set slack [expr {($value - $threshold) / $unit}]
                if {$weakest eq "" || $level < $weakest} {
                    set weakest $level
                }
                lappend ones $level
            } else {
                set slack [expr {($threshold - $value) / $unit}]
                if {$strongest eq "" || $level > $strongest} {
                    set strongest $level
                }
                lappend zeros $level
            }
            if {$margin eq "" || $slack < $margin} {
                set margin $slack
            }
            lappend rows [list $pass $cell $bit $time $value $read]
        }
        if {$weakest eq "" || $strongest eq ""} {
            error "decide: the reads hold no expected one or no expected zero"
        }
        return [dict create errors $errors reads [llength $reads] margin $margin \
            weakest $weakest strongest $strongest rows $rows \
            mean_one [mean $ones] mean_zero [mean $zeros]]
    }

    # Figures of the run in a folder, with reads.csv written into it
    proc measure {folder} {
        if {![file isdirectory $folder]} {
            error "decide: no folder $folder"
        }
        set times [schedule [file join $folder pattern_schedule.txt]]
        set rows  [wave [file join $folder pattern_out.txt]]
        set period     [dict get $times period]
        set first_edge [dict get $times first_edge]

        set reads {}
        foreach entry [reads $period $first_edge [dict get $times passes]] {
            lappend reads [list {*}$entry [current $rows [lindex $entry 3]]]
        }
        set figures [judge $reads [dict get $times unit]]

        # table of reads
        set lines [list pass,cell,expected,strobe_s,current_a,read]
        foreach row [dict get $figures rows] {
            lassign $row pass cell bit time value read
            lappend lines [format %d,%d,%d,%.10g,%.10g,%d $pass $cell $bit $time $value $read]
        }
        set handle [open [file join $folder reads.csv] w]
        puts $handle [join $lines \n]
        close $handle
        return $figures
    }

    proc figure_lines {figures} {
        return [list \
            [format "errors = %d"               [dict get $figures errors]] \
            [format "reads = %d"                [dict get $figures reads]] \
            [format "margin_lsb = %.6g"         [dict get $figures margin]] \
            [format "weakest_one_lsb = %.6g"    [dict get $figures weakest]] \
            [format "strongest_zero_lsb = %.6g" [dict get $figures strongest]] \
            [format "mean_one_lsb = %.6g"       [dict get $figures mean_one]] \
            [format "mean_zero_lsb = %.6g"      [dict get $figures mean_zero]]]
    }

    # ------------------------------------------------------------------
    # Command
    # ------------------------------------------------------------------

    # Exit code: 0 when the figures are printed, 2 when the run cannot be
    # decided
    proc command {argv} {
        if {[llength $argv] > 1} {
            puts stderr "decide: ERROR usage: tclsh decide.tcl ?FOLDER?"
            return 2
        }
        if {[llength $argv] == 1} {
            set folder [lindex $argv 0]
        } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            set folder $::env(SIGNOFF_DIR)
        } else {
            puts stderr "decide: ERROR no folder given and SIGNOFF_DIR is not set"
            return 2
        }
        if {[catch {figure_lines [measure $folder]} lines]} {
            regsub {^decide: } $lines {} lines
            puts stderr "decide: ERROR $lines"
            return 2
        }
        puts [join $lines \n]
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [decide::command $argv]
}
