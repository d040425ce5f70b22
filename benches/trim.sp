Thoramp fine-range trim against the fine-to-coarse gain at P2
* beta = v(P2)/v(vrf) is taken from an ac run of the column in the fine-phase
* holding configuration (S_C and S_R open, S_H closed) on the generator's own
* lines. The fine step at vrf is the drop from fine tap 0 to tap 63 over 63,
* for every ftrim code, and the coarse LSB at vrc is the drop from coarse tap 0
* to tap 32 over 1024. The code that gives one LSB at P2 is interpolated.
* The codes come from two DC sweeps of vcode, whose bits drive the ftrim pins
* through 1 kohm, one with the fine line on tap 0 and one on tap 63, so every
* point starts from the last.
.include ../spice/column_core.spice
.include ../spice/ramp_gen.spice

* itl2: up to 500 Newton iterations a sweep point and a gmin or source step;
* with the default 50, the operating point of mismatch seed 17 and a point of
* seed 25's sweep failed every fallback
.option method=gear reltol=1e-4 itl2=500

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdda}
VDD vdd 0 {vdd}
VDDR vdda_ramp 0 {vdda}
VDDS vdd_seq 0 {vdd}
VRT vrt_src 0 1.5
VRB vrb_src 0 0.5
RRT vrt_src vrt 10
RRB vrb_src vrb 10
IRAMP iramp 0 10u
RIRAMP iramp 0 100meg
VCM1 vcm1_src 0 1.3
RCM1 vcm1_src vcm1 100
VCM2 vcm2_src 0 0.8
RCM2 vcm2_src vcm2 100
IBIAS ibias 0 1u
RIBIAS ibias 0 100meg

* CODES
* coarse tap 16 (Gray 24) and fine rest tap 48 (Gray 40); bits through 1 kohm
VCG5 cg5_src 0 0
VCG4 cg4_src 0 {vdd}
VCG3 cg3_src 0 {vdd}
VFG5 fg5_src 0 {vdd}
VFG3 fg3_src 0 {vdd}
RCG5 cg5_src cg5 1k
RCG4 cg4_src cg4 1k
RCG3 cg3_src cg3 1k
RCG2 0 cg2 1k
RCG1 0 cg1 1k
RCG0 0 cg0 1k
RFG5 fg5_src fg5 1k
RFG4 0 fg4 1k
RFG3 fg3_src fg3 1k
RFG2 0 fg2 1k
RFG1 0 fg1 1k
RFG0 0 fg0 1k
* Sweep point i (vcode = i) sets the ftrim code to the Gray code of i, bit k
* of floor((i + 2^k) / 2^(k+1)), so one level shifter flips from one code to
* the next, and the sweep moves in half points, at which that bit stands at
* mid-rail. Stepped in binary order, up to five latches flipped in one Newton
* step and most points fell back to gmin stepping.
VCODE vcode 0 0
BFT4 ft4_src 0 v = {vdd} * ((1 - v(vcode) + floor(v(vcode))) * (floor((floor(v(vcode)) + 16) / 32) - 2 * floor((floor(v(vcode)) + 16) / 64))
+ + (v(vcode) - floor(v(vcode))) * (floor((floor(v(vcode)) + 1 + 16) / 32) - 2 * floor((floor(v(vcode)) + 1 + 16) / 64)))
BFT3 ft3_src 0 v = {vdd} * ((1 - v(vcode) + floor(v(vcode))) * (floor((floor(v(vcode)) + 8) / 16) - 2 * floor((floor(v(vcode)) + 8) / 32))
+ + (v(vcode) - floor(v(vcode))) * (floor((floor(v(vcode)) + 1 + 8) / 16) - 2 * floor((floor(v(vcode)) + 1 + 8) / 32)))
BFT2 ft2_src 0 v = {vdd} * ((1 - v(vcode) + floor(v(vcode))) * (floor((floor(v(vcode)) + 4) / 8) - 2 * floor((floor(v(vcode)) + 4) / 16))
+ + (v(vcode) - floor(v(vcode))) * (floor((floor(v(vcode)) + 1 + 4) / 8) - 2 * floor((floor(v(vcode)) + 1 + 4) / 16)))
BFT1 ft1_src 0 v = {vdd} * ((1 - v(vcode) + floor(v(vcode))) * (floor((floor(v(vcode)) + 2) / 4) - 2 * floor((floor(v(vcode)) + 2) / 8))
+ + (v(vcode) - floor(v(vcode))) * (floor((floor(v(vcode)) + 1 + 2) / 4) - 2 * floor((floor(v(vcode)) + 1 + 2) / 8)))
BFT0 ft0_src 0 v = {vdd} * ((1 - v(vcode) + floor(v(vcode))) * (floor((floor(v(vcode)) + 1) / 2) - 2 * floor((floor(v(vcode)) + 1) / 4))
+ + (v(vcode) - floor(v(vcode))) * (floor((floor(v(vcode)) + 1 + 1) / 2) - 2 * floor((floor(v(vcode)) + 1 + 1) / 4)))
RFT4 ft4_src ft4 1k
RFT3 ft3_src ft3 1k
RFT2 ft2_src ft2 1k
RFT1 ft1_src ft1 1k
RFT0 ft0_src ft0 1k

