# PTAT core layout

source [file join [file dirname [info script]] common.tcl]

# Routing

# Lift a gate contact onto a track at the given x
proc lift {name net y {x ""}} {
    global terminal
    lassign $terminal($name,g) x1 y1 x2 y2
    if {$x eq ""} {
        set x [expr {($x1 + $x2) / 2.0}]
    }
    if {$y > $y2} {
        paint_rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y + 0.1}]
    } else {
        paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] $y2
    }
    via1 $x $y
    reach_track $net $y $x
}

# Draw a line of a net on metal3 beside other wiring, from y1 to y2, tied by a via2 to each of
# the net's tracks at the given ys
proc shield_line {net x y1 y2 ties} {
    paint_rect m3 [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
    foreach y $ties {
        reach_track $net $y $x
        via2 $x $y
    }
}

# Take the lower end of a strip down on metal3 to a track at y
proc sink {name pin net y} {
    global terminal
    lassign $terminal($name,$pin) x1 y1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    set top [expr {$y1 + 0.2}]
    via1 $x $top
    via2 $x $top
    paint_rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$top + 0.17}]
    via2 $x $y
    reach_track $net $y $x
}

# Give each net of a channel a track 0.6 um above the last, as the variable y_CHANNEL_NET
proc channel {name y nets} {
    foreach net $nets {
        upvar 1 y_${name}_$net track
        set track $y
        set y [expr {$y + 0.6}]
    }
}

open_cell ptat_core

# Sizes of the matched rows
set pair_w [size mn1 w]
set pair_l [size mn1 l]
set mirror_w [size mp1 w]
set mirror_l [size mp1 l]
set pair_dummies [dict get $sizes layout pair_dummies]
set mirror_dummies [dict get $sizes layout mirror_dummies]
set k [size mn2 units]
if {$k % 2 != 0 || [size mn1 units] != 1} {
    error "the pair row needs an even count of MN2 units and one MN1 unit"
}
lassign [resistor_sizes rb] rb_w rb_l rb_segments rb_dummies

# Floorplan
set rb_pitch [segment_pitch $rb_w]
set rb_height [expr {$rb_l + 4.16}]
set rb_x0 1.5
set rb_count [expr {$rb_segments + $rb_dummies}]
# Keep a vss line beside the NMOS-side spine lines and a vdd line beside the PMOS-side ones.
# Coupling between the two groups raised the supply transfer of IP sixfold, and a vdd line
# beside nc or open field beside pg still raised it (review finding R11). The lines
# shield_vss, shield_pg and shield_edge are shields, drawn apart from the tracks.
set spine_nets {rb d1 d2 ng nc shield_vss vdd pg shield_pg pc a1 a2 shield_edge}
set spine_x0 [expr {$rb_x0 + ($rb_count - 1) * $rb_pitch + 1.3}]
spine $spine_nets $spine_x0
set rows_x0 [expr {$spine_x0 + 0.7 * [llength $spine_nets] + 1.0}]

# Place the pair row
puts "ptat_core: placing the pair row"
set half [lrepeat [expr {$k / 2}] mn2]
set pair_roles [with_dummies $pair_dummies [concat $half mn1 $half]]
set pair_bottom 1.43
place_row xpair nfet $pair_w $pair_l [expr {$rows_x0 + $pair_l / 2.0 + 0.3}] $pair_bottom [expr {$pair_l + 2.0}] \
    $pair_roles {dummy top mn1 top mn2 top}
set pair_count [llength $pair_roles]

# Wire the pair row
set pair_tracks [track_ys [expr {$pair_bottom + 0.35}] 0.7 {vss rb d2 d1}]
if {[dict get $pair_tracks d1] + 0.35 > $pair_bottom + $pair_w} {
    error "the pair devices are too narrow for four tracks"
}
wire_row xpair $pair_roles {dummy {vss vss} mn1 {vss d1} mn2 {rb d2}} $pair_tracks
set y_vss [dict get $pair_tracks vss]
set y_ng [gate_bus xpair $pair_roles {mn1 mn2} ng]

# Channel above the pair row, for the gates of the cascode row
# Leave a free track between ng and nc, whose coupling slows the release of the zero state
channel c1 [expr {$y_ng + 0.6}] {ng free nc}

