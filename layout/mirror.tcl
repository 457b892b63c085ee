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
set dummies [dict get $sizes layout mirror_dummies]
if {$dummies < 1} {
    error "mirror: the array needs at least one dummy at each end"
}
set pitch [copy_pitch $sink_w]
set row_pitch [contact_pitch $sink_l]
set cascode_pitch [contact_pitch $cascode_l]
set cascode_step [copy_pitch $cascode_w]
set group_width [expr {$units * $pitch}]
set half_group [expr {($units - 1) * $pitch / 2.0 + $sink_w / 2.0}]

# Limit the rows of a cascode tier to the latch-up distance
set latch_up 14.0
set most_rows [expr {int(floor((2.0 * ($latch_up - 0.5) - 0.33) / $cascode_step))}]
if {$most_rows < 1} {
    error "mirror: a cascode of W = $cascode_w um is too wide for the latch-up distance"
}

# Order the groups
set groups [group_order $outputs]
set columns [expr {[llength $groups] * $units}]
set first_offset [expr {($units - 1) * $pitch / 2.0}]

# Give the height of cascode tiers of the given rows, with the p-tap rows between them and the
# one under them that the drain row of the sinks needs within the latch-up distance
proc section_height {tiers step latch_up} {
    set height [expr {1.5 * ([llength $tiers] - 1)}]
    foreach rows $tiers {
        set height [expr {$height + $rows * $step + 0.33}]
    }
    if {[lindex $tiers 0] * $step + 0.33 + 0.9 > $latch_up} {
        set height [expr {$height + 0.88}]
    }
    return $height
}

# Arrange the cascodes over their groups
# Each cascode stands above its group and drops its source straight onto the drain row of
# the group, in rows of two fingers round a shared drain where they and their source columns
# fit the group, or else in rows of one finger. The rows split into tiers with a p-tap row
# between them, which keeps every cascode within the latch-up distance of a tap.
set over_fingers 0
foreach fingers {2 1} {
    if {$cascode_units % $fingers != 0} {
        continue
    }
    set source_offset [expr {$fingers == 2 ? $cascode_pitch : $cascode_pitch / 2.0}]
    if {$fingers * $cascode_pitch + 0.29 + 0.35 <= $group_width && $source_offset + 0.13 <= $half_group} {
        set over_fingers $fingers
        break
    }
}
if {$over_fingers > 0} {
    set over_rows [expr {$cascode_units / $over_fingers}]
    set tier_count [expr {($over_rows + $most_rows - 1) / $most_rows}]
    set over_tiers {}
    for {set t 0} {$t < $tier_count} {incr t} {
        lappend over_tiers [expr {$over_rows * ($t + 1) / $tier_count - $over_rows * $t / $tier_count}]
    }
    set over_height [section_height $over_tiers $cascode_step $latch_up]
}

