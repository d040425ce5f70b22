# Thoramp datasheet

Thoramp is a 10-bit two-step single-slope ADC for one column of a CMOS image sensor, on IHP SG13G2. It samples the pixel with output-offset-storage correlated double sampling, resolves 5 coarse bits on a shared coarse ramp and 6 fine bits on a shared fine ramp that spans two coarse steps, and combines them with ±16 LSB of redundancy. One conversion takes 117 cycles of the 20 MHz clock from start to valid.

Every figure below comes from the schematic with estimated wire and plate loads (no layout is drawn yet), simulated in ngspice with the kit's models. The run that made each figure is named beside it.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| clk | in | 1.2 V | 20 MHz conversion clock |
| rst_n | in | 1.2 V | reset, active low |
| start | in | 1.2 V | starts a conversion on the next rising edge; ignored while busy, taken in the last busy cycle |
| ftrim[4:0], sh_delay[1:0] | in | 1.2 V | static trims of the fine step and of S_H's delay |
| code[9:0], valid, over | out | 1.2 V | result, its one-cycle strobe, over-range |
| busy, px_rs, px_rst, px_tx | out | 1.2 V | conversion in progress, pixel row controls |
| pix | in | 0.5 to 1.5 V | column line |
| vrt, vrb | in | vrt within ±0.1 V of the reset level, vrb = vrt − 1.0 V | coarse ladder ends |
| vcm1, vcm2 | in | 1.3 V, 0.8 V | comparator common-mode references |
| ibias | out of the pin | 1 uA | column bias (sunk by the array's bias generator) |
| iramp | out of the pin | 10 uA | ramp buffer bias |
| vdda, vdd | supply | 3.3 V, 1.2 V | column |
| vdda_ramp, vdd_seq | supply | 3.3 V, 1.2 V | ramp generator, shared sequencer |

## Conversion timing

| Cycles | Phase | What happens |
|---|---|---|
| 0 to 9 | reset sample | row select rises, reset pulses in cycles 1 and 2; S_R opens at cycle 4 and S_S at cycle 5; S_C loads the top coarse tap in cycle 6; S_A opens at the end of cycle 9 |
| 10 to 19 | signal sample | S_S and S_R close in cycle 11, transfer in cycles 12 and 13; S_R opens at 17, S_S at 18; S_C closes in cycle 19 |
| 20 to 51 | coarse | the coarse ramp steps tap 1 to tap 32 on rising edges; the comparator is registered on falling edges; S_C opens at the first registered decision, S_H sh_delay cycles later and by the end of cycle 51 |
| 52 to 115 | fine | S_BW and S_H close; the fine line goes to tap 63 and steps up one tap a cycle; the first registered return after a registered trip gives j |
| 116 | code | D = 32 k + 15 − j + 1 is formed and loaded; valid is high in the next cycle |

The coarse line holds tap 32 through the fine phase and returns to tap 0 in cycle 116. over is set when D exceeds 1023, when no trip is registered in the fine phase, or when no return comes; a negative D reads 0 without over.

## Characteristics

The measured figures, each with the bench and corner that made it, are in the results table of the README. All are schematic figures. Rows of the specification not built yet (linearity, SNDR, the model, the sequencer flow, the drawn core) and figures not yet met are listed in signoff/pending.

## Calibration

Foreground calibration (fine-range trim from the fine code span of one coarse step, then the best sh_delay setting) is a production procedure on the timed model, which is not built yet. The transistor benches run at ftrim = 31 and sh_delay = 1. The fine ramp reached P2 through C_H at about 0.85 of its step at tt in the debug waveform of one conversion (before S_C was made smaller, which lightens P2), so the trim sits at the top of its range.
