package require json

# drawing grid, um
set grid 0.005

# kit rules in um, named as in the kit's drc deck
set kit_rules {
    difftap.3 {space 0.27}
    m1.2 {space 0.14}
    m2.2 {space 0.14}
    m3.2 {space 0.3}
    m3.6 {area 0.24}
    m4.2 {space 0.3}
    via.4a {enclosure 0.055}
    via.5a {enclosure 0.085}
    via2.4 {enclosure 0.04}
    via2.4a {enclosure 0.085}
}

proc rule {name} {
    if {![dict exists $::kit_rules $name]} {fail "no kit rule $name"}
    return [lindex [dict get $::kit_rules $name] 1]
}

# Magic's via cuts are squares of the kit's cut and its least enclosure
set via_side(via1) 0.26
set via_side(via2) 0.28
set via_side(via3) 0.32

proc cell_name {} {
    if {[info exists ::env(PRISTA_CELL)]} {return $::env(PRISTA_CELL)}
    return unknown
}

proc fail {message} {
    puts stderr "layout: [cell_name]: $message"
    exit 1
}

proc internal {value} {
    return [expr {round($value / $::grid)}]
}

proc in_um {values} {
    return [lmap value $values {expr {$value * $::grid}}]
}

proc round_grid {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

# sizes
proc read_sizes {cell} {
    set path $::env(PRISTA_SIZES)
    if {[catch {open $path} handle]} {fail "cannot read $path"}
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} sizes]} {fail "$path: not JSON"}
    if {![dict exists $sizes $cell]} {fail "$path: no entry $cell"}
    return [dict get $sizes $cell]
}

proc size_of {sizes key} {
    if {![dict exists $sizes $key]} {fail "size $key missing"}
    set value [dict get $sizes $key]
    if {![string is double -strict $value] || $value <= 0} {fail "size $key is not a positive number"}
    return $value
}

proc device_of {sizes key} {
    if {![dict exists $sizes $key]} {fail "size $key missing"}
    return [dict get $sizes $key]
}

proc fingers_of {sizes key} {
    set value [size_of $sizes $key]
    if {$value != round($value)} {fail "size $key is not a whole number"}
    return [expr {int(round($value))}]
}

# cells
proc start_cell {cell} {
    drc off
    snap internal
    load $cell -force
    box values 0 0 0 0
}

# The kit names a generated device by a hash of its parameters, so two
# leaves of one parent could hold different devices under one name. Each
# takes the name of the cell that draws it instead.
proc own_devices {cell} {
    foreach child [cellname list children $cell] {
        if {[lsearch -index 0 [cellname list property $child] gencell] < 0} continue
        cellname rename $child ${cell}_[regsub {^sky130_fd_pr__} $child {}]
    }
}

# Devices are renamed after their cell unless devices is "kit", for cells
# whose generated devices keep the kit's names.
proc finish_cell {cell {devices own}} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    if {$x2 - $x1 < [internal 1] || $y2 - $y1 < [internal 1]} {fail "came out empty"}
    if {$devices eq "own"} {own_devices $cell}
    set path $::env(PRISTA_GDS)
    if {[catch {gds write $path} message] || ![file exists $path]} {
        file delete -force $path
        fail "no GDS written: $message"
    }
    quit -noprompt
}

