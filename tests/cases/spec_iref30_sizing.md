# Sizing report of dac8

Written by `prista size tests/cases/spec_iref30.toml` from the sizing model; do not edit. Every figure here is a
prediction of the model, not a simulation.

| size | value |
|---|---|
| main segment, res_xhigh_po_5p73 | l 11.0 um, 3910 ohm |
| interpolating unit r, res_xhigh_po_0p69 | l 11.1 um, 35000 ohm |
| end pieces R_a and R_b | l 3.06 um each, sized for a tree path of 5910 ohm |
| lower and upper selection | radix 16, gates 50/200 um |
| output tree | radix 4, gates 2.5/10 um |

## Rows at each corner

A row holds when its prediction is within the limit scaled by the margin of the specification.

| row | limit | tt | ss | ss_rlow | ff | holds |
|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.5, allowed 0.400 | 0.323 | 0.323 | 0.322 | 0.322 | yes, worst at ss_rlow_1v62_m40 |
| dnl_mismatch (LSB, DNL + 3 sigma) | at most 0.5, allowed 0.400 | 0.388 | 0.388 | 0.387 | 0.387 | yes, worst at ss |
| inl (LSB) | at most 1, allowed 0.800 | 0.303 | 0.303 | 0.302 | 0.302 | yes, worst at ss |
| inl_yield (share) | at least 0.95, allowed 0.9500 | 0.9961 | 0.9961 | 0.9961 | 0.9961 | yes, worst at ss |
| reference_current (uA) | at most 30, allowed 28.50 | 19.29 | 16.79 | 22.65 | 22.65 | yes, worst at hot |
| sfdr (dB, from INL + 1.96 sigma) | at least 45, allowed 48.0 | 51.7 | 51.7 | 51.7 | 51.7 | yes, worst at ss |
| settling (ns) | at most 200, allowed 160.0 | 60.9 | 71.9 | 54.2 | 50.3 | yes, worst at ss |

At 125 C with low resistors, by the stated temperature coefficients, the reference current is 28.29 uA against 30 uA, the limit of the row reference_current.

The row that binds is reference_current: 28.29 at hot against 28.5 allowed with margin (99.3 % of it). The next are dnl_mismatch (97.0 %), inl_yield (95.4 %), sfdr (92.9 %).

## Crossings

| crossing | vdd (V) | temp (C) | binds | DNL (LSB) | at code | INL (LSB) |
|---|---|---|---|---|---|---|
| ss_rlow_1v62_27 | 1.62 | 27 | yes | 0.322 | 16 | 0.302 |
| ss_rlow_1v62_m40 | 1.62 | -40 | yes | 0.326 | 192 | 0.303 |
| ss_rlow_m40 | 1.8 | -40 | yes | 0.323 | 16 | 0.303 |
| ss_m40 | 1.8 | -40 | yes | 0.323 | 16 | 0.303 |

## Settling

Each step by the RC network of the block, and the first-order R_out(final code)·C·ln(2^(B+1)·ΔV/V_FS).

| corner | 0 to 255 (ns) | 255 to 0 (ns) | slowest into 16k+8 (ns) | step | first order, 0 to 255 (ns) | τ_max main, interpolating (ns) |
|---|---|---|---|---|---|---|
| tt | 60.9 | 49.9 | 627.8 | 0 to 168 | 46.4 | 7.78, 69.7 |
| ss | 71.9 | 59.2 | 729.8 | 0 to 168 | 54.5 | 8.94, 80.1 |
| ss_rlow | 54.2 | 44.1 | 544.2 | 0 to 184 | 42.9 | 6.63, 59.2 |
| ff | 50.3 | 41.0 | 528.0 | 0 to 168 | 38.8 | 6.63, 59.2 |

## Matching

σ(ΔR/R) of a main segment is 0.58 %, σ of mid-scale INL 0.187 LSB and σ of a boundary step 0.022 LSB.
