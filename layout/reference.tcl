# Beta-multiplier reference layout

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

set nmos_unit {w 1 l 4 viasrc 0 viadrn 0 viagate 0}
set pmos_unit {w 1 l 32 viasrc 0 viadrn 0 viagate 0}

cellname create reference
load reference
tech unlock *

# Timing resistor
# Eight straight segments stacked along the bottom edge, joined end to end in metal1, inside a substrate tie
# ring. The series chain starts and ends at the left, so vref and vss both leave there. The 1.2 um pitch
# keeps the nSD and EXTBlock added to each body in the GDS 0.34 um apart (EXTB.b).
set resistor_top 10.2
set resistor_ring_top 11.3
for {set segment 0} {$segment < 8} {incr segment} {
    place xr$segment rhigh 100 [expr {$resistor_top - 1.2 * $segment}] 90 w 0.5 l 193 bar 0 vias 0 guard 0
}
for {set segment 0} {$segment < 7} {incr segment} {
    set side [expr {$segment % 2 == 0 ? "R1" : "R2"}]
    lassign [pin xr$segment $side] x upper
    lassign [pin xr[expr {$segment + 1}] $side] x lower
    rect metal1 [expr {$x - 0.16}] [expr {$lower - 0.23}] [expr {$x + 0.16}] [expr {$upper + 0.23}]
}
lassign [pin xr0 R2] resistor_top_x resistor_top_y
via 1 $resistor_top_x $resistor_top_y
lassign [pin xr7 R2] x y
rect metal1 2.2 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
ptie 2.2 0.55 2.5 $resistor_ring_top
ptie 197.5 0.55 197.8 $resistor_ring_top
ptie 2.2 0.55 197.8 0.85
ptie 2.2 [expr {$resistor_ring_top - 0.3}] 197.8 $resistor_ring_top

# K = 8 pair
# Three columns of three units with xm1 at the centre and the eight 4 um units of the wide side around it,
# and a 4 um dummy at each column end. Drains leave left, sources right, gates by a trunk down the middle.
# The wide side keeps its 4 um units, because 1 um units would move vref by the narrow-width shift of the
# threshold.
set pair_columns {8 16 24}
set pair_pitch 5.6
set pair_row0 21.4
set pair_rows 5
set pair_top [expr {$pair_row0 + $pair_pitch * ($pair_rows - 1)}]
set pair_rail_bottom [expr {$pair_row0 - 3.0}]
set pair_rail_top [expr {$pair_top + 3.0}]
set wide_unit {w 4 l 4 viasrc 0 viadrn 0 viagate 0}
foreach column $pair_columns {
    for {set row 0} {$row < $pair_rows} {incr row} {
        set y [expr {$pair_row0 + $pair_pitch * $row}]
        if {$row == 0} {
            # bottom dummy, tied to the rail below
            place xdummy_n_$column.$row sg13_lv_nmos $column $y N {*}$wide_unit topc 1 botc 0
            foreach side {-1 1} {
                rect metal1 [expr {$column + $side * 2.06}] $pair_rail_bottom [expr {$column + $side * 2.32}] [expr {$y - 2.0}]
            }
            via 1 $column [expr {$y + 2.125}]
            wire metal2 $column [expr {$y + 2.125}] $column $pair_rail_bottom
            via 1 $column $pair_rail_bottom
        } elseif {$row == $pair_rows - 1} {
            # top dummy, tied to the rail above
            place xdummy_n_$column.$row sg13_lv_nmos $column $y N {*}$wide_unit topc 0 botc 1
            foreach side {-1 1} {
                rect metal1 [expr {$column + $side * 2.06}] [expr {$y + 2.0}] [expr {$column + $side * 2.32}] $pair_rail_top
            }
            via 1 $column [expr {$y - 2.125}]
            wire metal2 $column [expr {$y - 2.125}] $column $pair_rail_top
            via 1 $column $pair_rail_top
        } elseif {$column == 16 && $row == 2} {
            # xm1 at the centre, drain to the gate trunk and source to its own vss trunk
            place xm1 sg13_lv_nmos $column $y N {*}$nmos_unit topc 1 botc 0
            via 1 [expr {$column - 2.19}] [expr {$y - 0.095}]
            wire metal2 [expr {$column - 2.19}] [expr {$y - 0.095}] $column [expr {$y - 0.095}]
            rect metal1 [expr {$column + 2.3}] [expr {$y - 0.245}] [expr {$column + 2.9}] [expr {$y + 0.055}]
            via 1 [expr {$column + 2.75}] [expr {$y - 0.095}]
            wire metal2 [expr {$column + 2.75}] [expr {$y - 0.095}] [expr {$column + 2.75}] $pair_rail_bottom
            via 1 [expr {$column + 2.75}] $pair_rail_bottom
            via 1 $column [expr {$y + 0.625}]
        } else {
            place xm2_$column.$row sg13_lv_nmos $column $y N {*}$wide_unit topc 1 botc 0
            rect metal1 [expr {$column - 3.55}] [expr {$y - 0.245}] [expr {$column - 2.3}] [expr {$y + 0.055}]
            via 1 [expr {$column - 3.4}] [expr {$y - 0.095}]
            rect metal1 [expr {$column + 2.3}] [expr {$y - 0.245}] [expr {$column + 3.55}] [expr {$y + 0.055}]
            via 1 [expr {$column + 3.4}] [expr {$y - 0.095}]
            via 1 $column [expr {$y + 2.125}]
        }
    }
}

