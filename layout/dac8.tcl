source $env(PRISTA_ROOT)/layout/lib.tcl

# routing in um
# The supply trunks carry the logic's switching current, about 6 mA at peak
# into each of the selection and the buffers at ff, with a drop of at most
# about 1 % of vdd; the output's and the rings' vss lines carry their own.
set edge_trunk 4.0
set south_trunk 4.0
set east_trunk 3.0
set quiet_width 1.5
set tap_width 0.8
set tap_pitch 1.4
set reference_width 2.3
set bus_width 2.0
set bus_gap 0.3
set track_pitch 0.7
set track_width 0.34
set track_overhang 0.3
set line_width 0.3
set riser_width 0.33
set pin_length 0.5
set cell_gap 0.5

set segments [fingers_of [read_sizes main_string] segments]
set taps [fingers_of [read_sizes interp_string] taps]
set select_radix [fingers_of [read_sizes select_tree] radix]
set output_radix [fingers_of [read_sizes output_tree] radix]
if {$segments != 16 || $taps != 16 || $select_radix != 16 || $output_radix != 4} {
    fail "no layout for $segments segments of $taps taps with a $select_radix:1 selection and a $output_radix:1 output tree"
}
set cell $env(PRISTA_CELL)
if {$cell ne "dac8"} {fail "no layout for $cell"}

# A track runs past both of its vias, and a track between two vias that
# nearly line up is drawn longer, to metal3's least area.
proc track_span {from to} {
    set x1 [expr {min($from, $to) - $::track_overhang}]
    set x2 [expr {max($from, $to) + $::track_overhang}]
    set short [expr {[rule m3.6] / $::track_width - ($x2 - $x1)}]
    if {$short > 0} {
        set reach [expr {ceil($short / 2.0 / $::grid + 1) * $::grid}]
        set x1 [expr {$x1 - $reach}]
        set x2 [expr {$x2 + $reach}]
    }
    return [list $x1 $x2]
}

# tracks of a channel: each net an interval of x, packed low to high so that
# intervals on one track keep a metal3 space apart
proc pack {intervals} {
    set order [lsort -real -index 1 $intervals]
    set ends {}
    set assigned [dict create]
    foreach item $order {
        lassign $item net x1 x2
        set track -1
        foreach end $ends index [lsearch -all $ends *] {
            if {$end + [rule m3.2] + $::track_width < $x1} {set track $index; break}
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $x2
        } else {
            lset ends $track $x2
        }
        dict set assigned $net $track
    }
    return [list [llength $ends] $assigned]
}

# leaves
gds readonly true
set leaves [dict create]
foreach name {main_string selection interp_string output bit_buffers} {
    leaf $name
}
set pins [dict create]
start_cell $cell

# placement
# Rows from the south: the bit buffers, the phase channel, the output turned
# half round so that its phases face the buffers and its inputs face north,
# the fan channel with bottom and top, then the selection. West of the
# selection stand the interpolating string, mirrored so that its order is
# the output's, and the main string, turned clockwise so that t8..t16 face
# the selection's west edge and t0..t8 face west.
lassign [extent bit_buffers R0] buffers_width buffers_height
lassign [extent output R180] output_width output_height
lassign [extent interp_string MY] interp_width interp_height
lassign [extent main_string R90] main_width main_height
lassign [extent selection R0] select_width select_height

