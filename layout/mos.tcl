source $env(PRISTA_ROOT)/layout/lib.tcl

# geometry of the kit's mos generator at 0.15 um length, measured from its output
set finger_pitch_extra 0.33
set strip_half 0.115
set ring_inset 0.57
set gate_pad_gap(n) 0.16
set gate_pad_gap(p) 0.205
set gate_pad_height 0.23
set gate_pad_half 0.145
# an nfet ring's implant edge and a pfet ring's well edge, from the ring's
# centre, and how far the implant reaches past the tap
set ring_implant 0.21
set ring_well 0.265
set tap_implant 0.125

# gate bus, and the room between an nfet's implant and a pfet's well
set bus_width 0.23
set bus_clearance 0.17
set well_gap 0.6

# a sum of rules and choices, as the decimal on the drawing grid that it
# stands for, so that it compares as that literal would
proc snapped {value} {
    return [expr {[format %.3f [round_grid $value]] * 1.0}]
}

# Magic's via squares need more of the metal below on one axis, via1
# via.5a - via.4a (and as much of metal2) and via2 via2.4a - via2.4.
set via_pad_width $via_side(via1)
set via_pad_height [snapped [expr {$via_side(via1) + 2 * ([rule via.5a] - [rule via.4a])}]]
set via2_pad_length [snapped [expr {$via_side(via2) + 2 * ([rule via2.4a] - [rule via2.4])}]]

# Straps are as wide as a via1. Where two run at plus and minus strap_y, a
# via's pad on one must keep m2.2 from the other, which sets strap_y's floor.
set strap_width $via_side(via1)
set strap_floor [snapped [expr {($via_pad_height / 2.0 + $strap_width / 2.0 + [rule m2.2]) / 2.0}]]

# one device of nf fingers, centred on (x, y); returns its drawn geometry
proc place_mos {name kind device width length fingers x y ring_side} {
    set finger_width [expr {double($width) / $fingers}]
    box values 0 0 0 0
    set ring_vias [list viagl 0 viagr 0]
    if {$ring_side eq "left"} {set ring_vias [list viagl 100 viagr 0]}
    if {$ring_side eq "right"} {set ring_vias [list viagl 0 viagr 100]}
    magic::gencell sky130::$device $name w $finger_width l $length nf $fingers \
        guard 1 full_metal 1 {*}$ring_vias
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[internal $x] - ($x1 + $x2) / 2}]
    set dy [expr {[internal $y] - ($y1 + $y2) / 2}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear

    set pitch [expr {$length + $::finger_pitch_extra}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$x + ($i - $fingers / 2.0) * $pitch}]
    }
    set ring_x [expr {$fingers * $pitch / 2.0 + $::ring_inset}]
    return [dict create kind $kind x $x y $y fingers $fingers pitch $pitch \
        half [expr {$finger_width / 2.0}] strips $strips ring_x $ring_x]
}

# a single finger has its contacts 0.145 um from the gate, closer than the
# fingers of a row, which place_mos assumes
proc single_finger {mos length} {
    if {[dict get $mos fingers] > 1} {return $mos}
    set pitch [expr {$length + 0.29}]
    set x [dict get $mos x]
    dict set mos pitch $pitch
    dict set mos strips [list [expr {$x - $pitch / 2.0}] [expr {$x + $pitch / 2.0}]]
    dict set mos ring_x [expr {$pitch / 2.0 + $::ring_inset}]
    return $mos
}

