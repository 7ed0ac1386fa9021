source $env(PRISTA_ROOT)/layout/mos.tcl

set cell $env(PRISTA_CELL)
set sizes [read_sizes $cell]
start_cell $cell

lassign [place_rows $sizes] nfet_a pfet_a nfet_b pfet_b inner_a outer_a inner_b outer_b

# the series node takes the pfets' last strip, whatever the finger count, so
# that its riser stands right of the output strap
set last [expr {[dict get $pfet_a fingers] % 2}]
set first [expr {1 - $last}]

# output on the odd strips of mna and mnb and on mpb
set y_xs [concat [strips_to_strap $nfet_b 1 $inner_b] [strips_to_strap $pfet_b $first $inner_b]]
strap [lindex $y_xs 0] [lindex $y_xs end] $inner_b
set y_xs [strips_to_strap $nfet_a 1 $inner_a]
strap [lindex $y_xs 0] [lindex $y_xs end] $inner_a
set y_riser [strap_riser [lindex $y_xs 0] $inner_b $inner_a]

# series node from mpb up to mpa
set x_xs [strips_to_strap $pfet_b $last $outer_b]
strap [lindex $x_xs 0] [lindex $x_xs end] $outer_b
set x_xs [strips_to_strap $pfet_a $last $inner_a]
strap [lindex $x_xs 0] [lindex $x_xs end] $inner_a
strap_riser [lindex $x_xs end] $outer_b $inner_a

# sources to the rings
foreach nfet [list $nfet_a $nfet_b] height [list $outer_a $outer_b] {
    set vss_xs [strips_to_strap $nfet 0 $height]
    strap [ring_landing $nfet left $height] [lindex $vss_xs end] $height
}
set vdd_xs [strips_to_strap $pfet_a $first $outer_a]
strap [lindex $vdd_xs 0] [ring_landing $pfet_a right $outer_a] $outer_a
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
