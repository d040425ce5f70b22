* Whole-column test fixture: converter, bench pixel, references, clocks
* the converter, thoramp.spice or thoramp_rtl.spice, is included by the deck
.include pixel.spice

* SUPPLIES
* The whole converter has no operating point that ngspice finds, so the decks start
* from zero (uic), and every supply, reference and static input ramps up in 100 ns.
VDDA vdda 0 pwl(0 0 100n {vdda})
VDD vdd 0 pwl(0 0 100n {vdd})
VDDR vdda_ramp 0 pwl(0 0 100n {vdda})
VDDS vdd_seq 0 pwl(0 0 100n {vdd})
VDDP vdda_pix 0 pwl(0 0 100n {vdda})

* CLOCK AND CONTROLS
* clk rises at 25 ns + n 50 ns; start pulses straddle one rising edge
VCLK clk_src 0 pulse(0 {vdd} 24.75n 0.5n 0.5n 24.5n 50n)
RCLK clk_src clk 50
VRSTN rstn_src 0 pwl(0 0 150n 0 150.5n {vdd})
RRSTN rstn_src rst_n 50
RSTART start_src start 50
VFT4 ft4 0 pwl(0 0 100n {ft4*vdd})
VFT3 ft3 0 pwl(0 0 100n {ft3*vdd})
VFT2 ft2 0 pwl(0 0 100n {ft2*vdd})
VFT1 ft1 0 pwl(0 0 100n {ft1*vdd})
VFT0 ft0 0 pwl(0 0 100n {ft0*vdd})
VSH1 sh_delay1 0 pwl(0 0 100n {sh1*vdd})
VSH0 sh_delay0 0 pwl(0 0 100n {sh0*vdd})

* REFERENCES
VCM1 vcm1_src 0 pwl(0 0 100n 1.3)
RCM1 vcm1_src vcm1 100
VCM2 vcm2_src 0 pwl(0 0 100n 0.8)
RCM2 vcm2_src vcm2 100
IBIAS ibias 0 pwl(0 0 100n 1u)
RIBIAS ibias 0 100meg
IRAMP iramp 0 pwl(0 0 100n 10u)
RIRAMP iramp 0 100meg

* ladder ends follow the replica pixel held in reset
ERT vrt_src 0 line_rst 0 1
VRTO vrt_off vrt_src pwl(0 {vrt_offset} 11.9u {vrt_offset} 11.925u {vrt_offset_late})
RRT vrt_off vrt 20
ERB vrb_src 0 vrt 0 1
VRBO vrb_src vrb_off pwl(0 0 100n 1.0)
RRB vrb_off vrb 20

* rated ramp load: 3 pF of MIM on each line besides the column
XCRC vrc 0 cap_cmim w=44.72u l=44.72u
XCRF vrf 0 cap_cmim w=44.72u l=44.72u

* CONVERTER
XDUT clk rst_n start ft4 ft3 ft2 ft1 ft0 sh_delay1 sh_delay0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid over busy
+ px_rs px_rst px_tx pix vrt vrb vcm1 vcm2 ibias iramp vrc vrf
+ vdda vdd vdda_ramp vdd_seq 0 thoramp
CCODE code9 0 5f
CVALID valid 0 5f
COVER over 0 5f

* PIXEL
* row drivers to 3.3 V; reset and transfer gates are active low
XLRS px_rs pix_rs pix_rs_b vdd vdda_pix 0 level_shift
XLRST px_rst pix_rst pix_rst_b vdd vdda_pix 0 level_shift
XLTX px_tx pix_tx pix_tx_b vdd vdda_pix 0 level_shift
IPIX vdda_pix ipix pwl(0 0 100n 20u)
XPIX pix pix_rs pix_rst_b pix_tx_b pd_pix vrst_dut vdda_pix ipix 0 pixel
* The pixel under test draws its reset and photodiode levels through buffers,
* so that its reset and transfer charge does not kick the servo nodes that the
* replicas share.
EPD pd_pix 0 pd 0 1
EVRST vrst_dut 0 vrst_pix 0 1

* replica pixels: one held in reset sets vrt, one in transfer places the signal
* reset drain servo: vrst_pix moves until the replica in reset sits at 1.5 V
VBLACK black 0 pwl(0 0 100n 1.5)
GBLACK 0 vrst_pix black line_rst 50u
CBLACK vrst_pix 0 1p
RBLACK vrst_pix 0 1g
VON pix_on 0 pwl(0 0 100n {vdda})
IPIXR vdda_pix ipix_rst pwl(0 0 100n 20u)
XREPR line_rst pix_on 0 vdda_pix vrst_pix vrst_pix vdda_pix ipix_rst 0 pixel
IPIXS vdda_pix ipix_sig pwl(0 0 100n 20u)
XREPS line_sig pix_on vdda_pix 0 pd vrst_pix vdda_pix ipix_sig 0 pixel
* servo integrator: pd moves until line_sig = line_rst - delta
GSERVO 0 pd servo_ref line_sig 20u
ESERVO servo_ref 0 line_rst delta 1
CSERVO pd 0 1p
RSERVO pd 0 1g