set interp_x [expr {$edge_trunk + 0.2}]
set select_x [expr {$interp_x + $interp_width + $cell_gap}]
# the west channel of t0..t7 lies between channel_x and the main string
set channel_x 0.5
set channel_pitch 0.75
set channel_width 0.45
set main_x [expr {$channel_x + 8 * $channel_pitch + 0.1}]
# jog columns
# t8..t15 jog on metal3 between the main string's east face and the
# selection, each from its face pin to its selection tap, and then run east
# to the selection. A jog that spans the height of another tap's run must
# stand west of that tap's jog, and jogs that never meet share a column. The
# spans are taken with the selection at y = 0: the main string's height
# follows the selection's. t16 and t0..t7 reach the selection from west of
# every jog, so no jog may span their heights.
set main_ports [dict get [dict get $leaves main_string] ports]
set select_ports [dict get [dict get $leaves selection] ports]
set main_rel [expr {[lindex [pin_rect $select_ports vdd] 1] - 0.4 - $main_height}]
set reach [expr {$tap_width + [rule m3.2]}]
proc tap_heights {k} {
    set face [lindex [lsort -real -index 0 [lmap rect [dict get $::main_ports t$k] {placed main_string R90 0 $::main_rel $rect}]] end]
    set tap [placed selection R0 0 0 [lindex [dict get $::select_ports t$k] 0]]
    return [list [centre_y $face] [centre_y $tap]]
}
proc spans {j y} {
    lassign $::jog_span($j) low high
    return [expr {$y > $low - $::reach && $y < $high + $::reach}]
}
set jogs {}
for {set k 8} {$k < 16} {incr k} {
    lassign [tap_heights $k] from to
    set tap_height($k) $to
    if {abs($from - $to) < 0.6} continue
    set jog_span($k) [list [expr {min($from, $to)}] [expr {max($from, $to)}]]
    lappend jogs $k
}
foreach k [concat 16 0 1 2 3 4 5 6 7] {
    lassign [tap_heights $k] - y
    foreach j $jogs {
        if {[spans $j $y]} {fail "main tap t$j jogs across the height of t$k (main segment [size_of [read_sizes main_string] l] um)"}
    }
}
set columns 0
set placed_jogs {}
while {[llength $placed_jogs] < [llength $jogs]} {
    set ready {}
    foreach k $jogs {
        if {$k in $placed_jogs} continue
        set waits 0
        foreach j $jogs {
            if {$j != $k && !($j in $placed_jogs) && [spans $k $tap_height($j)]} {set waits 1}
        }
        if {!$waits} {lappend ready $k}
    }
    if {$ready eq ""} {fail "main taps t8..t15 have no order of jog columns"}
    # counted from the east, as far east as each jog may stand
    foreach k $ready {
        set depth 0
        foreach j $placed_jogs {
            if {[spans $k $tap_height($j)]} {set depth [expr {max($depth, $jog_depth($j) + 1)}]}
        }
        lassign $jog_span($k) low high
        set moved 1
        while {$moved} {
            set moved 0
            foreach j $placed_jogs {
                lassign $jog_span($j) other_low other_high
                if {$jog_depth($j) == $depth && $low < $other_high + $reach && $other_low < $high + $reach} {
                    incr depth
                    set moved 1
                }
            }
        }
        set jog_depth($k) $depth
        set columns [expr {max($columns, $depth + 1)}]
        lappend placed_jogs $k
    }
}
foreach k $jogs {
    set jog_column($k) [expr {$columns - 1 - $jog_depth($k)}]
}
puts "dac8: jog columns [lmap k $jogs {format t%d:%d $k $jog_column($k)}] of $columns"

# a main string wider than the interpolating string widens the west column,
# and so do more than two jog columns
set jog_pitch 1.6
set select_x [expr {max($select_x, $main_x + $main_width + $reference_width + 4.7 + max(0, $columns - 2) * $jog_pitch)}]

# The selection's phases rise on metal2 past the output's east end, so an
# output that reaches under them moves the selection east. The east trunk
# stands clear of the output and the buffers clear of the west trunk.
set output_x $edge_trunk
set phase_west 1e9
foreach polarity {dp dn} {
    for {set bit 0} {$bit < 4} {incr bit} {
        set rect [pin_rect [dict get [dict get $leaves selection] ports] $polarity$bit]
        lassign [placed selection R0 0 0 $rect] x1
        set phase_west [expr {min($phase_west, $x1)}]
    }
}
set select_x [expr {max($select_x, $output_x + $output_width + 1.0 - $phase_west)}]
set right [expr {max($select_x + $select_width, $output_x + $output_width + $east_trunk + 1.0,
    $edge_trunk + $cell_gap + $buffers_width + 3.5)}]
set buffers_x [expr {$right - 3.5 - $buffers_width}]