# trunks of vc, vn and vref
# The gate trunk reaches down to the channel below the first gate.
set pair_first [expr {$pair_row0 + $pair_pitch - 0.095}]
set pair_last [expr {$pair_top - $pair_pitch - 0.095}]
foreach column $pair_columns {
    wire metal2 [expr {$column - 3.4}] $pair_first [expr {$column - 3.4}] $pair_last
    wire metal2 $column 28.8 $column [expr {$pair_top - $pair_pitch + 2.125}]
    wire metal2 [expr {$column + 3.4}] $pair_first [expr {$column + 3.4}] $pair_last
}
ptie 4.2 [expr {$pair_rail_bottom - 0.15}] 27.8 [expr {$pair_rail_bottom + 0.15}]
ptie 4.2 [expr {$pair_rail_top - 0.15}] 49.5 [expr {$pair_rail_top + 0.15}]

# vref down to the resistor
wire metal2 11.4 $pair_first 11.4 $resistor_top_y
wire metal2 11.4 $resistor_top_y $resistor_top_x $resistor_top_y

# vss from the pair rail to the resistor ring
via 1 6 $pair_rail_bottom
wire metal2 6 [expr {$resistor_ring_top - 0.15}] 6 $pair_rail_top
via 1 6 [expr {$resistor_ring_top - 0.15}]
via 1 6 $pair_rail_top

# Routing channel
# Horizontal metal3 tracks between the lower device row and the long PMOS units. Every terminal rises or
# falls on metal2 to its own track, and nets whose spans do not overlap share a track.
array set track {
    enb 27.2
    vref 28.0 en 28.0 d3 28.0
    vn 28.8
    vc 29.6
    vpg 30.4
    k 31.2 dsrc 31.2 d5 31.2
    sus 32.0 d8 32.0
    rdet 32.8
    rdel 33.6
    rb 34.4
    ready 35.2 iconv 35.2 iphase 35.2
}
set span [dict create]
proc riser {net x y} {
    global track span
    via 1 $x $y
    wire metal2 $x $y $x $track($net)
    via 2 $x $track($net)
    dict lappend span $net $x
}

# pair trunks onto the channel
foreach column $pair_columns {
    via 2 [expr {$column - 3.4}] $track(vc)
    dict lappend span vc [expr {$column - 3.4}]
    via 2 $column $track(vn)
    dict lappend span vn $column
    via 2 [expr {$column + 3.4}] $track(vref)
    dict lappend span vref [expr {$column + 3.4}]
}

