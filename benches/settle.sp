settle: dac8 code steps into the load of conditions.spice

xdut d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vout vdd vss dac8
cload vout vss {cload_f}

vdd vdd 0 {vdd}
vss vss 0 0
* references from conditions.spice, which prista netlist writes from the specification
vrefp vrefp 0 {vrefp_v}
vrefn vrefn 0 {vrefn_v}
* carries the time a code into the control block, on a node of its own
vhold hold 0 {hold_us}

* dc for the operating points, pwl for the transient
vd0 d0 0 dc 0 pwl(0 0 1 0)
vd1 d1 0 dc 0 pwl(0 0 1 0)
vd2 d2 0 dc 0 pwl(0 0 1 0)
vd3 d3 0 dc 0 pwl(0 0 1 0)
vd4 d4 0 dc 0 pwl(0 0 1 0)
vd5 d5 0 dc 0 pwl(0 0 1 0)
vd6 d6 0 dc 0 pwl(0 0 1 0)
vd7 d7 0 dc 0 pwl(0 0 1 0)

.control
set numdgt = 12
let hold = @vhold[dc] * 1u
let edge = 100p
let high = @vdd[dc]

* code sequence
* 0, 255, 0, then each 16k+8 from 0 and back, 255, then each 16k+8 from 255 and back,
* then 127, 128 and 127 for the mid-scale carry
let slots = 69
let codes = vector(slots) * 0
let codes[1] = 255
let k = 0
while k < 16
  let codes[3 + 2*k] = 16*k + 8
  let codes[34 + 2*k] = 255
  let codes[35 + 2*k] = 16*k + 8
  let k = k + 1
end
let codes[66] = 127
let codes[67] = 128
let codes[68] = 127

* final values, one operating point a code, alter without reset
* skip the direct newton solve and go by gmin stepping: on dac8 the direct solve
* stops on false points with nodes beyond the rails (vout 1.44 V at code 255)
option noopiter
let final_codes = vector(20) * 0
let final_v = vector(20) * 0
let final_codes[1] = 255
let k = 0
while k < 16
  let final_codes[2 + k] = 16*k + 8
  let k = k + 1
end
let final_codes[18] = 127
let final_codes[19] = 128
let n = 0
while n < 20
  let code = final_codes[n]
  let bit = 0
  while bit < 8
    let level = high * (floor(code / 2^bit) % 2)
    alter vd$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let const.final_v[n] = v(vout)

  * drop the solved point, so that a failed solve finds no older vector to read
  destroy
  let n = n + 1
end

* bit waveforms, each slot begins with a 100 ps edge
foreach bit 0 1 2 3 4 5 6 7
  let points = vector(4*slots - 2) * 0
  let level = high * (floor(codes[0] / 2^$bit) % 2)
  let points[1] = level
  let s = 1
  while s < slots
    let points[4*s - 2] = s*hold
    let points[4*s - 1] = level
    let level = high * (floor(codes[s] / 2^$bit) % 2)
    let points[4*s] = s*hold + edge
    let points[4*s + 1] = level
    let s = s + 1
  end
  alter vd$bit pwl = points
end

* each step from the 50 % point of its edge to the start of the next edge
let edge_s = vector(slots - 1) * 0
let end_s = vector(slots - 1) * 0
let from_code = vector(slots - 1) * 0
let to_code = vector(slots - 1) * 0
let s = 1
while s < slots
  let edge_s[s - 1] = s*hold + edge/2
  let end_s[s - 1] = (s + 1)*hold
  let from_code[s - 1] = codes[s - 1]
  let to_code[s - 1] = codes[s]
  let s = s + 1
end

let stop = slots*hold
* gear integration with a 2 ns step limit: against gear with 0.5 ns on every step of this bench
* the settling times differ by at most 0.52 ns and the vrefp charge by 1 %, where trapezoidal
* integration rings in i(vrefp) (dac8 on the schematic, settle bench integration)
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
