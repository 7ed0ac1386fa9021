cap: transmission gate capacitance against tap voltage, ac at 1 MHz

vdd vdd 0 {vdd}
vss vss 0 0

* gates off, en = vss, enb = vdd; b held at the tap with no ac
xwide_off a1 b1 vss vdd vdd vss tgate
va1 a1 0 dc 0 ac 1
vb1 b1 0 0

xnarrow_off a2 b2 vss vdd vdd vss tgate_out
va2 a2 0 dc 0 ac 1
vb2 b2 0 0

* gates on, en = vdd, enb = vss; a and b driven together
xwide_on c3 c3 vdd vss vdd vss tgate
vc3 c3 0 dc 0 ac 1

xnarrow_on c4 c4 vdd vss vdd vss tgate_out
vc4 c4 0 dc 0 ac 1

.control
let f = 1e6
let w = 2*pi*f

* one ac point every 25 mV, as in the on-resistance probe
let k = 0
while k < 49
  let tap = 0.025*k
  alter va1 dc = tap
  alter vb1 dc = tap
  alter va2 dc = tap
  alter vb2 dc = tap
  alter vc3 dc = tap
  alter vc4 dc = tap
  ac lin 1 1e6 1e6

  * i() is the current into the source from its + node, negative here; Vac = 1
  let wide_coff = -imag(i(va1))/w
  let narrow_coff = -imag(i(va2))/w
  let wide_con = -imag(i(vc3))/w
  let narrow_con = -imag(i(vc4))/w
  echo "wide_coff_tap$&k = $&wide_coff"
  echo "narrow_coff_tap$&k = $&narrow_coff"
  echo "wide_con_tap$&k = $&wide_con"
  echo "narrow_con_tap$&k = $&narrow_con"

  * off wide gate at tap 0, for the hand check
  if k = 0
    let nfet_capbd = @m.xwide_off.xmn.msky130_fd_pr__nfet_01v8[capbd]
    let pfet_capbd = @m.xwide_off.xmp.msky130_fd_pr__pfet_01v8[capbd]
    echo "wide_off_nfet_capbd = $&nfet_capbd"
    echo "wide_off_pfet_capbd = $&pfet_capbd"
  end
  let k = k + 1
end
.endc
.end
