Thoramp column offset after output offset storage
* Reset and signal sampling with a real auto-zero, then the coarse line ramps
* slowly through the threshold. The offset is the line level at which comp
* trips, less the ideal threshold, referred to the column input.
.include ../spice/column_core.spice
.include core_fixture.spice

.param vsig=0.95 span=15m
.param thr={vrt-(vrst-vsig)}

* PIXEL: reset level, then the signal after the transfer
VPIX pix_src 0 pwl(0 {vrst} 450n {vrst} 460n {vsig})

* COARSE RAMP: top tap through reset sampling, then 20 uV/ns through the threshold
VRC vrc_src 0 pwl(0 {vrt} 400n {vrt} 401n {thr+span} 800n {thr+span} 2300n {thr-span})
VRF vrf_src 0 1.0

* SWITCH CONTROLS
VSS s_s 0 pwl(0 {vdd} 125n {vdd} 125.2n 0 400n 0 400.2n {vdd} 725n {vdd} 725.2n 0)
VSR s_r 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 400n 0 400.2n {vdd} 700n {vdd} 700.2n 0)
VSC s_c 0 pwl(0 0 150n 0 150.2n {vdd} 375n {vdd} 375.2n 0 750n 0 750.2n {vdd})
VSA s_a 0 pwl(0 {vdd} 350n {vdd} 350.2n 0)
VSH s_h 0 {vdd}
VSBW s_bw 0 0

.option method=gear reltol=1e-4
.save v(vdd) v(comp) v(vrc) v(pix)

.control
set num_threads=1
tran 0.2n 2300n 0 1n
let level = v(vdd)[0] / 2
meas tran m_vrt find v(vrc) at=300n
meas tran m_reset find v(pix) at=300n
meas tran m_signal find v(pix) at=790n
meas tran m_t_trip when v(comp)=$&level rise=1 td=800n
meas tran m_v_trip find v(vrc) at=m_t_trip
let offset_mv = (m_v_trip - (m_vrt - m_reset + m_signal)) * 1000
print offset_mv
.endc
.end
