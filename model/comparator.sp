Thoramp column comparator for the model: thresholds and delays in both phases
* Reset and signal sampling with the real auto-zero, then the coarse line through
* the coarse buffer, and after S_C opens the fine line through the fine buffer
* with S_BW closed. The line sources are staircases written by
* thoramp_model.characterise; it reads the waveforms back.
.param @PARAMS@

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdda}
VDD vdd 0 {vdd}
VCM1 vcm1_src 0 1.3
RCM1 vcm1_src vcm1 100
VCM2 vcm2_src 0 0.8
RCM2 vcm2_src vcm2 100
IBIAS ibias 0 1u
RIBIAS ibias 0 100meg
IBUF ibuf 0 10u

* PIXEL LINE
VPIX pix_src 0 pwl(0 {vrst} 450n {vrst} 460n {vsig})
RPIX pix_src pix 10k
XCPIX pix 0 cparasitic c=1p

* COARSE LINE
* tree and string as seen from the tree output at mid-scale, into the rated load
VRC vrc_tap 0 pwl(@COARSE@)
XRTREE vrc_tap vrc_in 0 rppd w=0.5u l=9.4u
XCTREE vrc_in 0 cparasitic c=30f
XBUFC vrc_in vrc vrc ibuf vdda 0 ramp_buffer
XCRC vrc 0 cap_cmim w=44.72u l=44.72u
XCWC vrc 0 cparasitic c=50f

* FINE LINE
* 15 kohm of fine tree from the string's bypassed end
VRF vrf_tap 0 pwl(@FINE@)
XRFTREE vrf_tap vrf_in 0 rppd w=0.5u l=29.3u
XCFTREE vrf_in 0 cparasitic c=30f
XBUFF vrf_in vrf vrf ibuf vdda 0 fine_buffer
XCRF vrf 0 cap_cmim w=44.72u l=44.72u
XCWF vrf 0 cparasitic c=50f

* SWITCH CONTROLS
* as the sequencer runs them; S_C opens at t_hold and S_BW closes 50 ns later
VSS s_s 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 400n 0 400.2n {vdd} 725n {vdd} 725.2n 0)
VSR s_r 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 400n 0 400.2n {vdd} 700n {vdd} 700.2n 0)
VSC s_c 0 pwl(0 0 150n 0 150.2n {vdd} 375n {vdd} 375.2n 0 750n 0 750.2n {vdd} {t_hold} {vdd} {t_hold+0.2n} 0)
VSA s_a 0 pwl(0 {vdd} 350n {vdd} 350.2n 0)
VSH s_h 0 {vdd}
VSBW s_bw 0 pwl(0 0 {t_hold+50n} 0 {t_hold+50.2n} {vdd})

* COLUMN UNDER TEST
XDUT pix vrc vrf vcm1 vcm2 ibias s_s s_r s_c s_h s_a s_bw comp vdda vdd 0 column_core
XCCOMP comp 0 cparasitic c=5f

.option method=gear reltol=1e-4
.save v(comp) v(xdut.p2) v(vrc_tap) v(vrf_tap) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n @END@
linearize v(comp) v(xdut.p2) v(vrc_tap) v(vrf_tap)
wrdata comparator.dat v(comp) v(xdut.p2) v(vrc_tap) v(vrf_tap)
.endc
.end
