Thoramp dark end: inputs near 2, 10 and 20 LSB
* A probe conversion near 10 LSB measures the pixel's offset at the dark end and
* is not judged. The inputs near 20, 2 and 10 LSB follow it in that order, so
* every judged conversion follows one of another input.
.include ../spice/thoramp_rtl.spice
.include column_bench.spice

.param vrt_offset=0 vrt_offset_late=0
* ftrim 16, near the code that the trim bench reads at the three corners
.param ft4=1 ft3=0 ft2=0 ft1=0 ft0=0
.param sh1=0 sh0=1

* STIMULUS
* 10, 20, 2 and 10 LSB of a 1.0 V full scale, the last three moved by the trim below
VSTART start_src 0 pwl(0 0 204.75n 0 205n {vdd} 245n {vdd} 245.25n 0
+ 6.05475u 0 6.055u {vdd} 6.095u {vdd} 6.09525u 0
+ 11.90475u 0 11.905u {vdd} 11.945u {vdd} 11.94525u 0
+ 17.75475u 0 17.755u {vdd} 17.795u {vdd} 17.79525u 0)
VDELTA delta_set 0 pwl(0 9.766m 3.075u 9.766m 3.1u 19.531m 8.925u 19.531m 8.95u 1.953m
+ 14.775u 1.953m 14.8u 9.766m)

* input trim, set from the probe and added to every judged input
VTRIM trim 0 0
VWINDOW window 0 pwl(0 0 3.075u 0 3.1u 1)
BTRIM delta delta_set v=v(window)*v(trim)

.option method=gear reltol=1e-3
.save v(vdd) v(clk) v(start) v(xdut.s_r) v(xdut.s_c) v(valid) v(over) v(pix) v(vrt) v(vrb)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1

* PLACEMENT
* The run stops after the probe's signal sample and moves every judged input by
* the offset read there, as the dc bench does.
stop when time > 1.35u
tran 1n 23.75u 0 10n uic
meas tran supply find v(vdd) at=200n
let half = supply/2
meas tran t_reset when v(xdut.s_r)=$&half fall=1 td=205n
meas tran t_signal when v(xdut.s_r)=$&half fall=2 td=205n
meas tran reset_v find v(pix) at=$&t_reset
meas tran signal_v find v(pix) at=$&t_signal
meas tran top_v find v(vrt) at=$&t_signal
meas tran bottom_v find v(vrb) at=$&t_signal
let lsb = (top_v - bottom_v)/1024
let probe = (reset_v - signal_v)/lsb
let shift = (10 - probe)*lsb
echo "probe at 10 LSB: sampled $&probe LSB, inputs moved by $&shift V"
alter vtrim dc=$&shift
delete all
resume

let s_r = v(xdut.s_r)
let s_c = v(xdut.s_c)
set wr_singlescale
set wr_vecnames
wrdata dark.dat v(vdd) v(clk) v(start) s_r s_c v(valid) v(over) v(pix) v(vrt) v(vrb) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
