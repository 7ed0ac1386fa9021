rtable: res_xhigh_po resistance against drawn length

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param len = 1

* 75 mV across each width, the voltage of one main segment
v0p35 a0p35 0 0.075
v0p69 a0p69 0 0.075
v1p41 a1p41 0 0.075
v2p85 a2p85 0 0.075
v5p73 a5p73 0 0.075
x0p35 a0p35 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={len}
x0p69 a0p69 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={len}
x1p41 a1p41 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={len}
x2p85 a2p85 0 0 sky130_fd_pr__res_xhigh_po_2p85 l={len}
x5p73 a5p73 0 0 sky130_fd_pr__res_xhigh_po_5p73 l={len}

.control
set num_threads=1
foreach length 1 2 5 10 20
  alterparam len = $length
  reset
  op
  foreach width 0p35 0p69 1p41 2p85 5p73
    let r = -0.075/i(v$width)
    echo "r_{$width}_l$length = $&r"
  end
end
.endc
.end
