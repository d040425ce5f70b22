Thoramp ramp generator taps and coarse step settling for the model
* The ladder's coarse and fine nodes for every ftrim code from one DC sweep,
* with every tree switch off, since the trees carry no DC current into the
* buffer inputs. Each buffer's transfer from a DC sweep of its input in unity
* gain, into its rated load. Then one coarse step (tap 15 to 16) through the
* tree and string as seen from the tree output, read 25 ns after the clock
* edge; the tree's gate kick is not in this deck.

* SUPPLIES AND REFERENCES
VDDA vdda_ramp 0 {vdda}
VRT vrt_src 0 1.5
VRB vrb_src 0 0.5
RRT vrt_src vrt 10
RRB vrb_src vrb 10
IRAMP iramp 0 10u
RIRAMP iramp 0 100meg

* LADDER
* the trim bits come from vcode at the level shifters' 3.3 V swing
VOFF off 0 0
VCODE vcode 0 16
BT4 t4 0 v = {vdda} * (floor((v(vcode) + 0.5) / 16) - 2 * floor((v(vcode) + 0.5) / 32))
BT3 t3 0 v = {vdda} * (floor((v(vcode) + 0.5) / 8) - 2 * floor((v(vcode) + 0.5) / 16))
BT2 t2 0 v = {vdda} * (floor((v(vcode) + 0.5) / 4) - 2 * floor((v(vcode) + 0.5) / 8))
BT1 t1 0 v = {vdda} * (floor((v(vcode) + 0.5) / 2) - 2 * floor((v(vcode) + 0.5) / 4))
BT0 t0 0 v = {vdda} * (floor(v(vcode) + 0.5) - 2 * floor((v(vcode) + 0.5) / 2))
XLAD vrt vrb off off off off off off off off off off off off
+ off off off off off off off off off off off off t4 t3 t2 t1 t0 vc vf 0 ramp_ladder
RVC vc 0 1g
RVF vf 0 1g

* BUFFERS
* VINC steps 0.5 ns after a clock edge at 10 ns, from tap 15 to tap 16
VINC vinc_src 0 dc 1.0 pwl(0 {1.5 - 15 / 32} 10.5n {1.5 - 15 / 32} 11.5n {1.5 - 16 / 32})
XRTREE vinc_src vinc 0 rppd w=0.5u l=9.4u
XCTREE vinc 0 cparasitic c=30f
XBC vinc vrc vrc iramp vdda_ramp 0 ramp_buffer
VINF vinf 0 1.0
XBF vinf vrf vrf iramp vdda_ramp 0 fine_buffer
XCLC vrc 0 cap_cmim w=44.72u l=44.72u
XCWC vrc 0 cparasitic c=50f
XCLF vrf 0 cap_cmim w=44.72u l=44.72u
XCWF vrf 0 cparasitic c=50f

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
wrdata ramp_ladder.dat @NODES@
dc vinc 0.45 1.55 0.05
wrdata ramp_coarse_buffer.dat v(vrc)
dc vinf 0.85 1.15 0.01
wrdata ramp_fine_buffer.dat v(vrf)
@STEP@
.endc
.end
