set leaves {chiq_preamp chiq_reset chiq_pump chiq_comparator}
set output build/layout
set track_pitch 0.7
set link_pitch 1.6
set clearance 1.0

# drawing helpers
proc grid {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# The kit's via1 pad is 0.36 um wide on metal1, which shorts the stripes of a 0.15 um device,
# so via1 gets its 0.085 um end enclosure along y only. The centre goes on the grid first, because
# a pin half a grid step off would round the cut and its pads apart.
proc via1 {x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via {number x y} {
    set half [dict get {2 0.14 3 0.16} $number]
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] \
        [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
    sky130::via${number}_draw
}

# Magic reads a cell from disk unless it is created first.
proc edit {cell} {
    if {[lsearch [cellname list allcells] $cell] < 0} {cellname create $cell}
    load $cell
}

proc place {cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
}

# device cells from the kit's generators
# Neighbouring guard rings share a side. Cells cut their own contacts, so only the right-hand
# device of a pair, or the upper one of a stacked pair, draws contacts on the shared side.
proc transistor {cell name kind w l nf right {top 1}} {
    edit ${cell}_$name
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [dict create w $w l $l nf $nf grc $right gtc $top]]
    load $cell
}

proc capacitor {cell name size} {
    edit ${cell}_$name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $size l $size]]
    load $cell
}

proc resistor {cell name l} {
    edit ${cell}_$name
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [dict create l $l]]
    load $cell
}

# Finger pitch, guard ring size (between contact centres) and gate contact offset, as the generator
# computes them for one row of fingers with both poly contacts.
proc footprint {kind w l nf} {
    set length [expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}]
    set pitch [expr {$length + 0.29}]
    set gate [expr {[string match nfet* $kind] ? 0.275 : 0.32}]
    return [list $pitch [expr {$nf * $pitch + 1.14}] [expr {$w + 2 * $gate + 1.02}] $gate]
}

# source and drain nets of count fingers, alternating from first
proc stripes {first second count} {
    set result {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend result [expr {$j % 2 ? $second : $first}]
    }
    return $result
}

# width of a row between its outer guard ring contacts
proc span {devices} {
    set x 0
    foreach device $devices {
        set x [expr {$x + [lindex [footprint {*}[lrange $device 1 3] [llength [lindex $device 5]]] 1]}]
    }
    return $x
}

proc unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {lappend result $item}
    }
    return $result
}

# device pins, collected by channel
proc pin {channel net x y} {
    global pins
    via1 $x $y
    lappend pins($channel) [list $net $x $y]
}

# One row of transistors with abutting guard rings. The nmos row stands on its rail, the pmos row hangs
# from it. Sources and drains leave away from the other row, gates towards it.
proc row {cell side devices rail} {
    set x 0
    set height 0
    foreach device $devices {
        lassign $device name kind w l stripes gates
        set nf [llength $gates]
        lassign [footprint $kind $w $l $nf] pitch ring_width ring_height gate
        transistor $cell $name $kind $w $l $nf [expr {$device eq [lindex $devices end]}]
        set height [expr {max($height, $ring_height)}]
        set direction [expr {$side eq "n" ? 1 : -1}]
        set cx [expr {$x + $ring_width / 2.0}]
        set cy [expr {$rail + $direction * $ring_height / 2.0}]
        place ${cell}_$name $cx $cy

        # source and drain stripes
        set channel [expr {$side eq "n" ? "A" : "D"}]
        for {set j 0} {$j <= $nf} {incr j} {
            pin $channel [lindex $stripes $j] [expr {$cx + ($j - $nf / 2.0) * $pitch}] $cy
        }

        # gates
        # The poly contact on the far side is unused, and its metal1 alone is under the minimum area.
        set channel [expr {$side eq "n" ? "B" : "C"}]
        set contact [expr {$cy + $direction * ($w / 2.0 + $gate)}]
        set reach [expr {$contact + $direction * 0.35}]
        set unused [expr {$cy - $direction * ($w / 2.0 + $gate)}]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
            wire metal1 $gx $contact $gx $reach 0.26
            pin $channel [lindex $gates $k] $gx $reach
            wire metal1 [expr {$gx - 0.11}] $unused [expr {$gx + 0.11}] $unused 0.23
        }
        set x [expr {$x + $ring_width}]
    }

    # body rail over the guard rings
    # The pmos rings differ in height, so one nwell spans the row and leaves no notch under a short device.
    if {$side eq "p"} {
        rect nwell -0.265 [expr {$rail - $height - 0.265}] [expr {$x + 0.265}] [expr {$rail + 0.265}]
    }
    box values [grid -0.085] [grid [expr {$rail - 0.085}]] [grid [expr {$x + 0.085}]] [grid [expr {$rail + 0.085}]]
    sky130::mcon_draw horz
    wire metal1 -0.8 $rail 0 $rail 0.23
    pin [expr {$side eq "n" ? "A" : "D"}] [expr {$side eq "n" ? "vss" : "vdd"}] -0.6 $rail
    return $x
}

