Thoramp column core capacitances for the model
* alpha: P1 against P2 with S_C closed and P1 floating. beta: P2 against P3
* with S_C open and S_H closed. The totals of P1 (P2 driven) and of P2 (P3
* driven, P1 floating) from a 1 uA probe current, for kT/C. Floating nodes get
* their DC level from 1 Gohm paths. Then the chain's band in the fine phase,
* for the correlation of its noise at two fine samples.

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdda}
VDD vdd 0 {vdd}
VCM1 vcm1 0 1.3
VCM2 vcm2 0 0.8
IBIAS ibias 0 1u
RIBIAS ibias 0 100meg

* LINES AND SWITCHES
VRC vrc 0 1.0 ac 1
VRF vrf 0 1.0 ac 0
VPIX pix 0 1.0
VSS s_s 0 0
VSR s_r 0 0
VSC s_c 0 {vdd}
VSH s_h 0 {vdd}
VSA s_a 0 {vdd}
VSBW s_bw 0 0

XDUT pix vrc vrf vcm1 vcm2 ibias s_s s_r s_c s_h s_a s_bw comp vdda vdd 0 column_core
XCCOMP comp 0 cparasitic c=5f
RBP1 xdut.p1 vcm1 1g
RBP2 xdut.p2 vrc 1g
RBIP xdut.i2p vcm2 1g
RBIN xdut.i2n vcm2 1g
IP1 0 xdut.p1 dc 0 ac 0
IP2 0 xdut.p2 dc 0 ac 0

.save v(xdut.p1) v(xdut.p2) v(vrc) v(vrf) v(xdut.xout.x)

.control
set num_threads=1

* S_C CLOSED
op
ac lin 1 100k 100k
let alpha = mag(v(xdut.p1) / v(vrc))
print alpha
alter vrc ac = 0
alter ip1 ac = 1u
ac lin 1 100k 100k
let c_p1 = 1u / (2 * pi * 100k * mag(v(xdut.p1)))
print c_p1
alter ip1 ac = 0

* S_C OPEN, S_H CLOSED
alter vsc dc = 0
alter vrf ac = 1
op
ac lin 1 100k 100k
let beta = mag(v(xdut.p2) / v(vrf))
print beta
alter vrf ac = 0
alter ip2 ac = 1u
ac lin 1 100k 100k
let c_p2 = 1u / (2 * pi * 100k * mag(v(xdut.p2)))
print c_p2
alter ip2 ac = 0

* FINE PHASE, S_A OPEN AND S_BW CLOSED
* The normalised autocorrelation of the chain's output at one clock period,
* as for white noise at its input, above the 25 kHz the auto-zero leaves. Log
* steps of 1.2 % resolve the cosine up to about 400 MHz, far past the band.
alter vsa dc = 0
alter vsbw dc = @VDD@
alter vrf ac = 1
op
ac dec 200 25k 10g
let f = real(frequency)
let n = length(f)
let power = mag(v(xdut.xout.x))^2
let lagged = power * cos(2 * pi * f * 50n)
let band = mean((power[1,n-1] + power[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2
let band_lagged = mean((lagged[1,n-1] + lagged[0,n-2]) * (f[1,n-1] - f[0,n-2])) * (n - 1) / 2
let fine_correlation = band_lagged / band
let chain_enbw = band / power[0]
print fine_correlation chain_enbw
.endc
.end
