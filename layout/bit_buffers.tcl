source $env(PRISTA_ROOT)/layout/mos.tcl

# a generated device as Magic reports its box, measured from the kit's
# generator: how far inside the box the ring's via side stops, the outer edge
# of its gate contacts, and the outer edge of its tap
set ring_inside(n) 0.24
set ring_inside(p) 0.29
set gate_inside(n) 0.61
set gate_inside(p) 0.66
set tap_inside(n) 0.13
set margin 0.17
set rail_width 0.44
set wire_width 0.26
set wire_half [expr {$wire_width / 2.0}]

proc bits_of {cell key} {
    set value [size_of [read_sizes $cell] $key]
    set bits [expr {round(log($value) / log(2))}]
    if {$bits < 1 || 2 ** $bits != $value} {fail "size $cell.$key is not a power of two"}
    return $bits
}

# a leaf's port boxes, its two devices, the extent of the devices (box) and
# the box that Magic places it by (frame), which can differ by a grid step
proc leaf_geometry {leaf} {
    load $leaf
    set geometry [dict create]
    foreach port {a y vss vdd} {dict set geometry $port [label_box $port]}
    foreach device {mn mp} {
        if {[catch {bounds_of $device} bounds]} {fail "leaf $leaf has no device $device"}
        dict set geometry $device $bounds
    }
    select top cell
    dict set geometry frame [lmap value [box values] {expr {$value * $::grid}}]
    select clear
    lassign [dict get $geometry mn] n1 n2 n3 n4
    lassign [dict get $geometry mp] p1 p2 p3 p4
    dict set geometry box [list [expr {min($n1, $p1)}] [expr {min($n2, $p2)}] \
        [expr {max($n3, $p3)}] [expr {max($n4, $p4)}]]
    return $geometry
}

# a leaf with its origin at (dx, dy), mirrored left to right when asked;
# returns the transform
proc place_leaf {leaf geometry name mirrored dx dy} {
    lassign [dict get $geometry frame] x1 y1 x2 y2
    set left [expr {$mirrored ? $dx - $x2 : $dx + $x1}]
    set low [expr {$dy + $y1}]
    box values [internal $left] [internal $low] [internal $left] [internal $low]
    getcell $leaf
    identify $name
    if {$mirrored} {sideways}
    select clear
    return [list [expr {$mirrored ? -1 : 1}] $dx $dy]
}

# a rectangle of a leaf in the top cell
proc transformed {transform rect} {
    lassign $transform sign dx dy
    lassign $rect x1 y1 x2 y2
    set xa [expr {$sign * $x1 + $dx}]
    set xb [expr {$sign * $x2 + $dx}]
    return [list [round_grid [expr {min($xa, $xb)}]] [round_grid [expr {$y1 + $dy}]] \
        [round_grid [expr {max($xa, $xb)}]] [round_grid [expr {$y2 + $dy}]]]
}

# the via side of a device's ring, as wide as the vias on it, in the top cell
proc ring_metal {transform geometry port device kind} {
    lassign [dict get $geometry $port] x1 - x2 -
    lassign [dict get $geometry $device] - y1 - y2
    set overhang [expr {($::via_pad_width - ($x2 - $x1)) / 2.0}]
    set inside $::ring_inside($kind)
    return [transformed $transform [list [expr {$x1 - $overhang}] [expr {$y1 + $inside}] \
        [expr {$x2 + $overhang}] [expr {$y2 - $inside}]]]
}

set cell $env(PRISTA_CELL)
set bits [expr {[bits_of main_string segments] + [bits_of interp_string taps]}]
start_cell $cell

# leaves from their own GDS, next to this cell's
foreach leaf {input_inverter inverter} {
    read_leaf [leaf_gds $leaf]
}
set first [leaf_geometry input_inverter]
set second [leaf_geometry inverter]
load $cell
box values 0 0 0 0

# rails over the leaves' top and bottom edges, clear of the other supply's
# ring and of every gate contact
set vdd_low -1e9
set vss_high 1e9
foreach geometry [list $first $second] {
    lassign [dict get $geometry mn] - n_low - n_high
    lassign [dict get $geometry mp] - p_low - p_high
    set vdd_low [expr {max($vdd_low, $n_high - $ring_inside(n), $n_high - $gate_inside(n),
        $p_high - $gate_inside(p))}]
    set vss_high [expr {min($vss_high, $p_low + $ring_inside(p), $p_low + $gate_inside(p),
        $n_low + $gate_inside(n))}]
}
set vdd_low [round_grid [expr {$vdd_low + [rule m1.2]}]]
set vss_high [round_grid [expr {$vss_high - [rule m1.2]}]]
set dy [round_grid [expr {$rail_width - $vss_high}]]
set bottom 0
set top [round_grid [expr {max([lindex [dict get $first box] 3], [lindex [dict get $second box] 3],
    $vdd_low + $rail_width) + $dy}]]
set vss_rail [list 0 $bottom 0 [expr {$vss_high + $dy}]]
set vdd_rail [list 0 [expr {$vdd_low + $dy}] 0 [expr {$vdd_low + $rail_width + $dy}]]

