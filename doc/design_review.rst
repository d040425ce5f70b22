Design review
=============

The plan was read for faults before design work, by concrete cases worked
through it, and a second reading of the plan and the specification followed.
The table keeps each finding, its severity, the fix (or why there is none) and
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
     - tests/test_seq_rtl.py (Icarus bench, decisions at taps 30 to 32 at every setting, RTL and synthesised gates). Planned: model linearity at every setting; transistor conversion at 99 % with sh_delay = 3.
   * - R5
     - An input 1 LSB above a coarse boundary: a slow comparator latches its stale coarse state as the first fine code, 17 LSB low.
     - serious
     - The fine ramp runs from tap 63 back towards the held level, so the fine phase starts deeper in the tripped state; D = 32 k + 15 − j.
     - dc at every corner converts two inputs meant for 511 and 513 LSB (boundary_step_lsb, code_error_lsb); the bench pixel moves them to about 500 and 503 LSB, so the case across a boundary is still open (signoff/pending, dc_boundary_inputs). tests/test_seq_rtl.py has a comparator that answers 40 ns late.
   * - R6
     - Logic power was 3 to 5 times low, and a sequencer in d_cosim draws nothing from the column supply.
     - serious
     - Shared part on its own supply, reported apart; the column part is clock-gated and simulated as the kit's transistor cells.
     - power at tt with the column logic as kit cells (column_uw, ramp_uw apart).
   * - R7
     - A 1022 LSB input misses the last coarse registration and was flagged over with a correct code.
     - minor
     - over is set from the result.
     - tests/test_seq_rtl.py (1022 LSB with a late comparator). Planned: model conversion at 1022 LSB.
   * - R8
     - A 9 um² coarse unit gives 0.57 to 0.61 % sigma.
     - minor
     - Coarse unit 2 um by 6 um (12 um²).
     - Planned: the ladder's 30-sample mismatch run printing the unit sigma.
   * - R9
     - S_C's injection varies about 0.7 LSB over the range.
     - minor
     - None needed: it is linear in the tap, so it is gain error.
     - dc prints gain_error_pct.
   * - R10
     - The decision point moves with the pixel reset level, and PreAmp1 is linear over ±0.1 V only.
     - minor
     - vrt follows a replica pixel held in reset; the benches set vrt from it.
     - reset_offset at tt converts the same input with vrt 0.1 V above and 0.1 V below the reset level (code_shift_lsb). Planned: the same at the corner crossings.
   * - R11
     - PreAmp2's inputs float behind C_D for about 5 us with gate tunnelling in the model.
     - minor
     - None needed if the droop difference stays below 0.1 LSB.
     - A transient of those nodes at ff_hot over 5 us read ±0.05 LSB (run outside signoff while designing column_core). Planned: a bench of its own.
   * - R12
     - PreAmp1's tail at 3.0 V with the reset level 0.1 V below vrt, and PreAmp3's tail at 1.08 V, not settled by hand.
     - minor
     - Headroom read at ss_cold: 0.98 V across PreAmp1's tail, 0.32 V on cmp_out's tail.
     - cmp_delay at ss_cold. Planned: the crossings before the corners close.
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
     - tests/test_seq_rtl.py (case A, early decision). Planned: forced early decisions on transistors.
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
