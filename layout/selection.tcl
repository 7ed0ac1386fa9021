source $env(PRISTA_ROOT)/layout/mos.tcl

set cell $env(PRISTA_CELL)
set radix [fingers_of [read_sizes select_tree] radix]
set segments [fingers_of [read_sizes main_string] segments]
if {$radix != 16 || $segments != 16} {
    fail "no layout for a $radix:1 selection of $segments segments"
}

# leaf cells, from the folder the selection is written to
set folder [file dirname $env(PRISTA_GDS)]
snap internal
gds readonly true
foreach leaf {tgate nand2 nor2} {
    if {![file exists $folder/$leaf.gds]} {fail "no $folder/$leaf.gds"}
    read_leaf $folder/$leaf.gds
}

proc microns {values} {
    return [lmap value $values {expr {$value * $::grid}}]
}

# label rectangles of a leaf cell, by port name
proc leaf_pins {leaf} {
    load $leaf
    select top cell
    set bounds [box values]
    select clear
    box values {*}$bounds
    select area label
    set pins {}
    foreach name [setlabel text] rectangle [setlabel box] {
        dict set pins $name [microns $rectangle]
    }
    select clear
    return $pins
}

proc leaf_bounds {leaf {instance ""}} {
    load $leaf
    if {$instance eq ""} {select top cell} else {select cell $instance}
    set bounds [microns [box values]]
    select clear
    return $bounds
}

set pins(tgate) [leaf_pins tgate]
set pins(nand2) [leaf_pins nand2]
set pins(nor2) [leaf_pins nor2]
set tgate_bounds [leaf_bounds tgate]
set tgate_well [leaf_bounds tgate mp]
foreach leaf {nand2 nor2} {
    set bounds($leaf) [leaf_bounds $leaf]
    set well($leaf,top) [leaf_bounds $leaf mpa]
    set well($leaf,bottom) [leaf_bounds $leaf mpb]
    if {[lindex $well($leaf,top) 3] != [lindex $bounds($leaf) 3] || [lindex $well($leaf,bottom) 1] != [lindex $bounds($leaf) 1]} {
        fail "$leaf: its pfets do not reach its top and bottom edges"
    }
}

start_cell $cell

proc pin_of {leaf name} {
    return [dict get $::pins($leaf) $name]
}

proc place_origin {leaf x y} {
    box values 0 0 0 0
    getcell $leaf child 0 0 parent [internal $x] [internal $y]
}

proc patch {layer x y width height} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# vias from metal level low to level high at one point. The metal2 pad
# holds via1's and via2's longer sides, and the metal3 and metal4 pads
# meet m3.6 and m4.4a's 0.24 um2.
set stack_pad_width 0.44
set stack_pad_height 0.60
proc stack {x y low high} {
    global via_side via_pad_width via_pad_height via2_pad_length stack_pad_width stack_pad_height
    if {$low <= 2 && $high >= 2} {patch metal2 $x $y $via2_pad_length $via_pad_height}
    if {$low <= 3 && $high >= 3} {patch metal3 $x $y $stack_pad_width $stack_pad_height}
    if {$high >= 4} {patch metal4 $x $y $stack_pad_width $stack_pad_height}
    if {$low <= 1 && $high >= 2} {patch via1 $x $y $via_pad_width $via_pad_height}
    if {$low <= 2 && $high >= 3} {patch via2 $x $y $via_side(via2) $via_side(via2)}
    if {$low <= 3 && $high >= 4} {patch via3 $x $y $via_side(via3) $via_side(via3)}
}

# a via on a horizontal metal1 bar, up to a metal3 stub
set bar_pad_length 0.40
proc bar_stack {x y} {
    global via_side via_pad_width via_pad_height bar_pad_length
    patch metal2 $x $y $bar_pad_length $via_side(via2)
    patch via1 $x $y $via_pad_height $via_pad_width
    patch via2 $x $y $via_side(via2) $via_side(via2)
}

proc port_pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    puts [format "selection: pin %s %s %.3f %.3f %.3f %.3f" $name $layer $x1 $y1 $x2 $y2]
}

