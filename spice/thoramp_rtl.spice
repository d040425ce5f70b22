* Thoramp converter with the whole sequencer as RTL through d_cosim
* Same pins as thoramp.spice. The long conversion benches use it because the
* column logic as kit cells costs about 12 minutes of CPU a conversion.
.include seq_rtl.spice
.include ramp_gen.spice
.include column_core.spice

.subckt thoramp clk rst_n start ft4 ft3 ft2 ft1 ft0 sh_delay1 sh_delay0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid over busy
+ px_rs px_rst px_tx pix vrt vrb vcm1 vcm2 ibias iramp vrc vrf
+ vdda vdd vdda_ramp vdd_seq vss

* sequencer
XSEQ clk rst_n start sh_delay1 sh_delay0 comp busy px_rs px_rst px_tx s_s s_r s_a s_c s_h s_bw
+ cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid over vdd vdd_seq vss seq_rtl

* ramp generator
XRAMP vrt vrb cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0 ft4 ft3 ft2 ft1 ft0
+ vrc vrf iramp vdd_seq vdda_ramp vss ramp_gen

* front end and comparator chain
XCORE pix vrc vrf vcm1 vcm2 ibias s_s s_r s_c s_h s_a s_bw comp vdda vdd vss column_core
.ends thoramp
