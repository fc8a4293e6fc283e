# ----------------------------------------------------------------------
# plot_layout.test
# Plot of a cell's layout and floorplan from its GDS
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
set script  [file join $root doc plots clamped_mirror_layout.py]
set drawing [file join $root tests cases plot_layouts.py]
set mag     [file join $root build mag]
set work    [file join $root build tests plot_layout]
file delete -force $work
file mkdir $work

# The plot runs on the python3 on PATH, which has matplotlib; the test
# layouts are drawn and measured by the kit's Python.
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Runs a command; returns its exit code and what it printed
proc run_command {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "plot_layout: [lindex $args 0] did not run: $output"
        }
        set code [lindex $status 2]

        # exec adds a line of its own for the exit code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc layout {name} {
    return [file join $::work $name.gds]
}

proc png {name} {
    return [file join $::work $name.png]
}

# Runs the plot script on a GDS file into the PNG of a name
proc plot {gds name args} {
    run_command python3 $::script $gds [png $name] --title "test case $name" {*}$args
}

# Exit code, whether the message matches, whether a PNG was written and
# the number of lines printed
proc refused {gds name pattern args} {
    lassign [plot $gds $name {*}$args] code output
    list $code [string match $pattern $output] [file exists [png $name]] [line_count $output]
}

proc line_count {output} {
    llength [split [string trim $output] \n]
}

# Printed lines that start with a word, sorted
proc lines_of {output word} {
    lsort [lsearch -all -inline [split $output \n] "$word *"]
}

# Width, height and size in bytes of a PNG file
proc png_shape {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "plot_layout: $path is not a PNG"
    }
    binary scan $data @16II width height
    return [list $width $height [string length $data]]
}

# Bounding box in um of every shape of every layer of a cell, read by
# the kit's Python apart from the plot script
proc bounds {gds cell} {
    set reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
box = db.Box()
for index in layout.layer_indexes():
    box += db.Region(cell.begin_shapes_rec(index)).bbox()
box = box.to_dtype(layout.dbu)
print(box.left, box.bottom, box.right, box.top)
}
    lassign [run_command $::python -c $reader $gds $cell] code output
    if {$code != 0} {
        error "plot_layout: bounds of $cell in $gds not read: $output"
    }
    return $output
}

# Printed size and area of a cell against its bounds read apart, to
# 0.001 um and 0.01 um2
proc size_agrees {output gds cell} {
    if {![regexp -line "^cell $cell: (\\S+) x (\\S+) um, area (\\S+) um2$" $output -> width height area]} {
        return "no size line of $cell in: $output"
    }
    lassign [bounds $gds $cell] left bottom right top
    set wanted [list [expr {$right - $left}] [expr {$top - $bottom}] [expr {($right - $left) * ($top - $bottom)}]]
    foreach value [list $width $height $area] figure $wanted limit {0.001 0.001 0.01} {
        if {![string is double -strict $value] || abs($value - $figure) > $limit} {
            return "printed $width x $height um, area $area um2; read [join $wanted {, }]"
        }
    }
    return ok
}

# ----------------------------------------------------------------------
# Test layouts
# ----------------------------------------------------------------------

set cases {plot_wide plot_tall plot_placed plot_two_tops plot_empty plot_undrawn plot_dense plot_no_cell}
lassign [run_command $python $drawing $work] drawn drawing_output

set garbled [file join $work garbled.gds]
set handle [open $garbled w]
puts $handle "This is a text file and no GDS stream."
close $handle

# The first 300 bytes of the placed case end inside a cell
set cut [file join $work cut.gds]
if {[file isfile [layout plot_placed]]} {
    set handle [open [layout plot_placed] rb]
    set data [read $handle 300]
    close $handle
    set handle [open $cut wb]
    puts -nonewline $handle $data
    close $handle
}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

# A missing matplotlib or klayout fails the tests, it never skips them
test layout-python {matplotlib and klayout are importable by the python3 on PATH} -body {
    lindex [run_command python3 -c "import matplotlib, klayout.db"] 0
} -result 0

test layout-drawn {the drawing script writes every case} -body {
    set missing {}
    foreach name $cases {
        if {![file isfile [layout $name]]} {
            lappend missing $name
        }
    }
    list $drawn $missing
} -result {0 {}}

test layout-wide {a wide cell gives a PNG of 900 x 200 px, the shortest allowed} -body {
    lassign [plot [layout plot_wide] wide] code output
    lassign [png_shape [png wide]] width height size
    list $code $width $height [expr {$size < 200000}]
} -result {0 900 200 1}

test layout-wide-size {a wide cell of 60 x 3 um at (-2, 1) prints its size and area} -body {
    lassign [plot [layout plot_wide] wide_size] code output
    list $code {*}[lines_of $output cell]
} -result {0 {cell PLOT_WIDE: 60.000 x 3.000 um, area 180.00 um2}}

test layout-tall {a tall cell gives a PNG of 900 x 900 px, the tallest allowed} -body {
    lassign [plot [layout plot_tall] tall] code output
    lassign [png_shape [png tall]] width height size
    list $code $width $height [expr {$size < 200000}] {*}[lines_of $output cell]
} -result {0 900 900 1 {cell PLOT_TALL: 8.000 x 40.000 um, area 320.00 um2}}