# phase tracks
# The buffers' phases rise on metal2 to metal3 tracks; d0..d3's go on up to
# the output on metal4, d4..d7's on metal2 past the output's east end to
# the selection.
set buffer_ports [dict get [dict get $leaves bit_buffers] ports]
set select_leaf [dict get [dict get $leaves selection] ports]
set phase_intervals {}
set phase_from [dict create]
set phase_to [dict create]
foreach polarity {dp dn} {
    for {set bit 0} {$bit < 8} {incr bit} {
        set net $polarity$bit
        lassign [centre [lindex [dict get $buffer_ports $net] 0]] bx
        set bx [expr {$bx + $buffers_x}]
        if {$bit < 4} {
            set rect [lindex [dict get [dict get [dict get $leaves output] ports] $net] 0]
            lassign [placed output R180 $output_x 0 $rect] x1 - x2
            set tx [expr {($x1 + $x2) / 2.0}]
        } else {
            set rect [lindex [dict get $select_leaf $polarity[expr {$bit - 4}]] 0]
            lassign [centre $rect] tx
            set tx [expr {$tx + $select_x}]
        }
        dict set phase_from $net $bx
        dict set phase_to $net $tx
        lappend phase_intervals [list $net {*}[track_span $bx $tx]]
    }
}
lassign [pack $phase_intervals] phase_tracks phase_track
set phase_y0 [expr {$buffers_height + 0.8}]
set output_y [expr {$phase_y0 + ($phase_tracks - 1) * $track_pitch + 0.8}]
set output_top [expr {$output_y + $output_height}]

# fan tracks
# i0..i15 drop from the interpolating string on metal2 to metal3 tracks and
# on to the output on metal4.
set interp_leaf [dict get [dict get $leaves interp_string] ports]
set fan_intervals {}
set fan_from [dict create]
set fan_to [dict create]
for {set k 0} {$k < $taps} {incr k} {
    set net i$k
    lassign [placed interp_string MY $interp_x 0 [lindex [dict get $interp_leaf $net] 0]] x1 - x2
    set ix [expr {($x1 + $x2) / 2.0}]
    lassign [placed output R180 $output_x 0 [lindex [dict get [dict get [dict get $leaves output] ports] $net] 0]] x1 - x2
    set ox [expr {($x1 + $x2) / 2.0}]
    dict set fan_from $net $ix
    dict set fan_to $net $ox
    lappend fan_intervals [list $net {*}[track_span $ix $ox]]
}
lassign [pack $fan_intervals] fan_tracks fan_track
set fan_y0 [expr {$output_top + 1.0}]
set fan_top [expr {$fan_y0 + ($fan_tracks - 1) * $track_pitch}]
set select_y [expr {$fan_top + $track_width / 2.0 + $bus_gap + 0.05 + $bus_width + $bus_gap}]
set select_y [expr {ceil($select_y / 0.01) * 0.01}]
set top_edge [expr {$select_y + $select_height}]

# the main string as high as the selection's vdd rail allows
set rail_low [expr {$select_y + [lindex [pin_rect $select_leaf vdd] 1]}]
set main_y [expr {floor(($rail_low - 0.4 - $main_height) / 0.01) * 0.01}]

set buffer [place bit_buffers buffers R0 $buffers_x 0]
set out [place output output R180 $output_x $output_y]
set interp [place interp_string interp MY $interp_x $select_y]
set main [place main_string main R90 $main_x $main_y]
set select [place selection select R0 $select_x $select_y]

# phase channel
dict for {net track} $phase_track {
    set y [expr {$phase_y0 + $track * $track_pitch}]
    set bx [dict get $phase_from $net]
    set tx [dict get $phase_to $net]
    horizontal metal3 {*}[track_span $bx $tx] $y $track_width
    set pin [pin_rect $buffer $net]
    vertical metal2 $bx [expr {[lindex $pin 1]}] [expr {$y + 0.185}] [expr {[lindex $pin 2] - [lindex $pin 0]}]
    via2 $bx $y y 0
    if {[string index $net end] < 4} {
        set pin [pin_rect $out $net]
        via3 $tx $y 0
        vertical metal4 $tx [expr {$y - 0.165}] [lindex $pin 3] $riser_width
    } else {
        set bit [expr {[string range $net 2 end] - 4}]
        set pin [pin_rect $select [string range $net 0 1]$bit]
        via2 $tx $y y 0
        vertical metal2 $tx [expr {$y - 0.185}] [lindex $pin 3] $line_width
    }
}

