# Thoramp

Thoramp is a 10-bit column-parallel two-step single-slope ADC for the column readout of a CMOS image sensor, on IHP SG13G2. Each column samples its pixel with output-offset-storage correlated double sampling through a holding capacitor C_H in series with the ramp, finds a 5-bit coarse interval on a shared coarse ramp, holds that tap on C_H and resolves the interval with a shared 6-bit fine ramp that spans two coarse steps (±16 LSB of redundancy). A conversion takes 116 cycles of a 20 MHz clock plus one cycle to latch the code. The technique is carried over from "A 12-Bit Column-Parallel Two-Step Single-Slope ADC With a Foreground Calibration for CMOS Image Sensors" (Zhang et al., IEEE Access, 2020, sections II and III).

## Block diagram

```
            S_S                                   S_R -- vcm1
 pix  ------o o----+                         +----o o
            S_C    |  P2       C_S      P1   |
 vrc  ------o o----+----||----------------+--+--> PreAmp1 ==C_D== PreAmp2 == PreAmp3 == cmp_out --> comp
                   |                        (3.3 V, gain 1)  | S_A   | S_BW     | S_BW  (1.2 V)     |
                  ===  C_H                                  vcm2                                   v
            S_H    |  P3                                                              column logic (S_C, S_H,
 vrf  ------o o----+                                                                   S_BW, k, j, code)

 ramp generator (vdda_ramp): rppd coarse string (33 taps) and fine string (64 taps, ftrim), Gray-coded
 tap trees, a Miller buffer on each of vrc and vrf; shared sequencer: sampling phases, pixel controls,
 Gray codes of both ramps.
```

| Block | File | Function |
|---|---|---|
| preamp1 | spice/preamp1.spice | sg13_hv PMOS-input pair, gain 1, into C_D (3.3 V) |
| preamp2, preamp3 | spice/preamp2.spice, spice/preamp3.spice | sg13_lv NMOS pairs with rppd loads (1.2 V) |
| cmp_out | spice/cmp_out.spice | differential to single-ended output stage with logic output |
| column_bias | spice/column_bias.spice | mirrors the 1 uA ibias into every stage |
| level_shift | spice/level_shift.spice | 1.2 V to 3.3 V switch driver |
| ramp_ladder | spice/ramp_ladder.spice | coarse and fine rppd strings, Gray trees, fine-range trim |
| ramp_buffer | spice/ramp_buffer.spice | two-stage Miller buffer driving vrc (220 uA, about 100 MHz) |
| fine_buffer | spice/fine_buffer.spice | two-stage Miller buffer driving vrf (70 uA, long input pair) |
| column_core | spice/column_core.spice, layout/column_core.py | C_S, C_H, C_D, switches and the comparator chain; drawn by a klayout.db script from the kit's PCells, 23.8 by 494 um |
| column | spice/column.spice | column_core with the synthesised column logic as kit cells |
| thoramp | spice/thoramp.spice, spice/thoramp_rtl.spice | whole converter: sequencer, ramp generator, column |
| sequencer | rtl/thoramp_seq.sv | shared part and column part, synthesised to sg13g2_stdcell |
| model | model/thoramp_model.sv, thoramp_model/ | timed real-number model of one column around the sequencer RTL, with its parameters from block runs of the same corner |

## Results

The clean-clone run of this circuit (commit 4ed6074, .ci/run with an empty HOME) had not ended when this was written: after 73 minutes on 8 cores signoff's spec check was still running. From the benches it had finished: thoramp_core SIGNOFF PASS (cmp_delay 19.43 ns at ss_cold, 23.9 um pitch); input noise 273.7 and 297.7 uV at 27 C and 85 C; cmp_delay 17.98, 19.43 and 16.63 ns at tt, ss_cold and ff_hot; the dark bench's code errors 0.30 to 1.19 LSB at tt, 1.08 to 2.00 at ss_cold and 0.16 to 1.03 at ff_hot; DNL 0.56, 0.50 and 0.59 LSB and INL 0.97, 1.36 and 1.32 LSB after calibration, model_noise_ratio 0.973, 0.987 and 1.024; SNDR 57.5, 56.6 and 57.1 dB (stretch, missed); column power 83.69 uW and ramp generator 1866 uW at tt. The table below is still that of the earlier run of 4534359, on the circuit before this work.

