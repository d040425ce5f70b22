Thoramp held level on P2 for the model: S_C's injection and the line's feedthrough
* Each period closes S_R and S_C on a line level, opens S_R and then S_C, moves
* the line to vrb as the coarse ramp does, and closes S_H again. S_H opens with
* S_C in the last period (sh_delay 0) and 30 ns after it in the others.
* thoramp_model.characterise writes the staircases and reads P2 back.

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdda}
VDD vdd 0 {vdd}
VCM1 vcm1_src 0 1.3
RCM1 vcm1_src vcm1 100
VCM2 vcm2_src 0 0.8
RCM2 vcm2_src vcm2 100
IBIAS ibias 0 1u
RIBIAS ibias 0 100meg

* LINES
* each line as its buffer's output branch (1.3 mS) into the rated load
VRC vrc_src 0 pwl(@COARSE@)
RRC vrc_src vrc 770
XCRC vrc 0 cap_cmim w=44.72u l=44.72u
VRF vrf_src 0 1.0
RRF vrf_src vrf 770
XCRF vrf 0 cap_cmim w=44.72u l=44.72u
VPIX pix 0 1.0

* SWITCH CONTROLS
VSS s_s 0 0
VSR s_r 0 pwl(@S_R@)
VSC s_c 0 pwl(@S_C@)
VSH s_h 0 pwl(@S_H@)
VSA s_a 0 {vdd}
VSBW s_bw 0 0

XDUT pix vrc vrf vcm1 vcm2 ibias s_s s_r s_c s_h s_a s_bw comp vdda vdd 0 column_core
XCCOMP comp 0 cparasitic c=5f

.option method=gear reltol=1e-4
.save v(xdut.p2) v(vrc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n @END@
linearize v(xdut.p2) v(vrc)
wrdata hold.dat v(xdut.p2) v(vrc)
.endc
.end
