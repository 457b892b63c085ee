# Summing stage layout

package require json

# Read sizes
set sizes_file $::env(SIZING)
set handle [open $sizes_file]
set sizes [json::json2dict [read $handle]]
close $handle
set mag_dir $::env(MAG_DIR)
set gds_dir $::env(GDS_DIR)

proc size {device key} {
    return [dict get $::sizes mos $device $key]
}

proc u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Vias

proc via1 {x y} {
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    paint_rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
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

# Devices

# Place one PMOS unit from the kit's generator, with its diffusion from y_bottom upwards,
# and record its terminals in um: s and d the strips on metal1, g the gate contact
proc place {name w l x y_bottom gate} {
    global terminal
    set top [expr {$gate eq "top"}]
    set key "$w $l $gate"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
            w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]
    }

    # Centre the cell so that its diffusion starts at y_bottom
    set shift 0.18
    if {$top} {
        set y [expr {$y_bottom + $w / 2.0 + $shift}]
    } else {
        set y [expr {$y_bottom + $w / 2.0 - $shift}]
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $::made($key) child 0 0 parent [u $x] [u $y]
    identify $name

    set half [expr {$l / 2.0}]
    set upper [expr {$y_bottom + $w}]
    if {$top} {
        set terminal($name,g) [list [expr {$x - $half + 0.02}] [expr {$upper + 0.205}] [expr {$x + $half - 0.02}] [expr {$upper + 0.435}]]
    } else {
        set terminal($name,g) [list [expr {$x - $half + 0.02}] [expr {$y_bottom - 0.435}] [expr {$x + $half - 0.02}] [expr {$y_bottom - 0.205}]]
    }
    set terminal($name,s) [list [expr {$x - $half - 0.26}] $y_bottom [expr {$x - $half - 0.03}] $upper]
    set terminal($name,d) [list [expr {$x + $half + 0.03}] $y_bottom [expr {$x + $half + 0.26}] $upper]
}

# Place a row of units at a pitch of the length plus 2 um, and return the x beyond its end
proc place_row {prefix w l x y_bottom roles gates} {
    set index 0
    foreach role $roles {
        place $prefix$index $w $l [expr {$x + $l / 2.0}] $y_bottom [dict get $gates $role]
        set x [expr {$x + $l + 2.0}]
        incr index
    }
    return [expr {$x - 2.0}]
}

# Routing

# Each net has metal2 tracks across the rows and one metal3 line in the spine;
# reach records how far each track must run
proc reach_track {net y x} {
    global track
    if {[info exists track($net,$y)]} {
        lassign $track($net,$y) low high
        set track($net,$y) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set track($net,$y) [list $x $x]
    }
}

# Drop a strip of a device onto a track inside its diffusion
proc drop {name pin net y} {
    global terminal
    lassign $terminal($name,$pin) x1 y1 x2 y2
    if {$y - 0.16 < $y1 || $y + 0.16 > $y2} {
        error "summing_stage: the track of $net misses the strip of $name"
    }
    set xc [expr {($x1 + $x2) / 2.0}]
    via1 $xc $y
    reach_track $net $y $xc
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

# Give each net a track 0.65 um above the last, from the first y upwards
proc track_ys {y nets} {
    set tracks {}
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + 0.65}]
    }
    return $tracks
}

# Join the gate contacts of some units with a metal1 bus, and take it onto a track at its left end
proc gate_bus {names net {right ""}} {
    global terminal
    set x1 [lindex $terminal([lindex $names 0],g) 0]
    set x2 [lindex $terminal([lindex $names end],g) 2]
    lassign $terminal([lindex $names 0],g) - y1 - y2
    if {$right ne ""} {
        set x2 [expr {max($x2, $right)}]
    }
    paint_rect m1 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    via1 [expr {$x1 + 0.2}] $y
    reach_track $net $y [expr {$x1 + 0.2}]
    return $y
}

proc draw_tracks {} {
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

    # Run every spine line at least 0.4 um upwards, for the least area of metal3
    foreach net [array names spine_y] {
        set ys [lsort -real $spine_y($net)]
        set low [lindex $ys 0]
        set high [expr {max([lindex $ys end], $low + 0.4)}]
        paint_rect m3 [expr {$spine_x($net) - 0.17}] [expr {$low - 0.17}] \
            [expr {$spine_x($net) + 0.17}] [expr {$high + 0.17}]
    }
}

