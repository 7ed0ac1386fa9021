source $env(PRISTA_ROOT)/layout/mos.tcl

# routing in um: drops on metal2, tracks and pads on metal3, risers on metal4
set gate_gap 0.5
set rail_gap 0.3
set rail_width 0.5
set channel_margin 0.5
set track_pitch 0.7
set track_width 0.34
set track_overhang 0.3
set track_length 0.8
set riser_width 0.33
set input_width 0.4
# pads 0.52 um square, over m3.6's 0.24 um2
set pad_half 0.26
set pin_length 0.5
# via1 on a gate's input bar, m1.2 clear of the gate buses at its ends
set bar_inset 0.5
set flank 1.0
set decoder_gap 5.0

proc um {value} {
    return [expr {$value * $::grid}]
}

# a pin patch at one end of a horizontal rail
proc rail_end {rail side} {
    lassign $rail x1 y1 x2 y2
    if {$side eq "left"} {return [list $x1 $y1 [expr {$x1 + $::pin_length}] $y2]}
    return [list [expr {$x2 - $::pin_length}] $y1 $x2 $y2]
}

# a leaf's bounds and the rectangles of its port labels, in its own um
proc gate_leaf {name ports} {
    set path [file join [file dirname $::env(PRISTA_GDS)] $name.gds]
    if {![file exists $path]} {fail "no $path; build the leaf cells first"}
    read_leaf $path
    load $name
    select top cell
    set geometry [dict create bounds [lmap value [box values] {um $value}]]
    foreach port $ports {
        box values 0 0 0 0
        findlabel $port
        set found [box values]
        if {$found eq {0 0 0 0}} {fail "$name has no port $port"}
        dict set geometry $port [lmap value $found {um $value}]
    }
    return $geometry
}

