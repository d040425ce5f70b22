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
 tap trees, two Miller buffers driving vrc and vrf; shared sequencer: sampling phases, pixel controls,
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
| ramp_buffer | spice/ramp_buffer.spice | two-stage Miller buffer, used for vrc and vrf |
| column_core | spice/column_core.spice | C_S, C_H, C_D, switches and the comparator chain |
| column | spice/column.spice | column_core with the synthesised column logic as kit cells |
| thoramp | spice/thoramp.spice, spice/thoramp_rtl.spice | whole converter: sequencer, ramp generator, column |
| sequencer | rtl/thoramp_seq.sv | shared part and column part, synthesised to sg13g2_stdcell |

## Results

RESULTS_TABLE

## Running it

Two commands set up and run the project on a fresh machine of the `chip` kind (ngspice, Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT are part of that machine):

```
make setup convert      # installs the Python packages, builds the sequencer, converts at tt
make test               # pytest, then `signoff run signoff/thoramp.toml`
```

`signoff` is the machine's sign-off command and a tool this project needs; it runs the benches at every corner and holds each figure to the specification. Only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. The whole `make test` takes about 40 minutes on 8 cores.

Where numbers come from: every figure above is from the schematic (no layout is drawn yet), simulated in ngspice with the kit's models and estimated wire and plate loads.
