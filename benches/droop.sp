Thoramp droop of PreAmp2's floating inputs over one conversion
* After the auto-zero, PreAmp2's inputs float behind C_D for the rest of the
* conversion while gate tunnelling and switch junctions leak. A bright input
* keeps the coarse line far above the threshold for most of the coarse phase,
* so PreAmp1 sits fully steered and its outputs carry PreAmp2's inputs away
* from vcm2: the line sits 990 LSB above the threshold for 31 cycles, then
* holds 10 LSB above it. Any change of the differential voltage on the two
* inputs between the two times the line is 10 LSB above the threshold, over
* the 5.35 us to the end of the fine phase, is droop. A 4 mV step on the
* coarse line at the end gives the gain from the column input to those
* nodes, so the droop is referred to the input in LSB.
.include ../spice/column_core.spice
.include core_fixture.spice

.param vsig=0.95

* PIXEL: reset level, then the signal after the transfer
VPIX pix_src 0 pwl(0 {vrst} 450n {vrst} 460n {vsig})

* COARSE LINE: top tap through reset sampling, near the threshold, far above it, near it again, the gain step
VRC vrc_src 0 pwl(0 {vrt} 400n {vrt} 401n {vsig+10*lsb} 950n {vsig+10*lsb} 951n {vsig+990*lsb}
+ 2500n {vsig+990*lsb} 2501n {vsig+10*lsb} 6250n {vsig+10*lsb} 6251n {vsig+14*lsb})
VRF vrf_src 0 1.0

* SWITCH CONTROLS
VSS s_s 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 400n 0 400.2n {vdd} 725n {vdd} 725.2n 0)
VSR s_r 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 400n 0 400.2n {vdd} 700n {vdd} 700.2n 0)
VSC s_c 0 pwl(0 0 150n 0 150.2n {vdd} 375n {vdd} 375.2n 0 750n 0 750.2n {vdd})
VSA s_a 0 pwl(0 {vdd} 350n {vdd} 350.2n 0)
VSH s_h 0 {vdd}
VSBW s_bw 0 0

.option method=gear reltol=1e-4
.save v(xdut.i2p) v(xdut.i2n) v(vrc)

.control
set num_threads=1
tran 1n 6400n 0 5n
let i2 = v(xdut.i2p) - v(xdut.i2n)
meas tran m_start find i2 at=900n
meas tran m_end find i2 at=6250n
meas tran m_step find i2 at=6390n
meas tran m_line_end find v(vrc) at=6250n
meas tran m_line_step find v(vrc) at=6390n
let gain = abs((m_step - m_end) / (m_line_step - m_line_end))
let droop_lsb = abs(m_end - m_start) / gain * 1024
let input_gain = gain
print droop_lsb input_gain
.endc
.end