# a leaf rectangle in the parent, for an instance with its origin at (x, y),
# flipped about its x axis or not
proc flipped {rect x y flip} {
    lassign $rect x1 y1 x2 y2
    if {$flip} {
        return [list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# an instance with its origin at (x, y); returns its port rectangles
proc place_gate {name instance x y flip} {
    set target [flipped [dict get $::leaves $name bounds] $x $y $flip]
    box values 0 0 0 0
    getcell $name
    identify $instance
    if {$flip} {upsidedown}
    select cell $instance
    lassign [box values] x1 y1
    set dx [expr {[internal [lindex $target 0]] - $x1}]
    set dy [expr {[internal [lindex $target 1]] - $y1}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
    set ports [dict create]
    dict for {port rect} [dict get $::leaves $name] {
        dict set ports $port [flipped $rect $x $y $flip]
    }
    return $ports
}

# metal1 to metal3 on (x, y), widening a gate's bar for via1; the metal2
# pad is longer along y or along x
proc stack_m1_m3 {x y {along y}} {
    set half [expr {$::via_side(via1) / 2.0}]
    set long [expr {$::via_pad_height / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    square via1 $x $y $half
    lassign [m2_pad $along] half_x half_y
    rect metal2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    square via2 $x $y [expr {$::via_side(via2) / 2.0}]
    square metal3 $x $y $::pad_half
}

# half sizes of via2's metal2 pad
proc m2_pad {along} {
    set half [expr {$::via_side(via2) / 2.0}]
    set long [expr {$::via2_pad_length / 2.0}]
    if {$along eq "x"} {return [list $long $half]}
    return [list $half $long]
}

# whether a leaf, loaded as the top cell, has no metal2 or via1 closer
# than m2.2 to the rectangle; paint that only touches the box is not
# selected
proc clear_of_metal2 {x1 y1 x2 y2} {
    set reach [rule m2.2]
    box values [internal [expr {$x1 - $reach}]] [internal [expr {$y1 - $reach}]] \
        [internal [expr {$x2 + $reach}]] [internal [expr {$y2 + $reach}]]
    select area metal2,via1
    set layers [lindex [what -list] 0]
    select clear
    return [expr {$layers eq ""}]
}

# The gate's own metal2 straps cross its input bars between the devices,
# closer to the bar the narrower the fingers. The via on an input bar
# bar_inset from its end is moved along y, with its metal2 pad laid along x,
# until the pad keeps clear of them. Returns x from the bar's left end, dy
# from the bar's centre line and the pad's long axis.
proc input_via {type port end} {
    set bar [dict get $::leaves $type $port]
    lassign $bar x1 - x2
    lassign [centre $bar] - y
    set x [expr {$end eq "left" ? $x1 + $::bar_inset : $x2 - $::bar_inset}]
    load $type
    # box values sets in the snap's units, though it reports internal ones
    snap internal

    # up to 0.2 um off the line, where the via's metal1 still overlaps the bar
    set tries [list {0 y} {0 x}]
    for {set step 1} {$step <= 40} {incr step} {
        set dy [expr {$step * $::grid}]
        lappend tries [list $dy x] [list [expr {-$dy}] x]
    }
    foreach try $tries {
        lassign $try dy along
        lassign [m2_pad $along] half_x half_y
        set via_y [expr {$y + $dy}]
        if {[clear_of_metal2 [expr {$x - $half_x}] [expr {$via_y - $half_y}] [expr {$x + $half_x}] [expr {$via_y + $half_y}]]} {
            return [list [expr {$x - $x1}] $dy $along]
        }
    }
    fail "$type input $port: no room for a via to metal3 clear of the gate's metal2"
}

# metal4 riser from a via3 on (x, y1) to a via3 on (x, y2)
proc via3_riser {x y1 y2} {
    set half [expr {$::riser_width / 2.0}]
    set cut [expr {$::via_side(via3) / 2.0}]
    square via3 $x $y1 $cut
    square via3 $x $y2 $cut
    vertical metal4 $x [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}] $::riser_width
}

proc draw_pins {names} {
    foreach name $names {
        if {![dict exists $::pins $name]} {fail "port $name not drawn"}
        lassign [dict get $::pins $name] layer rect
        pin $name $layer {*}$rect
    }
}

# select tracks: net -> y and the x of every contact on it
proc add_track {net y} {
    dict set ::tracks $net [dict create y $y xs {}]
}

proc tap_track {net x} {
    dict with ::tracks $net {lappend xs $x}
}

proc draw_tracks {} {
    set half [expr {$::track_width / 2.0}]
    dict for {net track} $::tracks {
        dict with track {}
        if {$xs eq ""} {fail "track $net has no contact"}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $::track_overhang}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $::track_overhang, $x1 + $::track_length)}]
        rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        add_pin $net metal3 [list $x1 [expr {$y - $half}] [expr {$x1 + $::pin_length}] [expr {$y + $half}]]
    }
}

# a gate bus to the track of net: via1 just past the bus's end, then a
# metal2 drop as wide as via2
proc drop {bus net} {
    global via_side via_pad_height via2_pad_length
    lassign [centre $bus] x
    set top [lindex $bus 3]
    set half [expr {$via_side(via1) / 2.0}]
    set via [expr {$top + $via_pad_height / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$top - 0.1}] [expr {$x + $half}] [expr {$via + $via_pad_height / 2.0}]
    square via1 $x $via $half
    set y [dict get $::tracks $net y]
    set half [expr {$via_side(via2) / 2.0}]
    rect metal2 [expr {$x - $half}] $top [expr {$x + $half}] [expr {$y + $via2_pad_length / 2.0}]
    square via2 $x $y $half
    tap_track $net $x
}

# the ring pins of a gate extended on metal1 to the rails below and above
proc power {ports vss_rail vdd_rail} {
    lassign [dict get $ports vss] x1 y1 x2 y2
    rect metal1 $x1 [lindex $vss_rail 1] $x2 $y2
    lassign [dict get $ports vdd] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 [lindex $vdd_rail 3]
}

proc tree_width {} {
    lassign [dict get $::leaves tgate_out bounds] x1 - x2
    return [expr {($::radix + 1) * $::radix * ($x2 - $x1 + $::gate_gap) - $::gate_gap}]
}

# the radix-4 tree: tgate_out gates in one row centred on y = 0 from x = 0,
# each group's four first-level gates with its second-level gate, flipped,
# in the middle, so that one metal2 bar at the height of the b straps is the
# group's inner node. The select tracks run above the vdd rail. The vdd rail
# and the output line run on to reach, where the cell is wider than the tree.
proc draw_tree {inputs out flank reach} {
    global leaves radix gate_gap rail_gap rail_width channel_margin track_pitch track_width input_width pad_half pin_length riser_width
    lassign [dict get $leaves tgate_out bounds] lx1 ly1 lx2 ly2
    set pitch [expr {$lx2 - $lx1 + $gate_gap}]
    set width [tree_width]
    set right [expr {max($width, $reach) + $flank}]
    set vss_rail [list [expr {-$flank}] [expr {$ly1 - $rail_gap - $rail_width}] $width [expr {$ly1 - $rail_gap}]]
    set vdd_rail [list 0 [expr {$ly2 + $rail_gap}] $right [expr {$ly2 + $rail_gap + $rail_width}]]
    set bottom [lindex $vss_rail 1]

    # first level nearest the gates
    set y [expr {[lindex $vdd_rail 3] + $channel_margin + $track_width / 2.0}]
    foreach level {0 1} {
        foreach polarity {s sb} {
            for {set j 0} {$j < $radix} {incr j} {
                add_track ${polarity}${level}_$j $y
                set y [expr {$y + $track_pitch}]
            }
        }
    }
    set channel_top [expr {$y - $track_pitch + $track_width / 2.0}]

    set vout_xs {}
    for {set g 0} {$g < $radix} {incr g} {
        set bar {}
        foreach j {0 1 2 3} slot {0 1 3 4} {
            set x [expr {(($radix + 1) * $g + $slot) * $pitch - $lx1}]
            set ports [place_gate tgate_out gate_1_${g}_$j $x 0 0]

            # input down to the bottom edge on metal3
            lassign [centre [dict get $ports a]] ax ay
            via2 $ax $ay x $pad_half
            set half [expr {$input_width / 2.0}]
            rect metal3 [expr {$ax - $half}] $bottom [expr {$ax + $half}] [expr {$ay + $pad_half}]
            add_pin [lindex $inputs [expr {$radix * $g + $j}]] metal3 \
                [list [expr {$ax - $half}] $bottom [expr {$ax + $half}] [expr {$bottom + $pin_length}]]

            lassign [dict get $ports b] bx1 by1 bx2 by2
            lappend bar $bx1 $bx2
            drop [dict get $ports en] s0_$j
            drop [dict get $ports enb] sb0_$j
            power $ports $vss_rail $vdd_rail
        }

        set x [expr {(($radix + 1) * $g + 2) * $pitch - $lx1}]
        set ports [place_gate tgate_out gate_2_$g $x 0 1]
        lassign [dict get $ports a] - ay1 - ay2
        if {$ay1 != $by1 || $ay2 != $by2} {fail "tgate_out straps a and b are not mirror images"}

        # inner node
        rect metal2 [tcl::mathfunc::min {*}$bar] $by1 [tcl::mathfunc::max {*}$bar] $by2

        # output up to the vout line on metal4
        lassign [centre [dict get $ports b]] ox oy
        via2 $ox $oy x $pad_half
        square via3 $ox $oy [expr {$::via_side(via3) / 2.0}]
        lappend vout_xs $ox
        drop [dict get $ports en] s1_$g
        drop [dict get $ports enb] sb1_$g
        power $ports $vss_rail $vdd_rail
    }

    set half [expr {$riser_width / 2.0}]
    set vout [list [expr {[lindex $vout_xs 0] - $half}] [expr {$oy - $half}] $right [expr {$oy + $half}]]
    rect metal4 {*}$vout
    add_pin $out metal4 [list [expr {$right - $pin_length}] [lindex $vout 1] $right [lindex $vout 3]]

    rect metal1 {*}$vss_rail
    rect metal1 {*}$vdd_rail
    return [dict create vss_rail $vss_rail vdd_rail $vdd_rail channel_top $channel_top]
}

# decoder4: a row of nor2 and nand2 gates from x0 with its origin on y0 and
# its four input tracks above it, pins on metal4 at the top. inputs name p0,
# p1, n0 and n1, outputs s0..s3 and sb0..sb3. Returns the rails and the
# centre of every output's metal3 pad.
proc draw_decoder {prefix x0 y0 inputs outputs} {
    global leaves gate_gap rail_gap rail_width channel_margin track_pitch track_width bar_inset pin_length riser_width
    set gates {
        nor2 p0 p1 s0  nand2 n0 n1 sb0  nor2 n0 p1 s1  nand2 p0 n1 sb1
        nor2 p0 n1 s2  nand2 n0 p1 sb2  nor2 n0 n1 s3  nand2 p0 p1 sb3
    }
    set names [dict create]
    foreach generic {p0 p1 n0 n1 s0 s1 s2 s3 sb0 sb1 sb2 sb3} name [concat $inputs $outputs] {
        dict set names $generic $name
    }

    lassign [dict get $leaves nand2 bounds] - ly1 - ly2
    lassign [dict get $leaves nor2 bounds] - other_y1 - other_y2
    set ly1 [expr {min($ly1, $other_y1)}]
    set ly2 [expr {max($ly2, $other_y2)}]
    set vss_rail [list $x0 [expr {$y0 + $ly1 - $rail_gap - $rail_width}] $x0 [expr {$y0 + $ly1 - $rail_gap}]]
    set vdd_rail [list $x0 [expr {$y0 + $ly2 + $rail_gap}] $x0 [expr {$y0 + $ly2 + $rail_gap + $rail_width}]]

    set y [expr {[lindex $vdd_rail 3] + $channel_margin + $track_width / 2.0}]
    set track_ys [dict create]
    foreach generic {p0 p1 n0 n1} {
        dict set track_ys $generic $y
        set y [expr {$y + $track_pitch}]
    }
    set top [expr {$y - $track_pitch + $track_width / 2.0 + $pin_length}]

    set left $x0
    set input_xs [dict create]
    set pads [dict create]
    set index 0
    foreach {type a b out} $gates {
        lassign [dict get $leaves $type bounds] gx1 - gx2
        set x [expr {$left - $gx1}]
        set ports [place_gate $type ${prefix}_$out $x $y0 0]
        set left [expr {$x + $gx2 + $gate_gap}]

        # inputs up to their tracks
        foreach port {a b} {
            lassign [dict get $::vias $type $port] dx dy along
            set bar [dict get $ports $port]
            set via_x($port) [expr {[lindex $bar 0] + $dx}]
            set via_y($port) [expr {[lindex [centre $bar] 1] + $dy}]
            set via_along($port) $along
        }
        if {$via_x(b) - $via_x(a) < $riser_width + [rule m4.2]} {fail "$type inputs too close for two metal4 risers"}
        foreach generic [list $a $b] port {a b} {
            stack_m1_m3 $via_x($port) $via_y($port) $via_along($port)
            via3_riser $via_x($port) $via_y($port) [dict get $track_ys $generic]
            dict lappend input_xs $generic $via_x($port)
        }

        lassign [centre [dict get $ports y]] out_x out_y
        via2 $out_x $out_y y $::pad_half
        dict set pads [dict get $names $out] [list $out_x $out_y]

        power $ports $vss_rail $vdd_rail

        # a pin between the vss ring and the a riser of each of the first
        # four gates
        if {$index < 4} {
            set generic [lindex {p0 p1 n0 n1} $index]
            set pin_x [expr {round(([lindex [dict get $ports vss] 2] + $via_x(a)) / 2.0 / $::grid) * $::grid}]
            set track [dict get $track_ys $generic]
            set half [expr {$riser_width / 2.0}]
            square via3 $pin_x $track [expr {$::via_side(via3) / 2.0}]
            vertical metal4 $pin_x [expr {$track - $half}] $top $riser_width
            dict lappend input_xs $generic $pin_x
            add_pin [dict get $names $generic] metal4 \
                [list [expr {$pin_x - $half}] [expr {$top - $pin_length}] [expr {$pin_x + $half}] $top]
        }
        incr index
    }
    set right [expr {$left - $gate_gap}]

    set half [expr {$track_width / 2.0}]
    dict for {generic xs} $input_xs {
        set y [dict get $track_ys $generic]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $::track_overhang}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $::track_overhang}] [expr {$y + $half}]
    }

    lset vss_rail 2 $right
    lset vdd_rail 2 $right
    return [dict create right $right top $top vss_rail $vss_rail vdd_rail $vdd_rail pads $pads]
}

