package require json

# drawing units
set grid 0.005
set pad_height 2.105
set pad_half_width 0.295
set via_width 0.26
set via_length 1.4
set strip_width 0.3
set lane_width 0.2
set array_gap 0.6
set pin_length 0.5

proc fail {message} {
    puts stderr "interp_string: $message"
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
    puts [format "interp_string: pin %s %s %.3f %.3f %.3f %.3f" $name $layer $x0 $y0 $x1 $y1]
}

# sizes
# The width and lengths come from prista, so that the drawn pieces are the
# netlist's: the unit from r_ohm, the ends from the loading correction.
proc lengths {} {
    set python [file join $::env(PRISTA_ROOT) .venv bin python]
    set script {
import json, sys
from prista import cells, kit
try:
    sizes = json.load(open(sys.argv[1]))
except (OSError, ValueError):
    sys.exit(f"cannot read sizes from {sys.argv[1]}")
for key in ("interp_string", "main_string"):
    if not isinstance(sizes, dict) or not isinstance(sizes.get(key), dict):
        sys.exit(f"no entry {key}")
try:
    cells.main_string(sizes["main_string"])
    part = cells.interp_string(sizes["interp_string"], cells.main_ohm(sizes["main_string"]))
except cells.SizeError as error:
    sys.exit(str(error))
taps = cells.count(sizes["interp_string"], "taps", "interp_string")
device = sizes["interp_string"]["device"]
print(device, kit.WIDTH_UM[device], taps, float(part.instances["ri0"].of.params.l),
      float(part.instances["ra"].of.params.l))
}
    if {[catch {exec $python -c $script $::env(PRISTA_SIZES) 2>@1} result]} {
        fail [lindex [split $result \n] 0]
    }
    return $result
}

# one row of a generated array
# The pitches restate the spacing rules of the kit's generator, so they
# are checked against the bounding box of the array it draws.
proc resistor_row {device w l columns} {
    global pad_height
    set pitch [expr {$w + 0.48}]
    set poly_length [expr {$l + 4.16}]
    set half_width [expr {($columns * $pitch - 0.48) / 2.0}]
    set half_height [expr {$poly_length / 2.0}]
    set cell [magic::gencell_makecell sky130::$device w $w l $l \
        nx $columns m 1 guard 1 full_metal 1 viagl 100 viagr 100]
    load $cell
    select top cell
    set drawn [select bbox]
    set expected [list [internal [expr {-$half_width - 0.83}]] [internal [expr {-$half_height - 0.83}]] \
        [internal [expr {$half_width + 0.83}]] [internal [expr {$half_height + 0.83}]]]
    foreach a $drawn b $expected {
        if {abs($a - $b) > 1} {
            fail "array $cell spans $drawn, expected $expected"
        }
    }
    load interp_string
    select clear
    return [dict create cell $cell columns $columns pitch $pitch half_width $half_width \
        half_height $half_height pad_offset [expr {$half_height - 0.03 - $pad_height / 2.0}]]
}

proc place {row x y} {
    box values 0 0 0 0
    getcell [dict get $row cell] child 0 0 parent [internal $x] [internal $y]
    dict set row x $x
    dict set row y $y
    return $row
}

# array geometry
proc column_x {row c} {
    set columns [dict get $row columns]
    return [expr {[dict get $row x] + ($c - ($columns - 1) / 2.0) * [dict get $row pitch]}]
}

proc pad_y {row end} {
    set y [dict get $row y]
    if {$end eq "top"} {
        return [expr {$y + [dict get $row pad_offset]}]
    }
    return [expr {$y - [dict get $row pad_offset]}]
}

proc guard {row} {
    set x [dict get $row x]
    set y [dict get $row y]
    set half_width [dict get $row half_width]
    set half_height [dict get $row half_height]
    return [list [expr {$x - $half_width - 0.68}] [expr {$x - $half_width - 0.45}] \
        [expr {$x + $half_width + 0.45}] [expr {$x + $half_width + 0.68}] \
        [expr {$y - $half_height - 0.54}] [expr {$y + $half_height + 0.54}]]
}

# a pad's via at one side
proc via_slot {row c side} {
    global pad_half_width via_width
    set x [column_x $row $c]
    return [lsort -real [list [expr {$x + $side * $pad_half_width}] \
        [expr {$x + $side * ($pad_half_width - $via_width)}]]]
}

proc gap_x {row c side} {
    return [expr {[column_x $row $c] + $side * [dict get $row pitch] / 2.0}]
}

proc via {slot y} {
    global via_length
    lassign $slot a b
    set half [expr {$via_length / 2.0}]
    rect metal2 $a [expr {$y - $half - 0.1}] $b [expr {$y + $half + 0.1}]
    rect via1 $a [expr {$y - $half}] $b [expr {$y + $half}]
}

proc jog {from to y} {
    global strip_width
    set span [lsort -real [concat $from $to]]
    set half [expr {$strip_width / 2.0}]
    rect metal2 [lindex $span 0] [expr {$y - $half}] [lindex $span end] [expr {$y + $half}]
}

# A lane runs in the gap between two columns from y0 to y1, narrow beside
# the bodies; an exit widens to a strip from the bottom edge up to wide.
proc lane {x y0 y1 {wide ""}} {
    global lane_width strip_width
    set half [expr {$lane_width / 2.0}]
    set low [expr {min($y0, $y1)}]
    rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] [expr {max($y0, $y1)}]
    set half [expr {$strip_width / 2.0}]
    if {$wide ne ""} {
        rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $wide
    }
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