# Place the cascode and start-up row
# Turn the gates down, so that pg leaves MNC2 and MNI in the channel above, next to the
# PMOS region. MNC2 and MNI come first, so that their pg strips cross no NMOS-side track,
# and MNI and MNS sit level with the top of the cascodes, so that their strips stay short.
puts "ptat_core: placing the cascode and start-up row"
set row2_bottom [expr {$y_c1_nc + 1.15}]
set cascode_w [size mnc1 w]
set cascode_l [size mnc1 l]
set cascode_y [expr {$row2_bottom + 0.39 + $cascode_w / 2.0 - 0.155}]
set x [expr {$rows_x0 + $cascode_l / 2.0 + 0.3}]
place xmnc2 nfet [size mnc2 w] [size mnc2 l] $x $cascode_y bottom
set x [expr {$x + $cascode_l / 2.0 + [size mni l] / 2.0 + 1.6}]
place xmni nfet [size mni w] [size mni l] $x [expr {$cascode_y + ($cascode_w - [size mni w]) / 2.0}] bottom
set x [expr {$x + [size mni l] / 2.0 + $cascode_l / 2.0 + 1.6}]
place xmnc1 nfet $cascode_w $cascode_l $x $cascode_y bottom
set x [expr {$x + $cascode_l / 2.0 + [size mns l] / 2.0 + 1.6}]
place xmns nfet [size mns w] [size mns l] $x [expr {$cascode_y + ($cascode_w - [size mns w]) / 2.0}] bottom

# Wire the gates of the cascode and start-up row
lift xmns ng $y_c1_ng
lift xmnc1 nc $y_c1_nc
lift xmnc2 nc $y_c1_nc

# Channel above the cascode row, pg between vdd tracks and vss at the top
set row2_top [lindex $terminal(xmnc1,d) 3]
channel c2 [expr {$row2_top + 0.6}] {vdd_low pg vdd_high d2 d1 ng vss}

# Wire the strips of the cascode and start-up row
drop xmns d vss $y_c2_vss
drop xmnc1 s d1 $y_c2_d1
drop xmnc1 d ng $y_c2_ng
drop xmnc2 s d2 $y_c2_d2
drop xmnc2 d pg $y_c2_pg

# Take pg from the left strip of MNI, beside MNC2, and vss from the right one
drop xmni s pg $y_c2_pg
drop xmni d vss $y_c2_vss

# Take su from the left strip of MNS, where its metal3 line passes
lassign [centre $terminal(xmns,s)] su_x su_low
via1 $su_x $su_low
via2 $su_x $su_low

# Join the gate of MNI to that strip on metal2, across the strips of MNC1
lassign [centre $terminal(xmni,g)] gate_x gate_y
via1 $gate_x $gate_y
paint_rect m2 [expr {$gate_x - 0.16}] [expr {$gate_y - 0.13}] [expr {$su_x + 0.16}] [expr {$gate_y + 0.13}]
paint_rect m2 [expr {$su_x - 0.16}] [expr {$gate_y - 0.13}] [expr {$su_x + 0.16}] $su_low

# Run vdd on both sides of pg as far as pg reaches, tied by the vdd spine line
lassign $track(pg,$y_c2_pg) - pg_end
reach_track vdd $y_c2_vdd_low $pg_end
reach_track vdd $y_c2_vdd_high $pg_end

# Run vss along the top of the NMOS region, from the PMOS-side spine lines
reach_track vss $y_c2_vss $spine_x(pc)

# Place the cascode bias
# Place it right of the cascode row, with the top side of its p-tap ring under the vss track
# of the channel, which ties it. Keep 1 um of room to the ring of the core, so that the
# thick-oxide markers of the two stay 0.7 um apart.
puts "ptat_core: placing the cascode bias"
set bias [cell_ports cascode_bias {vdd vss nc pc}]
load ptat_core
lassign [dict get $bias bbox] bias_left bias_bottom bias_right bias_top
set bias_x [expr {[lindex $terminal(xmns,d) 2] + 1.5 - $bias_left}]
set bias_y [expr {$y_c2_vss - [lindex [dict get $bias vss] 1]}]
if {$bias_y + $bias_bottom < $y_c1_nc + 0.6} {
    error "the cascode bias reaches down into the channel above the pair row"
}
box values [u $bias_x] [u $bias_y] [u $bias_x] [u $bias_y]
getcell cascode_bias child 0 0 parent [u $bias_x] [u $bias_y]
identify xbias
foreach port {vdd vss nc pc} {
    lassign [dict get $bias $port] x y
    set bias_${port}_x [expr {$bias_x + $x}]
    set bias_${port}_y [expr {$bias_y + $y}]
}
via1 $bias_vss_x $y_c2_vss

