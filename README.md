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
| column_core | spice/column_core.spice, layout/column_core.py | C_S, C_H, C_D, switches and the comparator chain; drawn by a klayout.db script from the kit's PCells, 24.1 by 493 um |
| column | spice/column.spice | column_core with the synthesised column logic as kit cells |
| thoramp | spice/thoramp.spice, spice/thoramp_rtl.spice | whole converter: sequencer, ramp generator, column |
| sequencer | rtl/thoramp_seq.sv | shared part and column part, synthesised to sg13g2_stdcell |

## Results

Schematic figures (no layout is drawn yet), all from `signoff run signoff/thoramp.toml` in .ci/run on a clean clone of commit 35c2b8d; the reported figures (gain error, ramp power) are read from the same run's bench logs. The column logic runs as the kit's transistor cells in the power bench and as its RTL through d_cosim in the conversion benches (see signoff/pending).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Mid-scale and dark conversion, code error (CDS, offset and gain included) | ≤ 8 LSB at tt | 0.91 | 1.81 | 0.82 | convert |
| Conversion time, start to valid | ≤ 6.0 us | 5.851 | 5.851 | 5.851 | convert |
| DC code error after a two-point endpoint fit | ≤ 3 LSB | 0.43 | 0.89 | 0.72 | dc |
| DC gain error (reported) | | −0.09 % | 0.00 % | −0.26 % | dc |
| Comparator delay, 2 LSB past a coarse step | ≤ 20 ns | 18.58 | 19.30 | 18.58 | cmp_delay |
| Comparator delay, 16 LSB past (project row) | ≤ 17 ns | 8.82 | 9.16 | 8.70 | cmp_delay |
| Untrimmed offset, sigma of 30 fixed-seed samples | ≤ 3 mV | 2.54 | | | offset |
| Input noise, .noise estimate plus kT/C, at 27 C / 85 C | ≤ 300 uV | 260 / 282 | | | noise |
| Column power, logic as kit cells | ≤ 100 uW | 80.8 | | | power |
| Ramp generator power (reported) | | 751 | | | power |
| Coarse / fine buffer phase margin | ≥ 60 deg | 68.8 / 71.2 | 71.9 / 74.8 | 64.2 / 66.4 | rampbuf |
| Coarse step error at 25 ns, rated load (project row) | ≤ 0.5 LSB | 0.006 | 0.077 | 0.026 | rampbuf |
| Code shift, vrt 0.1 V above and below the reset level (project row) | ≤ 2 LSB | 0.65 | | | reset_offset |
| DNL, INL, missing codes, SNDR, model agreement | | not built | | | model (pending) |

Every row of the specification that is not built yet, and every figure not yet met, is listed with its reason in signoff/pending, which CI prints before the sign-off run.


## Running it

Two commands set up and run the project on a fresh machine of the `chip` kind (ngspice, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT are part of that machine):

```
make setup convert      # installs the Python packages, builds the sequencer, converts at tt
make test               # pytest, then `signoff run signoff/thoramp.toml`
```

`signoff` is the machine's sign-off command and a tool this project needs; it runs the benches at every corner and holds each figure to the specification. Only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. The whole `make test` took 24 minutes on 8 cores, most of it the power bench, whose column logic runs as transistors.

Where numbers come from: every figure above is from the schematic (no layout is drawn yet), simulated in ngspice with the kit's models and estimated wire and plate loads.