# rows
# Row k holds gate k of the lower tree, gate k of the upper tree and the
# decoder's gates of line k, each decoder gate with the middle of its output
# riser on the row. The pitch is the least that keeps the gates of every
# column apart: nor2 over nor2, nand2 over nand2 and, in the predecoder,
# nand2 over nor2. Tgates of one column may abut, because their wells are
# filled and their rings are of one net.
foreach leaf {nand2 nor2} {
    set decoder_raise($leaf) [expr {-[centre_y [pin_of $leaf y]]}]
    lassign $bounds($leaf) - y1 - y2
    set reach($leaf) [list [expr {$decoder_raise($leaf) + $y1}] [expr {$decoder_raise($leaf) + $y2}]]
}
lassign $tgate_bounds tgate_x1 tgate_y1 tgate_x2 tgate_y2
set row_pitch [expr {$tgate_y2 - $tgate_y1}]
foreach {lower upper} {nor2 nor2 nand2 nand2 nor2 nand2} {
    set row_pitch [expr {max($row_pitch, [lindex $reach($lower) 1] - [lindex $reach($upper) 0])}]
}
set row_pitch [expr {ceil($row_pitch / $grid - 1e-6) * $grid}]

# The select lines run on metal4 at select_offset above and below the row
# centre: on the lower gate they land on the gate buses clear of the metal2
# straps, and the upper column is raised by the same amount so that its nfet
# bus is tapped at its centre, between the straps.
set select_offset 1.1
set select_width 0.4
# metal4 lines and metal3 stubs run half a stack pad's width past their vias
set pad_reach [expr {$stack_pad_width / 2.0}]
set upper_raise $select_offset
set south_rail 1.0
set row0 [expr {$south_rail + 4.7}]
for {set k 0} {$k < 16} {incr k} {
    lappend row_y [expr {$row0 + $k * $row_pitch}]
}
set top_row [lindex $row_y end]
set tap16_y [expr {$top_row + $tgate_y2 + 1.0}]
set north_rail_low [expr {$top_row + $upper_raise + $tgate_y2 + 0.2}]
set north_rail_high [expr {$north_rail_low + 1.0}]

# columns
set west_edge 0.0
set bus_width 2.5
set jog_width 0.5
set bus_gap 0.4
set line_pitch 0.7
set line_width 0.3
set lower_x [expr {1.0 - $tgate_x1}]
set bottom_x1 [expr {$lower_x + $tgate_x2 + 0.3}]
set bottom_x2 [expr {$bottom_x1 + $bus_width}]
set jog_x [expr {$bottom_x2 + $bus_gap + $jog_width / 2.0}]
set top_x1 [expr {$jog_x + $jog_width / 2.0 + $bus_gap}]
set top_x2 [expr {$top_x1 + $bus_width}]
set upper_x [expr {$top_x2 + 0.3 - $tgate_x1}]
lassign $bounds(nor2) nor2_x1 - nor2_x2
lassign $bounds(nand2) nand2_x1 - nand2_x2
set on_x [expr {$upper_x + $tgate_x2 + 2.2 - $nor2_x1}]
set channel_x [expr {$on_x + $nor2_x2 + 0.8}]
set off_x [expr {$channel_x + 15 * $line_pitch + 0.8 - $nand2_x1}]
set predecoder_x [expr {$off_x + $nand2_x2 + 1.2 - $nand2_x1}]
set input_x [expr {$predecoder_x + $nand2_x2 + 0.8}]
set east_edge [expr {$input_x + 7 * $line_pitch + 0.6}]

# predecoder, one gate a row: group g decodes bits 2g and 2g+1 into on
# lines p (nor2 of the true or false bits) and off lines pb (nand2)
set predecoder_gates {}
foreach {kind leaf} {on nor2 off nand2} {
    foreach group {0 1} {
        for {set j 0} {$j < 4} {incr j} {
            set low [expr {2 * $group}]
            set high [expr {$low + 1}]
            if {$kind eq "on"} {
                set a [expr {$j & 1 ? "dn$low" : "dp$low"}]
                set b [expr {$j & 2 ? "dn$high" : "dp$high"}]
                set out p${group}_$j
            } else {
                set a [expr {$j & 1 ? "dp$low" : "dn$low"}]
                set b [expr {$j & 2 ? "dp$high" : "dn$high"}]
                set out pb${group}_$j
            }
            lappend predecoder_gates [list $leaf $a $b $out]
        }
    }
}