# fan channel
dict for {net track} $fan_track {
    set y [expr {$fan_y0 + $track * $track_pitch}]
    set ix [dict get $fan_from $net]
    set ox [dict get $fan_to $net]
    horizontal metal3 {*}[track_span $ix $ox] $y $track_width
    set pin [pin_rect $interp $net]
    vertical metal2 $ix [expr {$y - 0.185}] [lindex $pin 3] $line_width
    via2 $ix $y y 0
    set pin [pin_rect $out $net]
    set landing [expr {[lindex $pin 3] + 0.25}]
    rect metal3 [lindex $pin 0] [lindex $pin 1] [lindex $pin 2] [expr {$landing + 0.22}]
    via3 $ox $landing 0
    via3 $ox $y 0
    vertical metal4 $ox [expr {$landing - 0.165}] [expr {$y + 0.165}] $riser_width
}

# bottom and top
# Stacked in one band over the fan's metal2: bottom on metal3 to the
# interpolating string's east end, top on metal4 over it to the west end.
set bus_high [expr {$select_y - $bus_gap}]
set bus_low [expr {$bus_high - $bus_width}]
lassign [pin_rect $select bottom] sx1 - sx2 sy2
lassign [pin_rect $interp bottom] ix1 - ix2 iy2
set stub_x [expr {$ix1 + 0.15}]
rect metal3 $sx1 $bus_low $sx2 $sy2
rect metal3 [expr {$stub_x - 0.3}] $bus_low $sx2 $bus_high
rect metal2 $ix1 [expr {$bus_low + 0.2}] [expr {$ix1 + 0.3}] $iy2
rect via2 [expr {$stub_x - 0.14}] [expr {$bus_low + 0.3}] [expr {$stub_x + 0.14}] [expr {$bus_high - 0.3}]
lassign [pin_rect $select top] sx1 - sx2 sy2
lassign [pin_rect $interp top] ix1 - ix2 iy2
set stub_x [expr {($ix1 + $ix2) / 2.0}]
rect metal3 $sx1 $bus_low $sx2 $sy2
rect via3 [expr {$sx1 + 0.1}] [expr {$bus_low + 0.1}] [expr {$sx2 - 0.1}] [expr {$bus_high - 0.1}]
rect metal4 [expr {$stub_x - 0.3}] $bus_low $sx2 $bus_high
rect metal2 [expr {$stub_x - 0.15}] [expr {$bus_low + 0.2}] [expr {$stub_x + 0.15}] $iy2
rect via2 [expr {$stub_x - 0.14}] [expr {$bus_low + 0.3}] [expr {$stub_x + 0.14}] [expr {$bus_high - 0.3}]
rect metal3 [expr {$stub_x - 0.3}] $bus_low [expr {$stub_x + 1.3}] $bus_high
rect via3 [expr {$stub_x + 0.45}] [expr {$bus_low + 0.15}] [expr {$stub_x + 1.15}] [expr {$bus_high - 0.15}]

# main taps
# t8..t15 leave the east face on metal2 and jog on metal3 to the selection's
# taps. t0..t7 leave the west face, run down on metal4 in a channel west of
# the string, and in on metal3 below it.
# The lowest taps reach the selection beside the interpolating string, so
# they pass above it and drop on metal4 east of its bodies. Every tap lands on
# the selection's metal2 strap just inside its west edge, and no wire of
# this cell crosses a resistor body of either string.
set landing_x [expr {$select_x + 0.8}]
proc land {y} {
    set x $::select_x
    rect metal2 [expr {$x + 0.1}] [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 0.2}]
    rect via2 [expr {$x + 0.15}] [expr {$y - 0.14}] [expr {$x + 0.95}] [expr {$y + 0.14}]
}
proc select_tap {k} {
    lassign [centre [pin_rect $::select t$k]] - y
    return $y
}
lassign [pin_rect $main t16 end] fx1 fy1 fx2 fy2
set east_face $fx2
set jog_far [expr {$select_x - 1.0 - $tap_width / 2.0}]
for {set k 8} {$k < 16} {incr k} {
    lassign [pin_rect $main t$k end] fx1 fy1 fx2 fy2
    set from_y [expr {($fy1 + $fy2) / 2.0}]
    set to_y [select_tap $k]
    lassign [pin_rect $select t$k] - sy1 - sy2
    if {abs($from_y - $to_y) < 0.6} {
        rect metal2 [expr {$fx2 - 0.1}] [expr {min($fy1, $sy1)}] [expr {$select_x + 0.6}] [expr {max($fy2, $sy2)}]
        continue
    }
    set x [expr {$jog_far - ($columns - 1 - $jog_column($k)) * $jog_pitch}]
    horizontal metal2 [expr {$fx2 - 0.1}] [expr {$x + $tap_width / 2.0}] $from_y $tap_width
    via2 $x $from_y x
    vertical metal3 $x [expr {min($from_y, $to_y) - $tap_width / 2.0}] [expr {max($from_y, $to_y) + $tap_width / 2.0}] $tap_width
    horizontal metal3 [expr {$x - $tap_width / 2.0}] [expr {$landing_x + 0.3}] $to_y $tap_width
    land $to_y
}

