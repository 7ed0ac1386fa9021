source $env(PRISTA_ROOT)/layout/lib.tcl

# drawing units
set via_width 0.26
set via_length 1.4
set strip_width 0.3
set lane_width 0.2
set array_gap 0.6
set pin_length 0.5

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
    set x [column_x $row $c]
    set pad_half_width [dict get $row pad_half_width]
    return [lsort -real [list [expr {$x + $side * $pad_half_width}] \
        [expr {$x + $side * ($pad_half_width - $::via_width)}]]]
}

# dummies to the guard ring
proc short_dummies {row} {
    lassign [guard $row] left_outer left_inner right_inner right_outer
    set half_pad [expr {[dict get $row pad_height] / 2.0}]
    set pad_half_width [dict get $row pad_half_width]
    set left [column_x $row 0]
    set right [column_x $row [expr {[dict get $row columns] - 1}]]
    foreach end {bottom top} {
        set y [pad_y $row 0 $end]
        rect metal1 $left_outer [expr {$y - $half_pad}] [expr {$left + $pad_half_width}] [expr {$y + $half_pad}]
        rect metal1 [expr {$right - $pad_half_width}] [expr {$y - $half_pad}] $right_outer [expr {$y + $half_pad}]
    }
}

proc draw_interp_string {cell} {
    global via_length pin_length array_gap strip_width lane_width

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
    start_cell $cell
    units internal
    set ends [resistor_array $cell $device $w $end_length 3 1]
    set string [resistor_array $cell $device $w $unit_length [expr {$units + 2}] 1]

    # placement with the origin at the lower left
    set y0 [expr {[dict get $string half_height] + 0.775 + $pin_length}]
    set end_span [expr {[dict get $ends half_width] + 0.775}]
    set string_span [expr {[dict get $string half_width] + 0.775}]
    set low [place_array $ends $end_span $y0]
    set x0 [expr {2 * $end_span + $array_gap + $string_span}]
    set string [place_array $string $x0 $y0]
    set high [place_array $ends [expr {$x0 + $string_span + $array_gap + $end_span}] $y0]
    set bottom_edge 0.0
    set patch [expr {$via_length / 2.0 + 0.1}]
    set half_strip [expr {$strip_width / 2.0}]
    set exits {}

    # The end pieces join the units at the level of the units' bottom pads,
    # below both end arrays, and the exits widen below that level.
    set joint [pad_y $string 0 bottom]
    set wide [expr {$joint - $patch - 0.2}]

    # units
    # Every unit keeps its n end at the bottom. Its top pad joins the next
    # unit's bottom pad through a lane in the gap between them, never over a
    # body, and the lane goes on to the bottom edge as the tap's exit.
    set y [pad_y $string 0 top]
    for {set k 0} {$k < $units} {incr k} {
        set c [expr {$k + 1}]
        set x [gap_x $string $c 1]
        set slot [via_slot $string $c 1]
        pad_via $slot $y $via_length
        jog metal2 $slot [list $x $x] $y $strip_width
        set strip [lane $x [expr {$y + $half_strip}] $bottom_edge $wide $lane_width $strip_width]
        lappend exits [list i[expr {$k + 1}] $strip]
        if {$k < $units - 1} {
            set landing [via_slot $string [expr {$c + 1}] -1]
            pad_via $landing $joint $via_length
            jog metal2 [list $x $x] $landing $joint $strip_width
        }
    }

    # end pieces
    # ra runs from bottom to i0 and rb from i15 to top. Each has a lane at
    # both sides over its whole length, as every unit has, and so has the
    # first unit, whose left lane is a stub of i0.
    set top [expr {[pad_y $low 0 top] + $half_strip}]
    set lanes {}
    foreach {row side at} [list $low -1 bottom $low 1 top $high -1 bottom $high 1 top] {
        set x [gap_x $row 1 $side]
        set slot [via_slot $row 1 $side]
        pad_via $slot [pad_y $row 0 $at] $via_length
        jog metal2 $slot [list $x $x] [pad_y $row 0 $at] $strip_width
        lappend lanes $x
    }
    lassign $lanes bottom_x i0_x rb_x top_x
    lappend exits [list bottom [lane $bottom_x $top $bottom_edge $wide $lane_width $strip_width]]
    lappend exits [list i0 [lane $i0_x $top $bottom_edge $wide $lane_width $strip_width]]
    set landing [via_slot $string 1 -1]
    pad_via $landing $joint $via_length
    jog metal2 [list $i0_x $i0_x] $landing $joint $strip_width
    vertical metal2 [gap_x $string 1 -1] [expr {[pad_y $string 0 top] + $half_strip}] [expr {$joint - $half_strip}] $lane_width
    vertical metal2 $rb_x $top [expr {$joint - $half_strip}] $lane_width
    set i15_x [gap_x $string $units 1]
    jog metal2 [list $i15_x $i15_x] [list $rb_x $rb_x] $joint $strip_width
    lappend exits [list top [lane $top_x $top $bottom_edge $wide $lane_width $strip_width]]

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
        pin $name metal2 $a $bottom_edge $b [expr {$bottom_edge + $pin_length}] [incr index]
    }
    incr index
    pin vss metal1 [lindex $low_guard 0] [lindex $low_guard 4] [lindex $low_guard 1] [lindex $low_guard 5] $index
    pin vss metal1 [lindex $high_guard 2] [lindex $high_guard 4] [lindex $high_guard 3] [lindex $high_guard 5] $index
}

if {[catch {draw_interp_string $env(PRISTA_CELL)} message]} {
    fail $message
}
finish_cell $env(PRISTA_CELL) kit
