* Thoramp converter: shared sequencer, ramp generator and one column
.include seq_shared.spice
.include ramp_gen.spice
.include column.spice

.subckt thoramp clk rst_n start ft4 ft3 ft2 ft1 ft0 sh_delay1 sh_delay0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid over busy
+ px_rs px_rst px_tx pix vrt vrb vcm1 vcm2 ibias iramp vrc vrf
+ vdda vdd vdda_ramp vdd_seq vss

* shared sequencer
XSEQ clk rst_n start busy px_rs px_rst px_tx s_s s_r s_a sc_load coarse fine done
+ cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0 vdd_seq vss seq_shared

* ramp generator
XRAMP vrt vrb cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0 ft4 ft3 ft2 ft1 ft0
+ vrc vrf iramp vdd_seq vdda_ramp vss ramp_gen

* column under test
XCOL clk rst_n sc_load coarse fine done cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0
+ sh_delay1 sh_delay0 s_s s_r s_a pix vrc vrf vcm1 vcm2 ibias
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid over vdda vdd vss column
.ends thoramp