# channel lines, west to east
set channel_nets {}
foreach prefix {pb0 pb1 p0 p1} {
    for {set j 0} {$j < 4} {incr j} {lappend channel_nets ${prefix}_$j}
}
set input_nets {dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3}
foreach net $channel_nets index [lsearch -all $channel_nets *] {
    set line_x($net) [expr {$channel_x + $index * $line_pitch}]
}
foreach net $input_nets index [lsearch -all $input_nets *] {
    set line_x($net) [expr {$input_x + $index * $line_pitch}]
}

# gates
set decoder_columns [list $on_x [lrepeat 16 nor2] $off_x [lrepeat 16 nand2] \
    $predecoder_x [lmap gate $predecoder_gates {lindex $gate 0}]]
foreach y $row_y k [lsearch -all $row_y *] {
    place_origin tgate $lower_x $y
    place_origin tgate $upper_x [expr {$y + $upper_raise}]
    foreach {x leaves} $decoder_columns {
        set leaf [lindex $leaves $k]
        place_origin $leaf $x [expr {$y + $decoder_raise($leaf)}]
    }
}

# one well for the pfets of each column
proc fill_well {x1 y1 x2 y2} {
    if {$y2 > $y1 && $x2 > $x1} {rect nwell $x1 $y1 $x2 $y2}
}
lassign $tgate_well well_x1 well_y1 well_x2 well_y2
foreach x [list $lower_x $upper_x] raise [list 0 $upper_raise] {
    foreach y [lrange $row_y 0 end-1] {
        fill_well [expr {$x + $well_x1}] [expr {$y + $raise + $well_y2}] \
            [expr {$x + $well_x2}] [expr {$y + $raise + $row_pitch + $well_y1}]
    }
}
foreach {x leaves} $decoder_columns {
    for {set k 0} {$k < 15} {incr k} {
        set lower [lindex $leaves $k]
        set upper [lindex $leaves [expr {$k + 1}]]
        lassign $well($lower,top) x1 - x2 well_top
        lassign $well($upper,bottom) x3 well_bottom x4
        fill_well [expr {$x + max($x1, $x3)}] [expr {[lindex $row_y $k] + $decoder_raise($lower) + $well_top}] \
            [expr {$x + min($x2, $x4)}] [expr {[lindex $row_y [expr {$k + 1}]] + $decoder_raise($upper) + $well_bottom}]
    }
}

# supplies
# vss runs down to a rail along the south edge and vdd up to one along the
# north edge. Between two rows a join runs along each gate's rail from the
# middle of its ring's side to a band that reaches 0.5 um into both gates.
# Only the vdd rails of a nor2 and a nand2 stand apart, and there the band
# crosses the pfets' edges, whose gate pads stay 0.66 um inside them, so it
# touches only their rings.
rect metal1 $west_edge 0 $east_edge $south_rail
rect metal1 $west_edge $north_rail_low $east_edge $north_rail_high
foreach x [list $lower_x $upper_x] raise [list 0 $upper_raise] {
    lassign [pin_of tgate vss] x1 - x2
    rect metal1 [expr {$x + $x1}] [expr {$south_rail / 2.0}] [expr {$x + $x2}] [expr {$top_row + $raise}]
    lassign [pin_of tgate vdd] x1 - x2
    rect metal1 [expr {$x + $x1}] [expr {$row0 + $raise}] [expr {$x + $x2}] $north_rail_low
}
foreach {x leaves} $decoder_columns {
    lassign [pin_of [lindex $leaves 0] vss] x1 - x2
    rect metal1 [expr {$x + $x1}] [expr {$south_rail / 2.0}] [expr {$x + $x2}] $row0
    lassign [pin_of [lindex $leaves end] vdd] x1 - x2
    rect metal1 [expr {$x + $x1}] $top_row [expr {$x + $x2}] $north_rail_low
    for {set k 0} {$k < 15} {incr k} {
        set lower [lindex $leaves $k]
        set upper [lindex $leaves [expr {$k + 1}]]
        set lower_edge [expr {[lindex $row_y $k] + [lindex $reach($lower) 1]}]
        set upper_edge [expr {[lindex $row_y [expr {$k + 1}]] + [lindex $reach($upper) 0]}]
        set band_low [expr {$lower_edge - 0.5}]
        set band_high [expr {$upper_edge + 0.5}]
        foreach net {vss vdd} {
            lassign [pin_of $lower $net] x1 - x2 y2
            lassign [pin_of $upper $net] x3 y3 x4
            rect metal1 [expr {$x + $x1}] [expr {[lindex $row_y $k] + $decoder_raise($lower) + $y2}] \
                [expr {$x + $x2}] $band_high
            rect metal1 [expr {$x + $x3}] $band_low \
                [expr {$x + $x4}] [expr {[lindex $row_y [expr {$k + 1}]] + $decoder_raise($upper) + $y3}]
            rect metal1 [expr {$x + min($x1, $x3)}] $band_low [expr {$x + max($x2, $x4)}] $band_high
        }
    }
}

