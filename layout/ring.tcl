# Ring oscillator layout

# Drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {level x y} {
    set lower [lindex {x metal1 metal2 metal3 metal4} $level]
    set upper [lindex {x metal2 metal3 metal4 metal5} $level]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set generated [dict create]
proc place {name device x y orient args} {
    global generated
    set key [list $device {*}$args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    box position 0 0
    if {$orient eq "N"} {
        getcell [dict get $generated $key] child 0 0 parent ${x}um ${y}um
    } else {
        getcell [dict get $generated $key] $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

proc pin {name label} {
    findlabel $name/$label
    lassign [box values] x y
    return [list [expr {round($x * 200) / 200.0}] [expr {round($y * 200) / 200.0}]]
}

proc ptie {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psc $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc ntie {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc label_port {name index layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

cellname create ring
load ring
tech unlock *

# Rows and rails
# The bias columns have a PMOS row over an NMOS row with a routing channel between them. The stages share
# the PMOS row and the vdd rail, but their NMOS row sits 2.6 um below it, with a vss rail of its own, so
# that the node wires stay short.
set pmos_y 20.0
set nmos_y 14.0
set vdd_rail 21.5
set vss_rail 13.0
set stage_nmos_y 17.4
set stage_vss_rail 15.8
set cap_y 16.25
set mim_side 2.6

# Routing channel
# Metal3 tracks between the bias rows. Every terminal rises or falls on metal2 to its net's track. The rb
# track lies on top and the vbn track at the bottom, so the PMOS and NMOS risers of a column never meet.
array set track {
    rb 18.6
    pc 17.8
    w1 17.0
    w3 16.2
    vbn 15.4
}
set span [dict create]
proc on_track {net trackname x} {
    global track span
    via 2 $x $track($trackname)
    dict lappend span [list $net $trackname] $x
}

# Riser from a terminal down or up to its track
proc riser {net x y {trackname ""}} {
    global track
    if {$trackname eq ""} {
        set trackname $net
    }
    via 1 $x $y
    wire metal2 $x $y $x $track($trackname)
    on_track $net $trackname $x
}

# Device terminals
# A drain leaves by a metal1 stub 0.35 um to the left of its contact, a source 0.35 um to the right, and
# a gate by its contact drawn 0.3 um out, away from the device.
proc drain_stub {name} {
    lassign [pin $name D] x y
    rect metal1 [expr {$x - 0.5}] [expr {$y - 0.15}] [expr {$x - 0.13}] [expr {$y + 0.15}]
    return [list [expr {$x - 0.35}] $y]
}

proc source_stub {name} {
    lassign [pin $name S] x y
    rect metal1 [expr {$x + 0.13}] [expr {$y - 0.15}] [expr {$x + 0.5}] [expr {$y + 0.15}]
    return [list [expr {$x + 0.35}] $y]
}

proc gate_stub {name direction} {
    lassign [pin $name G] x y
    set end [expr {$y + $direction * 0.45}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - $direction * 0.08}] [expr {$x + 0.15}] $end
    return [list $x [expr {$y + $direction * 0.3}]]
}

proc bridge {first second} {
    lassign [pin $first S] x1 y1
    lassign [pin $second D] x2 y2
    rect metal1 [expr {$x1 - 0.13}] [expr {max($y1, $y2) - 0.08}] [expr {$x2 + 0.13}] [expr {min($y1, $y2) + 0.08}]
}

proc to_rail {name terminal rail} {
    lassign [pin $name $terminal] x y
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $rail
}

set switch_unit {w 0.3 l 0.13 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0}
set starve_pmos {w 0.5 l 2 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
set starve_nmos {w 0.3 l 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set pswitch [dict replace $switch_unit topc 0]
set nswitch [dict replace $switch_unit botc 0]

# Stages
# One 5 um column a stage, in ring order from right to left: stage 1 at the right end, stage 13 at the left.
# In a column the switch pair sits at x with its gates joined by a metal1 strap, the output strap runs 0.7 um
# to the left, and the starving pair sits 2.1 um to the right with its gates outside the rows, on the rb and
# vbn lines. The channel between the rows then holds only the two straps of each column, so every node runs
# on one metal1 track from its output strap to the gate strap of the next column, 4.3 um away. ck returns on
# metal4 above the vdd rail.
set stage_x0 74.0
set stage_pitch 5.0
set stage_nodes {n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 ck}
set node_y 18.7
set return_y 22.6
set stage_pmos {w 0.5 l 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set stage_nmos {w 0.3 l 2 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}

# Column of each stage
# Stage 1 sits 1.2 um further right, because its ck pair lies left of the en pair.
for {set stage 2} {$stage <= 13} {incr stage} {
    set column_x($stage) [expr {$stage_x0 + $stage_pitch * (13 - $stage)}]
}
set column_x(1) [expr {$column_x(2) + $stage_pitch + 1.2}]
set stage_right [expr {$column_x(1) + 4.0}]

# Join a switch pair's gates
proc gate_strap {pmos nmos} {
    lassign [pin $pmos G] x top
    lassign [pin $nmos G] x bottom
    rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.08}] [expr {$x + 0.15}] [expr {$top + 0.08}]
    return $x
}

# Output stub, 0.45 um left of the drain contact
proc output_stub {name} {
    lassign [pin $name D] x y
    rect metal1 [expr {$x - 0.6}] [expr {$y - 0.15}] [expr {$x - 0.13}] [expr {$y + 0.15}]
    return [list [expr {$x - 0.45}] $y]
}

# Take a starving source to its rail
# The strap leaves 0.4 um to the right at the contact's own height, because the gate contact ends only
# 0.08 um from the source contact.
proc jog_to_rail {name rail half} {
    lassign [pin $name S] x y
    rect metal1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.56}] [expr {$y + $half}]
    rect metal1 [expr {$x + 0.26}] $y [expr {$x + 0.56}] $rail
}

# Stack a via from metal1 to metal3 with a metal2 pad of legal area
proc jumper_via {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from metal1 up to a metal layer, with pads of legal area
proc via_stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Node capacitor
# The MIM sits over the NMOS row below its node's track, and the node rises to its top plate at the
# middle of the track, so the metal6 strap stays short.
proc node_cap {stage x} {
    global node_y cap_y cap_columns mim_side
    via_stack $x $node_y 5
    place xs${stage}c_top via $x $node_y N metalbot metal5 metaltop metal6
    place xs${stage}c cap_cmim $x $cap_y N w $mim_side l $mim_side cap_surround 0
    rect metal6 [expr {$x - 0.82}] $cap_y [expr {$x + 0.82}] $node_y
    lappend cap_columns $x
}

for {set stage 1} {$stage <= 13} {incr stage} {
    set x $column_x($stage)

    # starving pair, shifted so that its contacts line up with the switches
    place xs${stage}p1 sg13_lv_pmos [expr {$x + 2.1}] [expr {$pmos_y + 0.19}] N {*}$stage_pmos
    place xs${stage}n1 sg13_lv_nmos [expr {$x + 2.1}] [expr {$stage_nmos_y - 0.19}] N {*}$stage_nmos
    if {$stage == 1} {
        # NAND with en, the ck input on a second pair to the left
        place xs1pa sg13_lv_pmos [expr {$x - 1.2}] $pmos_y h {*}$pswitch
        place xs1pb sg13_lv_pmos $x $pmos_y N {*}$pswitch
        place xs1na sg13_lv_nmos [expr {$x - 1.2}] $stage_nmos_y N {*}$nswitch
        place xs1nb sg13_lv_nmos $x $stage_nmos_y N {*}$nswitch
        bridge xs1na xs1nb
        bridge xs1nb xs1n1

        # n1 from between the PMOS drains and from the NMOS drain, joined on metal2 over the ck strap
        lassign [pin xs1pa D] x1 y1
        lassign [pin xs1pb D] x2 y2
        rect metal1 [expr {$x1 - 0.13}] [expr {$y1 - 0.08}] [expr {$x2 + 0.13}] [expr {$y2 + 0.08}]
        set middle [expr {($x1 + $x2) / 2.0}]
        set jumper_y [expr {$node_y - 0.5}]
        wire metal1 $middle $y1 $middle $jumper_y
        lassign [output_stub xs1na] output_x ny
        wire metal1 $output_x $ny $output_x $node_y
        via 1 $middle $jumper_y
        via 1 $output_x $jumper_y
        wire metal2 $output_x $jumper_y $middle $jumper_y
        set ck_x [gate_strap xs1pa xs1na]
        set en_x [gate_strap xs1pb xs1nb]

        # t1 of xs1pa on metal3 at the contact row
        # The n1 strap between the two drains leaves no metal1 path, and the rb line holds metal2 above.
        lassign [pin xs1pa S] sx sy
        lassign [pin xs1pb S] bx by
        lassign [pin xs1p1 D] dx dy
        set landing [expr {($bx + $dx) / 2.0}]
        set t1_y [expr {$sy + 0.035}]
        rect metal1 [expr {$bx - 0.13}] [expr {$by - 0.08}] [expr {$dx + 0.13}] [expr {$t1_y + 0.105}]
        rect metal1 [expr {$sx - 0.6}] [expr {$sy - 0.08}] $sx [expr {$t1_y + 0.105}]
        jumper_via $sx $t1_y
        jumper_via $landing $t1_y
        wire metal3 $sx $t1_y $landing $t1_y
    } else {
        place xs${stage}p sg13_lv_pmos $x $pmos_y N {*}$pswitch
        place xs${stage}n sg13_lv_nmos $x $stage_nmos_y N {*}$nswitch
        bridge xs${stage}p xs${stage}p1
        bridge xs${stage}n xs${stage}n1
        lassign [output_stub xs${stage}p] output_x py
        lassign [output_stub xs${stage}n] output_x ny
        wire metal1 $output_x $py $output_x $ny
        set input_x($stage) [gate_strap xs${stage}p xs${stage}n]
    }
    set output_at($stage) $output_x

    # starving pair, sources to the rails and gates to the rb and vbn lines
    jog_to_rail xs${stage}p1 $vdd_rail 0.18
    jog_to_rail xs${stage}n1 $stage_vss_rail 0.08
    lassign [gate_stub xs${stage}p1 1] gx rb_y
    via 1 $gx $rb_y
    lassign [gate_stub xs${stage}n1 -1] gx vbn_y
    via 1 $gx $vbn_y
    lappend starve_gates $gx
}

# Node tracks and capacitors
# Each node runs left on metal1 from its output strap to the next gate strap, with its capacitor at the
# middle of the track.
for {set stage 1} {$stage <= 12} {incr stage} {
    set next [expr {$stage + 1}]
    wire metal1 $input_x($next) $node_y $output_at($stage) $node_y
    node_cap $stage [expr {($input_x($next) + $output_at($stage)) / 2.0}]
}

# ck return
# From the output strap of stage 13 left to its capacitor, up on metal4 and right above the vdd rail to the
# ck strap of stage 1.
set ck_cap_x [expr {$output_at(13) - 1.4}]
wire metal1 $ck_cap_x $node_y $output_at(13) $node_y
node_cap 13 $ck_cap_x
set ck_drop_y [expr {$node_y + 0.4}]
via_stack $ck_x $ck_drop_y 4
wire metal4 $ck_cap_x $node_y $ck_cap_x $return_y 0.2
wire metal4 $ck_cap_x $return_y $ck_x $return_y 0.2
wire metal4 $ck_x $return_y $ck_x $ck_drop_y 0.2

# rb and vbn lines, joined to the channel tracks left of the stages
set starve_gates [lsort -real $starve_gates]
set rb_join [expr {$stage_x0 - 3.0}]
set vbn_join [expr {$stage_x0 - 2.4}]
wire metal2 $rb_join $rb_y [lindex $starve_gates end] $rb_y
wire metal2 $rb_join $track(rb) $rb_join $rb_y
on_track rb rb $rb_join
wire metal2 $vbn_join $vbn_y [lindex $starve_gates end] $vbn_y
wire metal2 $vbn_join $track(vbn) $vbn_join $vbn_y
on_track vbn vbn $vbn_join

# Stage vss rail, joined to the bias rail
set rail_join [expr {$stage_x0 - 3.4}]
ptie $rail_join [expr {$stage_vss_rail - 0.15}] $stage_right [expr {$stage_vss_rail + 0.15}]
wire metal1 $rail_join $vss_rail $rail_join $stage_vss_rail

# Bottom plates
# A metal5 band along the lower edge of the capacitors joins every bottom plate and drops to the vss rail
# left of the stages.
set cap_columns [lsort -real $cap_columns]
set band_y [expr {$cap_y - $mim_side / 2.0 - 0.4}]
rect metal5 [expr {$rail_join - 0.4}] [expr {$band_y - 0.2}] [expr {[lindex $cap_columns end] + 1.2}] [expr {$band_y + 0.2}]
rect metal5 [expr {$rail_join - 0.4}] [expr {$vss_rail - 0.15}] [expr {$rail_join + 0.4}] [expr {$band_y + 0.2}]
foreach level {4 3 2 1} {
    via $level $rail_join $vss_rail
}
foreach layer {metal2 metal3 metal4} {
    rect $layer [expr {$rail_join - 0.15}] [expr {$vss_rail - 0.3}] [expr {$rail_join + 0.15}] [expr {$vss_rail + 0.3}]
}

# Bias columns
# The PMOS diode pair of rb over the NMOS pair that feeds it, the control diode over the starving diode,
# then the five control copies.
set bias_devices {
    xbp1 sg13_lv_pmos 40.0 {rb rb {}}
    xbp2 sg13_lv_pmos 43.0 {{} rb vdd}
    xbr1 sg13_lv_nmos 40.0 {rb vbn {}}
    xbr2 sg13_lv_nmos 43.0 {{} vbn vss}
    xpc  sg13_lv_pmos 48.0 {pc pc w1}
    xbn1 sg13_lv_nmos 48.0 {vbn vbn {}}
    xbn2 sg13_lv_nmos 51.0 {{} vbn vss}
    xcp1 sg13_lv_pmos 52.0 {vbn pc w3}
    xcp2 sg13_lv_pmos 56.0 {vbn pc w3}
    xcp3 sg13_lv_pmos 60.0 {vbn pc w3}
    xcp4 sg13_lv_pmos 64.0 {vbn pc w3}
    xcp5 sg13_lv_pmos 68.0 {vbn pc w3}
}
foreach {name device x nets} $bias_devices {
    lassign $nets drain gate source
    if {$device eq "sg13_lv_pmos"} {
        place $name $device $x $pmos_y N {*}$starve_pmos
        set direction -1
        set rail $vdd_rail
    } else {
        place $name $device $x $nmos_y N {*}$starve_nmos
        set direction 1
        set rail $vss_rail
    }
    if {$drain ne ""} {
        lassign [drain_stub $name] dx dy
        riser $drain $dx $dy
    }
    lassign [gate_stub $name $direction] gx gy
    riser $gate $gx $gy
    if {$source in {vdd vss}} {
        to_rail $name S $rail
    } elseif {$source ne ""} {
        lassign [source_stub $name] sx sy
        riser $source $sx $sy
    }
}
bridge xbp1 xbp2
bridge xbr1 xbr2
bridge xbn1 xbn2

# Floor and limit units
# One column of 1 um by 32 um units on pbias. The floor chain runs xfl3, xfl2, xfl1 upwards with xfl2
# mirrored, so its joints sit at the column ends. Drains of the units that leave the column go left onto
# trunks, sources right onto the n-well tie.
set unit_x 20.0
set unit_pitch 2.0
set long_pmos {w 1 l 32 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
set units {
    xlim6 N w3 vdd
    xlim5 N w3 vdd
    xlim4 N w3 vdd
    xlim3 N w3 vdd
    xlim2 N w3 vdd
    xlim1 N w1 vdd
    xfl3  N vbn fs2
    xfl2  h fs2 fs1
    xfl1  N fs1 vdd
}
array set unit_trunk [list vbn [expr {$unit_x - 17.2}] w1 [expr {$unit_x - 18.0}] w3 [expr {$unit_x - 18.8}]]
set pbias_x [expr {$unit_x - 4.0}]
set unit_rows [expr {[llength $units] / 4}]
set unit_top_rail [expr {$pmos_y + $unit_pitch * ($unit_rows - 1) + 1.6}]
set unit_tie_x [expr {$unit_x + 17.35}]
set row 0
foreach {name orient drain source} $units {
    set y [expr {$pmos_y + $unit_pitch * $row}]
    place $name sg13_lv_pmos $unit_x $y $orient {*}$long_pmos
    set unit_y($name) [expr {$y + 0.095}]
    if {[info exists unit_trunk($drain)]} {
        lassign [pin $name D] dx dy
        rect metal1 [expr {$unit_trunk($drain) - 0.15}] [expr {$dy - 0.15}] [expr {$dx + 0.1}] [expr {$dy + 0.15}]
        via 1 $unit_trunk($drain) $dy
    }
    if {$source eq "vdd"} {
        lassign [pin $name S] sx sy
        rect metal1 [expr {$sx - 0.1}] [expr {$sy - 0.15}] $unit_tie_x [expr {$sy + 0.15}]
    }
    via 1 $pbias_x [expr {$y - 0.625}]
    incr row
}

# floor chain joints, 0.4 um outside the contacts to clear the gate contacts, over the whole contact
# height so that no notch is left beside them
foreach {lower upper side} {xfl3 xfl2 1 xfl2 xfl1 -1} {
    set joint_x [expr {$unit_x + $side * 16.6}]
    set contact_x [expr {$unit_x + $side * 16.19}]
    foreach name [list $lower $upper] {
        rect metal1 $contact_x [expr {$unit_y($name) - 0.43}] [expr {$joint_x + $side * 0.15}] [expr {$unit_y($name) + 0.43}]
    }
    rect metal1 [expr {$joint_x - 0.15}] $unit_y($lower) [expr {$joint_x + 0.15}] $unit_y($upper)
}

# unit trunks down to the channel, pbias over the gates
wire metal2 $unit_trunk(w3) $track(w3) $unit_trunk(w3) $unit_y(xlim2)
wire metal2 $unit_trunk(w1) $track(w1) $unit_trunk(w1) $unit_y(xlim1)
wire metal2 $unit_trunk(vbn) $track(vbn) $unit_trunk(vbn) $unit_y(xfl3)
foreach net {w3 w1 vbn} {
    on_track $net $net $unit_trunk($net)
}
wire metal2 $pbias_x [expr {$pmos_y - 0.625}] $pbias_x [expr {$pmos_y + $unit_pitch * ($unit_rows - 1) - 0.625}]

# n-well ties of the unit column and the rows
ntie [expr {$unit_x - 16.8}] [expr {$unit_top_rail - 0.15}] [expr {$unit_tie_x + 0.3}] [expr {$unit_top_rail + 0.15}]
ntie $unit_tie_x [expr {$pmos_y - 0.3}] [expr {$unit_tie_x + 0.3}] $unit_top_rail
ntie $unit_tie_x [expr {$vdd_rail - 0.15}] $stage_right [expr {$vdd_rail + 0.15}]
rect nwell [expr {$unit_x - 17.3}] [expr {$pmos_y - 1.1}] [expr {$unit_tie_x + 0.9}] [expr {$unit_top_rail + 0.6}]
rect nwell [expr {$unit_tie_x + 0.9}] [expr {$pmos_y - 1.1}] [expr {$stage_right + 0.6}] [expr {$vdd_rail + 0.6}]

# Control device
# Eight 0.5 um by 20 um units below the unit column, folded so that every other one is mirrored and the
# series joints alternate between the ends. A substrate tie runs down each side and along the bottom.
set control_x $unit_x
set control_pitch 1.4
set control_nmos {w 0.5 l 20 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set vctrl_x [expr {$control_x + 4.0}]
for {set index 1} {$index <= 8} {incr index} {
    set y [expr {$nmos_y - $control_pitch * ($index - 1)}]
    set orient [expr {$index % 2 == 1 ? "N" : "h"}]
    place xctl$index sg13_lv_nmos $control_x $y $orient {*}$control_nmos
    lassign [pin xctl$index G] gx gy
    via 1 $vctrl_x $gy
    set control_gate($index) $gy
    set control_pad($index) [expr {$y - 0.095}]
}
for {set index 1} {$index < 8} {incr index} {
    set side [expr {$index % 2 == 1 ? 1 : -1}]
    set joint_x [expr {$control_x + $side * 10.6}]
    set contact_x [expr {$control_x + $side * 10.19}]
    set next [expr {$index + 1}]
    foreach row [list $index $next] {
        rect metal1 $contact_x [expr {$control_pad($row) - 0.18}] [expr {$joint_x + $side * 0.15}] [expr {$control_pad($row) + 0.18}]
    }
    rect metal1 [expr {$joint_x - 0.15}] $control_pad($next) [expr {$joint_x + 0.15}] $control_pad($index)
}
wire metal2 $vctrl_x $control_gate(8) $vctrl_x $control_gate(1)

# pc up to its track, vss of the last unit to the left tie
set pc_x [expr {$control_x - 11.0}]
lassign [pin xctl1 D] dx dy
rect metal1 [expr {$pc_x - 0.15}] [expr {$dy - 0.15}] [expr {$dx + 0.1}] [expr {$dy + 0.15}]
riser pc $pc_x $dy
set control_bottom [expr {$control_pad(8) - 1.0}]
set control_left [expr {$control_x - 11.8}]
set control_right [expr {$control_x + 11.5}]
lassign [pin xctl8 S] sx sy
rect metal1 $control_left [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$sy + 0.15}]
ptie [expr {$control_left - 0.15}] $control_bottom [expr {$control_left + 0.15}] [expr {$nmos_y + 0.3}]
ptie [expr {$control_right - 0.15}] $control_bottom [expr {$control_right + 0.15}] $vss_rail
ptie [expr {$control_left - 0.15}] [expr {$control_bottom - 0.15}] [expr {$control_right + 0.15}] [expr {$control_bottom + 0.15}]
ptie [expr {$control_right - 0.15}] [expr {$vss_rail - 0.15}] [expr {$rail_join + 0.15}] [expr {$vss_rail + 0.15}]

# Channel tracks
dict for {key xs} $span {
    lassign $key net trackname
    set xs [lsort -real $xs]
    wire metal3 [lindex $xs 0] $track($trackname) [lindex $xs end] $track($trackname)
}

# Ports
label_port vdd 1 metal1 100.0 $vdd_rail
label_port vss 2 metal1 100.0 $stage_vss_rail
label_port en 3 metal1 $en_x [expr {$stage_nmos_y + 1.0}]
label_port vctrl 4 metal2 $vctrl_x [expr {$nmos_y - 5.0}]
label_port pbias 5 metal2 $pbias_x [expr {$pmos_y + 5.0}]
label_port ck 6 metal4 [expr {($ck_cap_x + $ck_x) / 2.0}] $return_y

# Write the GDS
select top cell
puts "ring: [box width] by [box height] um"
gds write build/layout/ring.gds
quit -noprompt