# gate contacts alternate bottom and top, and a single finger has both; join
# every contact to one vertical bus
proc gate_bus {mos side} {
    dict with mos {}
    set gap $::gate_pad_gap($kind)
    set top_low [expr {$y + $half + $gap}]
    set top_high [expr {$top_low + $::gate_pad_height}]
    set bottom_high [expr {$y - $half - $gap}]
    set bottom_low [expr {$bottom_high - $::gate_pad_height}]
    set outer [expr {[lindex $strips end] - $x + $::strip_half + $::bus_clearance}]
    if {$side eq "right"} {
        set bus_x1 [expr {$x + $outer}]
        set bus_x2 [expr {$bus_x1 + $::bus_width}]
    } else {
        set bus_x2 [expr {$x - $outer}]
        set bus_x1 [expr {$bus_x2 - $::bus_width}]
    }
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$x + ($i - ($fingers - 1) / 2.0) * $pitch}]
    }
    foreach {row low high parity} [list top $top_low $top_high 1 bottom $bottom_low $bottom_high 0] {
        set xs {}
        foreach gate $gates index [lsearch -all $gates *] {
            if {$index % 2 == $parity || $fingers == 1} {lappend xs $gate}
        }
        if {$xs eq ""} continue
        set left [expr {min([tcl::mathfunc::min {*}$xs] - $::gate_pad_half, $bus_x1)}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + $::gate_pad_half, $bus_x2)}]
        rect metal1 $left $low $right $high
    }
    set bus_low $bottom_low
    rect metal1 $bus_x1 $bus_low $bus_x2 $top_high
    return [list $bus_x1 $bus_low $bus_x2 $top_high]
}

# via from a source or drain strip up to a metal2 strap at height strap_y
proc strip_via {x strap_y} {
    set half_width [expr {$::via_pad_width / 2.0}]
    set half_height [expr {$::via_pad_height / 2.0}]
    rect via1 [expr {$x - $half_width}] [expr {$strap_y - $half_height}] \
        [expr {$x + $half_width}] [expr {$strap_y + $half_height}]
}

proc strap {x1 x2 strap_y} {
    set half [expr {$::strap_width / 2.0}]
    set margin [expr {$::via_pad_width / 2.0}]
    rect metal2 [expr {$x1 - $margin}] [expr {$strap_y - $half}] [expr {$x2 + $margin}] [expr {$strap_y + $half}]
    return [list [expr {$x1 - $margin}] [expr {$strap_y - $half}] [expr {$x2 + $margin}] [expr {$strap_y + $half}]]
}

# strips of one parity (0 even, 1 odd) onto a strap
proc strips_to_strap {mos parity strap_y} {
    set xs {}
    foreach strip [dict get $mos strips] index [lsearch -all [dict get $mos strips] *] {
        if {$index % 2 == $parity} {
            strip_via $strip $strap_y
            lappend xs $strip
        }
    }
    return $xs
}

# ring's metal1 side as a landing for a strap, on the ring's via side
proc ring_landing {mos side strap_y} {
    set ring [dict get $mos ring_x]
    set x [dict get $mos x]
    set ring_center [expr {$side eq "left" ? $x - $ring : $x + $ring}]
    strip_via $ring_center $strap_y
    return $ring_center
}

proc ring_pin {name mos side} {
    set ring [dict get $mos ring_x]
    set x [dict get $mos x]
    set y [dict get $mos y]
    set ring_center [expr {$side eq "left" ? $x - $ring : $x + $ring}]
    pin $name metal1 [expr {$ring_center - $::strip_half}] [expr {$y - 0.3}] [expr {$ring_center + $::strip_half}] [expr {$y + 0.3}]
}

# an nfet on the left and a pfet on the right, both centred on y = 0, and the
# height of the two straps that run across both; returns nfet, pfet and strap_y
proc place_pair {sizes} {
    global finger_pitch_extra ring_inset
    set length [size_of $sizes l]
    set nfet [place_mos mn n [dict get $sizes nfet] [size_of $sizes wn] $length [size_of $sizes nfn] 0 0 left]

    # The pfet's column is set from the ring of a row of fingers, which gives
    # a single-finger nfet 0.02 um more room than it needs and keeps the
    # outline of the cell. Its straps and pins follow its true strips and ring.
    set spacing [expr {[dict get $nfet ring_x] + $::ring_implant + $::well_gap + $::ring_well}]
    set nfet [single_finger $nfet $length]
    set pfet_fingers [size_of $sizes nfp]
    set pfet_ring [expr {$pfet_fingers * ($length + $finger_pitch_extra) / 2.0 + $ring_inset}]
    set pfet_x [expr {round(($spacing + $pfet_ring) / 0.01) * 0.01}]
    set pfet [single_finger [place_mos mp p [dict get $sizes pfet] [size_of $sizes wp] $length $pfet_fingers $pfet_x 0 right] $length]

    set strap_y [expr {min([dict get $nfet half], [dict get $pfet half]) / 2.0}]
    if {$strap_y < $::strap_floor} {fail "fingers too narrow for two straps"}
    return [list $nfet $pfet $strap_y]
}