# painting
proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc horizontal {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# a horizontal strip across every x that the lists hold
proc jog {layer from to y width} {
    set span [lsort -real [concat $from $to]]
    set half [expr {$width / 2.0}]
    rect $layer [lindex $span 0] [expr {$y - $half}] [lindex $span end] [expr {$y + $half}]
}

# Magic's drc counts only the top cell's metal in a via's surround, so the
# pads are drawn even over a leaf's own metal. A pad of 0 leaves the upper
# metal to a track that is the via's own.
# via2 on metal2 that runs along x or along y, and its metal3 pad
proc via2 {x y along {pad 0.26}} {
    set half [expr {$::via_side(via2) / 2.0}]
    set long [expr {$half + [rule via2.4a] - [rule via2.4]}]
    if {$along eq "x"} {
        rect metal2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    } else {
        rect metal2 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
    square via2 $x $y $half
    if {$pad > 0} {square metal3 $x $y $pad}
}

proc via3 {x y {pad 0.22}} {
    square via3 $x $y [expr {$::via_side(via3) / 2.0}]
    if {$pad > 0} {
        square metal3 $x $y $pad
        square metal4 $x $y $pad
    }
}

# rectangles
proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc centre_x {rect} {
    lassign $rect x1 - x2
    return [expr {($x1 + $x2) / 2.0}]
}

proc centre_y {rect} {
    lassign $rect - y1 - y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc numbered {prefix count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {lappend names $prefix$k}
    return $names
}

# ports
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make {*}$index
    puts [format "%s: pin %s %s %.3f %.3f %.3f %.3f" [cell_name] $name $layer $x1 $y1 $x2 $y2]
}

# ports gathered while drawing, then drawn in the schematic's order
proc add_pin {name layer rect} {
    dict set ::pins $name [list $layer $rect]
}

proc write_pins {names} {
    set index 0
    foreach name $names {
        if {![dict exists $::pins $name]} {fail "port $name not drawn"}
        lassign [dict get $::pins $name] layer rectangle
        pin $name $layer {*}$rectangle [incr index]
    }
}

# box of a port label of the loaded cell, in um
proc label_box {name} {
    box values 0 0 0 0
    if {[catch {findlabel $name}]} {fail "[cellname list self] has no label $name"}
    return [in_um [box values]]
}

proc bounds_of {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [in_um [list $x1 $y1 $x2 $y2]]
}

# leaves
proc leaf_gds {name} {
    set path [file join [file dirname $::env(PRISTA_GDS)] $name.gds]
    if {![file readable $path]} {fail "cannot read $path; draw the cells below [cell_name] first"}
    return $path
}

# a cell as stored in the GDS it was read from under gds readonly
proc stored_cell {name} {
    set properties [concat {*}[cellname list property $name]]
    if {![dict exists $properties GDS_FILE]} {return ""}
    set path [dict get $properties GDS_FILE]
    set start [dict get $properties GDS_START]
    set handle [open $path rb]
    seek $handle $start
    set bytes [read $handle [expr {[dict get $properties GDS_END] - $start}]]
    close $handle
    return [list $path $bytes]
}

# A leaf's GDS, read under gds readonly. Magic keeps only the last copy of
# a cell that two leaves carry, so every copy must be the same.
proc read_leaf {path} {
    set before [dict create]
    foreach name [cellname list allcells] {
        set stored [stored_cell $name]
        if {$stored ne ""} {dict set before $name $stored}
    }
    gds read $path
    dict for {name stored} $before {
        lassign $stored first bytes
        if {[lindex [stored_cell $name] 1] ne $bytes} {
            fail "$name in $path differs from $name in $first"
        }
    }
}

# a leaf read from the folder of this cell's GDS, kept in leaves with its
# bounds and every rectangle of each of its port labels, in um
proc leaf {name} {
    read_leaf [leaf_gds $name]
    load $name
    select top cell
    set bounds [in_um [box values]]
    select area label
    set ports [dict create]
    foreach text [setlabel text] rectangle [setlabel box] {
        set rectangle [in_um $rectangle]
        if {[dict exists $ports $text] && $rectangle in [dict get $ports $text]} continue
        dict lappend ports $text $rectangle
    }
    select clear
    dict set ::leaves $name [dict create bounds $bounds ports $ports]
    return [dict get $::leaves $name]
}

# instances
# a leaf point in the parent, for an instance turned by orientation (R0,
# R90 clockwise, R180, or MY mirrored left to right) with the lower left
# corner of its turned bounds at (x, y)
proc turned {name orientation x y px py} {
    lassign [dict get $::leaves $name bounds] bx1 by1 bx2 by2
    switch $orientation {
        R0 {return [list [expr {$x + $px - $bx1}] [expr {$y + $py - $by1}]]}
        R90 {return [list [expr {$x + $py - $by1}] [expr {$y - $px + $bx2}]]}
        R180 {return [list [expr {$x - $px + $bx2}] [expr {$y - $py + $by2}]]}
        MY {return [list [expr {$x - $px + $bx2}] [expr {$y + $py - $by1}]]}
    }
    fail "no orientation $orientation"
}

# a leaf rectangle in the parent
proc placed {name orientation x y rect} {
    lassign $rect x1 y1 x2 y2
    lassign [turned $name $orientation $x $y $x1 $y1] ax ay
    lassign [turned $name $orientation $x $y $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc extent {name orientation} {
    lassign [dict get $::leaves $name bounds] bx1 by1 bx2 by2
    if {$orientation eq "R90"} {return [list [expr {$by2 - $by1}] [expr {$bx2 - $bx1}]]}
    return [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
}

# an instance placed; returns each port's rectangles in the parent, sorted
# from low to high
proc place {name instance orientation x y} {
    box values 0 0 0 0
    getcell $name
    identify $instance
    switch $orientation {
        R90 {clockwise 90}
        R180 {clockwise 180}
        MY {sideways}
    }
    select cell $instance
    lassign [box values] x1 y1
    set dx [expr {[internal $x] - $x1}]
    set dy [expr {[internal $y] - $y1}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
    set ports [dict create]
    dict for {port rects} [dict get $::leaves $name ports] {
        set rects [lmap rect $rects {placed $name $orientation $x $y $rect}]
        dict set ports $port [lsort -real -index 1 [lsort -real -index 0 $rects]]
    }
    return $ports
}

proc pin_rect {ports name {which 0}} {
    if {![dict exists $ports $name]} {fail "no port $name"}
    set rects [dict get $ports $name]
    if {$which eq "end"} {return [lindex $rects end]}
    return [lindex $rects $which]
}

# resistor arrays
# The kit's res_xhigh_po heads, measured from its generator: the pad's
# height, and its inset from the end of the poly and from the side of the
# body.
set resistor_pad(sky130_fd_pr__res_xhigh_po_5p73) {2.045 0.06 0.02}
set resistor_pad(sky130_fd_pr__res_xhigh_po_0p69) {2.105 0.03 0.05}

# An array of rows by columns resistors in one generated cell with one
# guard ring, the outer ones dummies. The pitches restate the spacing rules
# of the kit's generator, so they are checked against the bounding box of
# the array that it draws.
proc array_geometry {device w l columns rows} {
    if {![info exists ::resistor_pad($device)]} {fail "no layout for $device"}
    lassign $::resistor_pad($device) pad_height end_inset side_inset
    set pitch [expr {$w + 0.48}]
    set poly_length [expr {$l + 4.16}]
    set row_pitch [expr {$poly_length + 0.52}]
    return [dict create columns $columns rows $rows pitch $pitch row_pitch $row_pitch \
        half_width [expr {($columns * $pitch - 0.48) / 2.0}] \
        half_height [expr {(($rows - 1) * $row_pitch + $poly_length) / 2.0}] \
        pad_height $pad_height pad_half_width [expr {$w / 2.0 - $side_inset}] \
        pad_offset [expr {$poly_length / 2.0 - $end_inset - $pad_height / 2.0}]]
}

# the box that the generator should draw, in internal units
proc array_box {geometry} {
    set half_width [expr {[dict get $geometry half_width] + 0.83}]
    set half_height [expr {[dict get $geometry half_height] + 0.83}]
    return [lmap value [list [expr {-$half_width}] [expr {-$half_height}] $half_width $half_height] {internal $value}]
}

proc resistor_array {parent device w l columns rows} {
    set geometry [array_geometry $device $w $l $columns $rows]
    set cell [magic::gencell_makecell sky130::$device w $w l $l \
        nx $columns m $rows guard 1 full_metal 1 viagl 100 viagr 100]
    load $cell
    select top cell
    set drawn [box values]
    set expected [array_box $geometry]
    foreach a $drawn b $expected {
        if {abs($a - $b) > 1} {fail "array $cell spans $drawn, expected $expected"}
    }
    load $parent
    select clear
    return [dict set geometry cell $cell]
}

# an array with its centre at (x, y)
proc place_array {array x y} {
    box values 0 0 0 0
    getcell [dict get $array cell] child 0 0 parent [internal $x] [internal $y]
    dict set array x $x
    dict set array y $y
    return $array
}

proc column_x {array c} {
    set columns [dict get $array columns]
    return [expr {[dict get $array x] + ($c - ($columns - 1) / 2.0) * [dict get $array pitch]}]
}

proc row_y {array r} {
    set rows [dict get $array rows]
    return [expr {[dict get $array y] + ($r - ($rows - 1) / 2.0) * [dict get $array row_pitch]}]
}

# the centre of the pads at the top or bottom end of row r
proc pad_y {array r end} {
    set y [row_y $array $r]
    if {$end eq "top"} {
        return [expr {$y + [dict get $array pad_offset]}]
    }
    return [expr {$y - [dict get $array pad_offset]}]
}

# the middle of the gap at one side (-1 or 1) of column c
proc gap_x {array c side} {
    return [expr {[column_x $array $c] + $side * [dict get $array pitch] / 2.0}]
}

# via1 through a slot of a pad, its cut centred in the slot and width wide,
# or filling the slot, with metal2 0.1 um past the cut's ends
proc pad_via {slot y length {width ""}} {
    lassign $slot a b
    set half [expr {$length / 2.0}]
    rect metal2 $a [expr {$y - $half - 0.1}] $b [expr {$y + $half + 0.1}]
    if {$width eq ""} {
        rect via1 $a [expr {$y - $half}] $b [expr {$y + $half}]
        return
    }
    set inset [expr {($b - $a - $width) / 2.0}]
    rect via1 [expr {$a + $inset}] [expr {$y - $half}] [expr {$b - $inset}] [expr {$y + $half}]
}

# A lane runs in the gap between two columns at x, narrow from y to the
# cell edge at edge, and widens to a strip from wide to the edge; returns
# the strip's span.
proc lane {x y edge wide narrow broad} {
    vertical metal2 $x $y $edge $narrow
    vertical metal2 $x $wide $edge $broad
    set half [expr {$broad / 2.0}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}
