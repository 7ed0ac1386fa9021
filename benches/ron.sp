ron: transmission gate on-resistance against tap voltage

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd - drop}
.param drop = 0

* gates on, en at vdd less the drop of an outside driver, enb = vss
xwide a1 b1 en vss vdd vss tgate
va1 a1 0 0.0005
vb1 b1 0 -0.0005

xnarrow a2 b2 en vss vdd vss tgate_out
va2 a2 0 0.0005
vb2 b2 0 -0.0005

.control
let dv = 0.001
let wide_worst = 0
let narrow_worst = 0
let wide_worst_tap = 0
let narrow_worst_tap = 0

* one operating point every 25 mV, so that the taps of any vref up to 1.2 V lie near a point
let k = 0
while k < 49
  let tap = 0.025*k
  let high = tap + dv/2
  let low = tap - dv/2
  alter va1 dc = high
  alter vb1 dc = low
  alter va2 dc = high
  alter vb2 dc = low
  op
  let wide = dv/i(vb1)
  let narrow = dv/i(vb2)
  echo "wide_tap$&k = $&wide"
  echo "narrow_tap$&k = $&narrow"
  if wide > wide_worst
    let wide_worst = wide
    let wide_worst_tap = tap
  end
  if narrow > narrow_worst
    let narrow_worst = narrow
    let narrow_worst_tap = tap
  end

  * nfet alone at tap 0, for the hand calculation
  if k = 0
    let nfet_id = @m.xwide.xmn.msky130_fd_pr__nfet_01v8[id]
    let nfet_vth = @m.xwide.xmn.msky130_fd_pr__nfet_01v8[vth]
    let nfet_gds = @m.xwide.xmn.msky130_fd_pr__nfet_01v8[gds]
    let nfet_vds = @m.xwide.xmn.msky130_fd_pr__nfet_01v8[vds]
    let pfet_id = @m.xwide.xmp.msky130_fd_pr__pfet_01v8[id]
    echo "wide_nfet_id = $&nfet_id"
    echo "wide_nfet_vth = $&nfet_vth"
    echo "wide_nfet_gds = $&nfet_gds"
    echo "wide_nfet_vds = $&nfet_vds"
    echo "wide_pfet_id = $&pfet_id"
  end
  let k = k + 1
end

echo "wide_worst_ohm = $&wide_worst"
echo "wide_worst_tap_v = $&wide_worst_tap"
echo "narrow_worst_ohm = $&narrow_worst"
echo "narrow_worst_tap_v = $&narrow_worst_tap"
.endc
.end
