source $env(PRISTA_ROOT)/layout/mos.tcl

set cell $env(PRISTA_CELL)
set sizes [read_sizes $cell]
start_cell $cell

lassign [place_pair $sizes] nfet pfet strap_y

# a on even strips, b on odd strips
set a_xs [concat [strips_to_strap $nfet 0 $strap_y] [strips_to_strap $pfet 0 $strap_y]]
set b_xs [concat [strips_to_strap $nfet 1 -$strap_y] [strips_to_strap $pfet 1 -$strap_y]]
set a_strap [strap [lindex $a_xs 0] [lindex $a_xs end] $strap_y]
set b_strap [strap [lindex $b_xs 0] [lindex $b_xs end] -$strap_y]

set en_bus [gate_bus $nfet right]
set enb_bus [gate_bus $pfet left]

# ports
pin a metal2 {*}$a_strap
pin b metal2 {*}$b_strap
pin en metal1 {*}$en_bus
pin enb metal1 {*}$enb_bus
ring_pin vss $nfet left
ring_pin vdd $pfet right

finish_cell $cell
