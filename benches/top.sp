Thoramp top of range: 99 % of full scale with sh_delay = 3, and above full scale
* The first conversion, at 99 %, warms the column up and measures the pixel's
* offset there. It is followed by an input 5 % above full scale, which must read
* 1023 with over set, and by 99 % placed from that measurement.
.include ../spice/thoramp_rtl.spice
.include column_bench.spice

.param vrt_offset=0 vrt_offset_late=0
* ftrim 16, near the code that the trim bench reads at the three corners
.param ft4=1 ft3=0 ft2=0 ft1=0 ft0=0
.param sh1=1 sh0=1

* STIMULUS
VSTART start_src 0 pwl(0 0 204.75n 0 205n {vdd} 245n {vdd} 245.25n 0
+ 6.05475u 0 6.055u {vdd} 6.095u {vdd} 6.09525u 0
+ 11.90475u 0 11.905u {vdd} 11.945u {vdd} 11.94525u 0)
VDELTA delta_set 0 pwl(0 0.99 3.075u 0.99 3.1u 1.05 8.925u 1.05 8.95u 0.99)

* trim of the last input, set from the first conversion
VTRIM trim 0 0
VWINDOW window 0 pwl(0 0 8.925u 0 8.95u 1)
BTRIM delta delta_set v=v(window)*v(trim)

.option method=gear reltol=1e-3
.save v(vdd) v(clk) v(start) v(xdut.s_r) v(xdut.s_c) v(valid) v(over) v(pix) v(vrt) v(vrb)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1

* PLACEMENT AT 99 %
* The run stops after the first signal sample and moves the last input by the
* offset read there, so that it samples at 1013.8 LSB.
stop when time > 1.35u
tran 1n 17.9u 0 10n uic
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
let shift = (1013.76 - probe)*lsb
echo "probe at 0.99 V: sampled $&probe LSB, last input moved by $&shift V"
alter vtrim dc=$&shift
delete all
resume

let s_r = v(xdut.s_r)
let s_c = v(xdut.s_c)
set wr_singlescale
set wr_vecnames
wrdata top.dat v(vdd) v(clk) v(start) s_r s_c v(valid) v(over) v(pix) v(vrt) v(vrb) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
