# CTAT loop layout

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

# Guard ring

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

# Paint a horizontal tap strip with contacts and local interconnect only, so that metal1 crosses it freely.
# Stop its contacts 1 um short of its right end, where it merges with a ring.
proc tap_strip {diff contact x1 y1 x2 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    paint_rect $diff $x1 $y1 $x2 $y2
    paint_rect li $x1 [expr {$yc - 0.165}] $x2 [expr {$yc + 0.165}]
    paint_rect $contact [expr {$x1 + 0.4}] [expr {$yc - 0.085}] [expr {$x2 - 1.0}] [expr {$yc + 0.085}]
}

proc ring {diff contact x1 y1 x2 y2} {
    set t 0.5
    ring_side $diff $contact $x1 $y1 $x2 [expr {$y1 + $t}] 1
    ring_side $diff $contact $x1 [expr {$y2 - $t}] $x2 $y2 1
    ring_side $diff $contact $x1 $y1 [expr {$x1 + $t}] $y2 0
    ring_side $diff $contact [expr {$x2 - $t}] $y1 $x2 $y2 0
}

# Device placement

# Record each terminal of a placed device as a box in um: s and d are the
# source and drain strips on metal1, g the gate contact on metal1.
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
proc place_at {name kind w l x bottom gate} {
    lassign [geometry $kind] shift
    if {$gate eq "top"} {
        set y [expr {$bottom + $w / 2.0 + $shift}]
    } else {
        set y [expr {$bottom + $w / 2.0 - $shift}]
    }
    place $name $kind $w $l $x $y $gate
}

# Give the centre of the gate contacts of a row whose diffusion starts at bottom
proc gate_y {kind w bottom gate} {
    lassign [geometry $kind] shift gap reach
    if {$gate eq "top"} {
        return [expr {$bottom + $w + ($gap + $reach) / 2.0}]
    }
    return [expr {$bottom - ($gap + $reach) / 2.0}]
}

