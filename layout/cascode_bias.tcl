# Cascode bias layout

source [file join [file dirname [info script]] common.tcl]

# Stacks

# Place a column of devices from the bottom up, each with its gate contact on top, and
# return the top of the last gate contact. Each row sits as close over the one below as the
# spacing of their poly allows, so that Magic closes the thick-oxide marker between them.
# Rows with facing gate contacts would leave a gap in the marker with notches that fail
# its spacing.
proc place_column {names kind w l x bottom} {
    set step [expr {$w + ($kind eq "nfet" ? 0.85 : 0.9)}]
    foreach name $names {
        place_at $name $kind $w $l $x $bottom
        set bottom [expr {$bottom + $step}]
    }
    return [lindex $::terminal([lindex $names end],g) 3]
}

# Join each row of a chain in a column to the next, around the ends of the gate contacts,
# at the right end after the first row and then alternately
proc join_chain {rows first last} {
    global terminal
    for {set i $first} {$i < $last} {incr i} {
        set lower [lindex $rows $i]
        set upper [lindex $rows [expr {$i + 1}]]
        if {$i % 2 == 0} {
            set pin d
            lassign $terminal($lower,g) - - gate_end
            set x1 [expr {$gate_end + 0.16}]
            set x2 [expr {$gate_end + 0.42}]
        } else {
            set pin s
            lassign $terminal($lower,g) gate_end
            set x1 [expr {$gate_end - 0.42}]
            set x2 [expr {$gate_end - 0.16}]
        }
        lassign $terminal($lower,$pin) sx1 y1 sx2 y1_top
        lassign $terminal($upper,$pin) - y2_bottom - y2
        paint_rect m1 [expr {min($x1, $sx1)}] $y1 [expr {max($x2, $sx2)}] $y1_top
        paint_rect m1 [expr {min($x1, $sx1)}] $y2_bottom [expr {max($x2, $sx2)}] $y2
        paint_rect m1 $x1 $y1 $x2 $y2
    }
}

# Return the centre of the gate contact of each row
proc gate_ys {names} {
    global terminal
    set ys {}
    foreach name $names {
        lappend ys [lindex [centre $terminal($name,g)] 1]
    }
    return $ys
}

# Join gate contacts with a metal2 line at their right end
proc gate_line {name ys} {
    global terminal
    set x [expr {[lindex $terminal($name,g) 2] - 0.2}]
    foreach y $ys {
        via1 $x $y
    }
    paint_rect m2 [expr {$x - 0.14}] [lindex $ys 0] [expr {$x + 0.14}] [lindex $ys end]
    return $x
}

# Strap the free end of the last row of a chain to a ring side: the left strip after an
# even count of rows, else the right one
proc strap_end {names left right} {
    set last [lindex $names end]
    if {[llength $names] % 2 == 0} {
        strap $last s $left
    } else {
        strap $last d $right
    }
}

# Run a strip of a device sideways onto a ring side at x
proc strap {name pin x} {
    global terminal
    lassign $terminal($name,$pin) x1 y1 x2 y2
    paint_rect m1 [expr {min($x, $x1)}] $y1 [expr {max($x, $x2)}] $y2
}

open_cell cascode_bias

# Check the sizing
set bias_w [size mnb w]
set bias_l [size mnb l]
set n_stack [size mnb stack]
set p_stack [size mpb stack]
foreach device {mnb mn3 mpb} {
    if {[size $device units] != 1} {
        error "cascode_bias: $device must be one unit, not [size $device units]"
    }
}
if {[size mn3 stack] != $n_stack || [size mn3 w] != $bias_w || [size mn3 l] != $bias_l} {
    error "cascode_bias: MN3 must be a copy of MNB, with the same stack and size"
}
if {$bias_w > 1.0 || [size mpb w] > 1.0} {
    error "cascode_bias: the stacks are drawn for devices of at most 1 um width"
}

