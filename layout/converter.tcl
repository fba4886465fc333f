# Converter layout

set row_y 4.2
set track_a 1.3
set track_b 1.9
set track_c 2.5
set track_d 3.1
set gate_1 5.1
set gate_2 5.7
set gate_3 6.3
set rail_y 0.4

# Paint a box in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a kit generator with its origin at x y
proc place {name device parameters x y} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$parameters]
    box position 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Place a via stack, one cell for each kind
proc via {x y bottom top {orient default}} {
    global via_cells
    set key $bottom-$top-$orient
    if {![info exists via_cells($key)]} {
        set via_cells($key) [magic::gencell_makecell sg13g2::via metalbot $bottom metaltop $top orient $orient]
    }
    box position 0 0
    getcell $via_cells($key) child 0 0 parent ${x}um ${y}um
}

# Label a port on metal
proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

load converter
box values 0 0 0 0

# Capacitors
# C sits left of the switches, C_H above them, C_H1 and C_H2 at their right end.
# C_H1 stays 7 um above C_H2, because a 2 um gap between their top plates couples h1 into vsample
# by about 1.7 fF, and h1 follows the sawtooth on s through p1.
place xc cap_cmim {w 36.45 l 36.45} 18.825 18.825
place xch cap_cmim {w 19.95 l 19.95} 49.425 27.075
place xch1 cap_cmim {w 28.2 l 28.2} 75.3 36.2
place xch2 cap_cmim {w 14.5 l 14.5} 74.85 7.85

# Bottom plates
# Metal5 bridges join the four bottom plates on vss, and one stack takes them down to the rail.
rect metal5 37.6 30.0 38.9 34.0
rect metal5 59.9 30.0 60.7 34.0
rect metal5 73.0 15.6 75.0 21.6
via 37.6 $rail_y metal1 metal5

