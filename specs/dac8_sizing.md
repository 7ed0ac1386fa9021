# Sizing report of dac8

Written by `prista size specs/dac8.toml` from the sizing model; do not edit. Every figure here is a
prediction of the model, not a simulation.

| size | value |
|---|---|
| main segment, res_xhigh_po_5p73 | l 5.4 um, 1936 ohm |
| interpolating unit r, res_xhigh_po_0p69 | l 11.1 um, 35000 ohm |
| end pieces R_a and R_b | l 3.36 um each, sized for a tree path of 5950 ohm |
| lower and upper tree gates | 20/80 um |
| output tree gates | 2.5/10 um |

## Rows at each corner

A row holds when its prediction is within the limit scaled by the margin of the specification.

| row | limit | tt | ss | ss_rlow | ff | holds |
|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.5, allowed 0.400 | 0.315 | 0.316 | 0.312 | 0.314 | yes, worst at ss_rlow_1v62_27 |
| dnl_mismatch (LSB, DNL + 3 sigma) | at most 0.5, allowed 0.400 | 0.384 | 0.384 | 0.380 | 0.383 | yes, worst at ss |
| inl (LSB) | at most 1, allowed 0.800 | 0.296 | 0.297 | 0.294 | 0.295 | yes, worst at ss |
| inl_yield (share) | at least 0.95, allowed 0.9500 | 0.9704 | 0.9703 | 0.9711 | 0.9707 | yes, worst at ss |
| reference_current (uA) | at most 60, allowed 57.00 | 38.95 | 33.95 | 45.67 | 45.67 | yes, worst at hot |
| sfdr (dB, from INL + 1.96 sigma) | at least 45, allowed 48.0 | 49.9 | 49.9 | 49.9 | 49.9 | yes, worst at ss |
| settling (ns) | at most 200, allowed 160.0 | 108.2 | 126.9 | 95.9 | 89.9 | yes, worst at ss |

At 125 C with low resistors, by the stated temperature coefficients, the reference current is 56.90 uA against 60 uA.

## Crossings

| crossing | vdd (V) | temp (C) | binds | DNL (LSB) | at code | INL (LSB) |
|---|---|---|---|---|---|---|
| ss_rlow_1v62_27 | 1.62 | 27 | yes | 0.320 | 176 | 0.292 |
| ss_rlow_1v62_m40 | 1.62 | -40 | no | 4.267 | 192 | 2.144 |
| ss_rlow_m40 | 1.8 | -40 | no | 0.654 | 208 | 0.411 |

## Settling

Each step by the RC network of the block, and the plan's first-order R_out(final code)·C·ln(2^(B+1)·ΔV/V_FS).

| corner | 0 to 255 (ns) | 255 to 0 (ns) | slowest into 16k+8 (ns) | step | first order, 0 to 255 (ns) | τ_max main, interpolating (ns) |
|---|---|---|---|---|---|---|
| tt | 108.2 | 73.8 | 625.8 | 0 to 216 | 78.4 | 3.85, 69.7 |
| ss | 126.9 | 88.0 | 738.9 | 0 to 200 | 93.3 | 4.42, 80.1 |
| ss_rlow | 95.9 | 65.8 | 563.9 | 0 to 200 | 76.5 | 3.29, 59.2 |
| ff | 89.9 | 60.1 | 523.7 | 0 to 216 | 65.0 | 3.29, 59.2 |

## Matching

σ(ΔR/R) of a main segment is 0.83 %, σ of mid-scale INL 0.267 LSB and σ of a boundary step 0.023 LSB.