test layout-placed {placed subcells are outlined, one an array element} -body {
    lassign [plot [layout plot_placed] placed] code output
    lassign [png_shape [png placed]] width height size
    list $code $width $height {*}[lines_of $output cell] {*}[lines_of $output subcell]
} -result {0 900 290 {cell FLOOR: 32.000 x 9.000 um, area 288.00 um2}\
    {subcell LEFT_HALF: (0.000, 0.000; 10.000, 7.000) um}\
    {subcell RIGHT_HALF: (12.000, 1.000; 26.000, 7.000) um}\
    {subcell UNIT: (28.000, 0.000; 30.000, 2.000) um}\
    {subcell UNIT: (28.000, 2.500; 30.000, 4.500) um}\
    {subcell UNIT: (28.000, 5.000; 30.000, 7.000) um}}

test layout-placed-layers {every drawn layer of the placed case is named} -body {
    lassign [plot [layout plot_placed] placed_layers] code output
    list $code {*}[lines_of $output layers:]
} -result {0 {layers: NWell, Activ, GatPoly, Metal1, Metal3, Metal4, Metal5, MIM, TopMetal1}}

test layout-placed-bounds {the placed case's size agrees with its bounds read apart} -body {
    lassign [plot [layout plot_placed] placed_bounds] code output
    list $code [size_agrees $output [layout plot_placed] FLOOR]
} -result {0 ok}

test layout-no-outlines {--no-outlines leaves the subcells out} -body {
    lassign [plot [layout plot_placed] no_outlines --no-outlines] code output
    list $code [file exists [png no_outlines]] [llength [lines_of $output subcell]] {*}[lines_of $output cell]
} -result {0 1 0 {cell FLOOR: 32.000 x 9.000 um, area 288.00 um2}}

test layout-subcell {a subcell named by --cell is drawn alone, turned back} -body {
    lassign [plot [layout plot_placed] subcell --cell RIGHT_HALF] code output
    list $code [llength [lines_of $output subcell]] {*}[lines_of $output cell]
} -result {0 0 {cell RIGHT_HALF: 14.000 x 6.000 um, area 84.00 um2}}

test layout-second-top {the second of two top cells is drawn by name} -body {
    lassign [plot [layout plot_two_tops] second --cell SECOND] code output
    list $code [file exists [png second]] {*}[lines_of $output cell]
} -result {0 1 {cell SECOND: 3.000 x 3.000 um, area 9.00 um2}}

# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

test layout-no-file {a missing file fails and draws nothing} -body {
    refused [file join $work absent.gds] absent "*ERROR no file *absent.gds"
} -result {2 1 0 1}

test layout-garbled {a text file fails as no GDS stream} -body {
    refused $garbled garbled "*ERROR *garbled.gds is not a GDS stream"
} -result {2 1 0 1}

test layout-cut {a GDS file cut short fails} -body {
    refused $cut cut "*ERROR *cut.gds cannot be read as GDS: *end-of-file*"
} -result {2 1 0 1}

test layout-absent-cell {a cell named by --cell that is not there fails} -body {
    refused [layout plot_placed] absent_cell "*ERROR *plot_placed.gds has no cell ABSENT" --cell ABSENT
} -result {2 1 0 1}

test layout-two-tops {two top cells without --cell fail} -body {
    refused [layout plot_two_tops] two_tops \
        "*ERROR *plot_two_tops.gds has 2 top cells (FIRST, SECOND), name one with --cell"
} -result {2 1 0 1}

test layout-no-cell {a layout without a cell fails} -body {
    refused [layout plot_no_cell] no_cell "*ERROR *plot_no_cell.gds holds no cell"
} -result {2 1 0 1}

test layout-empty {a cell without shapes fails} -body {
    refused [layout plot_empty] empty "*ERROR cell EMPTY of *plot_empty.gds is empty"
} -result {2 1 0 1}

test layout-undrawn {a cell with shapes on no drawn layer fails} -body {
    refused [layout plot_undrawn] undrawn "*ERROR cell UNDRAWN has no shape on a drawn layer (*)"
} -result {2 1 0 1}

test layout-dense {a PNG past 200000 bytes fails and is not written} -body {
    refused [layout plot_dense] dense "*ERROR *dense.png would be * bytes, more than 200000"
} -result {2 1 0 1}

test layout-no-folder {a PNG in a folder that is not there fails} -body {
    refused [layout plot_wide] [file join absent_folder plot] "*ERROR *No such file or directory*"
} -result {2 1 0 1}

test layout-no-title {a plot without a title naming its run fails} -body {
    lassign [run_command python3 $script [layout plot_wide] [png untitled]] code output
    list $code [file exists [png untitled]]
} -result {2 0}

# ----------------------------------------------------------------------
# Real layouts
# ----------------------------------------------------------------------

# Layouts are made only when one is missing, and a failing make leaves
# the files missing, so the tests below fail rather than skip.
set cells {mirror_pair diff_pair}
set absent {}
foreach cell $cells {
    if {![file isfile [file join $mag $cell.gds]]} {
        lappend absent $cell
    }
}
if {[llength $absent]} {
    lassign [run_command make -C $root layouts] made making_output
    if {$made != 0} {
        puts "make layouts failed:\n$making_output"
    }
}

foreach cell $cells {
    test layout-$cell "the $cell primitive is drawn and its size agrees with its bounds read apart" -body {
        set gds [file join $mag $cell.gds]
        lassign [plot $gds $cell] code output
        lassign [png_shape [png $cell]] width height size
        list $code $width [expr {$height >= 200 && $height <= 900}] [expr {$size < 200000}] \
            [size_agrees $output $gds $cell]
    } -result {0 900 1 1 ok}
}

cleanupTests