# Arrange the cascodes in rows
# Each cascode is one row of all its units as fingers, and the rows stand in columns above
# the array, the groups nearest the centre at the bottom. Each source drops on metal3 onto
# the drain row of its group, so the column must reach over every group that it holds.
set row_fingers $cascode_units
set row_width [expr {$row_fingers * $cascode_pitch + 0.29}]
set column_pitch [expr {$row_width + 0.7}]
set most_columns [expr {int(floor(($columns * $pitch + 0.7) / $column_pitch))}]
set rows_height ""
if {$most_columns >= 1} {
    set column_rows [expr {([llength $groups] + $most_columns - 1) / $most_columns}]
    set column_count [expr {([llength $groups] + $column_rows - 1) / $column_rows}]
    set centre [expr {$first_offset + ([llength $groups] - 1) * $group_width / 2.0}]
    for {set c 0} {$c < $column_count} {incr c} {
        set members {}
        for {set p [expr {$c * $column_rows}]} {$p < min(($c + 1) * $column_rows, [llength $groups])} {incr p} {
            lappend members $p
        }
        set distances {}
        foreach p $members {
            lappend distances [list $p [expr {abs($p - ([llength $groups] - 1) / 2.0)}]]
        }
        set members {}
        foreach entry [lsort -real -index 1 $distances] {
            lappend members [lindex $entry 0]
        }
        set column_members($c) $members
        set middle [expr {([lindex [lsort -integer $members] 0] + [lindex [lsort -integer $members] end]) / 2.0}]
        set centred($c) [expr {$first_offset + $middle * $group_width}]
    }

    # Pack the columns about the centre of the array, or else centre each over its groups
    set reaches 0
    foreach placing {packed centred} {
        set fits 1
        for {set c 0} {$c < $column_count} {incr c} {
            if {$placing eq "packed"} {
                set column_x($c) [expr {$centre + ($c - ($column_count - 1) / 2.0) * $column_pitch}]
            } else {
                set column_x($c) $centred($c)
            }
            if {$c > 0 && $column_x($c) - $column_x([expr {$c - 1}]) < $column_pitch - 0.001} {
                set fits 0
            }
            foreach p $column_members($c) {
                set x [expr {$first_offset + $p * $group_width}]
                set low [expr {max($x - $half_group + 0.3, $column_x($c) - $row_fingers * $cascode_pitch / 2.0)}]
                set high [expr {min($x + $half_group - 0.3, $column_x($c) + $row_fingers * $cascode_pitch / 2.0)}]
                if {$low > $high} {
                    set fits 0
                }
            }
        }
        if {$fits} {
            set reaches 1
            break
        }
    }
    if {$column_rows <= $most_rows && $reaches} {
        set rows_height [section_height [list $column_rows] $cascode_step $latch_up]
    }
}

# Keep the lower arrangement, and the one over the groups where both are as low
if {$over_fingers > 0 && ($rows_height eq "" || $over_height <= $rows_height + 0.01)} {
    set arrangement over
    set block_fingers $over_fingers
    set first_block $first_offset
    set last_block [expr {-$first_offset}]
    puts "mirror: cascodes over their groups, [expr {$cascode_units / $over_fingers}] rows of $over_fingers fingers each"
} elseif {$rows_height ne ""} {
    set arrangement rows
    set block_fingers $row_fingers
    set first_block $column_x(0)
    set last_block [expr {$column_x([expr {$column_count - 1}]) - ($columns - 1) * $pitch}]
    puts "mirror: cascodes in rows of $row_fingers fingers, $column_count columns of up to $column_rows rows"
} else {
    error "mirror: a cascode of $cascode_units units of L = $cascode_l um fits neither over its group of sinks nor in rows over the array"
}

# Floorplan
# The sinks form one array of columns, a unit each, turned so that the gates run up the
# cell. Each device of a stack is one tier of the array, a generator device of its own, and
# a p-tap row between the tiers keeps every mid node within the latch-up distance of a tap.
set reach [expr {$sink_w / 2.0 + 0.44}]
set dummy_step [expr {2 * $reach + 0.21}]
set margin 0.8
set x_dummy_left [expr {$margin + $reach + ($dummies - 1) * $pitch / 2.0}]
set x0 [expr {$x_dummy_left + ($dummies - 1) * $pitch / 2.0 + $dummy_step}]

# Place the cascode dummies as near the end blocks as the rules allow
# Each end block keeps 0.7 um of field to its dummy, for the spacing of their implants, and
# the gate bars keep the spacing of metal1 to the dummy's sheet. The bars end at the pc
# column on the right, beyond the source or drain column of the last block.
set block_strip [expr {$block_fingers * $cascode_pitch / 2.0}]
set block_diff [expr {$block_strip + 0.145}]
set cascode_dummy_half [expr {$cascode_pitch / 2.0 + 0.145}]
set gate_contact [expr {$cascode_l / 2.0 - 0.02}]
set bar_lead [expr {($block_fingers - 1) * $cascode_pitch / 2.0 + $gate_contact}]
set dummy_lead [expr {max($bar_lead + 0.14, $block_strip + 0.27, $block_diff + 0.7) + $cascode_dummy_half}]
set x0 [expr {max($x0, 0.95 + $cascode_dummy_half + $dummy_lead - $first_block)}]
set x_dummy_left [expr {$x0 - $dummy_step - ($dummies - 1) * $pitch / 2.0}]
set x_cascode_left [expr {$x0 + $first_block - $dummy_lead}]
set x_last [expr {$x0 + ($columns - 1) * $pitch}]
set x_dummy_right [expr {$x_last + $dummy_step + ($dummies - 1) * $pitch / 2.0}]
set x_pc_via [expr {$x_last + $last_block + $block_strip + 0.5}]
set bar_right [expr {$x_pc_via + 0.13}]
set x_cascode_right [expr {max($bar_right + 0.14, $x_last + $last_block + $block_diff + 0.7) + $cascode_dummy_half}]
set cell_x1 [expr {max($x_dummy_right + ($dummies - 1) * $pitch / 2.0 + $reach + $margin,
    $x_cascode_right + $cascode_dummy_half + 0.95)}]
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