# Rows of one nmos transistor stacked up from a body rail at base, their left ring line at left, all in
# one orientation with the gate contacts on top. The rows share their ring lines, which carry no metal1
# above the rail, because metal1 there would touch the gate pins below it. A metal2 column joins each
# stripe and each gate through the rows. Returns the ring width, the x positions of the stripes and the
# gates, and the heights of the lowest stripe and gate pins.
proc stack {cell name kind w l nf rows left base} {
    lassign [footprint $kind $w $l $nf] pitch ring_width ring_height gate
    transistor $cell $name $kind $w $l $nf 1 0
    transistor $cell ${name}_top $kind $w $l $nf 1 1
    set cx [expr {$left + $ring_width / 2.0}]
    set stripes {}
    set gates {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend stripes [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        if {$j < $nf} {lappend gates [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]}
    }

    # rows and their pins
    set offset [expr {$w / 2.0 + $gate}]
    for {set row 0} {$row < $rows} {incr row} {
        set cy [expr {$base + ($row + 0.5) * $ring_height}]
        place ${cell}_$name[expr {$row < $rows - 1 ? "" : "_top"}] $cx $cy
        foreach x $stripes {via1 $x $cy}
        foreach x $gates {
            wire metal1 $x [expr {$cy + $offset}] $x [expr {$cy + $offset + 0.35}] 0.26
            via1 $x [expr {$cy + $offset + 0.35}]
            wire metal1 [expr {$x - 0.11}] [expr {$cy - $offset}] [expr {$x + 0.11}] [expr {$cy - $offset}] 0.23
        }
    }

    # columns through the rows
    set low [expr {$base + $ring_height / 2.0}]
    set high [expr {$low + ($rows - 1) * $ring_height}]
    set reach [expr {$offset + 0.35}]
    foreach x $stripes {wire metal2 $x $low $x $high 0.2}
    foreach x $gates {wire metal2 $x [expr {$low + $reach}] $x [expr {$high + $reach}] 0.2}

    # body rail
    box values [grid [expr {$left - 0.085}]] [grid [expr {$base - 0.085}]] \
        [grid [expr {$left + $ring_width + 0.085}]] [grid [expr {$base + 0.085}]]
    sky130::mcon_draw horz
    return [list $ring_width $stripes $gates $low [expr {$low + $reach}]]
}

# Transistors of one leaf in two rows, with four channels of metal3 tracks: A under the nmos row for its
# sources and drains, B and C between the rows for the gates, D over the pmos row. Each net in more
# than one channel is joined by a metal4 column. The nets in near take the tracks next to the rows after
# the supply, in their order. Returns the right edge of the block.
proc block {cell nmos pmos {near {}} {anchors {}}} {
    global pins tracks starts links track_pitch link_pitch clearance
    foreach table {pins tracks starts links} {array unset $table}
    foreach channel {A B C D} {set pins($channel) {}}

    # channel nets
    set nets(A) [lmap device $nmos {lindex $device 4}]
    set nets(B) [lmap device $nmos {lindex $device 5}]
    set nets(C) [lmap device $pmos {lindex $device 5}]
    set nets(D) [lmap device $pmos {lindex $device 4}]
    foreach {channel supply} {A vss B {} C {} D vdd} {
        set present [concat {*}$nets($channel)]
        set first [lmap net $near {if {$net ni $present} continue; set net}]
        set nets($channel) [unique [concat $supply $first $present]]
    }

    # rows and track heights
    set nmos_height 0
    foreach device $nmos {
        set nmos_height [expr {max($nmos_height, [lindex [footprint {*}[lrange $device 1 3] 1] 2])}]
    }
    set pmos_height 0
    foreach device $pmos {
        set pmos_height [expr {max($pmos_height, [lindex [footprint {*}[lrange $device 1 3] 1] 2])}]
    }
    set gate_tracks [expr {[llength $nets(B)] + [llength $nets(C)]}]
    set pmos_rail [expr {$nmos_height + 2 * $clearance + ($gate_tracks - 1) * $track_pitch + $pmos_height}]
    set base(A) [list [expr {-$clearance}] -1]
    set base(B) [list [expr {$nmos_height + $clearance}] 1]
    set base(C) [list [expr {$nmos_height + $clearance + [llength $nets(B)] * $track_pitch}] 1]
    set base(D) [list [expr {$pmos_rail + $clearance}] 1]
    foreach channel {A B C D} {
        lassign $base($channel) start direction
        set k 0
        foreach net $nets($channel) {
            set tracks($net,$channel) [expr {$start + $direction * $k * $track_pitch}]
            incr k
        }
    }
    set width [expr {max([row $cell n $nmos 0], [row $cell p $pmos $pmos_rail])}]

    # joining columns
    # Each column stands at the median of its net's pins, or at the nearest free place beside it.
    # A net in anchors takes the median of its pins in the channel given there.
    # The nets in near go first and keep the places on either side free.
    set taken {}
    foreach net [unique [concat $near $nets(A) $nets(B) $nets(C) $nets(D)]] {
        set heights [lmap key [array names tracks $net,*] {set tracks($key)}]
        if {[llength $heights] < 2} continue
        set channels [expr {[dict exists $anchors $net] ? [dict get $anchors $net] : {A B C D}}]
        set xs [lsort -real [concat {*}[lmap channel $channels {
            lmap pin $pins($channel) {if {[lindex $pin 0] ne $net} continue; lindex $pin 1}
        }]]]
        set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $link_pitch)}]
        foreach offset {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8} {
            if {[expr {$slot + $offset}] ni $taken} break
        }
        lappend taken [incr slot $offset]
        if {$net in $near} {lappend taken [expr {$slot - 1}] [expr {$slot + 1}]}
        set x [expr {$slot * $link_pitch}]
        set links($net) $x
        wire metal4 $x [tcl::mathfunc::min {*}$heights] $x [tcl::mathfunc::max {*}$heights] 0.3
        foreach height $heights {via 3 $x $height}
    }

    # stubs and tracks
    foreach channel {A B C D} {
        foreach net $nets($channel) {
            set y $tracks($net,$channel)
            set xs [lmap pin $pins($channel) {if {[lindex $pin 0] ne $net} continue; lindex $pin 1}]
            if {[info exists links($net)]} {lappend xs $links($net)}
            set starts($net,$channel) [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set end [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            wire metal3 $starts($net,$channel) $y $end $y 0.34
            set width [expr {max($width, $end + 0.17)}]
        }
        foreach pin $pins($channel) {
            lassign $pin net x y
            wire metal2 $x $y $x $tracks($net,$channel) 0.2
            via 2 $x $tracks($net,$channel)
        }
    }
    return $width
}

# Each port is labelled on the left end of its first track, or on metal4 where places gives a point.
proc ports {names {places {}}} {
    global tracks starts
    set index 1
    foreach net $names {
        if {[dict exists $places $net]} {
            lassign [dict get $places $net] x y
            set layer metal4
        } else {
            set key [lindex [lsort [array names tracks $net,*]] 0]
            set x [expr {$starts($key) + 0.15}]
            set y $tracks($key)
            set layer metal3
        }
        box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
        label $net c $layer
        port make $index
        incr index
    }
}

# lowest or highest track of the block
proc extreme {side} {
    global tracks
    return [tcl::mathfunc::$side {*}[lmap key [array names tracks] {set tracks($key)}]]
}

# MIM units in an array at the generator's own spacing. The generator centres a unit on its metal3
# plate, so the capacitor sits 0.73 um left of the unit's origin, with the bottom plate's metal4
# contact strip at its right. Each unit is known by its capacitor centre.
proc array_of_units {cell size x0 y0 columns rows} {
    global units
    array unset units
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 + ($size + 1.86) / 2.0 + $i * ($size + 3.06)}]
            set y [expr {$y0 + ($size + 0.4) / 2.0 + $j * ($size + 1.6)}]
            place ${cell}_unit $x $y
            set units($i,$j) [list [expr {$x - 0.73}] $y]
        }
    }
}