# Lower device row
# Gates on top, sources that go to a supply drop to the tie rail below, and every other terminal rises to
# the channel. Drain and source vias sit 0.35 um outside the contact so that three risers fit beside a
# minimum-length gate.
set row_rail 17.0
set lower_row {
    xrn    sg13_lv_nmos 34.0  18.8  {w 1 l 4}       rdet  vn    rail
    xoffn  sg13_lv_nmos 39.0  18.45 {w 0.3 l 0.13}  vn    enb   rail
    xkn    sg13_lv_nmos 41.5  18.4  {w 0.15 l 0.13} k     enb   rail
    xeni   sg13_lv_nmos 44.0  18.45 {w 0.3 l 0.13}  enb   en    rail
    xdn    sg13_lv_nmos 46.5  18.45 {w 0.3 l 0.13}  rdel  rdet  rail
    xri1n  sg13_lv_nmos 49.5  18.35 {w 0.15 l 2}    rb    rdel  rail
    xri2n  sg13_lv_nmos 53.0  18.45 {w 0.3 l 0.13}  ready rb    rail
    xenp   sg13_lv_pmos 60.0  18.55 {w 0.3 l 0.13}  enb   en    rail
    xsue   sg13_lv_pmos 62.5  18.55 {w 0.3 l 0.13}  sus   enb   vpg
    xsu    sg13_lv_pmos 75.0  18.56 {w 0.15 l 20}   vn    k     sus
    xkdet  sg13_lv_pmos 89.0  18.65 {w 0.5 l 4}     k     vpg   rail
    xoffp  sg13_lv_pmos 93.0  18.56 {w 0.15 l 1}    vpg   en    rail
    xrk    sg13_lv_pmos 96.5  18.56 {w 0.15 l 1}    rdet  en    rail
    xds    sg13_lv_pmos 99.5  18.6  {w 0.15 l 0.13} rdel  rdet  dsrc
    xri1p  sg13_lv_pmos 103.0 18.56 {w 0.15 l 2}    rb    rdel  rail
    xri2p  sg13_lv_pmos 106.5 18.55 {w 0.3 l 0.13}  ready rb    rail
    xm4e   sg13_lv_pmos 110.5 22.4  {w 8 l 1}       vc    vc    vpg
    xm5e   sg13_lv_pmos 113.5 22.4  {w 8 l 1}       iconv vc    d5
    xm3e   sg13_lv_pmos 116.5 19.4  {w 2 l 1}       vn    vc    d3
    xm8e   sg13_lv_pmos 119.5 19.4  {w 2 l 1}       iphase vc   d8
}
foreach {name device x y size drain gate source} $lower_row {
    place $name $device $x $y N {*}$size topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    lassign [pin $name D] dx dy
    rect metal1 [expr {$dx - 0.5}] [expr {$dy - 0.15}] [expr {$dx - 0.13}] [expr {$dy + 0.15}]
    riser $drain [expr {$dx - 0.35}] $dy
    lassign [pin $name G] gx gy
    rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.45}]
    riser $gate $gx [expr {$gy + 0.3}]
    lassign [pin $name S] sx sy
    if {$source eq "rail"} {
        rect metal1 [expr {$sx - 0.13}] $row_rail [expr {$sx + 0.13}] $sy
    } else {
        rect metal1 [expr {$sx + 0.13}] [expr {$sy - 0.15}] [expr {$sx + 0.5}] [expr {$sy + 0.15}]
        riser $source [expr {$sx + 0.35}] $sy
    }
}

# lower row tie rails, substrate under the NMOS and n-well under the PMOS
ptie 30.5 [expr {$row_rail - 0.15}] 55.5 [expr {$row_rail + 0.15}]
ntie 57.5 [expr {$row_rail - 0.15}] 194.3 [expr {$row_rail + 0.15}]
via 1 30.7 $row_rail
wire metal2 30.7 $row_rail 30.7 [expr {$resistor_ring_top - 0.15}]
via 1 30.7 [expr {$resistor_ring_top - 0.15}]

# Long PMOS units above the channel
# Gates at the bottom fall to the vpg track, sources rise to the tie rail above. The series pairs of the
# ready detector and delay are joined source to drain in metal1.
set upper_y 40.6
set upper_rail 43.0
set upper_row {
    xrpa 68.0  {-0.35 rdet} 0.0
    xrpb 86.0  {}            -4.0
    xdpa 104.0 {0.35 dsrc}   0.2
    xdpb 122.0 {}            0.0
    xm3a 140.0 {-0.35 d3}    0.0
}
foreach {name x drain gate_offset} $upper_row {
    place $name sg13_lv_pmos $x $upper_y N w 0.5 l 16 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    if {[llength $drain] > 0} {
        lassign $drain offset net
        lassign [pin $name D] dx dy
        set edge [expr {$offset < 0 ? -0.13 : 0.13}]
        rect metal1 [expr {$dx + $edge}] [expr {$dy - 0.15}] [expr {$dx + $offset * 10 / 7.0}] [expr {$dy + 0.15}]
        riser $net [expr {$dx + $offset}] $dy
    }
    lassign [pin $name G] gx gy
    set gx [expr {$gx + $gate_offset}]
    rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.45}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
    riser vpg $gx [expr {$gy - 0.3}]
}
foreach {first second} {xrpa xrpb xdpa xdpb} {
    lassign [pin $first S] sx sy
    lassign [pin $second D] dx dy
    wire metal1 $sx $sy $dx $dy 0.26
}
foreach name {xrpb xdpb xm3a} {
    lassign [pin $name S] sx sy
    rect metal1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $upper_rail
}
ntie 59.0 [expr {$upper_rail - 0.15}] 159.95 [expr {$upper_rail + 0.15}]
via 1 159.8 $upper_rail

