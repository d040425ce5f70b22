# Late and early coarse decisions

Bench `benches/decision.sp` at ss_cold, run by `signoff sim` outside CI at commit e06d3d9. Schematic of level_shift, sg13g2_buf_2, sg13g2_buf_1, ramp_ladder, ramp_buffer and 1 more; every other cell as its extracted layout.
CPU time 20.0 minutes.

## Conversions

- probe at 0.5 V: sampled 517.933 LSB, second input moved by -0.00533858 V, then 0.000194744 V a conversion
- vcm1 step = 10 mV
- warm-up: conversion 0 (warm-up): reset 1.5077 V, signal 1.0033 V, ideal 517.93, code 512, over 0, error -5.93 LSB, 5.851 us, tap 17 (on time 17), comparator rose on tap 17 after 9.2 ns
- placement 1: conversion 1 (judged): reset 1.5075 V, signal 1.0087 V, ideal 512.27, code 507, over 0, error -5.27 LSB, 5.851 us, tap 17 (on time 17), comparator rose on tap 16 after 27.2 ns
- placement 2: conversion 2 (judged): reset 1.5075 V, signal 1.0085 V, ideal 512.47, code 507, over 0, error -5.47 LSB, 5.851 us, tap 17 (on time 17), comparator rose on tap 16 after 28.3 ns
- placement 3: conversion 3 (judged): reset 1.5075 V, signal 1.0083 V, ideal 512.68, code 507, over 0, error -5.68 LSB, 5.851 us, tap 17 (on time 17), comparator rose on tap 16 after 31.8 ns
- early decision: conversion 4 (judged): reset 1.5075 V, signal 1.0033 V, ideal 517.78, code 511, over 0, error -6.78 LSB, 5.851 us, tap 16 (on time 17), comparator rose on tap 16 after 16.0 ns

## Figures

| Figure | Value |
|---|---|
| decision.late_conversions | 3 |
| decision.late_error_change_lsb | 0.658251 |
| decision.slowest_trip_ns | 31.8352 |
| decision.early_error_change_lsb | 0.851756 |
| decision.early_steps | -1 |
| decision.over_flags | 0 |