# Give the bottom of the diffusion of a row whose gate contacts are centred at y
proc bottom_under_gate {kind y} {
    lassign [geometry $kind] shift gap reach
    return [expr {$y + ($gap + $reach) / 2.0}]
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

proc draw_tracks {} {
    global track spine_x
    foreach key [array names track] {
        lassign [split $key ,] net y
        lassign $track($key) low high
        if {[info exists spine_x($net)]} {
            set low [expr {min($low, $spine_x($net))}]
            set high [expr {max($high, $spine_x($net))}]
            via2 $spine_x($net) $y
            lappend ::spine_y($net) $y
        }
        paint_rect m2 [expr {$low - 0.16}] [expr {$y - 0.13}] [expr {$high + 0.16}] [expr {$y + 0.13}]
    }

    # Run each spine line at least 1 um, so that a net with one track still meets the minimum area of metal3
    foreach net [array names ::spine_y] {
        set ys [lsort -real $::spine_y($net)]
        set low [expr {[lindex $ys 0] - 0.17}]
        set high [expr {max([lindex $ys end] + 0.17, $low + 1.0)}]
        paint_rect m3 [expr {$spine_x($net) - 0.17}] $low [expr {$spine_x($net) + 0.17}] $high
    }
}

# Matched rows

# Interleave the units of two matched devices as ABBA, repeated, for a common centroid
proc interleave {a b} {
    set count [size $a units]
    if {[size $b units] != $count} {
        error "ctat_loop: $a and $b are matched, but have [size $a units] and [size $b units] units"
    }
    set roles {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        if {$i % 4 == 0 || $i % 4 == 3} {
            lappend roles $a
        } else {
            lappend roles $b
        }
    }
    return $roles
}

proc with_dummies {dummies inner} {
    set ends [lrepeat $dummies dummy]
    return [concat $ends $inner $ends]
}

# Place a row of units at a pitch, one role a unit, each with the gate side that gates gives for its role
proc place_row {prefix kind w l x bottom pitch roles gates} {
    set index 0
    foreach role $roles {
        place_at $prefix$index $kind $w $l $x $bottom [dict get $gates $role]
        set x [expr {$x + $pitch}]
        incr index
    }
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

# Join the gates of the units of the given roles with a metal1 bus, and take it onto a track
proc gate_bus {prefix roles members net} {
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
    paint_rect m1 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    via1 [expr {$x1 + 0.2}] $y
    reach_track $net $y [expr {$x1 + 0.2}]
    return $y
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

proc right_of {prefix count} {
    global terminal
    return [lindex $terminal($prefix[expr {$count - 1}],d) 2]
}

proc port_label {name layer x y index} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

load ctat_loop -silent
tech unlock *

# Check the sizing
foreach device {mpe mat ma1 ma2 mf1 mf2 mfc1 mfc2 ml1 ml2 mlc1 mlc2 mnf} {
    if {[size $device stack] != 1} {
        error "ctat_loop: $device is a stack of [size $device stack], and the cell draws single devices only"
    }
}
foreach {a b} {ma1 ma2 mf1 mf2 mfc1 mfc2 ml1 ml2 mlc1 mlc2} {
    foreach key {w l} {
        if {[size $a $key] != [size $b $key]} {
            error "ctat_loop: $a and $b are matched, but their $key differs"
        }
    }
}
foreach {load cascode} {ml1 mlc1 ml2 mlc2} {
    if {[size $load units] != [size $cascode units]} {
        error "ctat_loop: each unit of $load sits on a unit of $cascode, so both need the same count of units"
    }
}
if {[size mpe w] != [size mat w] || [size mpe l] != [size mat l]} {
    error "ctat_loop: MPE and MAT share a row, so they need the same w and l"
}
set pair_dummies [dict get $sizes layout pair_dummies]
set mirror_dummies [dict get $sizes layout mirror_dummies]
set rc_w [dict get $sizes res rc w]
set rc_l [dict get $sizes res rc l]
set rc_segments [dict get $sizes res rc segments]
set rc_dummies [dict get $sizes res rc dummies]
if {$rc_dummies % 2 != 0} {
    error "ctat_loop: RC needs an even count of dummy segments, as many at each side"
}
if {$rc_segments < 1} {
    error "ctat_loop: RC needs at least one segment"
}
set q1_device [dict get $sizes bjt q1 device]
set q1_units [dict get $sizes bjt q1 units]
if {$q1_device ne "pnp_05v5_W0p68L0p68"} {
    error "ctat_loop: the PNP is drawn for pnp_05v5_W0p68L0p68, not $q1_device"
}

# Floorplan
# Keep a supply line between the PMOS-side and the NMOS-side spine lines, and between the
# two groups in every channel (review finding R11).
set spine_nets {cp pg pc o1 t vdd e rc fg vss f1 f2 nc ng}
set spine_x0 1.5
set index 0
foreach net $spine_nets {
    set spine_x($net) [expr {$spine_x0 + 0.7 * $index}]
    incr index
}
set rows_x0 [expr {$spine_x0 + 0.7 * [llength $spine_nets] + 0.6}]

# Place RC
puts "ctat_loop: placing RC"
set rc_pitch [expr {$rc_w + 0.85}]
set rc_height [expr {$rc_l + 4.16}]
set rc_count [expr {$rc_segments + $rc_dummies}]
set rc_y [expr {1.2 + $rc_height / 2.0}]
set rc_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $rc_w]] \
    w $rc_w l $rc_l nx 1 guard 0]
set pad_top [expr {$rc_y + $rc_l / 2.0 + 0.08 + 2.0}]
set pad_bottom [expr {$rc_y - $rc_l / 2.0 - 0.08 - 2.0}]
for {set i 0} {$i < $rc_count} {incr i} {
    set x [expr {$spine_x0 + $i * $rc_pitch}]
    box values [u $x] [u $rc_y] [u $x] [u $rc_y]
    getcell $rc_cell child 0 0 parent [u $x] [u $rc_y]
    identify xrc$i
    set rc_x($i) $x
}