# taps
# Each tap enters on the west edge on metal2 along its lower gate's a strap;
# a metal3 jog between the columns takes it down to the a strap of the upper
# gate one row below, which the raise of the upper column keeps clear of the
# next tap's jog.
set tap_width 0.4
lassign [pin_of tgate a] a_x1 a_y1 a_x2 a_y2
lassign [pin_of tgate b] b_x1 b_y1 b_x2 b_y2
set a_y [expr {($a_y1 + $a_y2) / 2.0}]
set b_y [expr {($b_y1 + $b_y2) / 2.0}]
for {set k 0} {$k <= 16} {incr k} {
    if {$k < 16} {
        set y [expr {[lindex $row_y $k] + $a_y}]
        horizontal metal2 $west_edge [expr {$lower_x + $a_x1 + 0.3}] $y $tap_width
    } else {
        set y $tap16_y
        horizontal metal2 $west_edge [expr {$jog_x + $jog_width / 2.0}] $y $tap_width
    }
    set tap_y($k) $y
    if {$k == 0} continue
    if {$k < 16} {
        horizontal metal2 [expr {$lower_x + $a_x2 - 0.3}] [expr {$jog_x + $jog_width / 2.0}] $y $tap_width
    }
    set upper_y [expr {[lindex $row_y [expr {$k - 1}]] + $upper_raise + $a_y}]
    horizontal metal2 [expr {$jog_x - $jog_width / 2.0}] [expr {$upper_x + $a_x1 + 0.3}] $upper_y $tap_width
    vertical metal3 $jog_x [expr {$upper_y - 0.3}] [expr {$y + 0.3}] $jog_width
    patch via2 $jog_x $y $via_side(via2) $via_side(via2)
    patch via2 $jog_x $upper_y $via_side(via2) $via_side(via2)
}

# bottom and top buses
set via_half [expr {$via_side(via2) / 2.0}]
set bus_top [expr {$top_row + $upper_raise + $b_y + 0.35}]
rect metal3 $bottom_x1 0 $bottom_x2 [expr {$top_row + $b_y + 0.35}]
rect metal3 $top_x1 0 $top_x2 $bus_top
foreach y $row_y {
    set y_lower [expr {$y + $b_y}]
    horizontal metal2 [expr {$lower_x + $b_x2 - 0.3}] [expr {$bottom_x2 - 0.05}] $y_lower $tap_width
    rect via2 [expr {$bottom_x1 + 0.1}] [expr {$y_lower - $via_half}] [expr {$bottom_x2 - 0.1}] [expr {$y_lower + $via_half}]
    set y_upper [expr {$y + $upper_raise + $b_y}]
    horizontal metal2 [expr {$top_x1 + 0.05}] [expr {$upper_x + $b_x1 + 0.3}] $y_upper $tap_width
    rect via2 [expr {$top_x1 + 0.1}] [expr {$y_upper - $via_half}] [expr {$top_x2 - 0.1}] [expr {$y_upper + $via_half}]
}

