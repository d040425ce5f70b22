Thoramp input-referred noise of the column
* ngspice has no periodic noise analysis, so this is an estimate from .noise
* around fixed operating points, referred to P2 where the pixel signal and
* its LSB land. The chain is taken in the fine-phase configuration (S_BW and
* S_H closed, the rest open) at the output stage's high-impedance node. The
* noise frozen on the two C_D when S_A opens comes from a second .noise in
* the auto-zero configuration (PreAmp1, S_A and the vcm2 line, so it holds
* the kT/C of C_D). kT/C of C_S (reset and signal samples) and of C_H is
* added from the drawn values. Noise below 25 kHz is removed by the auto-zero
* and correlated double sampling a few microseconds apart, and is left out.
.include ../spice/column_core.spice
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
* corners lie far below 25 kHz.
RBP1 xdut.p1 vcm1 1g noisy=0
RBP2 xdut.p2 vrc 1g noisy=0
RBIP xdut.i2p vcm2 1g noisy=0
RBIN xdut.i2n vcm2 1g noisy=0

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
let fhigh = 10e9
let boltzmann = 1.380649e-23
let c_s = 0.449e-12
let c_h = 0.4997e-12
let c_d = 0.4997e-12

* GAINS IN THE FINE PHASE
op
let op_vdd = v(vdd)
let op_temp = @rpix[temp]
setplot const
let vdd_v = op1.op_vdd
let temp_k = op1.op_temp + 273.15
let kt = boltzmann * temp_k
alter vrc ac = 0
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
setplot const
let beta = ac1.m_beta
let alpha = ac1.m_alpha
let a1 = ac1.m_a1
let cdiv = ac1.m_div
let gchain = ac1.m_chain

* CHAIN NOISE IN THE FINE PHASE
noise v(xdut.xout.x) vrf dec 20 $&flow $&fhigh
let chain_value = onoise_total / gchain * 1e6
set chain_value = "$&chain_value"


* FROZEN ON C_D IN THE AUTO-ZERO CONFIGURATION
let k_div = 1 / cdiv
alter eaz1 gain = $&k_div
alter vsa dc = $&vdd_v
alter vsc dc = $&vdd_v
alter vsbw dc = 0
alter vrf ac = 0
alter vrc ac = 1
noise v(az_q) vrc dec 20 $&flow $&fhigh
let autozero_value = onoise_total / (a1 * alpha) * 1e6
set autozero_value = "$&autozero_value"
setplot const
let chain_uv = $chain_value
let autozero_uv = $autozero_value

* KT/C OF THE SAMPLING AND HOLDING CAPACITORS
let ktc_cs_uv = sqrt(2 * kt / (alpha * c_s)) * 1e6
let ktc_ch_uv = sqrt(kt / c_h) * 1e6
let ktc_uv = sqrt(ktc_cs_uv^2 + ktc_ch_uv^2)
let ktc_cd_uv = sqrt(2 * kt / (cdiv * c_d)) / (a1 * alpha) * 1e6

let input_noise_uv = sqrt(chain_uv^2 + ktc_uv^2 + autozero_uv^2)
print chain_uv ktc_uv autozero_uv ktc_cd_uv input_noise_uv

* MODEL CHECKS, AS A FRACTION OF KT/C
alter vrc ac = 0
noise v(chk_r) vchk dec 20 1e3 1e10
let rppd_ktc_ratio = onoise_total / sqrt(kt / 1e-12)
print rppd_ktc_ratio
noise v(chk_s) vchk dec 20 1e3 1e10
let switch_ktc_ratio = onoise_total / sqrt(kt / 1e-12)
print switch_ktc_ratio

.endc
.end