# Wire RC as a serpentine from its top end at the first segment
set first [expr {$rc_dummies / 2}]
set last [expr {$first + $rc_segments - 1}]
for {set i $first} {$i < $last} {incr i} {
    if {($i - $first) % 2 == 0} {
        set y1 $pad_bottom
        set y2 [expr {$pad_bottom + 0.5}]
    } else {
        set y1 [expr {$pad_top - 0.5}]
        set y2 $pad_top
    }
    paint_rect m1 [expr {$rc_x($i) - 0.125}] $y1 [expr {$rc_x([expr {$i + 1}]) + 0.125}] $y2
}

# Tie the dummies to the ring at the bottom
for {set i 0} {$i < $rc_count} {incr i} {
    if {$i < $first || $i > $last} {
        paint_rect m1 [expr {$rc_x($i) - 0.125}] 0.25 [expr {$rc_x($i) + 0.125}] $pad_top
    }
}

# Tie the far end of RC to vss, at the bottom for an odd count of segments and through the next dummy at the top for an even one
if {$rc_segments % 2 == 1} {
    paint_rect m1 [expr {$rc_x($last) - 0.125}] 0.25 [expr {$rc_x($last) + 0.125}] [expr {$pad_bottom + 0.5}]
} elseif {$rc_dummies > 0} {
    paint_rect m1 [expr {$rc_x($last) - 0.125}] [expr {$pad_top - 0.5}] [expr {$rc_x([expr {$last + 1}]) + 0.125}] $pad_top
} else {
    error "ctat_loop: RC with an even count of segments ends at the top, and needs a dummy there to reach vss"
}
set rc_right [expr {$rc_x([expr {$rc_count - 1}]) + 0.5}]

# Channel above RC, vss between the emitter and the follower's nets
set c0 [track_ys [expr {$pad_top + 0.6}] 0.6 {e vss rc cp}]

# Take the top end of RC onto its track
set y [dict get $c0 rc]
paint_rect m1 [expr {$rc_x($first) - 0.13}] [expr {$pad_top - 0.5}] [expr {$rc_x($first) + 0.13}] [expr {$y + 0.1}]
via1 $rc_x($first) $y
reach_track rc $y $rc_x($first)

# Place the PNP units at the start of the follower row
# The kit's generator places its fixed PNP cell in the edit cell at the box, as the
# device menu does; gencell_makecell would leave an empty wrapper cell under -dnull.
puts "ctat_loop: placing the PNP and the follower"
set n1_bottom [expr {[dict get $c0 cp] + 1.65}]
set q1_pitch [dict get [sky130::sky130_fd_pr__${q1_device}_defaults] xstep]
set q1_x $rows_x0
box values [u $q1_x] [u $n1_bottom] [u $q1_x] [u $n1_bottom]
set q1_instance [magic::gencell_create sky130_fd_pr__$q1_device sky130 [dict create nx $q1_units]]
select cell $q1_instance
identify xq1
lassign [box values] - - q1_right
set q1_right [expr {$q1_right / 200.0 + ($q1_units - 1) * $q1_pitch}]
for {set k 0} {$k < $q1_units} {incr k} {
    set x [expr {$q1_x + $k * $q1_pitch}]

    # Join the base ring to the collector ring in local interconnect
    paint_rect li [expr {$x + 0.5}] [expr {$n1_bottom + 1.8}] [expr {$x + 1.1}] [expr {$n1_bottom + 2.2}]

    # Take the collector ring onto the vss track
    paint_rect mcon [expr {$x + 0.3}] [expr {$n1_bottom + 0.3}] [expr {$x + 0.47}] [expr {$n1_bottom + 0.47}]
    paint_rect m1 [expr {$x + 0.22}] [expr {[dict get $c0 vss] - 0.1}] [expr {$x + 0.55}] [expr {$n1_bottom + 0.53}]
    via1 [expr {$x + 0.385}] [dict get $c0 vss]
    reach_track vss [dict get $c0 vss] [expr {$x + 0.385}]

    # Take the emitter onto its track
    set xe [expr {$x + 1.99}]
    paint_rect m1 [expr {$xe - 0.15}] [expr {[dict get $c0 e] - 0.1}] [expr {$xe + 0.15}] [expr {$n1_bottom + 2.0}]
    via1 $xe [dict get $c0 e]
    reach_track e [dict get $c0 e] $xe
}

