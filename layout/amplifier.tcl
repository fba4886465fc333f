# Error amplifier layout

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
proc place {name device x y args} {
    global generated
    set key [list $device {*}$args]
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    box position 0 0
    getcell [dict get $generated $key] child 0 0 parent ${x}um ${y}um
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

# Strap a long device's contact to a metal2 trunk
# Contacts sit at x +- (l/2 + 0.19) and dy from the row, and the strap ends inside the contact.
proc strap {x edge dy trunk} {
    rect metal1 $trunk [expr {$dy - 0.15}] [expr {$x + $edge}] [expr {$dy + 0.15}]
}

proc strap_via {x edge dy trunk} {
    strap $x $edge $dy [expr {$trunk + ($trunk < $x ? -0.15 : 0.15)}]
    via 1 $trunk $dy
}

cellname create amplifier
load amplifier
tech unlock *

# Routing channel
# Horizontal metal3 tracks between the small NMOS row and the small PMOS row. Every terminal rises or falls on
# metal2 to its own track, and no two metal2 risers share an x.
array set track {
    da 26.5 vctrl 27.3 rep 28.1 pbias 28.9 vsample 29.7 vref 30.5
    en 31.3 enb 32.1 preset 32.9 presetb 33.7 presetd 34.5
}
set span [dict create]
proc riser {net x y} {
    global track span
    via 1 $x $y
    wire metal2 $x $y $x $track($net)
    via 2 $x $track($net)
    dict lappend span $net $x
}
proc trunk_end {net x} {
    global track span
    via 2 $x $track($net)
    dict lappend span $net $x
}

# Substrate rails and bars
set rail_bottom 1.0
set rail_load 23.0
set rail_cap 50.6
ptie 1.5 [expr {$rail_bottom - 0.15}] 73.3 [expr {$rail_bottom + 0.15}]
ptie 1.5 [expr {$rail_load - 0.15}] 73.3 [expr {$rail_load + 0.15}]
ptie 1.5 [expr {$rail_cap - 0.15}] 73.3 [expr {$rail_cap + 0.15}]
rect metal1 1.45 $rail_bottom 1.75 $rail_cap
rect metal1 48.65 $rail_bottom 48.95 $rail_load
rect metal1 73.05 $rail_bottom 73.35 $rail_load

# Load units
# One column of 1 um by 40 um units in the order 1a 2a 2b 1b 1c 2c 2d 1d, which puts both series chains on
# one centroid, with a dummy at each end. Chain nodes join on short metal2 trunks at both sides, and the gate
# trunk down the middle rises to the da track.
set load_x 26.0
set load_row0 3.0
set load_order {dummy xld1a xld2a xld2b xld1b xld1c xld2c xld2d xld1d dummy}
array set load_nets {
    xld1a {da la1} xld2a {vctrl lb1} xld2b {lb2 lb1} xld1b {la2 la1}
    xld1c {la2 la3} xld2c {lb2 lb3} xld2d {vss lb3} xld1d {vss la3}
}
array set load_trunk {da 2.6 vctrl 3.4 lb2 4.2 la2 5.0 la1 48.0 la3 48.0 lb1 47.2 lb3 47.2}
set load_edge 20.1
set row 0
foreach name $load_order {
    set y [expr {$load_row0 + 2.0 * $row}]
    set dy [expr {$y - 0.095}]
    set left [expr {$load_x - 20.19}]
    set right [expr {$load_x + 20.19}]
    if {$name eq "dummy"} {
        place xdummy_load_$row sg13_lv_nmos $load_x $y w 1 l 40 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        strap $left 0.1 $dy 1.45
        strap $right -0.1 $dy 48.95
        set rail [expr {$row == 0 ? $rail_bottom : $rail_load}]
        via 1 [expr {$load_x - 10.0}] [expr {$y + 0.625}]
        wire metal2 [expr {$load_x - 10.0}] [expr {$y + 0.625}] [expr {$load_x - 10.0}] $rail
        via 1 [expr {$load_x - 10.0}] $rail
    } else {
        place $name sg13_lv_nmos $load_x $y w 1 l 40 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        lassign $load_nets($name) left_net right_net
        if {$left_net eq "vss"} {
            strap $left 0.1 $dy 1.45
        } else {
            strap_via $left 0.1 $dy $load_trunk($left_net)
        }
        strap_via $right -0.1 $dy $load_trunk($right_net)
        via 1 $load_x [expr {$y + 0.625}]
    }
    incr row
}

# load trunks
proc row_dy {row} {
    global load_row0
    return [expr {$load_row0 + 2.0 * $row - 0.095}]
}
wire metal2 $load_trunk(la2) [row_dy 4] $load_trunk(la2) [row_dy 5]
wire metal2 $load_trunk(lb2) [row_dy 3] $load_trunk(lb2) [row_dy 6]
wire metal2 $load_trunk(la1) [row_dy 1] $load_trunk(la1) [row_dy 4]
wire metal2 $load_trunk(la3) [row_dy 5] $load_trunk(la3) [row_dy 8]
wire metal2 $load_trunk(lb1) [row_dy 2] $load_trunk(lb1) [row_dy 3]
wire metal2 $load_trunk(lb3) [row_dy 6] $load_trunk(lb3) [row_dy 7]
wire metal2 $load_trunk(da) [row_dy 1] $load_trunk(da) $track(da)
trunk_end da $load_trunk(da)
wire metal2 $load_trunk(vctrl) [row_dy 2] $load_trunk(vctrl) $track(vctrl)
trunk_end vctrl $load_trunk(vctrl)
wire metal2 $load_x [expr {$load_row0 + 2.625}] $load_x $track(da)
trunk_end da $load_x

# Preset replica
# Five 0.5 um by 20 um diodes beside the load, drains joined on a metal2 trunk at the left and sources on the
# substrate bar at the right.
set replica_x 62.0
for {set unit 1} {$unit <= 5} {incr unit} {
    set y [expr {$load_row0 + 2.0 * $unit}]
    place xrep$unit sg13_lv_nmos $replica_x $y w 0.5 l 20 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    strap_via [expr {$replica_x - 10.19}] 0.1 [expr {$y - 0.095}] 50.8
    strap [expr {$replica_x + 10.19}] -0.1 [expr {$y - 0.095}] 73.35
    via 1 $replica_x [expr {$y + 0.375}]
}
wire metal2 50.8 [expr {$load_row0 + 1.0}] 50.8 [expr {$load_row0 + 9.905}]
wire metal2 50.8 [expr {$load_row0 + 1.0}] $replica_x [expr {$load_row0 + 1.0}]
wire metal2 $replica_x [expr {$load_row0 + 1.0}] $replica_x $track(rep)
trunk_end rep $replica_x

# Small NMOS row
# Gates on top and drains left rise to the channel, sources on vss drop to the load's upper rail.
set nmos_row 24.45
set nmos_row_devices {
    xeni  50.0 {w 0.3 l 0.13}  enb     en      vss
    xpri  53.5 {w 0.15 l 2}    presetb preset  vss
    xpdi  57.5 {w 0.15 l 2}    presetd presetb vss
    xpt1  64.5 {w 0.3 l 0.13}  vctrl   presetd pt
    xpt2  67.0 {w 0.3 l 0.13}  pt      presetd rep
    xoff  70.0 {w 0.3 l 0.13}  vctrl   enb     da
}
foreach {name x size drain gate source} $nmos_row_devices {
    place $name sg13_lv_nmos $x $nmos_row {*}$size topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    lassign [pin $name D] dx dy
    lassign [pin $name G] gx gy
    lassign [pin $name S] sx sy
    rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.45}]
    riser $gate $gx [expr {$gy + 0.3}]
    if {$drain ne "pt"} {
        rect metal1 [expr {$dx - 0.5}] [expr {$dy - 0.15}] [expr {$dx - 0.13}] [expr {$dy + 0.15}]
        riser $drain [expr {$dx - 0.35}] $dy
    }
    switch $source {
        vss {rect metal1 [expr {$sx - 0.13}] $rail_load [expr {$sx + 0.13}] $sy}
        pt {}
        default {
            rect metal1 [expr {$sx + 0.13}] [expr {$sy - 0.15}] [expr {$sx + 0.5}] [expr {$sy + 0.15}]
            riser $source [expr {$sx + 0.35}] $sy
        }
    }
}

