Thoramp coarse ladder unit matching
* The drop of one coarse unit in the middle of the string (tap 15 to tap 16)
* against the mean unit drop, in percent. Under mismatch sampling the spread
* of this figure over the samples is the unit sigma. Tree and trim gates are
* held low, so no switch conducts.
.include ../spice/ramp_ladder.spice

* REFERENCES
VRT vrt 0 1.5
VRB vrb 0 0.5

* GATES
VOFF off 0 0
XLAD vrt vrb off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off off vc vf 0 ramp_ladder
RVC vc 0 1g
RVF vf 0 1g

.control
set num_threads=1
op
let unit_mean = (v(vrt) - v(vrb)) / 32
let unit_error_pct = ((v(xlad.ct15) - v(xlad.ct16)) / unit_mean - 1) * 100
let unit_abs_error_pct = abs(unit_error_pct)
print unit_error_pct unit_abs_error_pct
.endc
.end