# The metal4 lane between a unit's top plate and its contact strip runs the whole column.
proc lane {i j size} {
    global units
    return [expr {[lindex $units($i,$j) 0] + $size / 2.0 + 0.48}]
}

# A dummy's top plate is tied to a bottom strip, its own or its left neighbour's, so the unit is shorted.
proc tie {i j size {side own}} {
    global units
    lassign $units($i,$j) x y
    set half [expr {$size / 2.0}]
    if {$side eq "own"} {
        rect metal4 [expr {$x + $half - 0.5}] [expr {$y - 0.3}] [expr {$x + $half + 1.4}] [expr {$y + 0.3}]
    } else {
        rect metal4 [expr {$x - $half - 1.9}] [expr {$y - 0.3}] [expr {$x - $half + 0.5}] [expr {$y + 0.3}]
    }
}

# metal3 between the bottom plates of two neighbours joins them
proc join_plates {first second size} {
    global units
    lassign $units($first) x1 y1
    lassign $units($second) x2 y2
    set half [expr {$size / 2.0}]
    if {$y1 == $y2} {
        rect metal3 [expr {$x1 + $half + 1.66}] [expr {$y1 - $half - 0.2}] [expr {$x2 - $half - 0.2}] [expr {$y1 + $half + 0.2}]
    } else {
        rect metal3 [expr {$x1 - $half - 0.2}] [expr {$y1 + $half + 0.2}] [expr {$x1 + $half + 1.66}] [expr {$y2 - $half - 0.2}]
    }
}