# Mirror order

# Spread two kinds of unit evenly over one half of a row, each unit taking the place
# nearest the middle of its share
proc spread {first first_count second second_count} {
    set order {}
    set placed_first 0
    set placed_second 0
    while {$placed_first < $first_count || $placed_second < $second_count} {
        set due_first [expr {$placed_first < $first_count ? ($placed_first + 0.5) / $first_count : 2.0}]
        set due_second [expr {$placed_second < $second_count ? ($placed_second + 0.5) / $second_count : 2.0}]
        if {$due_first <= $due_second} {
            lappend order $first
            incr placed_first
        } else {
            lappend order $second
            incr placed_second
        }
    }
    return $order
}

# Order the units of a mirror symmetrically about the centre of the row
proc mirror_order {diode diode_count copy copy_count} {
    if {$diode_count % 2 == 1 && $copy_count % 2 == 1} {
        error "summing_stage: odd counts of [string toupper $diode] and [string toupper $copy] units\
            ($diode_count and $copy_count) have no symmetric order in one row"
    }
    set half [spread $copy [expr {$copy_count / 2}] $diode [expr {$diode_count / 2}]]
    set centre {}
    if {$diode_count % 2 == 1} {
        set centre $diode
    } elseif {$copy_count % 2 == 1} {
        set centre $copy
    }
    return [concat $half $centre [lreverse $half]]
}

proc port_label {name layer x y index} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

load summing_stage -silent
tech unlock *

# Sizes of the copy row and the cascode row
set copy_w [size mpf w]
set copy_l [size mpf l]
foreach device {mco mpo} {
    if {[size $device w] != $copy_w || [size $device l] != $copy_l} {
        error "summing_stage: [string toupper $device] must have the size of MPF to share its row"
    }
}
set cascode_w [size mcoc w]
set cascode_l [size mcoc l]
if {[size mpoc w] != $cascode_w || [size mpoc l] != $cascode_l} {
    error "summing_stage: MPOC must have the size of MCOC to share its row"
}
foreach device {mpf mco mpo mcoc mpoc} {
    if {[size $device stack] != 1} {
        error "summing_stage: [string toupper $device] is drawn as a single device, not a stack of [size $device stack]"
    }
}
set mpo_units [size mpo units]
if {$mpo_units % 2 != 0} {
    error "summing_stage: MPO needs an even count of units, half at each side of the mirror"
}
set dummies [dict get $sizes layout mirror_dummies]

# Floorplan
# The p-tap ring on vss around the n-well is the cell's only substrate tie. It keeps vss
# a port on metal, although no device of the cell uses it.
set well_gap 0.5
set nwell_x0 [expr {0.5 + $well_gap}]
set nring_x0 [expr {$nwell_x0 + 0.4}]
set spine_nets {cp sc sum sp pc pg}
set spine_x0 [expr {$nring_x0 + 0.5 + 0.9}]
set index 0
foreach net $spine_nets {
    set spine_x($net) [expr {$spine_x0 + 0.7 * $index}]
    incr index
}
set rows_x0 [expr {$spine_x0 + 0.7 * ([llength $spine_nets] - 1) + 1.2}]
set nring_y0 [expr {0.5 + $well_gap + 0.4}]

# Place the copy row
# MPF and MCO face their gates down onto the cp bus, and MPO faces up onto the pg bus,
# so that the two gate lines lie on opposite sides of the row.
puts "summing_stage: placing the copy row"
set mirror [mirror_order mpf [size mpf units] mco [size mco units]]
set outer [lrepeat [expr {$mpo_units / 2}] mpo]
set ends [lrepeat $dummies dummy]
set copy_roles [concat $ends $outer $mirror $outer $ends]
puts "summing_stage: copy row [join $copy_roles { }]"
set copy_bottom [expr {$nring_y0 + 0.5 + 1.0}]
set copy_gates {mpf bottom mco bottom mpo top dummy top}
set copy_end [place_row xcopy $copy_w $copy_l $rows_x0 $copy_bottom $copy_roles $copy_gates]

