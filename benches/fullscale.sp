fullscale: dac8 full-scale steps 0 to 255 and back into the load of conditions.spice

xdut d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vout vdd vss dac8
cload vout vss {cload_f}

vdd vdd 0 {vdd}
vss vss 0 0
* references from conditions.spice, which prista netlist writes from the specification
vrefp vrefp 0 {vrefp_v}
vrefn vrefn 0 {vrefn_v}
vhold hold 0 {hold_us}

vd0 d0 0 dc 0 pwl(0 0 1 0)
vd1 d1 0 dc 0 pwl(0 0 1 0)
vd2 d2 0 dc 0 pwl(0 0 1 0)
vd3 d3 0 dc 0 pwl(0 0 1 0)
vd4 d4 0 dc 0 pwl(0 0 1 0)
vd5 d5 0 dc 0 pwl(0 0 1 0)
vd6 d6 0 dc 0 pwl(0 0 1 0)
vd7 d7 0 dc 0 pwl(0 0 1 0)

* the first three slots of benches/settle.sp, codes 0, 255 and 0, with its integration
.control
set numdgt = 12
let hold = @vhold[dc] * 1u
let edge = 100p
let high = @vdd[dc]

* final values
option noopiter
let final_codes = vector(2) * 0
let final_v = vector(2) * 0
let final_codes[1] = 255
let n = 0
while n < 2
  let code = final_codes[n]
  let bit = 0
  while bit < 8
    let level = high * (floor(code / 2^bit) % 2)
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.final_v[n] = v(vout)
  destroy
  let n = n + 1
end

* every bit rises together at the second slot and falls at the third
let points = vector(10) * 0
let points[2] = hold
let points[4] = hold + edge
let points[5] = high
let points[6] = 2*hold
let points[7] = high
let points[8] = 2*hold + edge
foreach bit 0 1 2 3 4 5 6 7
  alter vd$bit pwl = points
end

let edge_s = vector(2) * 0
let end_s = vector(2) * 0
let from_code = vector(2) * 0
let to_code = vector(2) * 0
let edge_s[0] = hold + edge/2
let end_s[0] = 2*hold
let to_code[0] = 255
let edge_s[1] = 2*hold + edge/2
let end_s[1] = 3*hold
let from_code[1] = 255

let stop = 3*hold
option method=gear
tran 0.5n $&stop 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle_wave.dat v(vout) i(vrefp)

setplot const
setscale final_codes
wrdata settle_final.dat final_v
setscale edge_s
wrdata settle_steps.dat end_s from_code to_code
.endc
.end