# string ends
# Each end of the main string leaves its pad twice. The reference comes in
# on the lane beside the end segment (the higher pin), and the selection's
# tap leaves from the middle of the pad (the lower pin), so the reference
# wiring's drop stays out of the end segment's tap.
lassign [pin_rect $main t16 end] fx1 fy1 fx2 fy2
set vrefp_riser [list [expr {$fx2 - 0.1}] $fy1 [expr {$fx2 - 0.1 + $reference_width}] $top_edge]
rect metal2 {*}$vrefp_riser
lassign $vrefp_riser x1 - x2
add_pin vrefp metal2 [list $x1 [expr {$top_edge - $pin_length}] $x2 $top_edge]
lassign [pin_rect $main t16 0] fx1 fy1 fx2 fy2
set from_y [expr {($fy1 + $fy2) / 2.0}]
set to_y [select_tap 16]
set face_x [expr {$fx2 - 0.25}]
set x [expr {$x2 + 0.3 + $tap_width / 2.0}]
via2 $face_x $from_y x
horizontal metal3 [expr {$face_x - 0.26}] [expr {$x + $tap_width / 2.0}] $from_y $tap_width
vertical metal3 $x [expr {$from_y - $tap_width / 2.0}] [expr {$to_y + $tap_width / 2.0}] $tap_width
horizontal metal3 [expr {$x - $tap_width / 2.0}] [expr {$landing_x + 0.3}] $to_y $tap_width
land $to_y

lassign [pin_rect $main t0 end] fx1 fy1 fx2 fy2
set vrefn_riser [list [expr {$fx1 + 0.3 - $reference_width}] $fy1 [expr {$fx1 + 0.3}] $top_edge]
rect metal2 {*}$vrefn_riser
lassign $vrefn_riser x1 - x2
add_pin vrefn metal2 [list $x1 [expr {$top_edge - $pin_length}] $x2 $top_edge]