set cell $env(PRISTA_CELL)
set radix [size_of [read_sizes output_tree] radix]
if {$radix != 4} {fail "output_tree radix $radix: only radix 4 is drawn"}

# leaves as written, with their generated devices
set ports {tgate_out {a b en enb vdd vss} nand2 {a b y vdd vss} nor2 {a b y vdd vss}}
set needs {output_tree {tgate_out} decoder4 {nand2 nor2} output {tgate_out nand2 nor2}}
if {![dict exists $needs $cell]} {fail "no layout for $cell"}
gds readonly true
set leaves [dict create]
foreach name [dict get $needs $cell] {
    dict set leaves $name [gate_leaf $name [dict get $ports $name]]
}
set vias [dict create]
foreach type {nand2 nor2} {
    if {![dict exists $leaves $type]} continue
    dict set vias $type a [input_via $type a left]
    dict set vias $type b [input_via $type b right]
}
set tracks [dict create]
set pins [dict create]
start_cell $cell

switch $cell {
    output_tree {
        set inputs [numbered in 16]
        set tree [draw_tree $inputs out 0 0]
        draw_tracks
        add_pin vss metal1 [rail_end [dict get $tree vss_rail] left]
        add_pin vdd metal1 [rail_end [dict get $tree vdd_rail] right]
        set selects [concat [numbered s0_ 4] [numbered sb0_ 4] [numbered s1_ 4] [numbered sb1_ 4]]
        draw_pins [concat $inputs out $selects vdd vss]
    }
    decoder4 {
        set outputs {s0 s1 s2 s3 sb0 sb1 sb2 sb3}
        set decoder [draw_decoder decoder 0 0 {dp0 dp1 dn0 dn1} $outputs]
        dict with decoder {}
        rect metal1 {*}$vss_rail
        rect metal1 {*}$vdd_rail
        dict for {name pad} $pads {
            lassign $pad x y
            square via3 $x $y [expr {$via_side(via3) / 2.0}]
            square metal4 $x $y $pad_half
            add_pin $name metal4 [list [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]]
        }
        add_pin vss metal1 [rail_end $vss_rail left]
        add_pin vdd metal1 [rail_end $vdd_rail right]
        draw_pins [concat {dp0 dp1 dn0 dn1} $outputs vdd vss]
    }
    output {
        # decoders side by side over the middle of the tree, clear of the
        # drops; where they are the wider, the cell takes their width and the
        # tree stays at its west end
        set gates_width 0
        foreach type {nor2 nand2} {
            lassign [dict get $leaves $type bounds] x1 - x2
            set gates_width [expr {$gates_width + 4 * ($x2 - $x1 + $gate_gap)}]
        }
        set span [expr {2 * ($gates_width - $gate_gap) + $decoder_gap}]
        set width [expr {max([tree_width], $span)}]
        set right [expr {$width + $flank}]
        set x0 [expr {round(($width - $span) / 2.0 / 0.01) * 0.01}]

        set inputs [numbered i 16]
        set tree [draw_tree $inputs vout $flank $width]
        lassign [dict get $leaves nand2 bounds] - ly1
        set y0 [expr {[dict get $tree channel_top] + $channel_margin - $ly1}]
        set decoders {}
        foreach d {0 1} {
            set low [expr {2 * $d}]
            set high [expr {2 * $d + 1}]
            set outputs [concat [numbered s${d}_ 4] [numbered sb${d}_ 4]]
            set decoder [draw_decoder decoder_$d $x0 $y0 [list dp$low dp$high dn$low dn$high] $outputs]
            lappend decoders $decoder
            set x0 [expr {[dict get $decoder right] + $decoder_gap}]

            # outputs down to their tracks
            dict for {net pad} [dict get $decoder pads] {
                lassign $pad x y
                via3_riser $x $y [dict get $tracks $net y]
                tap_track $net $x
            }
        }
        draw_tracks

        # rails, vdd joined on the right
        # The decoders' vss rail stays apart from the tree's, and each ends in
        # a vss pin on the left, so that the top cell can return the decoders'
        # current on the logic's trunk and keep it out of the tree's bulk.
        set vss_rail [dict get [lindex $decoders 0] vss_rail]
        set vdd_rail [dict get [lindex $decoders 0] vdd_rail]
        set vss_rail [list [expr {-$flank}] [lindex $vss_rail 1] [dict get [lindex $decoders 1] right] [lindex $vss_rail 3]]
        rect metal1 {*}$vss_rail
        rect metal1 [lindex $vdd_rail 0] [lindex $vdd_rail 1] $right [lindex $vdd_rail 3]
        set vdd_riser [list [expr {$right - $rail_width}] [lindex [dict get $tree vdd_rail] 1] $right [lindex $vdd_rail 3]]
        rect metal1 {*}$vdd_riser
        lassign $vdd_riser x1 - x2
        lassign [centre $vdd_riser] - middle
        add_pin vdd metal1 [list $x1 [expr {$middle - $pin_length / 2.0}] $x2 [expr {$middle + $pin_length / 2.0}]]
        add_pin vss metal1 [rail_end [dict get $tree vss_rail] left]
        draw_pins [concat $inputs vout [numbered dp 4] [numbered dn 4] vdd vss]
        rect metal1 {*}[rail_end $vss_rail left]
        label vss c metal1
    }
}

finish_cell $cell
