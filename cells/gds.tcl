# ----------------------------------------------------------------------
# gds.tcl
# Writes the GDS of one built cell
# ----------------------------------------------------------------------

set folder [expr {[info exists env(FOLDER)] ? $env(FOLDER) : "build/mag"}]
if {![info exists env(CELL)] || ![file exists [file join $folder $env(CELL).mag]]} {
    puts stderr "error: no built layout for '[expr {[info exists env(CELL)] ? $env(CELL) : ""}]'"
    exit 1
}
path search [concat $folder [path search]]
load $env(CELL)
gds write [file join $folder $env(CELL).gds]
puts "wrote [file join $folder $env(CELL)].gds"
quit -noprompt
