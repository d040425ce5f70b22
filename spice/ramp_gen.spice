.include ramp_ladder.spice
.include ramp_buffer.spice
.include fine_buffer.spice
.include level_shift.spice

.subckt ramp_gen vrt vrb cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0 ft4 ft3 ft2 ft1 ft0
+ vrc vrf iramp vdd_seq vdda_ramp vss

* COARSE CODE
* the level shifters' 3.3 V outputs drive the tree gates directly
XLC5 cg5 c5 c5b vdd_seq vdda_ramp vss level_shift
XLC4 cg4 c4 c4b vdd_seq vdda_ramp vss level_shift
XLC3 cg3 c3 c3b vdd_seq vdda_ramp vss level_shift
XLC2 cg2 c2 c2b vdd_seq vdda_ramp vss level_shift
XLC1 cg1 c1 c1b vdd_seq vdda_ramp vss level_shift
XLC0 cg0 c0 c0b vdd_seq vdda_ramp vss level_shift

* FINE CODE
XLF5 fg5 f5 f5b vdd_seq vdda_ramp vss level_shift
XLF4 fg4 f4 f4b vdd_seq vdda_ramp vss level_shift
XLF3 fg3 f3 f3b vdd_seq vdda_ramp vss level_shift
XLF2 fg2 f2 f2b vdd_seq vdda_ramp vss level_shift
XLF1 fg1 f1 f1b vdd_seq vdda_ramp vss level_shift
XLF0 fg0 f0 f0b vdd_seq vdda_ramp vss level_shift

* FINE RANGE TRIM
XLT4 ft4 t4 t4b vdd_seq vdda_ramp vss level_shift
XLT3 ft3 t3 t3b vdd_seq vdda_ramp vss level_shift
XLT2 ft2 t2 t2b vdd_seq vdda_ramp vss level_shift
XLT1 ft1 t1 t1b vdd_seq vdda_ramp vss level_shift
XLT0 ft0 t0 t0b vdd_seq vdda_ramp vss level_shift

* LADDER AND TREES
XLAD vrt vrb c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b
+ f5 f4 f3 f2 f1 f0 f5b f4b f3b f2b f1b f0b t4 t3 t2 t1 t0 vc vf vss ramp_ladder

* BUFFERS
* iramp: 10 uA drawn out of the pin, 5 uA for each buffer's bias diode
XBC vc vrc vrc iramp vdda_ramp vss ramp_buffer
XBF vf vrf vrf iramp vdda_ramp vss fine_buffer
.ends ramp_gen