# leaves
proc chiq_reset {} {
    edit chiq_reset
    block chiq_reset {
        {xn_rst nfet_01v8 0.84 0.15 {in out} {rst}}
        {xn_pre nfet_01v8 0.42 0.15 {plate vpre} {pre}}
        {xn_fb nfet_01v8 1 0.15 {plate out} {fb}}
    } {
        {xp_rst pfet_01v8_lvt 0.84 0.35 {in out} {rst_b}}
        {xp_pre pfet_01v8_lvt 0.42 0.35 {plate vpre} {pre_b}}
        {xp_fb pfet_01v8_lvt 2 0.35 {plate out} {fb_b}}
    }
    ports {vdd vss in out plate vpre rst rst_b pre pre_b fb fb_b}
}

proc chiq_pump {} {
    global tracks starts links units
    set size 2.82
    edit chiq_pump
    set width [block chiq_pump {
        {xn_ground nfet_01v8 0.42 0.15 {bottom agnd} {q_b}}
        {xn_pump nfet_01v8 0.42 0.15 {bottom vpump} {q}}
    } {
        {xp_ground pfet_01v8_lvt 0.42 0.35 {bottom agnd} {q}}
        {xp_pump pfet_01v8_lvt 0.42 0.35 {bottom vpump} {q_b}}
    }]

    # Cp in the middle of eight dummies
    capacitor chiq_pump unit $size
    set x0 [expr {$width + 2}]
    set y0 [expr {$tracks(vss,A) - 0.5}]
    array_of_units chiq_pump $size $x0 $y0 3 3
    foreach {i j side} {0 0 own 0 1 own 0 2 own 1 0 left 1 2 left 2 0 own 2 1 own 2 2 own} {
        tie $i $j $size $side
    }
    foreach {first second} {0,0 1,0 1,0 2,0 0,2 1,2 1,2 2,2 0,0 0,1 0,1 0,2 2,0 2,1 2,1 2,2} {
        join_plates $first $second $size
    }
    wire metal3 $starts(vss,A) $tracks(vss,A) [expr {$x0 + 0.5}] $tracks(vss,A) 0.34

    # top plate up to the in port, bottom strip down and back to the switches
    lassign $units(1,1) x y
    set lane [lane 1 1 $size]
    set top [expr {$y0 + 3 * ($size + 1.6)}]
    set low [expr {[extreme min] - 1}]
    wire metal4 [expr {$x + $size / 2.0 - 0.5}] [expr {$y + 0.6}] $lane [expr {$y + 0.6}] 0.4
    wire metal4 $lane [expr {$y + 0.6}] $lane $top 0.4
    wire metal4 [expr {$x + $size / 2.0 + 1.4}] [expr {$y - 0.6}] $lane [expr {$y - 0.6}] 0.4
    wire metal4 $lane [expr {$y - 0.6}] $lane $low 0.4
    wire metal4 $links(bottom) $low $lane $low 0.4
    wire metal4 $links(bottom) $low $links(bottom) $tracks(bottom,A) 0.3
    ports {vdd vss in agnd vpump q q_b} [dict create in [list $lane $top]]
}