# west channel
# One metal4 track a tap west of the string, t0 nearest it. The taps whose
# landings would cross the interpolating string turn east above it and drop
# on metal4 east of its bodies: the first beside the selection, the second
# between the units and the end piece. Their lines run over the landings of
# the taps that drop further west, so they keep a metal3 space above those
# landings and below the next tap's.
set interp_top [expr {$select_y + $interp_height}]
set drop_x [list [expr {$select_x - $cell_gap / 2.0}] [expr {$interp_x + $interp_width - 4.5}]]
set landing_gap [expr {$tap_width + [rule m3.2]}]
set pass_low [expr {$interp_top + 0.8}]
set passing 0
for {set k 0} {$k < 8} {incr k} {
    set to_y [select_tap $k]
    if {$passing == 0} {
        if {$to_y - $tap_width / 2.0 >= $interp_top} break
    } elseif {$to_y - ($pass_low + ($passing - 1) * $tap_pitch) >= $landing_gap} {
        break
    }
    if {$passing > 0} {set pass_low [expr {max($pass_low, $to_y + $landing_gap)}]}
    incr passing
}
if {$passing > [llength $drop_x]} {
    set last t[expr {$passing - 1}]
    fail "selection taps t0 to $last land beside the interpolating string, and only [llength $drop_x] can pass above it"
}
# the landings pass under the main string's guard ring, and at most a long
# fold's metal2 hangs lower
set pass_top [expr {$pass_low + ($passing - 1) * $tap_pitch}]
set landing_top [expr {max($pass_top, [select_tap 7]) + $tap_width / 2.0}]
set ring_foot [lindex [pin_rect $main vss 0] 1]
if {$landing_top + [rule m3.2] > $ring_foot} {
    fail [format "the main string's taps t0 to t7 reach up to %.2f um, less than a metal3 space under its guard ring at %.2f um" \
        $landing_top $ring_foot]
}
for {set k 0} {$k < 8} {incr k} {
    lassign [pin_rect $main t$k 0] fx1 fy1 fx2 fy2
    set from_y [expr {($fy1 + $fy2) / 2.0}]
    set to_y [select_tap $k]
    set face_x [expr {$fx1 + 0.25}]
    set x [expr {$channel_x + $channel_width / 2.0 + (7 - $k) * $channel_pitch}]
    via2 $face_x $from_y x
    horizontal metal3 [expr {$x - 0.22}] [expr {$face_x + 0.26}] $from_y $tap_width
    via3 $x $from_y
    if {$k < $passing} {
        set turn_y [expr {$pass_low + $k * $tap_pitch}]
        set drop [lindex $drop_x $k]
        vertical metal4 $x $from_y $turn_y $channel_width
        via3 $x $turn_y
        horizontal metal3 [expr {$x - 0.22}] [expr {$drop + 0.22}] $turn_y $tap_width
        via3 $drop $turn_y
        set x $drop
        vertical metal4 $x $turn_y $to_y $channel_width
    } else {
        vertical metal4 $x $from_y $to_y $channel_width
    }
    via3 $x $to_y
    horizontal metal3 [expr {$x - 0.22}] [expr {$landing_x + 0.3}] $to_y $tap_width
    land $to_y
}

# supplies
# vdd enters at the south-west corner and runs up the west edge on metal1
# with metal2 over it, past the output's vdd side to the selection's north
# rail, and east along the south edge to the buffers' rail. The logic's vss
# runs on the east edge from the buffers' rail to the selection's south rail.
# The strings' guard rings and the output tree have lines of their own to
# the vss pin on that trunk, so no other block's current flows in them: the
# rings by a spine east of the interpolating string and the higher line, the
# tree by the lower line. The output's decoders return on the trunk.
lassign [pin_rect $buffer vdd] x1 y1 x2 y2
set vdd_low [expr {$y2 - $south_trunk}]
rect metal1 0 $vdd_low $edge_trunk $top_edge
rect metal1 0 $vdd_low [expr {$x1 - 0.3}] $y2
rect metal1 0 $y1 [expr {$x1 + 0.5}] $y2
rect metal2 0.3 $vdd_low [expr {$edge_trunk - 0.3}] $top_edge
lassign [pin_rect $select vdd] x1 y1 x2 y2
rect metal1 0 $y1 [expr {$x1 + 0.5}] $y2
foreach {low high} [list [expr {$vdd_low + 0.3}] [expr {$vdd_low + 3.3}] [expr {$y1 - 3.3}] [expr {$y1 - 0.3}]] {
    rect via1 0.6 $low [expr {$edge_trunk - 0.6}] $high
}
add_pin vdd metal1 [list 0 $vdd_low $pin_length [expr {$vdd_low + $edge_trunk}]]
puts [format "dac8: vdd trunk metal1 %.2f and metal2 %.2f um wide, %.2f um long" \
    $edge_trunk [expr {$edge_trunk - 0.6}] [expr {$top_edge - $vdd_low}]]
puts [format "dac8: vdd south trunk metal1 %.2f um wide, %.2f um long" \
    $south_trunk [expr {[lindex [pin_rect $buffer vdd] 0] - 0.3 - $edge_trunk}]]

set east_x1 [expr {$right - $east_trunk}]
lassign [pin_rect $buffer vss] x1 y1 x2 y2
rect metal1 [expr {$x2 - 0.5}] $y1 $right $y2
rect metal1 $east_x1 0 $right [expr {$select_y + 0.5}]
if {$select_x + $select_width < $right} {
    rect metal1 [expr {$select_x + $select_width - 0.5}] $select_y $right [expr {$select_y + 0.5}]
}

