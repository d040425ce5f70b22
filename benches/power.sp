Thoramp column and ramp generator power over one conversion at 20 MHz
* The column logic runs as kit transistor cells on the column supplies, so
* its switching power is counted with the column. The conversion starts after
* 0.5 us of settling from power-up and is measured from its start edge to valid.
.include ../spice/thoramp.spice
.include column_bench.spice

.param vrt_offset=0 vrt_offset_late=0
.param ft4=1 ft3=0 ft2=0 ft1=0 ft0=0
.param sh1=0 sh0=1

* STIMULUS
VSTART start_src 0 pwl(0 0 504.75n 0 505n {vdd} 545n {vdd} 545.25n 0)
VDELTA delta 0 0.5

* With the logic as transistors the step control stalled at 2.37 us, where S_C
* opens at the decision. 10 Tohm from every node to ground lets it through; behind
* it the floating nodes (P1, PreAmp2's inputs) discharge with a time constant of seconds.
* With the clamp across PreAmp1's outputs it stalled again, on the clock's rising
* edge next to the decision, and a largest step of 2 ns (not 10 ns) lets it through.
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 rshunt=1e13
.save v(vdd) v(vdda) i(vdda) i(vdd) i(vddr) i(vdds) v(valid)

.control
set num_threads=1
tran 1n 6.5u 0 2n uic
meas tran t_valid when v(valid)=0.6 rise=1
meas tran i_col_a avg i(vdda) from=525n to=6.375u
meas tran i_col_d avg i(vdd) from=525n to=6.375u
meas tran i_ramp avg i(vddr) from=525n to=6.375u
meas tran i_seq avg i(vdds) from=525n to=6.375u
meas tran v_a avg v(vdda) from=525n to=6.375u
meas tran v_d avg v(vdd) from=525n to=6.375u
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