# Reference mirror
# One column of 1 um by 32 um units: the R-branch diode xm4 and the iconv copy xm5 interleaved as
# 5 4 4 5 5 4 4 5, the phase unit and the gate-current compensation units around them, and a dummy at each
# end. Drains leave left onto trunks, sources right onto the n-well tie, gates onto trunks over the middle.
set mirror_x 177.0
set mirror_row0 20.0
set mirror_rail_top 59.6
set mirror_order {
    dummy
    xm5g1 xm5g2 xm5g3 xm5g4 xm5g5
    xm5a xm4a xm4b xm5b xm5c xm4c xm4d xm5d
    xm8a
    xm5g6 xm5g7 xm5g8 xm5g9
    dummy
}
array set mirror_trunk [list vdd [expr {$mirror_x - 17.2}] d5 [expr {$mirror_x - 18.0}] \
    vpg [expr {$mirror_x - 18.8}] d8 [expr {$mirror_x - 19.6}]]
set mirror_gate_vpg [expr {$mirror_x - 4.0}]
set mirror_gate_d5 [expr {$mirror_x + 4.0}]
set row 0
foreach name $mirror_order {
    set y [expr {$mirror_row0 + 2.0 * $row}]
    if {$name eq "dummy"} {
        if {$row == 0} {
            place xdummy_p_$row sg13_lv_pmos $mirror_x $y N {*}$pmos_unit topc 1 botc 0
            set rail $row_rail
            set gy [expr {$y + 0.625}]
            set contact_end [expr {$y - 0.5}]
        } else {
            place xdummy_p_$row sg13_lv_pmos $mirror_x $y N {*}$pmos_unit topc 0 botc 1
            set rail $mirror_rail_top
            set gy [expr {$y - 0.625}]
            set contact_end [expr {$y + 0.5}]
        }
        foreach side {-1 1} {
            rect metal1 [expr {$mirror_x + $side * 16.06}] $rail [expr {$mirror_x + $side * 16.32}] $contact_end
        }
        via 1 $mirror_x $gy
        wire metal2 $mirror_x $gy $mirror_x $rail
        via 1 $mirror_x $rail
    } else {
        place $name sg13_lv_pmos $mirror_x $y N {*}$pmos_unit topc 0 botc 1
        switch -glob $name {
            xm4* {set drain vpg; set gate vpg}
            xm5g* {set drain vdd; set gate d5}
            xm5* {set drain d5; set gate vpg}
            xm8* {set drain d8; set gate vpg}
        }
        set dy [expr {$y + 0.095}]
        rect metal1 [expr {$mirror_trunk($drain) - 0.15}] [expr {$dy - 0.15}] [expr {$mirror_x - 16.1}] [expr {$dy + 0.15}]
        via 1 $mirror_trunk($drain) $dy
        rect metal1 [expr {$mirror_x + 16.1}] [expr {$dy - 0.15}] [expr {$mirror_x + 17.1}] [expr {$dy + 0.15}]
        set gx [expr {$gate eq "vpg" ? $mirror_gate_vpg : $mirror_gate_d5}]
        via 1 $gx [expr {$y - 0.625}]
    }
    incr row
}

