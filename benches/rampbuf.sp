Thoramp ramp buffer settling and loop stability
.include ../spice/ramp_gen.spice

.param cline=44.72u top=0
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
VDDA vdda_ramp 0 {vdda}
VDDP vdda_pm 0 {vdda}
VDDS vdd_seq 0 {vdd}
VRT vrt_src 0 1.5
VRB vrb_src 0 0.5
RRT vrt_src vrt 10
RRB vrb_src vrb 10
IRAMP iramp 0 10u
RRAMP iramp 0 100meg

* COARSE CODE
* Mid-scale (top = 0): taps 14, 15, 16 and 17 from clock edges at 0, 100, 150
* and 300 ns; 15 to 16 switches bit 4 at the tree root, 16 to 17 bit 0 at the
* leaves. Top (top = 1): taps 0, 1 and 2 from edges at 0, 150 and 300 ns, near
* vrt where the NMOS tree has least gate drive. Bits leave the sequencer 0.5 ns
* after the edge, with 0.3 ns edges.
VCG4 cg4_src 0 pwl(0 0 150.5n 0 150.8n {vdd*(1-top)})
VCG3 cg3_src 0 {vdd*(1-top)}
VCG1 cg1_src 0 pwl(0 0 300.5n 0 300.8n {vdd*top})
VCG0 cg0_mid 0 pwl(0 {vdd*(1-top)} 100.5n {vdd*(1-top)} 100.8n 0 300.5n 0 300.8n {vdd*(1-top)})
VCG0T cg0_src cg0_mid pwl(0 0 150.5n 0 150.8n {vdd*top})
RCG5 0 cg5 1k
RCG4 cg4_src cg4 1k
RCG3 cg3_src cg3 1k
RCG2 0 cg2 1k
RCG1 cg1_src cg1 1k
RCG0 cg0_src cg0 1k

* FINE CODE AT THE REST TAP 48
VFG fg_src 0 {vdd}
RFG5 fg_src fg5 1k
RFG4 0 fg4 1k
RFG3 fg_src fg3 1k
RFG2 0 fg2 1k
RFG1 0 fg1 1k
RFG0 0 fg0 1k

* FTRIM
VFT ft_src 0 0
RFT4 ft_src ft4 1k
RFT3 ft_src ft3 1k
RFT2 ft_src ft2 1k
RFT1 ft_src ft1 1k
RFT0 ft_src ft0 1k

XRG vrt vrb cg5 cg4 cg3 cg2 cg1 cg0 fg5 fg4 fg3 fg2 fg1 fg0 ft4 ft3 ft2 ft1 ft0
+ vrc vrf iramp vdd_seq vdda_ramp 0 ramp_gen

* LINE LOADS
* cline of MIM on each line, and the column's switch onto C_S and C_H
XCLC vrc 0 cap_cmim w=cline l=cline
XCWC vrc 0 cparasitic c=50f
XSCN vrc vdda_ramp colc 0 sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XSCP vrc 0 colc vdda_ramp sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XCCC colc 0 cap_cmim w=18.26u l=18.26u
XCLF vrf 0 cap_cmim w=cline l=cline
XCWF vrf 0 cparasitic c=50f
XSHN vrf vdda_ramp colf 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSHP vrf 0 colf vdda_ramp sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCCF colf 0 cap_cmim w=18.26u l=18.26u

* LOOP GAIN
* Copies of the buffer with their loops opened by a series source between
* output and inverting input (Middlebrook voltage injection: the gate is a far
* higher impedance than the output). T = -v(out)/v(fb). Each input comes
* through its line's tree and string as seen from the tree output: 4 kohm
* coarse; fine, 10 kohm of string to its 5.4 pF bypass, then 8.6 kohm of tree.
* The copies run from their own supply, so vdda_ramp carries the generator alone.
IPM pm_bias 0 10u
RPM pm_bias 0 100meg
VPM pm_src 0 1.0 $ mid-range
XRPC pm_src pc_in 0 rppd w=0.5u l=7.6u
XCPC pc_in 0 cparasitic c=30f
XPC pc_in pc_fb pc_out pm_bias vdda_pm 0 ramp_buffer
VIC pc_fb pc_out dc 0 ac 1
XRPS pm_src pf_string 0 rppd w=0.5u l=19.4u
XCPS pf_string 0 cap_cmim w=60u l=60u
XRPF pf_string pf_in 0 rppd w=0.5u l=16.7u
XCPF pf_in 0 cparasitic c=30f
XPF pf_in pf_fb pf_out pm_bias vdda_pm 0 fine_buffer
VIF pf_fb pf_out dc 0 ac 1
XLPC pc_out 0 cap_cmim w=cline l=cline
XWPC pc_out 0 cparasitic c=50f
XSPN pc_out vdda_ramp pc_col 0 sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XSPP pc_out 0 pc_col vdda_ramp sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XCPCC pc_col 0 cap_cmim w=18.26u l=18.26u
XLPF pf_out 0 cap_cmim w=cline l=cline
XWPF pf_out 0 cparasitic c=50f
XSFN pf_out vdda_ramp pf_col 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSFP pf_out 0 pf_col vdda_ramp sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCPFC pf_col 0 cap_cmim w=18.26u l=18.26u

.save v(vrc) v(vrf) v(vrt) v(vrb) v(vdd_seq) v(vdda_ramp) v(xrg.xlad.ft0) v(xrg.xlad.ft63) i(vdda) i(vrt)
.save v(pc_out) v(pc_fb) v(pf_out) v(pf_fb)

