# ----------------------------------------------------------------------
# lef.tcl
# Writes the LEF abstract of one built cell
# ----------------------------------------------------------------------

set folder [expr {[info exists env(FOLDER)] ? $env(FOLDER) : "build/mag"}]
if {![info exists env(CELL)] || ![file exists [file join $folder $env(CELL).mag]]} {
    puts stderr "error: no built layout for '[expr {[info exists env(CELL)] ? $env(CELL) : ""}]'"
    exit 1
}
path search [concat $folder [path search]]
load $env(CELL)

# Everything but the pins is hidden under obstructions.
lef write [file join $folder $env(CELL).lef] -hide
puts "wrote [file join $folder $env(CELL)].lef"
quit -noprompt
