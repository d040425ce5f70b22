Thoramp DC accuracy: 95 %, 5 % and one code either side of a coarse boundary
* Inputs are set in volts below the pixel reset level on a 1.0 V full scale.
* A warm-up conversion at 30 % precedes them, so every judged conversion
* follows one of another input.
.include ../spice/thoramp_rtl.spice
.include column_bench.spice

.param vrt_offset=0 vrt_offset_late=0
.param ft4=1 ft3=1 ft2=1 ft1=1 ft0=1
.param sh1=0 sh0=1

* STIMULUS
* 0.3 V, then 0.95 V, 0.05 V, 513 LSB and 511 LSB
VSTART start_src 0 pwl(0 0 204.75n 0 205n {vdd} 245n {vdd} 245.25n 0
+ 6.05475u 0 6.055u {vdd} 6.095u {vdd} 6.09525u 0
+ 11.90475u 0 11.905u {vdd} 11.945u {vdd} 11.94525u 0
+ 17.75475u 0 17.755u {vdd} 17.795u {vdd} 17.79525u 0
+ 23.60475u 0 23.605u {vdd} 23.645u {vdd} 23.64525u 0)
VDELTA delta 0 pwl(0 0.3 3.075u 0.3 3.1u 0.95 8.925u 0.95 8.95u 0.05
+ 14.775u 0.05 14.8u 0.500977 20.625u 0.500977 20.65u 0.499023)

.option method=gear reltol=1e-3
.save v(vdd) v(clk) v(start) v(xdut.s_r) v(valid) v(over) v(pix) v(vrt) v(vrb)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
tran 1n 29.6u 0 10n uic
let s_r = v(xdut.s_r)
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(vdd) v(clk) v(start) s_r v(valid) v(over) v(pix) v(vrt) v(vrb) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
