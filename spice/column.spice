* One column: front end and comparator chain, with its logic as kit cells
.include column_core.spice
.include ../build/seq/thoramp_seq_column.spice

.subckt column clk rst_n sc_load coarse fine done
+ cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0 sh_delay1 sh_delay0 s_s s_r s_a
+ pix vrc vrf vcm1 vcm2 ibias
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid over vdda vdd vss

* column logic, synthesised
XCLK clk_col clk vdd vss sg13g2_buf_2
XLOGIC clk_col rst_n comp sc_load coarse fine done cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0
+ sh_delay1 sh_delay0 s_c_q s_h_q s_bw_q
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid over vdd vss thoramp_seq_column

* switch controls leave the logic through kit buffers
XBSC s_c s_c_q vdd vss sg13g2_buf_1
XBSH s_h s_h_q vdd vss sg13g2_buf_1
XBBW s_bw s_bw_q vdd vss sg13g2_buf_1

* front end and comparator chain
XCORE pix vrc vrf vcm1 vcm2 ibias s_s s_r s_c s_h s_a s_bw comp vdda vdd vss column_core
.ends column
