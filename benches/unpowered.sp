unpowered: current out of vrefp while vdd is below it

xdut d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vout vdd vss dac8

* vdd held at 0 for 10 us, then ramped to 1.8 V in 180 us and held, with the code pins at 0
vdd vdd 0 pwl(0 0 10u 0 190u 1.8)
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
* a slow ramp rather than operating points a supply, because the direct and the gmin-stepped
* solves both land on false points here, with vdd sinking tenths of an ampere
tran 50n 200u 0 100n
let source = -i(vrefp)*1e6
let into_vdd = i(vdd)*1e6
let false = 0
let index = 0
while index < length(source)
  if into_vdd[index] > source[index] + 1
    let false = false + 1
  end
  let index = index + 1
end
foreach supply 0 3 6 9 12 15 18
  let at = 10u + $supply*10u
  meas tran here find source at=$&at
  meas tran there find into_vdd at=$&at
  echo "vrefp_ua_vdd_$supply = $&here"
  echo "into_vdd_ua_vdd_$supply = $&there"
end
echo "false_points = $&false"
.endc
.end
