# Sizing report of dac8

Written by `prista size tests/cases/spec_dnl025.toml` from the sizing model; do not edit. Every figure here is a
prediction of the model, not a simulation.

| size | value |
|---|---|
| main segment, res_xhigh_po_5p73 | l 5.4 um, 1936 ohm |
| interpolating unit r, res_xhigh_po_0p69 | l 11.89 um, 37500 ohm |
| end pieces R_a and R_b | l 4.47 um each, sized for a tree path of 3700 ohm |
| lower and upper selection | radix 16, gates 80/320 um |
| output tree | radix 4, gates 2.5/10 um |

## Rows at each corner

A row holds when its prediction is within the limit scaled by the margin of the specification.

| row | limit | tt | ss | ss_rlow | ff | holds |
|---|---|---|---|---|---|---|
| dnl (LSB) | at most 0.25, allowed 0.200 | 0.187 | 0.187 | 0.186 | 0.186 | yes, worst at ss_rlow_1v62_m40 |
| dnl_mismatch (LSB, DNL + 3 sigma) | at most 0.5, allowed 0.400 | 0.256 | 0.256 | 0.255 | 0.255 | yes, worst at ss |
| inl (LSB) | at most 1, allowed 0.800 | 0.175 | 0.175 | 0.175 | 0.175 | yes, worst at ss |
| inl_yield (share) | at least 0.95, allowed 0.9500 | 0.9903 | 0.9903 | 0.9903 | 0.9903 | yes, worst at ss |
| reference_current (uA) | at most 60, allowed 57.00 | 38.95 | 33.95 | 45.67 | 45.67 | yes, worst at hot |
| sfdr (dB, from INL + 1.96 sigma) | at least 45, allowed 48.0 | 51.3 | 51.3 | 51.3 | 51.3 | yes, worst at ss |
| settling (ns) | at most 200, allowed 160.0 | 75.5 | 88.8 | 66.9 | 62.7 | yes, worst at ss |

At 125 C with low resistors, by the stated temperature coefficients, the reference current is 56.90 uA against 60 uA, the limit of the row reference_current.

The row that binds is reference_current: 56.9 at hot against 57 allowed with margin (99.8 % of it). The next are inl_yield (95.9 %), dnl (95.7 %), sfdr (93.6 %).

## Crossings

| crossing | vdd (V) | temp (C) | binds | DNL (LSB) | at code | INL (LSB) |
|---|---|---|---|---|---|---|
| ss_rlow_1v62_27 | 1.62 | 27 | yes | 0.186 | 16 | 0.175 |
| ss_rlow_1v62_m40 | 1.62 | -40 | yes | 0.191 | 192 | 0.175 |
| ss_rlow_m40 | 1.8 | -40 | yes | 0.187 | 16 | 0.175 |
| ss_m40 | 1.8 | -40 | yes | 0.187 | 16 | 0.175 |

## Settling

Each step by the RC network of the block, and the first-order R_out(final code)·C·ln(2^(B+1)·ΔV/V_FS).

| corner | 0 to 255 (ns) | 255 to 0 (ns) | slowest into 16k+8 (ns) | step | first order, 0 to 255 (ns) | τ_max main, interpolating (ns) |
|---|---|---|---|---|---|---|
| tt | 75.5 | 63.5 | 609.5 | 0 to 200 | 63.7 | 3.85, 74.6 |
| ss | 88.8 | 74.7 | 717.5 | 0 to 200 | 74.5 | 4.42, 85.8 |
| ss_rlow | 66.9 | 55.7 | 540.0 | 0 to 200 | 57.7 | 3.29, 63.5 |
| ff | 62.7 | 52.6 | 510.6 | 0 to 184 | 53.3 | 3.29, 63.5 |

## Matching

σ(ΔR/R) of a main segment is 0.83 %, σ of mid-scale INL 0.267 LSB and σ of a boundary step 0.023 LSB.