# join the preset switch stack
lassign [pin xpt1 S] x1 y1
lassign [pin xpt2 D] x2 y2
rect metal1 $x1 [expr {$y1 - 0.08}] $x2 [expr {$y1 + 0.08}]

# Small PMOS row
# Gates below and drains left fall to the channel, sources on vdd rise to the lower n-well rail.
set pmos_row 37.0
set rail_well_bottom 39.0
set rail_well_top 48.6
set pmos_row_devices {
    xenp  28.0 {w 0.3 l 0.13}  enb     en      vdd
    xprp  31.5 {w 0.15 l 2}    presetb preset  vdd
    xpdp  35.5 {w 0.15 l 2}    presetd presetb vdd
    xpsw  39.0 {w 0.3 l 0.13}  rep     presetb ps
    xps   43.0 {w 1 l 4}       ps      pbias   vdd
}
foreach {name x size drain gate source} $pmos_row_devices {
    place $name sg13_lv_pmos $x $pmos_row {*}$size topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    lassign [pin $name D] dx dy
    lassign [pin $name G] gx gy
    lassign [pin $name S] sx sy
    rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.45}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
    riser $gate $gx [expr {$gy - 0.3}]
    if {$drain ne "ps"} {
        rect metal1 [expr {$dx - 0.5}] [expr {$dy - 0.15}] [expr {$dx - 0.13}] [expr {$dy + 0.15}]
        riser $drain [expr {$dx - 0.35}] $dy
    }
    if {$source eq "vdd"} {
        rect metal1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $rail_well_bottom
    }
}

