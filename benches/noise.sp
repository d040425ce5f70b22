Thoramp input-referred noise of the column
* ngspice has no periodic noise analysis, so this is an estimate from .noise
* around fixed operating points, referred to P2 where the pixel signal and
* its LSB land. Each term is counted as the circuit samples it: a switch that
* opens freezes the instantaneous noise of whatever it connected, over the
* bandwidth the node saw, and a decision sees the chain's own band.
*
* Column terms
* - chain: PreAmp1 to the output stage in the fine-phase configuration (S_BW
*   and S_H closed, the rest open) at the output stage's high-impedance node,
*   above 25 kHz, where the auto-zero and the correlated double sampling a few
*   microseconds apart stop removing it.
* - low band: the stages after C_D, which nothing auto-zeroes, from 100 Hz (a
*   frame) to 25 kHz. PreAmp2's inputs are tied to vcm2 through noiseless
*   10 kOhm for this run, which keeps PreAmp1 out and leaves out the random
*   walk of their gate current, since S_A resets them every conversion.
* - autozero: the charge frozen on the two C_D as S_A opens (PreAmp1, S_A and
*   the vcm2 line, so it holds the kT/C of C_D).
* - PreAmp1 is taken at its balance and with P1 off vcm1 by alpha times the
*   50 mV window of vrt around the reset level; the worse of the three counts.
* - kT/C of C_S at the two S_R openings, and P2's own kT beta / C_H as S_C
*   opens, with both capacitors read from ac currents in the netlist.
* - vcm1: P1 freezes vcm1 at both S_R openings, the auto-zero stores it and
*   PreAmp1 compares against it live. The pin's noise is the datasheet's
*   allowance, 5 nV/rtHz rolling off above 1 MHz.
*
* Ramp line terms, from a second column on the real ramp generator with the
* rated line loads, each spectrum taken by .noise at the line times the
* line's transfer to where it is sampled (so that the column's own switch
* noise stays out of these terms):
* - held: S_C opens at the decision (tap 16) and freezes vrc on P2.
* - frozen fine: S_H still ties P3 to the fine rest tap as S_C opens, so P2's
*   charge also freezes -C_H v(P3); both show as v(P2) - beta v(P3).
* - auto-zero line: both lines sampled onto C_D at the top tap as S_A opens.
* - fine line: vrf through C_H into the chain's band in the fine phase.
* A line sample counts against another sample of the same line up to dt apart,
* so the spectra carry the first-order high-pass 2x^2/(1 + 2x^2), x = pi f dt,
* the smooth form of 2 sin^2(x).
.include ../spice/column_core.spice
.include ../spice/ramp_gen.spice
.include core_fixture.spice

.param vsig=0.95

* STATIC LEVELS
VPIX pix_src 0 {vsig}
VRC vrc_src 0 {vsig} ac 1
VRF vrf_src 0 1.0 ac 1

* SWITCHES, FINE PHASE
VSS s_s 0 0
VSR s_r 0 0
VSC s_c 0 0
VSA s_a 0 0
VSH s_h 0 {vdd}
VSBW s_bw 0 {vdd}

* Floating nodes get their DC level from noiseless 1 GOhm paths, whose
* corners lie far below 25 kHz. VP1 places P1 off vcm1 as a vrt at the edge
* of its window does.
VP1 p1_ref vcm1 0
RBP1 xdut.p1 p1_ref 1g noisy=0
RBP2 xdut.p2 vrc 1g noisy=0
RBIP xdut.i2p vcm2 1g noisy=0
RBIN xdut.i2n vcm2 1g noisy=0

