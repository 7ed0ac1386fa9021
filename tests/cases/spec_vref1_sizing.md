# Sizing report of dac8

Written by `prista size tests/cases/spec_vref1.toml` from the sizing model; do not edit. Every figure here is a
prediction of the model, not a simulation.

| size | value |
|---|---|
| main segment, res_xhigh_po_5p73 | l 4.5 um, 1618 ohm |
| interpolating unit r, res_xhigh_po_0p69 | l 11.89 um, 37500 ohm |
| end pieces R_a and R_b | l 3.74 um each, sized for a tree path of 6160 ohm |
| lower and upper selection | radix 16, gates 40/160 um |
| output tree | radix 4, gates 2.5/10 um |

## Rows at each corner

A row holds when its prediction is within the limit scaled by the margin of the specification.

| row | limit | tt | ss | ss_rlow | ff | holds |
|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.5, allowed 0.400 | 0.313 | 0.314 | 0.313 | 0.313 | yes, worst at ss_rlow_1v62_m40 |
| dnl_mismatch (LSB, DNL + 3 sigma) | at most 0.5, allowed 0.400 | 0.381 | 0.381 | 0.381 | 0.381 | yes, worst at ss |
| inl (LSB) | at most 1, allowed 0.800 | 0.294 | 0.294 | 0.294 | 0.294 | yes, worst at ss |
| inl_yield (share) | at least 0.95, allowed 0.9500 | 0.9581 | 0.9580 | 0.9582 | 0.9582 | yes, worst at ss |
| reference_current (uA) | at most 60, allowed 57.00 | 38.81 | 33.85 | 45.49 | 45.49 | yes, worst at hot |
| sfdr (dB, from INL + 1.96 sigma) | at least 45, allowed 48.0 | 49.4 | 49.4 | 49.4 | 49.4 | yes, worst at ss |
| settling (ns) | at most 200, allowed 160.0 | 71.3 | 91.3 | 74.3 | 56.8 | yes, worst at ss |

At 125 C with low resistors, by the stated temperature coefficients, the reference current is 56.62 uA against 60 uA, the limit of the row reference_current.

The row that binds is reference_current: 56.62 at hot against 57 allowed with margin (99.3 % of it). The next are inl_yield (99.2 %), sfdr (97.2 %), dnl_mismatch (95.3 %).

## Crossings

| crossing | vdd (V) | temp (C) | binds | DNL (LSB) | at code | INL (LSB) |
|---|---|---|---|---|---|---|
| ss_rlow_1v62_27 | 1.62 | 27 | yes | 0.313 | 16 | 0.294 |
| ss_rlow_1v62_m40 | 1.62 | -40 | yes | 0.316 | 224 | 0.297 |
| ss_rlow_m40 | 1.8 | -40 | yes | 0.313 | 16 | 0.297 |
| ss_m40 | 1.8 | -40 | yes | 0.314 | 16 | 0.297 |

## Settling

Each step by the RC network of the block, and the first-order R_out(final code)·C·ln(2^(B+1)·ΔV/V_FS).

| corner | 0 to 255 (ns) | 255 to 0 (ns) | slowest into 16k+8 (ns) | step | first order, 0 to 255 (ns) | τ_max main, interpolating (ns) |
|---|---|---|---|---|---|---|
| tt | 71.3 | 54.6 | 571.3 | 0 to 248 | 67.5 | 3.22, 74.6 |
| ss | 91.3 | 64.5 | 671.6 | 0 to 248 | 92.3 | 3.69, 85.8 |
| ss_rlow | 74.3 | 48.1 | 505.7 | 0 to 248 | 78.4 | 2.75, 63.5 |
| ff | 56.8 | 45.2 | 479.3 | 0 to 232 | 51.5 | 2.75, 63.5 |

## Matching

σ(ΔR/R) of a main segment is 0.91 %, σ of mid-scale INL 0.292 LSB and σ of a boundary step 0.023 LSB.