proc chiq_comparator {} {
    global tracks starts links units
    set size 4.6
    edit chiq_comparator

    # Devices that the schematic lists apart share one cell here: xm_pair holds xm_ref and xm_sense
    # interdigitated as ABBA on a shared tail, xm_mirror holds xm_diode and xm_load on a shared vdd
    # stripe, and xm_tail draws its m=3 as three fingers. The reference switches and the park switch sit at
    # the right end, next to the vr column, so vr stays short.
    set width [block chiq_comparator {
        {xn_drive nfet_01v8 0.84 0.15 {trip vss} {shaped}}
        {xn_shape nfet_01v8 0.42 0.5 {shaped vss} {second}}
        {xm_sink nfet_01v8 2 2 {second vss} {vbn}}
        {xm_hold nfet_01v8 1 4 {hold vss} {vbn}}
        {xn_hold nfet_01v8 0.42 0.15 {first hold} {trip}}
        {xm_tail nfet_01v8 2 2 {tail vss tail vss} {vbn vbn vbn}}
        {xm_pair nfet_01v8 2 1 {mirror tail first tail mirror} {vr sense sense vr}}
        {xn_park nfet_01v8 0.42 0.15 {vpre vr} {rst}}
        {xn_clear nfet_01v8 0.42 0.15 {sense vr} {refclr}}
        {xn_charge nfet_01v8 0.42 0.15 {vr ith} {refchg}}
        {xn_dump nfet_01v8 0.42 0.15 {ith dump} {refchg_b}}
        {xm_dump nfet_01v8 0.42 1 {dump vss} {dump}}
    } {
        {xp_drive pfet_01v8 1.68 0.15 {trip vdd} {shaped}}
        {xp_shape pfet_01v8 0.42 0.5 {shaped vdd} {second}}
        {xm_gain pfet_01v8_lvt 0.42 0.84 {second vdd} {first}}
        {xm_clamp pfet_01v8_lvt 1 1 {mirror first} {mirror}}
        {xm_mirror pfet_01v8_lvt 1 4 {mirror vdd first} {mirror mirror}}
        {xm_ith pfet_01v8_lvt 3.46 18.6 {vdd ith} {vthreshold}}
        {xp_charge pfet_01v8_lvt 0.42 0.35 {ith vr} {refchg_b}}
        {xp_clear pfet_01v8_lvt 0.42 0.35 {vr sense} {refclr_b}}
    } {vr ith sense}]

    # C_r as two units in the middle column of a dummy array, all bottom plates on vss
    # The array stands over the block with the lane of its middle column on the vr column, so vr runs
    # straight up into the top plates. The lane lies 2 size + 3.74 um right of the array's edge.
    capacitor chiq_comparator unit $size
    set x0 [expr {$links(vr) - 2 * $size - 3.74}]
    set y0 [expr {[extreme max] + 1.5}]
    array_of_units chiq_comparator $size $x0 $y0 3 4
    foreach {i j side} {0 0 own 0 1 own 0 2 own 0 3 own 1 0 left 1 3 left 2 0 own 2 1 own 2 2 own 2 3 own} {
        tie $i $j $size $side
    }
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            if {$i < 2} {join_plates $i,$j [expr {$i + 1}],$j $size}
            if {$j < 3} {join_plates $i,$j $i,[expr {$j + 1}] $size}
        }
    }

    # bottom plates down the right side to vss
    set right [expr {$x0 + 3 * ($size + 3.06) - 1.2}]
    set strap [expr {$width + 0.5}]
    wire metal3 $starts(vss,A) $tracks(vss,A) [expr {$strap + 1}] $tracks(vss,A) 0.34
    rect metal3 $strap $tracks(vss,A) [expr {$strap + 1}] [expr {$y0 + 1}]
    rect metal3 [expr {min($strap, $right - 1)}] $y0 [expr {max($strap + 1, $right)}] [expr {$y0 + 1}]

    # top plates down the lane into the vr column
    foreach j {1 2} {
        lassign $units(1,$j) x y
        wire metal4 [expr {$x + $size / 2.0 - 0.5}] $y $links(vr) $y 0.4
    }
    wire metal4 $links(vr) $tracks(vr,D) $links(vr) [lindex $units(1,2) 1] 0.4
    ports {vdd vss sense vbn vthreshold refclr refclr_b refchg refchg_b trip vpre rst}
}

