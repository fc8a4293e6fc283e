# ----------------------------------------------------------------------
# build.tcl
# Draws one default instance in Magic
# ----------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here mirror_pair.tcl]
source [file join $here guard_ring.tcl]
source [file join $here diff_pair.tcl]
source [file join $here unit_array.tcl]
source [file join $here instances.tcl]

# A table of further calls, such as the generators' edge cases, adds
# its cells: TABLE=path sets 'cases' in the same form as 'instances'.
if {[info exists env(TABLE)]} {
    if {[catch {source $env(TABLE)} message]} {
        puts stderr "error: case table $env(TABLE) unread: $message"
        exit 1
    }
    if {![info exists cases]} {
        puts stderr "error: case table $env(TABLE) sets no cases"
        exit 1
    }
    set instances [concat $instances $cases]
}

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------

proc build {cell folder {params {}}} {
    global instances
    set found 0
    foreach {name generator overrides} $instances {
        if {$name eq $cell} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "build: no instance '$cell'"
    }
    set values [dict merge [arnix::${generator}::defaults] $overrides $params]
    arnix::${generator}::draw $cell $values $folder
}

# Called as: CELL=name FOLDER=dir [PARAMS="key value ..."] [TABLE=path] magic ... build.tcl
if {[info exists env(CELL)]} {
    set params [expr {[info exists env(PARAMS)] ? $env(PARAMS) : {}}]
    set folder [expr {[info exists env(FOLDER)] ? $env(FOLDER) : "build/mag"}]
    if {[catch {build $env(CELL) $folder $params} message]} {
        puts stderr "error: $message\n$::errorInfo"
        exit 1
    }
    puts "wrote [file join $folder $env(CELL)].mag"
    quit -noprompt
}
