# Distribution mirror layout

source [file join [file dirname [info script]] common.tcl]

# Generator geometry
# In a device of the kit's generator the contact rows of a finger lie l + 0.29 um apart and
# its diffusion ends 0.145 um beyond the outer ones. Copies with shared poly contacts lie
# w + 0.55 um apart, each poly contact strip centred w/2 + 0.275 um from its diffusion and
# its poly reaching w/2 + 0.44 um.

proc contact_pitch {l} {
    return [expr {$l + 0.29}]
}

proc copy_pitch {w} {
    return [expr {$w + 0.55}]
}

# Place a generator cell centred at x and y, turned by the given angle
proc place_cell {cell name x y angle} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$angle == 0} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $angle child 0 0 parent [u $x] [u $y]
    }
    identify $name
}

proc make_nfet {w l nf m viagate} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
        w $w l $l nf $nf m $m poverlap 1 guard 0 topc 1 botc 1 viagate $viagate]
}

# Draw a p-tap row across the cell from y1 up, with its local interconnect joined to the ring
proc tap_row {x2 y1} {
    set y2 [expr {$y1 + 0.5}]
    set yc [expr {($y1 + $y2) / 2.0}]
    paint_rect mvpsd 0 $y1 $x2 $y2
    paint_rect li 0 [expr {$yc - 0.165}] $x2 [expr {$yc + 0.165}]
    paint_rect mvpsc 0.9 [expr {$yc - 0.085}] [expr {$x2 - 0.9}] [expr {$yc + 0.085}]
}

# Order of the groups

# Put MD at the centre, outputs 1 and 8 beside it, and the others in pairs outwards
proc group_order {outputs} {
    set left {}
    set right {}
    set pairs [list [list 1 $outputs]]
    for {set low 2} {$low < $outputs - $low + 1} {incr low} {
        lappend pairs [list $low [expr {$outputs - $low + 1}]]
    }
    set index 0
    foreach pair $pairs {
        lassign $pair first second
        if {$index % 2 == 0} {
            set left [linsert $left 0 mo$first]
            lappend right mo$second
        } else {
            set left [linsert $left 0 mo$second]
            lappend right mo$first
        }
        incr index
    }
    return [concat $left md $right]
}

open_cell mirror

# Check the sizing
set outputs 8
set sink_w [size mo w]
set sink_l [size mo l]
set units [size mo units]
set stack [size mo stack]
foreach key {w l units stack} {
    if {[size md $key] != [size mo $key]} {
        error "mirror: MD must have the size, units and stack of MO to share its array"
    }
    if {[size mdc $key] != [size moc $key]} {
        error "mirror: MDC must have the size, units and stack of MOC to share its row"
    }
}
set cascode_w [size moc w]
set cascode_l [size moc l]
set cascode_units [size moc units]
if {[size moc stack] != 1} {
    error "mirror: MOC is drawn as single devices, not a stack of [size moc stack]"
}
if {$cascode_units % 2 != 0} {
    error "mirror: MOC needs an even count of units, drawn as two fingers a row"
}
set cascode_rows [expr {$cascode_units / 2}]
set dummies [dict get $sizes layout mirror_dummies]
if {$dummies < 1} {
    error "mirror: the array needs at least one dummy at each end"
}
set pitch [copy_pitch $sink_w]
set row_pitch [contact_pitch $sink_l]
set cascode_pitch [contact_pitch $cascode_l]
set group_width [expr {$units * $pitch}]
set block_width [expr {2 * $cascode_pitch + 0.29}]
if {$block_width + 0.35 > $group_width} {
    error "mirror: a cascode of two fingers of L = $cascode_l um is wider than its group of sinks"
}