# Gate current return
# xgi sits left of the small PMOS row, clear of the pair's trunks. Drain and source rise to the lower n-well
# rail, and the gate falls on metal2 to the da track.
place xgi sg13_lv_pmos 24.0 $pmos_row w 0.15 l 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
lassign [pin xgi D] dx dy
lassign [pin xgi G] gx gy
lassign [pin xgi S] sx sy
rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.45}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
riser da $gx [expr {$gy - 0.3}]
rect metal1 [expr {$dx - 0.13}] $dy [expr {$dx + 0.13}] $rail_well_bottom
rect metal1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $rail_well_bottom

# join the preset copy to its switch
lassign [pin xpsw S] x1 y1
lassign [pin xps D] x2 y2
rect metal1 $x1 [expr {$y1 - 0.08}] $x2 [expr {$y1 + 0.15}]

# Input pair and tail
# Two columns of four rows: the pair xin1 and xin2 and the tail units xt1 and xt2 each sit side by side
# between two dummies. The pair's sources and the tail's drains face each other on one trunk, and the other
# terminals fall on metal2 trunks to the channel.
set pair_x 16.0
set tail_x 45.4
set well_row0 41.0
set tail_trunk 27.7
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$well_row0 + 2.0 * $row}]
    set dy [expr {$y + 0.095}]
    set gy [expr {$y - 0.625}]
    set pair_left [expr {$pair_x - 10.19}]
    set pair_right [expr {$pair_x + 10.19}]
    set tail_left [expr {$tail_x - 16.19}]
    set tail_right [expr {$tail_x + 16.19}]
    if {$row == 0 || $row == 3} {
        place xdummy_pair_$row sg13_lv_pmos $pair_x $y w 1 l 20 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
        place xdummy_tail_$row sg13_lv_pmos $tail_x $y w 1 l 32 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
        set rail [expr {$row == 0 ? $rail_well_bottom : $rail_well_top}]
        strap $pair_left 0.1 $dy 2.85
        strap $tail_right -0.1 $dy 62.75
        rect metal1 [expr {$pair_right - 0.1}] [expr {$dy - 0.15}] [expr {$tail_left + 0.1}] [expr {$dy + 0.15}]
        rect metal1 26.85 $dy 27.15 $rail
        foreach x [list [expr {$pair_x + 7.0}] [expr {$tail_x + 8.0}]] {
            via 1 $x $gy
            wire metal2 $x $gy $x $rail
            via 1 $x $rail
        }
    } else {
        set pair_name [expr {$row == 1 ? "xin1" : "xin2"}]
        set tail_name [expr {$row == 1 ? "xt1" : "xt2"}]
        place $pair_name sg13_lv_pmos $pair_x $y w 1 l 20 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
        place $tail_name sg13_lv_pmos $tail_x $y w 1 l 32 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
        strap_via $pair_left 0.1 $dy [expr {$row == 1 ? 4.8 : 4.0}]
        strap_via $pair_right -0.1 $dy $tail_trunk
        strap_via $tail_left 0.1 $dy $tail_trunk
        strap $tail_right -0.1 $dy 62.75
        via 1 [expr {$row == 1 ? $pair_x - 4.0 : $pair_x + 4.0}] $gy
        via 1 $tail_x $gy
    }
}

