* Whole sequencer, shared and column parts, as RTL in Icarus through d_cosim
* ngspice hosts one Icarus simulation a run, so the long conversion benches take
* both parts in one instance. Column outputs are driven on vdd, shared ones on vdd_seq.

.subckt seq_rtl clk rst_n start sh_delay1 sh_delay0 comp
+ busy px_rs px_rst px_tx s_s s_r s_a s_c s_h s_bw cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid over vdd vdd_seq vss

* inputs
ain [clk rst_n start sh_delay1 sh_delay0 comp] [clk_d rst_n_d start_d sh_delay1_d sh_delay0_d comp_d]
+ seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
alogic [clk_d rst_n_d start_d sh_delay1_d sh_delay0_d comp_d]
+ [busy_d px_rs_d px_rst_d px_tx_d s_s_d s_r_d s_a_d s_c_d s_h_d s_bw_d
+ cg5_d cg4_d cg3_d cg2_d cg1_d cg0_d fg5_d fg4_d fg3_d fg2_d fg1_d fg0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d over_d]
+ seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/seq/thoramp_seq.vvp"]

* outputs
aout [busy_d px_rs_d px_rst_d px_tx_d s_s_d s_r_d s_a_d s_c_d s_h_d s_bw_d
+ cg5_d cg4_d cg3_d cg2_d cg1_d cg0_d fg5_d fg4_d fg3_d fg2_d fg1_d fg0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d over_d]
+ [busy_a px_rs_a px_rst_a px_tx_a s_s_a s_r_a s_a_a s_c_a s_h_a s_bw_a
+ cg5_a cg4_a cg3_a cg2_a cg1_a cg0_a fg5_a fg4_a fg3_a fg2_a fg1_a fg0_a
+ code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a valid_a over_a]
+ seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* shared drivers
xbusy busy busy_a vdd_seq vss sg13g2_buf_2
xpx_rs px_rs px_rs_a vdd_seq vss sg13g2_buf_2
xpx_rst px_rst px_rst_a vdd_seq vss sg13g2_buf_2
xpx_tx px_tx px_tx_a vdd_seq vss sg13g2_buf_2
xs_s s_s s_s_a vdd_seq vss sg13g2_buf_2
xs_r s_r s_r_a vdd_seq vss sg13g2_buf_2
xs_a s_a s_a_a vdd_seq vss sg13g2_buf_2
xcg5 cg5 cg5_a vdd_seq vss sg13g2_buf_2
xcg4 cg4 cg4_a vdd_seq vss sg13g2_buf_2
xcg3 cg3 cg3_a vdd_seq vss sg13g2_buf_2
xcg2 cg2 cg2_a vdd_seq vss sg13g2_buf_2
xcg1 cg1 cg1_a vdd_seq vss sg13g2_buf_2
xcg0 cg0 cg0_a vdd_seq vss sg13g2_buf_2
xfg5 fg5 fg5_a vdd_seq vss sg13g2_buf_2
xfg4 fg4 fg4_a vdd_seq vss sg13g2_buf_2
xfg3 fg3 fg3_a vdd_seq vss sg13g2_buf_2
xfg2 fg2 fg2_a vdd_seq vss sg13g2_buf_2
xfg1 fg1 fg1_a vdd_seq vss sg13g2_buf_2
xfg0 fg0 fg0_a vdd_seq vss sg13g2_buf_2

* column drivers
xs_c s_c s_c_a vdd vss sg13g2_buf_1
xs_h s_h s_h_a vdd vss sg13g2_buf_1
xs_bw s_bw s_bw_a vdd vss sg13g2_buf_1
xcode9 code9 code9_a vdd vss sg13g2_buf_1
xcode8 code8 code8_a vdd vss sg13g2_buf_1
xcode7 code7 code7_a vdd vss sg13g2_buf_1
xcode6 code6 code6_a vdd vss sg13g2_buf_1
xcode5 code5 code5_a vdd vss sg13g2_buf_1
xcode4 code4 code4_a vdd vss sg13g2_buf_1
xcode3 code3 code3_a vdd vss sg13g2_buf_1
xcode2 code2 code2_a vdd vss sg13g2_buf_1
xcode1 code1 code1_a vdd vss sg13g2_buf_1
xcode0 code0 code0_a vdd vss sg13g2_buf_1
xvalid valid valid_a vdd vss sg13g2_buf_1
xover over over_a vdd vss sg13g2_buf_1
.ends seq_rtl
