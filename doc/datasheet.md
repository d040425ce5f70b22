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

The noise figure is referred to the column input and counts every term as the circuit samples it: what a switch freezes on a node as it opens, and what the comparator sees live when it decides. Each term comes from a .noise of the extracted core (and, for the line terms, of the schematic ramp generator driving the line) at the instant that samples it, shaped by the transfer to the input; ngspice has no periodic noise analysis, so each is an estimate. From the noise bench in the clean-clone CI run of 3e593f4 (doc/noise.md and noise.png, from `make noise-plot` at 312b620 on the same circuit, read the same figures):

| Term | Sampled | 27 C (uV) | 85 C (uV) |
|---|---|---|---|
| C_S's kT/C (ktc_cs_uv) | P1 at both S_R openings | 140.0 | 152.9 |
| P2's node, kT beta / C_H (ktc_p2_uv) | P2 as S_C opens | 83.3 | 91.0 |
| PreAmp1 and the auto-zero (autozero_uv) | C_D's stored level as S_A opens | 155.2 | 165.6 |
| The chain in the fine phase (chain_uv) | each fine decision | 97.8 | 112.9 |
| The stages after C_D from 100 Hz to 25 kHz (low_band_uv) | nothing auto-zeroes them | 22.2 | 26.1 |
| vcm1 at its pin allowance (vcm1_uv) | S_R openings, the auto-zero, the fine decisions | 11.3 | 11.2 |
| Column terms together (column_uv) | | 246.6 | 269.5 |
| Coarse line held on P2, v(P2) − beta v(P3) (held_line_uv) | S_C opening | 95.5 | 101.0 |
| Fine line frozen on P2 (frozen_fine_uv) | S_C opening, S_H still closed | 56.8 | 60.6 |
| Both lines during the auto-zero (autozero_line_uv) | S_A opening | 34.9 | 38.0 |
| Fine line in the fine phase (fine_line_uv) | each fine decision | 22.2 | 25.7 |
| Line terms together (line_uv) | | 118.6 | 126.4 |
| Input noise (input_noise_uv) | | 273.7 | 297.7 |

PreAmp1's terms are taken with P1 at vcm1 and 47 mV off it (vrt at either end of its window), and the worse is counted. The noise of the source that drives vcm1 may be at most 5 nV/√Hz, rolling off above 1 MHz; the figure counts that allowance. The line terms are those of one column on its own line: in an array, the held coarse line is common to every column that decides on the same step, so that share appears as row-wise noise, and the shared generator's sizing for an array's load is not part of this figure (R29). The ramp generator that gives these line terms draws 1.87 mW at tt (the power bench), above the 1000 uW stretch row.

## Calibration

ftrim and sh_delay are static pins, set once per column on the test floor from the column's codes alone. The procedure below is the one the linearity and sndr benches run on the model (thoramp_meas/calibration.py).

1. Set sh_delay = 0. Apply a slow input ramp from a few LSB below zero to a few LSB above full scale, with 4 conversions a code, once at ftrim = 8 and once at ftrim = 24.
2. In each coarse interval, take the codes of the inputs 8 to 24 LSB past the interval's start (clear of the boundaries), and fit the mean input of each code against the code. The slope is the fine step at P2 in coarse LSB, and 32 over it is the fine code span of one coarse step. Intervals more than 3 % from the median are dropped.
3. Interpolate geometrically between the two ftrim settings for the code whose fine step is one LSB, convert the ramp at that code and its two neighbours, and keep the one closest to one LSB.
4. At that ftrim, convert the ramp at each sh_delay from 0 to 3 with 32 conversions a code, take DNL and INL by code density, and keep the setting with the most margin to 0.8 LSB of DNL and 1.5 LSB of INL (the lower setting on a tie).

sh_delay matters mostly at the top of the range. With sh_delay of 1 or more, a decision at tap 32 still opens S_H together with S_C (S_H is forced open in cycle 51), so the last coarse interval alone carries S_H's early shift, about 0.6 LSB; step 4 weighs that against the other taps.

| Corner | ftrim found | sh_delay found | Fine step at the chosen ftrim |
|---|---|---|---|
| tt | 22 | 0 | 1.0011 LSB |
| ss_cold | 20 | 0 | 1.0030 LSB |
| ff_hot | 24 | 0 | 1.0017 LSB |

Run: the linearity bench in the clean-clone CI run of commit 3e593f4 (model with the ladder of mismatch seed 7). The trim bench (transistors, nominal devices) of the same run reads the code that gives one LSB at P2 as 20.0 at tt, 18.2 at ss_cold and 22.3 at ff_hot.