# Inverters
# The enable inverter drives enb, and the sink inverter drives the clear return from enb.
set nmos_narrow {w 0.15 l 0.13 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
set nmos_wide {w 0.3 l 0.13 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
set pmos_narrow {w 0.15 l 0.13 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
set pmos_wide {w 0.3 l 0.13 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
place xsnp sg13_lv_pmos $pmos_narrow 38.7 $row_y
place xenp sg13_lv_pmos $pmos_wide 41.0 [expr {$row_y - 0.04}]
place xeni sg13_lv_nmos $nmos_wide 42.6 [expr {$row_y - 0.04}]

# Switch row
# Every device has its gate contact on top and its source and drain pads in one row below,
# so neighbours that share a net are joined by a Metal1 bridge.
set devices {
    xs2b 43.8 vss m2 p2
    xs2a 45.0 m2 c p2
    xcc1 46.2 c cc enb
    xcc2 47.4 cc sink enb
    xsni 48.6 sink vss enb
    xs1b 49.8 c m1 p1
    xs1a 51.0 m1 s p1
    xt1 52.2 s h1 p1
    xt2 53.4 h1 vsample p2
    xcva 54.6 vsample cv enb
    xcvb 55.8 cv h1 enb
    xch11 57.0 h1 ch enb
    xch12 58.2 ch sink enb
    xcs2 59.4 sink cs enb
    xcs1 60.6 cs s enb
}
foreach {name x left right gate} $devices {
    place $name sg13_lv_nmos $nmos_narrow $x $row_y
}

# Source and drain pads
set pad_bottom [expr {$row_y - 0.215}]
set pad_top [expr {$row_y - 0.055}]
proc bridge {x1 x2} {
    global pad_bottom pad_top
    rect metal1 $x1 $pad_bottom $x2 $pad_top
}
bridge 41.125 42.475
bridge 42.725 43.545
foreach {name x left right gate} $devices {
    set next [expr {$x + 1.2}]
    foreach {other ox oleft oright ogate} $devices {
        if {abs($ox - $next) < 0.01 && $oleft eq $right} {
            bridge [expr {$x + 0.255}] [expr {$ox - 0.255}]
        }
    }
}

# Drop a pad to a Metal2 track
proc drop {x track} {
    global pad_bottom
    rect metal1 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$pad_bottom + 0.05}]
    via $x $track metal1 metal2
}

# Drop a pad to the substrate rail
proc drop_rail {x} {
    global pad_bottom rail_y
    rect metal1 [expr {$x - 0.1}] $rail_y [expr {$x + 0.1}] [expr {$pad_bottom + 0.05}]
}

# Raise a gate to a Metal2 track
proc raise {x track} {
    global row_y
    rect metal1 [expr {$x - 0.1}] [expr {$row_y + 0.2}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    via $x $track metal1 metal2
}

# Track nets
# vsample takes the lowest track, next to h1 only, so that neither s nor c couples into the held sample.
drop 45.6 $track_a
drop 49.515 $track_a
drop 54.0 $track_a
drop 52.8 $track_b
drop 56.4 $track_b
drop 51.6 $track_c
drop 60.885 $track_c
drop 38.415 $track_d
drop 48.0 $track_d
drop 58.8 $track_d

# Rail nets
drop_rail 43.135
drop_rail 48.885

# Gates
raise 41.0 $gate_2
raise 42.6 $gate_2
raise 38.7 $gate_1
foreach {name x left right gate} $devices {
    switch $gate {
        enb {raise $x $gate_1}
        p1 {raise $x $gate_2}
        p2 {raise $x $gate_3}
    }
}

# Inverter output to the enb track
rect metal1 41.7 $pad_bottom 41.9 [expr {$gate_1 + 0.1}]
via 41.8 $gate_1 metal1 metal2

# Metal2 tracks
proc track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
track 38.2 49.7 $track_a
track 53.9 64.65 $track_a
rect metal2 64.35 [expr {$track_a - 0.15}] 64.65 [expr {$track_b + 0.15}]
track 64.35 66.4 $track_b
track 52.7 62.9 $track_b
track 51.5 61.0 $track_c
track 38.3 58.9 $track_d
track 38.6 60.7 $gate_1
track 40.9 42.7 $gate_2
track 49.7 52.3 $gate_2
track 43.7 53.5 $gate_3

# Capacitor top plates
# Each net climbs to TopMetal1 in one stack beside its switches.
via 38.6 $track_a metal2 metal6 inverse
rect metal6 36.85 [expr {$track_a - 0.82}] 39.42 2.5
via 58.38 $track_c metal2 metal6 inverse
rect metal6 57.56 $track_c 59.2 17.6
via 62.5 $track_b metal2 metal6 inverse
rect metal6 61.68 $track_b 63.32 22.6
via 66.0 $track_b metal2 metal6 inverse
rect metal6 66.0 [expr {$track_b - 0.82}] 68.2 [expr {$track_b + 0.82}]

# Substrate tie
rect psd 37.93 0.18 61.27 0.62
rect psc 38.0 0.25 61.2 0.55
rect metal1 37.3 0.2 61.2 0.6

# N-well tie
# The well holds both PMOS, with the tie between them.
rect nwell 37.9 [expr {$row_y - 1.05}] 41.715 [expr {$row_y + 0.95}]
rect nsd 39.63 [expr {$row_y - 0.57}] 40.07 [expr {$row_y + 0.57}]
rect nsc 39.7 [expr {$row_y - 0.5}] 40.0 [expr {$row_y + 0.5}]
rect metal1 38.9 $pad_bottom 40.875 $pad_top

# Ports
pin vdd metal1 39.85 $row_y 1
pin vss metal1 45.0 $rail_y 2
pin en metal2 41.8 $gate_2 3
pin s metal2 55.0 $track_c 4
pin p1 metal2 51.0 $gate_2 5
pin p2 metal2 48.0 $gate_3 6
pin vsample metal2 60.0 $track_a 7

gds write build/layout/converter.gds
quit -noprompt
