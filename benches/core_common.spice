* Column core test fixture: supplies, references, fine line, pixel line
* The deck sets vrt and vrst and brings the coarse line to vrc.

.param lsb={1/1024} rbuf=770 rpix=10k

* SUPPLIES
VDDA vdda 0 {vdda}
VDD vdd 0 {vdd}

* REFERENCES
VCM1 vcm1_src 0 1.3
RCM1 vcm1_src vcm1 100
VCM2 vcm2_src 0 0.8
RCM2 vcm2_src vcm2 100
IBIAS ibias 0 1u
RIBIAS ibias 0 100meg

* FINE LINE
* The fine buffer as its output-branch 1/gm (1.3 mS) into the rated load of 3 pF of MIM besides the column.
RRF vrf_src vrf {rbuf}
XCRF vrf 0 cap_cmim w=44.72u l=44.72u

* PIXEL LINE
* source follower output resistance and 1 pF of column line
RPIX pix_src pix {rpix}
XCPIX pix 0 cparasitic c=1p

* COLUMN UNDER TEST
XDUT pix vrc vrf vcm1 vcm2 ibias s_s s_r s_c s_h s_a s_bw comp vdda vdd 0 column_core
XCCOMP comp 0 cparasitic c=5f