# Place the follower row, gates up
set mnf_w [size mnf w]
set mnf_l [size mnf l]
set mnf_roles [lrepeat [size mnf units] mnf]
set x [expr {$q1_right + 2.0 + $mnf_l / 2.0}]
place_row xmnf nfet $mnf_w $mnf_l $x $n1_bottom [expr {$mnf_l + 2.0}] $mnf_roles {mnf top}
wire_row xmnf $mnf_roles {mnf {rc cp}} $c0
set y_fg [gate_bus xmnf $mnf_roles mnf fg]
set n1_right [right_of xmnf [llength $mnf_roles]]

# Place the sinks, gates up
puts "ctat_loop: placing the sinks and the folding cascodes"
set c1 [track_ys [expr {$y_fg + 0.6}] 0.6 {vss f1 f2}]
set mf_w [size mf1 w]
set mf_l [size mf1 l]
set mf_roles [with_dummies $mirror_dummies [interleave mf1 mf2]]
set n2_bottom [expr {[dict get $c1 f2] + 0.55}]
place_row xmf nfet $mf_w $mf_l [expr {$rows_x0 + $mf_l / 2.0 + 0.3}] $n2_bottom [expr {$mf_l + 2.0}] $mf_roles \
    {dummy top mf1 top mf2 top}
wire_row xmf $mf_roles {dummy {vss vss} mf1 {vss f1} mf2 {vss f2}} $c1
set y_ng [gate_bus xmf $mf_roles {mf1 mf2} ng]
set n2_right [right_of xmf [llength $mf_roles]]

# Place the folding cascodes, gates down
set mfc_w [size mfc1 w]
set mfc_l [size mfc1 l]
set mfc_roles [interleave mfc1 mfc2]
set y_nc [expr {$y_ng + 0.6}]
set n3_bottom [bottom_under_gate nfet $y_nc]
place_row xmfc nfet $mfc_w $mfc_l [expr {$rows_x0 + $mfc_l / 2.0 + 0.3}] $n3_bottom [expr {$mfc_l + 2.0}] $mfc_roles \
    {mfc1 bottom mfc2 bottom}
gate_bus xmfc $mfc_roles {mfc1 mfc2} nc
set c3 [track_ys [expr {$n3_bottom + $mfc_w + 0.6}] 0.6 {f1 f2 vss fg o1}]
wire_row xmfc $mfc_roles {mfc1 {f1 o1} mfc2 {f2 fg}} $c3
set n3_right [right_of xmfc [llength $mfc_roles]]

# Close the NMOS region with its ring
set nmos_top [expr {[dict get $c3 o1] + 0.7}]
set right_edge [expr {max($rc_right, $n1_right, $n2_right, $n3_right) + 1.2}]
ring mvpsd mvpsc 0 0 $right_edge [expr {$nmos_top + 0.5}]
# Tap the substrate under the follower row from the ring's right side, for latch-up (LU.2)
tap_strip mvpsd mvpsc [expr {$q1_right + 1.0}] [expr {$n1_bottom - 1.3}] $right_edge [expr {$n1_bottom - 0.8}]
foreach y [list [dict get $c0 vss] [dict get $c1 vss] [dict get $c3 vss]] {
    reach_track vss $y [expr {$right_edge - 0.25}]
    via1 [expr {$right_edge - 0.25}] $y
}

# PMOS region
puts "ctat_loop: placing the load and its cascodes"
set nwell_bottom [expr {$nmos_top + 0.5 + 1.6}]
set pring_bottom [expr {$nwell_bottom + 0.4}]