# Floorplan
# Keep the diffusion of the devices 0.37 um inside the rings, the least spacing to a tap,
# and the gate contacts of the top rows 0.21 um. Magic then closes the thick-oxide marker
# between the devices and the rings. Start the n-well 0.15 um above the p-tap ring for the
# same reason, with its tap ring 0.65 um inside, so that the two taps stay 0.8 um apart.
set ring_width 0.5
set clearance 0.37
set gate_clearance 0.21
set mpb_l [size mpb l]
set x [expr {$ring_width + $clearance + max($bias_l, $mpb_l) / 2.0 + 0.29}]
set width [expr {2.0 * $x}]
set nmnb {}
set nmn3 {}
set nmpb {}
for {set i 1} {$i <= $n_stack} {incr i} {
    lappend nmnb xmnb$i
    set nmn3 [linsert $nmn3 0 xmn3$i]
}
for {set i 1} {$i <= $p_stack} {incr i} {
    lappend nmpb xmpb$i
}

# Place the NMOS column
# MNB takes the lower rows, from the diode up, and MN3 the upper ones, from vss up, so that
# the drain of MN31 at the top lies next to the PMOS column and pc stays clear of the rest.
puts "cascode_bias: placing the NMOS column"
set rows [concat $nmnb $nmn3]
set n_top [place_column $rows nfet $bias_w $bias_l $x [expr {$ring_width + $clearance}]]
set nmos_top [expr {$n_top + $gate_clearance + $ring_width}]

# Wire the NMOS column
join_chain $rows 0 [expr {$n_stack - 1}]
join_chain $rows $n_stack [expr {2 * $n_stack - 1}]
tie_diode xmnb1
strap_end $nmnb 0.25 [expr {$width - 0.25}]
set first_mn3 [lindex $rows $n_stack]
if {$n_stack % 2 == 0} {
    strap $first_mn3 s 0.25
} else {
    strap $first_mn3 d [expr {$width - 0.25}]
}
set nc_ys [gate_ys $rows]
set nc_x [gate_line xmnb1 $nc_ys]

# Bring nc out on metal3 at the left end of a middle gate contact, over its own metal1
# Widen the metal3 of its via to 0.5 um, the least area of metal3 that stands alone.
set nc_port_y [lindex $nc_ys [expr {[llength $nc_ys] / 2}]]
set nc_port_x [expr {[lindex $terminal(xmnb1,g) 0] + 0.5}]
paint_rect m2 $nc_port_x [expr {$nc_port_y - 0.13}] $nc_x [expr {$nc_port_y + 0.13}]
via2 $nc_port_x $nc_port_y 0.25
ring mvpsd mvpsc 0 0 $width $nmos_top

# Place the PMOS column
puts "cascode_bias: placing the PMOS column"
set nwell_bottom [expr {$nmos_top + 0.15}]
set pring_bottom [expr {$nwell_bottom + 0.65}]
set p_top [place_column $nmpb pfet [size mpb w] $mpb_l $x [expr {$pring_bottom + $ring_width + $clearance}]]
set pring_top [expr {$p_top + $gate_clearance + $ring_width}]

# Wire the PMOS column
join_chain $nmpb 0 [expr {$p_stack - 1}]
tie_diode xmpb1
strap_end $nmpb 0.25 [expr {$width - 0.25}]
set pc_ys [gate_ys $nmpb]
if {[llength $pc_ys] > 1} {
    gate_line xmpb1 $pc_ys
}
ring mvnsd mvnsc 0 $pring_bottom $width $pring_top
paint_rect nwell -0.4 $nwell_bottom [expr {$width + 0.4}] [expr {$pring_top + 0.4}]

# Take pc on metal3 from the drain of MN31 up to the diode of MPB
# Metal3 keeps metal2 free over the rings, where the core runs its vss and vdd to them.
lassign [centre $terminal(xmn31,s)] pc_x pc_low
lassign [centre $terminal(xmpb1,s)] - pc_high
foreach y [list $pc_low $pc_high] {
    via1 $pc_x $y
    via2 $pc_x $y 0.25
}
paint_rect m3 [expr {$pc_x - 0.2}] $pc_low [expr {$pc_x + 0.2}] $pc_high

# Label ports, vss and vdd on the top side of their rings
port_label vdd m1 [expr {$width - 1.0}] [expr {$pring_top - 0.25}] 1
port_label vss m1 1.0 [expr {$nmos_top - 0.25}] 2
port_label nc m3 $nc_port_x $nc_port_y 3
port_label pc m3 $pc_x $pc_high 4

write_views cascode_bias
quit -noprompt