# select lines
# A via lands on each gate bus flush with its side that faces the fingers,
# and stands 0.03 um out on the other side.
lassign [pin_of tgate en] en_x1 - en_x2
lassign [pin_of tgate enb] enb_x1 - enb_x2
set en_x [expr {$en_x1 + $via_side(via1) / 2.0}]
set enb_x [expr {$enb_x2 - $via_side(via1) / 2.0}]
set on_riser [expr {$on_x + [centre_x [pin_of nor2 y]]}]
set off_riser [expr {$off_x + [centre_x [pin_of nand2 y]]}]

# A decoder gate's output riser ends on the outer edges of its inner straps.
# Where a via's metal2 pad ends short of a strap by less than m2.2, the pad
# is run on into the strap.
proc riser_stack {leaf x row y} {
    global strap_width via_pad_height via2_pad_length
    stack $x $y 2 4
    lassign [pin_of $leaf y] - riser_low - riser_high
    set cell_y [expr {$row + $::decoder_raise($leaf)}]
    set strap_low [expr {$cell_y + $riser_high - $strap_width}]
    set strap_high [expr {$cell_y + $riser_low + $strap_width}]
    set pad_low [expr {$y - $via_pad_height / 2.0}]
    set pad_high [expr {$y + $via_pad_height / 2.0}]
    set half [expr {$via2_pad_length / 2.0}]
    if {$pad_high < $strap_low && $strap_low - $pad_high < [rule m2.2]} {
        rect metal2 [expr {$x - $half}] $pad_high [expr {$x + $half}] $strap_low
    }
    if {$pad_low > $strap_high && $pad_low - $strap_high < [rule m2.2]} {
        rect metal2 [expr {$x - $half}] $strap_high [expr {$x + $half}] $pad_low
    }
}
foreach y $row_y {
    set select_y [expr {$y + $select_offset}]
    set select_bar_y [expr {$y - $select_offset}]
    foreach x [list $lower_x $upper_x] {
        stack [expr {$x + $en_x}] $select_y 1 4
        stack [expr {$x + $enb_x}] $select_bar_y 1 4
    }
    riser_stack nor2 $on_riser $y $select_y
    riser_stack nand2 $off_riser $y $select_bar_y
    horizontal metal4 [expr {$lower_x + $en_x - $pad_reach}] [expr {$on_riser + $pad_reach}] $select_y $select_width
    horizontal metal4 [expr {$lower_x + $enb_x - $pad_reach}] [expr {$off_riser + $pad_reach}] $select_bar_y $select_width
}

# decoder inputs
# Gate inputs leave their bars on metal3 stubs to metal2 lines running north:
# the final nor2 gates face the pb lines on their east, the nand2 gates the
# p lines on their west, the predecoder the input lines on its east.
# A gate's inner straps end level with its output riser, and narrow fingers
# bring them within reach of a via's metal2 pad at the middle of a bar. The
# via then moves out from the bar, away from the other row, where no strap
# crosses between the devices.
set stub_width 0.4
foreach leaf {nand2 nor2} {
    lassign [pin_of $leaf y] - riser_low - riser_high
    set room [expr {min([centre_y [pin_of $leaf a]] - $riser_high, $riser_low - [centre_y [pin_of $leaf b]])}]
    # the via's metal2 pad, a via2 high, keeps m2.2 from the straps
    set shift [expr {max(0.0, $via_side(via2) / 2.0 + [rule m2.2] - $room)}]
    set bar_shift($leaf) [expr {ceil($shift / $grid - 1e-6) * $grid}]
}
proc input_stub {leaf x row pin net} {
    set bar [pin_of $leaf $pin]
    set bar_x [expr {$x + [centre_x $bar]}]
    set bar_y [expr {$row + $::decoder_raise($leaf) + [centre_y $bar]}]
    set via_y [expr {$pin eq "a" ? $bar_y + $::bar_shift($leaf) : $bar_y - $::bar_shift($leaf)}]
    set line $::line_x($net)
    if {$via_y != $bar_y} {vertical metal1 $bar_x $bar_y $via_y $::via_pad_height}
    bar_stack $bar_x $via_y
    set reach [expr {$line > $bar_x ? $::pad_reach : -$::pad_reach}]
    horizontal metal3 [expr {$bar_x - $reach}] [expr {$line + $reach}] $via_y $::stub_width
    patch via2 $line $via_y $::via_side(via2) $::via_side(via2)
    lappend ::line_ys($net) $via_y
}