# Place each load unit above a unit of its cascode, so that ld1 and ld2 join in metal1
set ml_w [size ml1 w]
set ml_l [size ml1 l]
set mlc_w [size mlc1 w]
set mlc_l [size mlc1 l]
set load_pitch [expr {$ml_l + $mlc_l + 2.6}]
set load_roles [interleave ml1 ml2]
set ml_roles [with_dummies $mirror_dummies $load_roles]
set y_pc [expr {$pring_bottom + 0.5 + 0.6}]
set p1_bottom [bottom_under_gate pfet $y_pc]
set cascode_offset [expr {$ml_l / 2.0 + $mlc_l / 2.0 + 0.29}]
set x_ml0 [expr {$rows_x0 + $ml_l / 2.0 + 0.3}]
set x_mlc0 [expr {$x_ml0 + $mirror_dummies * $load_pitch + $cascode_offset}]
place_row xmlc pfet $mlc_w $mlc_l $x_mlc0 $p1_bottom $load_pitch [string map {ml mlc} $load_roles] \
    {mlc1 bottom mlc2 bottom}
set mlc_roles [string map {ml mlc} $load_roles]
gate_bus xmlc $mlc_roles {mlc1 mlc2} pc
set c5_nets {o1 fg vdd}
if {[size ml1 units] > 1} {
    set c5_nets {o1 fg ld1 ld2 vdd}
}
set c5 [track_ys [expr {$p1_bottom + $mlc_w + 0.6}] 0.6 $c5_nets]
set index 0
foreach role $mlc_roles {
    drop xmlc$index d [dict get {mlc1 o1 mlc2 fg} $role] [dict get $c5 [dict get {mlc1 o1 mlc2 fg} $role]]
    incr index
}
set p2_bottom [expr {[dict get $c5 vdd] + 0.55}]
place_row xml pfet $ml_w $ml_l $x_ml0 $p2_bottom $load_pitch $ml_roles {dummy top ml1 top ml2 top}
set index 0
foreach role $ml_roles {
    if {$role eq "dummy"} {
        tie_dummy xml$index vdd [dict get $c5 vdd]
    } else {
        drop xml$index s vdd [dict get $c5 vdd]
    }
    incr index
}

# Join each load's drain to its cascode's source, and the joins of one side on a track when a side has more than one unit
for {set k 0} {$k < [llength $load_roles]} {incr k} {
    lassign $terminal(xml[expr {$k + $mirror_dummies}],d) x1 bottom x2
    lassign $terminal(xmlc$k,s) - - - upper
    paint_rect m1 $x1 $upper $x2 $bottom
    if {[size ml1 units] > 1} {
        set net [dict get {ml1 ld1 ml2 ld2} [lindex $load_roles $k]]
        via1 [expr {($x1 + $x2) / 2.0}] [dict get $c5 $net]
        reach_track $net [dict get $c5 $net] [expr {($x1 + $x2) / 2.0}]
    }
}
set y_o1 [gate_bus xml $ml_roles {ml1 ml2} o1]
set p2_right [right_of xml [llength $ml_roles]]
set p1_right [right_of xmlc [llength $mlc_roles]]

# Place the emitter copy and the tail, gates down
puts "ctat_loop: placing the emitter copy, the tail and the pair"
set copy_w [size mpe w]
set copy_l [size mpe l]
set p3_roles [concat [lrepeat [size mpe units] mpe] [lrepeat [size mat units] mat]]
set y_pg [expr {$y_o1 + 0.6}]
set p3_bottom [bottom_under_gate pfet $y_pg]
place_row xp3 pfet $copy_w $copy_l [expr {$rows_x0 + $copy_l / 2.0 + 0.3}] $p3_bottom [expr {$copy_l + 2.0}] \
    $p3_roles {mpe bottom mat bottom}