proc chiq_preamp {} {
    global tracks starts links units track_pitch clearance
    set size 4.6
    edit chiq_preamp

    # xm_ncascode, xm_pcascode and xm_input are drawn in fingers. The transmission gates stand at the left
    # end of both rows, so the held nodes' columns stay short. The input device stands at the right end of
    # the pmos row, where in takes the top gate track beside Cf, away from rst and rst_b.
    set nmos [list \
        {xn_sink_sample nfet_01v8 0.42 0.15 {vsink sink_held} {rst}} \
        {xn_pcascode_sample nfet_01v8 0.42 0.15 {vcp pcascode_held} {rst}} \
        {xn_load_sample nfet_01v8 0.42 0.15 {vbp load_held} {rst}} \
        {xm_boost nfet_01v8_lvt 8 2 {ncascode_gate vss} {source}} \
        [list xm_ncascode nfet_01v8 5 2 [stripes source out 16] [lrepeat 16 ncascode_gate]]]
    set pmos [list \
        {xp_sink_sample pfet_01v8_lvt 0.42 0.35 {vsink sink_held} {rst_b}} \
        {xp_pcascode_sample pfet_01v8_lvt 0.42 0.35 {vcp pcascode_held} {rst_b}} \
        {xp_load_sample pfet_01v8_lvt 0.42 0.35 {vbp load_held} {rst_b}} \
        {xm_boost_load pfet_01v8_lvt 4 4 {vdd ncascode_gate} {load_held}} \
        [list xm_pcascode pfet_01v8 10 1 [stripes drain out 10] [lrepeat 10 pcascode_held]] \
        [list xm_input pfet_01v8 10 0.6 [stripes vdd drain 16] [lrepeat 16 in]]]

    # The columns of the sink gate, the sink drain and the nmos cascode gate stand by their pins at a
    # switch or at the booster, clear of the cascode's fingers.
    block chiq_preamp $nmos $pmos {out} {sink_held A source B ncascode_gate A}

    # sink beside the nmos cascode, under the hold capacitors
    # xm_sink draws its m=40 as five rows of eight fingers, one cell in one orientation, so that every unit
    # mirrors the bias reference alike. Its drains fall to the source track and its sources to a
    # degeneration track under it. Its gates fall further, to a track under the channel that the sink
    # gate column reaches, so the degeneration track screens the gates from the drains.
    set rows 5
    set bar [expr {[extreme min] - $track_pitch}]
    set gate_track [expr {$bar - $track_pitch}]
    set left [expr {[span $nmos] + 2}]
    set base [expr {$bar + $clearance}]
    lassign [stack chiq_preamp xm_sink nfet_01v8 1.625 10 8 $rows $left $base] width stripes gates low reach
    set index 0
    foreach x $stripes {
        set y [expr {$index % 2 ? $tracks(source,A) : $bar}]
        wire metal2 $x $low $x $y 0.2
        via 2 $x $y
        incr index
    }
    wire metal3 $starts(source,A) $tracks(source,A) [expr {[lindex $stripes end-1] + 0.3}] $tracks(source,A) 0.34
    foreach x $gates {
        wire metal2 $x $reach $x $gate_track 0.2
        via 2 $x $gate_track
    }
    set column $links(sink_held)
    wire metal3 [expr {$column - 0.3}] $gate_track [expr {[lindex $gates end] + 0.3}] $gate_track 0.34
    via 3 $column $gate_track
    wire metal4 $column $gate_track $column $tracks(sink_held,A) 0.3

    # sink body up the left ring line to the rows' rail
    box values [grid [expr {$left - 0.085}]] [grid [expr {$base - 0.085}]] [grid [expr {$left + 0.085}]] [grid 0.085]
    sky130::mcon_draw vert
    wire metal1 [span $nmos] 0 $left 0 0.23

    # degeneration resistor beside the sink, its guard ring on the sink's rail and its lower end tied to it
    # The generator's ring lines lie 4.63 um above and below the body's centre, and the metal1 strip of
    # each end covers 1.93 to 4.035 um from it.
    resistor chiq_preamp degeneration 3.97
    set x [expr {$left + $width + 1.6}]
    set y [expr {$base + 4.63}]
    place chiq_preamp_degeneration $x $y
    wire metal1 [expr {$left + $width}] $base $x $base 0.23
    box values [grid [expr {$x - 0.5}]] [grid [expr {$base - 0.085}]] [grid [expr {$x + 0.5}]] [grid [expr {$base + 0.085}]]
    sky130::mcon_draw horz
    rect metal1 [expr {$x - 0.125}] $base [expr {$x + 0.125}] [expr {$y - 1.93}]
    set upper [expr {$y + 2.98}]
    via1 $x $upper
    wire metal2 $x $upper $x $bar 0.2
    via 2 $x $bar
    wire metal3 [expr {[lindex $stripes 0] - 0.3}] $bar [expr {$x + 0.3}] $bar 0.34

    # Cf in the middle of eight dummies on vdd, over the gate tracks beside the input device
    # The array keeps the 1.2 um that a MIM bottom plate needs from the tracks drawn on under it.
    capacitor chiq_preamp unit $size
    set x0 [expr {[span $pmos] + 1.5}]
    set y0 [expr {$tracks(in,C) + 1.6}]
    array_of_units chiq_preamp $size $x0 $y0 3 3
    foreach {i j side} {0 0 own 0 1 own 0 2 own 1 0 left 1 2 left 2 0 own 2 1 own 2 2 own} {
        tie $i $j $size $side
    }
    foreach {first second} {0,0 1,0 1,0 2,0 0,2 1,2 1,2 2,2 0,0 0,1 0,1 0,2 2,0 2,1 2,1 2,2} {
        join_plates $first $second $size
    }
    wire metal3 $starts(vdd,D) $tracks(vdd,D) [expr {$x0 + 0.5}] $tracks(vdd,D) 0.34
    rect metal3 $x0 $tracks(vdd,D) [expr {$x0 + 0.5}] [expr {$y0 + 2 * ($size + 1.6) + 0.5}]

    # top plate down the lane to the in track, bottom strip up to the plate port
    lassign $units(1,1) x y
    set lane [lane 1 1 $size]
    set top [expr {$y0 + 3 * ($size + 1.6)}]
    wire metal4 [expr {$x + $size / 2.0 - 0.5}] [expr {$y - 0.6}] $lane [expr {$y - 0.6}] 0.4
    wire metal4 $lane [expr {$y - 0.6}] $lane $tracks(in,C) 0.4
    wire metal3 $starts(in,C) $tracks(in,C) $lane $tracks(in,C) 0.34
    via 3 $lane $tracks(in,C)
    wire metal4 [expr {$x + $size / 2.0 + 1.4}] [expr {$y + 0.6}] $lane [expr {$y + 0.6}] 0.4
    wire metal4 $lane [expr {$y + 0.6}] $lane $top 0.4
    set plate [list $lane $top]

    # hold capacitors right of the array, bottom plates joined to the dummies' vdd
    # Each top plate runs down its lane to its gate track, drawn on under the array.
    set left [expr {$x0 + 3 * ($size + 3.06) - 1.2}]
    set reach [expr {$y0 + $size + 0.4}]
    foreach {name net hold} {load_hold load_held 10 pcascode_hold pcascode_held 56} {
        capacitor chiq_preamp $name $hold
        set x [expr {$left + 1.2 + $hold / 2.0 + 0.93}]
        set y [expr {$y0 + $hold / 2.0 + 0.2}]
        place chiq_preamp_$name $x $y
        rect metal3 $left $y0 [expr {$left + 1.2}] [expr {min($reach, $y0 + $hold + 0.4)}]
        set lane [expr {$x - 0.73 + $hold / 2.0 + 0.48}]
        set low [expr {$y - $hold / 2.0 + 0.6}]
        wire metal4 [expr {$x - 0.73 + $hold / 2.0 - 0.5}] $low $lane $low 0.4
        wire metal4 $lane $low $lane $tracks($net,C) 0.4
        wire metal3 $starts($net,C) $tracks($net,C) $lane $tracks($net,C) 0.34
        via 3 $lane $tracks($net,C)
        set left [expr {$x + $hold / 2.0 + 0.93}]
        set reach [expr {$y0 + $hold + 0.4}]
    }
    ports {vdd vss in out plate vsink vbp vcp rst rst_b} [dict create plate $plate]
}

# Magic goes on after an error in a script and exits with 0, so the error is caught to fail make.
file mkdir $output
if {[catch {
    foreach cell $leaves {
        $cell
        gds write $output/$cell.gds
    }
} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
exit 0
