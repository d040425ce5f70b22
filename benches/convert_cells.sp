Thoramp whole-column conversion with the column logic as kit cells, mid-scale
* One conversion after 0.5 us of settling from power-up, with the column part
* of the sequencer as the kit's transistor-level cells on the column supplies.
.include ../spice/thoramp.spice
.include column_bench.spice

.param vrt_offset=0 vrt_offset_late=0
* ftrim 16, near the code that the trim bench reads at the three corners
.param ft4=1 ft3=0 ft2=0 ft1=0 ft0=0
.param sh1=0 sh0=1

* STIMULUS
VSTART start_src 0 pwl(0 0 504.75n 0 505n {vdd} 545n {vdd} 545.25n 0)
VDELTA delta 0 0.5

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.save v(vdd) v(clk) v(start) v(xdut.s_r) v(xdut.xcol.s_c) v(valid) v(over) v(pix) v(vrt) v(vrb)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
tran 1n 6.5u 0 10n uic
let s_r = v(xdut.s_r)
let s_c = v(xdut.xcol.s_c)
set wr_singlescale
set wr_vecnames
wrdata convert_cells.dat v(vdd) v(clk) v(start) s_r s_c v(valid) v(over) v(pix) v(vrt) v(vrb) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