* RAMP GENERATOR WITH A SECOND COLUMN
* coarse tap 16 (Gray 24) or tap 0, fine rest tap 48 (Gray 40); ILINE and
* IFINE are ac probes on the lines and carry no DC
VDDR vdda_ramp 0 {vdda}
VDDS vdd_seq 0 {vdd}
VRT vrt_src 0 1.5
VRB vrb_src 0 0.5
RRT vrt_src vrt_g 10
RRB vrb_src vrb_g 10
IRAMP iramp 0 10u
RIRAMP iramp 0 100meg
VCG4 cg4_src 0 {vdd}
VCG3 cg3_src 0 {vdd}
VFG fg_src 0 {vdd}
RCG5 0 cg5 1k
RCG4 cg4_src cg4 1k
RCG3 cg3_src cg3 1k
RCG2 0 cg2 1k
RCG1 0 cg1 1k
RCG0 0 cg0 1k
RFG5 fg_src fg5 1k
RFG4 0 fg4 1k
RFG3 fg_src fg3 1k
RFG2 0 fg2 1k
RFG1 0 fg1 1k
RFG0 0 fg0 1k
RFT4 vdd_seq ft4 1k
RFT3 0 ft3 1k
RFT2 0 ft2 1k
RFT1 0 ft1 1k
RFT0 0 ft0 1k
XRG vrt_g vrb_g cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0 ft4 ft3 ft2 ft1 ft0
+ vrc_g vrf_g iramp vdd_seq vdda_ramp 0 ramp_gen
XCLC vrc_g 0 cap_cmim w=44.72u l=44.72u
XCWC vrc_g 0 cparasitic c=50f
XCLF vrf_g 0 cap_cmim w=44.72u l=44.72u
XCWF vrf_g 0 cparasitic c=50f
ILINE 0 vrc_g dc 0 ac 0
IFINE 0 vrf_g dc 0 ac 0
VPIXG pixg_src 0 1.0
RPIXG pixg_src pixg 10k
XCPIXG pixg 0 cparasitic c=1p
VLSS l_s 0 0
VLSR l_r 0 0
VLSC l_c 0 {vdd}
VLSA l_a 0 0
VLSH l_h 0 {vdd}
VLSBW l_bw 0 0
XLC pixg vrc_g vrf_g vcm1 vcm2 ibias_g l_s l_r l_c l_h l_a l_bw comp_g vdda vdd 0 column_core
XCCOMPG comp_g 0 cparasitic c=5f
IBIASG ibias_g 0 1u
RIBIASG ibias_g 0 100meg
RBLP1 xlc.p1 vcm1 1g noisy=0
RBLP2 xlc.p2 vrc_g 1g noisy=0
RBLIP xlc.i2p vcm2 1g noisy=0
RBLIN xlc.i2n vcm2 1g noisy=0

* MODEL CHECKS
* An rppd resistor and a fully-on hv switch, each alone into 1 pF, must give
* kT/C in .noise; a silent or negative model would read low.
VCHK chk_in 0 0.8 ac 1
XRCHK chk_in chk_r 0 rppd w=0.5u l=76.9u
XCCHKR chk_r 0 cparasitic c=1p
XMCHK chk_in vdda chk_s 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCCHKS chk_s 0 cparasitic c=1p

* CHARGE ON C_D
* az_q is the differential charge on the two C_D over C_D, in PreAmp1 output
* volts. The gain of EAZ1 becomes one over the C_D divider once it is measured.
EAZ1 az_c 0 xdut.i2p xdut.i2n 1
EAZ2 az_q az_c xdut.o1p xdut.o1n 1

.control
set num_threads=1
let flow = 25e3
let fframe = 100
let fhigh = 10e9
let boltzmann = 1.380649e-23
* S_A opens in cycle 9, the last coarse decision comes in cycle 51 and the
* last fine decision in cycle 115; S_R opens in cycles 3 and 16
let dt_line = 2.1e-6
let dt_fine = 4.8e-6
let dt_reset = 0.65e-6
* vcm1 pin allowance
let vcm1_density = 5e-9
let vcm1_corner = 1e6
* P1 off vcm1 for vrt 50 mV off the reset level, alpha times 50 mV
let window = 0.047