# Floorplan
# The sinks form one array of columns, a unit each, turned so that the gates run up the
# cell. Each device of a stack is one tier of the array, a generator device of its own, and
# a p-tap row between the tiers keeps every mid node within the latch-up distance of a tap.
set groups [group_order $outputs]
set columns [expr {[llength $groups] * $units}]
set reach [expr {$sink_w / 2.0 + 0.44}]
set dummy_step [expr {2 * $reach + 0.21}]
set margin 0.8
set x_dummy_left [expr {$margin + $reach + ($dummies - 1) * $pitch / 2.0}]
set x0 [expr {$x_dummy_left + ($dummies - 1) * $pitch / 2.0 + $dummy_step}]
set x_last [expr {$x0 + ($columns - 1) * $pitch}]
set x_dummy_right [expr {$x_last + $dummy_step + ($dummies - 1) * $pitch / 2.0}]
set cell_x1 [expr {$x_dummy_right + ($dummies - 1) * $pitch / 2.0 + $reach + $margin}]
set tap_step [expr {0.145 + 0.38 + 0.5 + 0.38 + 0.145}]
set tier_lows {}
set tier_highs {}
set y 1.1
for {set k 0} {$k < $stack} {incr k} {
    lappend tier_lows $y
    lappend tier_highs [expr {$y + $row_pitch}]
    set y [expr {$y + $row_pitch + $tap_step}]
}
set y_bottom [lindex $tier_lows 0]
set y_top [lindex $tier_highs end]

# Place the sink array and its dummies, tier by tier
puts "mirror: placing the sink array"
set tier_cell [make_nfet $sink_w $sink_l 1 $columns 50]
set dummy_cell [make_nfet $sink_w $sink_l 1 $dummies 100]
for {set k 0} {$k < $stack} {incr k} {
    set y [expr {([lindex $tier_lows $k] + [lindex $tier_highs $k]) / 2.0}]
    lappend finger_ys $y
    place_cell $tier_cell xsinks$k [expr {($x0 + $x_last) / 2.0}] $y 90
    place_cell $dummy_cell xdummy_left$k $x_dummy_left $y 90
    place_cell $dummy_cell xdummy_right$k $x_dummy_right $y 90
}

# Draw a p-tap row between each pair of tiers
for {set k 0} {$k < $stack - 1} {incr k} {
    tap_row $cell_x1 [expr {[lindex $tier_highs $k] + 0.145 + 0.38}]
}

# Order the groups of each tier
# The top tier takes the order of the cascode row, and each tier below the reverse of the
# one above, so that the two devices of each stack sit mirrored about the centre of the
# array and every sink has its centroid there.
set positions [llength $groups]
for {set p 0} {$p < $positions} {incr p} {
    set position_x($p) [expr {$x0 + $p * $group_width + ($units - 1) * $pitch / 2.0}]
}
for {set k [expr {$stack - 1}]} {$k >= 0} {incr k -1} {
    if {($stack - 1 - $k) % 2 == 0} {
        set tier_order($k) $groups
    } else {
        set tier_order($k) [lreverse $groups]
    }
    puts "mirror: tier [expr {$stack - $k}] of the stacks, groups [join $tier_order($k) { }]"
}
foreach group $groups {
    set group_x($group) $position_x([lsearch $groups $group])
}

# Join the units of each group at their rows of contacts
set half_group [expr {($units - 1) * $pitch / 2.0 + $sink_w / 2.0}]
for {set k 0} {$k < $stack} {incr k} {
    for {set p 0} {$p < $positions} {incr p} {
        set x $position_x($p)
        paint_rect m1 [expr {$x - $half_group}] [expr {[lindex $tier_highs $k] - 0.115}] \
            [expr {$x + $half_group}] [expr {[lindex $tier_highs $k] + 0.115}]
        if {$k > 0} {
            paint_rect m1 [expr {$x - $half_group}] [expr {[lindex $tier_lows $k] - 0.115}] \
                [expr {$x + $half_group}] [expr {[lindex $tier_lows $k] + 0.115}]
        }
    }
}

