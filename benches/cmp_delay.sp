Thoramp comparator chain delay after a coarse ramp step
* Reset and signal sampling with a real auto-zero, then coarse steps of
* 31.25 mV through the real coarse buffer into its rated load: the judged
* step lands od_post LSB past the column's own threshold, from a level od_pre
* LSB short. A first run of each case finds that threshold with the line
* sweeping slowly through it (20 uV/ns), so the chain's offset does not count
* as overdrive. The delay runs from the middle of the judged step's edge at
* the buffer input to comp at vdd/2, so it holds the line's own settling. The
* step lands on tap 1, 16 or 31, with the pixel reset level at the top of its
* range and vrt at either end of its window around it; delay_ns is the worst.
.include ../spice/column_core.spice
.include ../spice/ramp_buffer.spice
.include core_common.spice

.param vrst=1.5 vrt_offset=0 tap=16 od_pre=30 od_post=2 trip=0 probe=0 sweep=0
.param vrt={vrst+vrt_offset}
.param input={32*tap-od_post}
.param vsig={vrst-input*lsb}
.param thr={vrt-input*lsb+trip*lsb}
.param level1={min(thr+od_pre*lsb, vrt)}
.param level2={min(thr+(od_pre+32)*lsb, vrt)}

* PIXEL: reset level, then the signal after the transfer
VPIX pix_src 0 pwl(0 {vrst} 450n {vrst} 460n {vsig})

* COARSE LINE
* The tap's level reaches the buffer through the tree and string as seen
* from the tree output at mid-scale (4.8 kohm and its wiring). The tree's gate
* kick is not in this deck; rampbuf judges the line after it.
VRC vrc_step 0 pwl(0 {vrt} 400n {vrt} 401n {level2} 800n {level2} 801n {level1}
+ 850n {level1} 851n {thr+(probe-od_post)*lsb})
VSWEEP vrc_tap vrc_step pwl(0 0 900n 0 2400n {-sweep*lsb})
XRTREE vrc_tap vrc_in 0 rppd w=0.5u l=9.4u
XCTREE vrc_in 0 cparasitic c=30f
XBUF vrc_in vrc vrc ibuf vdda 0 ramp_buffer
IBUF ibuf 0 5u
XCRC vrc 0 cap_cmim w=44.72u l=44.72u
XCWC vrc 0 cparasitic c=50f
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
.save v(vdd) v(comp) v(vrc) v(vrc_tap) v(pix) v(xdut.o1p) v(xdut.o1n)

.control
set num_threads=1
setplot const
let t_step = 850.5e-9
let worst = 0

* 2 LSB PAST THE THRESHOLD, EVERY TAP AND WINDOW END
foreach offset 0 -0.05 0.05
  foreach position 16 1 31

    * threshold: the line stops 15 LSB short and sweeps 30 LSB in 1.5 us
    alterparam vrt_offset=$offset
    alterparam tap=$position
    alterparam trip=0
    alterparam probe=17
    alterparam sweep=30
    reset
    tran 0.2n 2450n 0 1n
    let level = v(vdd)[0] / 2
    meas tran m_t_trip when v(comp)=$&level rise=1 td=900n
    let trip_lsb = 15 - 30 * (m_t_trip - 900e-9) / 1500e-9
    set trip_value = "$&trip_lsb"

    * the judged step, 2 LSB past that threshold
    alterparam trip=$trip_value
    alterparam probe=0
    alterparam sweep=0
    reset
    tran 0.1n 950n 0 0.5n
    let level = v(vdd)[0] / 2
    meas tran m_vrt find v(vrc) at=300n
    meas tran m_reset find v(pix) at=300n
    meas tran m_signal find v(pix) at=849n
    let threshold = m_vrt - m_reset + m_signal + $trip_value / 1024
    let o1 = v(xdut.o1p) - v(xdut.o1n)
    meas tran m_o1_zero find o1 at=349n
    meas tran m_t_preamp1 when o1=$&m_o1_zero fall=1 td=850n
    meas tran m_t_comp when v(comp)=$&level rise=1 td=850n
    meas tran m_t_ramp when v(vrc)=$&threshold fall=1 td=850n
    let case_ns = (m_t_comp - t_step) * 1e9
    let case_preamp1_ns = (m_t_preamp1 - t_step) * 1e9
    let case_ramp_ns = (m_t_ramp - t_step) * 1e9
    echo "case tap $position vrt_offset $offset: threshold $trip_value LSB, delay $&case_ns ns, PreAmp1 $&case_preamp1_ns ns, line $&case_ramp_ns ns"
    set case_value = "$&case_ns"
    set preamp1_value = "$&case_preamp1_ns"
    set ramp_value = "$&case_ramp_ns"
    setplot const
    let case_delay = $case_value
    if $position = 16
      if $offset = 0
        let preamp1_ns = $preamp1_value
        let ramp_ns = $ramp_value
        let delay_mid_ns = case_delay
        set mid_trip = "$trip_value"
      end
    end
    if case_delay > worst
      let worst = case_delay
    end
  end
end
setplot const
let delay_ns = worst
print delay_ns delay_mid_ns preamp1_ns ramp_ns

* 16 LSB EITHER SIDE AT MID-SCALE
alterparam vrt_offset=0
alterparam tap=16
alterparam trip=$mid_trip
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
