# Converter layout

set row_y 3.0
set track_a 1.3
set track_b 1.9
set gate_1 3.9
set gate_2 4.5
set gate_3 5.1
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
# C sits left of the switches, C_H and C_H1 above them, C_H2 at their right end.
place xc cap_cmim {w 36.45 l 36.45} 18.825 18.825
place xch cap_cmim {w 19.95 l 19.95} 49.425 27.075
place xch1 cap_cmim {w 19.95 l 19.95} 71.175 27.075
place xch2 cap_cmim {w 9.5 l 9.5} 72.35 5.35

# Bottom plates
# Metal5 bridges join the four bottom plates on vss, and one stack takes them down to the rail.
rect metal5 37.6 30.0 38.9 34.0
rect metal5 59.9 30.0 60.7 34.0
rect metal5 73.0 10.6 75.0 16.6
via 37.6 $rail_y metal1 metal5

# Enable inverter
set nmos_narrow {w 0.15 l 0.13 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
set nmos_wide {w 0.3 l 0.13 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
set pmos_wide {w 0.3 l 0.13 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0}
place xenp sg13_lv_pmos $pmos_wide 41.0 [expr {$row_y - 0.04}]
place xeni sg13_lv_nmos $nmos_wide 42.6 [expr {$row_y - 0.04}]

# Switch row
# Every device has its gate contact on top and its source and drain pads in one row below,
# so neighbours that share a net are joined by a Metal1 bridge.
set devices {
    xcc1 43.8 vss c enb
    xs1 45.0 c s p1
    xcs1 46.2 s cs enb
    xcs2 47.4 cs vss enb
    xs2 48.6 vss c p2
    xt1 49.8 s h1 p1
    xch11 51.0 h1 ch enb
    xch12 52.2 ch vss enb
    xcvb 53.4 h1 cv enb
    xcva 54.6 cv vsample enb
    xt2 55.8 vsample h1 p2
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
bridge 44.055 44.745
bridge 45.255 45.945
bridge 46.455 47.145
bridge 47.655 48.345
bridge 50.055 50.745
bridge 51.255 51.945
bridge 53.655 54.345
bridge 54.855 55.545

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
drop 44.4 $track_a
drop 48.885 $track_a
drop 45.6 $track_b
drop 49.515 $track_b
drop 50.4 $track_a
drop 53.115 $track_a
drop 56.085 $track_a
drop 55.2 $track_b

# Rail nets
drop_rail 43.135
drop_rail 48.0
drop_rail 52.485

# Gates
raise 41.0 $gate_2
raise 42.6 $gate_2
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
track 38.2 49.0 $track_a
track 50.3 62.9 $track_a
track 45.5 49.62 $track_b
track 55.1 66.4 $track_b
track 41.7 54.7 $gate_1
track 40.9 42.7 $gate_2
track 44.9 49.9 $gate_2
track 48.5 55.9 $gate_3

# Capacitor top plates
# Each net climbs to TopMetal1 in one stack beside its switches.
via 38.6 $track_a metal2 metal6 inverse
rect metal6 36.85 [expr {$track_a - 0.82}] 39.42 2.5
via 47.5 $track_b metal2 metal6 inverse
rect metal6 46.68 $track_b 48.32 17.6
via 62.5 $track_a metal2 metal6 inverse
rect metal6 61.68 $track_a 63.32 17.6
via 66.0 $track_b metal2 metal6 inverse
rect metal6 66.0 [expr {$track_b - 0.82}] 68.2 [expr {$track_b + 0.82}]

# Substrate tie
rect psd 37.93 0.18 56.57 0.62
rect psc 38.0 0.25 56.5 0.55
rect metal1 37.3 0.2 56.5 0.6

# N-well tie
rect nwell 39.1 1.95 41.715 3.95
rect nsd 39.63 2.43 40.07 3.57
rect nsc 39.7 2.5 40.0 3.5
rect metal1 39.7 $pad_bottom 40.875 $pad_top

# Ports
pin vdd metal1 39.85 3.0 1
pin vss metal1 45.0 $rail_y 2
pin en metal2 41.8 $gate_2 3
pin s metal2 46.0 $track_b 4
pin p1 metal2 46.0 $gate_2 5
pin p2 metal2 50.0 $gate_3 6
pin vsample metal2 58.0 $track_b 7

gds write build/layout/converter.gds
quit -noprompt