# Join each mid node across its tap row
# A group in the same place in both tiers takes a sheet of metal1 over the tap row. The
# others take metal2 down from the lower tier onto a metal3 track over its gates, and metal2
# up from there to the upper tier, 0.4 um left and right of the group's centre.
set offset 0.4
for {set k 0} {$k < $stack - 1} {incr k} {
    set low [lindex $tier_highs $k]
    set high [lindex $tier_lows [expr {$k + 1}]]
    set y_track [expr {$low - 1.0}]
    foreach group $groups {
        set p [lsearch $tier_order($k) $group]
        set q [lsearch $tier_order([expr {$k + 1}]) $group]
        if {$p == $q} {
            set x $position_x($p)
            paint_rect m1 [expr {$x - $half_group}] $low [expr {$x + $half_group}] $high
            continue
        }
        if {$y_track < [lindex $finger_ys $k] - $row_pitch / 2.0 + 1.0} {
            error "mirror: the tiers are too short for the tracks of the mid nodes"
        }
        set x_down [expr {$position_x($p) - $offset}]
        set x_up [expr {$position_x($q) + $offset}]
        via1 $x_down $low
        via1 $x_up $high
        via2 $x_down $y_track
        via2 $x_up $y_track
        paint_rect m2 [expr {$x_down - 0.16}] [expr {$y_track - 0.14}] [expr {$x_down + 0.16}] [expr {$low + 0.13}]
        paint_rect m2 [expr {$x_up - 0.16}] [expr {$y_track - 0.14}] [expr {$x_up + 0.16}] [expr {$high + 0.13}]
        paint_rect m3 [expr {min($x_down, $x_up) - 0.17}] [expr {$y_track - 0.15}] \
            [expr {max($x_down, $x_up) + 0.17}] [expr {$y_track + 0.15}]
        set y_track [expr {$y_track - 0.7}]
    }
}

# Tie the sources to the bottom side of the ring with one sheet of metal1
paint_rect m1 0.105 0.105 [expr {$cell_x1 - 0.105}] [expr {$y_bottom + 0.115}]

# Join the gate contacts of every tier at both ends of the array
set strip [expr {$sink_w / 2.0 + 0.275}]
set finger_low [expr {[lindex $finger_ys 0] - 2.0}]
set finger_high [expr {[lindex $finger_ys end] + 2.0}]
foreach x [list [expr {$x0 - $strip}] [expr {$x_last + $strip}]] {
    paint_rect m1 [expr {$x - 0.115}] $finger_low [expr {$x + 0.115}] $finger_high
}

# Place the cascode row above the array, in the order of the groups
# Put a p-tap row under it where it would hold the drain row of the sinks beyond the
# latch-up distance from the ring.
puts "mirror: placing the cascode row"
set block_half [expr {$cascode_rows * [copy_pitch $cascode_w] / 2.0 + 0.165}]
set y_base [expr {$y_top + 0.145 + 0.5}]
if {2 * $block_half + 0.9 > 14.0} {
    tap_row $cell_x1 [expr {$y_top + 0.145 + 0.38}]
    set y_base [expr {$y_base + 0.88}]
}
set y_block [expr {$y_base + $block_half}]
set block_cell [make_nfet $cascode_w $cascode_l 2 $cascode_rows 100]
foreach group $groups {
    place_cell $block_cell x${group}c $group_x($group) $y_block 0
}
set cascode_dummy [make_nfet $cascode_w $cascode_l 1 $cascode_rows 100]
place_cell $cascode_dummy xdummy_cascode_left $x_dummy_left $y_block 0
place_cell $cascode_dummy xdummy_cascode_right $x_dummy_right $y_block 0

# Rows of the cascode blocks and their gate contacts
set row_ys {}
set gate_ys {}
set step [copy_pitch $cascode_w]
for {set r 0} {$r < $cascode_rows} {incr r} {
    lappend row_ys [expr {$y_block + ($r - ($cascode_rows - 1) / 2.0) * $step}]
}
for {set r 0} {$r <= $cascode_rows} {incr r} {
    lappend gate_ys [expr {$y_block + ($r - $cascode_rows / 2.0) * $step}]
}
set block_top [expr {[lindex $gate_ys end] + 0.165}]

# Join the gate contacts of the cascodes into pc bars, and the bars at the right end
set bar_left [expr {$x0 - 0.73}]
set bar_right [expr {max($group_x([lindex $groups end]) + $cascode_l + 0.125, $x_last + 0.73)}]
foreach y $gate_ys {
    paint_rect m1 $bar_left [expr {$y - 0.115}] $bar_right [expr {$y + 0.115}]
}
set x_pc_via [expr {$x_last + 0.6}]
paint_rect m1 [expr {$x_pc_via - 0.13}] [lindex $gate_ys 0] $bar_right [lindex $gate_ys end]

