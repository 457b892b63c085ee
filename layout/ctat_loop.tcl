# CTAT loop layout

source [file join [file dirname [info script]] common.tcl]

# Taps

# Paint a horizontal tap strip with contacts and local interconnect only, so that metal1 crosses it freely.
# Stop its contacts 1 um short of its right end, where it merges with a ring.
proc tap_strip {diff contact x1 y1 x2 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    paint_rect $diff $x1 $y1 $x2 $y2
    paint_rect li $x1 [expr {$yc - 0.165}] $x2 [expr {$yc + 0.165}]
    paint_rect $contact [expr {$x1 + 0.4}] [expr {$yc - 0.085}] [expr {$x2 - 1.0}] [expr {$yc + 0.085}]
}

# Device placement

# Give the bottom of the diffusion of a row whose gate contacts are centred at y
proc bottom_under_gate {kind y} {
    lassign [geometry $kind] shift gap reach
    return [expr {$y + ($gap + $reach) / 2.0}]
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

open_cell ctat_loop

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
lassign [resistor_sizes rc] rc_w rc_l rc_segments rc_dummies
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
spine $spine_nets $spine_x0
set rows_x0 [expr {$spine_x0 + 0.7 * [llength $spine_nets] + 0.6}]

# Place RC
puts "ctat_loop: placing RC"
set rc_height [expr {$rc_l + 4.16}]
set rc_count [expr {$rc_segments + $rc_dummies}]
set rc_y [expr {1.2 + $rc_height / 2.0}]
place_segments xrc $rc_w $rc_l $spine_x0 $rc_y $rc_count rc_x
lassign [segment_pads $rc_l $rc_y] pad_bottom pad_top

# Wire RC as a serpentine from its top end at the first segment
set first [expr {$rc_dummies / 2}]
set last [expr {$first + $rc_segments - 1}]
serpentine rc_x $first $last $pad_bottom $pad_top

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
    tie_track vss $y [expr {$right_edge - 0.25}]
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
    tie_track vdd $y 0.65 [expr {$pmos_right - 0.65}]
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
tie_track t [dict get $pair_tracks t] 0.65 [expr {$tring_right - 0.65}]

# Draw tracks and spine
# Run each spine line at least 1 um, so that a net with one track still meets the minimum area of metal3.
puts "ctat_loop: drawing tracks and spine"
draw_tracks 1.0

# Label ports
port_label vdd m1 0.65 [expr {$pring_top - 0.25}] 1
port_label vss m1 0.25 0.25 2
spine_ports {pg pc nc ng cp e rc} 3

write_views ctat_loop
quit -noprompt
