pins: input capacitance of the code pins

xdut d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vout vdd vss dac8

vdd vdd 0 {vdd}
vss vss 0 0
* references from conditions.spice, which prista netlist writes from the specification
vrefp vrefp 0 {vrefp_v}
vrefn vrefn 0 {vrefn_v}

vd0 d0 0 dc 0 ac 0 pwl(0 0 1 0)
vd1 d1 0 dc 0 ac 0 pwl(0 0 1 0)
vd2 d2 0 dc 0 ac 0 pwl(0 0 1 0)
vd3 d3 0 dc 0 ac 0 pwl(0 0 1 0)
vd4 d4 0 dc 0 ac 0 pwl(0 0 1 0)
vd5 d5 0 dc 0 ac 0 pwl(0 0 1 0)
vd6 d6 0 dc 0 ac 0 pwl(0 0 1 0)
vd7 d7 0 dc 0 ac 0 pwl(0 0 1 0)

.control
let high = @vdd[dc]
let w = 2*pi*1e6

* small signal at both levels, one pin at a time, the others low
foreach bit 0 1 2 3 4 5 6 7
  alter vd$bit ac = 1
  alter vd$bit dc = 0
  ac lin 1 1e6 1e6
  let low = -imag(i(vd$bit))/w
  echo "cin_low_d$bit = $&low"
  destroy
  alter vd$bit dc = $&high
  ac lin 1 1e6 1e6
  let up = -imag(i(vd$bit))/w
  echo "cin_high_d$bit = $&up"
  destroy
  alter vd$bit ac = 0
  alter vd$bit dc = 0
end

* charge of one rising edge over 20 ns, as a capacitance to vdd
foreach bit 0 1 2 3 4 5 6 7
  let points = vector(4)
  let points[0] = 1n
  let points[1] = 0
  let points[2] = 1.1n
  let points[3] = const.high
  alter vd$bit pwl = points
  tran 10p 21n 0 20p
  let charge = -integ(i(vd$bit))
  let effective = charge[length(charge) - 1]/const.high
  echo "cin_edge_d$bit = $&effective"
  destroy
  let points[3] = 0
  alter vd$bit pwl = points
end
.endc
.end
