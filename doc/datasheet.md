# Thoramp datasheet

Thoramp is a 10-bit two-step single-slope ADC for one column of a CMOS image sensor, on IHP SG13G2. It samples the pixel with output-offset-storage correlated double sampling, resolves 5 coarse bits on a shared coarse ramp and 6 fine bits on a shared fine ramp that spans two coarse steps, and combines them with ±16 LSB of redundancy. One conversion takes 117 cycles of the 20 MHz clock from start to valid.

The column core (comparator chain, C_S, C_H, C_D, switches and their drivers) is drawn by layout/column_core.py and simulated as its capacitance-only extraction. The ramp generator, the bench pixel and the shared sequencer stay schematic. Figures come from ngspice with the kit's models, and the run that made each one is named beside it.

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
| vrt, vrb | in | vrt within ±50 mV of the pixel reset level, vrb = vrt − 1.0 V | coarse ladder ends (about 160 uA into vrt) |
| vcm1, vcm2 | in | 1.3 V, 0.8 V | comparator common-mode references |
| ibias | out of the pin | 1 uA | column bias (sunk by the array's bias generator) |
| iramp | out of the pin | 10 uA | ramp buffer bias (5 uA each for the coarse and the fine buffer) |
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

## vrt window

vrt must sit within ±50 mV of the column's pixel reset level, which is what the spread of reset levels across an array needs. The decision point is P1 = vcm1 + alpha (V_CT − V_reset), so a vrt off the reset level makes PreAmp1 decide with its tail split unevenly. cmp_delay judges both ends of the window at every corner, and reset_offset converts the same input with vrt 0.1 V above and below the reset level at tt.

## Characteristics

The measured figures, each with the bench and corner that made it, are in the results table of the README, from `signoff run` in .ci/run on a clean clone of commit 883e566. The figures below come from the same run unless a record is named. Rows of the specification not built yet (linearity, SNDR, the model, the sequencer's bench and flow) and figures not yet met are listed in signoff/pending.

| Item | Value | Source |
|---|---|---|
| Column core size | 24.1 um by 493 um, 11,895 um² | drawn layout (`signoff run signoff/thoramp_core.toml`) |
| Fine step range | 1.05 to 1.29 LSB at vrf over ftrim 0 to 31, 0.73 to 0.74 % a code | rampbuf and trim, schematic generator with the extracted core |
| Ramp buffers | coarse 220 uA, 90 to 110 MHz, phase margin 62.9° or more at 3.0 and 3.6 pF; fine 70 uA | rampbuf, schematic generator |

## Calibration

Foreground calibration (fine-range trim from the fine code span of one coarse step, then the best sh_delay setting) is a production procedure on the timed model, which is not built yet. The transistor benches run at ftrim = 16 and sh_delay = 1 (top runs sh_delay = 3). The trim bench of the same run reads the code that makes the fine step at P2 one coarse LSB as 15.1 at tt, 13.5 at ss_cold and 17.1 at ff_hot on the extracted core, so a fixed ftrim = 16 leaves up to about 2 % of fine gain error at the corners, which calibration removes.
