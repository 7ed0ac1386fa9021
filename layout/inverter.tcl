source $env(PRISTA_ROOT)/layout/mos.tcl

set cell $env(PRISTA_CELL)
set sizes [read_sizes $cell]
start_cell $cell

lassign [place_pair $sizes] nfet pfet strap_y

# drains on the odd strips
set y_xs [concat [strips_to_strap $nfet 1 $strap_y] [strips_to_strap $pfet 1 $strap_y]]
set y_strap [strap [lindex $y_xs 0] [lindex $y_xs end] $strap_y]

# sources to their own rings
set vss_xs [strips_to_strap $nfet 0 -$strap_y]
strap [ring_landing $nfet left -$strap_y] [lindex $vss_xs end] -$strap_y
set vdd_xs [strips_to_strap $pfet 0 -$strap_y]
strap [lindex $vdd_xs 0] [ring_landing $pfet right -$strap_y] -$strap_y

# gates joined between the devices
set a_bar [gate_row $nfet $pfet]

# ports
pin a metal1 {*}$a_bar
pin y metal2 {*}$y_strap
ring_pin vss $nfet left
ring_pin vdd $pfet right

finish_cell $cell
