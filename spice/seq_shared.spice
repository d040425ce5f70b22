* Shared sequencer: RTL in Icarus through d_cosim, outputs driven by kit buffers
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt seq_shared clk rst_n start busy px_rs px_rst px_tx s_s s_r s_a sc_load coarse fine done
+ cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0 vdd_seq vss

* inputs
ain [clk rst_n start] [clk_d rst_n_d start_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
* The path is given from $ROOT, which signoff links into each run folder. The 1 ns output
* delay stands for the shared block's clock-to-output and its distribution.
alogic [clk_d rst_n_d start_d]
+ [busy_d px_rs_d px_rst_d px_tx_d s_s_d s_r_d s_a_d sc_load_d coarse_d fine_d done_d
+  cg5_d cg4_d cg3_d cg2_d cg1_d cg0_d fg5_d fg4_d fg3_d fg2_d fg1_d fg0_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/seq/thoramp_seq_shared.vvp"]

* outputs
aout [busy_d px_rs_d px_rst_d px_tx_d s_s_d s_r_d s_a_d sc_load_d coarse_d fine_d done_d
+  cg5_d cg4_d cg3_d cg2_d cg1_d cg0_d fg5_d fg4_d fg3_d fg2_d fg1_d fg0_d]
+ [busy_a px_rs_a px_rst_a px_tx_a s_s_a s_r_a s_a_a sc_load_a coarse_a fine_a done_a
+  cg5_a cg4_a cg3_a cg2_a cg1_a cg0_a fg5_a fg4_a fg3_a fg2_a fg1_a fg0_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* drivers
xbusy busy busy_a vdd_seq vss sg13g2_buf_2
xpx_rs px_rs px_rs_a vdd_seq vss sg13g2_buf_2
xpx_rst px_rst px_rst_a vdd_seq vss sg13g2_buf_2
xpx_tx px_tx px_tx_a vdd_seq vss sg13g2_buf_2
xs_s s_s s_s_a vdd_seq vss sg13g2_buf_2
xs_r s_r s_r_a vdd_seq vss sg13g2_buf_2
xs_a s_a s_a_a vdd_seq vss sg13g2_buf_2
xsc_load sc_load sc_load_a vdd_seq vss sg13g2_buf_2
xcoarse coarse coarse_a vdd_seq vss sg13g2_buf_2
xfine fine fine_a vdd_seq vss sg13g2_buf_2
xdone done done_a vdd_seq vss sg13g2_buf_2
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
.ends seq_shared
