Thoramp whole-column conversion, dark then mid-scale then dark
* The first conversion warms the column up; the mid-scale one and the dark
* one after it are judged, so each follows a conversion of another input.
.include ../spice/thoramp_rtl.spice
.include column_bench.spice

.param vrt_offset=0 vrt_offset_late=0
* ftrim 16, near the code that the trim bench reads at the three corners
.param ft4=1 ft3=0 ft2=0 ft1=0 ft0=0
.param sh1=0 sh0=1

* STIMULUS
VSTART start_src 0 pwl(0 0 204.75n 0 205n {vdd} 245n {vdd} 245.25n 0
+ 6.05475u 0 6.055u {vdd} 6.095u {vdd} 6.09525u 0
+ 11.90475u 0 11.905u {vdd} 11.945u {vdd} 11.94525u 0)
VDELTA delta 0 pwl(0 0 3.075u 0 3.1u 0.5 8.925u 0.5 8.95u 0)

.option method=gear reltol=1e-3
.save v(vdd) v(clk) v(start) v(xdut.s_r) v(xdut.s_c) v(valid) v(over) v(pix) v(vrt) v(vrb)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
tran 1n 17.9u 0 10n uic
let s_r = v(xdut.s_r)
let s_c = v(xdut.s_c)
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(vdd) v(clk) v(start) s_r s_c v(valid) v(over) v(pix) v(vrt) v(vrb) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