* PREAMP1 AT BALANCE AND AT BOTH ENDS OF THE VRT WINDOW
* Each case takes the fine-phase gains at its own operating point, then the
* chain in the fine phase and the charge frozen on C_D in the auto-zero
* configuration. The case with the larger sum counts.
op
let op_vdd = v(vdd)
let op_temp = @rpix[temp]
setplot const
let vdd_v = op1.op_vdd
let temp_k = op1.op_temp + 273.15
let kt = boltzmann * temp_k
let front_worst = 0
let chain_uv = 0
let autozero_uv = 0
let front_case = 0
foreach offset 0 1 -1
  setplot const
  let p1_offset = $offset * window
  alter vp1 dc = $&p1_offset
  alter vsa dc = 0
  alter vsc dc = 0
  alter vsh dc = $&vdd_v
  alter vsbw dc = $&vdd_v
  alter eaz1 gain = 1
  alter vrc ac = 0
  alter vrf ac = 1
  ac dec 10 1e4 1e6
  let g_beta = mag(v(xdut.p2))
  let g_alpha = mag(v(xdut.p1) / v(xdut.p2))
  let g_a1 = mag((v(xdut.o1p) - v(xdut.o1n)) / v(xdut.p1))
  let g_div = mag((v(xdut.i2p) - v(xdut.i2n)) / (v(xdut.o1n) - v(xdut.o1p)))
  let g_chain = mag(v(xdut.xout.x) / v(xdut.p2))
  meas ac m_beta find g_beta at=1e5
  meas ac m_alpha find g_alpha at=1e5
  meas ac m_a1 find g_a1 at=1e5
  meas ac m_div find g_div at=1e5
  meas ac m_chain find g_chain at=1e5
  set beta_value = "$&m_beta"
  set alpha_value = "$&m_alpha"
  set a1_value = "$&m_a1"
  set div_value = "$&m_div"
  set chain_gain_value = "$&m_chain"
  setplot const
  let case_beta = $beta_value
  let case_alpha = $alpha_value
  let case_a1 = $a1_value
  let case_div = $div_value
  let case_gchain = $chain_gain_value

  noise v(xdut.xout.x) vrf dec 20 $&flow $&fhigh
  let case_value = onoise_total / case_gchain * 1e6
  set case_chain = "$&case_value"

  let k_div = 1 / case_div
  alter eaz1 gain = $&k_div
  alter vsa dc = $&vdd_v
  alter vsc dc = $&vdd_v
  alter vsbw dc = 0
  alter vrf ac = 0
  alter vrc ac = 1
  noise v(az_q) vrc dec 20 $&flow $&fhigh
  let case_value = onoise_total / (case_a1 * case_alpha) * 1e6
  set case_autozero = "$&case_value"

  setplot const
  let case_chain_uv = $case_chain
  let case_autozero_uv = $case_autozero
  let case_front = sqrt(case_chain_uv^2 + case_autozero_uv^2)
  echo "PreAmp1 case $offset: P1 $&p1_offset V off vcm1, chain $&case_chain_uv uV, autozero $&case_autozero_uv uV"
  if $offset = 0
    let beta = case_beta
    let alpha = case_alpha
    let a1 = case_a1
    let cdiv = case_div
    let gchain = case_gchain
  end
  if case_front > front_worst
    let front_worst = case_front
    let chain_uv = case_chain_uv
    let autozero_uv = case_autozero_uv
    let front_case = $offset
  end
end
setplot const
alter vp1 dc = 0
alter eaz1 gain = 1
echo "PreAmp1 terms taken at window case $&front_case"

* LOW BAND OF THE STAGES AFTER C_D
alter vsa dc = 0
alter vsc dc = 0
alter vsh dc = $&vdd_v
alter vsbw dc = $&vdd_v
alter vrc ac = 0
alter vrf ac = 1
alter rbip = 10e3
alter rbin = 10e3
noise v(xdut.xout.x) vrf dec 20 $&fframe $&flow
let low_value = onoise_total / const.gchain * 1e6
set low_value = "$&low_value"
alter rbip = 1e9
alter rbin = 1e9

