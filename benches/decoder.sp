decoder: select lines of the lower and upper selection for each value of d7 to d4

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
vd4 d4 0 dc 0 pwl(0 0 1 0)
vd5 d5 0 dc 0 pwl(0 0 1 0)
vd6 d6 0 dc 0 pwl(0 0 1 0)
vd7 d7 0 dc 0 pwl(0 0 1 0)

.control
option noopiter
let high = @vdd[dc]
let codes = vector(16)
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sel$line = vector(16) * 0
  let bar$line = vector(16) * 0
end

* one operating point a value of the upper nibble
let code = 0
while code < 16
  let bit = 0
  while bit < 4
    let level = high * (floor(code / 2^bit) % 2)
    alter vd$&bit dc = $&level
    let next = bit + 4
    alter vd$&next dc = $&level
    let bit = bit + 1
  end
  op
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let sel{$line}[code] = v(xdut.xselect.s0_$line)
    let bar{$line}[code] = v(xdut.xselect.sb0_$line)
  end
  destroy
  let code = code + 1
end

setplot const
setscale codes
set wr_singlescale
set wr_vecnames
wrdata decoder.dat sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 bar0 bar1 bar2 bar3 bar4 bar5 bar6 bar7 bar8 bar9 bar10 bar11 bar12 bar13 bar14 bar15

* upper nibble 15, 0, 15, 7, 8, 7, one value each 50 ns with 100 ps edges
let values = vector(6)
let values[0] = 15
let values[1] = 0
let values[2] = 15
let values[3] = 7
let values[4] = 8
let values[5] = 7
foreach bit 0 1 2 3
  let points = vector(24) * 0
  let slot = 0
  while slot < 6
    let level = const.high * (floor(values[slot] / 2^$bit) % 2)
    let points[4*slot] = slot*50n
    let points[4*slot + 1] = level
    let points[4*slot + 2] = (slot + 1)*50n - 100p
    let points[4*slot + 3] = level
    let slot = slot + 1
  end
  let next = $bit + 4
  alter vd$&next pwl = points
end
tran 10p 300n 0 20p
set wr_singlescale
set wr_vecnames
wrdata decoder_wave.dat xdut.xselect.s0_0 xdut.xselect.sb0_0 xdut.xselect.s0_7 xdut.xselect.sb0_7 xdut.xselect.s0_8 xdut.xselect.sb0_8 xdut.xselect.s0_15 xdut.xselect.sb0_15
.endc
.end
