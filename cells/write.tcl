# ----------------------------------------------------------------------
# write.tcl
# Writes the GDS or LEF view of one built cell
# ----------------------------------------------------------------------

set folder [expr {[info exists env(FOLDER)] ? $env(FOLDER) : "build/mag"}]
if {![info exists env(CELL)] || ![file exists [file join $folder $env(CELL).mag]]} {
    puts stderr "error: no built layout for '[expr {[info exists env(CELL)] ? $env(CELL) : ""}]'"
    exit 1
}
if {![info exists env(VIEW)] || $env(VIEW) ni {gds lef}} {
    puts stderr "error: VIEW must be gds or lef"
    exit 1
}
path search [concat $folder [path search]]
load $env(CELL)
set target [file join $folder $env(CELL).$env(VIEW)]

# A LEF hides everything but the pins under obstructions.
if {$env(VIEW) eq "gds"} {
    gds write $target
} else {
    lef write $target -hide
}
puts "wrote $target"
quit -noprompt
