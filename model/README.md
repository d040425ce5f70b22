# Column model

thoramp_model.sv is a timed real-number model of one column. It instantiates the product's own sequencer (thoramp_seq, with the kit's clock gate as built by `make seq`), so every switch edge, the Gray codes of both ramps, k, j, the code and the over flag come from the RTL. The analog part is a handful of node voltages that change only when a switch or a ramp code does.

## Equations

We track P1 (behind C_S, at PreAmp1's gate), P2 (between C_S and C_H) and P3 (below C_H), all in volts.

- S_R closed: P1 = vcm1. As S_R opens, P1 takes a kT/C draw on its total capacitance c_p1.
- P2 driven by S_S (the column line) or S_C (the coarse line), P1 floating: ΔP1 = alpha ΔP2.
- P2 floating, P3 driven by S_H: ΔP2 = beta ΔP3, and ΔP1 = alpha ΔP2.
- While S_A is closed the chain's stored zero follows P1, so the zero is P1 as S_A opens.
- As S_C opens at the decision, P2 = V_k + coarse_settle (V_k-1 − V_k) + hold(V_k) + a kT/C draw on c_p2. hold() is the shift that S_C's charge and the coarse line's later travel to tap 32 leave on P2 once S_H has closed again, interpolated in the held level. When S_H opens in the same instant (sh_delay = 0), sh_early_shift is added.
- The comparator sees u = (P1 − zero) / alpha − offset, with offset_coarse while S_BW is open and offset_fine while it is closed. Its output is 1 for u < 0 and follows a change of sign after the delay for |u|, from the trip table (coarse configuration) or the return table (fine, S_BW closed). More overdrive before the output moves brings the change forward; a reversal cancels it.
- Line levels are the taps: coarse_tap[k] on the coarse line and fine_tap[ftrim][t] on the fine line. The buffers' settling is inside the measured delays, which run from the step at the buffer input, and in coarse_settle at the hold.

The code is the RTL's D = 32 k + 15 + FINE_LATENCY − j. With design values and no noise, an input of level x LSB (x − 0.5 an integer) converts to exactly x − 0.5, because the plain design delay curve keeps every fine decision within the one cycle of FINE_LATENCY.

## Parameters

The file format is described in thoramp_model/params.py. Without `+params=FILE` the model runs on design values: ideal taps from vrt = 1.5 V and vrb = 0.5 V, a fine step of (1.05 + 0.0077 ftrim) LSB, alpha and beta from C_S and C_H with 30 fF and 50 fF of parasitics, no offset and a plain delay curve. `+seed=N` seeds the kT/C draws and `+noise=0` turns them off.

`python3 -m thoramp_model.characterise OUTFILE` runs inside a signoff command bench whose cells are column_core, ramp_ladder, ramp_buffer, fine_buffer and level_shift, so the column core is its extraction. It writes OUTFILE and OUTFILE_mismatch (ladder taps of one mismatch draw of the ramp generator, seed 7, for calibration).

| Deck | Circuit | Gives |
|---|---|---|
| core_ac.sp | extracted core, operating point and one ac frequency | alpha, beta, c_p1, c_p2 |
| hold.sp | extracted core, S_C opened on 0.55, 1.0 and 1.45 V, line then to vrb, S_H closed again | hold table, sh_early_shift (at 1.0 V) |
| comparator.sp | extracted core with both real buffers, reset and signal sampling with auto-zero | offset_coarse, offset_fine, trip and return tables |
| ramp.sp | ladder with its trim switches, both buffers into their rated loads | coarse_tap, fine_tap for every ftrim, coarse_settle |

The comparator deck runs twice. A first run sweeps the line fast through each threshold to locate it; the second sweeps four times slower, then steps past the located level by several amounts. Each sweep reads late by its rate times the chain's delay, so the threshold is extrapolated from the two sweeps to zero rate. Trials that land short of the threshold or do not decide within their window are dropped, and at least three must remain for each table.

## Python

`thoramp_model.build(folder)` compiles the harness (convert_tb.sv) once, and `Model.convert(params_file, inputs, ftrim, sh_delay, seed, noise)` returns one (code, over) a conversion. `thoramp_model.pixel(level_lsb)` gives the pixel levels of an input. The harness reads `+inputs=FILE` (v_reset v_signal, and optionally ftrim sh_delay, a line) and writes `+codes=FILE` (code over, a line).

## Not modelled

- The auto-zero's sampled noise, the chain's noise in the fine phase and the coarse line's noise held on P2 (about 150, 110 and 100 uV at 85 C in the noise budget). Only kT/C of P1 and P2 is drawn.
- Mismatch of the column core. The mismatch file varies the ladder taps alone.
- The tree's gate kick on a coarse step (rampbuf judges the line with it) and fine line settling. coarse_settle is the coarse buffer's own, through the tree and string as seen from the tree output.
- Any change of the comparator's delay with the tap or with vrt against the reset level; the tables are taken at mid-scale with vrt on the reset level.
- Any difference between sh_delay 1, 2 and 3. The hold table is taken with S_H opening 30 ns after S_C, so S_H's own injection in that case is inside it; to first order it cancels as S_H closes again.
