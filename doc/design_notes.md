# Design notes

Each entry is a failure met while designing the first transistor-level cut, with its cause and the fix.

## Comparator chain and front end

- **Output stage too slow.** A five-transistor OTA followed by a common-source stage took 7 ns after PreAmp3 crossed, because its high-impedance node sat at a rail for a small input. Fixed with a symmetric OTA with 1:2 mirrors, quarter-unit keep-alive currents, a 3 uA tail and a low-threshold first inverter.
- **Ramp settling takes 40% of the delay budget.** A ramp line modelled as 770 ohm (1/gm of the buffer's output branch) into 4 pF needs 8 ns to cross the threshold. PreAmp2 went to 16 units with 40 kohm loads, cmp_out to 3 units, and S_C was widened to 6u/12u.
- **Offset sigma 2.5 mV against a 1.8 mV plan.** PreAmp2's offset is referred to the input through PreAmp1's gain, the C_D divider and alpha, about 0.7 in all. Narrower PreAmp1 diode loads raise its gain to 1.0 at the same speed.
- **Low-voltage PMOS switches read excess noise.** In .noise they gave 1.37 times kT/C rms, so the auto-zero term read 211 uV. S_A and S_BW became sg13_hv NMOS driven through level_shift, and the noise deck now checks a switch and an rppd resistor against kT/C.
- **Chain noise after PreAmp2 was not band-limited.** PreAmp3 and cmp_out added about 60 uV. A second S_BW capacitor pair was placed on PreAmp3's outputs.
- **Floating gates in .noise.** PreAmp2's gate leakage pulled the floating inputs to 0.45 V through 1 Tohm bias paths. The noise deck attaches noiseless 1 Gohm paths instead.
- **Mismatched load resistor.** An edit that changed one of PreAmp2's load resistors gave a 59 mV output offset. Both loads are always edited together.
- **.noise without an ac source.** A .noise whose input source had no ac value stopped with "too many iterations"; the source now has `ac 1`.

## Ramp generator

- **Coarse tree kick.** With 4 um switches every leaf pair toggling together kicked the string taps by about 100 mV, and the buffer followed (0.46 and -0.48 LSB at ss and ff). 1 um switches bring it below 0.15 LSB.
- **Fine string charge kick.** Switching the leaf level leaves net charge on the fine string, whose common mode is about 50 kohm and recovers with about 25 ns. Errors reached 0.54 LSB on 1 LSB steps. A 2 pF MIM from each end of the fine string to vrt and vrb brings them below 0.055 LSB.
- **Buffer undershoot at heavy load.** The zero resistor (rppd) and the output gm move in opposite directions over corners, so with 3.6 pF at ff_hot the buffer undershot by 1.2 LSB. Cc went from 0.5 to 0.4 pF and the resistor from 5 to 7 kohm.
- **A broken tree reads as perfect settling.** A miswired tree gave zero step error because nothing moved. The bench also prints the step size (coarse_step_lsb, 31.98 expected).

## Sequencer

- **S_C could open at the start of cycle 20.** The comparator register still held the sample of cycle 19. It now loads comp only in the coarse and fine phases.
- **S_H never opened for late decisions at large sh_delay.** Taken literally, a decision at tap 32 with sh_delay of 1 or more left S_H closed. The counter behind S_H is forced to its end count in cycle 51, so S_H opens by the falling edge of cycle 51.
- **Icarus cannot read the kit's cell library** ("sorry: ifnone with an edge-sensitive path"). flow/clock_gate_model.py takes the clock gate and its latch primitive alone.
- **A pin-to-pin assign.** Yosys leaves `s_bw = fine` as an assign, which a SPICE subcircuit cannot express, so `insbuf` places a buffer cell there.
- **Testbench race.** The start cycle was recorded before the cycle counter moved on the same edge, so every check was one cycle off. It is recorded 0.5 ns after the edge.

- **Density rules in the stock flow's DRC.** The stock minimal deck reports 15 global density errors on the routed sequencer (Activ, GatPoly, Metal1 to TopMetal2). Density is judged on the whole die after fill, so seq_flow runs the same deck with densityRules=false and reads 0; the maximal deck without density, run once outside CI, also reads 0.
- **The asynchronous comparator input.** comp has no clock of its own, so the SDC bounds its wire to the comparator register at 2 ns with no hold check. That bound is the worst setup path (1.55 ns of slack at the slow corner). Port delays count from the ideal clock edge, so the flow adds hold buffers on the inputs.
- **Sequencer power from the flow.** The flow's estimate of 128 uW (slow) to 196 uW (fast) uses OpenSTA's default switching activity and counts the gated registers as clocked every cycle, far above the plan's 35 uW. The stretch row prints it; an estimate from the bench's own activity is not built.

## Whole column

- **NMOS pixel gates could not reset hard.** With body effect, an sg13_hv NMOS reset gate at 3.3 V left the floating diffusion soft-reset and drifting, so the line's reset level sat 200 mV below the replica's. The bench pixel uses PMOS reset and transfer gates, which give a hard reset at 2.5 V.
- **Operating point of the whole converter does not converge.** gmin stepping, source stepping and the transient operating point all fail once the ramp generator, sequencer and column are together, although each converges alone. The conversion decks start from zero with `uic` and let the supplies, biases and the first (unjudged) conversion settle the circuit.
- **Two Icarus models in one run.** ngspice hosts one Icarus simulation a process ("This VVP simulation has already run and can not be reused"), so a bench cannot run the shared part and the column part as two d_cosim instances. The long benches take the whole sequencer in one instance (seq_rtl.spice).
- **CPU time of the column logic as kit cells.** The 129 synthesised cells (1616 transistors) raise the cost of a whole transient from about 36 s to about 310 s a microsecond, so a conversion would take about 30 minutes. The conversion benches run the same RTL through d_cosim with kit buffers on every output, and the power bench keeps the cells as transistors for one conversion.
- **Ladder ends reversed in the fixture.** The offset sources for vrt and vrb were written with their nodes swapped, so vrb sat 1 V above vrt and the first conversions were meaningless. The fixture now places vrb 1.0 V below vrt, and the conversion reader fails when vrt is not above vrb.
- **S_C's charge moved the held level by 17 mV.** The 6u/12u transmission gate, widened for comparator delay, dropped 17 LSB on P2 as it opened at the decision. Half-size dummies did not help, because most of the channel charge lands on P2 rather than on the low-impedance ramp line. S_C is now one 2 um sg13_hv NMOS with a 2.6 um NMOS dummy on P2, which leaves -0.9 to -1.5 mV over 0.35 to 1.4 V at ss_cold (a short injection deck, run outside signoff). The comparator delay rose by 0.7 ns to 19.3 ns at ss_cold.
- **The pixel line had not settled when S_R opened.** With 5 uA of line bias, a 0.5 V transfer step slewed 1.5 pF for 150 ns and still moved 10 mV in the cycle after S_R opened, so the sampled signal was 25 mV short of the settled line. The bench line bias is 20 uA. The conversion reader takes the pixel level at the instant S_R opens, because P1 floats from then on and C_S keeps the line's level of that instant.
- **S_C glitched open as the coarse phase began.** s_c was the OR of sc_load, falling at cycle 20, and coarse, rising at the same edge. As kit cells this can give a short low pulse on S_C, and the transient with the logic as transistors stopped with a time step too small within a cycle of that edge (the glitch is the likely cause; the power run after the fix is the check). sc_load now overlaps cycle 20, the column clears its state only while coarse is low, and a decision registered in cycle 20 still opens S_C at its falling edge.
- **Start from zero at ss_cold.** With every node at zero and the sources at their final values, the 1.0 V source below vrt put vrb at -1 V at t = 0, and at ss_cold the first time step failed in the coarse ladder (node ct16). Every supply, reference, bias current, static input and that offset source of the fixture now ramps up over 100 ns, and reset is released at 150 ns.
- **DC boundary inputs miss the boundary (open).** The servo places the signal on a replica pixel whose reset and transfer gates never switch, so the pixel under test carries the gates' feedthrough and any incomplete transfer as an offset that differs at each corner. Three attempts are recorded. With a 20 fF floating diffusion the inputs meant for 511 and 513 LSB sampled at 515 and 517 LSB at tt, both above 512. With 50 fF and the targets moved 1.7 mV down they sampled at 508 and 510. With 100 fF and minimum-width gates the transfer no longer completes in two cycles and they sample at 500 and 503 LSB at tt, 496 and 499 at ss_cold, 498 and 501 at ff_hot. The dc bench therefore still judges the endpoint fit with two inputs near, not across, a coarse boundary; it is listed in signoff/pending.

## Corners, crossings and the review of the built circuit

- **The comparator delay row was met only at one tap and one reset level.** cmp_delay stepped the coarse line onto one mid-scale level through a fixed 770 ohm stand-in for the buffer, with the reset level on vrt. Run through the real coarse buffer (with 17.5 kohm of tree and string ahead of it), with the reset level at 1.5 V and vrt at either end of a ±50 mV window, and stepping onto taps 1, 16 and 31, the worst case read 21.4 ns at tt and 23.4 ns at ss_cold with S_C at 2 um, and 26.2 ns at the slow, hot, low-supply crossing with S_C at 4 um. The bench now judges the worst of those nine cases. Tap 31 is the worst at every corner, because the line settles slowest near vrb; a vrt 50 mV off the reset level costs about 1 ns at ss_cold and 2 ns at the slow-hot crossing, because PreAmp1 then decides with its tail split unevenly.
- **What each stage's current buys.** Measured with cmp_delay at ss_cold (worst of the nine cases, schematic), one change at a time from S_C at 4 um:
  - PreAmp1 tail 8 to 12 uA: 1.5 ns faster, for 13 uW more.
  - PreAmp2 tail 18 to 25 uA: no change. 18 to 12.4 uA, with its loads scaled to the same drop: about 0.6 ns slower for 7 uW less. 18 to 10 uA (with PreAmp1 at 12 uA): 1.6 ns slower.
  - PreAmp3 tail 9 to 6 uA: about 1.7 ns slower; 9 to 4.5 uA: 4.4 ns slower.
  - S_C from 2 to 4 um: 0.7 ns faster at mid-scale and 1.1 ns at tap 1.
  PreAmp2 sits near the knee of its curve, and PreAmp3 and PreAmp1 are where current pays. The line's own settling (8 to 11 ns of the total) is bought in the shared coarse buffer.
- **A wider S_C moved the held level.** Going from 2 to 4 um with the dummy at 1.3 times left -5.1 to -1.5 mV on P2 over 0.55 to 1.45 V at tt. The slope over the range is set by S_C itself and does not change with the dummy, which only shifts the level, so the dummy went to 1.6 times S_C (6.4 um): -1.3 to +2.6 mV at tt, -0.8 to +3.6 mV at ss_cold and -1.9 to +1.5 mV at ff_hot (a short deck holding the line at 0.55, 1.0 and 1.45 V while S_C opens, run with `signoff sim` outside the configuration). The slope is gain error (about 0.4 %), and the bow of up to 0.8 mV at mid-scale is within the dc row's 3 LSB.
- **The droop bench first read 100 LSB.** It measured from before the signal sample, with the coarse line 100 mV from the threshold, so PreAmp2's inputs carried the amplified input, not droop. It now measures from after S_C closes, with the line 10 LSB from the threshold: 0.005 LSB at tt and 0.019 LSB at ff_hot.
- **cmp_delay counted the chain's offset as overdrive.** Its 2 LSB step was placed against the ideal threshold, and the chain trips about 0.3 to 0.8 LSB early in the coarse phase, so the true overdrive was up to 2.8 LSB. Each case now first sweeps the line through the threshold at 20 uV/ns and places the step 2 LSB past the level it finds. On the extracted core with the faster coarse buffer, ss_cold then reads 20.33 ns (tap 1, vrt 50 mV high) against 19.64 ns before. With PreAmp1's tail at 10 uA it reads 19.74 ns, but the column power, 83.1 uW at tt after the wider S_C and the extraction, may not rise above the 81 uW it had, so PreAmp1 stays at 8 uA and the row is listed as unmet at ss_cold.
- **The power bench stopped where S_C opens.** With the column logic as transistors, the transient stopped with a time step too small at 2.37 us, the decision of its mid-scale input, on the extracted core and the new buffers. `rshunt=1e13` lets it through (run at tt: 83.1 uW for the column and 990 uW for the ramp generator). A second variant, maxord=2 with tighter tolerances and no rshunt, had not finished when rshunt was chosen. With the clamp across PreAmp1's outputs (402b3d9) the transient stalled again, in the clean-clone run of d7bef8d, at 2.32 us, the start of the clock's rising edge next to the decision, so the power rows had no value and that run ended SIGNOFF FAIL. Run one at a time at tt: rshunt at 1 Tohm stalled at 2.37 us, maxord=2 at 2.32 us, gmin at 1e-11 with 1 Tohm at 2.37 us, itl4=100 at 2.32 us; a largest time step of 2 ns instead of 10 ns ran through (83.0 uW for the column, 989 uW for the ramp generator) and is what the bench uses. method=trap was stopped unfinished once that had passed.
- **The planted PreAmp2 fault could not be caught.** It edited one load resistor in spice/preamp2.spice, but every bench simulates the extraction of the drawn core, which never reads that file, so offset_systematic read the same 0.33 mV with and without it. The circuit fault now sits in a block that stays schematic (the coarse buffer's Miller capacitor, caught by its phase margin row at 44 degrees).
- **The crossings.** `make crossings` ran cmp_delay, rampbuf, trim, droop and offset at seven crossings of the specification's ranges (doc/crossings.md, extracted core). The comparator delay misses at the slow, hot, low-supply crossing (23.01 ns), with wcs passives at ff and 85 C (20.33 ns) and at tt (20.00 ns); the droop misses at ff, 85 C with either low supply (0.37 LSB) or wcs passives (0.20 LSB). Trim margin (13.8 codes or more) and the systematic offset hold at every crossing. In that run rampbuf did not finish at ss_cold_bcs within signoff's time limit while the machine also ran CI, which left the rampbuf rows without crossing figures, and reset_offset at the slow-hot crossing was stopped before it ran. Both are listed in signoff/pending.
- **The crossings again, on the rewired core with the clamp.** `make crossings` at 402b3d9 (doc/crossings.md) read cmp_delay 22.02 ns at the slow, hot, low-supply crossing (23.01 before the wiring after PreAmp2 was redrawn), 19.39 ns at ff and 85 C with wcs passives and 19.21 ns at tt with wcs passives. The droop read 0.153 LSB at ff, 85 C and 1.08 V (0.37 before the clamp) and met the other six crossings. reset_offset ran at the slow, hot, low-supply crossing for the first time and read a code shift of 2.70 LSB against 2 LSB; its cause has not been analysed. The three misses are listed in signoff/pending.
- **Noise, delay and droop against C_D and PreAmp1's current.** Two variants of the drawn core were built in a copy of the project (DRC clean, LVS match) and run with `signoff sim` on their extraction; neither is committed.
  - C_D at 1 pF a side (9.6 by 68.92 um, the core 527.7 um tall): input noise 281 uV at 27 C and 304 uV at 85 C (the auto-zero term fell from 183 to 127 uV at 85 C), droop 0.070 LSB at ff_hot, but cmp_delay 21.05 ns at ss_cold (tap 1, vrt 50 mV high) against 20.33 ns, because PreAmp1's outputs carry the larger plates, and reset_offset's code shift 8.7 LSB at tt against 0.75 LSB, because the auto-zero's time constant doubled. Flipping C_D's plates (the bottom plate on PreAmp2's side) left the delay at 19.46 ns at tap 16 (19.52 ns unflipped) and moved the threshold by 3.5 LSB.
  - C_D at 1 pF with PreAmp1's tail at 10 uA: 279 and 301 uV, cmp_delay 20.28 ns at ss_cold, for 6.6 uW more column power.
  The drawn core keeps C_D at 0.5 pF and PreAmp1 at 8 uA. What remains of the noise is mostly the coarse line held on P2 (161 uV at 85 C). A .noise of the line at tap 16 with per-device sums gives about 15 % of the line's noise power to the coarse buffer's input pair, 12 % to its mirror, 6 % to Rz, 16 % to the tree's switches and about 30 % to the string, so halving that term needs a quieter and wider-band buffer and a lower-impedance string and tree together, all of it ramp generator power.

## Drawn column core

The core is drawn by layout/column_core.py (`make layout`), 23.8 um by 494.0 um. Figures below are from its extraction (capacitance only) in `signoff run signoff/thoramp_core.toml`.

- **Short between comp and vdd.** Some of the kit's lv PMOS PCells carry a Metal1 strip twice, and the script's stubs took the second copy as the other terminal, which swapped source and drain. Overlapping strips are dropped before terminals are assigned.
- **Off-grid shapes.** MIM tabs of 0.25 by 17.25 um fell off the 5 nm grid, which failed DRC and made Magic snap shapes. Every coordinate is snapped to 5 nm.
- **The first cut read 45 ns against 17.6 ns on the schematic.** A 40 um device field gave long parallel lines, and the two halves of each pair ran side by side (28 fF between o2p and o2n, 28 fF on the output stage's x node). The field is now 22.5 um, rows are pushed to one edge, tracks run over the devices, every signal net has a free slot beside it, and the two halves of a pair sit at least three tracks apart. That brought the delay to about 18 ns at tt.
- **Tail fingers drawn 8 um wide instead of 2 um.** The mirror ratios moved, PreAmp3's swing rose 25 % and it recovered later. Fingers are drawn as in the schematic, and PreAmp2's 16-finger tail as two halves of eight.
- **PreAmp1's tail coupled to bw_hvb.** Its track ran 115 um beside the S_BW gate line (17 fF). The tail transistor sits beside the pair, and its net is kept clear like the signal nets.
- **Guard rings on every row cost 0.7 ns** through the extra height. Rings stay on the three pair rows. A ring needs a contact within 6 um everywhere (LU.d), placed between the stubs, which needs 0.8 um gaps between devices.
- **Two track orders made it 1 to 3 ns slower.** Quiet static nets beside the signal nets add load, and giving signal nets the nearest tracks first put pair halves side by side. Neither is used.
- **A 16.5 um wide version** (C_D 5.6 by 58.9 um, C_S and C_H 13 um wide, pairs in two common-centroid rows) passed DRC and LVS but read 2.5 ns slower at tt, so the 24.1 um core is kept and the column pitch row (10 um, a stretch row) is missed.
- **The schematic's load estimates were far off.** The estimated plate loads of C_S, C_H and C_D were 45 to 50 fF; extraction gives 8 to 11 fF to vss on those nodes, because the MIM's bottom plate is Metal5. P1 was estimated at 5 fF and extracts 18 fF, and the output stage's inner nodes, which had no estimate, extract 4 to 8 fF each. The schematic has lost its estimates, and every bench simulates the extraction.
- **Comparator delay at ss_cold lost in the wiring after PreAmp2.** cmp_delay read 20.33 ns at ss_cold (tap 1, vrt 50 mV high). We removed the extracted wire load from one group of nodes at a time in a one-case copy of the deck, and the delay fell by about 0.22 ns a femtofarad on the output stage's x node, 0.05 on o3, 0.05 on xb and comp, 0.03 on dp and dn, 0.03 on o2, 0.02 on o1 and 0.014 on PreAmp2's inputs, and by 0.05 ns in all for P1 and P2. o2 and o3 ran 90 and 80 um past the tail and bandwidth-capacitor rows, and x carried 4.7 fF.
  - The tails of PreAmp2 and PreAmp3 and both bandwidth-capacitor pairs now sit above the output stage, and their long nets take their tracks last.
  - The chain's nets after PreAmp2 take the nearest slots and start their track search at their pins, most costly first, with two free tracks beside o2 and o3. Nets that start at or below PreAmp2's inputs keep their old routing, so S_A's injection balance does not move.
  - x fell to 3.0 fF, o3 to 7.7 and 8.3 fF and o2 to 7.7 and 9.3 fF. cmp_delay reads 19.30 ns at ss_cold (same case), 17.85 ns at tt and 16.97 ns at ff_hot, against 20.33, 18.69 and 17.61 ns before. offset_systematic reads 0.28 mV (0.33 before) and input noise 308.8 and 332.5 uV (309.3 and 333.2 before).
  - Moving the rows with the old track order read 20.81 ns, because the long nets took the output stage's tracks and x rose to 6.7 fF. PreAmp3's loads drawn as eight 19.2 um segments a side read 19.52 ns, the same loads turned over below their pair 19.45 ns (o2 then crossed them, with 2.9 fF from o2p to o2n), and two free tracks beside x 19.62 ns. None of these is used.
- **Floating-input droop at ff_hot.** The droop bench read 0.135 LSB at ff_hot and 0.37 LSB at ff, 85 C and 1.08 V. S_A is not the cause (its junctions leak about 1.4 fA). The cause is the gate current of PreAmp2's pair, 11.6 pA a side at balance, which follows the pair's steering. With PreAmp1 fully steered, its starved diode load takes o1n from 0.57 to 0.23 V and i2p from 0.79 to 0.48 V, PreAmp2 steers fully, the off half draws about 5 pA a finger back from its drain at vdd and the on half carries the whole tail, so the inputs leak 40 pA apart and move 0.11 mV apart over 1.55 us. A clamp on PreAmp1's outputs alone read 0.064 to 0.090 LSB for 4 to 20 % of PreAmp1's gain. The pair went from 8u/1.2u to 12u/0.8u at the same area, which halves its gate current, and an hv NMOS across PreAmp1's outputs (0.3u/2u, gate on vcm1, in a row of its own) feeds the starved side. A 16u/0.6u pair made cmp_delay 20.65 ns at ss_cold (more Miller load behind C_D), and a clamp across PreAmp2's outputs cost 0.14 ns through its o2p to o2n coupling; neither is used. On the previous wiring the fix read 0.057 LSB at ff_hot, 0.012 at tt, 0.006 at ss_cold and 0.12 LSB at the low-supply crossing, cmp_delay 20.33 ns, noise 307.6 and 331.7 uV, and 83.3 uW at tt (PreAmp2's tail sits 32 mV higher and passes 0.28 uA more). On the rewired core it read 0.058 LSB and 19.31 ns, but the clean-clone CI run of fe6ed3c read an offset sigma of 3.19 mV over the 30 samples against the 3 mV row (the shorter pair), so the pair and the clamp were taken out again and the droop was listed again. The offset samples do not pair across netlists: adding or resizing one device gives every one of the 30 samples a different mismatch draw, so the 3.19 mV and the 2.78 mV of the unchanged core (clean-clone run of 701686d) differ by draw as much as by design. The clamp was then put back alone, with PreAmp2's pair at 8u/1.2u: `signoff sim signoff/thoramp.toml droop` read 0.089, 0.022 and 0.010 LSB at ff_hot, tt and ss_cold, cmp_delay 17.87, 19.35 and 16.74 ns, and offset 2.98 mV sigma of 30 samples and 0.27 mV with nominal devices at tt. That is the circuit now; its offset margin is thin.
- **klayout -r exits with 0 after `sys.exit("text")`.** The script prints its error and calls `sys.exit(1)`, so make sees the failure.

## Ramp generator

Figures are from `signoff sim` of rampbuf, trim, ladder and noise, with the generator as schematic and the column core as its extraction where the bench includes it.

- **Held line noise.** When S_C opens at the decision, P2 keeps the instantaneous coarse line. The first-cut buffer (a 20 uA input pair) behind 10 to 16 kohm of tree and string put 226 uV of it on P2. The string went to 203 ohm units (8 by 6 um), the coarse tree widens towards the root (2, 4, 8, 8 and 16 um by bit), and the coarse buffer's pair runs 120 uA with 1.2 pF of Cc. The held term is now 154 uV at tt. The buffer's pair current buys about one over its square root at a fixed loop bandwidth, and the rest of the term is the 4.8 kohm of tree and string inside the buffer's 90 MHz band. The total still misses the 300 uV row (listed in signoff/pending).
- **The trim was aimed at a beta that moved.** The first re-range (1.10 to 1.35 LSB) was set for beta of 0.74 to 0.91 from the schematic with its plate estimates. The drawn core's plates are small, beta read 0.867 on the extraction, and the needed code fell below 1. The range is now 1.05 to 1.29 LSB, which covers beta of 0.79 to 0.93 with two codes of margin, and the trim bench reads code 15.1 at tt, 13.5 at ss_cold and 17.1 at ff_hot.
- **Trim switch resistance over corners.** With 10 um switches (170 ohm) the carry into the top bit risked more than 0.8 % a code. The switches are 20 um (85 ohm) and each segment is lengthened by its switch's on-resistance: 0.735 to 0.76 % a code with no reversals.
- **A long, low-gm mirror in the coarse buffer.** A 4u/2u mirror held node x at XMN6's Vgs and put XMN4 at the edge of triode, and the coarse step read 32.24 LSB (0.8 % gain error). The mirror's current density now matches XMN6's.
- **Compensation zero below the output pole.** With Cc of 1.0 pF and 2.5 kohm the phase margin was 53 degrees at ff_hot with 3.6 pF. A larger Rz restores it but leaves a doublet: after the tree's gate kick (about 8 mV at the tree output) the line lands about 2.8 LSB off and creeps in over about 10 ns, so rampbuf's 2 LSB crossing reads 9.3 ns at tt and 10.8 ns at ss_cold. The step error at 25 ns stays at most 0.14 LSB. More output-stage current is the fix and is not built (listed).
- **ngspice control blocks.** Vectors made inside an analysis plot are gone after `setplot`, so results are kept as const vectors by index. `$var.vec` does not expand where `{$var}.vec` does. 64 separate operating points took 2.4 minutes a run and became one nested DC sweep with the code bits from B-sources.
- **A lost operating point.** In one earlier mismatch run (seed 26) the first operating point failed with NaN on every node. It did not recur in the final 30 samples, and its cause was not found.

## Whole-column benches

- **The bench pixel's reset level was too low (R17).** The reset drain was a fixed 2.5 V and the follower 1 um wide, so the reset level sat at 1.24 to 1.36 V and the line bias left saturation near 0.35 V. A servo now holds the replica held in reset at 1.5 V (2.43 to 2.62 V on the drain over corners), the follower and row select are 4 um and the line bias 24u/2u. The reset level reads 1.507 to 1.511 V at the three corners and the line bias gives 19.5 uA at 0.45 V.
- **Shared servo nodes were kicked.** The pixel under test reset and transferred about 150 fC into the 1 pF servo nodes it shared with the replicas, which moved them by up to 150 mV, so its reset level depended on the previous input and the transfer looked incomplete. The pixel under test takes those levels through buffers.
- **The transfer stopped near the bottom of the range.** With the PMOS gates' well on vdda, body effect stopped the transfer with the floating diffusion near 1.4 V and the line could not pass 0.48 V. Both wells are tied to the reset drain.
- **The DC boundary inputs (R15).** Three sizing attempts are recorded above. The dc bench now stops after a probe conversion, reads the sampled offset and shifts every judged input by it with `alter`, then resumes. `alterparam` with `reset` cannot be used, because d_cosim cannot rerun its Icarus simulation ("This VVP simulation has already run and can not be reused"); `stop when time > ...`, `alter`, `delete all` and `resume` work, and without `delete all` the stop fires again at once. The inputs sample within ±0.5 LSB of 511 and 513 at every corner.
- **ftrim 31 no longer right.** After the re-range, ftrim = 31 made the fine step about 8 % large and the boundary step read 4 to 7 codes. The conversion benches run at ftrim = 16, beside the trim bench's 15.1 to 17.1.
- **The kit-cell conversion record.** `v(xdut.xcol.s_r)` does not exist, because s_r is a port of the column; the node is `xdut.s_r`. That cost one 50-minute run. At reltol 1e-3 that deck also stopped with a time step too small at 1.57 us, so it runs at 1e-4 and takes 56 minutes of CPU.
- **A flat offset on the extracted core.** The extracted core converts about 6 to 7 LSB low at tt and ss_cold (convert, top, reset_offset). It is within the 8 LSB rows of convert and top, with little margin. Most of it is S_C's injection when it opens at the decision, which the coarse-phase offset benches do not see (listed as fine_phase_offset). That offset is gone since row select falls with S_S and the S_C dummy grew (see "The dark end" below): the dark bench reads 0 to +2 LSB at every corner.
- **The late decision came on time.** The first record placed its input 0.3 LSB below tap 16 by the ideal ladder, but the chain's coarse threshold sits about 0.65 LSB early at ss_cold and the placed input sampled 0.18 LSB below its target, so the comparator saw about 1.1 LSB of overdrive and decided within the half cycle. The record could not tell either, because it judged lateness against the ideal code, which cannot place a decision within a fraction of an LSB of a tap. The bench now places three inputs 0.45, 0.65 and 0.85 LSB past the tap's ideal level, and the conversion reader takes the tap on which the comparator's own output rose; at e06d3d9 all three rose on tap 16 after 27.2 to 31.8 ns and were held on tap 17 (doc/records/decision_ss_cold.md).

## Column model and calibration

The model (model/thoramp_model.sv) ran in Icarus and now runs in Verilator around the product's sequencer, with its parameters from block runs of the same corner (model/README.md).

- **String `case` in Icarus.** A `case` on strings compared wrongly ("VVP ERROR %cmp/u operand width mismatch"), so the parameter file was never read. Records are told apart with `if` and `==`.
- **`$isunknown` in Icarus** returned 1 on a concatenation of known signals, which skipped every node update. An XOR reduction compared with `1'bx` replaces it.
- **The comparator timer hung.** A timer built with `fork`/`join_none` inside an automatic task hung vvp. A named wait block, disabled when the timer is retimed, replaced it.
- **Icarus took most of CI's time.** The calibration and linearity of one model bench convert about 190 000 times, 21 minutes at ss_cold in Icarus; the clean-clone CI of 4ed6074 did not finish within its two hours. Verilator 5.046 refused the named block's `disable` from outside it, and optimised the old event flag (set in one `always`, cleared in another) into a constant, so no node ever updated. The timer is a `fork`/`join_none` in an automatic task again, each change carrying an id that a later change or a reversal retires, and the events are one `always` block waiting on the switch lines. Icarus and Verilator give the same codes as the old model on 22 000 conversions (three corners' parameter files, seeds 1, 3 and 7, noise on and off), and the old hang did not recur in Icarus; the model runs about 40 times faster in Verilator (linearity at tt: 3.8 minutes in all, block runs included, against 23).
- **The hold on the first fine edge.** With no coarse decision, S_C opens on the same edge as the fine line's first step. The model applied P3's move and then the hold, so a late decision forced at 1022.5 LSB read 1023 with over (found by seq_tb). The hold is now taken before P3 moves, because the switch is far faster than the fine buffer.
- **The ramp generator's operating point at ss_cold** needed gmin stepping and 128 s a run. The taps now come from the ladder alone (trees off, trim gates at vdda) and each buffer's DC transfer, in 13 s, with the same taps at tt.
- **Transient step.** ngspice takes its largest step from tstep, so `tran 0.1n` forced 0.1 ns steps. The comparator deck runs at 0.5 ns, which halved its CPU.
- **Sweep bias.** A sweep through the threshold reads late by its rate times the chain's delay (about 1.2 mV at 24 uV/ns in the fine phase), so the threshold is extrapolated from a fast and a slow sweep to zero rate.
- **Duplicate blocks.** Including spice/ramp_gen.spice in a command deck pulled its blocks in a second time beside the netlist's. The ramp deck instantiates the blocks itself.
- **The S_H delay chosen on noise.** With sh_delay of 1 or more, a decision at tap 32 still opens S_H with S_C (the clamp in cycle 51), so the last coarse interval alone carries S_H's early shift, 0.65 LSB at tt. Calibration first compared the four settings on ramps of 4 conversions a code, whose largest DNL (0.75 LSB in every setting) was set by the count, and took sh_delay 1 at tt; the final ramp then read 0.82 LSB at code 986. The settings are now compared on 8 conversions a code, and tt takes sh_delay 0 (0.50 LSB).
- **A narrow code just below full scale.** The 64-hit record of the calibrated model read its largest DNL at code 1018 (−0.70 LSB at tt). Inputs in the last LSB or so below full scale decide late at tap 32, after the last coarse registration, so S_C opened only as the fine phase began and S_H never opened, while an input a little lower decided at tap 32 with S_H opening together with S_C. The two groups carried different holds, about 0.6 LSB apart. The sequencer now holds tap 32 at the falling edge of cycle 51 when no decision has come, opening S_C and S_H as for a decision there; linearity then read 0.31, 0.31 and 0.41 LSB of DNL at tt, ss_cold and ff_hot (`signoff sim signoff/thoramp.toml linearity`).
- **Forcing the comparator in seq_tb.** In Icarus, forcing `dut.sequencer.comp` also forces the model's own comp variable, because the two are collapsed, and a release brings back its last assigned value. The bench forces only from 5 ns after a rising edge to 5 ns after the next falling edge, so exactly one registered sample is shaped.

## Input noise, every sampled term

The noise bench (benches/noise.sp) counts each term as the circuit samples it. Figures below are from `signoff sim signoff/thoramp.toml noise --corner tt`, at 27 C and 85 C, on the extracted core with the ramp generator as schematic.

- **The bench left out what S_C freezes and what nothing auto-zeroes.** The landed bench read 308.8 and 333.3 uV. Counting the fine line frozen on P2 as S_C opens (122 and 132 uV, since S_H still ties P3 to vrf), the band from 100 Hz to 25 kHz of the stages after C_D (22 and 26 uV), vcm1's pin at its allowance (11 uV), P2's own kT beta / C_H in place of kT / C_H, and PreAmp1 at the worse end of the vrt window (P1 47 mV off vcm1, which raised the chain and auto-zero terms by about 5 uV) gave 321 and 347.7 uV on the same circuit (9324c11 with the old C_D).
- **The held coarse term read lower once P3 was counted.** The held error is v(P2) − beta v(P3) of the line column, not v(P2) alone, because the coarse line's noise also reaches P3 through C_H and the resistance of S_H. At tap 16 the held term fell from 161 to 125 uV at 85 C with that transfer.
- **Gate-current noise on PreAmp2's floating inputs is not a low-band term.** Integrated from 100 Hz with the noiseless 1 GOhm bias paths, the shot noise of PreAmp2's gate current reads tens of uV, but S_A resets those nodes every conversion, so it only walks for about 5 us (a few uV). The low-band run ties PreAmp2's inputs to vcm2 through noiseless 10 kOhm, which also keeps PreAmp1 out of it.
- **C_D at 1.4 times.** C_D went from 0.5 to 0.7 pF a side, with S_A shortened from 2 to 0.8 um so that the auto-zero keeps its 33 to 34 ns time constant with vrt 0.1 V off the reset level (19 ns at balance, 24 ns before; an ac of the auto-zero configuration on the schematic). With S_A at 1.2 um the balanced time constant stays at 24 ns but the starved case rises to 38 ns. PreAmp1's sampled share depends on the time constant, not on C_D, so only C_D's kT/C falls: the column's own terms went from 286 to 270 uV at 85 C, and 1.2 um would have saved 2 uV more. On the extraction, offset sigma over the 30 samples read 2.77 mV at tt (2.98 before), offset_systematic −0.17, 0.00 and −0.55 mV, the droop 0.017, 0.007 and 0.066 LSB (tt, ss_cold, ff_hot) and reset_offset's shift 0.75 LSB at tt.
- **The larger C_D costs comparator delay.** cmp_delay read 18.32, 19.66 and 17.18 ns at tt, ss_cold and ff_hot (17.87, 19.35 and 16.74 before), and 22.38 ns at the slow, hot, low-supply crossing (22.02 before). The plates are 14 um longer, and o1p and o1n gained 5.4 fF each on the extraction, 1.4 fF of it between them; i2p and i2n gained 1.8 fF. C_D at 1.3 times read 19.59 ns at ss_cold.
- **Quiet ramp lines, the variants.** Each was run with `signoff sim signoff/thoramp.toml rampbuf noise` at tt (and rampbuf at ss_cold and ff_hot) on the extracted core with the old C_D; kept or not:
  - Kept: the coarse buffer's pair at 128u/0.45u (was long and narrow) with a 240 uA tail, Cc 2.4 pF and Rz 1.9 kohm; the fine buffer's pair at 256u/0.45u on 80 uA, its mirror 8u/2u in two fingers, Cc 5.2 pF and a 60 uA output branch; coarse string units 16u/6u (102 ohm); the fine divider four times wider; the fine string's end caps 5.4 pF; the fine tree's upper levels 4, 8, 8, 16 and 16 um with 1 um leaves. Phase margin 68.5, 67.5 and 65.0 degrees coarse and 74.4, 81.6 and 66.0 fine (tt, ss_cold, ff_hot), step error 0.019, 0.118 and 0.021 LSB, and the fine line's 15-tap jump 0.089, 0.167 and 0.044 LSB off at 50 ns. The held coarse term fell from 125 to 93 uV at 27 C and the fine line frozen on P2 from 122 to 62 uV. The ramp generator draws 1594, 1441 and 1749 uW (ramp_supply_uw), so ramp_power_reported misses its stretch bar.
  - A wide coarse pair at the old 120 uA: its input and drain poles fell inside the loop, phase margin 45 to 52 degrees.
  - A low-gm (long) coarse mirror: quieter, but node x sat near XMN6's edge of triode again (see the long mirror above).
  - The coarse tail at 360 and 480 uA: the held term fell to about 114 and 106 uV at vrc, but the phase margin fell to 56 to 61 degrees at ff_hot; not kept.
  - A coarse tree four times wider with 0.5 pF on every tap: the quietest held term (76.8 and 79.9 uV), but the step error rose to 0.82 to 1.22 LSB, because the wider tree's gate kick lands on the taps and the tap capacitors recover slowly; not kept.
  - Fine leaves at 2 um: the leaf kick left the fine line 0.25 LSB off at 50 ns; kept at 1 um.
  - The fine loop at 13 MHz (a larger Cc): quieter, but the 15-tap jump of a tap-32 hold read 0.29 LSB off at 50 ns; not kept. Moving the fine Rz trades phase margin at ff_hot against that jump at ss_cold; the kept value sits between.
  - A one-finger fine mirror failed the trim bench's DC sweep at some of the 30 mismatch samples; two fingers pass all 30. The cause was not found.
- **The dark end.** Conversions near 2, 10 and 20 LSB read 2 to 4 LSB lower than the rest of the range before this work. The causes, each from a transient of the whole column at tt (benches/dark.sp and probes of its nodes): the pixel's row select line falling inside the first coarse interval couples 2.06 fF into P2 while it floats (about −3.6 LSB on that interval only); S_C and its dummy opening (−3 to −4 mV on P2); the coarse line still moving after the hold (about −1 LSB at tap 1, nothing at tap 32); the fine return's latency (a mean of 2.44 cycles against the one the code adds back, about −1.45 LSB); and the fine-phase threshold (−0.6 to −1.0 LSB). The sequencer now drops row select with S_S at the end of cycle 17, before P2 floats, and the S_C dummy went from 6.4 to 11.4 um in two fingers, so that its excess holds P2 about 3 mV above the tap. A pedestal in the code was tried and taken out again, because it moves the clip to the top of the range (R37). The dark bench read its code errors between 0.20 and 1.12 LSB at tt, 1.13 and 1.23 at ss_cold and 0.07 and 0.98 at ff_hot, with no code 0. The larger dummy lowered beta from about 0.86 to 0.844, so the trim bench now reads code 20.3 at tt, while the conversion benches still run at ftrim 16, about 3 % short of a coarse LSB of fine step (R23 takes the conversions to the calibrated trims).
- **The comparator delay at the slow, hot, low-supply crossing.** With C_D at 0.7 pF, the new ramp generator and the 11.4 um dummy, `signoff sim flow/crossings.toml cmp_delay --corner ss_hot_low` read 22.24 ns (tap 1 with vrt 50 mV high; PreAmp1 14.7 ns of it), against the 22.02 ns it read before this work. Variants, each on its own extraction:
  - S_C at 5.5 um with the dummy at 12.2 um: 21.72 ns, but the dark bench at tt read −3.8 to −1.7 LSB; S_C at 6.5 um with 12.6 um: 21.50 ns and −5.8 to −1.7 LSB. Noise stayed at 274.2 and 298.7 uV (5.5 um) and 274.3 and 298.8 uV (6.5 um). Each um of S_C moves the dark end about −3 LSB: half its channel charge and the overlap charge of its 3 V gate edge land on P2.
  - S_C at 5.5 um with the dummy at 16.4, 18.4 and 20.4 um: the dark bench at tt read +2.3 to +4.1, +6.3 to +7.2 and +11.2 to +12.1 LSB (about 1.6 LSB a um of dummy), and the delay 21.74 ns at 18.4 um. With the dummy at 14.6 um, cmp_delay read 18.11, 19.41 and 17.00 ns at tt, ss_cold and ff_hot and 21.72 ns at the crossing, noise 273.8 and 298.3 uV, and the trim bench code 23.1 at tt (beta 0.827), but the dark bench read −0.68 to +0.21 LSB at tt, +1.27 to +2.18 at ss_cold and −1.73 to +0.05 at ff_hot: the wider S_C's injection varies with the corner about 2 LSB more than the dummy's, which no dummy width fits into the row's 3 LSB window. Not kept; S_C stays at 4 um with the 11.4 um dummy.
  - C_D's bottom plates 3.2 um apart instead of 0.6 um (C_D 8.4 by 55.15 um): o1p to o1n fell from 6.1 to 3.25 fF, but the track router laid the core out anew, o1p gained coupling to sa_hv (3.6 to 5.1 fF) and to vss, o1p and o1n carried 37.2 and 31.3 fF, and the delay read 22.41 ns. Not kept.
  - The plates 1.5 um apart at the same size (the left plate then stands 0.6 um past the field): o1p to o1n 3.59 fF, the same tracks, 22.01 ns. At 9.0 by 51.48 um and 2.4 um apart the router again laid out the core anew (42 tracks), and cmp_delay found no threshold (not analysed). At 9.3 by 49.82 um and 1.8 um apart: o1p to o1n 3.38 fF, 45 tracks as before, 22.00 ns. That one is kept; the rest of the o1p to o1n coupling is in the wiring, and the slow-hot crossing remains listed.
- **A lost trim sweep.** After C_D and the dummy changed, every mismatch draw changed with them, and at seed 25 the trim bench's DC sweep stopped at ftrim 2 ("trouble with node vrt"): Newton failed within the default 50 iterations of a sweep point, and gmin stepping, source stepping and the transient fallback all failed after it, so trim_margin_mismatch had no value. With up to 500 iterations a point (itl2), that sample's sweep runs through and reads code 20.30 with 10.70 codes of margin, as at the nominal draw.
- **The trim sweep cost most of CI's transistor time.** With 500 iterations a point, the nominal run and 30 mismatch samples of the trim bench took 158 minutes of CPU in the clean-clone run of 4ed6074 (95 to 740 s a sample). Each code change flipped the latches of up to five level shifters in one Newton step, and the point fell back to gmin stepping after its 500 iterations; the ramp generator alone, swept in binary order, took 20 000 iterations for 32 codes, while the ladder with ideal gate levels, or the level shifters of one group alone, swept without a fallback. In Gray order one latch flips a point (10 700 iterations). At ngspice's default limit of 50 the sweeps of seeds 25 and 28 and the nominal draw then ran through in 60 to 87 s, but seed 7's sweep and seed 17's first operating point failed every fallback (gmin and source steps also take itl2). The bench now sweeps in Gray order and in half points, where the one changing bit stands at mid-rail, first on tap 0 and then back down on tap 63, and keeps itl2 at 500: the nominal draw and all 30 samples run through and read the figures of the binary sweep to 1e-8 (trim code 19.70 to 20.11 over the samples), in 80 minutes of CPU for the 31 runs (`signoff sim signoff/thoramp.toml trim --corner tt --samples 30` at 312b620).
- **Where CI's time went after that.** The clean-clone run of 3e593f4 took 79 minutes on 8 cores (467 minutes of CPU) and ended SIGNOFF PASS for both configurations. signoff started the benches eight at a time in the order of their first specification rows, so reset_offset (12 minutes), whose row came last, ran nearly alone at the end; the project rows of reset_offset and trim now come first in signoff/thoramp.toml (not yet timed in a full run). The whole-column transients on the extracted core remain the bulk: dc 26 minutes a corner, power 28, convert 14, top 12, dark 15. KLU in place of ngspice's default sparse solver read the same convert figures and was 11 % faster on it (6 % on cmp_delay); not taken, as it changes every transistor run for a small gain.
- **Column power 0.7 uW above the earlier 83.0 uW.** The power bench of 4534359 and 312b620, rerun side by side with the supply currents written out, differ only on the 1.2 V supply (+0.53 uA on average), with a median difference of 0.04 uA over the conversion: no bias moved. The excess sits in the sampling and auto-zero cycles (about +1 uA) and around the fine decision (+3 to +7.5 uA between 4.78 and 5.28 us), whose cycle moved for this input with the dark-end work. The gates that switch more were not found; the row stays listed (column_power_83uw).
- **The ss_cold noise deck ran past its guard.** Since the model's characterisation runs the noise deck, each model bench at ss_cold spends about 9 minutes in it (28 operating points, each by dynamic gmin stepping). With the machine loaded by other runs, one `make linearity` at ss_cold passed the 900 s guard on a single ngspice run and the corner had no record. The guard is now 2400 s; it only stops a run that never ends, and the bench's minutes bound the whole.
- **The coarse taps bent at vrb.** The clean-clone CI run of c4717fe (stopped before its end) read linearity at ff_hot as DNL 1.22 and INL 4.01 LSB (tt 0.47 and 1.28), and SNDR 49.3 dB at ff_hot. The model's coarse taps, from the ladder and the coarse buffer's DC transfer, bent by 4 LSB over the last four taps at ff_hot (1.45 LSB at tt). The new coarse buffer's wide pair has a low Vsg, and its 16u/1u mirror diode sat at 0.94 V, so with the line at 0.5 V the pair had 0.19 V across it and lost its gain: the buffer's error went from −5.6 mV at 1.0 V to −11.8 mV at 0.5 V (a DC sweep of the buffer alone at ff_hot). A mirror of 32u reads −3.9 and −5.0 mV, 64u −2.6 and −3.0 mV; the tap INL at ff_hot fell to 0.92 and 0.40 LSB. The wider mirror raises gm3/gm1 and the held coarse term: noise read 299.41 uV at 85 C with 32u and 300.68 uV with 64u. The fine buffer's pair current and Cc were doubled (160 uA, 10.4 pF, the loop unchanged), which took the frozen fine term from 67.8 to 60.6 uV: with the 32u mirror the noise reads 273.7 and 297.7 uV, with 64u 275.0 and 299.0 uV. Linearity with 64u read DNL 0.62 and INL 0.89 LSB at tt and 0.62 and 1.11 LSB at ff_hot; with 32u the calibration's ramp at ff_hot read INL 1.24 LSB. The 32u mirror and the doubled fine buffer are kept, for margin on both rows; the ramp generator draws about 260 uW more.
