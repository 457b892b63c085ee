# Layout procedures of the cells

package require json

# Cell

# Read the sizes, and open the cell for drawing
proc open_cell {cell} {
    set handle [open $::env(SIZING)]
    set ::sizes [json::json2dict [read $handle]]
    close $handle
    set ::mag_dir $::env(MAG_DIR)
    set ::gds_dir $::env(GDS_DIR)
    set ::cell $cell
    load $cell -silent
    tech unlock *
}

proc size {device key} {
    return [dict get $::sizes mos $device $key]
}

# Write the cell and the kit's device cells that it uses
proc write_views {cell} {
    global mag_dir gds_dir
    select top cell
    file mkdir $mag_dir $gds_dir
    gds write $gds_dir/$cell.gds
    save $mag_dir/$cell
    foreach child [cellname list allcells] {
        if {[string match sky130_fd_pr__* $child]} {
            load $child
            save $mag_dir/$child
        }
    }
    puts "$cell: wrote $mag_dir/$cell.mag and $gds_dir/$cell.gds"
}

# Geometry

proc u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Vias

proc via1 {x y} {
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# Paint a via2 with a square of metal3 that reaches pad from its centre
proc via2 {x y {pad 0.17}} {
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    paint_rect m3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

# Paint a via3 with its metal3 reaching 0.03 um further above and below, as via3.5 asks
proc via3 {x y} {
    paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    paint_rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Guard rings

proc ring_side {diff contact x1 y1 x2 y2 horizontal} {
    paint_rect $diff $x1 $y1 $x2 $y2
    if {$horizontal} {
        set yc [expr {($y1 + $y2) / 2.0}]
        paint_rect li $x1 [expr {$yc - 0.165}] $x2 [expr {$yc + 0.165}]
        paint_rect m1 $x1 [expr {$yc - 0.145}] $x2 [expr {$yc + 0.145}]
        paint_rect $contact [expr {$x1 + 0.4}] [expr {$yc - 0.085}] [expr {$x2 - 0.4}] [expr {$yc + 0.085}]
        paint_rect viali [expr {$x1 + 0.4}] [expr {$yc - 0.085}] [expr {$x2 - 0.4}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        paint_rect li [expr {$xc - 0.165}] $y1 [expr {$xc + 0.165}] $y2
        paint_rect m1 [expr {$xc - 0.145}] $y1 [expr {$xc + 0.145}] $y2
        paint_rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.9}] [expr {$xc + 0.085}] [expr {$y2 - 0.9}]
        paint_rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.9}] [expr {$xc + 0.085}] [expr {$y2 - 0.9}]
    }
}

# Draw a ring of tap 0.5 um wide, with its metal1 on the centre line of each side
proc ring {diff contact x1 y1 x2 y2} {
    set t 0.5
    ring_side $diff $contact $x1 $y1 $x2 [expr {$y1 + $t}] 1
    ring_side $diff $contact $x1 [expr {$y2 - $t}] $x2 $y2 1
    ring_side $diff $contact $x1 $y1 [expr {$x1 + $t}] $y2 0
    ring_side $diff $contact [expr {$x2 - $t}] $y1 $x2 $y2 0
}

# Device placement

# Place a device from the kit's generator, centred at x and y, and record each terminal
# as a box in um: s and d are the source and drain strips on metal1, g the gate contact
# on metal1.
proc place {name kind w l x y {gate top}} {
    global terminal
    set top [expr {$gate eq "top"}]
    set key "$kind $w $l $gate"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_g5v0d10v5 \
            w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $::made($key) child 0 0 parent [u $x] [u $y]
    identify $name

    # Place terminals from the generator's geometry
    lassign [geometry $kind] shift gap reach
    set half [expr {$l / 2.0}]
    if {$top} {
        set bottom [expr {$y - $w / 2.0 - $shift}]
        set upper [expr {$bottom + $w}]
        set gate_box [list [expr {$x - $half + 0.02}] [expr {$upper + $gap}] [expr {$x + $half - 0.02}] [expr {$upper + $reach}]]
    } else {
        set bottom [expr {$y - $w / 2.0 + $shift}]
        set upper [expr {$bottom + $w}]
        set gate_box [list [expr {$x - $half + 0.02}] [expr {$bottom - $reach}] [expr {$x + $half - 0.02}] [expr {$bottom - $gap}]]
    }
    set terminal($name,s) [list [expr {$x - $half - 0.26}] $bottom [expr {$x - $half - 0.03}] $upper]
    set terminal($name,d) [list [expr {$x + $half + 0.03}] $bottom [expr {$x + $half + 0.26}] $upper]
    set terminal($name,g) $gate_box
}

