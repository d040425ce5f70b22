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

The figures below come from `signoff run signoff/thoramp_core.toml` and `signoff run signoff/thoramp.toml` in .ci/run on a clean clone of commit 3e593f4, with an empty HOME, which took 79 minutes on 8 cores (467 minutes of CPU). That run ended SIGNOFF PASS for thoramp_core and SIGNOFF PASS for thoramp. The commits after 3e593f4 changed documents, the reasons in signoff/pending (whose rows CI prints) and the order of the project rows in signoff/thoramp.toml, which sets the order in which signoff starts the benches (reset_offset, which ran alone at the end of that run, and the trim runs now start first; the effect on CI's time has not been measured in a full run).

The column core is simulated as the capacitance-only extraction of its drawn layout; the ramp generator, the bench pixel and the sequencer's kit cells are schematic. The conversion benches (convert, dc, top, dark, reset_offset) run the sequencer as its RTL through d_cosim, with kit buffer cells on every output; the power bench runs the column logic as the kit's transistor-level cells; `make record-cells` records one whole conversion with the column logic as kit cells (doc/records/convert_cells_tt.md: code 513, the same code as the RTL run of convert, in 56 minutes of CPU, on an earlier drawing of the core). Model rows come from the model (model/thoramp_model.sv) with its parameters from block runs on the extracted core at the same corner, every noise term of the noise bench drawn at its sampling moment, calibrated from a mismatched seed.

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

Figures in bold miss their limit; each such binding row, with its reason and its recorded attempts, stands in signoff/pending, which CI prints before the sign-off runs. `make crossings` runs the short block benches at seven crossings of the specification's ranges and writes doc/crossings.md (at 312b620, the same circuit): the comparator delay misses at the slow, hot, low-supply crossing (21.99 ns) and the droop at the fast, hot, low-supply one (0.121 LSB); both are listed, and reset_offset's code shift there is met (1.67 LSB). `make record-decision` (doc/records/decision_ss_cold.md, e06d3d9) converts three inputs at ss_cold whose coarse decisions were registered a step late, and one moved a step early, each within 0.86 LSB of an on-time conversion's code error.

## Running it

Two commands set up and run the project on a fresh machine of the `chip` kind (ngspice, Icarus Verilog, Verilator, Yosys, KLayout, Magic, Netgen and the IHP SG13G2 kit under PDK_ROOT are part of that machine):

```
make setup convert      # installs the Python packages, builds the sequencer and the core's layout, converts at tt
make test               # pytest, then `signoff run` on signoff/thoramp_core.toml and signoff/thoramp.toml
```

`signoff` is the machine's sign-off command and a tool this project needs; it runs the benches at every corner, draws nothing and holds each figure to the specification. Only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. On 8 cores the whole .ci/run took 79 minutes for 3e593f4 (467 minutes of CPU), most of it the whole-column conversion benches on the extracted core, the power bench (its column logic runs as transistors, 28 minutes alone) and the 31 runs of the trim bench; signoff's spec check took 62 minutes and its faults check 12. The model benches take 6 to 16 minutes a corner, most of it their own block runs (the ss_cold noise deck alone about 14 minutes in that run), since the model runs in Verilator.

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
