# ----------------------------------------------------------------------
# layout.tcl
# Clamped mirror layout from the primitives
# ----------------------------------------------------------------------

set cells [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] cells]
source [file join $cells mirror_pair.tcl]
source [file join $cells guard_ring.tcl]
source [file join $cells diff_pair.tcl]
source [file join $cells unit_array.tcl]

namespace eval arnix::clamped_mirror {

    # ------------------------------------------------------------------
    # Parts
    # ------------------------------------------------------------------

    # Primitive cells of the block: name, generator, parameters over the
    # generator's defaults
    variable parts {
        pair_m1_m2    mirror_pair  {}
        amp_input     diff_pair    {w 10 l 2 fingers 16}
        amp_bias_n    unit_array   {type n w 4 l 4 rows 3 columns 1}
        amp_tail      unit_array   {type n w 4 l 4 rows 2 columns 1}
        amp_load      mirror_pair  {w 1 l 4 series 1 strings 2 pattern {AB BA}}
        sink_ms       unit_array   {type n w 20 l 1 rows 1 columns 3}
        floor_p       unit_array   {type p w 2 l 10 rows 5 columns 1}
        amp_fold      unit_array   {type p w 2 l 10 rows 5 columns 1}
        amp_boost     unit_array   {type p w 2 l 10 rows 5 columns 1}
        amp_casc_a    unit_array   {type p w 4 l 1 rows 1 columns 2}
        amp_casc_b    unit_array   {type p w 4 l 1 rows 1 columns 2}
        amp_stack_top unit_array   {type p w 2 l 4 rows 1 columns 1}
    }

    # Single devices, drawn by the kit's generator inside a tie ring of
    # the project's own: name, device, parameters. The adaptive devices
    # keep one finger, as sized, because two narrower fingers of a unit
    # array would carry another current at the same gate voltage.
    variable kit {
        amp_tail_x        sg13g2::sg13_hv_nmos  {w 3.5 l 1 nf 1 guard 0 viasrc 0 viadrn 0}
        amp_boost_x       sg13g2::sg13_hv_nmos  {w 3.48 l 2 nf 1 guard 0 viasrc 0 viadrn 0}
        amp_stack_bottom  sg13g2::sg13_hv_pmos  {w 0.5 l 10 nf 1 guard 0 viasrc 0 viadrn 0}
    }

    # Kit capacitors: name, parameters (C_A of four units, two by two)
    variable capacitors {
        cap_a  {w 22.3 l 22.3 nx 2 ny 2}
        cap_c  {w 18.2 l 18.2 nx 1 ny 1}
    }

    # ------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------

    # Bands from the bottom up, parts from the left, and the channels
    # below each band and above the last by their numbers of tracks
    variable bands {
        {pair_m1_m2 sink_ms floor_p}
        {amp_input amp_bias_n amp_tail amp_load amp_tail_x amp_boost_x}
        {amp_fold amp_boost amp_casc_a amp_casc_b amp_stack_top amp_stack_bottom}
    }
    variable channels {6 10 14 4}

    # Slot kept for a part, as width and lower left corner from the
    # part's origin, so that a smaller drawing of it moves neither its
    # own wiring nor any other part
    variable slots {
        pair_m1_m2  {90.0 -3.2  -1.45}
        amp_tail_x  {8.0  -1.4  -1.4}
    }

    variable gap    2.5
    variable pitch  0.8
    variable margin 1.5

    # ------------------------------------------------------------------
    # Nets
    # ------------------------------------------------------------------

