# Sizing report of dac8

Written by `prista size tests/cases/spec_vref1.toml` from the sizing model; do not edit. Every figure here is a
prediction of the model, not a simulation.

| size | value |
|---|---|
| main segment, res_xhigh_po_5p73 | l 4.5 um, 1618 ohm |
| interpolating unit r, res_xhigh_po_0p69 | l 11.1 um, 35000 ohm |
| end pieces R_a and R_b | l 3.4 um each, sized for a tree path of 5980 ohm |
| lower and upper selection | radix 16, gates 60/240 um |
| output tree | radix 4, gates 2.5/10 um |

## Rows at each corner

A row holds when its prediction is within the limit scaled by the margin of the specification.

| row | limit | tt | ss | ss_rlow | ff | holds |
|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.5, allowed 0.400 | 0.327 | 0.327 | 0.327 | 0.327 | yes, worst at ss_rlow_1v62_m40 |
| dnl_mismatch (LSB, DNL + 3 sigma) | at most 0.5, allowed 0.400 | 0.396 | 0.397 | 0.396 | 0.396 | yes, worst at ss |
| inl (LSB) | at most 1, allowed 0.800 | 0.307 | 0.307 | 0.306 | 0.306 | yes, worst at ss |
| inl_yield (share) | at least 0.95, allowed 0.9500 | 0.9541 | 0.9541 | 0.9542 | 0.9542 | yes, worst at ss |
| reference_current (uA) | at most 60, allowed 57.00 | 38.81 | 33.85 | 45.49 | 45.49 | yes, worst at hot |
| sfdr (dB, from INL + 1.96 sigma) | at least 45, allowed 48.0 | 49.3 | 49.3 | 49.3 | 49.3 | yes, worst at ss |
| settling (ns) | at most 200, allowed 160.0 | 66.7 | 85.6 | 69.9 | 53.0 | yes, worst at ss |

At 125 C with low resistors, by the stated temperature coefficients, the reference current is 56.62 uA against 60 uA, the limit of the row reference_current.

The row that binds is inl_yield: 0.9541 at ss against 0.95 allowed with margin (99.6 % of it). The next are reference_current (99.3 %), dnl_mismatch (99.1 %), sfdr (97.4 %).

## Crossings

| crossing | vdd (V) | temp (C) | binds | DNL (LSB) | at code | INL (LSB) |
|---|---|---|---|---|---|---|
| ss_rlow_1v62_27 | 1.62 | 27 | yes | 0.326 | 16 | 0.306 |
| ss_rlow_1v62_m40 | 1.62 | -40 | yes | 0.332 | 224 | 0.308 |
| ss_rlow_m40 | 1.8 | -40 | yes | 0.327 | 16 | 0.309 |
| ss_m40 | 1.8 | -40 | yes | 0.327 | 16 | 0.309 |

## Settling

Each step by the RC network of the block, and the first-order R_out(final code)·C·ln(2^(B+1)·ΔV/V_FS).

| corner | 0 to 255 (ns) | 255 to 0 (ns) | slowest into 16k+8 (ns) | step | first order, 0 to 255 (ns) | τ_max main, interpolating (ns) |
|---|---|---|---|---|---|---|
| tt | 66.7 | 50.8 | 537.2 | 0 to 232 | 63.2 | 3.22, 69.7 |
| ss | 85.6 | 60.0 | 630.5 | 0 to 232 | 86.7 | 3.69, 80.1 |
| ss_rlow | 69.9 | 44.8 | 475.0 | 0 to 248 | 74.1 | 2.75, 59.2 |
| ff | 53.0 | 42.0 | 450.5 | 0 to 232 | 48.0 | 2.75, 59.2 |

## Matching

σ(ΔR/R) of a main segment is 0.91 %, σ of mid-scale INL 0.292 LSB and σ of a boundary step 0.023 LSB.
