source $env(PRISTA_ROOT)/layout/mos.tcl

set cell $env(PRISTA_CELL)
set sizes [read_sizes $cell]
start_cell $cell

lassign [place_rows $sizes] nfet_a pfet_a nfet_b pfet_b inner_a outer_a inner_b outer_b

# output on the odd strips of mna, mpa and mpb
set y_xs [concat [strips_to_strap $nfet_a 1 $inner_a] [strips_to_strap $pfet_a 1 $inner_a]]
strap [lindex $y_xs 0] [lindex $y_xs end] $inner_a
set y_xs [strips_to_strap $pfet_b 1 $inner_b]
strap [lindex $y_xs 0] [lindex $y_xs end] $inner_b
set y_riser [strap_riser [lindex $y_xs 0] $inner_b $inner_a]

# series node from the even strips of mna to the odd strips of mnb; its riser
# stands on strip 0, left of the output strap
set x_xs [strips_to_strap $nfet_a 0 $outer_a]
strap [lindex $x_xs 0] [lindex $x_xs end] $outer_a
set x_xs [strips_to_strap $nfet_b 1 $inner_b]
set first_strip [lindex [dict get $nfet_b strips] 0]
strap $first_strip [lindex $x_xs end] $inner_b
strap_riser $first_strip $inner_b $outer_a

# sources to the rings
set vss_xs [strips_to_strap $nfet_b 0 $outer_b]
strap [ring_landing $nfet_b left $outer_b] [lindex $vss_xs end] $outer_b
foreach pfet [list $pfet_a $pfet_b] height [list $outer_a $outer_b] {
    set vdd_xs [strips_to_strap $pfet 0 $height]
    strap [lindex $vdd_xs 0] [ring_landing $pfet right $height] $height
}
set vss_rail [join_rings $nfet_a $nfet_b left]
set vdd_rail [join_rings $pfet_a $pfet_b right]

# gates
set a_bar [gate_row $nfet_a $pfet_a]
set b_bar [gate_row $nfet_b $pfet_b]

# ports
pin a metal1 {*}$a_bar
pin b metal1 {*}$b_bar
pin y metal2 {*}$y_riser
pin vss metal1 {*}$vss_rail
pin vdd metal1 {*}$vdd_rail

finish_cell $cell
