rtemp: one main string segment against temperature

* segment 0 alone, the taps above it carry no current
vss vss 0 0
vseg t1 0 0.075
xmain vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss main_string

.control
op
let current = -i(vseg)
let total = 0.075/current
let body = (v(xmain.xrs0.x0.t1) - v(xmain.xrs0.x0.t2))/current
let heads = total - body
echo "segment_ohm = $&total"
echo "body_ohm = $&body"
echo "heads_ohm = $&heads"
.endc
.end