# Wire the copy row
set copy_tracks [track_ys [expr {$copy_bottom + 0.35}] {sc vdd sp}]
if {[dict get $copy_tracks sp] + 0.2 > $copy_bottom + $copy_w} {
    error "summing_stage: the copy devices are too narrow for three tracks"
}
set copy_nets {mpf {vdd cp} mco {vdd sc} mpo {vdd sp}}
set index 0
foreach role $copy_roles {
    set name xcopy$index
    if {$role eq "dummy"} {
        tie_dummy $name vdd [dict get $copy_tracks vdd]
    } else {
        lassign [dict get $copy_nets $role] source drain
        drop $name s $source [dict get $copy_tracks $source]
        if {$role ne "mpf"} {
            drop $name d $drain [dict get $copy_tracks $drain]
        }
        lappend units($role) $name
    }
    incr index
}

# Tie each MPF drain down to the cp bus
set diode_right 0
foreach name $units(mpf) {
    lassign $terminal($name,d) x1 y1 x2
    lassign $terminal($name,g) - - - bus_top
    paint_rect m1 $x1 [expr {$bus_top - 0.1}] $x2 $y1
    set diode_right [expr {max($diode_right, $x2)}]
}
set mirror_names [lsort -dictionary [concat $units(mpf) $units(mco)]]
gate_bus $mirror_names cp $diode_right
set y_pg [gate_bus [lsort -dictionary $units(mpo)] pg]

# Place the cascode row, its gates up onto the pc bus
puts "summing_stage: placing the cascode row"
set cascode_roles [concat [lrepeat [size mcoc units] mcoc] [lrepeat [size mpoc units] mpoc]]
set cascode_bottom [expr {$y_pg + 0.115 + 1.2}]
set cascode_end [place_row xcascode $cascode_w $cascode_l $rows_x0 $cascode_bottom $cascode_roles {mcoc top mpoc top}]

# Wire the cascode row
set cascode_tracks [track_ys [expr {$cascode_bottom + 0.35}] {sp sc sum}]
if {[dict get $cascode_tracks sum] + 0.2 > $cascode_bottom + $cascode_w} {
    error "summing_stage: the cascode devices are too narrow for three tracks"
}
set cascode_nets {mcoc {sc sum} mpoc {sp sum}}
set cascode_names {}
set index 0
foreach role $cascode_roles {
    lassign [dict get $cascode_nets $role] source drain
    drop xcascode$index s $source [dict get $cascode_tracks $source]
    drop xcascode$index d $drain [dict get $cascode_tracks $drain]
    lappend cascode_names xcascode$index
    incr index
}
set y_pc [gate_bus $cascode_names pc]

# Close the n-well with its ring, and the cell with the p-tap ring
set right [expr {max($copy_end, $cascode_end) + 1.0}]
set nring_x1 [expr {$right + 0.5}]
set nring_y1 [expr {$y_pc + 0.115 + 1.0 + 0.5}]
ring mvnsd mvnsc $nring_x0 $nring_y0 $nring_x1 $nring_y1
paint_rect nwell $nwell_x0 [expr {$nring_y0 - 0.4}] [expr {$nring_x1 + 0.4}] [expr {$nring_y1 + 0.4}]
set cell_x1 [expr {$nring_x1 + 0.4 + $well_gap + 0.5}]
set cell_y1 [expr {$nring_y1 + 0.4 + $well_gap + 0.5}]
ring mvpsd mvpsc 0 0 $cell_x1 $cell_y1

# Tie the vdd track to both sides of the n-tap ring
set y_vdd [dict get $copy_tracks vdd]
foreach x [list [expr {$nring_x0 + 0.25}] [expr {$nring_x1 - 0.25}]] {
    reach_track vdd $y_vdd $x
    via1 $x $y_vdd
}

# Draw tracks and spine
puts "summing_stage: drawing tracks and spine"
draw_tracks

# Label ports
port_label vdd m1 [expr {$nring_x0 + 0.25}] [expr {$nring_y1 - 0.25}] 1
port_label vss m1 0.25 0.25 2
set index 3
foreach net {pg pc cp sum} {
    set ys [lsort -real $spine_y($net)]
    port_label $net m3 $spine_x($net) [lindex $ys end] $index
    incr index
}

# Write views
select top cell
file mkdir $mag_dir $gds_dir
gds write $gds_dir/summing_stage.gds
save $mag_dir/summing_stage
foreach cell [cellname list allcells] {
    if {[string match sky130_fd_pr__* $cell]} {
        load $cell
        save $mag_dir/$cell
    }
}
puts "summing_stage: wrote $mag_dir/summing_stage.mag and $gds_dir/summing_stage.gds"
quit -noprompt