# two rows of an nfet and a pfet, columns as in place_pair: row a at y = 0,
# row b under it. Returns the four devices and the strap heights, inner
# being the side that faces the other row.
proc place_rows {sizes} {
    global finger_pitch_extra ring_inset
    set length [size_of $sizes l]
    set nfet_device [device_of $sizes nfet]
    set pfet_device [device_of $sizes pfet]
    set nfet_width [size_of $sizes wn]
    set pfet_width [size_of $sizes wp]
    set nfet_fingers [fingers_of $sizes nfn]
    set pfet_fingers [fingers_of $sizes nfp]

    set nfet_a [single_finger [place_mos mna n $nfet_device $nfet_width $length $nfet_fingers 0 0 left] $length]
    set spacing [expr {[dict get $nfet_a ring_x] + $::ring_implant + $::well_gap + $::ring_well}]
    set pfet_ring [expr {$pfet_fingers * ($length + $finger_pitch_extra) / 2.0 + $ring_inset}]
    set pfet_x [expr {round(($spacing + $pfet_ring) / 0.01) * 0.01}]
    set pfet_a [single_finger [place_mos mpa p $pfet_device $pfet_width $length $pfet_fingers $pfet_x 0 right] $length]

    # the nfets' bounds are their implants, so their taps keep difftap.3
    # apart, with 0.01 um to spare
    lassign [bounds_of mna] - nfet_low - nfet_high
    lassign [bounds_of mpa] - pfet_low - pfet_high
    set tap_gap [snapped [expr {[rule difftap.3] - 2 * $::tap_implant + 0.01}]]
    set pitch [expr {max($nfet_high - $nfet_low + $tap_gap, $pfet_high - $pfet_low)}]
    set row_b [expr {-ceil($pitch / 0.01) * 0.01}]
    set nfet_b [single_finger [place_mos mnb n $nfet_device $nfet_width $length $nfet_fingers 0 $row_b left] $length]
    set pfet_b [single_finger [place_mos mpb p $pfet_device $pfet_width $length $pfet_fingers $pfet_x $row_b right] $length]

    # one well for both pfets
    lassign [bounds_of mpa] well_x1 well_bottom well_x2
    lassign [bounds_of mpb] - - - well_top
    if {$well_top < $well_bottom} {rect nwell $well_x1 $well_top $well_x2 $well_bottom}

    set strap_y [expr {floor(min([dict get $nfet_a half], [dict get $pfet_a half]) / 2.0 / $::grid) * $::grid}]
    if {$strap_y < $::strap_floor} {fail "fingers too narrow for two straps"}
    return [list $nfet_a $pfet_a $nfet_b $pfet_b \
        [expr {-$strap_y}] $strap_y [expr {$row_b + $strap_y}] [expr {$row_b - $strap_y}]]
}

# vertical metal2 from one strap height to another
proc strap_riser {x y1 y2} {
    set half [expr {$::via_pad_width / 2.0}]
    set reach [expr {$::strap_width / 2.0}]
    set low [expr {min($y1, $y2) - $reach}]
    set high [expr {max($y1, $y2) + $reach}]
    rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    return [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
}

# metal1 between the via sides of two rings of one column, centre to centre
proc join_rings {upper lower side} {
    set ring [dict get $upper ring_x]
    set x [dict get $upper x]
    set ring_center [expr {$side eq "left" ? $x - $ring : $x + $ring}]
    set rail [list [expr {$ring_center - $::strip_half}] [dict get $lower y] [expr {$ring_center + $::strip_half}] [dict get $upper y]]
    rect metal1 {*}$rail
    return $rail
}

# gates of a row joined between the devices, as in the inverter
proc gate_row {nfet pfet} {
    set n_bus [gate_bus $nfet right]
    set p_bus [gate_bus $pfet left]
    set y [dict get $nfet y]
    set half [expr {$::bus_width / 2.0}]
    set bar [list [lindex $n_bus 0] [expr {$y - $half}] [lindex $p_bus 2] [expr {$y + $half}]]
    rect metal1 {*}$bar
    return $bar
}
