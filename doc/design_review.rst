Design review
=============

The plan was read for faults before design work, by concrete cases worked
through it, and a second reading of the plan and the specification followed
(R1 to R12, S1 to S5). The built netlists and their runs were then read
against the specification (R13 to R20), and once the column core was drawn, a
reading that had no part in it worked cases through the drawn and extracted
core and its benches (V1 to V7). Building the column model, its calibration
and the sequencer's testbench and flow found M1 to M3. A later reading of the
drawn core, the model and a rerun of the noise bench with extra .noise outputs
found R21 to R32, and a reading of the proposed noise fixes against the timing
and the budgets found R33 to R38; of these, the table holds the noise and
offset findings (R21, R22, R32 to R38), and the model, layout and array
findings (R23 to R31) are not in it yet. The table keeps each finding, its severity, the fix (or why there is none) and
the test or run that covers it. A run is named by its signoff bench
(``signoff sim signoff/thoramp.toml BENCH``); *planned* marks a test whose part
is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Coarse step from 30 LSB short to 2 LSB past: PreAmp2 and PreAmp3 as one offset-sized cell at 4 uA and PreAmp1 at 3 uA cross after 40 ns or more.
     - serious
     - PreAmp3 is its own small cell, PreAmp2 and PreAmp1 run more current (stage currents in spice/), PreAmp1 linear over ±0.1 V with vrt tracking the reset level.
     - cmp_delay at every corner prints delay_ns and PreAmp1's own crossing (preamp1_ns), and delay16_ns for a 16 LSB overdrive; offset (30 samples) on the same netlist.
   * - R2
     - Noise budget took the published comparator's 65 uV; PreAmp1 alone and the band the delay row forces give 311 to 345 uV at 85 C, and the auto-zero sampled term was missing.
     - serious
     - S_BW band-limits the chain in the fine phase only (on PreAmp2's and PreAmp3's outputs); C_D is 0.5 pF a side.
     - noise at 27 C and 85 C in the fine-phase configuration, with the auto-zero sampled term (autozero_uv), kT/C of C_S and C_H and the chain term printed apart.
   * - R3
     - A 40 uA ramp buffer settles a 31.25 mV step into 3.55 pF after about 59 ns, so the held coarse level misses its tap by 1 to 7 LSB.
     - serious
     - About 110 uA a buffer, output-branch gm 1.37 mS at ff_hot.
     - rampbuf prints both phase margins and the coarse step error at 25 ns at 3.0 pF and 3.6 pF of line load (coarse_step_err_lsb, coarse_step_err_3p6_lsb).
   * - R4
     - sh_delay as a gap from S_H to S_C: a 95 % input with sh_delay = 2 reads 29 LSB low; clamping the gap gives missing codes.
     - serious
     - S_C opens at the registered decision and S_H sh_delay cycles later, forced open by the end of cycle 51.
     - tests/test_seq_rtl.py (Icarus bench, decisions at taps 30 to 32 at every setting, RTL and synthesised gates); top converts 99 % of full scale with sh_delay = 3 on transistors (top_code_error at tt, top_over_flags at every corner); seq_tb checks S_H at every setting for decisions up to tap 32; the linearity bench's calibration converts a full ramp at every setting at every corner.
   * - R5
     - An input 1 LSB above a coarse boundary: a slow comparator latches its stale coarse state as the first fine code, 17 LSB low.
     - serious
     - The fine ramp runs from tap 63 back towards the held level, so the fine phase starts deeper in the tripped state; D = 32 k + 15 − j.
     - dc at every corner converts one code either side of a coarse boundary, placed from a measurement (R15). `make record-decision` at ss_cold (doc/records/decision_ss_cold.md, e06d3d9, extracted core) places three inputs 0.27 to 0.68 LSB past tap 16, where the comparator rose 27.2 to 31.8 ns after the tap's edge; all three were registered a step late, on tap 17, and their codes lie within 0.66 LSB of the on-time warm-up conversion's error. tests/test_seq_rtl.py has a comparator that answers 40 ns late.
   * - R6
     - Logic power was 3 to 5 times low, and a sequencer in d_cosim draws nothing from the column supply.
     - serious
     - Shared part on its own supply, reported apart; the column part is clock-gated and simulated as the kit's transistor cells.
     - power at tt with the column logic as kit cells (column_uw, ramp_uw apart).
   * - R7
     - A 1022 LSB input misses the last coarse registration and was flagged over with a correct code.
     - minor
     - over is set from the result.
     - seq_tb (sequencer_bench): a late decision forced at 1022.5 LSB around the column model reads 1022 without over; tests/test_seq_rtl.py (1022 LSB with a late comparator).
   * - R8
     - A 9 um² coarse unit gives 0.57 to 0.61 % sigma.
     - minor
     - Coarse unit 2 um by 6 um (12 um²).
     - ladder, 30 fixed-seed samples at tt (ladder_unit_sigma): 0.18 % with the 48 um² units of the lower-impedance string.
   * - R9
     - S_C's injection varies about 0.7 LSB over the range.
     - minor
     - None needed: it is linear in the tap, so it is gain error.
     - dc prints gain_error_pct.
   * - R10
     - The decision point moves with the pixel reset level, and PreAmp1 is linear over ±0.1 V only.
     - minor
     - vrt follows a replica pixel held in reset; the benches set vrt from it.
     - reset_offset at tt converts the same input with vrt 0.1 V above and 0.1 V below the reset level (code_shift_lsb); `make crossings` runs it at the slow, hot, low-supply crossing (doc/crossings.md at 402b3d9: 2.70 LSB against 2 LSB, listed in signoff/pending as crossing_reset_offset).
   * - R11
     - PreAmp2's inputs float behind C_D for about 5 us with gate tunnelling in the model.
     - minor
     - The gate current of PreAmp2's fully steered pair is the cause (doc/design_notes.md). An hv NMOS across PreAmp1's outputs (XCL1, 0.3u/2u, gate on vcm1) feeds the starved side.
     - droop at every corner (floating_input_droop), along a bright input that keeps PreAmp1 steered for 31 cycles: 0.03 LSB at tt and 0.135 LSB at ff_hot before the clamp; 0.022, 0.010 and 0.089 LSB at tt, ss_cold and ff_hot with it (``signoff sim signoff/thoramp.toml droop``, extracted core); 0.153 LSB at ff, 85 C, 1.08 V (doc/crossings.md at 402b3d9), listed as crossing_floating_input_droop.
   * - R12
     - PreAmp1's tail at 3.0 V with the reset level 0.1 V below vrt, and PreAmp3's tail at 1.08 V, not settled by hand.
     - minor
     - Headroom read at ss_cold: 0.98 V across PreAmp1's tail, 0.32 V on cmp_out's tail.
     - cmp_delay at ss_cold; `make crossings` (doc/crossings.md) at seven crossings.
   * - S1
     - The S_BW capacitor keeps the last conversion's 'returned' voltage, so the next fine phase starts pulled the wrong way and latches j = 0.
     - serious
     - The S_BW capacitors are held at vcm2 whenever S_BW is open.
     - convert and dc judge only conversions that follow a conversion of another input (dark then mid-scale, mid-scale then dark).
   * - S2
     - At 2 MHz the auto-zero cannot store a 100 mV reset-to-vrt difference in the time left; every bench hid it by setting vrt from the same pixel.
     - serious
     - Auto-zero bandwidth near 6 MHz; S_C loads vrt at cycle 6 and S_A opens 200 ns later, at the end of cycle 9.
     - reset_offset (vrt 0.1 V above and below the reset level, codes compared).
   * - S3
     - An early coarse decision leaves the comparator untripped; the first fine sample reads as a return and gives j = 0.
     - serious
     - A return counts only after a tripped sample in the fine phase; with none, j = 0 and over is set.
     - tests/test_seq_rtl.py (case A, early decision); `make record-decision` forces an early coarse decision on transistors at ss_cold with a 10 mV step on vcm1 (doc/records/decision_ss_cold.md at e06d3d9: decided one tap early, code error within 0.85 LSB of the on-time conversion's).
   * - S4
     - vrt follows the reset level but vrb was fixed at 0.5 V, so full scale moved with the pixel.
     - serious
     - vrb is vrt − 1.0 V in every bench, and DC inputs are volts below the reset level on a 1.0 V full scale.
     - dc and convert (benches/column_bench.spice sets vrb from vrt).
   * - S5
     - A dark pixel with one or two cycles of fine latency gives D below 0 and is flagged over.
     - serious
     - The constant fine latency (FINE_LATENCY) is added back, and a negative D clips to 0 without over.
     - convert judges a dark conversion (over_flags); tests/test_seq_rtl.py (case B).
   * - R13
     - beta = v(P2)/v(vrf) read 0.837 and ftrim topped out at 1.155 LSB a step, so every coarse boundary folded back by about 1.1 LSB.
     - serious
     - ftrim re-ranged to 1.05 to 1.29 LSB in 0.74 % steps with 20 um switches; on the extracted core beta reads 0.855 to 0.877.
     - trim at every corner (trim_margin, at least 2 codes: 15.1 at tt, 13.5 at ss_cold, 13.9 at ff_hot; trim_resolution) and over 30 samples at tt (trim_margin_mismatch); dc's boundary pair.
   * - R14
     - cmp_delay read 19.3 ns at ss_cold and 20.6 ns at the slow, hot, low-supply crossing, with 8 ns of it in a fixed 770 ohm stand-in for the buffer.
     - serious
     - cmp_delay drives the line through the real coarse buffer; the coarse buffer runs 220 uA with 1.2 pF of Cc (90 to 110 MHz); S_C is 4 um.
     - cmp_delay at every corner (comparator_delay): 17.85, 19.30 and 16.97 ns at tt, ss_cold and ff_hot on the extracted core once the wiring after PreAmp2 was redrawn (``signoff run signoff/thoramp_core.toml`` at 2581268; 20.33 ns at ss_cold before), and 17.87, 19.35 and 16.74 ns with the clamp across PreAmp1's outputs (clean-clone run of d7bef8d); `make crossings` at 402b3d9 (doc/crossings.md): 22.02 ns at the slow, hot, low-supply crossing, 19.39 and 19.21 ns at ff_hot and tt with wcs passives.
   * - R15
     - The dc bench's boundary inputs sampled about 11 LSB below their targets.
     - minor
     - dc reads the sampled offset in a probe conversion and shifts every judged input by it.
     - dc at every corner: the pair samples within ±0.5 LSB of 511 and 513 (log lines of each run).
   * - R16
     - The noise bench took C_S and C_H from typed values.
     - minor
     - noise reads C_S and C_H from ac currents in the simulated netlist, which is the extraction.
     - noise at 27 C and 85 C prints c_s_ff and c_h_ff (451 and 504 fF on the extraction).
   * - R17
     - The bench pixel could not reach the top of the range, so the 95 % input sampled at 894 to 929 LSB and the top codes and over flag were never converted.
     - serious
     - A servo holds the replica pixel's reset level at 1.5 V, the follower is 4 um and the line bias stays saturated to 0.45 V.
     - dc's 95 % input samples at 978 to 980 LSB at every corner; top converts 99 % with sh_delay = 3 and an input above full scale (top_over_range: 1023 with over).
   * - R18
     - S_C holds the coarse line's noise on P2 and the auto-zero samples it, and the noise bench left both out.
     - serious
     - noise adds the held line, auto-zero line and fine line terms from a .noise of the real generator; the string, tree and coarse buffer pair were made quieter (held term 226 to 154 uV).
     - noise at 27 C and 85 C (held_line_uv, autozero_line_uv, fine_line_uv): 309 and 333 uV, unmet at the time; the count and the fix that followed are R21 (273.9 and 298.4 uV at d1cdd60).
   * - R19
     - With vrt 0.1 V off the reset level PreAmp1 runs one side starved, and cmp_delay read 23 to 28 ns.
     - serious
     - The vrt window is stated as ±50 mV around the reset level (doc/datasheet.md).
     - cmp_delay judges vrt at the reset level and 50 mV either side at every corner; reset_offset at ±0.1 V at tt (0.75 LSB in the clean-clone run of 701686d) and at the slow-hot crossing (2.70 LSB at 402b3d9; 1.68 LSB at d1cdd60 with S_A shortened, R36; doc/crossings.md).
   * - R20
     - At the top taps the single-NMOS S_C and the NMOS tree lose gate drive; a step onto tap 1 read 20.4 ns at ss_cold.
     - serious
     - S_C widened to 4 um with its dummy at 6.4 um (11.4 um since R37); the upper coarse tree levels widened to 8 and 16 um.
     - cmp_delay judges taps 1, 16 and 31 at every corner; rampbuf's step error includes taps 0 to 1 and 1 to 2.
   * - V1
     - cmp_delay read 23.05 ns at the slow, hot, low-supply crossing (tap 1, vrt 50 mV high), PreAmp1 being the slow part.
     - serious
     - None yet within the column power: PreAmp1 at 10 uA is 0.6 ns faster for 6.6 uW.
     - `make crossings` (doc/crossings.md): 22.02 ns at 402b3d9 after the wiring after PreAmp2 was redrawn; 22.24 ns with C_D at 0.7 pF, and 22.00 ns at d1cdd60 with C_D's bottom plates 1.8 um apart, 21.99 ns at 312b620 on the final circuit; listed in signoff/pending (crossing_comparator_delay).
   * - V2
     - cmp_delay placed its 2 LSB step against the ideal threshold, so the chain's own 0.3 to 0.8 LSB offset counted as overdrive.
     - serious
     - Each case first finds the threshold with a slow sweep and steps 2 LSB past it.
     - cmp_delay prints the threshold it found for each case in its log.
   * - V3
     - The planted PreAmp2 fault edited a schematic that the extracted core never reads, so it could not be caught.
     - serious
     - The circuit fault is planted in the coarse buffer, which stays schematic (tests/faults/ramp_buffer_cc.patch).
     - signoff's faults check: coarse_buffer_phase_margin fails at 44 degrees on the patched copy.
   * - V4
     - S_C's injection leaves a bow of 0.45 to 0.87 LSB over the taps, because its dummy turns on 1.3 to 1.8 ns before S_C is off.
     - minor
     - Planned: drive the dummy after S_C opens and size it near half of S_C. The model carries the error per tap from its block run (model/hold.sp, S_C opened on 0.55, 1.0 and 1.45 V).
     - Listed in signoff/pending (held_level_bow).
   * - V5
     - The offset benches judge the coarse-phase trip; the code is formed after S_C opens and S_H and S_BW switch, where the threshold sits about 4.4 LSB lower at mid-scale at tt.
     - minor
     - The model's block runs measure the threshold in the fine-phase configuration (model/comparator.sp, offset_fine) and the shift S_C leaves on P2 as it opens (model/hold.sp), at every corner.
     - dc's model rows: the model, with both, converts the four sampled DC inputs within model_agreement's 2 LSB of the transistors (1 LSB at tt, ``signoff sim signoff/thoramp.toml dc --corner tt``); convert and top include the offset in their absolute error (6.1 and 7.2 LSB at tt).
   * - V6
     - droop held the comparator near its threshold, a case that never lasts a conversion; a bright input moves PreAmp2's stored difference by 0.135 LSB at ff_hot.
     - minor
     - droop follows a bright input; an hv NMOS clamp across PreAmp1's outputs (XCL1) feeds the starved side.
     - droop at every corner (floating_input_droop): 0.022, 0.010 and 0.089 LSB at tt, ss_cold and ff_hot in the clean-clone run of d7bef8d; 0.153 LSB at the fast, hot, low-supply crossing, listed.
   * - V7
     - The column draws about 80 uW against the plan's 48 uW, with PreAmp2 at 18 uA and PreAmp3 at 9 uA.
     - minor
     - None in this revision: PreAmp2 18 to 12.4 uA would save 7 uW for 0.6 ns of delay, which ss_cold does not have.
     - power at tt (column_power): 83.0 uW (``signoff sim signoff/thoramp.toml power --corner tt`` at b2cca2d); 83.69 uW in the clean-clone run of 3e593f4 (listed as column_power_83uw; a side-by-side rerun with 4534359 places the 0.53 uA on the 1.2 V supply around the sampling cycles and the fine decision, with no bias moved).
   * - M1
     - With sh_delay of 1 or more, a decision at tap 32 opens S_H together with S_C (S_H is forced open in cycle 51), so the last coarse interval alone carries S_H's early shift (0.65 LSB at tt). Calibration compared the settings on ramps of 4 conversions a code, whose largest DNL was set by the count, took sh_delay 1 at tt, and the final ramp read 0.82 LSB of DNL at code 986.
     - serious
     - The calibration compares the four settings on ramps of 8 conversions a code (32 since the model draws every noise term); tt then takes sh_delay 0.
     - linearity at every corner (dnl, inl, missing_codes): 0.50, 0.62 and 0.50 LSB of DNL (``signoff sim signoff/thoramp.toml linearity --corner tt,ss_cold,ff_hot``).
   * - M2
     - The model took the hold after P3's first fine step when S_C opened on the edge that starts the fine phase (no coarse decision), so a late decision at 1022.5 LSB read 1023 with over.
     - serious
     - The hold is taken before P3 moves, because the switch is far faster than the fine buffer.
     - seq_tb (sequencer_bench): the forced late decision at 1022.5 LSB reads 1022 without over.
   * - M3
     - The planted circuit fault (the coarse buffer's Miller capacitor) moves no figure of the model, so no planted fault guarded the model rows.
     - minor
     - tests/faults/ladder_unit_length.patch draws one coarse unit 6.5 um long instead of 6 um.
     - signoff's faults check (ladder_unit_length, dnl): on a patched copy the linearity bench read 0.95 LSB of DNL and 1.79 LSB of INL at tt against 0.50 and 0.71.
   * - R21
     - The noise total left out the fine line frozen on P2 as S_C opens, the band below the auto-zero's high-pass of the stages after C_D, and vcm1's source, and took P2's term as kT/C_H.
     - serious
     - noise counts every sampled term apart (the held coarse line as v(P2) − beta v(P3), the frozen fine line, the low band from 100 Hz to 25 kHz with PreAmp2's inputs held, vcm1 at a stated pin allowance of 5 nV/√Hz to 1 MHz, kT beta/C_H, PreAmp1 at balance and 47 mV off); the ramp generator's buffers and tap networks were sized for noise, and C_D went to 0.7 pF with S_A shortened.
     - noise at 27 C and 85 C: 273.9 and 298.4 uV, met (column terms 246.6 and 269.6 uV, line terms 119.1 and 128.0 uV; ``signoff sim signoff/thoramp.toml noise --corner tt`` at d1cdd60); 273.7 and 297.7 uV (column 246.6 and 269.5, lines 118.6 and 126.4) on the final circuit in the clean-clone run of 3e593f4 and in `make noise-plot` at 312b620 (doc/noise.md). The bench as it landed read 308.8 and 333.3 uV, and 321 and 348 uV on that circuit once the missing terms were added.
   * - R22
     - The model drew only kT/C, about half the noise bench's total, so SNDR passed without the other terms.
     - serious
     - The model draws every term of its corner's noise bench run, seeded, at its sampling moment (auto-zero terms as S_A opens, held and frozen lines as S_C opens, chain and fine line on each fine sample).
     - linearity prints the calibrated model's sigma from its code transitions beside the noise bench's total (model_noise_ratio, 0.9 to 1.1): 0.973, 0.987 and 1.024 at tt, ss_cold and ff_hot in the clean-clone run of 3e593f4 (DNL 0.56, 0.50 and 0.59 LSB, INL 0.97, 1.36 and 1.32 LSB); sndr 57.5, 56.6 and 57.1 dB, below the 58 dB stretch row (listed).
   * - R32
     - Offset sigma over the 30 seeds had no margin (2.98 mV against 3 mV).
     - minor
     - Judged again after C_D, S_A and S_C changed; nothing was aimed at it alone. The 30 draws change with every device added or resized, so figures of two netlists do not pair.
     - offset, 30 samples at tt: 2.56 mV at d1cdd60 (``signoff sim signoff/thoramp.toml offset --corner tt``; 2.98 mV before), offset_systematic −0.23 mV; the same 2.56 mV in the clean-clone run of 3e593f4.
   * - R33
     - A weak hold path beside S_C has no clock edge to open on before the coarse line moves.
     - serious
     - Not built: the held coarse term came down at the source (the coarse buffer and its tap networks) instead, so no delayed code edge is needed.
     - noise (held_line_uv): 92.7 and 98.1 uV at 27 C and 85 C at d1cdd60 (125 uV at 85 C on the earlier generator, counted the same way).
   * - R34
     - S_H opening with S_C (sh_delay 0, or a tap-32 hold) freezes C_H's charge and defeats any filtering at the hold.
     - serious
     - Not built, for the reason of R33: there is no filtering at the hold, so S_H's timing is unchanged.
     - noise counts the fine line frozen on P2 with S_H still closed (frozen_fine_uv): 62.0 and 67.8 uV at d1cdd60 (122 and 132 uV on the earlier fine buffer).
   * - R35
     - A quiet level on P3 during the coarse phase is kicked by every coarse step and loses the fine buffer's offset cancellation.
     - serious
     - P3 stays on vrf; vrf was made quiet at its source (the fine buffer's input pair and mirror, its loop, the fine divider four times wider, 5.4 pF on the fine string's ends).
     - noise (frozen_fine_uv, fine_line_uv) and rampbuf (the fine line's 15-tap jump at 50 ns): frozen_fine_uv 62.0 and 67.8 uV at d1cdd60; with the fine buffer at twice its current and Cc 56.8 and 60.6 uV (clean-clone run of 3e593f4).
   * - R36
     - A larger C_D keeps the auto-zero's time constant only at balance; with vrt 0.1 V off the reset level the starved diode sets it.
     - serious
     - C_D grew 1.4 times (0.5 to 0.7 pF a side) and S_A was shortened from 2 to 0.8 um, so the starved case keeps about 33 ns (19 ns at balance).
     - reset_offset at tt: 0.75 LSB in the clean-clone run of 3e593f4; at the slow, hot, low-supply crossing in `make crossings` at 312b620 (doc/crossings.md) 1.67 LSB, met (2.70 LSB at 402b3d9).
   * - R37
     - Codes read 6 to 8 LSB low and the first coarse interval 3 to 4 LSB lower still, so inputs below about 10 LSB read 0 without a flag.
     - serious
     - Row select falls with S_S at the end of cycle 17, before P2 floats, and the S_C dummy's excess holds P2 a few mV above the tap to make up the fine return's late registration and the fine-phase threshold. No pedestal in the code.
     - dark at every corner (dark_code_error_low and _high, −0.5 to 2.5 LSB; dark_zero_codes; dark_over_flags): +0.21 to +1.10 LSB at tt, +1.18 to +1.34 LSB at ss_cold and +0.17 to +1.05 LSB at ff_hot, no code 0 and no over flag (``signoff sim signoff/thoramp.toml dark --corner tt,ss_cold,ff_hot`` at d1cdd60).
   * - R38
     - vcm1's noise was not counted, though P1 samples vcm1 at both S_R openings and PreAmp1 compares against it live.
     - minor
     - The datasheet states the noise allowed at the vcm1 pin (5 nV/√Hz, rolling off above 1 MHz), and the noise bench counts it through its transfers at both S_R openings, the auto-zero and the fine decision.
     - noise (vcm1_uv): 11.3 and 11.2 uV at 27 C and 85 C at d1cdd60.