# Give the generator's offset of the diffusion and the span of the gate contact beyond it
proc geometry {kind} {
    if {$kind eq "nfet"} {
        return {0.155 0.16 0.39}
    }
    return {0.18 0.205 0.435}
}

# Place a device with the bottom of its diffusion at the given y
proc place_at {name kind w l x bottom {gate top}} {
    lassign [geometry $kind] shift
    if {$gate eq "top"} {
        set y [expr {$bottom + $w / 2.0 + $shift}]
    } else {
        set y [expr {$bottom + $w / 2.0 - $shift}]
    }
    place $name $kind $w $l $x $y $gate
}

proc right_of {prefix count} {
    global terminal
    return [lindex $terminal($prefix[expr {$count - 1}],d) 2]
}

# Routing

# Each net has one vertical metal3 line in the spine and metal2 tracks in the
# channels; reach records how far each track and spine line must run.
proc reach_track {net y x} {
    global track
    if {[info exists track($net,$y)]} {
        lassign $track($net,$y) low high
        set track($net,$y) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set track($net,$y) [list $x $x]
    }
}

# Give each net of the spine its metal3 line, 0.7 um right of the last
proc spine {nets x} {
    global spine_x
    foreach net $nets {
        set spine_x($net) $x
        set x [expr {$x + 0.7}]
    }
}

# Give each net of a list a track, from the first y upwards
proc track_ys {y step nets} {
    set tracks {}
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + $step}]
    }
    return $tracks
}

# Drop a strip of a device onto a track, with metal1 and a via
proc drop {name pin net y} {
    global terminal
    lassign $terminal($name,$pin) x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$y < $y1} {
        paint_rect m1 $x1 [expr {$y - 0.1}] $x2 $y2
    } elseif {$y > $y2} {
        paint_rect m1 $x1 $y1 $x2 [expr {$y + 0.1}]
    }
    via1 $xc $y
    reach_track $net $y $xc
}

# Run a track to each x on a ring, and tie it there with a via
proc tie_track {net y args} {
    foreach x $args {
        reach_track $net $y $x
        via1 $x $y
    }
}

# Draw the tracks and the spine, each spine line at least the given length
proc draw_tracks {{least 0.0}} {
    global track spine_x spine_y
    foreach key [array names track] {
        lassign [split $key ,] net y
        lassign $track($key) low high
        if {[info exists spine_x($net)]} {
            set low [expr {min($low, $spine_x($net))}]
            set high [expr {max($high, $spine_x($net))}]
            via2 $spine_x($net) $y
            lappend spine_y($net) $y
        }
        paint_rect m2 [expr {$low - 0.16}] [expr {$y - 0.13}] [expr {$high + 0.16}] [expr {$y + 0.13}]
    }
    foreach net [array names spine_y] {
        set ys [lsort -real $spine_y($net)]
        set low [expr {[lindex $ys 0] - 0.17}]
        set high [expr {max([lindex $ys end] + 0.17, $low + $least)}]
        paint_rect m3 [expr {$spine_x($net) - 0.17}] $low [expr {$spine_x($net) + 0.17}] $high
    }
}

# Matched rows

proc with_dummies {dummies inner} {
    set ends [lrepeat $dummies dummy]
    return [concat $ends $inner $ends]
}

# Place a row of units at a pitch from the centre x of the first, one role a unit, each with
# the gate side that gates gives for its role, and return the right end of the last gate
proc place_row {prefix kind w l x bottom pitch roles gates} {
    set index 0
    foreach role $roles {
        place_at $prefix$index $kind $w $l $x $bottom [dict get $gates $role]
        set x [expr {$x + $pitch}]
        incr index
    }
    return [expr {$x - $pitch + $l / 2.0}]
}

# Tie the gate, source and drain of a dummy to its supply track
proc tie_dummy {name net y} {
    global terminal
    drop $name s $net $y
    drop $name d $net $y
    lassign $terminal($name,g) - gate_bottom - gate_top
    lassign $terminal($name,s) left strip_bottom - strip_top
    lassign $terminal($name,d) - - right
    if {$gate_top > $strip_top} {
        paint_rect m1 $left $strip_top $right $gate_top
    } else {
        paint_rect m1 $left $gate_bottom $right $strip_bottom
    }
}

# Tie the source strip of a device to its gate contact, as for a diode
proc tie_diode {name} {
    global terminal
    lassign $terminal($name,s) left bottom
    lassign $terminal($name,g) gate_left - - gate_top
    paint_rect m1 $left $bottom [expr {$gate_left + 0.3}] $gate_top
}

