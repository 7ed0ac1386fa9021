static: dac8 transfer curve, one operating point a code

xdut d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vout vdd vss dac8

vdd vdd 0 {vdd}
vss vss 0 0
* references from conditions.spice, which prista netlist writes from the specification
vrefp vrefp 0 {vrefp_v}
vrefn vrefn 0 {vrefn_v}

vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0

.control
let codes = vector(256) * 0 - 1
let vout_v = vector(256) * 0
let iref_a = vector(256) * 0
let high = vector(1) * 0

* code ramp, alter without reset
* a high bit is driven at v(vdd), read from the point of code 0, where every bit is low
let code = 0
while code < 256
  let bit = 0
  while bit < 8
    let level = high * (floor(code / 2^bit) % 2)
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  op

  * gmin stepping can end on a false point with nodes beyond the rails; solve such a code
  * once more with gmin raised to 1e-10, and leave any point still false to the post script
  let false = v(vout) gt vrefp_v + 0.001 or v(vout) lt vrefn_v - 0.001 or i(vrefp) ge 0
  if false
    echo "code $&code: false operating point, vout $&v(vout), solved again with gmin 1e-10"
    destroy
    option gmin=1e-10
    op
    option gmin=1e-12
  end
  if code = 0
    let high[0] = v(vdd)
  end
  let vout_v[code] = v(vout)
  let iref_a[code] = -i(vrefp)
  let codes[code] = code

  * drop the solved point, so that a failed solve finds no older vector to read
  destroy
  let code = code + 1
end

* curve into the run's folder
setplot const
setscale codes
set wr_singlescale
set wr_vecnames
wrdata static.dat vout_v iref_a
.endc
.end