.control
set num_threads=1

* FINE STEP AT BOTH TRIM ENDS
op
let lsb_v = (v(vrt) - v(vrb)) / 1024
let fine_step_lsb_trim0 = (v(xrg.xlad.ft0) - v(xrg.xlad.ft63)) / 63 / lsb_v
let vdd_v = v(vdd_seq)
alter vft dc = $&vdd_v
print fine_step_lsb_trim0
op
let lsb_v = (v(vrt) - v(vrb)) / 1024
let fine_step_lsb_trim31 = (v(xrg.xlad.ft0) - v(xrg.xlad.ft63)) / 63 / lsb_v
print fine_step_lsb_trim31
alter vft dc = 0

* PHASE MARGIN AND COARSE STEPS AT 3.0 AND 3.6 PF OF LINE
* Step error 25 ns after the clock edge against the tap's value after a long
* hold, the worst of the root, leaf and top steps; coarse_line_ns runs from the
* middle of the code edge to the line within 2 LSB of its new tap, the judged
* step's crossing in cmp_delay.
setplot const
let coarse_pm_deg = 180
let fine_pm_deg = 180
let coarse_step_err_lsb = 0
let coarse_step_err_3p6_lsb = 0
let coarse_line_ns = 0
foreach side 44.72u 48.99u
  alterparam cline=$side
  alterparam top=0
  reset
  ac dec 50 10k 1g
  let t_coarse = -v(pc_out) / v(pc_fb)
  let t_fine = -v(pf_out) / v(pf_fb)
  let ph_coarse = 180 + 180 / pi * cph(t_coarse)
  let ph_fine = 180 + 180 / pi * cph(t_fine)
  meas ac m_fu_coarse when vdb(t_coarse)=0 fall=1
  meas ac m_fu_fine when vdb(t_fine)=0 fall=1
  meas ac m_pm_coarse find ph_coarse at=m_fu_coarse
  meas ac m_pm_fine find ph_fine at=m_fu_fine
  let case_ugb = m_fu_coarse / 1e6
  let case_fine_ugb = m_fu_fine / 1e6
  echo "case $side: coarse loop $&case_ugb MHz, $&m_pm_coarse deg; fine loop $&case_fine_ugb MHz, $&m_pm_fine deg"
  set pm_coarse_value = "$&m_pm_coarse"
  set pm_fine_value = "$&m_pm_fine"
  set ugb_value = "$&case_ugb"
  setplot const
  if $pm_coarse_value < coarse_pm_deg
    let coarse_pm_deg = $pm_coarse_value
  end
  if $pm_fine_value < fine_pm_deg
    let fine_pm_deg = $pm_fine_value
  end
  if $side = 44.72u
    let coarse_ugb_mhz = $ugb_value
  end
  let case_err = 0
  foreach position 0 1
    alterparam top=$position
    reset
    tran 0.1n 450n
    meas tran m_final16 find v(vrc) at=295n
    meas tran m_final17 find v(vrc) at=445n
    meas tran m_mid16 find v(vrc) at=175n
    meas tran m_mid17 find v(vrc) at=325n
    let lsb_t = (v(vrt)[0] - v(vrb)[0]) / 1024
    let level16 = m_final16 + 2 * lsb_t
    let level17 = m_final17 + 2 * lsb_t
    meas tran m_cross16 when v(vrc)=$&level16 fall=1 td=150n
    meas tran m_cross17 when v(vrc)=$&level17 fall=1 td=300n
    let err_first = abs(m_mid16 - m_final16) / lsb_t
    let err_second = abs(m_mid17 - m_final17) / lsb_t
    let line_first = (m_cross16 - 150.65n) * 1e9
    let line_second = (m_cross17 - 300.65n) * 1e9
    let step_first = (m_final16 - m_final17) / lsb_t
    meas tran m_idda avg i(vdda) from=0 to=450n
    meas tran m_irt avg i(vrt) from=0 to=450n
    let m_supply = -m_idda * v(vdda_ramp)[0] * 1e6
    let m_ladder = -m_irt * (v(vrt)[0] - v(vrb)[0]) * 1e6
    echo "case $side top=$position: errors $&err_first and $&err_second LSB, line $&line_first and $&line_second ns, second step $&step_first LSB"
    set e1 = "$&err_first"
    set e2 = "$&err_second"
    set l1 = "$&line_first"
    set l2 = "$&line_second"
    set s1 = "$&step_first"
    set supply_value = "$&m_supply"
    set ladder_value = "$&m_ladder"
    setplot const
    if $e1 > case_err
      let case_err = $e1
    end
    if $e2 > case_err
      let case_err = $e2
    end
    if $l1 > coarse_line_ns
      let coarse_line_ns = $l1
    end
    if $l2 > coarse_line_ns
      let coarse_line_ns = $l2
    end
    if $position = 0
      if $side = 44.72u
        let coarse_step_lsb = $s1
      end
    end
    if $position = 0
      if $side = 44.72u
        let ramp_supply_uw = $supply_value
        let ladder_uw = $ladder_value
      end
    end
  end
  if $side = 44.72u
    let coarse_step_err_lsb = case_err
  else
    let coarse_step_err_3p6_lsb = case_err
  end
end
setplot const
print coarse_pm_deg fine_pm_deg coarse_ugb_mhz
print coarse_step_err_lsb coarse_step_err_3p6_lsb coarse_step_lsb coarse_line_ns
print ramp_supply_uw ladder_uw
.endc
.end