# The predecoder's outputs land at out_offset over the row, under the a
# stubs that pass over their pads, and their metal4 keeps clear of the
# select bar's pads on the off risers. The b stubs stand as far under the
# row as the a stubs over it.
set stub_low 1e9
foreach leaf {nand2 nor2} {
    set stub [expr {$decoder_raise($leaf) + [centre_y [pin_of $leaf a]] + $bar_shift($leaf)}]
    set stub_low [expr {min($stub_low, $stub - $stub_width / 2.0)}]
}
# An output's metal3 pads keep m3.2 from the stubs over and under the row,
# and its metal4 line keeps m4.2 from the select bar's pads.
set metal3_reach [snapped [expr {$stack_pad_height / 2.0 + [rule m3.2]}]]
set metal4_reach [snapped [expr {$select_width / 2.0 + $stack_pad_height / 2.0 + [rule m4.2]}]]
set out_offset [expr {floor(min($select_offset, $stub_low - $metal3_reach) / $grid + 1e-6) * $grid}]
if {$out_offset < $metal4_reach - $select_offset || $out_offset < $metal3_reach - $stub_low} {
    fail [format "decoder inputs %.3f um from the row, too close for the predecoder's outputs" $stub_low]
}

foreach net [concat $channel_nets $input_nets] {
    set line_ys($net) {}
}
foreach y $row_y k [lsearch -all $row_y *] {
    set low [expr {$k % 4}]
    set high [expr {$k / 4}]
    input_stub nor2 $on_x $y a pb0_$low
    input_stub nor2 $on_x $y b pb1_$high
    input_stub nand2 $off_x $y a p0_$low
    input_stub nand2 $off_x $y b p1_$high
    lassign [lindex $predecoder_gates $k] leaf a b out
    input_stub $leaf $predecoder_x $y a $a
    input_stub $leaf $predecoder_x $y b $b

    # predecoder output west on metal4, down to its line
    set riser [expr {$predecoder_x + [centre_x [pin_of $leaf y]]}]
    set out_y [expr {$y + $out_offset}]
    riser_stack $leaf $riser $y $out_y
    stack $line_x($out) $out_y 2 4
    horizontal metal4 [expr {$line_x($out) - $pad_reach}] [expr {$riser + $pad_reach}] $out_y $select_width
    lappend line_ys($out) $out_y
}
foreach net $channel_nets {
    set ys [lsort -real $line_ys($net)]
    vertical metal2 $line_x($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] $line_width
}
foreach net $input_nets {
    set ys [lsort -real $line_ys($net)]
    vertical metal2 $line_x($net) 0 [expr {[lindex $ys end] + 0.2}] $line_width
}

# ports
set index 0
for {set k 0} {$k <= 16} {incr k} {
    port_pin t$k [incr index] metal2 $west_edge [expr {$tap_y($k) - 0.2}] [expr {$west_edge + 0.5}] [expr {$tap_y($k) + 0.2}]
}
port_pin bottom [incr index] metal3 $bottom_x1 0 $bottom_x2 0.5
port_pin top [incr index] metal3 $top_x1 0 $top_x2 0.5
foreach net {dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3} {
    set half [expr {$line_width / 2.0}]
    port_pin $net [incr index] metal2 [expr {$line_x($net) - $half}] 0 [expr {$line_x($net) + $half}] 0.5
}
port_pin vdd [incr index] metal1 $west_edge $north_rail_low [expr {$west_edge + 1.0}] $north_rail_high
port_pin vss [incr index] metal1 $west_edge 0 [expr {$west_edge + 1.0}] $south_rail

finish_cell $cell