# dummies to the guard ring
proc short_dummies {row} {
    global pad_height pad_half_width
    lassign [guard $row] left_outer left_inner right_inner right_outer
    set half_pad [expr {$pad_height / 2.0}]
    set left [column_x $row 0]
    set right [column_x $row [expr {[dict get $row columns] - 1}]]
    foreach end {bottom top} {
        set y [pad_y $row $end]
        rect metal1 $left_outer [expr {$y - $half_pad}] [expr {$left + $pad_half_width}] [expr {$y + $half_pad}]
        rect metal1 [expr {$right - $pad_half_width}] [expr {$y - $half_pad}] $right_outer [expr {$y + $half_pad}]
    }
}

proc draw {} {
    global via_length pin_length array_gap strip_width

    # sizes
    lassign [lengths] device w taps unit_length end_length
    if {$device ne "sky130_fd_pr__res_xhigh_po_0p69"} {
        fail "no layout for $device"
    }
    set units [expr {$taps - 1}]

    # resistor arrays
    # The units share one row between two dummies. Each end piece has a row
    # of its own between two dummies of its length, of the same width and
    # pitch; ra sits left of the units and rb right of them, level with the
    # units' centre, so the two ends together share the units' centroid.
    cellname create interp_string
    load interp_string
    units internal
    set ends [resistor_row $device $w $end_length 3]
    set string [resistor_row $device $w $unit_length [expr {$units + 2}]]

    # placement with the origin at the lower left
    set y0 [expr {[dict get $string half_height] + 0.775 + $pin_length}]
    set end_span [expr {[dict get $ends half_width] + 0.775}]
    set string_span [expr {[dict get $string half_width] + 0.775}]
    set low [place $ends $end_span $y0]
    set x0 [expr {2 * $end_span + $array_gap + $string_span}]
    set string [place $string $x0 $y0]
    set high [place $ends [expr {$x0 + $string_span + $array_gap + $end_span}] $y0]
    set bottom_edge 0.0
    set patch [expr {$via_length / 2.0 + 0.1}]
    set half_strip [expr {$strip_width / 2.0}]
    set exits {}

    # The end pieces join the units at the level of the units' bottom pads,
    # below both end arrays, and the exits widen below that level.
    set joint [pad_y $string bottom]
    set wide [expr {$joint - $patch - 0.2}]

    # units
    # Every unit keeps its n end at the bottom. Its top pad joins the next
    # unit's bottom pad through a lane in the gap between them, never over a
    # body, and the lane goes on to the bottom edge as the tap's exit.
    set y [pad_y $string top]
    for {set k 0} {$k < $units} {incr k} {
        set c [expr {$k + 1}]
        set x [gap_x $string $c 1]
        set slot [via_slot $string $c 1]
        via $slot $y
        jog $slot [list $x $x] $y
        lappend exits [list i[expr {$k + 1}] [lane $x [expr {$y + $half_strip}] $bottom_edge $wide]]
        if {$k < $units - 1} {
            set landing [via_slot $string [expr {$c + 1}] -1]
            via $landing $joint
            jog [list $x $x] $landing $joint
        }
    }

    # end pieces
    # ra runs from bottom to i0 and rb from i15 to top. Each has a lane at
    # both sides over its whole length, as every unit has, and so has the
    # first unit, whose left lane is a stub of i0.
    set top [expr {[pad_y $low top] + $half_strip}]
    set lanes {}
    foreach {row side at} [list $low -1 bottom $low 1 top $high -1 bottom $high 1 top] {
        set x [gap_x $row 1 $side]
        set slot [via_slot $row 1 $side]
        via $slot [pad_y $row $at]
        jog $slot [list $x $x] [pad_y $row $at]
        lappend lanes $x
    }
    lassign $lanes bottom_x i0_x rb_x top_x
    lappend exits [list bottom [lane $bottom_x $top $bottom_edge $wide]]
    lappend exits [list i0 [lane $i0_x $top $bottom_edge $wide]]
    set landing [via_slot $string 1 -1]
    via $landing $joint
    jog [list $i0_x $i0_x] $landing $joint
    lane [gap_x $string 1 -1] [expr {[pad_y $string top] + $half_strip}] [expr {$joint - $half_strip}]
    lane $rb_x $top [expr {$joint - $half_strip}]
    set i15_x [gap_x $string $units 1]
    jog [list $i15_x $i15_x] [list $rb_x $rb_x] $joint
    lappend exits [list top [lane $top_x $top $bottom_edge $wide]]

    foreach row [list $low $string $high] {
        short_dummies $row
    }

    # guard rings joined on metal1
    set low_guard [guard $low]
    set string_guard [guard $string]
    set high_guard [guard $high]
    rect metal1 [lindex $low_guard 2] [lindex $low_guard 4] [lindex $string_guard 1] [lindex $low_guard 5]
    rect metal1 [lindex $string_guard 2] [lindex $high_guard 4] [lindex $high_guard 1] [lindex $high_guard 5]

    # ports
    set names {bottom top}
    for {set k 0} {$k < $taps} {incr k} {
        lappend names i$k
    }
    set index 0
    foreach name $names {
        set slot [lindex $exits [lsearch -index 0 $exits $name] 1]
        lassign $slot a b
        pin $name [incr index] metal2 $a $bottom_edge $b [expr {$bottom_edge + $pin_length}]
    }
    incr index
    pin vss $index metal1 [lindex $low_guard 0] [lindex $low_guard 4] [lindex $low_guard 1] [lindex $low_guard 5]
    pin vss $index metal1 [lindex $high_guard 2] [lindex $high_guard 4] [lindex $high_guard 3] [lindex $high_guard 5]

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
