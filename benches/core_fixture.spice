* Column core test fixture with both ramp lines as their buffers' output resistance
.include core_common.spice

.param vrt=1.45 vrst=1.45

* COARSE LINE
* The coarse buffer as its output-branch 1/gm (1.3 mS) into the rated load of 3 pF of MIM besides the column.
RRC vrc_src vrc {rbuf}
XCRC vrc 0 cap_cmim w=44.72u l=44.72u