## Characteristics

Transistor and model figures are from `signoff run` in .ci/run on a clean clone of commit 3e593f4 (with an empty HOME). Rows of the specification that miss their limit are listed in signoff/pending with their reasons and recorded attempts; figures in bold miss their row.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| Mid-scale conversion code error (CDS, offset and gain included) | ≤ 8 LSB at tt | 0.13 | | | extracted core, convert |
| Conversion time, start to valid | ≤ 6.0 us | 5.851 | 5.851 | 5.851 | extracted core, convert |
| DC code error after a two-point endpoint fit (95 %, 5 %, one code either side of a coarse boundary) | ≤ 3 LSB | 0.67 | 1.52 | 0.60 | extracted core, dc |
| DC gain error (stretch row, reported) | ±1 % | -0.10 % | -0.19 % | 0.01 % | extracted core, dc |
| 99 % input with sh_delay = 3, code error (project row) | ≤ 8 LSB at tt | 2.06 | | | extracted core, top |
| Input above full scale not reading 1023 with over (project row) | 0 | 0 | 0 | 0 | extracted core, top |
| Dark end: code error of inputs near 2, 10 and 20 LSB, lowest and highest (project rows) | −0.5 to 2.5 LSB | 0.30 to 1.19 | 1.08 to 2.00 | 0.16 to 1.03 | extracted core, dark |
| Dark end: code 0 for an input above 3 LSB, over flags (project rows) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted core, dark |
| Comparator delay, 2 LSB past the measured threshold, worst of taps 1, 16, 31 and vrt ±50 mV | ≤ 20 ns | 17.98 | 19.43 | 16.63 | extracted core, cmp_delay |
| Comparator delay, 16 LSB past (project row) | ≤ 17 ns | 8.45 | 8.46 | 8.68 | extracted core, cmp_delay |
| Untrimmed offset, sigma of 30 fixed-seed samples | ≤ 3 mV | 2.56 | | | extracted core, offset |
| Offset with nominal devices (project row) | ±2 mV | -0.23 | -0.04 | -0.64 | extracted core, offset |
| Input noise, every sampled term counted, at 27 C / 85 C | ≤ 300 uV | 273.7 / 297.7 | | | extracted core, noise |
| Column power, logic as kit cells | ≤ 100 uW | 83.7 | | | extracted core, power |
| Ramp generator power (stretch row, reported) | ≤ 1000 uW | **1866** | | | schematic, power |
| Coarse / fine buffer phase margin, worst of 3.0 and 3.6 pF | ≥ 60 deg | 67.0 / 91.6 | 66.1 / 96.9 | 63.5 / 78.9 | schematic, rampbuf |
| Coarse step error at 25 ns, rated load (project row) | ≤ 0.5 LSB | 0.022 | 0.119 | 0.016 | schematic, rampbuf |
| Fine trim: distance of the needed code from the range's ends (project row) | ≥ 2 codes | 11.0 | 12.8 | 8.7 | extracted core, trim |
| Fine trim: step between codes (project row) | ≤ 0.8 % | 0.74 | 0.74 | 0.74 | extracted core, trim |
| Fine trim margin, every one of 30 samples (project row) | ≥ 2 codes | 10.89 (least) | | | extracted core, trim |
| Coarse ladder unit sigma, 30 samples (project row) | ≤ 0.6 % | 0.13 | | | schematic, ladder |
| Code shift, vrt 0.1 V above and below the reset level (project row) | ≤ 2 LSB | 0.75 | | | extracted core, reset_offset |
| Droop of PreAmp2's floating inputs after a bright input (project row) | ≤ 0.1 LSB | 0.017 | 0.007 | 0.067 | extracted core, droop |
| Drawn core: DRC errors, LVS | 0, match | 0, match | | | thoramp_core |
| Column pitch (stretch row) | ≤ 10 um | **23.9** | | | thoramp_core |
| DNL after calibration, 32 conversions a code | ≤ 0.8 LSB | 0.56 | 0.50 | 0.59 | model, linearity |
| INL after calibration | ≤ 1.5 LSB | 0.97 | 1.36 | 1.32 | model, linearity |
| Missing codes after calibration | 0 | 0 | 0 | 0 | model, linearity |
| Model sigma from its codes over the noise bench's total (project row) | 0.9 to 1.1 | 0.973 | 0.987 | 1.024 | model, linearity |
| SNDR, 95 % sine (stretch row) | ≥ 58 dB | **57.5** | **56.6** | **57.1** | model, sndr |
| Model against transistors, four DC codes | ≤ 2 LSB | 1 | 0 | 1 | model and extracted core, dc |
| Nine model DC codes after an endpoint fit | ≤ 3 LSB | 1.00 | 1.50 | 1.25 | model, dc |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL, seq_tb |
| Sequencer setup / hold slack, slow and fast, 5 % derate | ≥ 0 ns | 1.56 / 0.117 | | | routed kit cells, seq_flow |
| Sequencer routing and DRC violations | 0 | 0 | | | routed kit cells, seq_flow |
| Sequencer power, the flow's estimate (stretch row) | ≤ 35 uW | **165** | | | routed kit cells, seq_flow |