# Drop the source and drain of each unit onto the tracks of the nets that its role names
proc wire_row {prefix roles nets tracks} {
    set index 0
    foreach role $roles {
        lassign [dict get $nets $role] source drain
        if {$role eq "dummy"} {
            tie_dummy $prefix$index $source [dict get $tracks $source]
        } else {
            drop $prefix$index s $source [dict get $tracks $source]
            drop $prefix$index d $drain [dict get $tracks $drain]
        }
        incr index
    }
}

# Join the gates of the units of the given roles with a metal1 bus, reaching right at least
# to the given x, and take it onto a track at its left end
proc gate_bus {prefix roles members net {right ""}} {
    global terminal
    set active {}
    set index 0
    foreach role $roles {
        if {$role in $members} {
            lappend active $index
        }
        incr index
    }
    lassign $terminal($prefix[lindex $active 0],g) x1 y1
    lassign $terminal($prefix[lindex $active end],g) - - x2 y2
    if {$right ne ""} {
        set x2 [expr {max($x2, $right)}]
    }
    paint_rect m1 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    via1 [expr {$x1 + 0.2}] $y
    reach_track $net $y [expr {$x1 + 0.2}]
    return $y
}

# Resistors

# Give the width, segment length, segment count and dummy count of a resistor, refusing a
# count of dummy segments that does not split evenly between the two sides
proc resistor_sizes {name} {
    set resistor [dict get $::sizes res $name]
    set dummies [dict get $resistor dummies]
    if {$dummies % 2 != 0} {
        error "$::cell: [string toupper $name] needs an even count of dummy segments, as many at each side"
    }
    return [list [dict get $resistor w] [dict get $resistor l] [dict get $resistor segments] $dummies]
}

proc segment_pitch {w} {
    return [expr {$w + 0.85}]
}

# Place the segments of an xhigh_po resistor side by side, centred at y, and record the x of
# each in the array that xs names
proc place_segments {prefix w l x0 y count xs} {
    upvar 1 $xs x_of
    set pitch [segment_pitch $w]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]] \
        w $w l $l nx 1 guard 0]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        box values [u $x] [u $y] [u $x] [u $y]
        getcell $cell child 0 0 parent [u $x] [u $y]
        identify $prefix$i
        set x_of($i) $x
    }
}

# Give the bottom and the top of the contact pads of a segment centred at y
proc segment_pads {l y} {
    return [list [expr {$y - $l / 2.0 - 0.08 - 2.0}] [expr {$y + $l / 2.0 + 0.08 + 2.0}]]
}

# Join segments first to last into a serpentine, from the bottom pads of the first two
proc serpentine {xs first last pad_bottom pad_top} {
    upvar 1 $xs x_of
    for {set i $first} {$i < $last} {incr i} {
        if {($i - $first) % 2 == 0} {
            set y1 $pad_bottom
            set y2 [expr {$pad_bottom + 0.5}]
        } else {
            set y1 [expr {$pad_top - 0.5}]
            set y2 $pad_top
        }
        paint_rect m1 [expr {$x_of($i) - 0.125}] $y1 [expr {$x_of([expr {$i + 1}]) + 0.125}] $y2
    }
}

# Placed cells

# Find the ports and the bounding box of a cell saved in the views, in um
# Magic only reports a label that it cannot find, so start from a box that no label has.
proc cell_ports {cell ports} {
    global mag_dir
    if {![file exists $mag_dir/$cell.mag]} {
        error "there is no $mag_dir/$cell.mag; draw $cell first"
    }
    load $mag_dir/$cell
    set saved_units [units]
    units microns
    set found {}
    foreach port $ports {
        box values -1 -1 -1 -1
        findlabel $port
        set at [box values]
        if {$at eq {-1 -1 -1 -1}} {
            units {*}$saved_units
            error "$cell has no label $port"
        }
        dict set found $port [centre $at]
    }
    select top cell
    dict set found bbox [box values]
    units {*}$saved_units
    return $found
}

# Ports

proc port_label {name layer x y index} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Label a net at the top of its spine line, as port index, or as a plain label for index 0
proc spine_label {net index} {
    global spine_x spine_y
    set ys [lsort -real $spine_y($net)]
    port_label $net m3 $spine_x($net) [lindex $ys end] $index
}

# Label nets at their spine lines as ports, numbered from index
proc spine_ports {nets index} {
    foreach net $nets {
        spine_label $net $index
        incr index
    }
}