gate_bus xp3 $p3_roles {mpe mat} pg
set c7 [track_ys [expr {$p3_bottom + $copy_w + 0.6}] 0.6 {vdd t e}]
wire_row xp3 $p3_roles {mpe {vdd e} mat {vdd t}} $c7
set p3_right [right_of xp3 [llength $p3_roles]]

# Close the PMOS region with its ring and well
set pmos_right [expr {max($p1_right, $p2_right, $p3_right) + 1.2}]
set pring_top [expr {[dict get $c7 e] + 0.8}]
ring mvnsd mvnsc 0.4 $pring_bottom [expr {$pmos_right - 0.4}] $pring_top
paint_rect nwell 0 $nwell_bottom $pmos_right [expr {$pring_top + 0.4}]
foreach y [list [dict get $c5 vdd] [dict get $c7 vdd]] {
    reach_track vdd $y 0.65
    reach_track vdd $y [expr {$pmos_right - 0.65}]
    via1 0.65 $y
    via1 [expr {$pmos_right - 0.65}] $y
}

# Place the pair in a well of its own on the tail, ma1 with its gates up and ma2 with its gates down
set twell_bottom [expr {$pring_top + 0.4 + 2.0}]
set tring_bottom [expr {$twell_bottom + 0.4}]
set pair_w [size ma1 w]
set pair_l [size ma1 l]
set pair_roles [with_dummies $pair_dummies [interleave ma1 ma2]]
set y_rcb [expr {$tring_bottom + 0.5 + 0.6}]
set pair_bottom [bottom_under_gate pfet $y_rcb]
place_row xpair pfet $pair_w $pair_l [expr {$rows_x0 + $pair_l / 2.0 + 0.3}] $pair_bottom [expr {$pair_l + 2.0}] \
    $pair_roles {dummy top ma1 top ma2 bottom}

# Wire the pair inside its row, vdd between the tail and the drains
set pair_tracks [track_ys [expr {$pair_bottom + 0.3}] 0.5 {t vdd f1 f2}]
if {[dict get $pair_tracks f2] + 0.16 > $pair_bottom + $pair_w} {
    error "ctat_loop: the pair devices are too narrow for four tracks"
}
wire_row xpair $pair_roles {dummy {t t} ma1 {t f1} ma2 {t f2}} $pair_tracks
set pair_count [llength $pair_roles]
set pair_right [right_of xpair $pair_count]
reach_track vdd [dict get $pair_tracks vdd] $pair_right
gate_bus xpair $pair_roles ma2 rc
set y_eb [gate_bus xpair $pair_roles ma1 e]

# Close the pair's well with its ring, tied to the tail
set tring_right [expr {$pair_right + 1.2}]
set tring_top [expr {$y_eb + 0.6 + 0.5}]
ring mvnsd mvnsc 0.4 $tring_bottom [expr {$tring_right - 0.4}] $tring_top
paint_rect nwell 0 $twell_bottom $tring_right [expr {$tring_top + 0.4}]
set y [dict get $pair_tracks t]
reach_track t $y 0.65
reach_track t $y [expr {$tring_right - 0.65}]
via1 0.65 $y
via1 [expr {$tring_right - 0.65}] $y

# Draw tracks and spine
puts "ctat_loop: drawing tracks and spine"
draw_tracks

# Label ports
port_label vdd m1 0.65 [expr {$pring_top - 0.25}] 1
port_label vss m1 0.25 0.25 2
set index 3
foreach net {pg pc nc ng cp e rc} {
    set ys [lsort -real $spine_y($net)]
    port_label $net m3 $spine_x($net) [lindex $ys end] $index
    incr index
}

# Write views
select top cell
file mkdir $mag_dir $gds_dir
gds write $gds_dir/ctat_loop.gds
save $mag_dir/ctat_loop
foreach cell [cellname list allcells] {
    if {[string match sky130_fd_pr__* $cell]} {
        load $cell
        save $mag_dir/$cell
    }
}
puts "ctat_loop: wrote $mag_dir/ctat_loop.mag and $gds_dir/ctat_loop.gds"
quit -noprompt