# pair and tail trunks
set row1_dy [expr {$well_row0 + 2.095}]
set row2_dy [expr {$well_row0 + 4.095}]
wire metal2 $tail_trunk $row1_dy $tail_trunk $row2_dy
wire metal2 4.8 $row1_dy 4.8 $track(da)
trunk_end da 4.8
wire metal2 4.0 $row2_dy 4.0 $track(vctrl)
trunk_end vctrl 4.0
wire metal2 [expr {$pair_x - 4.0}] [expr {$well_row0 + 1.375}] [expr {$pair_x - 4.0}] $track(vsample)
trunk_end vsample [expr {$pair_x - 4.0}]
wire metal2 [expr {$pair_x + 4.0}] [expr {$well_row0 + 3.375}] [expr {$pair_x + 4.0}] $track(vref)
trunk_end vref [expr {$pair_x + 4.0}]
wire metal2 $tail_x [expr {$well_row0 + 3.375}] $tail_x $track(pbias)
trunk_end pbias $tail_x

# n-well rails and bars
ntie 2.85 [expr {$rail_well_bottom - 0.15}] 62.75 [expr {$rail_well_bottom + 0.15}]
ntie 2.85 [expr {$rail_well_top - 0.15}] 62.75 [expr {$rail_well_top + 0.15}]
rect metal1 2.85 $rail_well_bottom 3.15 $rail_well_top
rect metal1 62.45 $rail_well_bottom 62.75 $rail_well_top
rect nwell 2.2 36.3 63.4 49.3

# Loop capacitor
# The top plate takes vctrl from the channel on a metal4 line, and the bottom plate drops to the substrate
# rail below it.
set cap_x 37.0
set cap_y 90.1
set vctrl_x 5.6
place xcl cap_cmim $cap_x $cap_y w 72 l 72
place xcl_top via $vctrl_x 51.2 metalbot metal4 metaltop metal6
rect metal6 [expr {$vctrl_x - 0.82}] 51.2 [expr {$vctrl_x + 0.82}] 55.0
via 3 $vctrl_x $track(vctrl)
wire metal4 $vctrl_x $track(vctrl) $vctrl_x 51.2
dict lappend span vctrl $vctrl_x
place xcl_bottom via 70.0 $rail_cap metalbot metal1 metaltop metal5
rect metal5 69.6 $rail_cap 70.4 54.0

# Channel tracks
# The vsample and vref tracks carry only their port and one trunk, so they are stretched to a legal metal3 area.
foreach net {vsample vref} {
    dict lappend span $net [expr {[lindex [dict get $span $net] 0] - 1.5}]
}
dict for {net xs} $span {
    set xs [lsort -real $xs]
    wire metal3 [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
}

# Ports
label_port vdd 1 metal1 40.0 $rail_well_top
label_port vss 2 metal1 40.0 $rail_bottom
label_port en 3 metal3 [lindex [lsort -real [dict get $span en]] 0] $track(en)
label_port preset 4 metal3 [lindex [lsort -real [dict get $span preset]] 0] $track(preset)
label_port pbias 5 metal3 [lindex [lsort -real [dict get $span pbias]] 0] $track(pbias)
label_port vref 6 metal3 [lindex [lsort -real [dict get $span vref]] 0] $track(vref)
label_port vsample 7 metal3 [lindex [lsort -real [dict get $span vsample]] 0] $track(vsample)
label_port vctrl 8 metal3 [lindex [lsort -real [dict get $span vctrl]] 0] $track(vctrl)

# Write the GDS
select top cell
puts "amplifier: [box width] by [box height] um"
gds write build/layout/amplifier.gds
quit -noprompt