# Wire the cascodes
# Each source column goes down on metal2 to the drain row of its group, and each drain
# column goes up to the top of the cell, or for MDC down to a gate contact of MD as sum.
foreach group $groups {
    set xc $group_x($group)
    foreach x [list [expr {$xc - $cascode_pitch}] [expr {$xc + $cascode_pitch}]] {
        via1 $x $y_top
        foreach y $row_ys {
            via1 $x $y
        }
        paint_rect m2 [expr {$x - 0.16}] [expr {$y_top - 0.13}] [expr {$x + 0.16}] [expr {[lindex $row_ys end] + 0.13}]
    }
    foreach y $row_ys {
        via1 $xc $y
    }
}

# Take sum from the drain column of MDC down to the nearest gate contact of MD's top tier
set xc $group_x(md)
set y_sum [lindex $finger_ys end]
set x_strip [expr {$x0 + (floor(($xc - $x0) / $pitch + 0.01) + 0.5) * $pitch}]
via1 $x_strip $y_sum
paint_rect m2 [expr {$x_strip - 0.16}] [expr {$y_sum - 0.13}] [expr {$xc + 0.16}] [expr {$y_sum + 0.13}]
paint_rect m2 [expr {$xc - 0.16}] [expr {$y_sum - 0.13}] [expr {$xc + 0.16}] [expr {[lindex $row_ys end] + 0.13}]

# Tie the dummies to vss with a sheet of metal1 over each dummy column
set sheet [expr {max($reach - 0.05, $cascode_pitch / 2.0 + 0.175)}]
foreach x [list $x_dummy_left $x_dummy_right] {
    set half [expr {$sheet + ($dummies - 1) * $pitch / 2.0}]
    paint_rect m1 [expr {$x - $half}] 0.105 [expr {$x + $half}] [expr {[lindex $gate_ys end] + 0.115}]
}

# Close the ring
set cell_y1 [expr {$block_top + 0.4 + 0.5}]
ring mvpsd mvpsc 0 0 $cell_x1 $cell_y1

# Take pc down to the bottom of the cell over the vss sheet of the right dummies
# pc leaves at the far end of the bottom side from sum, so that their stubs in the top cell
# keep the distance of a PMOS-side net from an NMOS-side net (review finding R11).
set x_pc $x_dummy_right
set y_pc [lindex $gate_ys 0]
via1 $x_pc_via $y_pc
paint_rect m2 [expr {$x_pc_via - 0.16}] [expr {$y_pc - 0.13}] [expr {$x_pc + 0.16}] [expr {$y_pc + 0.13}]
paint_rect m2 [expr {$x_pc - 0.16}] 0 [expr {$x_pc + 0.16}] [expr {$y_pc + 0.13}]

# Take sum from the left gate line down to the bottom of the cell
set x_sum [expr {$x0 - $strip}]
set y_sum_low [lindex $finger_ys 0]
via1 $x_sum $y_sum_low
paint_rect m2 [expr {$x_sum - 0.16}] 0 [expr {$x_sum + 0.16}] $y_sum_low

# Take each output up to the top of the cell
foreach group $groups {
    if {$group eq "md"} {
        continue
    }
    set xc $group_x($group)
    paint_rect m2 [expr {$xc - 0.16}] [expr {[lindex $row_ys 0] - 0.13}] [expr {$xc + 0.16}] $cell_y1
    set out_x([string range $group 2 end]) $xc
}

# Label ports
port_label vss m1 0.25 [expr {$cell_y1 - 0.25}] 1
port_label pc m2 $x_pc 0.25 2
port_label sum m2 $x_sum 0.25 3
for {set index 1} {$index <= $outputs} {incr index} {
    port_label out$index m2 $out_x($index) [expr {$cell_y1 - 0.25}] [expr {$index + 3}]
}

puts "mirror: cell 0 0 to [format {%.3f %.3f} $cell_x1 $cell_y1] um, pc at x $x_pc and sum at x $x_sum on the bottom side"
write_views mirror
quit -noprompt