* VCM1
* Transfers from the vcm1 pin to P2: P1 through S_R as it opens (twice), the
* charge on C_D as S_A opens, and the chain in the fine phase.
alter vrf ac = 0
alter vcm1 ac = 1
ac dec 50 $&flow $&fhigh
let h_chain = mag(v(xdut.xout.x) / v(vcm1)) / const.gchain
set vcm1_chain_plot = $curplot
alter vsa dc = $&vdd_v
alter vsc dc = $&vdd_v
alter vsbw dc = 0
let k_div = 1 / const.cdiv
alter eaz1 gain = $&k_div
ac dec 50 $&flow $&fhigh
let h_az = mag(v(az_q) / v(vcm1)) / (const.a1 * const.alpha)
set vcm1_az_plot = $curplot
alter eaz1 gain = 1
alter vsa dc = 0
alter vsc dc = 0
alter vss dc = $&vdd_v
alter vsr dc = $&vdd_v
ac dec 50 $&flow $&fhigh
let f = real(frequency)
let n = length(f)
let spectrum = const.vcm1_density^2 / (1 + (f / const.vcm1_corner)^2)
let h_reset = mag(v(xdut.p1) / v(vcm1)) / const.alpha
let x_reset = pi * f * const.dt_reset
let x_line = pi * f * const.dt_line
let x_fine = pi * f * const.dt_fine
let hp_reset = 2 * x_reset^2 / (1 + 2 * x_reset^2)
let hp_line = 2 * x_line^2 / (1 + 2 * x_line^2)
let hp_fine = 2 * x_fine^2 / (1 + 2 * x_fine^2)
let y = spectrum * (2 * h_reset^2 * hp_reset + {$vcm1_az_plot}.h_az^2 * hp_line + {$vcm1_chain_plot}.h_chain^2 * hp_fine)
let vcm1_value = sqrt(mean((y[1,n-1] + y[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2) * 1e6
set vcm1_value = "$&vcm1_value"
alter vcm1 ac = 0
alter vss dc = 0
alter vsr dc = 0

* C_S AND C_H FROM THE NETLIST
* S_R and S_C closed hold P1 and P2 near ac ground. The current that C_S
* carries from P2 into vcm1, and that C_H carries from P3 into the coarse
* source, over the voltage across each, gives the capacitance.
alter vsc dc = $&vdd_v
alter vsr dc = $&vdd_v
alter vsh dc = $&vdd_v
alter vrc ac = 1
alter vrf ac = 0
ac lin 1 1e5 1e5
let cs_value = mag(i(vcm1) / (v(xdut.p2) - v(xdut.p1))) / (2 * pi * 1e5)
set cs_value = "$&cs_value"
alter vrc ac = 0
alter vrf ac = 1
ac lin 1 1e5 1e5
let ch_value = mag(i(vrc) / (v(xdut.p3) - v(xdut.p2))) / (2 * pi * 1e5)
set ch_value = "$&ch_value"
alter vrf ac = 0

* COARSE LINE HELD ON P2 AT TAP 16
* The held error is v(P2) - beta v(P3) of the second column: what stays on
* P2 once it floats, against the fine line it later follows.
alter iline ac = 1
noise v(vrc_g) iline dec 50 $&flow $&fhigh
setplot previous
set line_plot = $curplot
ac dec 50 $&flow $&fhigh
let f = real(frequency)
let x = pi * f * dt_line
let n = length(f)
let h = (v(xlc.p2) - const.beta * v(xlc.p3)) / v(vrc_g)
let y = {$line_plot}.onoise_spectrum^2 * mag(h)^2 * 2 * x^2 / (1 + 2 * x^2)
let held_value = sqrt(mean((y[1,n-1] + y[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2) * 1e6
set held_value = "$&held_value"
alter iline ac = 0

* FINE LINE FROZEN ON P2 AS S_C OPENS
alter ifine ac = 1
noise v(vrf_g) ifine dec 50 $&flow $&fhigh
setplot previous
set line_plot = $curplot
ac dec 50 $&flow $&fhigh
let f = real(frequency)
let x = pi * f * dt_line
let n = length(f)
let h = (v(xlc.p2) - const.beta * v(xlc.p3)) / v(vrf_g)
let y = {$line_plot}.onoise_spectrum^2 * mag(h)^2 * 2 * x^2 / (1 + 2 * x^2)
let frozen_value = sqrt(mean((y[1,n-1] + y[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2) * 1e6
set frozen_value = "$&frozen_value"
alter ifine ac = 0

* BOTH LINES SAMPLED BY THE AUTO-ZERO AT TAP 0
alter vcg4 dc = 0
alter vcg3 dc = 0
alter vlsa dc = $&vdd_v
alter iline ac = 1
noise v(vrc_g) iline dec 50 $&flow $&fhigh
setplot previous
set line_plot = $curplot
ac dec 50 $&flow $&fhigh
let f = real(frequency)
let x = pi * f * dt_line
let n = length(f)
let h = ((v(xlc.i2p) - v(xlc.i2n)) / const.cdiv + v(xlc.o1p) - v(xlc.o1n)) / (const.a1 * const.alpha * v(vrc_g))
let y = {$line_plot}.onoise_spectrum^2 * mag(h)^2 * 2 * x^2 / (1 + 2 * x^2)
let az_coarse = mean((y[1,n-1] + y[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2
set az_coarse = "$&az_coarse"
alter iline ac = 0
alter ifine ac = 1
noise v(vrf_g) ifine dec 50 $&flow $&fhigh
setplot previous
set line_plot = $curplot
ac dec 50 $&flow $&fhigh
let f = real(frequency)
let x = pi * f * dt_line
let n = length(f)
let h = ((v(xlc.i2p) - v(xlc.i2n)) / const.cdiv + v(xlc.o1p) - v(xlc.o1n)) / (const.a1 * const.alpha * v(vrf_g))
let y = {$line_plot}.onoise_spectrum^2 * mag(h)^2 * 2 * x^2 / (1 + 2 * x^2)
let az_fine = mean((y[1,n-1] + y[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2
let az_line_value = sqrt($az_coarse + az_fine) * 1e6
set az_line_value = "$&az_line_value"

* FINE LINE THROUGH C_H IN THE FINE PHASE
alter vcg4 dc = $&vdd_v
alter vcg3 dc = $&vdd_v
alter vlsa dc = 0
alter vlsc dc = 0
alter vlsbw dc = $&vdd_v
noise v(vrf_g) ifine dec 50 $&flow $&fhigh
setplot previous
set line_plot = $curplot
ac dec 50 $&flow $&fhigh
let f = real(frequency)
let x = pi * f * dt_fine
let n = length(f)
let h = v(xlc.xout.x) / (const.gchain * v(vrf_g))
let y = {$line_plot}.onoise_spectrum^2 * mag(h)^2 * 2 * x^2 / (1 + 2 * x^2)
let fine_line_value = sqrt(mean((y[1,n-1] + y[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2) * 1e6
set fine_line_value = "$&fine_line_value"
alter ifine ac = 0

setplot const
let c_s = $cs_value
let c_h = $ch_value
let low_band_uv = $low_value
let vcm1_uv = $vcm1_value
let held_line_uv = $held_value
let frozen_fine_uv = $frozen_value
let autozero_line_uv = $az_line_value
let fine_line_uv = $fine_line_value

* KT/C OF THE SAMPLING AND HOLDING CAPACITORS
let ktc_cs_uv = sqrt(2 * kt / (alpha * c_s)) * 1e6
let ktc_p2_uv = sqrt(kt * beta / c_h) * 1e6
let ktc_uv = sqrt(ktc_cs_uv^2 + ktc_p2_uv^2)

let column_uv = sqrt(chain_uv^2 + low_band_uv^2 + autozero_uv^2 + ktc_uv^2 + vcm1_uv^2)
let line_uv = sqrt(held_line_uv^2 + frozen_fine_uv^2 + autozero_line_uv^2 + fine_line_uv^2)
let input_noise_uv = sqrt(column_uv^2 + line_uv^2)
let c_s_ff = c_s * 1e15
let c_h_ff = c_h * 1e15
print beta alpha a1 cdiv gchain c_s_ff c_h_ff front_case
print chain_uv low_band_uv autozero_uv ktc_cs_uv ktc_p2_uv ktc_uv vcm1_uv column_uv
print held_line_uv frozen_fine_uv autozero_line_uv fine_line_uv line_uv input_noise_uv

* MODEL CHECKS, AS A FRACTION OF KT/C
noise v(chk_r) vchk dec 20 1e3 1e10
let rppd_ktc_ratio = onoise_total / sqrt(const.kt / 1e-12)
print rppd_ktc_ratio
noise v(chk_s) vchk dec 20 1e3 1e10
let switch_ktc_ratio = onoise_total / sqrt(const.kt / 1e-12)
print switch_ktc_ratio

.endc
.end