set output_line [list [expr {$output_top + 0.3}] [expr {$output_top + 0.3 + $quiet_width}]]
set ring_line [list [expr {[lindex $output_line 1] + 0.4}] [expr {[lindex $output_line 1] + 0.4 + $quiet_width}]]
lassign [pin_rect $out vss end] - - output_vss_x
rect metal1 [expr {$output_vss_x - 1.5}] [expr {$output_top - 0.3}] $output_vss_x [lindex $output_line 1]
rect metal1 [expr {$output_vss_x - 1.5}] [lindex $output_line 0] $east_x1 [lindex $output_line 1]
lassign [pin_rect $out vss 0] x1 y1 x2 y2
rect metal1 $x1 $y1 [expr {$x2 + 0.5}] $y2
rect metal1 [expr {$x2 + 0.3}] [expr {$y1 - 0.75}] $east_x1 [expr {$y2 + 0.75}]
set decoder_line [list [expr {$y2 - $y1 + 1.5}] [expr {$east_x1 - $x2 - 0.3}]]

set spine [list [expr {$select_x - $cell_gap - 0.57}] [expr {$select_x - 0.27}]]
lassign $spine spine_x1 spine_x2
# A spine that the west column's width moves just off the interpolating
# string's ring is widened back over it, to avoid a notch under m1.2.
set interp_east [expr {$interp_x + $interp_width}]
if {$spine_x1 > $interp_east - 0.57 + $grid && $spine_x1 < $interp_east + [rule m1.2]} {
    set spine_x1 [expr {$interp_east - 0.57}]
}
rect metal1 $spine_x1 [lindex $ring_line 0] $east_x1 [lindex $ring_line 1]
lassign [pin_rect $main vss] x1 y1 x2 main_vss_y
rect metal1 $spine_x1 [lindex $ring_line 0] $spine_x2 $main_vss_y
rect metal1 [expr {$x2 - 0.3}] $y1 $spine_x2 $main_vss_y
rect metal1 [expr {$east_face + 0.3}] [expr {$main_vss_y - 1.0}] $spine_x2 $main_vss_y
lassign [pin_rect $interp vss end] x1 y1 x2 y2
rect metal1 [expr {$x1 - 0.1}] [expr {$y1 + 0.3}] $spine_x2 [expr {$y2 - 0.3}]
add_pin vss metal1 [list [expr {$right - $pin_length}] [lindex $output_line 0] $right [lindex $ring_line 1]]
puts [format "dac8: vss trunk metal1 %.2f um wide, %.2f um long" $east_trunk [expr {$select_y + 0.5}]]
puts [format "dac8: output tree's vss line metal1 %.2f um wide, %.2f um long" \
    $quiet_width [expr {$east_x1 - $output_vss_x + 1.5}]]
puts [format "dac8: output decoders' vss line metal1 %.2f um wide, %.2f um long" {*}$decoder_line]
puts [format "dac8: rings' vss spine metal1 %.2f um wide, %.2f um long, and line %.2f um wide, %.2f um long" \
    [expr {$spine_x2 - $spine_x1}] [expr {$main_vss_y - [lindex $ring_line 0]}] \
    $quiet_width [expr {$east_x1 - $spine_x1}]]

# pins
foreach net [numbered d 8] {
    lassign [pin_rect $buffer $net] x1 y1 x2 y2
    add_pin $net metal2 [list $x1 0 $x2 $y2]
}
lassign [pin_rect $out vout] x1 y1 x2 y2
rect metal4 0 $y1 $x2 $y2
add_pin vout metal4 [list 0 $y1 $pin_length $y2]

write_pins [concat [numbered d 8] vrefp vrefn vout vdd vss]
foreach name {vrefp vrefn} riser [list $vrefp_riser $vrefn_riser] {
    lassign $riser x1 y1 x2 y2
    puts [format "dac8: %s metal2 %.2f um wide, %.2f um long" $name [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
puts [format "dac8: bounds %.3f %.3f" $right $top_edge]

finish_cell $cell