# the lane from the first inverter's output to the second's input runs under
# both leaves' source straps and their ring vias
set strap_y [expr {max([round_grid [centre_y [dict get $first y]]], [round_grid [centre_y [dict get $second y]]])}]
set lane_y [round_grid [expr {$dy - $strap_y - $via_pad_height / 2.0 - $margin - $wire_half}]]

# one bit a pair: the input inverter, then the inverter mirrored so that the
# two pfets share a well
set first_width [expr {[lindex [dict get $first box] 2] - [lindex [dict get $first box] 0]}]
set second_width [expr {[lindex [dict get $second box] 2] - [lindex [dict get $second box] 0]}]
set nfet_gap [round_grid [expr {[rule difftap.3] - 2 * $tap_inside(n)}]]
set left 0
set vss_ties {}
for {set bit 0} {$bit < $bits} {incr bit} {
    set dx [expr {$left - [lindex [dict get $first box] 0]}]
    set one [place_leaf input_inverter $first buf${bit}_0 0 $dx $dy]
    set dx [expr {$left + $first_width + [lindex [dict get $second box] 2]}]
    set two [place_leaf inverter $second buf${bit}_1 1 $dx $dy]
    set left [round_grid [expr {$left + $first_width + $second_width + $nfet_gap}]]

    # input through a via under its gate bar, down to the bottom edge
    set bar [transformed $one [dict get $first a]]
    set input_x [round_grid [expr {[lindex $bar 0] + $bus_width + $margin + $wire_half}]]
    set via_y [expr {[lindex $bar 1] - $via_pad_height / 2.0}]
    strip_via $input_x $via_y
    vertical metal2 $input_x $bottom $via_y $wire_width
    set input_pin($bit) [list [expr {$input_x - $wire_half}] $bottom \
        [expr {$input_x + $wire_half}] [expr {$bottom + $via_pad_height}]]

    # complement from the first output strap up to the top edge and down to the lane
    set complement_x [round_grid [expr {[lindex $bar 2] - $wire_half}]]
    if {$complement_x - $input_x < $wire_width + [rule m2.2]} {
        fail "gate bar of input_inverter too short for two risers"
    }
    vertical metal2 $complement_x [expr {$lane_y - $wire_half}] $top $wire_width
    set complement_pin($bit) [list [expr {$complement_x - $wire_half}] [expr {$top - $via_pad_height}] \
        [expr {$complement_x + $wire_half}] $top]

    # lane to a via on the second gate bar; true phase from its output strap up
    set bar [transformed $two [dict get $second a]]
    set strap [transformed $two [dict get $second y]]
    set true_x [round_grid [centre_x $bar]]
    set bar_y [round_grid [centre_y $bar]]
    if {[lindex $strap 1] - $bar_y - $via_pad_height / 2.0 < [rule m2.2]} {
        fail "inverter output strap too close to its gate bar"
    }
    rect metal2 [expr {$complement_x - $wire_half}] [expr {$lane_y - $wire_half}] \
        [expr {$true_x + $wire_half}] [expr {$lane_y + $wire_half}]
    strip_via $true_x $bar_y
    vertical metal2 $true_x [expr {$lane_y - $wire_half}] $bar_y $wire_width
    vertical metal2 $true_x [lindex $strap 1] $top $wire_width
    set true_pin($bit) [list [expr {$true_x - $wire_half}] [expr {$top - $via_pad_height}] \
        [expr {$true_x + $wire_half}] $top]

    # supplies: the pfet rings up to vdd, the nfet rings down to vss; rings
    # side by side are filled between, over their whole common height, which
    # leaves no notch at their vias
    set from [ring_metal $one $first vdd mp p]
    set to [ring_metal $two $second vdd mp p]
    set low [expr {max([lindex $from 1], [lindex $to 1])}]
    rect metal1 [lindex $from 0] $low [lindex $to 2] [lindex $vdd_rail 1]
    lappend vss_ties [ring_metal $one $first vss mn n] [ring_metal $two $second vss mn n]
}

# vss ties between the pairs, and one at each end of the row
set right [round_grid [expr {$left - $nfet_gap}]]
set ties [list [lindex $vss_ties 0]]
foreach {from to} [lrange $vss_ties 1 end-1] {
    lappend ties [list [lindex $from 0] 0 [lindex $to 2] [expr {min([lindex $from 3], [lindex $to 3])}]]
}
lappend ties [lindex $vss_ties end]
foreach tie $ties {
    rect metal1 [lindex $tie 0] [lindex $vss_rail 3] [lindex $tie 2] [lindex $tie 3]
}
lset vss_rail 2 $right
lset vdd_rail 2 $right
rect metal1 {*}$vss_rail
rect metal1 {*}$vdd_rail

# ports, in the schematic's order
for {set bit 0} {$bit < $bits} {incr bit} {pin d$bit metal2 {*}$input_pin($bit)}
for {set bit 0} {$bit < $bits} {incr bit} {pin dp$bit metal2 {*}$true_pin($bit)}
for {set bit 0} {$bit < $bits} {incr bit} {pin dn$bit metal2 {*}$complement_pin($bit)}
pin vdd metal1 {*}$vdd_rail
pin vss metal1 {*}$vss_rail

finish_cell $cell