# Give the tiers of the cascodes, a list of rows each
if {$arrangement eq "over"} {
    set cascode_tiers $over_tiers
} else {
    set cascode_tiers [list $column_rows]
}

# Place the cascode tiers above the array
# Put a p-tap row under them where the lowest tier would hold the drain row of the sinks
# beyond the latch-up distance from a tap, and one between each pair of tiers.
puts "mirror: placing the cascode tiers of [join $cascode_tiers { and }] rows"
set y_low [expr {$y_top + 0.145 + 0.5}]
if {[lindex $cascode_tiers 0] * $cascode_step + 0.33 + 0.9 > $latch_up} {
    tap_row $cell_x1 [expr {$y_top + 0.145 + 0.38}]
    set y_low [expr {$y_low + 0.88}]
}
set row_ys {}
set gate_ys {}
set t 0
foreach rows $cascode_tiers {
    if {$t > 0} {
        tap_row $cell_x1 [expr {$y_low + 0.5}]
        set y_low [expr {$y_low + 1.5}]
    }
    set y_block [expr {$y_low + $rows * $cascode_step / 2.0 + 0.165}]
    if {$arrangement eq "over"} {
        set block_cell [make_nfet $cascode_w $cascode_l $block_fingers $rows 100]
        foreach group $groups {
            place_cell $block_cell x${group}c$t $group_x($group) $y_block 0
        }
    } else {
        for {set c 0} {$c < $column_count} {incr c} {
            set count [llength $column_members($c)]
            set column_cell [make_nfet $cascode_w $cascode_l $block_fingers $count 100]
            place_cell $column_cell xcascodes$c [expr {$x0 + $column_x($c)}] \
                [expr {$y_low + $count * $cascode_step / 2.0 + 0.165}] 0
            set r 0
            foreach p $column_members($c) {
                set group [lindex $groups $p]
                set row_x($group) [expr {$x0 + $column_x($c)}]
                set row_y($group) [expr {$y_low + 0.165 + ($r + 0.5) * $cascode_step}]
                set row_column($group) $c
                incr r
            }
        }
    }
    set cascode_dummy [make_nfet $cascode_w $cascode_l 1 $rows 100]
    place_cell $cascode_dummy xdummy_cascode_left$t $x_cascode_left $y_block 0
    place_cell $cascode_dummy xdummy_cascode_right$t $x_cascode_right $y_block 0

    # Record the rows and gate contacts of the tier
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_ys [expr {$y_block + ($r - ($rows - 1) / 2.0) * $cascode_step}]
    }
    for {set r 0} {$r <= $rows} {incr r} {
        lappend gate_ys [expr {$y_block + ($r - $rows / 2.0) * $cascode_step}]
    }
    set y_low [expr {$y_low + $rows * $cascode_step + 0.33}]
    incr t
}
set cell_y1 [expr {$y_low + 0.4 + 0.5}]

# Join the gate contacts of the cascodes into pc bars, and the bars at the right end
set bar_left [expr {$x0 + $first_block - $bar_lead}]
foreach y $gate_ys {
    paint_rect m1 $bar_left [expr {$y - 0.115}] $bar_right [expr {$y + 0.115}]
}
paint_rect m1 [expr {$x_pc_via - 0.13}] [lindex $gate_ys 0] $bar_right [lindex $gate_ys end]