The record of `make linearity` (doc/linearity.md and its plots, 64 conversions a code after calibration, at 312b620, the same circuit and model) read DNL 0.64, 0.47 and 0.62 LSB and INL 0.84, 1.22 and 1.09 LSB at tt, ss_cold and ff_hot, with no missing code.

## Model parameters

Each model bench runs these block simulations itself at its own corner (model/README.md lists the decks). From the linearity runs of the clean-clone CI run of 3e593f4:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| alpha (P1 against P2) | 0.936 | 0.942 | 0.930 |
| beta (P2 against P3) | 0.844 | 0.856 | 0.830 |
| Coarse-phase threshold at P2 | +0.00 mV | +0.21 mV | -0.41 mV |
| Fine-phase threshold at P2 | +0.80 mV | +0.92 mV | +0.56 mV |
| S_C's shift on P2 at 0.55 / 1.0 / 1.45 V | +4.4 / +3.0 / +3.5 mV | +3.1 / +2.4 / +4.0 mV | +5.6 / +4.2 / +3.8 mV |
| Coarse delay at 1, 2, 4, 16 LSB (mid-scale, vrt on the reset level) | 18.2, 15.2, 12.5, 8.6 ns | 19.5, 16.1, 12.8, 8.6 ns | 16.8, 14.5, 12.3, 8.7 ns |
| Fine return delay with S_BW at about 1 LSB | 97 ns | 98 ns | 96 ns |

The fine return takes two to three cycles against the one cycle that the sequencer's code adds back, and the fine-phase threshold lowers codes further; S_C's dummy, 2.85 times S_C, holds P2 a few mV above the tap and makes up both, so that the dark end reads 0 to +2 LSB high at every corner (the dark bench) and a dark pixel's noise is not clipped at code 0.

## Sequencer

The sequencer (rtl/thoramp_seq.sv) is checked by seq_tb, a self-checking testbench around the column model in Icarus (66 conversions: every phase edge, starts while busy and in the done cycle, decisions at the first and last tap, late and early decisions, every sh_delay, over and zero codes, the code combination against the bench's own reference), with a reset test that counts unknown outputs. seq_flow takes it through the kit's stock OpenROAD flow (slow and fast corners, 5 % derate).

| Item | Limit | Value | Run |
|---|---|---|---|
| seq_tb failures | 0 | 0 | seq_tb, 3e593f4 |
| Outputs unknown after reset | 0 | 0 | seq_tb, 3e593f4 |
| Worst setup slack, slow and fast, derated 5 % | ≥ 0 | 1.56 ns | seq_flow, 3e593f4 |
| Worst hold slack, slow and fast, derated 5 % | ≥ 0 | 0.117 ns | seq_flow, 3e593f4 |
| Routing and DRC violations (density rules excluded) | 0 | 0 | seq_flow, 3e593f4 |
| Sequencer power at 20 MHz, the flow's estimate (stretch) | ≤ 35 uW | **165 uW** | seq_flow, 3e593f4 |

The flow's power estimate uses OpenSTA's default switching activity and counts the clock-gated registers as clocked every cycle, so it is far above what the column logic draws; an estimate from the testbench's activity is not built.

## Plots

The plots are made by make targets from the runs named in their records and are committed as small PNGs.

| Plot | Target | Record |
|---|---|---|
| transfer.png, linearity.png (DNL and INL after calibration, every corner), comparator_delay.png | `make linearity` | doc/linearity.md |
| noise.png (noise terms at 27 C and 85 C) | `make noise-plot` | doc/noise.md |
| column_core_layout.png | `make layout-png` | the drawn core |
| seq_layout.png | `make seq-flow` | the routed sequencer |
