package require json

# drawing units
set grid 0.005
set via_width 0.32
set via_length 1.4
set strip_width 0.5
set lane_width 0.28
set pin_length 0.5

proc fail {message} {
    puts stderr "main_string: $message"
    exit 1
}

proc internal {value} {
    return [expr {int(round($value / $::grid))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    puts [format "main_string: pin %s %s %.3f %.3f %.3f %.3f" $name $layer $x0 $y0 $x1 $y1]
}

# array geometry
proc pad_y {r end} {
    global row_y pad_offset
    set y [lindex $row_y $r]
    if {$end eq "top"} {
        return [expr {$y + $pad_offset}]
    }
    return [expr {$y - $pad_offset}]
}

# the via slot at one side of a column's pad, or at its middle
proc slot {c side} {
    global column_x pad_half_width strip_width
    set x [lindex $column_x $c]
    if {$side == 0} {
        return [list [expr {$x - $strip_width / 2.0}] [expr {$x + $strip_width / 2.0}]]
    }
    set outer [expr {$x + $side * ($pad_half_width - 0.1)}]
    set inner [expr {$outer - $side * $strip_width}]
    return [lsort -real [list $outer $inner]]
}

proc gap_x {c side} {
    global column_x column_pitch
    return [expr {[lindex $column_x $c] + $side * $column_pitch / 2.0}]
}

proc via {slot y} {
    global via_width via_length
    lassign $slot a b
    set inset [expr {($b - $a - $via_width) / 2.0}]
    set half [expr {$via_length / 2.0}]
    rect metal2 $a [expr {$y - $half - 0.1}] $b [expr {$y + $half + 0.1}]
    rect via1 [expr {$a + $inset}] [expr {$y - $half}] [expr {$b - $inset}] [expr {$y + $half}]
}

proc jog {from to y} {
    global strip_width
    set span [lsort -real [concat $from $to]]
    set half [expr {$strip_width / 2.0}]
    rect metal2 [lindex $span 0] [expr {$y - $half}] [lindex $span end] [expr {$y + $half}]
}

# A lane runs in the gap between two columns from y, at a pad, to the
# cell edge at edge. It is narrow in the gap and widens to a strip from
# wide, past the pads' vias, to the edge.
proc lane {x y edge wide} {
    global lane_width strip_width
    set half [expr {$lane_width / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {min($y, $edge)}] [expr {$x + $half}] [expr {max($y, $edge)}]
    set half [expr {$strip_width / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {min($wide, $edge)}] [expr {$x + $half}] [expr {max($wide, $edge)}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

proc draw {} {
    global column_x column_pitch row_y pad_offset pad_half_width strip_width lane_width pin_length via_length grid

    # sizes
    set file [open $::env(PRISTA_SIZES)]
    set sizes [dict get [::json::json2dict [read $file]] main_string]
    close $file
    set device [dict get $sizes device]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set segments [dict get $sizes segments]
    set rows [dict get $sizes rows]
    if {$device ne "sky130_fd_pr__res_xhigh_po_5p73" || $w != 5.73} {
        fail "no layout for $device with w $w"
    }
    if {$rows < 1 || $segments % $rows != 0} {
        fail "$segments segments do not fill $rows rows"
    }
    set per_row [expr {$segments / $rows}]
    set columns [expr {$per_row + 2}]
    set bottom_rows [expr {($rows + 1) / 2}]

    # The pitches restate the spacing rules of the kit's generator, so they
    # are checked against the bounding box of the array it draws.
    set column_pitch [expr {$w + 0.48}]
    set poly_length [expr {$l + 4.16}]
    set row_pitch [expr {$poly_length + 0.52}]
    set pad_height 2.045
    set pad_half_width [expr {$w / 2.0 - 0.02}]
    set pad_offset [expr {$poly_length / 2.0 - 0.06 - $pad_height / 2.0}]
    set array_half_width [expr {($columns * $column_pitch - 0.48) / 2.0}]
    set array_half_height [expr {($rows * $row_pitch - 0.52) / 2.0}]

    # resistor array
    # Segments and dummies share one generated cell and one guard ring, so
    # every segment sees the same neighbours.
    cellname create main_string
    load main_string
    units internal
    set array [magic::gencell_makecell sky130::$device w $w l $l \
        nx $columns m $rows guard 1 full_metal 1 viagl 100 viagr 100]
    load $array
    select top cell
    set drawn [select bbox]
    set expected [list [internal [expr {-$array_half_width - 0.83}]] \
        [internal [expr {-$array_half_height - 0.83}]] \
        [internal [expr {$array_half_width + 0.83}]] \
        [internal [expr {$array_half_height + 0.83}]]]
    foreach a $drawn b $expected {
        if {abs($a - $b) > 1} {
            fail "array $array spans $drawn, expected $expected"
        }
    }
    load main_string
    select clear

    # placement with the origin at the lower left
    set x0 [expr {$array_half_width + 0.775}]
    set y0 [expr {$array_half_height + 0.775 + $pin_length}]
    set bottom_edge 0.0
    set top_edge [expr {2.0 * $y0}]
    box values 0 0 0 0
    getcell $array child 0 0 parent [internal $x0] [internal $y0]
    set column_x {}
    set row_y {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend column_x [expr {$x0 + ($c - ($columns - 1) / 2.0) * $column_pitch}]
    }
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_y [expr {$y0 + ($r - ($rows - 1) / 2.0) * $row_pitch}]
    }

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
        set x [gap_x $c $side]
        set slot [slot $c $side]
        set y [pad_y $r $from]
        via $slot $y
        jog $slot [list $x $x] $y
        set wide [expr {[pad_y $r $to] + $sign * $clear}]
        lappend exits [list $node $to [lane $x [expr {$y - $sign * $strip_width / 2.0}] $edge $wide]]
        if {!$last} {
            set landing [slot [expr {$c + $side}] [expr {-$side}]]
            set y [pad_y $r $to]
            via $landing $y
            jog [list $x $x] $landing $y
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
        set x [gap_x $c $side]
        set slot [slot $c $side]
        set y [pad_y $r $at]
        via $slot $y
        jog $slot [list $x $x] $y
        set inner [expr {[pad_y $r $other] - $sign * $strip_width / 2.0}]
        lappend exits [list $node $at [lane $x $inner $edge [expr {$y + $sign * $clear}]]]
        set stub [slot $c 0]
        via $stub $y
        set y [expr {$y - $sign * $patch}]
        rect metal2 [lindex $stub 0] [expr {min($y, $edge)}] [lindex $stub 1] [expr {max($y, $edge)}]
        lappend exits [list $node $at $stub]
    }

    # folds
    # A fold is drawn as one more tap joint: the two lanes of its column meet
    # through a U over the dummy's heads, as long as a lane between the pads
    # of one row, so that every joint carries the same metal.
    set lane_length [expr {[pad_y 0 top] - [pad_y 0 bottom]}]
    set half [expr {$lane_width / 2.0}]
    for {set r 0} {$r < $rows - 1} {incr r} {
        lassign [lindex $place [expr {($r + 1) * $per_row - 1}]] c - direction
        set x [gap_x $c $direction]
        set low [pad_y $r top]
        set high [pad_y [expr {$r + 1}] bottom]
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
    set guard_inner [expr {$array_half_width + 0.45}]
    set guard_outer [expr {$array_half_width + 0.68}]
    set guard_bottom [expr {$y0 - $array_half_height - 0.54}]
    set guard_top [expr {$y0 + $array_half_height + 0.54}]
    set half_pad [expr {$pad_height / 2.0}]
    set left [lindex $column_x 0]
    set right [lindex $column_x end]
    for {set r 0} {$r < $rows} {incr r} {
        foreach end {bottom top} {
            set y [pad_y $r $end]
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
            pin t$k [expr {$k + 1}] metal2 $a $bottom_edge $b [expr {$bottom_edge + $pin_length}]
        } else {
            pin t$k [expr {$k + 1}] metal2 $a [expr {$top_edge - $pin_length}] $b $top_edge
        }
    }
    set index [expr {$segments + 2}]
    pin vss $index metal1 [expr {$x0 - $guard_outer}] $guard_bottom [expr {$x0 - $guard_inner}] $guard_top
    pin vss $index metal1 [expr {$x0 + $guard_inner}] $guard_bottom [expr {$x0 + $guard_outer}] $guard_top

    select top cell
    set bounds [select bbox]
    select clear
    if {[lindex $bounds 2] - [lindex $bounds 0] < 200 || [lindex $bounds 3] - [lindex $bounds 1] < 200} {
        fail "top cell spans only $bounds"
    }
}

if {[catch draw message]} {
    fail $message
}
if {[catch {gds write $env(PRISTA_GDS)} message] || ![file exists $env(PRISTA_GDS)]} {
    file delete -force $env(PRISTA_GDS)
    fail "no GDS written: $message"
}
quit -noprompt
