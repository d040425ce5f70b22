# Thoramp datasheet

Thoramp is a 10-bit two-step single-slope ADC for one column of a CMOS image sensor, on IHP SG13G2. It samples the pixel with output-offset-storage correlated double sampling, resolves 5 coarse bits on a shared coarse ramp and 6 fine bits on a shared fine ramp that spans two coarse steps, and combines them with ±16 LSB of redundancy. One conversion takes 117 cycles of the 20 MHz clock from start to valid.

The column core (comparator chain, C_S, C_H, C_D, switches and their drivers) is drawn by layout/column_core.py and simulated as its capacitance-only extraction. The ramp generator, the bench pixel and the shared sequencer stay schematic. Transistor figures come from ngspice with the kit's models. Linearity and SNDR come from a timed real-number model of the column (model/thoramp_model.sv, in Verilator) whose parameters are taken from short block runs of the extracted core and the ramp generator at the same corner, and which runs the product's own sequencer RTL. The source and the run of every figure are named beside it.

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
| vrt, vrb | in | vrt within ±50 mV of the pixel reset level, vrb = vrt − 1.0 V | coarse ladder ends (about 310 uA into vrt) |
| vcm1, vcm2 | in | 1.3 V, 0.8 V | comparator common-mode references; the noise of vcm1's source may be at most 5 nV/√Hz, rolling off above 1 MHz (the noise figure counts that allowance) |
| ibias | out of the pin | 1 uA | column bias (sunk by the array's bias generator) |
| iramp | out of the pin | 10 uA | ramp buffer bias (5 uA each for the coarse and the fine buffer) |
| vdda, vdd | supply | 3.3 V, 1.2 V | column |
| vdda_ramp, vdd_seq | supply | 3.3 V, 1.2 V | ramp generator, shared sequencer |

## Conversion timing

| Cycles | Phase | What happens |
|---|---|---|
| 0 to 9 | reset sample | row select rises, reset pulses in cycles 1 and 2; S_R opens at cycle 4 and S_S at cycle 5; S_C loads the top coarse tap in cycle 6; S_A opens at the end of cycle 9 |
| 10 to 19 | signal sample | S_S and S_R close in cycle 11, transfer in cycles 12 and 13; S_R opens at 17; S_S opens and row select falls at 18, so the column line has come to rest before P2 is held; S_C closes in cycle 19 |
| 20 to 51 | coarse | the coarse ramp steps tap 1 to tap 32 on rising edges; the comparator is registered on falling edges; S_C opens at the first registered decision, S_H sh_delay cycles later and by the end of cycle 51; with no decision by then, both open at the falling edge of cycle 51 and tap 32 is held |
| 52 to 115 | fine | S_BW and S_H close; the fine line goes to tap 63 and steps up one tap a cycle; the first registered return after a registered trip gives j |
| 116 | code | D = 32 k + 15 − j + 1 is formed and loaded; valid is high in the next cycle |

The coarse line holds tap 32 through the fine phase and returns to tap 0 in cycle 116. over is set when D exceeds 1023, when no trip is registered in the fine phase, or when no return comes; a negative D reads 0 without over.

## vrt window

vrt must sit within ±50 mV of the column's pixel reset level, which is what the spread of reset levels across an array needs. The decision point is P1 = vcm1 + alpha (V_CT − V_reset), so a vrt off the reset level makes PreAmp1 decide with its tail split unevenly. cmp_delay judges both ends of the window at every corner, and reset_offset converts the same input with vrt 0.1 V above and below the reset level at tt.

## Input noise

The noise figure is referred to the column input and counts every term as the circuit samples it: what a switch freezes on a node as it opens, and what the comparator sees live when it decides. Each term comes from a .noise of the extracted core (and, for the line terms, of the schematic ramp generator driving the line) at the instant that samples it, shaped by the transfer to the input; ngspice has no periodic noise analysis, so each is an estimate. From `signoff sim signoff/thoramp.toml noise --corner tt` at d1cdd60 (doc/noise.md, noise.png):

| Term | Sampled | 27 C (uV) | 85 C (uV) |
|---|---|---|---|
| C_S's kT/C (ktc_cs_uv) | P1 at both S_R openings | 140.1 | 152.9 |
| P2's node, kT beta / C_H (ktc_p2_uv) | P2 as S_C opens | 83.3 | 91.0 |
| PreAmp1 and the auto-zero (autozero_uv) | C_D's stored level as S_A opens | 155.2 | 165.6 |
| The chain in the fine phase (chain_uv) | each fine decision | 97.8 | 112.9 |
| The stages after C_D from 100 Hz to 25 kHz (low_band_uv) | nothing auto-zeroes them | 22.2 | 26.1 |
| vcm1 at its pin allowance (vcm1_uv) | S_R openings, the auto-zero, the fine decisions | 11.3 | 11.2 |
| Column terms together (column_uv) | | 246.6 | 269.6 |
| Coarse line held on P2, v(P2) − beta v(P3) (held_line_uv) | S_C opening | 92.7 | 98.1 |
| Fine line frozen on P2 (frozen_fine_uv) | S_C opening, S_H still closed | 62.0 | 67.8 |
| Both lines during the auto-zero (autozero_line_uv) | S_A opening | 34.3 | 37.4 |
| Fine line in the fine phase (fine_line_uv) | each fine decision | 23.9 | 27.7 |
| Line terms together (line_uv) | | 119.1 | 128.0 |
| Input noise (input_noise_uv) | | 273.9 | 298.4 |

The present circuit (4ed6074, with the coarse buffer's wider mirror and the fine buffer at twice its current) read 273.7 and 297.7 uV in its clean-clone run, with the held coarse term at 95.5 and 101.0 uV and the frozen fine term at 56.8 and 60.6 uV (extracted core, schematic ramp generator).

PreAmp1's terms are taken with P1 at vcm1 and 47 mV off it (vrt at either end of its window), and the worse is counted. The noise of the source that drives vcm1 may be at most 5 nV/√Hz, rolling off above 1 MHz; the figure counts that allowance. The line terms are those of one column on its own line: in an array, the held coarse line is common to every column that decides on the same step, so that share appears as row-wise noise, and the shared generator's sizing for an array's load is not part of this figure (R29). The ramp generator that gives these line terms draws about 1.6 mW (rampbuf's ramp_supply_uw), above the 1000 uW stretch row.

## Calibration

ftrim and sh_delay are static pins, set once per column on the test floor from the column's codes alone. The procedure below is the one the linearity and sndr benches run on the model (thoramp_meas/calibration.py).

1. Set sh_delay = 0. Apply a slow input ramp from a few LSB below zero to a few LSB above full scale, with 4 conversions a code, once at ftrim = 8 and once at ftrim = 24.
2. In each coarse interval, take the codes of the inputs 8 to 24 LSB past the interval's start (clear of the boundaries), and fit the mean input of each code against the code. The slope is the fine step at P2 in coarse LSB, and 32 over it is the fine code span of one coarse step. Intervals more than 3 % from the median are dropped.
3. Interpolate geometrically between the two ftrim settings for the code whose fine step is one LSB, convert the ramp at that code and its two neighbours, and keep the one closest to one LSB.
4. At that ftrim, convert the ramp at each sh_delay from 0 to 3 with 32 conversions a code, take DNL and INL by code density, and keep the setting with the most margin to 0.8 LSB of DNL and 1.5 LSB of INL (the lower setting on a tie).

sh_delay matters mostly at the top of the range. With sh_delay of 1 or more, a decision at tap 32 still opens S_H together with S_C (S_H is forced open in cycle 51), so the last coarse interval alone carries S_H's early shift, about 0.6 LSB; step 4 weighs that against the other taps.

| Corner | ftrim found | sh_delay found | Fine step at the chosen ftrim |
|---|---|---|---|
| tt | 15 | 0 | 1.0014 LSB |
| ss_cold | 13 | 0 | 0.9984 LSB |
| ff_hot | 17 | 0 | 1.0002 LSB |

Run: the linearity bench in the clean-clone CI run of commit d7bef8d (model with the ladder of mismatch seed 7). The trim bench (transistors) of the same run reads the needed code within one or two: 15.1 at tt, 13.5 at ss_cold and 17.1 at ff_hot.

## Characteristics

The table below is of commit 4534359, the circuit before the noise and dark-end work; the clean-clone run of the present circuit (4ed6074) had not ended when this was written, and the figures it had read are in the README's Results. The noise terms above are of d1cdd60.

Transistor and model figures are from `signoff run` in .ci/run on a clean clone of commit 4534359 (with an empty HOME); every figure of that run equals the run of d7bef8d that the run column names, whose power bench stopped before the end of its transient (b2cca2d gave it a largest step of 2 ns). Rows of the specification that miss their limit are listed in signoff/pending with their reasons and recorded attempts.

| Item | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Conversion time, start to valid | ≤ 6.0 us | 5.851 us | 5.851 us | 5.851 us | extracted core | convert, d7bef8d |
| Mid-scale code error, CDS, offset and gain included | ≤ 8 LSB at tt | 6.11 LSB | | | extracted core | convert, d7bef8d |
| DC error after an endpoint fit (95 %, 5 %, one code either side of a coarse boundary) | ≤ 3 LSB | 0.81 | 0.06 | 0.13 | extracted core | dc, d7bef8d |
| Gain error (reported) | ±1 % | 0.14 % | 0.02 % | 0.06 % | extracted core | dc, d7bef8d |
| Comparator delay, 2 LSB past, worst of taps 1, 16, 31 and vrt ±50 mV | ≤ 20 ns | 17.87 ns | 19.35 ns | 16.74 ns | extracted core | cmp_delay, d7bef8d |
| Offset, sigma of 30 fixed-seed samples | ≤ 3 mV | 2.98 mV | | | extracted core | offset, d7bef8d |
| Droop of PreAmp2's floating inputs after a bright input | ≤ 0.1 LSB | 0.022 | 0.010 | 0.089 | extracted core | droop, d7bef8d |
| Input noise at 27 C / 85 C (.noise estimate) | ≤ 300 uV | **309 / 333 uV** | | | extracted core | noise, d7bef8d |
| Column power, logic as kit cells | ≤ 100 uW | 83.0 uW | | | extracted core | power, 4534359 |
| Ramp generator power (reported) | ≤ 1000 uW | 989 uW | | | schematic | power, 4534359 |
| Coarse / fine buffer phase margin | ≥ 60° | 66.0 / 74.6° | 62.9 / 78.7° | 64.9 / 70.2° | schematic | rampbuf, d7bef8d |
| DNL after calibration, 32 conversions a code | ≤ 0.8 LSB | 0.34 | 0.29 | 0.44 | model | linearity, d7bef8d |
| INL after calibration | ≤ 1.5 LSB | 0.49 | 0.77 | 1.03 | model | linearity, d7bef8d |
| Missing codes after calibration | 0 | 0 | 0 | 0 | model | linearity, d7bef8d |
| SNDR, 95 % sine, 4096 samples (stretch) | ≥ 58 dB | 59.2 dB | 58.9 dB | 58.3 dB | model | sndr, d7bef8d |
| Model against transistors on the four DC codes | ≤ 2 LSB | 1 LSB | 1 LSB | 1 LSB | model and extracted core | dc, d7bef8d |
| Nine model DC codes after an endpoint fit | ≤ 3 LSB | 0.75 LSB | 1.00 LSB | 1.13 LSB | model | dc, d7bef8d |

The record of `make linearity` (doc/linearity.md, 64 conversions a code after calibration, at 4534359, the same circuit) read DNL 0.23, 0.27 and 0.37 LSB and INL 0.49, 0.76 and 1.03 LSB at tt, ss_cold and ff_hot, with no missing code and the same trims as the CI run.

## Model parameters

Each model bench runs these block simulations itself at its own corner (model/README.md lists the decks). From the linearity runs of the clean-clone CI run of d7bef8d:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| alpha (P1 against P2) | 0.936 | 0.942 | 0.930 |
| beta (P2 against P3) | 0.867 | 0.877 | 0.855 |
| Coarse-phase threshold at P2 | +0.51 mV | +0.58 mV | +0.29 mV |
| Fine-phase threshold at P2 | +1.51 mV | +1.47 mV | +1.51 mV |
| S_C's shift on P2 at 0.55 / 1.0 / 1.45 V | −2.5 / −4.0 / −4.1 mV | −2.5 / −3.4 / −2.8 mV | −2.9 / −4.4 / −5.2 mV |
| Coarse delay at 1, 2, 4, 16 LSB (mid-scale, vrt on the reset level) | 18.3, 15.2, 12.3, 8.2 ns | 19.6, 16.0, 12.8, 8.3 ns | 17.3, 14.7, 12.2, 8.4 ns |
| Fine return delay with S_BW at about 1 LSB | 97 ns | 97 ns | 96 ns |

The fine return takes two to three cycles against the one cycle that the sequencer's code adds back, and the fine-phase threshold lowers codes further; S_C's dummy, 2.85 times S_C, holds P2 a few mV above the tap and makes up both, so that the dark end reads 0 to +2 LSB high at every corner (the dark bench) and a dark pixel's noise is not clipped at code 0.

## Sequencer

The sequencer (rtl/thoramp_seq.sv) is checked by seq_tb, a self-checking testbench around the column model in Icarus (66 conversions: every phase edge, starts while busy and in the done cycle, decisions at the first and last tap, late and early decisions, every sh_delay, over and zero codes, the code combination against the bench's own reference), with a reset test that counts unknown outputs. seq_flow takes it through the kit's stock OpenROAD flow (slow and fast corners, 5 % derate).

| Item | Limit | Value | Run |
|---|---|---|---|
| seq_tb failures | 0 | 0 | seq_tb, d7bef8d |
| Outputs unknown after reset | 0 | 0 | seq_tb, d7bef8d |
| Worst setup slack, slow and fast, derated 5 % | ≥ 0 | 1.55 ns (slow) | seq_flow, d7bef8d |
| Worst hold slack, slow and fast, derated 5 % | ≥ 0 | 0.117 ns (fast) | seq_flow, d7bef8d |
| Routing and DRC violations (density rules excluded) | 0 | 0 | seq_flow, d7bef8d |
| Sequencer power at 20 MHz, the flow's estimate (stretch) | ≤ 35 uW | **162 uW** (fast), 106 uW (slow) | seq_flow, d7bef8d |

The flow's power estimate uses OpenSTA's default switching activity and counts the clock-gated registers as clocked every cycle, so it is far above what the column logic draws; an estimate from the testbench's activity is not built.

## Plots

The plots are made by make targets from the runs named in their records and are committed as small PNGs.

| Plot | Target | Record |
|---|---|---|
| transfer.png, linearity.png (DNL and INL after calibration, every corner), comparator_delay.png | `make linearity` | doc/linearity.md |
| noise.png (noise terms at 27 C and 85 C) | `make noise-plot` | doc/noise.md |
| column_core_layout.png | `make layout-png` | the drawn core |
| seq_layout.png | `make seq-flow` | the routed sequencer |
