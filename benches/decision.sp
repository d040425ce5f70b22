Thoramp coarse decisions off time: late at a coarse tap, early from a vcm1 step
* The first conversion, at 0.5 V, warms the column up and measures the pixel's
* offset. The next three are placed 0.45, 0.65 and 0.85 LSB past the ideal
* level of tap 16. The chain's coarse threshold sits about 0.65 LSB early at
* ss_cold (the model's block run) and the second input of the earlier record
* sampled 0.18 LSB below its target, so the overdrive at tap 16 comes to about
* 0.4, 0.2 and 0 LSB, where the comparator is slowest and its decision may be
* registered a step late. The fifth, 0.5 V again, sees vcm1 stepped by 10 mV
* through its 100 ohm during the coarse phase, which moves the decision about
* 11 LSB early, onto tap 16; the step is gone before the fine phase.
.include ../spice/thoramp_rtl.spice
.include column_bench.spice

.param vrt_offset=0 vrt_offset_late=0
* ftrim 16, near the code that the trim bench reads at the three corners
.param ft4=1 ft3=0 ft2=0 ft1=0 ft0=0
.param sh1=0 sh0=1

* STIMULUS
VSTART start_src 0 pwl(0 0 204.75n 0 205n {vdd} 245n {vdd} 245.25n 0
+ 6.05475u 0 6.055u {vdd} 6.095u {vdd} 6.09525u 0
+ 11.90475u 0 11.905u {vdd} 11.945u {vdd} 11.94525u 0
+ 17.75475u 0 17.755u {vdd} 17.795u {vdd} 17.79525u 0
+ 23.60475u 0 23.605u {vdd} 23.645u {vdd} 23.64525u 0)
VDELTA delta_set 0 0.5

* placement of the second to fourth inputs, set from the first conversion: trim
* moves the line to the first target, and each later one is a fifth of an LSB on
VTRIM trim 0 0
VSTEP step 0 0
VWINDOW window 0 pwl(0 0 3.075u 0 3.1u 1 20.625u 1 20.65u 0)
VSTAIR stair 0 pwl(0 0 8.925u 0 8.95u 1 14.775u 1 14.8u 2)
BTRIM delta delta_set v=v(window)*(v(trim) + v(stair)*v(step))

* disturbance: 100 uA into vcm1 from cycle 21 to cycle 47 of the fifth conversion
IKICK 0 vcm1 pwl(0 0 24.675u 0 24.68u 100u 25.975u 100u 25.98u 0)

.option method=gear reltol=1e-3
.save v(vdd) v(clk) v(start) v(xdut.s_r) v(xdut.s_c) v(xdut.comp) v(valid) v(over) v(pix) v(vrt) v(vrb) v(vcm1)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1

* PLACEMENT AT TAP 16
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
let shift = (512.45 - probe)*lsb
let fifth = 0.2*lsb
echo "probe at 0.5 V: sampled $&probe LSB, second input moved by $&shift V, then $&fifth V a conversion"
alter vtrim dc=$&shift
alter vstep dc=$&fifth
delete all
resume

meas tran vcm1_rest find v(vcm1) at=24.6u
meas tran vcm1_step find v(vcm1) at=25.9u
let kick = (vcm1_step - vcm1_rest)*1e3
echo "vcm1 step = $&kick mV"
let s_r = v(xdut.s_r)
let s_c = v(xdut.s_c)
let comp = v(xdut.comp)
set wr_singlescale
set wr_vecnames
wrdata decision.dat v(vdd) v(clk) v(start) s_r s_c comp v(valid) v(over) v(pix) v(vrt) v(vrb) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