# Wire the cascodes over their groups
# Each source column goes down on metal2 to the drain row of its group, and each drain
# column goes up to the top of the cell, or for MDC down to a gate contact of MD as sum.
set y_sum [lindex $finger_ys end]
if {$arrangement eq "over"} {
    if {$block_fingers == 2} {
        set source_offsets [list [expr {-$cascode_pitch}] $cascode_pitch]
        set drain_offset 0.0
    } else {
        set source_offsets [list [expr {-$cascode_pitch / 2.0}]]
        set drain_offset [expr {$cascode_pitch / 2.0}]
    }
    foreach group $groups {
        set xc $group_x($group)
        foreach offset $source_offsets {
            set x [expr {$xc + $offset}]
            via1 $x $y_top
            foreach y $row_ys {
                via1 $x $y
            }
            paint_rect m2 [expr {$x - 0.16}] [expr {$y_top - 0.13}] [expr {$x + 0.16}] [expr {[lindex $row_ys end] + 0.13}]
        }
        set drain_x($group) [expr {$xc + $drain_offset}]
        foreach y $row_ys {
            via1 $drain_x($group) $y
        }
    }

    # Take sum from the drain column of MDC down to the nearest gate contact of MD's top tier
    set xc $drain_x(md)
    set x_strip [expr {$x0 + (floor(($xc - $x0) / $pitch + 0.01) + 0.5) * $pitch}]
    via1 $x_strip $y_sum
    paint_rect m2 [expr {min($x_strip, $xc) - 0.16}] [expr {$y_sum - 0.13}] [expr {max($x_strip, $xc) + 0.16}] [expr {$y_sum + 0.13}]
    paint_rect m2 [expr {$xc - 0.16}] [expr {$y_sum - 0.13}] [expr {$xc + 0.16}] [expr {[lindex $row_ys end] + 0.13}]

    # Take each output up to the top of the cell
    foreach group $groups {
        if {$group eq "md"} {
            continue
        }
        set x $drain_x($group)
        paint_rect m2 [expr {$x - 0.16}] [expr {[lindex $row_ys 0] - 0.13}] [expr {$x + 0.16}] $cell_y1
        set out_x([string range $group 2 end]) $x
    }
    set out_layer m2
}

