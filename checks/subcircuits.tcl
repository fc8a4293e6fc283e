# ----------------------------------------------------------------------
# subcircuits.tcl
# One body for each subcircuit name across netlists
# ----------------------------------------------------------------------

namespace eval arnix::subcircuits {

    # ------------------------------------------------------------------
    # Reading
    # ------------------------------------------------------------------

    # Subcircuits of one SPICE file as a dict of name and body. SPICE
    # names are not case-sensitive, so the body is kept in lower case
    # with single spaces, without comments and blank lines, and its
    # instance lines sorted, because their order does not change the
    # circuit. The header with its pins stays first.
    proc read_file {path} {
        if {![file isfile $path]} {
            error "$path: no such file"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle

        set text [regsub -all {\n\+} $text " "]
        set found [dict create]
        set name  ""
        set lines {}
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string tolower [string trim [regsub -all {\s+} $line " "]]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set word [lindex [split $line " "] 0]
            switch -- $word {
                .subckt {
                    if {$name ne ""} {
                        error "$path:$number: .subckt inside $name"
                    }
                    set name [lindex [split $line " "] 1]
                    if {$name eq ""} {
                        error "$path:$number: .subckt without a name"
                    }
                    if {[dict exists $found $name]} {
                        error "$path:$number: $name defined twice in one file"
                    }
                    set header $line
                    set lines {}
                }
                .ends {
                    if {$name eq ""} {
                        error "$path:$number: .ends outside a subcircuit"
                    }
                    set closing [lindex [split $line " "] 1]
                    if {$closing ne "" && $closing ne $name} {
                        error "$path:$number: .ends $closing closes $name"
                    }
                    dict set found $name [linsert [lsort $lines] 0 $header]
                    set name ""
                }
                .include - .inc - .lib {
                    error "$path:$number: $word is not followed"
                }
                default {
                    if {$name ne ""} {
                        lappend lines $line
                    }
                }
            }
        }
        if {$name ne ""} {
            error "$path: $name has no .ends"
        }
        return $found
    }

    # ------------------------------------------------------------------
    # Comparison
    # ------------------------------------------------------------------

    # Names that stand with two or more different bodies in the files,
    # each as {name file file ...}, the files listing every body once
    # in the order read
    proc clashes {paths} {
        if {[llength $paths] == 0} {
            error "no netlist given"
        }
        set bodies [dict create]
        foreach path $paths {
            dict for {name body} [read_file $path] {
                if {![dict exists $bodies $name $body]} {
                    dict set bodies $name $body $path
                }
            }
        }
        set result {}
        foreach name [lsort [dict keys $bodies]] {
            set seen [dict get $bodies $name]
            if {[dict size $seen] > 1} {
                lappend result [list $name {*}[dict values $seen]]
            }
        }
        return $result
    }
}
