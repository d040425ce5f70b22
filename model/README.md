# Column model

thoramp_model.sv is a timed real-number model of one column. It instantiates the product's own sequencer (thoramp_seq, with the kit's clock gate as built by `make seq`), so every switch edge, the Gray codes of both ramps, k, j, the code and the over flag come from the RTL. The analog part is a handful of node voltages that change only when a switch or a ramp code does.

## Equations

We track P1 (behind C_S, at PreAmp1's gate), P2 (between C_S and C_H) and P3 (below C_H), all in volts.

- S_R closed: P1 = vcm1. As S_R opens, P1 = vcm1 + alpha (n_cs + n_vcm1), with σ(n_cs) = ktc_cs_uv / √2 and σ(n_vcm1) = vcm1_uv / 2.
- P2 driven by S_S (the column line) or S_C (the coarse line), P1 floating: ΔP1 = alpha ΔP2.
- P2 floating, P3 driven by S_H: ΔP2 = beta ΔP3, and ΔP1 = alpha ΔP2.
- While S_A is closed the chain's stored zero follows P1. As S_A opens, zero = P1 + alpha (n_az + n_azline + n_vcm1), with σ = autozero_uv, autozero_line_uv and vcm1_uv / 2.
- As S_C opens at the decision, P2 = V_k + coarse_settle (V_k-1 − V_k) + hold(V_k) + n_p2 + n_held + n_frozen, with σ = ktc_p2_uv, held_line_uv and frozen_fine_uv. hold() is the shift that S_C's charge and the coarse line's later travel to tap 32 leave on P2 once S_H has closed again, interpolated in the held level. When S_H opens in the same instant (sh_delay = 0), sh_early_shift is added.
- As S_A closes, which starts a conversion, n_low is drawn with σ = low_band_uv and holds for the conversion.
- In the fine phase n_fine = n_chain + n_fline + n_vcm1. n_vcm1 (σ = vcm1_uv / 2) is drawn as S_BW closes. n_chain and n_fline (σ = chain_uv and fine_line_uv) are drawn as S_BW closes and again on every fine step, as n[i] = ρ n[i−1] + √(1 − ρ²) σ N, with ρ = fine_correlation, so each keeps its variance.
- The comparator sees u = (P1 − zero) / alpha − offset + n_low, plus n_fine while S_BW is closed, with offset_coarse while S_BW is open and offset_fine while it is closed. Its output is 1 for u < 0 and follows a change of sign after the delay for |u|, from the trip table (coarse configuration) or the return table (fine, S_BW closed). More overdrive before the output moves brings the change forward; a reversal cancels it.
- Line levels are the taps: coarse_tap[k] on the coarse line and fine_tap[ftrim][t] on the fine line. The buffers' settling is inside the measured delays, which run from the step at the buffer input, and in coarse_settle at the hold.

The code is the RTL's D = 32 k + 15 + FINE_LATENCY − j. With design values and no noise, an input of level x LSB (x − 0.5 an integer) converts to exactly x − 0.5, because the plain design delay curve keeps every fine decision within the one cycle of FINE_LATENCY.

Every N is a unit normal draw from one seeded stream. Each term enters u with unit gain, so the draws add to the noise bench's input_noise_uv, their root-sum-square. The two S_R openings take half of C_S's kT/C variance each, as the bench counts it. vcm1 reaches P2 with a gain near 1/alpha at each of its four moments, and the pin's band lies above the high-pass of each, so its variance is split equally between them. The draws are independent, as the bench's sum assumes.

### Fine-sample correlation

The fine line steps every 50 ns and the comparator decides on one of those samples. core_ac.sp takes the chain's transfer to the output stage's high-impedance node in the fine-phase configuration, above 25 kHz, and gives ρ as the normalised autocorrelation of its output at 50 ns for white noise at its input. The chain's noise bandwidth is about 5 MHz and ρ about 0.4 (0.42 at tt), so consecutive samples are neither independent nor one; a first-order band of the same noise bandwidth would give 0.38. The fine line's noise reaches the decision through the same band and takes the same ρ. Because the fine ramp moves one LSB a sample and σ is near 0.3 LSB, the codes hardly depend on ρ: with the chain term alone at 300 uV, ρ = 0 and ρ = 0.4 read the same sigma within its scatter of about 5 %.

## Parameters

The file format is described in thoramp_model/params.py. Without `+params=FILE` the model runs on design values: ideal taps from vrt = 1.5 V and vrb = 0.5 V, a fine step of (1.05 + 0.0077 ftrim) LSB, alpha and beta from C_S and C_H with 30 fF and 50 fF of parasitics, no offset, a plain delay curve, and kT/C of C_S and C_H at 27 C as its only noise terms. `+seed=N` seeds the draws and `+noise=0` turns every one off. A parameter file carries all noise records or none; one without them can only convert with `+noise=0`.

`python3 -m thoramp_model.characterise OUTFILE` runs inside a signoff command bench whose cells are column_core, ramp_ladder, ramp_buffer, fine_buffer and level_shift, so the column core is its extraction. It writes OUTFILE and OUTFILE_mismatch (ladder taps of one mismatch draw of the ramp generator, seed 7, for calibration). `--no-noise` leaves out the noise bench and its records, for conversions with the noise off (the dc bench's model rows).

| Deck | Circuit | Gives |
|---|---|---|
| core_ac.sp | extracted core, operating points, ac at one frequency and over the chain's band | alpha, beta, fine_correlation; c_p1 and c_p2 for a check |
| hold.sp | extracted core, S_C opened on 0.55, 1.0 and 1.45 V, line then to vrb, S_H closed again | hold table, sh_early_shift (at 1.0 V) |
| comparator.sp | extracted core with both real buffers, reset and signal sampling with auto-zero | offset_coarse, offset_fine, trip and return tables |
| ramp.sp | ladder with its trim switches, both buffers into their rated loads | coarse_tap, fine_tap for every ftrim, coarse_settle |
| benches/noise.sp | extracted core, and a second one on the real ramp generator | every noise term and input_noise_uv |

The noise bench's deck is run as it stands, at the corner's own temperature. Its includes are written in relative to each file, except the files whose every subcircuit the netlist carries, and probes of inner nets (xdut.xout.x) take the extraction's flat names (xdut.xout_x). The deck's checks of the kit's noise models (an rppd resistor and a fully-on switch against kT/C) must lie within 10 %. The kT/C terms from core_ac's totals, sqrt(2 kT / c_p1) / alpha and sqrt(kT / c_p2), are written into the file's header beside the bench's ktc_cs_uv and ktc_p2_uv; the model draws the bench's.

The comparator deck runs twice. A first run sweeps the line fast through each threshold to locate it; the second sweeps four times slower, then steps past the located level by several amounts. Each sweep reads late by its rate times the chain's delay, so the threshold is extrapolated from the two sweeps to zero rate. Trials that land short of the threshold or do not decide within their window are dropped, and at least three must remain for each table.

## Python

`thoramp_model.build(folder)` verilates the harness (convert_tb.sv) once into folder/obj, and `Model.convert(params_file, inputs, ftrim, sh_delay, seed, noise)` returns one (code, over) a conversion. `thoramp_model.pixel(level_lsb)` gives the pixel levels of an input. The harness reads `+inputs=FILE` (v_reset v_signal, and optionally ftrim sh_delay, a line) and writes `+codes=FILE` (code over, a line).

## Noise from codes

The linearity bench measures the calibrated model's input-referred sigma from codes alone, as a test floor would. Four windows of fixed inputs (around 200, 450, 700 and 900 LSB, 5 LSB wide in steps of 0.1 LSB) are converted 32 times each. For every code whose transition lies whole inside a window, the share of conversions reading that code or above is fitted with a Gaussian edge (maximum-likelihood probit), whose width is the noise free of quantization and of the code's width. The root-mean-square over the transitions is printed as model_sigma_uv beside the noise bench's input_noise_uv at the same corner, and their ratio is a project row.

## Not modelled

- Correlation of a noise term between conversions. The low band (100 Hz to 25 kHz) is in fact shared by several conversions in a row; the model draws it anew each conversion.
- The spectrum of each term beyond its variance and, for the fine samples, one correlation. vcm1's four shares are equal rather than weighted by each moment's high-pass.
- Noise in the coarse phase. Its decisions are redundant, so only the held level and the fine decision reach the code.
- Mismatch of the column core. The mismatch file varies the ladder taps alone.
- The tree's gate kick on a coarse step (rampbuf judges the line with it) and fine line settling. coarse_settle is the coarse buffer's own, through the tree and string as seen from the tree output.
- Any change of the comparator's delay with the tap or with vrt against the reset level; the tables are taken at mid-scale with vrt on the reset level.
- Any difference between sh_delay 1, 2 and 3. The hold table is taken with S_H opening 30 ns after S_C, so S_H's own injection in that case is inside it; to first order it cancels as S_H closes again.