    # Each net has trunks in Metal4, one a channel, at a track, and pins
    # that reach their trunk by Metal5 at the pin's x or at a jog's x.
    # Risers in Metal5 join the trunks of a net in the gap after a part.
    # Pin: part, port, channel, then options (dx, dy, end top or bottom
    # of a Metal3 trunk, ring for the top side of a tie ring, lead for a
    # line in the pin's own layer to a tap beside a kit device's contact,
    # jog for a Metal4 line before the Metal5 drop). A port runs its
    # trunk in the named channel to the left edge. The ring tap of a
    # single device shares the drop of its source lead (dx 1.44), so the
    # two never stand a notch apart in Metal5.
    variable nets {
        OUT {
            port 0 trunks {0 2}
            pins {
                {pair_m1_m2 DB 0 end bottom}
            }
        }
        VG1 {
            port 0 trunks {0 3}
            pins {
                {pair_m1_m2 GA 0 end bottom}
            }
        }
        VG2 {
            port 0 trunks {0 4}
            pins {
                {pair_m1_m2 GB 0 end bottom dy 0.6}
            }
        }
        VSS {
            trunks {0 0 1 7}
            pins {
                {pair_m1_m2 B   0}
                {sink_ms    B   0}
                {sink_ms    S   0 end bottom}
                {amp_input  B   1}
                {amp_bias_n S   1 end bottom}
                {amp_bias_n B   1 dx -5}
                {amp_tail   S   1 end bottom}
                {amp_tail   B   1 dx -5}
                {amp_load   S   1 end bottom dy 2}
                {amp_load   B   1}
                {amp_tail_x S   1 lead 0.75}
                {amp_tail_x B   1 dx 1.44}
                {amp_boost_x S  1 lead 0.75}
                {amp_boost_x B  1 dx 1.94}
            }
            risers {{pair_m1_m2 0 1}}
        }
        IN {
            port 1 trunks {1 3}
            pins {
                {pair_m1_m2 DA 1 end top}
                {amp_input  GA 1 dx 37.3}
            }
        }
        SRC {
            trunks {1 2}
            pins {
                {pair_m1_m2 S    1 end top dy -2 jog 1.2}
                {sink_ms    D0_0 1}
                {sink_ms    D0_1 1}
                {sink_ms    D0_2 1}
                {floor_p    D0_0 1}
                {floor_p    D1_0 1}
                {floor_p    D2_0 1}
                {floor_p    D3_0 1}
                {floor_p    D4_0 1}
            }
        }
        X {
            trunks {1 4 2 7}
            pins {
                {sink_ms     G    1}
                {amp_load    DB   1 end bottom}
                {amp_tail_x  G    1}
                {amp_boost_x G    1}
                {amp_casc_b  D0_0 2}
                {amp_casc_b  D0_1 2}
            }
            risers {{amp_load 1 2}}
        }
        VCLAMP {
            port 1 trunks {1 6}
            pins {
                {amp_input GB 1 dx 27.3}
            }
        }
        TAIL {
            trunks {1 5}
            pins {
                {amp_input  S    1 end bottom}
                {amp_tail   D0_0 1}
                {amp_tail   D1_0 1}
                {amp_tail_x D    1 lead -0.75}
            }
        }
        VBP {
            trunks {1 1 2 1}
            pins {
                {floor_p    G    1 end top}
                {amp_bias_n D0_0 2 jog -3}
                {amp_fold   G    2 end bottom}
                {amp_fold   D2_0 2 jog -1}
            }
            risers {{amp_bias_n 1 2}}
        }
        VDD {
            port 3 trunks {1 0 3 1}
            pins {
                {floor_p          S 1 end top}
                {floor_p          B 1 ring 1 dx -10}
                {amp_fold         S 3 end top}
                {amp_fold         B 3 ring 1}
                {amp_boost        S 3 end top}
                {amp_boost        B 3 ring 1}
                {amp_casc_a       B 3 ring 1}
                {amp_casc_b       B 3 ring 1}
                {amp_stack_top    B 3 ring 1}
                {amp_stack_bottom S 3 lead 0.75}
                {amp_stack_bottom B 3 ring 1}
            }
            risers {{right 1 3}}
        }
        IBIAS {
            port 2 trunks {2 0}
            pins {
                {amp_bias_n G    2 end top}
                {amp_bias_n D1_0 2 jog -2}
                {amp_tail   G    2 end top}
            }
        }
        VBPC {
            trunks {2 4}
            pins {
                {amp_bias_n       D2_0 2 jog -1}
                {amp_casc_a       G    2}
                {amp_casc_b       G    2}
                {amp_stack_top    G    2}
                {amp_stack_top    D0_0 2}
                {amp_stack_bottom G    2}
            }
        }
        MP {
            trunks {2 8}
            pins {
                {amp_stack_top    S 2 end bottom}
                {amp_stack_bottom D 2 lead -0.75}
            }
        }
        BP {
            trunks {2 3}
            pins {
                {amp_boost_x D    2 lead -0.75}
                {amp_boost   G    2 end bottom}
                {amp_boost   D2_0 2 jog -1}
            }
        }
        CA {
            trunks {2 2}
            pins {
                {amp_load   DA   2 end top}
                {amp_load   GA   2 end top}
                {amp_load   GB   2 end top}
                {amp_casc_a D0_0 2}
                {amp_casc_a D0_1 2}
            }
        }
        FA {
            trunks {2 5}
            pins {
                {amp_input  DA   2 dx 47.3}
                {amp_fold   D0_0 2 jog 2}
                {amp_fold   D4_0 2 jog 2}
                {amp_boost  D0_0 2 jog 2}
                {amp_boost  D4_0 2 jog 2}
                {amp_casc_a S    2 end bottom}
            }
        }
        FB {
            trunks {2 10}
            pins {
                {amp_input  DB   2 dx 17.3}
                {amp_fold   D1_0 2 jog 1}
                {amp_fold   D3_0 2 jog 1}
                {amp_boost  D1_0 2 jog 1}
                {amp_boost  D3_0 2 jog 1}
                {amp_casc_b S    2 end bottom}
            }
        }
    }
    variable ports {IN OUT VG1 VG2 VCLAMP IBIAS VDD VSS}
    variable width {VDD 0.6 VSS 0.6}
}


