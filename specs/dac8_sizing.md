# Sizing report of dac8

Written by `prista size specs/dac8.toml` from the sizing model; do not edit. Every figure here is a
prediction of the model, not a simulation.

| size | value |
|---|---|
| main segment, res_xhigh_po_5p73 | l 5.4 um, 1936 ohm |
| interpolating unit r, res_xhigh_po_0p69 | l 11.1 um, 35000 ohm |
| end pieces R_a and R_b | l 3.37 um each, sized for a tree path of 5920 ohm |
| lower and upper selection | radix 16, gates 50/200 um |
| output tree | radix 4, gates 2.5/10 um |

## Rows at each corner

A row holds when its prediction is within the limit scaled by the margin of the specification.

| row | limit | tt | ss | ss_rlow | ff | holds |
|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.5, allowed 0.400 | 0.323 | 0.323 | 0.323 | 0.323 | yes, worst at ss_rlow_1v62_m40 |
| dnl_mismatch (LSB, DNL + 3 sigma) | at most 0.5, allowed 0.400 | 0.392 | 0.392 | 0.391 | 0.391 | yes, worst at ss |
| inl (LSB) | at most 1, allowed 0.800 | 0.303 | 0.303 | 0.303 | 0.303 | yes, worst at ss |
| inl_yield (share) | at least 0.95, allowed 0.9500 | 0.9687 | 0.9686 | 0.9688 | 0.9687 | yes, worst at ss |
| reference_current (uA) | at most 60, allowed 57.00 | 38.93 | 33.94 | 45.65 | 45.65 | yes, worst at hot |
| sfdr (dB, from INL + 1.96 sigma) | at least 45, allowed 48.0 | 49.8 | 49.8 | 49.8 | 49.8 | yes, worst at ss |
| settling (ns) | at most 200, allowed 160.0 | 61.5 | 72.4 | 54.7 | 51.0 | yes, worst at ss |

At 125 C with low resistors, by the stated temperature coefficients, the reference current is 56.88 uA against 60 uA, the limit of the row reference_current.

The row that binds is reference_current: 56.88 at hot against 57 allowed with margin (99.8 % of it). The next are inl_yield (98.1 %), dnl_mismatch (98.0 %), sfdr (96.3 %).

## Crossings

| crossing | vdd (V) | temp (C) | binds | DNL (LSB) | at code | INL (LSB) |
|---|---|---|---|---|---|---|
| ss_rlow_1v62_27 | 1.62 | 27 | yes | 0.323 | 16 | 0.302 |
| ss_rlow_1v62_m40 | 1.62 | -40 | yes | 0.326 | 192 | 0.303 |
| ss_rlow_m40 | 1.8 | -40 | yes | 0.323 | 16 | 0.303 |
| ss_m40 | 1.8 | -40 | yes | 0.324 | 16 | 0.304 |

## Settling

Each step by the RC network of the block, and the first-order R_out(final code)·C·ln(2^(B+1)·ΔV/V_FS).

| corner | 0 to 255 (ns) | 255 to 0 (ns) | slowest into 16k+8 (ns) | step | first order, 0 to 255 (ns) | τ_max main, interpolating (ns) |
|---|---|---|---|---|---|---|
| tt | 61.5 | 50.6 | 553.2 | 0 to 200 | 50.2 | 3.85, 69.7 |
| ss | 72.4 | 59.8 | 652.1 | 0 to 200 | 58.9 | 4.42, 80.1 |
| ss_rlow | 54.7 | 44.6 | 491.7 | 0 to 200 | 46.2 | 3.29, 59.2 |
| ff | 51.0 | 41.9 | 462.7 | 0 to 200 | 42.0 | 3.29, 59.2 |

## Matching

σ(ΔR/R) of a main segment is 0.83 %, σ of mid-scale INL 0.267 LSB and σ of a boundary step 0.023 LSB.
