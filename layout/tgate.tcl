source $env(PRISTA_ROOT)/layout/mos.tcl

set cell $env(PRISTA_CELL)
set sizes [read_sizes $cell]
set length [size_of $sizes l]
start_cell $cell

# nfet on the left, pfet on the right, both centred on y = 0
set nfet [place_mos mn n [dict get $sizes nfet] [size_of $sizes wn] $length [size_of $sizes nfn] 0 0 left]
set spacing [expr {[dict get $nfet ring_x] + 0.21 + 0.6 + 0.265}]
set pfet_fingers [size_of $sizes nfp]
set pfet_ring [expr {$pfet_fingers * ($length + $finger_pitch_extra) / 2.0 + $ring_inset}]
set pfet_x [expr {round(($spacing + $pfet_ring) / 0.01) * 0.01}]
set pfet [place_mos mp p [dict get $sizes pfet] [size_of $sizes wp] $length $pfet_fingers $pfet_x 0 right]

set strap_y [expr {min([dict get $nfet half], [dict get $pfet half]) / 2.0}]
if {$strap_y < 0.2} {fail "fingers too narrow for two straps"}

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