# Wire the cascodes in rows
# Each row joins its source strips on a metal2 bar 1 um below its centre and its drain
# strips on one 1 um above. Each net leaves its bar on a metal3 line of its own in the
# column: the source down onto the drain row of the group, the drain up to the top of the
# cell, or for MDC down onto a gate contact of the top tier of the array as sum.
if {$arrangement eq "rows"} {
    set half_row [expr {$row_fingers * $cascode_pitch / 2.0}]
    foreach group $groups {
        set c $row_column($group)
        set xc $row_x($group)
        set y_source [expr {$row_y($group) - 1.0}]
        set y_drain [expr {$row_y($group) + 1.0}]
        for {set j 0} {$j <= $row_fingers} {incr j} {
            set x [expr {$xc - $half_row + $j * $cascode_pitch}]
            if {$j % 2 == 0} {
                via1 $x $y_source
            } else {
                via1 $x $y_drain
            }
        }
        paint_rect m2 [expr {$xc - $half_row - 0.16}] [expr {$y_source - 0.13}] \
            [expr {$xc + $half_row + 0.16}] [expr {$y_source + 0.13}]
        set drain_first [expr {$xc - $half_row + $cascode_pitch}]
        set drain_last [expr {$xc - $half_row + (2 * (($row_fingers - 1) / 2) + 1) * $cascode_pitch}]
        paint_rect m2 [expr {$drain_first - 0.16}] [expr {$y_drain - 0.13}] \
            [expr {$drain_last + 0.16}] [expr {$y_drain + 0.13}]
        set drain_span($group) [list $drain_first $drain_last]

        # Place the source line over the drain row of the group
        set xg $group_x($group)
        set x [expr {max($xg - $half_group + 0.3, $xc - $half_row)}]
        set x [expr {min($x, $xg + $half_group - 0.3, $xc + $half_row)}]
        set source_line($group) $x
        lappend taken($c) $x
        via1 $x $y_top
        via2 $x $y_top
        via2 $x $y_source
        paint_rect m3 [expr {$x - 0.17}] [expr {$y_top - 0.17}] [expr {$x + 0.17}] [expr {$y_source + 0.17}]
    }

    # Place each drain line on the bar, clear of the other lines of its column
    # Keep the lines 0.8 um apart, so that the metal4 pads that the top cell lays on the
    # outputs keep their spacing. MDC's line lands on a gate strip between two sink columns,
    # where sum joins the sinks.
    foreach group $groups {
        set c $row_column($group)
        lassign $drain_span($group) low high
        if {$group eq "md"} {
            set candidates {}
            for {set n 0} {$n < $columns - 1} {incr n} {
                set x [expr {$x0 + ($n + 0.5) * $pitch}]
                if {$x >= $low && $x <= $high} {
                    lappend candidates [list $x [expr {abs($x - $source_line($group))}]]
                }
            }
        } else {
            set candidates {}
            for {set x $low} {$x <= $high + 0.001} {set x [expr {$x + 0.4}]} {
                lappend candidates [list $x [expr {abs($x - $source_line($group) - 0.8)}]]
            }
        }
        set found ""
        foreach entry [lsort -real -index 1 $candidates] {
            set x [lindex $entry 0]
            set clear 1
            foreach other $taken($c) {
                if {abs($x - $other) < 0.8} {
                    set clear 0
                }
            }
            if {$clear} {
                set found $x
                break
            }
        }
        if {$found eq ""} {
            error "mirror: the drain line of [string toupper $group]C finds no free place in its column"
        }
        set x $found
        lappend taken($c) $x
        set y_drain [expr {$row_y($group) + 1.0}]
        via2 $x $y_drain
        if {$group eq "md"} {
            via1 $x $y_sum
            via2 $x $y_sum
            paint_rect m3 [expr {$x - 0.17}] [expr {$y_sum - 0.17}] [expr {$x + 0.17}] [expr {$y_drain + 0.17}]
        } else {
            paint_rect m3 [expr {$x - 0.17}] [expr {$y_drain - 0.17}] [expr {$x + 0.17}] $cell_y1
            set out_x([string range $group 2 end]) $x
        }
    }
    set out_layer m3
}

# Tie the dummies to vss with a sheet of metal1 over each dummy column
# The sheet of the sink dummies reaches up to the lowest gate contact of the cascodes, where
# a bar at the height of the lowest pc bar joins it to the sheet of the cascode dummies.
set sink_sheet [expr {$reach - 0.05 + ($dummies - 1) * $pitch / 2.0}]
set y_join [lindex $gate_ys 0]
foreach x [list $x_dummy_left $x_dummy_right] x_cascode [list $x_cascode_left $x_cascode_right] {
    paint_rect m1 [expr {$x - $sink_sheet}] 0.105 [expr {$x + $sink_sheet}] $y_join
    paint_rect m1 [expr {$x_cascode - $cascode_dummy_half}] [expr {$y_join - 0.115}] \
        [expr {$x_cascode + $cascode_dummy_half}] [expr {[lindex $gate_ys end] + 0.115}]
    paint_rect m1 [expr {min($x - $sink_sheet, $x_cascode - $cascode_dummy_half)}] [expr {$y_join - 0.115}] \
        [expr {max($x + $sink_sheet, $x_cascode + $cascode_dummy_half)}] [expr {$y_join + 0.115}]
}

# Close the ring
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

# Label ports
port_label vss m1 0.25 [expr {$cell_y1 - 0.25}] 1
port_label pc m2 $x_pc 0.25 2
port_label sum m2 $x_sum 0.25 3
for {set index 1} {$index <= $outputs} {incr index} {
    port_label out$index $out_layer $out_x($index) [expr {$cell_y1 - 0.25}] [expr {$index + 3}]
}

puts "mirror: cell 0 0 to [format {%.3f %.3f} $cell_x1 $cell_y1] um, pc at x $x_pc and sum at x $x_sum on the bottom side"
write_views mirror
quit -noprompt