* RAMP GENERATOR AND RATED LINE LOADS
XRG vrt vrb cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0 ft4 ft3 ft2 ft1 ft0
+ vrc vrf iramp vdd_seq vdda_ramp 0 ramp_gen
XCLC vrc 0 cap_cmim w=44.72u l=44.72u
XCWC vrc 0 cparasitic c=50f
XCLF vrf 0 cap_cmim w=44.72u l=44.72u
XCWF vrf 0 cparasitic c=50f

* COLUMN IN THE FINE PHASE
* Floating nodes get their DC level from 1 GOhm paths. IPROBE is the ac
* stimulus for beta and carries no DC.
VPIX pix_src 0 0.95
RPIX pix_src pix 10k
XCPIX pix 0 cparasitic c=1p
VSS s_s 0 0
VSR s_r 0 0
VSC s_c 0 0
VSA s_a 0 0
VSH s_h 0 {vdd}
VSBW s_bw 0 {vdd}
XDUT pix vrc vrf vcm1 vcm2 ibias s_s s_r s_c s_h s_a s_bw comp vdda vdd 0 column_core
XCCOMP comp 0 cparasitic c=5f
RBP1 xdut.p1 vcm1 1g
RBP2 xdut.p2 vrc 1g
RBIP xdut.i2p vcm2 1g
RBIN xdut.i2n vcm2 1g
IPROBE 0 vrf dc 0 ac 1u

.save v(vrc) v(vrf) v(vdd) v(xdut.p2)

.control
set num_threads=1
* Figures are kept in vectors of the const plot, filled by index, so that
* they outlive the analysis plots.
let store = vector(4)
let step = vector(32)
let tap_low = vector(32)
let vdd_v = 0

* GAIN OF THE FINE LINE ONTO P2
op
let store[0] = v(vdd)
ac dec 10 1e4 1e6
let g_beta = mag(v(xdut.p2) / v(vrf))
meas ac m_beta find g_beta at=1e5
let store[1] = m_beta
let vdd_v[0] = store[0]

* COARSE LSB AT VRC
alter vcg4 dc = 0
alter vcg3 dc = 0
op
let store[2] = v(vrc)
alter vcg5 dc = $&vdd_v
alter vcg4 dc = $&vdd_v
op
let store[3] = v(vrc)
alter vcg5 dc = 0
alter vcg3 dc = $&vdd_v
destroy all
let fine_gain = store[1]
let lsb = (store[2] - store[3]) / 1024

* FINE STEP AT VRF FOR EVERY CODE
* tap 0 up the points, then tap 63 down them
alter vfg3 dc = 0
alter vfg5 dc = 0
dc vcode 0 31 0.5
let point = 0
while point < 32
  let index = 2 * point
  let tap_low[point] = v(vrf)[index]
  let point = point + 1
end
destroy all
alter vfg5 dc = $&vdd_v
dc vcode 31 0 -0.5
let point = 0
while point < 32
  let index = 62 - 2 * point
  let bit = 0
  let weight = 1
  let code = 0
  while bit < 5
    let gray_bit = floor((point + weight) / (2 * weight)) - 2 * floor((point + weight) / (4 * weight))
    let code = code + weight * gray_bit
    let weight = 2 * weight
    let bit = bit + 1
  end
  let step[code] = (tap_low[point] - v(vrf)[index]) / 63 / lsb
  let point = point + 1
end
destroy all
alter vfg3 dc = $&vdd_v

* TRIM CODE, MARGIN AND RESOLUTION
* gain at P2 rises with the code; trim_code is where it crosses one LSB
let gain = fine_gain * step
let trim_code = -1
if gain[0] >= 1
  let trim_code = 0
end
if gain[31] < 1
  let trim_code = 31
end
let trim_step_pct = 0
let trim_reversals = 0
let code = 0
while code < 31
  let next = code + 1
  let change = (step[next] - step[code]) / step[code] * 100
  if abs(change) > trim_step_pct
    let trim_step_pct = abs(change)
  end
  if change <= 0
    let trim_reversals = trim_reversals + 1
  end
  if gain[code] < 1
    if gain[next] >= 1
      let trim_code = code + (1 - gain[code]) / (gain[next] - gain[code])
    end
  end
  let code = code + 1
end
let trim_margin_codes = trim_code
if 31 - trim_code < trim_margin_codes
  let trim_margin_codes = 31 - trim_code
end
let step_trim0_lsb = step[0]
let step_trim31_lsb = step[31]
print fine_gain step_trim0_lsb step_trim31_lsb trim_code trim_margin_codes trim_step_pct trim_reversals
.endc
.end
