# Late and early coarse decisions

Bench `benches/decision.sp` at ss_cold, run by `signoff sim` outside CI. Schematic of level_shift, sg13g2_buf_2, sg13g2_buf_1, ramp_ladder, ramp_buffer; every other cell as its extracted layout.
CPU time 14.1 minutes.

## Conversions

- probe at 0.5 V: sampled 517.933 LSB, second input moved by -0.00606887 V
- vcm1 step = 10 mV
- warm-up: conversion 0 (warm-up): reset 1.5077 V, signal 1.0033 V, ideal 517.93, code 512, over 0, error -5.93 LSB, 5.851 us, tap 17 (on time 17)
- late decision: conversion 1 (judged): reset 1.5075 V, signal 1.0094 V, ideal 511.52, code 505, over 0, error -6.52 LSB, 5.851 us, tap 16 (on time 16)
- early decision: conversion 2 (judged): reset 1.5075 V, signal 1.0033 V, ideal 517.78, code 511, over 0, error -6.78 LSB, 5.851 us, tap 16 (on time 17)

## Figures

| Figure | Value |
|---|---|
| decision.late_error_lsb | 6.5194 |
| decision.late_steps | 0 |
| decision.early_error_lsb | 6.7821 |
| decision.early_steps | -1 |
| decision.over_flags | 0 |
