# Summing stage layout

source [file join [file dirname [info script]] common.tcl]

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

open_cell summing_stage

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
spine $spine_nets $spine_x0
set rows_x0 [expr {$spine_x0 + 0.7 * ([llength $spine_nets] - 1) + 1.2}]
set nring_y0 [expr {0.5 + $well_gap + 0.4}]

# Place the copy row
# MPF and MCO face their gates down onto the cp bus, and MPO faces up onto the pg bus,
# so that the two gate lines lie on opposite sides of the row.
puts "summing_stage: placing the copy row"
set mirror [mirror_order mpf [size mpf units] mco [size mco units]]
set outer [lrepeat [expr {$mpo_units / 2}] mpo]
set copy_roles [with_dummies $dummies [concat $outer $mirror $outer]]
puts "summing_stage: copy row [join $copy_roles { }]"
set copy_bottom [expr {$nring_y0 + 0.5 + 1.0}]
set copy_gates {mpf bottom mco bottom mpo top dummy top}
set copy_end [place_row xcopy pfet $copy_w $copy_l [expr {$rows_x0 + $copy_l / 2.0}] $copy_bottom [expr {$copy_l + 2.0}] \
    $copy_roles $copy_gates]

# Wire the copy row
set copy_tracks [track_ys [expr {$copy_bottom + 0.35}] 0.65 {sc vdd sp}]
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
gate_bus xcopy $copy_roles {mpf mco} cp $diode_right
set y_pg [gate_bus xcopy $copy_roles mpo pg]

# Place the cascode row, its gates up onto the pc bus
puts "summing_stage: placing the cascode row"
set cascode_roles [concat [lrepeat [size mcoc units] mcoc] [lrepeat [size mpoc units] mpoc]]
set cascode_bottom [expr {$y_pg + 0.115 + 1.2}]
set cascode_end [place_row xcascode pfet $cascode_w $cascode_l [expr {$rows_x0 + $cascode_l / 2.0}] $cascode_bottom \
    [expr {$cascode_l + 2.0}] $cascode_roles {mcoc top mpoc top}]

# Wire the cascode row
set cascode_tracks [track_ys [expr {$cascode_bottom + 0.35}] 0.65 {sp sc sum}]
if {[dict get $cascode_tracks sum] + 0.2 > $cascode_bottom + $cascode_w} {
    error "summing_stage: the cascode devices are too narrow for three tracks"
}
wire_row xcascode $cascode_roles {mcoc {sc sum} mpoc {sp sum}} $cascode_tracks
set y_pc [gate_bus xcascode $cascode_roles {mcoc mpoc} pc]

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
tie_track vdd [dict get $copy_tracks vdd] [expr {$nring_x0 + 0.25}] [expr {$nring_x1 - 0.25}]

# Draw tracks and spine
# Run every spine line at least 0.74 um, for the least area of metal3.
puts "summing_stage: drawing tracks and spine"
draw_tracks 0.74

# Label ports
port_label vdd m1 [expr {$nring_x0 + 0.25}] [expr {$nring_y1 - 0.25}] 1
port_label vss m1 0.25 0.25 2
spine_ports {pg pc cp sum} 3

write_views summing_stage
quit -noprompt