# ----------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------

namespace eval arnix::clamped_mirror {

    # part -> cell, own box, offset into the block, and generator
    variable cell
    variable own
    variable offset
    variable generator
    variable type

    # Kit device inside a part: its cell and offset
    variable device_cell
    variable device_offset

    proc box_of {name} {
        load $name
        select top cell
        return [box values]
    }

    proc draw_parts {folder} {
        variable parts
        variable kit
        variable capacitors
        variable cell
        variable own
        variable generator
        variable type
        variable device_cell
        variable device_offset

        # primitives
        foreach {name gen params} $parts {
            set values [dict merge [arnix::${gen}::defaults] $params]
            arnix::${gen}::draw $name $values $folder
            set cell($name) $name
            set generator($name) $gen
            set type($name) [dict get $values type]
        }

        # kit devices and capacitors, made in a scratch cell and kept as
        # cells of their own
        arnix::start clamped_mirror_kit
        foreach {name device params} $kit {
            box values 0 0 0 0
            magic::gencell $device $name {*}$params
            set device_cell($name) [instance list celldef $name]
            set type($name) [expr {[string match *pmos $device] ? "p" : "n"}]
        }
        foreach {name params} $capacitors {
            box values 0 0 0 0
            magic::gencell sg13g2::cap_cmim $name {*}$params
            set cell($name) [instance list celldef $name]
            set generator($name) capacitor
        }
        set made [concat [lmap {name device params} $kit {set device_cell($name)}] \
                         [lmap {name params} $capacitors {set cell($name)}]]
        foreach name $made {
            load $name
            save [file join $folder $name]
        }
        cellname delete clamped_mirror_kit

        # each kit device in a cell with its ring
        foreach {name device params} $kit {
            set inner [box_of $device_cell($name)]
            arnix::start $name
            lassign $inner x0 y0
            set device_offset($name) [list [expr {-$x0}] [expr {-$y0}]]
            getcell $device_cell($name) child 0 0 parent [expr {-$x0}]um [expr {-$y0}]um
            lassign $inner x0 y0 x1 y1
            arnix::rows::enclose $type($name) 1 [list 0.0 0.0 [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
            arnix::finish $name $folder
            set cell($name) $name
            set generator($name) kit
        }

        foreach name [array names cell] {
            set own($name) [box_of $cell($name)]
        }
    }

    # ------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------

    variable channel_y
    variable channel_top
    variable right
    variable slot_end

    proc size {name} {
        variable own
        lassign $own($name) x0 y0 x1 y1
        return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }

    proc plan {} {
        variable bands
        variable channels
        variable gap
        variable pitch
        variable margin
        variable own
        variable offset
        variable channel_y
        variable channel_top
        variable right
        variable slots
        variable slot_end

        set y 0.0
        set right 0.0
        foreach band [concat $bands {{}}] tracks $channels index [lsearch -all $channels *] {
            set channel_y($index) $y
            set y [expr {$y + 2 * $margin + ($tracks - 1) * $pitch}]
            set channel_top($index) $y
            set x 0.0
            set height 0.0
            foreach name $band {
                lassign $own($name) x0 y0
                lassign [size $name] w h
                if {[dict exists $slots $name]} {
                    lassign [dict get $slots $name] width x0 y0
                    set w [expr {max($w, $width)}]
                }
                set offset($name) [list [arnix::snap [expr {$x - $x0}]] [arnix::snap [expr {$y - $y0}]]]
                set slot_end($name) [expr {$x + $w}]
                set x [expr {$x + $w + $gap}]
                set height [expr {max($height, $h)}]
            }
            set right [expr {max($right, $x)}]
            set y [expr {$y + $height}]
        }

        # capacitors in a column on the right: C_c beside the lowest band,
        # C_A above the channel over it
        set x [expr {$right + 2 * $gap}]
        foreach {name y} [list cap_c [expr {$channel_y(1) - $gap}] cap_a [expr {$channel_top(1) + $gap}]] {
            lassign $own($name) x0 y0
            lassign [size $name] w h
            if {$name eq "cap_c"} {
                set y [expr {$y - $h}]
            }
            set offset($name) [list [arnix::snap [expr {$x - $x0}]] [arnix::snap [expr {$y - $y0}]]]
        }
    }

    proc place {} {
        variable cell
        variable offset
        foreach name [array names offset] {
            lassign $offset($name) dx dy
            getcell $cell($name) child 0 0 parent ${dx}um ${dy}um
        }
    }
}

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

namespace eval arnix::clamped_mirror {

    # Shapes to draw, each {layer net x0 y0 x1 y1}
    variable shapes {}

    proc add {layer net x0 y0 x1 y1} {
        variable shapes
        lappend shapes [list $layer $net \
            [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    }

    # The centre is put on the grid first, so that both sides of a pad
    # round alike and a cut of 0.2 um never shrinks under its size.
    proc pad {layer net x y {half 0.15}} {
        set x [arnix::snap $x]
        set y [arnix::snap $y]
        add $layer $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    proc line {layer net x0 y0 x1 y1 {half 0.15}} {
        if {$x0 == $x1} {
            add $layer $net [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
                            [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
        } else {
            add $layer $net [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
                            [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
        }
    }

    # Via of one step at a point, with its pads
    variable steps {
        metal1 {via1 metal2}
        metal2 {via2 metal3}
        metal3 {via3 metal4}
        metal4 {via4 metal5}
    }

    # Pads of 0.39 um meet the least metal area where a pad stands alone
    proc via {lower net x y} {
        variable steps
        lassign [dict get $steps $lower] cut upper
        pad $lower $net $x $y 0.195
        pad $upper $net $x $y 0.195
        pad $cut   $net $x $y 0.1
    }

    # Vias from a layer up to a higher one at a point
    proc climb {from to net x y} {
        variable steps
        set layer $from
        while {$layer ne $to} {
            via $layer $net $x $y
            set layer [lindex [dict get $steps $layer] 1]
        }
    }

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    proc layer_of {name port} {
        variable generator
        switch -- $generator($name) {
            mirror_pair { return [expr {$port eq "B" ? "metal1" : "metal3"}] }
            diff_pair   { return [expr {$port eq "B" ? "metal1" : $port eq "S" ? "metal3" : "metal2"}] }
            unit_array  { return [expr {$port eq "B" ? "metal1" : $port in {G S} ? "metal3" : "metal2"}] }
            kit         { return [expr {$port eq "G" ? "metal2" : "metal1"}] }
        }
        error "clamped_mirror: no pin layer for $name $port"
    }

    # Label box of a port in the part's own coordinates
    proc label_box {name port} {
        variable cell
        variable generator
        variable device_cell
        variable device_offset
        set dx 0.0
        set dy 0.0
        set where $cell($name)
        if {$generator($name) eq "kit" && $port ne "B"} {
            set where $device_cell($name)
            lassign $device_offset($name) dx dy
        }
        load $where
        select top cell
        if {[catch {findlabel $port}]} {
            error "clamped_mirror: no port $port in $name"
        }
        lassign [box values] x0 y0 x1 y1
        return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }

    # Span along y of the Metal3 trunk under a label
    proc span {name port} {
        variable cell
        load $cell($name)
        select top cell
        findlabel $port
        select clear
        select chunk metal3
        set chunk [select bbox]
        select clear
        return [list [lindex $chunk 1] [lindex $chunk 3]]
    }

    # Point of a pin in block coordinates: the label's centre, moved to
    # an end of its trunk or to the top side of the tie ring, then by dx
    # and dy
    proc point {name port options} {
        variable own
        variable offset
        variable type
        lassign [label_box $name $port] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        if {[dict exists $options end]} {
            lassign [span $name $port] low high
            set y [expr {[dict get $options end] eq "top" ? $high - 0.15 : $low + 0.15}]
        }
        if {[dict exists $options ring]} {
            set well [expr {$type($name) eq "p" ? $::arnix::rule(well_over_ntie) : 0.0}]
            set y [expr {[lindex $own($name) 3] - $well - $::arnix::rule(tie_width) / 2.0}]
        }
        if {[dict exists $options dx]} { set x [expr {$x + [dict get $options dx]}] }
        if {[dict exists $options dy]} { set y [expr {$y + [dict get $options dy]}] }
        lassign $offset($name) dx dy
        return [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }

    # Middle of the gap after a part, or of the one between the bands
    # and the capacitors
    proc beside {name} {
        variable gap
        variable right
        variable slot_end
        if {$name eq "right"} {
            return [expr {$right + $gap}]
        }
        return [expr {$slot_end($name) + $gap / 2.0}]
    }

    proc track {channel index} {
        variable channel_y
        variable margin
        variable pitch
        return [expr {$channel_y($channel) + $margin + $index * $pitch}]
    }

    # ------------------------------------------------------------------
    # Nets
    # ------------------------------------------------------------------

    # Pins climb to Metal4, jog along Metal4 where asked, and drop or
    # rise in Metal5 to their trunk; trunks run in Metal4.
    proc route {} {
        variable nets
        variable width
        variable left
        set reach {}
        foreach {net spec} $nets {
            set half [expr {[dict exists $width $net] ? [dict get $width $net] / 2.0 : 0.15}]
            set trunks [dict get $spec trunks]
            set xs {}

            foreach pin [dict get $spec pins] {
                set options [lrange $pin 3 end]
                lassign $pin name port channel
                if {$name eq "point"} {
                    lassign $port x y layer
                } else {
                    lassign [point $name $port $options] x y
                    set layer [layer_of $name $port]
                    if {[dict exists $options lead]} {
                        set x0 $x
                        set x [expr {$x + [dict get $options lead]}]
                        line $layer $net $x0 $y $x $y
                    }
                }
                set yt [track $channel [dict get $trunks $channel]]
                set xv $x
                if {$layer eq "metal5"} {
                    pad metal5 $net $x $y
                } else {
                    climb $layer metal4 $net $x $y
                    if {[dict exists $options jog]} {
                        set xv [expr {$x + [dict get $options jog]}]
                        line metal4 $net $x $y $xv $y
                    }
                    via metal4 $net $xv $y
                }
                line metal5 $net $xv $y $xv $yt
                via metal4 $net $xv $yt
                dict lappend xs $channel $xv
            }

            # risers join the trunks of one net, in the gap after a part
            if {[dict exists $spec risers]} {
                foreach riser [dict get $spec risers] {
                    lassign $riser after from to
                    set xv [beside $after]
                    set y0 [track $from [dict get $trunks $from]]
                    set y1 [track $to [dict get $trunks $to]]
                    line metal5 $net $xv $y0 $xv $y1
                    via metal4 $net $xv $y0
                    via metal4 $net $xv $y1
                    dict lappend xs $from $xv
                    dict lappend xs $to $xv
                }
            }

            # trunks, and ports run to the left edge
            dict for {channel index} $trunks {
                set yt [track $channel $index]
                set along [lsort -real [dict get $xs $channel]]
                set x0 [lindex $along 0]
                set x1 [lindex $along end]
                if {[dict exists $spec port] && [dict get $spec port] == $channel} {
                    set x0 $left
                    dict set reach $net [list $left $yt $half]
                } elseif {![dict exists $reach $net]} {
                    dict set reach $net [list $x0 $yt $half]
                }
                line metal4 $net $x0 $yt $x1 $yt $half
            }
        }
        return $reach
    }

    # ------------------------------------------------------------------
    # Checks of the drawn routes
    # ------------------------------------------------------------------

    # Shapes of two nets on one layer closer than the space
    proc clashes {{space 0.245}} {
        variable shapes
        set found {}
        set count [llength $shapes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $shapes $i] layer net ax0 ay0 ax1 ay1
            if {[string match via* $layer]} continue
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $shapes $j] other onet bx0 by0 bx1 by1
                if {$other ne $layer || $onet eq $net} continue
                if {$bx0 < $ax1 + $space && $ax0 < $bx1 + $space &&
                    $by0 < $ay1 + $space && $ay0 < $by1 + $space} {
                    lappend found [format "%s %s (%.2f,%.2f;%.2f,%.2f) and %s (%.2f,%.2f;%.2f,%.2f)" \
                        $layer $net $ax0 $ay0 $ax1 $ay1 $onet $bx0 $by0 $bx1 $by1]
                }
            }
        }
        return $found
    }

    proc paint_shapes {} {
        variable shapes
        foreach shape $shapes {
            lassign $shape layer net x0 y0 x1 y1
            arnix::rect $layer $x0 $y0 $x1 $y1
        }
    }
}

# ----------------------------------------------------------------------
# Labels of the parts
# ----------------------------------------------------------------------

namespace eval arnix::clamped_mirror {

    # The flattened block would join every part's like-named ports (the
    # B of an NMOS ring and of a PMOS ring), so the parts lose their
    # labels once the routes know their pins.
    proc clear_labels {} {
        variable cell
        variable device_cell
        set names [lmap name [array names cell] {set cell($name)}]
        foreach name [array names device_cell] {
            lappend names $device_cell($name)
        }
        foreach name $names {
            load $name
            select top cell
            erase labels
            select clear
            save
        }
    }
}

# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------

namespace eval arnix::clamped_mirror {

    # TopMetal1 strap from a top plate out past its plate's edge to a
    # landing, where TopVia1 reaches a Metal5 pad
    proc strap {net x y_inside y_landing} {
        set half 0.82
        add metal6 $net [expr {$x - $half}] $y_inside [expr {$x + $half}] $y_landing
        pad metal6 $net $x $y_landing $half
        pad metal5 $net $x $y_landing $half
        pad via5   $net $x $y_landing 0.31
    }

    # Pins of the plates, as {net channel x y} in Metal5. C_A's bottom
    # plates (IN) and top plates (SRC) are reached from below, C_c's
    # bottom plate (SRC) and top plate (X) from above.
    proc plate_pins {} {
        variable own
        variable offset
        variable capacitors
        set pins {}

        set w [dict get [dict get $capacitors cap_a] w]
        set plate [expr {$w + 1.2}]
        lassign $own(cap_a) x0 y0
        lassign $offset(cap_a) dx dy
        set bottom [expr {$y0 + $dy + 0.3}]
        foreach column {0 1} {
            set cx [expr {$x0 + $dx + $column * ($plate + 0.6)}]
            lappend pins IN  [list [expr {$cx + 3.0}] [expr {$bottom + 0.15}]]
            set xs [expr {$cx + $plate - 5.0}]
            set landing [expr {$bottom - 0.3 - 1.5 - 0.82}]
            strap SRC $xs [expr {$bottom + 3.0}] $landing
            lappend pins SRC [list $xs $landing]
        }

        set w [dict get [dict get $capacitors cap_c] w]
        set plate [expr {$w + 1.2}]
        lassign $own(cap_c) x0 y0 x1 y1
        lassign $offset(cap_c) dx dy
        set top [expr {$y1 + $dy}]
        set cx [expr {$x0 + $dx}]
        lappend pins SRC [list [expr {$cx + 8.0}] [expr {$top - 0.15}]]
        set xs [expr {$cx + $plate - 5.0}]
        set landing [expr {$top + 1.5 + 0.82}]
        strap X $xs [expr {$top - 3.0}] $landing
        lappend pins X [list $xs $landing]
        return $pins
    }
}

# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

namespace eval arnix::clamped_mirror {

    variable left

    proc draw {folder} {
        variable nets
        variable ports
        variable own
        variable offset
        variable left
        variable shapes {}

        path search [concat $folder [path search]]
        draw_parts $folder
        plan

        # block edges
        set edges {}
        foreach name [array names offset] {
            lassign $own($name) x0 y0 x1 y1
            lassign $offset($name) dx dy
            lappend edges [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
        set left [expr {[tcl::mathfunc::min {*}[lmap e $edges {lindex $e 0}]] - 3.0}]

        # plate pins join the nets' own pins
        foreach {net point} [plate_pins] {
            set spec [dict get $nets $net]
            dict lappend spec pins [list point [list {*}$point metal5] 1]
            dict set nets $net $spec
        }
        # VSS trunk of the lowest channel drops onto the block's ring
        set spec [dict get $nets VSS]
        set x [expr {$left + $::arnix::rule(tie_width) / 2.0}]
        dict lappend spec pins [list point [list $x [track 0 [dict get $spec trunks 0]] metal1] 0]
        dict set nets VSS $spec
        set reach [route]

        set found [clashes]
        if {[llength $found]} {
            error "clamped_mirror: routes too close:\n[join $found \n]"
        }
        clear_labels

        # drawing
        arnix::start clamped_mirror
        place
        paint_shapes

        # ports in schematic order, VSS on the block's ring
        foreach net $ports {
            if {$net eq "VSS"} continue
            lassign [dict get $reach $net] x y half
            arnix::port $net metal4 $x [expr {$y - $half}] [expr {$x + 1.0}] [expr {$y + $half}]
        }

        # inner nets named on their first trunk, for probes and LVS
        dict for {net spec} $nets {
            if {$net in $ports} continue
            lassign [dict get $reach $net] x y half
            box values ${x}um [expr {$y - $half}]um [expr {$x + 0.3}]um [expr {$y + $half}]um
            label $net FreeSans 0.2 0 0 0 c metal4
        }

        # substrate ring around parts and routes
        foreach shape $shapes {
            lappend edges [lrange $shape 2 5]
        }
        set low       [expr {[tcl::mathfunc::min {*}[lmap e $edges {lindex $e 1}]] - 2.0}]
        set high      [expr {[tcl::mathfunc::max {*}[lmap e $edges {lindex $e 3}]] + 2.0}]
        set rightmost [expr {[tcl::mathfunc::max {*}[lmap e $edges {lindex $e 2}]] + 2.0}]
        set width $::arnix::rule(tie_width)
        arnix::guard_ring::paint_ring [list type substrate width $width port VSS \
            box [lmap v [list [expr {$left + $width}] $low $rightmost $high] {arnix::snap $v}]]
        arnix::finish clamped_mirror $folder
    }
}

# Called as: FOLDER=dir magic ... blocks/clamped_mirror/layout.tcl
if {[info exists env(FOLDER)]} {
    if {[catch {arnix::clamped_mirror::draw $env(FOLDER)} message]} {
        puts stderr "error: $message\n$::errorInfo"
        exit 1
    }
    puts "wrote [file join $env(FOLDER) clamped_mirror].mag"
    quit -noprompt
}
