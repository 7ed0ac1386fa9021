source $env(PRISTA_ROOT)/layout/lib.tcl

# drawing units
set via_width 0.32
set via_length 1.4
set strip_width 0.5
set lane_width 0.28
set pin_length 0.5

# the via slot at one side of a column's pad, or at its middle
proc slot {array c side} {
    set x [column_x $array $c]
    set strip_width $::strip_width
    if {$side == 0} {
        return [list [expr {$x - $strip_width / 2.0}] [expr {$x + $strip_width / 2.0}]]
    }
    set outer [expr {$x + $side * ([dict get $array pad_half_width] - 0.1)}]
    set inner [expr {$outer - $side * $strip_width}]
    return [lsort -real [list $outer $inner]]
}

proc draw_main_string {} {
    global strip_width lane_width pin_length via_length via_width

    # sizes
    # The fault patches of tests/faults edit the lines that read the sizes
    # and make the array, so those keep their text.
    set sizes [read_sizes main_string]
    device_of $sizes device
    foreach key {w l} {size_of $sizes $key}
    foreach key {segments rows} {fingers_of $sizes $key}
    set device [dict get $sizes device]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set segments [dict get $sizes segments]
    set rows [dict get $sizes rows]
    if {$device ne "sky130_fd_pr__res_xhigh_po_5p73" || $w != 5.73} {
        fail "no layout for $device with w $w"
    }
    if {$segments % $rows != 0} {
        fail "$segments segments do not fill $rows rows"
    }
    set per_row [expr {$segments / $rows}]
    set columns [expr {$per_row + 2}]
    set bottom_rows [expr {($rows + 1) / 2}]
    set geometry [array_geometry $device $w $l $columns $rows]
    set column_pitch [dict get $geometry pitch]
    set row_pitch [dict get $geometry row_pitch]

    # resistor array
    # Segments and dummies share one generated cell and one guard ring, so
    # every segment sees the same neighbours.
    start_cell main_string
    units internal
    set array [dict get [resistor_array main_string $device $w $l $columns $rows] cell]

    # placement with the origin at the lower left
    set half_width [dict get $geometry half_width]
    set half_height [dict get $geometry half_height]
    set x0 [expr {$half_width + 0.775}]
    set y0 [expr {$half_height + 0.775 + $pin_length}]
    set bottom_edge 0.0
    set top_edge [expr {2.0 * $y0}]
    set array [place_array [dict set geometry cell $array] $x0 $y0]

    # Lanes run in the gaps between the columns, so a lane can pass only
    # the row that it serves.
    if {$rows > 2} {
        fail "$rows rows: a tap lane would pass between the segments of another row"
    }

    # serpentine order
    # Rows alternate direction, so a fold joins two segments stacked in one
    # column and every segment keeps its n end at the bottom.
    set place {}
    for {set k 0} {$k < $segments} {incr k} {
        set r [expr {$k / $per_row}]
        set j [expr {$k % $per_row}]
        set direction [expr {$r % 2 == 0 ? 1 : -1}]
        set c [expr {$direction > 0 ? 1 + $j : $columns - 2 - $j}]
        lappend place [list $c $r $direction]
    }

    # taps
    # A tap joins the top pad of one segment to the bottom pad of the next
    # through a lane in the gap between their columns, never over a body, and
    # the lane goes on to the cell edge as the tap's exit.
    set patch [expr {$via_length / 2.0 + 0.1}]
    set clear [expr {$patch + 0.2}]
    set exits {}
    for {set k 0} {$k < $segments} {incr k} {
        lassign [lindex $place $k] c r direction
        if {$r < $bottom_rows} {
            set node [expr {$k + 1}]
            set side $direction
            lassign {top bottom -1} from to sign
            set edge $bottom_edge
            set last [expr {$k % $per_row == $per_row - 1}]
        } else {
            set node $k
            set side [expr {-$direction}]
            lassign {bottom top 1} from to sign
            set edge $top_edge
            set last [expr {$k % $per_row == 0}]
        }
        set x [gap_x $array $c $side]
        set slot [slot $array $c $side]
        set y [pad_y $array $r $from]
        pad_via $slot $y $via_length $via_width
        jog metal2 $slot [list $x $x] $y $strip_width
        set wide [expr {[pad_y $array $r $to] + $sign * $clear}]
        set strip [lane $x [expr {$y - $sign * $strip_width / 2.0}] $edge $wide $lane_width $strip_width]
        lappend exits [list $node $to $strip]
        if {!$last} {
            set landing [slot $array [expr {$c + $side}] [expr {-$side}]]
            set y [pad_y $array $r $to]
            pad_via $landing $y $via_length $via_width
            jog metal2 [list $x $x] $landing $y $strip_width
        }
    }

    # string ends
    # Each end leaves its pad twice: on a lane at the far side of the end
    # segment, which carries the string's current and gives that segment a
    # lane at both sides as every other has, and on a strip from the middle
    # of the pad, which senses the end's voltage.
    foreach {node at} [list 0 bottom $segments top] {
        if {$at eq "top" && $rows == $bottom_rows} continue
        lassign [lindex $place [expr {$node == 0 ? 0 : $segments - 1}]] c r direction
        if {$at eq "bottom"} {
            set side [expr {-$direction}]
            lassign {top -1} other sign
            set edge $bottom_edge
        } else {
            set side $direction
            lassign {bottom 1} other sign
            set edge $top_edge
        }
        set x [gap_x $array $c $side]
        set slot [slot $array $c $side]
        set y [pad_y $array $r $at]
        pad_via $slot $y $via_length $via_width
        jog metal2 $slot [list $x $x] $y $strip_width
        set inner [expr {[pad_y $array $r $other] - $sign * $strip_width / 2.0}]
        set strip [lane $x $inner $edge [expr {$y + $sign * $clear}] $lane_width $strip_width]
        lappend exits [list $node $at $strip]
        set stub [slot $array $c 0]
        pad_via $stub $y $via_length $via_width
        set y [expr {$y - $sign * $patch}]
        rect metal2 [lindex $stub 0] [expr {min($y, $edge)}] [lindex $stub 1] [expr {max($y, $edge)}]
        lappend exits [list $node $at $stub]
    }

    # folds
    # A fold is drawn as one more tap joint: the two lanes of its column meet
    # through a U over the dummy's heads, as long as a lane between the pads
    # of one row, so that every joint carries the same metal.
    set lane_length [expr {[pad_y $array 0 top] - [pad_y $array 0 bottom]}]
    set half [expr {$lane_width / 2.0}]
    for {set r 0} {$r < $rows - 1} {incr r} {
        lassign [lindex $place [expr {($r + 1) * $per_row - 1}]] c - direction
        set x [gap_x $array $c $direction]
        set low [pad_y $array $r top]
        set high [pad_y $array [expr {$r + 1}] bottom]
        set reach [expr {$direction * ($lane_length - ($high - $low)) / 2.0}]
        set middle [expr {($low + $high) / 2.0}]
        lassign [list [expr {$middle - 0.4}] [expr {$middle + 0.4}]] leg1 leg2
        rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$leg1 + $half}]
        rect metal2 [expr {$x - $half}] [expr {$leg2 - $half}] [expr {$x + $half}] $high
        foreach y [list $leg1 $leg2] {
            rect metal2 [expr {min($x, $x + $reach) - $half}] [expr {$y - $half}] \
                [expr {max($x, $x + $reach) + $half}] [expr {$y + $half}]
        }
        rect metal2 [expr {$x + $reach - $half}] [expr {$leg1 - $half}] [expr {$x + $reach + $half}] [expr {$leg2 + $half}]
    }

    # dummies to the guard ring
    set guard_inner [expr {$half_width + 0.45}]
    set guard_outer [expr {$half_width + 0.68}]
    set guard_bottom [expr {$y0 - $half_height - 0.54}]
    set guard_top [expr {$y0 + $half_height + 0.54}]
    set half_pad [expr {[dict get $array pad_height] / 2.0}]
    set pad_half_width [dict get $array pad_half_width]
    set left [column_x $array 0]
    set right [column_x $array [expr {$columns - 1}]]
    for {set r 0} {$r < $rows} {incr r} {
        foreach end {bottom top} {
            set y [pad_y $array $r $end]
            rect metal1 [expr {$x0 - $guard_outer}] [expr {$y - $half_pad}] \
                [expr {$left - $pad_half_width + 0.5}] [expr {$y + $half_pad}]
            rect metal1 [expr {$right + $pad_half_width - 0.5}] [expr {$y - $half_pad}] \
                [expr {$x0 + $guard_outer}] [expr {$y + $half_pad}]
        }
    }

    # ports
    foreach exit [lsort -integer -index 0 $exits] {
        lassign $exit k edge strip
        lassign $strip a b
        if {$edge eq "bottom"} {
            pin t$k metal2 $a $bottom_edge $b [expr {$bottom_edge + $pin_length}] [expr {$k + 1}]
        } else {
            pin t$k metal2 $a [expr {$top_edge - $pin_length}] $b $top_edge [expr {$k + 1}]
        }
    }
    set index [expr {$segments + 2}]
    pin vss metal1 [expr {$x0 - $guard_outer}] $guard_bottom [expr {$x0 - $guard_inner}] $guard_top $index
    pin vss metal1 [expr {$x0 + $guard_inner}] $guard_bottom [expr {$x0 + $guard_outer}] $guard_top $index
}

if {[catch draw_main_string message]} {
    fail $message
}
finish_cell main_string kit
