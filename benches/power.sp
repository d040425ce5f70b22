Thoramp column and ramp generator power over one conversion at 20 MHz
* The column logic runs as kit transistor cells on the column supplies, so
* its switching power is counted with the column. The second conversion is
* measured, from its start edge to the next.
.include column_bench.spice

.param vrt_offset=0 vrt_offset_late=0
.param ft4=0 ft3=1 ft2=1 ft1=0 ft0=0
.param sh1=0 sh0=1

* STIMULUS
VSTART start_src 0 pwl(0 0 204.75n 0 205n {vdd} 245n {vdd} 245.25n 0
+ 6.05475u 0 6.055u {vdd} 6.095u {vdd} 6.09525u 0
+ 11.90475u 0 11.905u {vdd} 11.945u {vdd} 11.94525u 0)
VDELTA delta 0 pwl(0 0.3 3.075u 0.3 3.1u 0.5)

.option method=gear reltol=1e-4
.save v(vdd) v(vdda) i(vdda) i(vdd) i(vddr) i(vdds) v(valid)

.control
set num_threads=1
tran 0.2n 12.0u 0 1n
meas tran i_col_a avg i(vdda) from=6.075u to=11.925u
meas tran i_col_d avg i(vdd) from=6.075u to=11.925u
meas tran i_ramp avg i(vddr) from=6.075u to=11.925u
meas tran i_seq avg i(vdds) from=6.075u to=11.925u
meas tran v_a avg v(vdda) from=6.075u to=11.925u
meas tran v_d avg v(vdd) from=6.075u to=11.925u
let col_a = -i_col_a*v_a*1e6
let col_d = -i_col_d*v_d*1e6
let column = col_a + col_d
let ramp = -i_ramp*v_a*1e6
let seq = -i_seq*v_d*1e6
echo "column_uw = $&column"
echo "column_vdda_uw = $&col_a"
echo "column_vdd_uw = $&col_d"
echo "ramp_uw = $&ramp"
echo "shared_buffers_uw = $&seq"
.endc
.end
