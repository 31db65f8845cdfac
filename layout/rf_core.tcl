# rf_core layout, drawn with the kit's device generators (run by `make layout` in build/layout)

set pitch 0.51
set drop_width 0.28
set track_pitch 1.8
set gap 3.6

# device cells
proc device {type name params} {
    set full [dict merge [sg13g2::${type}_defaults] $params]
    load $name -force
    sg13g2::${type}_draw $full
    save $name
}

# label positions and outline of a device cell, in microns
proc cell_pins {name} {
    set scale 0.01
    set pins {}
    set file [open $name.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y label]} {
            dict lappend pins $label [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set pins bbox [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $pins
}

# rectangle on one layer, corners in microns
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# narrow enough for two stacks on neighbouring strips, long enough for the minimum area
proc pad {layer x y} {
    rect $layer [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
}

# via stack from metal $low to metal $high; pads on the metals between, none on the ends
set via_layers {via1 via2 via3 via4 via5}
proc stack {x y low high} {
    global via_layers
    for {set level $low} {$level < $high} {incr level} {
        set via [lindex $via_layers [expr {$level - 1}]]
        if {$via eq "via5"} {
            square metal5 $x $y 1.2
            square metal6 $x $y 2.0
            square via5 $x $y 0.9
        } else {
            if {$level > $low} {pad metal$level $x $y}
            if {$level + 1 < $high} {pad metal[expr {$level + 1}] $x $y}
            square $via $x $y 0.2
        }
    }
}

# drops and tracks
set taps {}
proc drop {net x y} {
    global taps drop_metal
    lappend taps [list $net $x $y $drop_metal]
}

proc check_drops {} {
    global taps tracks drop_width
    set spans {}
    foreach tap $taps {
        lassign $tap net x y metal
        lappend spans [list $net$metal $x [expr {min($y, [dict get $tracks $net])}] \
            [expr {max($y, [dict get $tracks $net])}]]
    }
    set collisions {}
    foreach a $spans {
        foreach b $spans {
            lassign $a net_a xa low_a high_a
            lassign $b net_b xb low_b high_b
            if {$net_a eq $net_b || $xa > $xb || [string index $net_a end] ne [string index $net_b end]} continue
            if {abs($xa - $xb) < $drop_width + 0.22 && $low_a < $high_b + 0.5 && $low_b < $high_a + 0.5} {
                lappend collisions "$net_a and $net_b at x = $xa and $xb"
            }
        }
    }
    if {[llength $collisions]} {error "drops collide: [join $collisions {; }]"}
}

# MOS: even diffusion strips to net $even, odd strips to $odd, generator cell centred on (x, y)
proc mos {inst x y w nf even gate odd side} {
    global pitch drop_metal
    set cell dev_[string tolower $inst]
    device sg13_lv_nmos $cell [list w $w l 0.13 nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    place $cell $inst $x $y
    set pins [cell_pins $cell]
    lassign [dict get $pins bbox] left bottom right top
    set gate_y [lindex [lindex [dict get $pins G] 0] 1]
    set bar_y [expr {min(0.5, $w / 2.0 - 0.3)}]

    # strip straps on Metal2
    set bar_left [expr {$x + $left + $pitch - 0.2}]
    set bar_right [expr {$x + $right - $pitch + 0.2}]
    rect metal2 $bar_left [expr {$y + $bar_y - 0.3}] $bar_right [expr {$y + $bar_y + 0.3}]
    rect metal2 $bar_left [expr {$y - $bar_y - 0.3}] $bar_right [expr {$y - $bar_y + 0.3}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set strip_x [expr {$x + ($strip - $nf / 2.0) * $pitch}]
        set strap_y [expr {$strip % 2 == 0 ? $bar_y : -$bar_y}]
        square via1 $strip_x [expr {$y + $strap_y}] 0.2
    }

    # drops, mirrored on the right of the axis
    # the two drops sit at opposite ends of the device, because side by side they add tens of fF of
    # drain-source coupling
    set even_strip [expr {$nf == 1 || $side < 0 ? 0 : $nf}]
    set odd_strip [expr {$nf == 1 || $side < 0 ? $nf - ($nf > 1) : 1}]
    set even_x [expr {$x + ($even_strip - $nf / 2.0) * $pitch}]
    set odd_x [expr {$x + ($odd_strip - $nf / 2.0) * $pitch}]
    stack $even_x [expr {$y + $bar_y}] 2 $drop_metal
    drop $even $even_x [expr {$y + $bar_y}]
    stack $odd_x [expr {$y - $bar_y}] 2 $drop_metal
    drop $odd $odd_x [expr {$y - $bar_y}]

    set gate_x [expr {$x + ($side < 0 ? 0.5 - $nf / 2.0 : $nf / 2.0 - 0.5) * $pitch}]
    set jog_x [expr {$x + ($side < 0 ? $right + 0.8 : $left - 0.8)}]
    # the generator's gate pads are 0.16 um high, under Via1's enclosure and, alone, under Metal1's area
    rect metal1 [expr {$gate_x - 0.15}] [expr {$y + $gate_y - 0.105}] [expr {$gate_x + 0.15}] [expr {$y + $gate_y + 0.105}]
    if {$nf == 1} {
        rect metal1 [expr {$x - 0.3}] [expr {$y + $gate_y - 0.105}] [expr {$x + 0.3}] [expr {$y + $gate_y + 0.105}]
        rect metal1 [expr {$x - 0.3}] [expr {$y - $gate_y - 0.105}] [expr {$x + 0.3}] [expr {$y - $gate_y + 0.105}]
    }
    stack $gate_x [expr {$y + $gate_y}] 1 2
    rect metal2 [expr {$gate_x + $side * 0.15}] [expr {$y + $gate_y - 0.2}] \
        [expr {$jog_x - $side * 0.15}] [expr {$y + $gate_y + 0.2}]
    stack $jog_x [expr {$y + $gate_y}] 2 $drop_metal
    drop $gate $jog_x [expr {$y + $gate_y}]

    ring_tap $x $y $left $right $bottom $side
}

# substrate ring to VSS: the ring's Metal1 is too narrow for Via1, so the via sits on a pad at its corner
proc ring_tap {x y left right bottom side} {
    global drop_metal
    set tap_x [expr {$x + ($side < 0 ? $left - 0.12 : $right + 0.12)}]
    set tap_y [expr {$y + $bottom - 0.12}]
    square metal1 $tap_x $tap_y 0.4
    stack $tap_x $tap_y 1 $drop_metal
    drop VSS $tap_x $tap_y
}

# rppd: R1 on top, R2 at the bottom
proc res {inst x y w l top bottom_net side} {
    global drop_metal
    set cell dev_[string tolower $inst]
    device rppd $cell [list w $w l $l bar 0 vias 0]
    place $cell $inst $x $y
    set pins [cell_pins $cell]
    lassign [dict get $pins bbox] left bottom right top_edge
    set r1_y [lindex [lindex [dict get $pins R1] 0] 1]
    set r2_y [lindex [lindex [dict get $pins R2] 0] 1]

    # the generator's contact pads are too small for Via1 without its own via
    foreach head_y [list $r1_y $r2_y] {
        rect metal1 [expr {$x - 0.2}] [expr {$y + $head_y - 0.15}] [expr {$x + 0.2}] [expr {$y + $head_y + 0.15}]
    }
    stack $x [expr {$y + $r2_y}] 1 $drop_metal
    drop $bottom_net $x [expr {$y + $r2_y}]

    set jog_x [expr {$x + ($side < 0 ? $right + 0.8 : $left - 0.8)}]
    stack $x [expr {$y + $r1_y}] 1 2
    rect metal2 [expr {$x + $side * 0.15}] [expr {$y + $r1_y - 0.2}] \
        [expr {$jog_x - $side * 0.15}] [expr {$y + $r1_y + 0.2}]
    stack $jog_x [expr {$y + $r1_y}] 2 $drop_metal
    drop $top $jog_x [expr {$y + $r1_y}]

    ring_tap $x $y $left $right $bottom $side
}

# cap_cmim: top plate on TopMetal1, bottom plate on Metal5, both led up to Metal3
proc cap {inst x y size top_net bottom_net top_offset bottom_offset} {
    global drop_metal
    set drop_metal 3
    set cell dev_[string tolower $inst]
    device cap_cmim $cell [list w $size l $size]
    place $cell $inst $x $y
    set edge [expr {$size / 2.0}]

    set top_x [expr {$x + $top_offset}]
    rect metal6 [expr {$top_x - 1.0}] [expr {$y + $edge - 3.0}] [expr {$top_x + 1.0}] [expr {$y + $edge + 4.0}]
    stack $top_x [expr {$y + $edge + 3.2}] 3 6
    drop $top_net $top_x [expr {$y + $edge + 3.2}]

    set bottom_x [expr {$x + $bottom_offset}]
    rect metal5 [expr {$bottom_x - 0.5}] [expr {$y + $edge}] [expr {$bottom_x + 0.5}] [expr {$y + $edge + 1.8}]
    stack $bottom_x [expr {$y + $edge + 1.5}] 3 5
    drop $bottom_net $bottom_x [expr {$y + $edge + 1.5}]
}

proc place {cell inst x y} {
    load rf_core
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
}

load rf_core -force

# rows above the channel, pairs placed outward from the axis: {left right kind size left_nets right_nets}
set rows {
    {
        {M2A M2B mos {2.5 32} {SM2 G2 Y} {SM2 G2 Y}}
        {M1A M1B mos {2.5 24} {SM G1 X} {SM G1 X}}
        {RB RB2 res {0.5 38.5 0.5 19.2} {IBN G1} {IBN G2}}
        {MR MR2 mos {2.5 1} {SR IBN IBN} {SR2 IBN IBN}}
        {RS RS2 res {20 2.5 20 2.7} {SM S} {SM2 VSS}}
        {RSR RSR2 res {2 13} {SR VSS} {SR2 VSS}}
    }
    {
        {RL1 RL2 res {10 2.68 10.06 2.51} {VDD OUTN} {VDD OUTP}}
        {RBX RBY res {4 9 4 6.95} {VDD X} {VDD Y}}
        {DL DR res {4 9} {VSS VSS} {VSS VSS}}
        {M4A M4B mos {5 4} {Y G4 OUTP} {Y G4 OUTP}}
        {M3A M3B mos {5 4} {X G3 OUTN} {X G3 OUTN}}
        {MB1 MB2 mos {2 1} {VSS IBCG IBCG} {VSS IBCG VCG}}
        {RCG DC res {2 1} {VDD VCG} {VSS VSS}}
        {RB3 RB4 res {0.5 19.2} {VCG G3} {VCG G4}}
    }
}

proc outline {kind size} {
    global pitch
    if {$kind eq "mos"} {
        lassign $size w nf
        return [list [expr {($nf / 2.0 + 1) * $pitch + 0.2}] [expr {$w / 2.0 + 0.79}]]
    }
    lassign $size w l
    return [list [expr {$w / 2.0 + 0.76}] [expr {$l / 2.0 + 1.19}]]
}

# the upper row drops on Metal5 over the lower row's Metal3 drops
set row_metals {3 5}
set row_offsets {0.0 0.0}
set row_base 2.0
foreach row $rows offset $row_offsets drop_metal $row_metals {
    set reach $offset
    set row_top $row_base
    foreach pair $row {
        lassign $pair left_inst right_inst kind size left_nets right_nets
        set left_size [lrange $size 0 1]
        set right_size [expr {[llength $size] > 2 ? [lrange $size 2 3] : $left_size}]
        set half [expr {max([lindex [outline $kind $left_size] 0], [lindex [outline $kind $right_size] 0])}]
        set x [expr {$reach + $gap / 2.0 + $half}]
        set reach [expr {$x + $half + $gap / 2.0}]
        foreach inst [list $left_inst $right_inst] side {-1 1} nets [list $left_nets $right_nets] \
            one_size [list $left_size $right_size] {
            set height [lindex [outline $kind $one_size] 1]
            set row_top [expr {max($row_top, $row_base + 2 * $height)}]
            if {$kind eq "mos"} {
                mos $inst [expr {$side * $x}] [expr {$row_base + $height}] {*}$one_size {*}$nets $side
            } else {
                res $inst [expr {$side * $x}] [expr {$row_base + $height}] {*}$one_size {*}$nets $side
            }
        }
    }
    set row_base [expr {$row_top + $gap}]
}

# capacitor band below the channel: {inst x size top bottom top_offset bottom_offset}
set track_nets {G1 SM X Y SM2 G2 OUTN OUTP G3 G4 VCG IBCG VSS VDD IBN SR SR2 S RFG}
set channel_bottom [expr {-[llength $track_nets] * $track_pitch - 1.0}]
set band_top [expr {$channel_bottom - 6.0}]
set capacitors {
    {CB -21 36.5 G1 RFG 10 -10}
    {CM 25 44.7 G2 X -12 -4}
    {CC1 -77 48.3 G3 Y 18 12}
    {CC2 77 48.3 G4 X -18 -12}
    {CS -135 57.7 SM S 26 20}
    {CS2 135 57.7 SM2 VSS -26 -20}
    {CP -45 4.5 OUTN VSS 1.1 -1.1}
}
foreach capacitor $capacitors {
    lassign $capacitor inst x size top bottom top_offset bottom_offset
    cap $inst $x [expr {$band_top - $size / 2.0 - 0.6}] $size $top $bottom $top_offset $bottom_offset
}

# channel: one Metal4 track per net, ports run on to the left edge
set port_nets {RFG S OUTP OUTN IBN IBCG VDD VSS}
set left_edge [expr {[tcl::mathfunc::min {*}[lmap tap $taps {lindex $tap 1}]] - 2.0}]
set tracks {}
set index 0
foreach net $track_nets {
    dict set tracks $net [expr {-1.0 - $index * $track_pitch - $track_pitch / 2.0}]
    incr index
}
check_drops

foreach net $track_nets {
    set track_y [dict get $tracks $net]
    set width [expr {$net in {VDD VSS} ? 1.2 : 0.5}]
    set xs {}
    foreach tap $taps {
        lassign $tap tap_net x y metal
        if {$tap_net ne $net} continue
        lappend xs $x
        set overrun [expr {$y > $track_y ? 0.15 : -0.15}]
        rect metal$metal [expr {$x - $drop_width / 2.0}] [expr {$y + $overrun}] \
            [expr {$x + $drop_width / 2.0}] [expr {$track_y - $overrun}]
        square [expr {$metal == 3 ? "via3" : "via4"}] $x $track_y 0.2
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    if {$net in $port_nets} {set low $left_edge}
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    rect metal4 $low [expr {$track_y - $width / 2.0}] $high [expr {$track_y + $width / 2.0}]
}

# ports on their tracks at the left end
set port_index 1
foreach net $port_nets {
    set track_y [dict get $tracks $net]
    set label_x [format %.3fum [expr {$left_edge + 0.5}]]
    box values $label_x [format %.3fum $track_y] $label_x [format %.3fum $track_y]
    label $net c metal4
    port make $port_index
    incr port_index
}

save rf_core
gds write rf_core.gds
quit -noprompt