# Take nc from its track up to the bias on metal3
reach_track nc $y_c1_nc $bias_nc_x
via2 $bias_nc_x $y_c1_nc
paint_rect m3 [expr {$bias_nc_x - 0.2}] [expr {$y_c1_nc - 0.2}] [expr {$bias_nc_x + 0.2}] $bias_nc_y

# Place RB
puts "ptat_core: placing RB"
set nmos_top [expr {max($y_c2_vss + 0.8, $bias_y + $bias_top + 1.0)}]
set rb_y [expr {$nmos_top - 0.6 - $rb_height / 2.0}]
if {$rb_y - $rb_height / 2.0 < 1.2} {
    set shift [expr {1.2 - ($rb_y - $rb_height / 2.0)}]
    set rb_y [expr {$rb_y + $shift}]
    set nmos_top [expr {$nmos_top + $shift}]
}
place_segments xrb $rb_w $rb_l $rb_x0 $rb_y $rb_count rb_x
lassign [segment_pads $rb_l $rb_y] pad_bottom pad_top

# Wire RB as a serpentine
set first [expr {$rb_dummies / 2}]
set last [expr {$first + $rb_segments - 1}]
serpentine rb_x $first $last $pad_bottom $pad_top
via1 $rb_x($first) [expr {$pad_top - 0.3}]
set y_rb_top [expr {$pad_top - 0.3}]
reach_track rb $y_rb_top $rb_x($first)

# Tie the dummies and the far end of RB to the ring
# The far end lies at the top after an even count of segments and at the bottom after an
# odd one.
set ring_inner_top [expr {$nmos_top}]
for {set i 0} {$i < $rb_count} {incr i} {
    if {$i < $first || $i > $last} {
        paint_rect m1 [expr {$rb_x($i) - 0.125}] 0.25 [expr {$rb_x($i) + 0.125}] [expr {$ring_inner_top + 0.25}]
    }
}
if {$rb_segments % 2 == 0} {
    paint_rect m1 [expr {$rb_x($last) - 0.125}] [expr {$pad_top - 0.5}] [expr {$rb_x($last) + 0.125}] [expr {$ring_inner_top + 0.25}]
} else {
    paint_rect m1 [expr {$rb_x($last) - 0.125}] 0.25 [expr {$rb_x($last) + 0.125}] [expr {$pad_bottom + 0.5}]
}

# Close the NMOS region with its ring
set right_edge [expr {max([right_of xpair $pair_count] + 1.2, $bias_x + $bias_right + 1.5)}]
ring mvpsd mvpsc 0 0 $right_edge [expr {$nmos_top + 0.5}]
foreach y [list $y_vss $y_c2_vss] {
    tie_track vss $y [expr {$right_edge - 0.25}]
}

# PMOS region
puts "ptat_core: placing the PMOS rows"
set nwell_bottom [expr {$nmos_top + 0.5 + 1.6}]
set pring_bottom [expr {$nwell_bottom + 0.4}]

# Channel below the PMOS cascode row
channel p [expr {$pring_bottom + 0.9}] {vdd pc a1 a2 pg}
set prow2_bottom [expr {$y_p_pg + 0.55}]

# Place the PMOS cascodes and the leaker
# MPC2 comes first, so that the ng line of MPC1 crosses neither a2 nor pg.
set pc_w [size mpc1 w]
set pc_l [size mpc1 l]
set pc_y [expr {$prow2_bottom + $pc_w / 2.0 + 0.18}]
set x [expr {$rows_x0 + $pc_l / 2.0 + 0.3}]
place xmpc2 pfet [size mpc2 w] [size mpc2 l] $x $pc_y
set x [expr {$x + $pc_l + 1.6}]
place xmpc1 pfet $pc_w $pc_l $x $pc_y

# Put MPL at the end of the row, so that its su drain faces no PMOS-side strip, with that
# drain above the su strip of MNS
set mpl_x [expr {$su_x - [size mpl l] / 2.0 - 0.145}]
if {$mpl_x < $x + $pc_l / 2.0 + [size mpl l] / 2.0 + 1.6} {
    error "MPL is too long for its drain to sit above the su strip of MNS"
}
set x $mpl_x
place xmpl pfet [size mpl w] [size mpl l] $x [expr {$prow2_bottom + [size mpl w] / 2.0 + 0.18}]

