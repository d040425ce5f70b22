# Conversion with the column logic as kit cells

Bench `benches/convert_cells.sp` at tt, run by `signoff sim` outside CI. Schematic of level_shift, sg13g2_buf_2, ramp_ladder, ramp_buffer, sg13g2_buf_1 and 21 more; every other cell as its extracted layout.
CPU time 56.0 minutes.

## Conversions

- conversion 0 (judged): reset 1.5092 V, signal 1.0040 V, ideal 519.07, code 513, over 0, error -6.07 LSB, 5.851 us, tap 17 (on time 17)

## Figures

| Figure | Value |
|---|---|
| convert_cells.code_error_lsb | 6.06765 |
| convert_cells.conversion_us | 5.85061 |
| convert_cells.over_flags | 0 |