# mirror trunks and ties
set row6 [expr {$mirror_row0 + 12.0}]
wire metal2 $mirror_trunk(vdd) $row_rail $mirror_trunk(vdd) $mirror_rail_top
via 1 $mirror_trunk(vdd) $row_rail
via 1 $mirror_trunk(vdd) $mirror_rail_top
wire metal2 $mirror_trunk(d5) $track(d5) $mirror_trunk(d5) [expr {$mirror_row0 + 26.095}]
wire metal2 $mirror_trunk(vpg) $track(vpg) $mirror_trunk(vpg) [expr {$mirror_row0 + 24.095}]
wire metal2 $mirror_trunk(d8) $track(d8) $mirror_trunk(d8) [expr {$mirror_row0 + 28.095}]
foreach net {d5 vpg d8} {
    via 2 $mirror_trunk($net) $track($net)
    dict lappend span $net $mirror_trunk($net)
}
wire metal2 $mirror_gate_vpg [expr {$mirror_row0 + 11.375}] $mirror_gate_vpg [expr {$mirror_row0 + 27.375}]
wire metal2 $mirror_gate_d5 [expr {$mirror_row0 + 1.375}] $mirror_gate_d5 [expr {$mirror_row0 + 35.375}]
set vpg_strap [expr {$mirror_row0 + 19.0}]
set d5_strap [expr {$mirror_row0 + 15.0}]
via 2 $mirror_trunk(vpg) $vpg_strap
via 2 $mirror_gate_vpg $vpg_strap
wire metal3 $mirror_trunk(vpg) $vpg_strap $mirror_gate_vpg $vpg_strap
via 2 $mirror_trunk(d5) $d5_strap
via 2 $mirror_gate_d5 $d5_strap
wire metal3 $mirror_trunk(d5) $d5_strap $mirror_gate_d5 $d5_strap
ntie [expr {$mirror_x - 17.35}] [expr {$mirror_rail_top - 0.15}] [expr {$mirror_x + 17.3}] [expr {$mirror_rail_top + 0.15}]
ntie [expr {$mirror_x + 17.0}] $row_rail [expr {$mirror_x + 17.3}] $mirror_rail_top

# n-well over every PMOS
rect nwell 57.0 16.3 194.8 60.3

# Capacitors
# Both sit above the channel beside the pair, with the top plate brought down to the channel by a via
# stack and the bottom plate tied to the pair's upper substrate rail.
foreach {name size x net} {xkc 4 36.0 k xdc 5 45.895 rdel} {
    place $name cap_cmim $x 42.0 N w $size l $size
    place ${name}_top via $x 37.5 N metalbot metal2 metaltop metal6
    rect metal6 [expr {$x - 0.82}] 37.5 [expr {$x + 0.82}] 41.0
    wire metal2 $x 37.5 $x $track($net)
    via 2 $x $track($net)
    dict lappend span $net $x
    rect metal5 [expr {$x - 0.4}] 43.0 [expr {$x + 0.4}] [expr {$pair_rail_top + 0.15}]
    foreach level {4 3 2 1} {
        via $level $x $pair_rail_top
    }
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.15}] [expr {$pair_rail_top - 0.3}] [expr {$x + 0.15}] [expr {$pair_rail_top + 0.3}]
    }
}

# vref capacitor
# The 36 um square sits over the pair, clear of xkc. Its top plate comes down to the corner of the vref trunk
# below the pair, outside the bottom plate, and the bottom plate drops to the vss strap at the pair's upper rail.
set vref_cap_x 14.0
set vref_cap_y 30.0
place xcr cap_cmim $vref_cap_x $vref_cap_y N w 36 l 36
place xcr_top via 11.4 $resistor_top_y N metalbot metal2 metaltop metal6
rect metal6 10.58 $resistor_top_y 12.22 [expr {$vref_cap_y - 16.0}]
foreach level {4 3 2} {
    via $level 6 $pair_rail_top
}
foreach layer {metal3 metal4} {
    rect $layer 5.85 [expr {$pair_rail_top - 0.3}] 6.15 [expr {$pair_rail_top + 0.3}]
}

# Channel tracks
# The iconv and iphase tracks only carry their port, so they are stretched to a legal metal3 area.
foreach net {iconv iphase} {
    dict lappend span $net [expr {[lindex [dict get $span $net] 0] + 1.5}]
}
dict for {net xs} $span {
    set xs [lsort -real $xs]
    wire metal3 [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
}

# Ports
label_port vdd 1 metal1 120.0 $row_rail
label_port vss 2 metal1 16.0 $pair_rail_bottom
label_port en 3 metal3 [lindex [dict get $span en] 0] $track(en)
label_port vref 4 metal3 20.0 $track(vref)
label_port iconv 5 metal3 [lindex [dict get $span iconv] 0] $track(iconv)
label_port vpg 6 metal3 150.0 $track(vpg)
label_port iphase 7 metal3 [lindex [dict get $span iphase] 0] $track(iphase)
label_port ready 8 metal3 [lindex [dict get $span ready] 0] $track(ready)

# Write the GDS
select top cell
puts "reference: [box width] by [box height] um"
gds write build/layout/reference.gds
quit -noprompt
