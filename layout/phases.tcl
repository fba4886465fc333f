# Phase generator layout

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

proc via {level x y {height 0.3}} {
    set lower [lindex {x metal1 metal2 metal3 metal4} $level]
    set upper [lindex {x metal2 metal3 metal4 metal5} $level]
    set half [expr {$height / 2.0}]
    rect $lower [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
    rect $upper [expr {$x - 0.15}] [expr {$y - $half}] [expr {$x + 0.15}] [expr {$y + $half}]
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

cellname create phases
load phases
tech unlock *

# Floor plan
# NMOS row at the bottom over the substrate tie, PMOS row at the top under the n-well tie, and a channel of
# horizontal metal3 tracks between them. NMOS terminals rise to their track on metal2, PMOS terminals fall
# to it on metal4, so the two rows never compete for a riser column.
# The gate and drain risers of one device run side by side up to the nearer of their two tracks, which
# couples the stage's output back into its input. sc moves on a few nA until it snaps, and a first cut with
# those risers side by side glitched clk at fast. Each stage therefore has its input and output tracks at
# opposite edges of the channel.
# rb sets the current of every starved PMOS unit, so it takes the top track beside the static en. Next to
# p2 it rose with each p2 edge and cut the pull-up current, which slowed the rise of p2 threefold.
set rail_bottom 0.5
set nmos_y [expr {$rail_bottom + 1.45}]
set track_pitch 0.8
set track_first [expr {$nmos_y + 1.6}]
array set track_index {
    sc 0
    cb 1
    enb 2
    p1 3
    us 4
    iphase 5 q1m3 5
    ts 6 q2m3 6
    e 7
    f 8
    ck 9
    clk 10
    sd 11
    p2 12
    en 13
    rb 14
}
foreach {net index} [array get track_index] {
    set track($net) [expr {$track_first + $track_pitch * $index}]
}
set track_last [expr {$track_first + $track_pitch * 14}]
set pmos_y [expr {$track_last + 1.7}]
set rail_top [expr {$pmos_y + 1.8}]
set span [dict create]

# Risers
# The metal2 and metal3 pads of a PMOS riser are 0.5 um tall to meet their minimum area. Its metal1 pad
# stays 0.3 um tall, since a taller one leaves a notch beside the contact.
proc rise_to {net x y} {
    global track span
    via 1 $x $y
    wire metal2 $x $y $x $track($net)
    via 2 $x $track($net)
    dict lappend span $net $x
}

proc fall_to {net x y} {
    global track span
    via 1 $x $y
    via 2 $x $y 0.5
    via 3 $x $y
    wire metal4 $x $y $x $track($net)
    via 3 $x $track($net)
    dict lappend span $net $x
}

# Contact offset of a device from its centre
proc contact_offset {w l} {
    if {$l >= 3} {
        return 1.72
    } elseif {$l >= 2} {
        return 1.19
    } elseif {$l >= 0.5} {
        return 0.47
    } elseif {$w < 0.2} {
        return 0.285
    }
    return 0.255
}

# Place one row
# Entries are name, w, l, drain, gate and source. A source of rail drops to the row's tie rail, and a source
# of join meets the drain of the next device in metal1. Contacts of neighbours sit 1.3 um apart, and an entry
# named at moves the next device to the x given in its second field.
proc device_row {device entries x y side} {
    global rail_bottom rail_top
    set connect [expr {$side eq "bottom" ? "rise_to" : "fall_to"}]
    set contacts [expr {$side eq "bottom" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set rail [expr {$side eq "bottom" ? $rail_bottom : $rail_top}]
    set previous {}
    set first $x
    foreach {name w l drain gate source} $entries {
        if {$name eq "at"} {
            set x $w
            set previous {}
            continue
        }
        set offset [contact_offset $w $l]
        if {$previous ne ""} {
            set x [expr {$x + $previous + 1.3 + $offset}]
        }
        place $name $device $x $y w $w l $l {*}$contacts viasrc 0 viadrn 0 viagate 0

        lassign [pin $name D] dx dy
        if {$drain ne "join"} {
            rect metal1 [expr {$dx - 0.5}] [expr {$dy - 0.15}] [expr {$dx - 0.13}] [expr {$dy + 0.15}]
            $connect $drain [expr {$dx - 0.35}] $dy
        } else {
            wire metal1 $joined_x $joined_y $dx $dy 0.2
        }

        lassign [pin $name G] gx gy
        if {$side eq "bottom"} {
            rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [expr {$gy + 0.45}]
            $connect $gate $gx [expr {$gy + 0.3}]
        } else {
            rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.45}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
            $connect $gate $gx [expr {$gy - 0.3}]
        }

        lassign [pin $name S] sx sy
        switch $source {
            rail {
                rect metal1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $rail
            }
            join {
                set joined_x $sx
                set joined_y $sy
            }
            default {
                rect metal1 [expr {$sx + 0.13}] [expr {$sy - 0.15}] [expr {$sx + 0.5}] [expr {$sy + 0.15}]
                $connect $source [expr {$sx + 0.35}] $sy
            }
        }
        set previous $offset
    }
    return [list $first [expr {$x + $previous}]]
}

# PMOS row
# Bias diode, the sharpener units, the fast inverters, the hold, snap and detector devices, then each latch
# pull-up: three strings of two units into the stack of minimum devices.
set pmos_row {
    xbp1  0.5  2    rb     rb     join
    xbp2  0.5  2    join   rb     rail
    xts1  0.5  2    ts     rb     rail
    xts2  0.5  2    ts     rb     rail
    xsp   0.15 0.5  sc     ck     ts
    xse   0.15 0.5  sc     en     rail
    xrp   0.15 0.5  sd     sc     rail
    xfc   0.15 0.13 sc     sd     join
    xfd   0.15 0.13 join   ck     rail
    xff   0.15 0.13 sc     f      join
    xfh   0.15 0.13 join   ck     rail
    xdb   0.15 0.13 e      sc     join
    xda   0.15 0.13 join   sd     rail
    xuc   0.5  2    f      rb     rail
}
lappend pmos_row {*}{
    xenp  0.15 0.5  enb    en     rail
    xcbp  0.15 0.5  cb     sd     rail
    xclp  0.3  0.13 clk    cb     rail
}
foreach {phase other clock} {1 p2 clk 2 p1 cb} {
    set strings {}
    for {set i 1} {$i <= 3} {incr i} {
        lappend strings xq${phase}s${i}b 0.5 2 p$phase rb join
        lappend strings xq${phase}s${i}a 0.5 2 join rb q${phase}m3
    }
    set stack [list \
        xq${phase}pb 0.3 0.13 q${phase}m3 $other join \
        xq${phase}pa 0.3 0.13 join $clock join \
        xq${phase}pe 0.3 0.13 join enb rail]
    if {$phase == 1} {
        lappend pmos_row {*}$strings {*}$stack
    } else {
        lappend pmos_row {*}$stack {*}$strings
    }
}
lassign [device_row sg13_lv_pmos $pmos_row 2.0 $pmos_y top] pmos_left pmos_right

# NMOS row
# Bias units, the starved units of the sharpener, the fast inverters, the hold, snap and detector devices
# and the latch pull-downs.
set nmos_row {
    xbn   0.3  2    iphase iphase rail
    xbr1  0.3  2    rb     iphase join
    xbr2  0.3  2    join   iphase rail
    xus1  0.3  2    us     iphase rail
    xus2  0.3  2    us     iphase rail
    xsn   0.15 0.13 sc     ck     us
    xrn   0.15 0.13 sd     sc     rail
    xfa   0.15 0.13 sc     sd     join
    xfb   0.15 0.13 join   ck     rail
    xfe   0.15 0.13 sc     e      join
    xfg   0.15 0.13 join   ck     rail
    xub   0.15 0.13 f      sc     join
    xua   0.15 0.13 join   sd     rail
    xdc   0.3  2    e      iphase rail
}
lappend nmos_row {*}{
    xeni  0.15 0.13 enb    en     rail
    xcbn  0.15 0.13 cb     sd     rail
    xcln  0.15 0.13 clk    cb     rail
}

# Put each phase's pull-downs under the joint of its strings and stack, so that p1 and p2 stay short.
lassign [pin xq1s3a S] strings_end
lassign [pin xq1pb D] stack_start
lappend nmos_row at [expr {($strings_end + $stack_start) / 2.0 - 1.87}] - - - - {*}{
    xq1na 0.15 0.13 p1     clk    rail
    xq1nb 0.15 0.13 p1     p2     rail
    xq1nc 0.15 0.13 p1     enb    rail
}
lassign [pin xq2pe S] stack_end
lassign [pin xq2s1b D] strings_start
lappend nmos_row at [expr {($stack_end + $strings_start) / 2.0 - 1.87}] - - - - {*}{
    xq2na 0.15 0.13 p2     cb     rail
    xq2nb 0.15 0.13 p2     p1     rail
    xq2nc 0.15 0.13 p2     enb    rail
}
lassign [device_row sg13_lv_nmos $nmos_row 2.0 $nmos_y bottom] nmos_left nmos_right

# Ties and n-well
set left [expr {min($nmos_left, $pmos_left) - 1.5}]
ptie $left [expr {$rail_bottom - 0.15}] [expr {$nmos_right + 1.5}] [expr {$rail_bottom + 0.15}]
ntie $left [expr {$rail_top - 0.15}] [expr {$pmos_right + 1.5}] [expr {$rail_top + 0.15}]
rect nwell [expr {$left - 0.6}] [expr {$pmos_y - 1.4}] [expr {$pmos_right + 2.1}] [expr {$rail_top + 0.6}]

# Channel tracks
# Nets that share a track must not overlap, and a short track is stretched to a legal metal3 area.
set used {}
dict for {net xs} $span {
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 1.5)}]
    foreach {other o1 o2 level} $used {
        if {$level == $track($net) && $x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {
            error "tracks of $net and $other overlap"
        }
    }
    lappend used $net $x1 $x2 $track($net)
    rect metal3 $x1 [expr {$track($net) - 0.15}] $x2 [expr {$track($net) + 0.15}]
    set extent($net) [list $x1 $x2]
}

# Ports
# Label the supplies on rail stubs beyond the ties, so that the labels stay on metal1.
foreach {net index y} [list vdd 1 $rail_top vss 2 $rail_bottom] {
    rect metal1 [expr {$left - 1.5}] [expr {$y - 0.15}] $left [expr {$y + 0.15}]
    label_port $net $index metal1 [expr {$left - 1.0}] $y
}
set index 3
foreach net {en iphase ck p1 p2 clk} {
    lassign $extent($net) x1 x2
    label_port $net $index metal3 [expr {($x1 + $x2) / 2.0}] $track($net)
    incr index
}

# Write the GDS
select top cell
puts "phases: [box width] by [box height] um"
gds write build/layout/phases.gds
quit -noprompt