The figures below come from `signoff run signoff/thoramp_core.toml` and `signoff run signoff/thoramp.toml` in .ci/run on a clean clone of commit 4534359, with an empty HOME, which took 65 minutes on 8 cores (294 minutes of CPU). That run ended SIGNOFF PASS for thoramp_core and SIGNOFF OPEN for thoramp: 32 of its 33 specification items passed, the one that failed (input_noise) is listed in signoff/pending, and the faults check caught all three planted faults of thoramp (and thoramp_core's one). Every figure of that run equals the run of d7bef8d, where the power bench's transient had stopped at 2.32 us; b2cca2d gave that bench a largest time step of 2 ns. The commit after 4534359 changed only documents, the generated records and the reason given in one signoff/pending row.

The column core is simulated as the capacitance-only extraction of its drawn layout; the ramp generator, the bench pixel and the sequencer's kit cells are schematic. The conversion benches (convert, dc, top, reset_offset) run the sequencer as its RTL through d_cosim, with kit buffer cells on every output; the power bench runs the column logic as the kit's transistor-level cells; `make record-cells` records one whole conversion with the column logic as kit cells (doc/records/convert_cells_tt.md: code 513, the same code as the RTL run of convert, in 56 minutes of CPU, on an earlier drawing of the core). Model rows come from the model (model/thoramp_model.sv) with its parameters from block runs on the extracted core at the same corner, calibrated from a mismatched seed.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| Mid-scale conversion code error (CDS, offset and gain included) | ≤ 8 LSB at tt | 6.11 | | | extracted core, convert |
| Conversion time, start to valid | ≤ 6.0 us | 5.851 | 5.851 | 5.851 | extracted core, convert |
| DC code error after a two-point endpoint fit (95 %, 5 %, one code either side of a coarse boundary) | ≤ 3 LSB | 0.81 | 0.06 | 0.13 | extracted core, dc |
| DC gain error (stretch row, reported) | ±1 % | 0.14 % | 0.02 % | 0.06 % | extracted core, dc |
| 99 % input with sh_delay = 3, code error (project row) | ≤ 8 LSB at tt | 7.23 | | | extracted core, top |
| Input above full scale not reading 1023 with over (project row) | 0 | 0 | 0 | 0 | extracted core, top |
| Comparator delay, 2 LSB past the measured threshold, worst of taps 1, 16, 31 and vrt ±50 mV | ≤ 20 ns | 17.87 | 19.35 | 16.74 | extracted core, cmp_delay |
| The same on the drawn core's own configuration | ≤ 20 ns | 17.87 | 19.35 | 16.74 | extracted core, thoramp_core |
| Comparator delay, 16 LSB past (project row) | ≤ 17 ns | 8.20 | 8.22 | 8.40 | extracted core, cmp_delay |
| Untrimmed offset, sigma of 30 fixed-seed samples | ≤ 3 mV | 2.98 | | | extracted core, offset |
| Offset with nominal devices (project row) | ±2 mV | 0.27 | 0.33 | 0.06 | extracted core, offset |
| Input noise with the held and sampled ramp line terms, at 27 C / 85 C | ≤ 300 uV | **309 / 333** | | | extracted core, noise |
| Column power, logic as kit cells | ≤ 100 uW | 83.0 | | | extracted core, power |
| Ramp generator power (stretch row, reported) | ≤ 1000 uW | 989 | | | schematic, power |
| Coarse / fine buffer phase margin, worst of 3.0 and 3.6 pF | ≥ 60 deg | 66.0 / 74.6 | 62.9 / 78.7 | 64.9 / 70.2 | schematic, rampbuf |
| Coarse step error at 25 ns, rated load (project row) | ≤ 0.5 LSB | 0.037 | 0.136 | 0.007 | schematic, rampbuf |
| Fine trim: distance of the needed code from the range's ends (project row) | ≥ 2 codes | 15.1 | 13.5 | 13.9 | extracted core, trim |
| Fine trim: step between codes (project row) | ≤ 0.8 % | 0.74 | 0.74 | 0.73 | extracted core, trim |
| Fine trim margin, every one of 30 samples (project row) | ≥ 2 codes | 14.50 (least) | | | extracted core, trim |
| Coarse ladder unit sigma, 30 samples (project row) | ≤ 0.6 % | 0.18 | | | schematic, ladder |
| Code shift, vrt 0.1 V above and below the reset level (project row) | ≤ 2 LSB | 0.75 | | | extracted core, reset_offset |
| Droop of PreAmp2's floating inputs after a bright input (project row) | ≤ 0.1 LSB | 0.022 | 0.010 | 0.089 | extracted core, droop |
| Drawn core: DRC errors, LVS | 0, match | 0, match | | | thoramp_core |
| Column pitch (stretch row) | ≤ 10 um | **23.8** | | | thoramp_core |
| DNL after calibration, 32 conversions a code | ≤ 0.8 LSB | 0.34 | 0.29 | 0.44 | model, linearity |
| INL after calibration | ≤ 1.5 LSB | 0.49 | 0.77 | 1.03 | model, linearity |
| Missing codes after calibration | 0 | 0 | 0 | 0 | model, linearity |
| SNDR, 95 % sine (stretch row) | ≥ 58 dB | 59.2 | 58.9 | 58.3 | model, sndr |
| Model against transistors, four DC codes | ≤ 2 LSB | 1 | 1 | 1 | model and extracted core, dc |
| Nine model DC codes after an endpoint fit | ≤ 3 LSB | 0.75 | 1.00 | 1.13 | model, dc |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL, seq_tb |
| Sequencer setup / hold slack, slow and fast, 5 % derate | ≥ 0 ns | 1.55 / 0.117 | | | routed kit cells, seq_flow |
| Sequencer routing and DRC violations | 0 | 0 | | | routed kit cells, seq_flow |
| Sequencer power, the flow's estimate (stretch row) | ≤ 35 uW | **162** | | | routed kit cells, seq_flow |

Figures in bold miss their limit; each such binding row, with its reason and its recorded attempts, stands in signoff/pending, which CI prints before the sign-off runs. `make crossings` runs the short block benches at seven crossings of the specification's ranges and writes doc/crossings.md (at 402b3d9, the same circuit): the comparator delay misses at the slow, hot, low-supply crossing (22.02 ns), the droop at the fast, hot, low-supply one (0.153 LSB) and reset_offset's code shift at the slow, hot, low-supply one (2.70 LSB); all three are listed. `make record-decision` (doc/records/decision_ss_cold.md, e06d3d9) converts three inputs at ss_cold whose coarse decisions were registered a step late, and one moved a step early, each within 0.86 LSB of an on-time conversion's code error.

## Running it

Two commands set up and run the project on a fresh machine of the `chip` kind (ngspice, Icarus Verilog, Verilator, Yosys, KLayout, Magic, Netgen and the IHP SG13G2 kit under PDK_ROOT are part of that machine):

```
make setup convert      # installs the Python packages, builds the sequencer and the core's layout, converts at tt
make test               # pytest, then `signoff run` on signoff/thoramp_core.toml and signoff/thoramp.toml
```

`signoff` is the machine's sign-off command and a tool this project needs; it runs the benches at every corner, draws nothing and holds each figure to the specification. Only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. On 8 cores the whole .ci/run took 65 minutes for 4534359 (294 minutes of CPU), most of it the conversion benches on the extracted core and the power bench, whose column logic runs as transistors and takes about 27 minutes alone, then signoff's faults check (18 minutes).

The model runs in Verilator (`verilator --binary --timing`), which gives the same codes as Icarus Verilog on the same inputs, seeds and parameter files (20 000 conversions on three corners' files, compared code for code) about 40 times faster; the sequencer's own benches (seq_tb, tests/test_seq_rtl.py) stay in Icarus (`iverilog -g2012`). Each model bench (linearity, sndr, and the post of dc) runs its own block simulations at its corner through signoff's header and netlist before the model converts, and calibrates the column from its codes (doc/datasheet.md gives the procedure). seq_tb runs the sequencer's self-checking testbench around the model, and seq_flow takes the sequencer through the kit's stock OpenROAD flow in $FLOW_HOME.

Outside CI:

| Target | What it does |
|---|---|
| `make layout`, `make layout-png` | draws build/layout/column_core.gds (never committed) and renders doc/column_core_layout.png |
| `make crossings` | the short block benches and reset_offset at the crossings of the specification's ranges, into doc/crossings.md |
| `make records` | one conversion with the column logic as kit cells, and forced late and early coarse decisions at ss_cold, into doc/records/ |
| `make linearity` | full-code linearity of the calibrated model at every corner (64 conversions a code), into doc/linearity.md with transfer.png, linearity.png and comparator_delay.png |
| `make noise-plot` | the noise bench at tt, into doc/noise.md and noise.png |
| `make seq-flow` | the sequencer through the stock flow, with doc/seq_layout.png |
