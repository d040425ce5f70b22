Thoramp comparator chain delay after a coarse ramp step
* Reset and signal sampling with a real auto-zero, then two coarse steps of
* 31.25 mV: the first lands od_pre LSB short of the threshold, the second
* od_post LSB past it. The delay runs from the middle of the second step's
* edge at the ramp source to comp at vdd/2, so it holds the settling of the
* ramp line through the buffer's output resistance. A second run repeats it
* with 16 LSB either side.
.include ../spice/column_core.spice
.include core_fixture.spice

.param vsig=0.95 od_pre=30 od_post=2
.param thr={vrt-(vrst-vsig)}

* PIXEL: reset level, then the signal after the transfer
VPIX pix_src 0 pwl(0 {vrst} 450n {vrst} 460n {vsig})

* COARSE RAMP: top tap through reset sampling, then two steps into the threshold
VRC vrc_src 0 pwl(0 {vrt} 400n {vrt} 401n {thr+(od_pre+32)*lsb}
+ 800n {thr+(od_pre+32)*lsb} 801n {thr+od_pre*lsb} 850n {thr+od_pre*lsb} 851n {thr-od_post*lsb})
VRF vrf_src 0 1.0

* SWITCH CONTROLS
* reset sample: S_R opens, then S_S; S_C loads vrt and S_A opens 200 ns later
* signal sample: S_S and S_R close for the transfer; S_C closes on the coarse line
VSS s_s 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 400n 0 400.2n {vdd} 725n {vdd} 725.2n 0)
VSR s_r 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 400n 0 400.2n {vdd} 700n {vdd} 700.2n 0)
VSC s_c 0 pwl(0 0 150n 0 150.2n {vdd} 375n {vdd} 375.2n 0 750n 0 750.2n {vdd})
VSA s_a 0 pwl(0 {vdd} 350n {vdd} 350.2n 0)
VSH s_h 0 {vdd}
VSBW s_bw 0 0

.option method=gear reltol=1e-4
.save v(vdd) v(comp) v(vrc) v(pix) v(xdut.o1p) v(xdut.o1n)

.control
set num_threads=1
let t_step = 850.5e-9

* 2 LSB PAST THE THRESHOLD
tran 0.1n 950n 0 0.5n
let level = v(vdd)[0] / 2
meas tran m_vrt find v(vrc) at=300n
meas tran m_reset find v(pix) at=300n
meas tran m_signal find v(pix) at=849n
let threshold = m_vrt - m_reset + m_signal
let o1 = v(xdut.o1p) - v(xdut.o1n)
meas tran m_o1_zero find o1 at=349n
meas tran m_t_preamp1 when o1=$&m_o1_zero fall=1 td=850n
meas tran m_t_comp when v(comp)=$&level rise=1 td=850n
meas tran m_t_ramp when v(vrc)=$&threshold fall=1 td=850n
let delay_ns = (m_t_comp - t_step) * 1e9
let preamp1_ns = (m_t_preamp1 - t_step) * 1e9
let ramp_ns = (m_t_ramp - t_step) * 1e9
print delay_ns preamp1_ns ramp_ns

* 16 LSB EITHER SIDE
alterparam od_pre=16
alterparam od_post=16
reset
tran 0.1n 950n 0 0.5n
let level = v(vdd)[0] / 2
meas tran m_t_comp16 when v(comp)=$&level rise=1 td=850n
let delay16_ns = (m_t_comp16 - t_step) * 1e9
print delay16_ns
.endc
.end
