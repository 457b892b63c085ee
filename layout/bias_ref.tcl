# Bias reference top cell layout

source [file join [file dirname [info script]] common.tcl]

# Placed cells

# Give the layer of each label of a cell saved in the views
proc label_layers {cell} {
    set handle [open $::mag_dir/$cell.mag]
    set layers {}
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] in {rlabel flabel}} {
            dict set layers [lindex $line end] [lindex $line 1]
        }
    }
    close $handle
    return $layers
}

# Give the offset of a point of a cell from the lower left of its bounding box, once the cell
# is turned: N as drawn, FN mirrored left to right, E turned clockwise by 90 degrees and FE
# turned and then mirrored
proc turn {orientation bbox x y} {
    lassign $bbox x1 y1 x2 y2
    set u [expr {$x - $x1}]
    set v [expr {$y - $y1}]
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    switch $orientation {
        N {return [list $u $v]}
        FN {return [list [expr {$width - $u}] $v]}
        E {return [list $v [expr {$width - $u}]]}
        FE {return [list [expr {$height - $v}] [expr {$width - $u}]]}
    }
    error "bias_ref: no orientation $orientation"
}

# Give the width and height of a cell once turned
proc extent {instance orientation} {
    lassign [dict get $::found($instance) bbox] x1 y1 x2 y2
    if {[string match *E $orientation]} {
        return [list [expr {$y2 - $y1}] [expr {$x2 - $x1}]]
    }
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Place a cell turned, with the lower left of its bounding box at x and y
# Magic turns and mirrors a selection in place of the lower left of its bounding box.
proc place_cell {instance cell x y orientation} {
    global frame
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child ll
    identify $instance
    if {[string match *E $orientation]} {
        clockwise 90
    }
    if {[string match F* $orientation]} {
        sideways
    }
    set frame($instance) [list $x $y $orientation]
    puts "bias_ref: placed $instance ($cell) at $x $y, orientation $orientation"
}

# Give the place of a port of a placed cell in the top cell
proc at {instance port} {
    global found frame
    lassign $frame($instance) x y orientation
    lassign [turn $orientation [dict get $found($instance) bbox] {*}[dict get $found($instance) $port]] u v
    return [list [expr {$x + $u}] [expr {$y + $v}]]
}

proc width_of {instance {orientation N}} {
    return [lindex [extent $instance $orientation] 0]
}

proc height_of {instance {orientation N}} {
    return [lindex [extent $instance $orientation] 1]
}

# Take a port up to metal4 where its label lies, and give its place
# Metal3 gets a pad of the least area where the stack starts below it.
proc lift_port {instance port} {
    lassign [at $instance $port] x y
    set layer [dict get $::layers($instance) $port]
    switch $layer {
        metal1 {
            via1 $x $y
            via2 $x $y 0.25
        }
        metal2 {
            via2 $x $y 0.25
        }
        metal3 {}
        default {
            error "bias_ref: $instance has its port $port on $layer, where no stack starts"
        }
    }
    via3 $x $y
    occupy $port [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    return [list $x $y]
}

# Routing
# Each net has a metal3 line in the channel between the CTAT loop and the cells right of
# it. A metal4 stub runs from each port to the line of its net, at the height of the port
# or, where that is taken, jogged up or down to the nearest free height.

proc group {net} {
    if {$net in {pg pc cp}} {
        return pmos
    }
    if {$net in {vdd vss}} {
        return supply
    }
    return nmos
}

# Give the clearance between metal4 of two nets
# Keep PMOS-side and NMOS-side stubs two tracks apart where no supply lies between them
# (review finding R11).
proc clearance {a b} {
    if {[lsort [list [group $a] [group $b]]] eq {nmos pmos}} {
        return 1.4
    }
    return 0.35
}

proc occupy {net x1 y1 x2 y2} {
    lappend ::metal4 [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Tell whether a rectangle of metal4 keeps its clearance to the metal4 of other nets
proc is_free {net x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    foreach taken $::metal4 {
        lassign $taken other ox1 oy1 ox2 oy2
        if {$other eq $net} {
            continue
        }
        set gap [clearance $net $other]
        if {$left < $ox2 + $gap && $right > $ox1 - $gap && $bottom < $oy2 + $gap && $top > $oy1 - $gap} {
            return 0
        }
    }
    return 1
}

# Run a port of a placed cell to the channel line of its net on metal4
proc route {net x y} {
    global line_x
    set xt $line_x($net)
    set half 0.15
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
        set ys [expr {$y + 0.7 * $step}]
        if {[is_free $net [expr {$x - $half}] $y [expr {$x + $half}] $ys] &&
            [is_free $net $x [expr {$ys - $half}] $xt [expr {$ys + $half}]] &&
            [is_free $net [expr {$xt - 0.165}] [expr {$ys - 0.165}] [expr {$xt + 0.165}] [expr {$ys + 0.165}]]} {
            paint_rect m4 [expr {$x - $half}] [expr {min($y, $ys) - $half}] [expr {$x + $half}] [expr {max($y, $ys) + $half}]
            paint_rect m4 [expr {min($x, $xt)}] [expr {$ys - $half}] [expr {max($x, $xt)}] [expr {$ys + $half}]
            occupy $net [expr {$x - $half}] $y [expr {$x + $half}] $ys
            occupy $net $x [expr {$ys - $half}] $xt [expr {$ys + $half}]
            via3 $xt $ys
            lappend ::line_ys($net) $ys
            lappend ::stubs [list $net $x $ys $xt]
            return $ys
        }
    }
    error "bias_ref: no free height for the stub of $net from $x $y"
}

# Lift a port that only carries a label, with a pad of metal4 of the least area
proc label_pad {instance port} {
    lassign [lift_port $instance $port] x y
    paint_rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    occupy $port [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    return [list $x $y]
}

open_cell bias_ref

# Read the cells
set cells {xptat ptat_core xctat ctat_loop xsum summing_stage xmirror mirror}
set outputs {out1 out2 out3 out4 out5 out6 out7 out8}
set wanted [dict create \
    ptat_core {vdd vss pg pc nc ng rb} \
    ctat_loop {vdd vss pg pc nc ng cp e rc} \
    summing_stage {vdd vss pg pc cp sum} \
    mirror [concat {vss pc sum} $outputs]]
foreach {instance cell} $cells {
    set found($instance) [cell_ports $cell [dict get $wanted $cell]]
    set layers($instance) [label_layers $cell]
}
load bias_ref

# Take box values in internal units, the units that u gives
snap internal

# Floorplan
# The CTAT loop and the summing stage are mirrored into the left column, so that their ports
# face those of the PTAT core and the mirror in the right column across one channel. The
# summing stage sits under the CTAT loop, next to the mirror at the bottom of the right
# column, and the two columns share their top.
# Order the channel so that vss and vdd lie between the NMOS-side and the PMOS-side lines,
# with vdd on both sides of pg (review finding R11). The PMOS-side lines lie towards the
# left column, which has the most PMOS-side ports, so that few of their stubs cross the
# NMOS-side lines, where open field between the lines couples them to the substrate.
set channel_nets {vdd_edge pg cp pc vdd vss nc sum ng}
set gap 1.0
set left_width [expr {max([width_of xctat], [width_of xsum])}]
set channel_x0 [expr {$left_width + 1.0}]
set index 0
foreach name $channel_nets {
    set line_x($name) [expr {$channel_x0 + 0.7 * $index}]
    incr index
}
set right_x [expr {$line_x(ng) + 1.2}]

# Turn the mirror so that its pc port faces the channel, and keep the turn that is lowest
set mirror_orientation ""
foreach orientation {N FN E FE} {
    lassign [turn $orientation [dict get $found(xmirror) bbox] {*}[dict get $found(xmirror) pc]] pc_u
    if {$pc_u < [width_of xmirror $orientation] / 2.0 && ($mirror_orientation eq "" ||
        [height_of xmirror $orientation] < [height_of xmirror $mirror_orientation])} {
        set mirror_orientation $orientation
    }
}

set left_height [expr {[height_of xctat] + $gap + [height_of xsum]}]
set right_height [expr {[height_of xptat] + $gap + [height_of xmirror $mirror_orientation]}]
set height [expr {max($left_height, $right_height)}]
set ctat_y [expr {$height - [height_of xctat]}]
set ptat_y [expr {$height - [height_of xptat]}]
place_cell xctat ctat_loop [expr {$left_width - [width_of xctat]}] $ctat_y FN
place_cell xsum summing_stage [expr {$left_width - [width_of xsum]}] [expr {$ctat_y - $gap - [height_of xsum]}] FN
place_cell xptat ptat_core $right_x $ptat_y N
place_cell xmirror mirror $right_x [expr {$ptat_y - $gap - [height_of xmirror $mirror_orientation]}] $mirror_orientation

# Pads of the nets that only carry labels, and of the outputs
set rb_at [label_pad xptat rb]
set rc_at [label_pad xctat rc]
set e_at [label_pad xctat e]
foreach output $outputs {
    set output_at($output) [label_pad xmirror $output]
}

# Lift every port first, so that no stub passes too close to a port not yet routed
puts "bias_ref: routing the ports to the channel"
set pins {
    xctat {vdd vss pg pc nc ng cp}
    xptat {vdd vss pg pc nc ng}
    xsum {vdd vss pg pc cp sum}
    xmirror {vss pc sum}
}
foreach {instance ports} $pins {
    foreach port $ports {
        set pin($instance,$port) [lift_port $instance $port]
    }
}

# Run each port to its line, nearest to the channel first
foreach {instance ports} $pins {
    set order {}
    foreach port $ports {
        lassign $pin($instance,$port) x
        lappend order [list $port [expr {abs($x - $line_x($port))}]]
    }
    foreach entry [lsort -real -index 1 $order] {
        set port [lindex $entry 0]
        set stub_y($instance,$port) [route $port {*}$pin($instance,$port)]
    }
}

# Tie the vdd line at the edge of the channel where vdd stubs cross it
foreach stub $stubs {
    lassign $stub net x y xt
    if {$net eq "vdd" && min($x, $xt) < $line_x(vdd_edge) && max($x, $xt) > $line_x(vdd_edge)} {
        via3 $line_x(vdd_edge) $y
        lappend line_ys(vdd_edge) $y
    }
}

# Draw the lines of the channel
# Each supply line runs at least as far as the lines beside it, and vdd at the edge as far
# as pg.
puts "bias_ref: drawing the channel"
if {![info exists line_ys(vdd_edge)]} {
    error "bias_ref: no vdd stub crosses the vdd line at the edge of the channel to tie it"
}
foreach name $channel_nets {
    set ys [lsort -real $line_ys($name)]
    set span($name) [list [lindex $ys 0] [lindex $ys end]]
}
set index 0
foreach name $channel_nets {
    lassign $span($name) low high
    if {$name in {vss vdd vdd_edge}} {
        foreach neighbour [list [lindex $channel_nets [expr {$index - 1}]] [lindex $channel_nets [expr {$index + 1}]]] {
            if {$neighbour ne "" && [info exists span($neighbour)]} {
                lassign $span($neighbour) other_low other_high
                set low [expr {min($low, $other_low)}]
                set high [expr {max($high, $other_high)}]
            }
        }
    }
    paint_rect m3 [expr {$line_x($name) - 0.17}] [expr {$low - 0.19}] [expr {$line_x($name) + 0.17}] [expr {$high + 0.19}]
    set drawn($name) [list $low $high]
    incr index
}

# Lay a sheet of metal2 on vdd under the PMOS-side lines, from the left column on, tied to
# both vdd lines
# Over open field the extraction couples these lines to the substrate, and so pg to vss,
# which raises the supply transfer of IP (review finding R11).
set sheet_low [expr {min([lindex $drawn(pc) 0], [lindex $drawn(cp) 0], [lindex $drawn(pg) 0])}]
set sheet_high [expr {max([lindex $drawn(pc) 1], [lindex $drawn(cp) 1], [lindex $drawn(pg) 1])}]
paint_rect m2 [expr {$left_width + 0.35}] [expr {$sheet_low - 0.19}] [expr {$line_x(vdd) + 0.185}] [expr {$sheet_high + 0.19}]
foreach name {vdd vdd_edge} {
    lassign $drawn($name) low high
    set low [expr {max($low, $sheet_low)}]
    set high [expr {min($high, $sheet_high)}]
    for {set y $low} {$y < $high} {set y [expr {$y + 5.0}]} {
        via2 $line_x($name) $y
    }
    via2 $line_x($name) $high
}

# Lay a sheet of metal3 on vdd under the pg and pc stubs of the PTAT core, where they cross
# the open corner left of its spine, tied to its vdd stub above
set vdd_y $stub_y(xptat,vdd)
lassign $pin(xptat,nc) nc_x
set corner_low [expr {min($stub_y(xptat,pg), $stub_y(xptat,pc)) - 1.0}]
set corner_left [expr {$right_x + 0.6}]
set corner_right [expr {$nc_x - 1.0}]
paint_rect m3 $corner_left $corner_low $corner_right [expr {$vdd_y + 0.19}]
via3 [expr {$corner_left + 0.5}] $vdd_y
via3 [expr {$corner_right - 0.5}] $vdd_y

# Label a line of the channel in the widest gap between its stubs, clear of vias
proc line_label {net index} {
    set ys [lsort -real $::line_ys($net)]
    set widest 0
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        if {$high - $low > $widest} {
            set widest [expr {$high - $low}]
            set y [expr {($low + $high) / 2.0}]
        }
    }
    if {$widest < 1.0} {
        error "bias_ref: the $net line has no gap between stubs for its label"
    }
    port_label $net m3 $::line_x($net) $y $index
}

# Label the ports
# Put vdd on a corner of the sheet, clear of vias.
port_label vdd m2 [expr {$left_width + 0.5}] [expr {$sheet_low - 0.04}] 1
line_label vss 2
set index 3
foreach output $outputs {
    port_label $output m4 {*}$output_at($output) $index
    incr index
}

# Label the nets that the benches probe or set
# Under a fault drawn in the layout alone, only labelled nets keep their names in the extracted
# netlist, and a deck's nodeset on a net of no name stops ngspice.
port_label rb m4 {*}$rb_at 0
port_label rc m4 {*}$rc_at 0
port_label e m4 {*}$e_at 0
foreach net {pg cp pc nc sum ng} {
    line_label $net 0
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "bias_ref: bounding box %.2f x %.2f um, %.0f um2" [expr {($x2 - $x1) / 200.0}] \
    [expr {($y2 - $y1) / 200.0}] [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}]]

write_views bias_ref
quit -noprompt
