Thoramp DC accuracy: 95 %, 5 % and one code either side of a coarse boundary
* Inputs are set in volts below the pixel reset level on a 1.0 V full scale.
* A warm-up conversion at 50 % precedes them, so every judged conversion
* follows one of another input.
.include ../spice/thoramp_rtl.spice
.include column_bench.spice

.param vrt_offset=0 vrt_offset_late=0
* ftrim 16, near the code that the trim bench reads at the three corners
.param ft4=1 ft3=0 ft2=0 ft1=0 ft0=0
.param sh1=0 sh0=1

* STIMULUS
* 0.5 V, then 0.95 V, 0.05 V, 513 LSB and 511 LSB, the last four moved by the trim below
VSTART start_src 0 pwl(0 0 204.75n 0 205n {vdd} 245n {vdd} 245.25n 0
+ 6.05475u 0 6.055u {vdd} 6.095u {vdd} 6.09525u 0
+ 11.90475u 0 11.905u {vdd} 11.945u {vdd} 11.94525u 0
+ 17.75475u 0 17.755u {vdd} 17.795u {vdd} 17.79525u 0
+ 23.60475u 0 23.605u {vdd} 23.645u {vdd} 23.64525u 0)
VDELTA delta_set 0 pwl(0 0.5 3.075u 0.5 3.1u 0.95 8.925u 0.95 8.95u 0.05
+ 14.775u 0.05 14.8u 0.500977 20.625u 0.500977 20.65u 0.499023)

* input trim, set from the first conversion and added to every judged input
VTRIM trim 0 0
VWINDOW window 0 pwl(0 0 3.075u 0 3.1u 1)
BTRIM delta delta_set v=v(window)*v(trim)

.option method=gear reltol=1e-3
.save v(vdd) v(clk) v(start) v(xdut.s_r) v(xdut.s_c) v(valid) v(over) v(pix) v(vrt) v(vrb)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1

* BOUNDARY PLACEMENT
* The pixel under test carries gate feedthrough that the servoed replica does
* not. The run stops after the first conversion's signal sample, reads the
* offset at 0.5 V and moves every judged input by it before going on, which
* places the boundary inputs within a fraction of an LSB.
stop when time > 1.35u
tran 1n 29.6u 0 10n uic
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
let shift = (512 - probe)*lsb
echo "probe at 0.5 V: sampled $&probe LSB, inputs moved by $&shift V"
alter vtrim dc=$&shift
delete all
resume

let s_r = v(xdut.s_r)
let s_c = v(xdut.s_c)
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(vdd) v(clk) v(start) s_r s_c v(valid) v(over) v(pix) v(vrt) v(vrb) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
