fft: dac8 coherent code sine, 256 updates at 1 MS/s, 23 cycles, into the load of conditions.spice

xdut d0 d1 d2 d3 d4 d5 d6 d7 vrefp vrefn vout vdd vss dac8
cload vout vss {cload_f}

vdd vdd 0 {vdd}
vss vss 0 0
* references from conditions.spice, which prista netlist writes from the specification
vrefp vrefp 0 {vrefp_v}
vrefn vrefn 0 {vrefn_v}

* pwl from the control block
vd0 d0 0 pwl(0 0 1 0)
vd1 d1 0 pwl(0 0 1 0)
vd2 d2 0 pwl(0 0 1 0)
vd3 d3 0 pwl(0 0 1 0)
vd4 d4 0 pwl(0 0 1 0)
vd5 d5 0 pwl(0 0 1 0)
vd6 d6 0 pwl(0 0 1 0)
vd7 d7 0 pwl(0 0 1 0)

.control
set numdgt = 12
let period = 1u
let edge = 100p
let high = @vdd[dc]

* code sine
* prista.fft computes the same codes in Python and refuses a record whose codes differ
let n = vector(256)
let code = floor(127.5 + 127.5*sin(2*pi*23*n/256) + 0.5)

* bit waveforms
* slot 0 holds the code of sample 255, so that the sequence runs as a periodic one and no
* sample is the power-up operating point; slot s + 1 holds sample s, and each slot after the
* first begins with a 100 ps edge
let slots = 257
let held = vector(slots)
let held[0] = code[255]
let s = 0
while s < 256
  let held[s + 1] = code[s]
  let s = s + 1
end
foreach bit 0 1 2 3 4 5 6 7
  let points = vector(4*slots - 2) * 0
  let level = high * (floor(held[0] / 2^$bit) % 2)
  let points[1] = level
  let s = 1
  while s < slots
    let points[4*s - 2] = s*period
    let points[4*s - 1] = level
    let level = high * (floor(held[s] / 2^$bit) % 2)
    let points[4*s] = s*period + edge
    let points[4*s + 1] = level
    let s = s + 1
  end
  alter vd$bit pwl = points
end

* each sample's hold, from the start of its edge to the start of the next
let start_s = (n + 1)*period
let end_s = (n + 2)*period

let stop = slots*period
save vout vrefp#branch
* gear integration with a 20 ns step limit: against gear with 1 ns the tt figure of the extracted
* dac8 moves by 0.001 dB, while trapezoidal integration at 5 ns moves it by 0.02 dB (dac8 after
* extraction, FFT bench integration)
option method=gear
tran 1n $&stop 0 20n
set wr_singlescale
set wr_vecnames
wrdata fft_wave.dat v(vout) i(vrefp)

setplot const
setscale start_s
wrdata fft_codes.dat end_s code
.endc
.end