# Wire the PMOS cascode row
drop xmpc2 s a2 $y_p_a2
drop xmpc2 d pg $y_p_pg
drop xmpc1 s a1 $y_p_a1

# Take ng straight down to its track above the NMOS cascode row
# A track of ng in the channel of the n-well coupled it to vdd over its length.
sink xmpc1 d ng $y_c2_ng

# Flank the ng line with vss lines from the vss track, so that it faces no open field in the well
lassign [centre $terminal(xmpc1,d)] ng_x
foreach x [list [expr {$ng_x - 0.7}] [expr {$ng_x + 0.7}]] {
    shield_line vss $x $y_c2_vss [expr {[lindex $terminal(xmpc1,d) 1] + 0.2}] [list $y_c2_vss]
}

# Wire MPL, its gate tied to its vdd source
drop xmpl s vdd $y_p_vdd
tie_diode xmpl

# Run su on metal3 from the channel under the cascode row up along the drain of MPL
# At -40 C the leakage of MPL lies under the floor of the simulator, so on a rail rising from
# zero su rises only by its coupling to vdd against that to the nets that rest at zero. On long
# tracks beside ng and vss, su stayed too low for the loop to start within the row core_startup.
lassign $terminal(xmpl,d) - drain_bottom - drain_top
set su_high [expr {$drain_bottom + 0.2}]
set line_bottom [expr {$y_c1_nc + 0.6}]
set line_top [expr {$drain_top - 0.2}]
via1 $su_x $su_high
via2 $su_x $su_high
paint_rect m3 [expr {$su_x - 0.17}] [expr {$line_bottom - 0.17}] [expr {$su_x + 0.17}] [expr {$line_top + 0.17}]

# Run nc beside su on the right over its whole length, and on the left up to the channel
# above the cascode row, with vdd on the left from there up
# nc jumps first when the loop leaves a held zero state, so it lifts su and MNI drives harder.
# With vdd on both sides instead, the release took twice as long at ss_cold and 3.8 V, and
# the loop started at most 1.3 us sooner after a ramp.
set left [expr {$su_x - 0.7}]
set right [expr {$su_x + 0.7}]
shield_line nc $right $y_c1_nc $line_top [list $y_c1_nc]
shield_line nc $left $y_c1_nc [expr {$y_c2_vss - 1.0}] [list $y_c1_nc]
shield_line vdd $left [expr {$y_c2_vss - 0.3}] $line_top [list $y_p_vdd]

# Channel above the PMOS cascode row, vdd between pc and the mirror gates
set prow2_top [expr {$pc_y + $pc_w / 2.0 - 0.18 + 0.435}]
channel p2 [expr {$prow2_top + 0.6}] {pc vdd}
lift xmpc1 pc $y_p2_pc
lift xmpc2 pc $y_p2_pc

# Place the mirror row
if {[size mp1 units] != 2 || [size mp2 units] != 2 || [size mp3 units] != 1} {
    error "the mirror row is drawn for two units of MP1 and MP2 and one of MP3"
}
set mirror_roles [with_dummies $mirror_dummies {mp1 mp2 mp3 mp2 mp1}]
set mirror_bottom [expr {$y_p2_vdd + 0.8}]
place_row xmirror pfet $mirror_w $mirror_l [expr {$rows_x0 + $mirror_l / 2.0 + 0.3}] $mirror_bottom [expr {$mirror_l + 2.0}] \
    $mirror_roles {dummy bottom mp1 bottom mp2 bottom mp3 bottom}
set mirror_count [llength $mirror_roles]

# Wire the mirror row
# Turn the gates down, and take nc up from the drain of MP3, clear of the gate poly.
set mirror_tracks [track_ys [expr {$mirror_bottom + 0.35}] 0.65 {a2 a1 vdd}]
if {[dict get $mirror_tracks vdd] + 0.2 > $mirror_bottom + $mirror_w} {
    error "the mirror devices are too narrow for three tracks"
}
set y_m_nc [expr {$mirror_bottom + $mirror_w + 0.55}]
dict set mirror_tracks nc $y_m_nc
wire_row xmirror $mirror_roles {dummy {vdd vdd} mp1 {vdd a1} mp2 {vdd a2} mp3 {vdd nc}} $mirror_tracks
set y_m_vdd [dict get $mirror_tracks vdd]
gate_bus xmirror $mirror_roles {mp1 mp2 mp3} pg

# Run vdd on metal1 under the pg gate bus, tied to the vdd track above it
# Without it the bus faces open field on that side, which the extraction takes as
# coupling to the substrate, vss.
set first_gate $terminal(xmirror$mirror_dummies,g)
set last_gate $terminal(xmirror[expr {$mirror_count - $mirror_dummies - 1}],g)
set bus_left [expr {[lindex $first_gate 0] - 0.3}]
set bus_right [expr {[lindex $last_gate 2] + 0.3}]
paint_rect m1 $bus_left [expr {$y_p2_vdd - 0.13}] $bus_right [expr {$y_p2_vdd + 0.13}]
for {set x [expr {$bus_left + 0.2}]} {$x < $bus_right} {set x [expr {$x + 5.0}]} {
    via1 $x $y_p2_vdd
}
via1 [expr {$bus_right - 0.2}] $y_p2_vdd

# Close the PMOS region with its ring and well
# Start the well between the vss and the vdd line of the spine, so that the NMOS-side
# spine lines run over the substrate and the PMOS-side ones over the well.
set pmos_right [expr {max($right_edge, [right_of xmirror $mirror_count] + 1.2, [lindex $terminal(xmpl,d) 2] + 1.2)}]
set pring_top [expr {$y_m_nc + 0.8}]
set well_left [expr {($spine_x(shield_vss) + $spine_x(vdd)) / 2.0}]
ring mvnsd mvnsc [expr {$well_left + 0.4}] $pring_bottom [expr {$pmos_right - 0.4}] $pring_top
paint_rect nwell $well_left $nwell_bottom $pmos_right [expr {$pring_top + 0.4}]
foreach y [list $y_p_vdd $y_p2_vdd $y_m_vdd] {
    tie_track vdd $y [expr {$well_left + 0.65}] [expr {$pmos_right - 0.65}]
}

# Take nc from the drain of MP3 over the n-tap ring to a track above the well, with a vss
# track between it and the well
# Inside the well nc coupled to vdd over the whole length of the mirror row.
lassign $track(nc,$y_m_nc) nc_x
unset track(nc,$y_m_nc)
set y_vss_top [expr {$pring_top + 0.4 + 0.8}]
set y_nc_top [expr {$y_vss_top + 0.6}]
paint_rect m2 [expr {$nc_x - 0.14}] $y_m_nc [expr {$nc_x + 0.14}] $y_nc_top
reach_track nc $y_nc_top $nc_x
reach_track vss $y_vss_top [expr {$nc_x - 0.6}]

# Tie the cascode bias up to the n-tap ring, and take pc down to it on metal3
via1 $bias_vdd_x $bias_vdd_y
via1 $bias_vdd_x [expr {$pring_bottom + 0.25}]
paint_rect m2 [expr {$bias_vdd_x - 0.14}] $bias_vdd_y [expr {$bias_vdd_x + 0.14}] [expr {$pring_bottom + 0.25}]
reach_track pc $y_p_pc $bias_pc_x
via2 $bias_pc_x $y_p_pc
paint_rect m3 [expr {$bias_pc_x - 0.2}] $bias_pc_y [expr {$bias_pc_x + 0.2}] [expr {$y_p_pc + 0.2}]

# Draw the shield lines of the spine
# The vss line lies beside nc as far as nc rises, over the substrate. The vdd line beside pg
# covers pg from the channel above the NMOS cascode row to the mirror, and the vdd line at
# the edge covers a2.
shield_line vss $spine_x(shield_vss) $y_vss $y_nc_top [list $y_vss $y_vss_top]
shield_line vdd $spine_x(shield_pg) $y_c2_vdd_low $y_m_vdd \
    [list $y_c2_vdd_low $y_c2_vdd_high $y_p_vdd $y_p2_vdd $y_m_vdd]
shield_line vdd $spine_x(shield_edge) $y_p_vdd $y_m_vdd [list $y_p_vdd $y_p2_vdd $y_m_vdd]

# Draw tracks and spine
puts "ptat_core: drawing tracks and spine"
draw_tracks

# Label ports, and su for benches that probe it
port_label vdd m1 [expr {$well_left + 0.65}] [expr {$pring_top - 0.25}] 1
port_label vss m1 0.25 0.25 2
spine_ports {pg pc nc ng rb} 3
port_label su m3 $su_x $su_high 0

write_views ptat_core
quit -noprompt
