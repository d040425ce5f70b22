* Column front end and comparator chain
.include preamp1.spice
.include preamp2.spice
.include preamp3.spice
.include cmp_out.spice
.include column_bias.spice
.include level_shift.spice

* The bench sinks 1 uA from ibias, which flows out of a PMOS diode on vdda.
.subckt column_core pix vrc vrf vcm1 vcm2 ibias s_s s_r s_c s_h s_a s_bw comp vdda vdd vss

* BIAS
XBIAS ibias vbn vdda vss column_bias

* SWITCH DRIVERS
XLSS s_s ss_hv ss_hvb vdd vdda vss level_shift
XLSR s_r sr_hv sr_hvb vdd vdda vss level_shift
XLSC s_c sc_hv sc_hvb vdd vdda vss level_shift
XLSH s_h sh_hv sh_hvb vdd vdda vss level_shift
XLSA s_a sa_hv sa_hvb vdd vdda vss level_shift
XLSB s_bw bw_hv bw_hvb vdd vdda vss level_shift

* SAMPLING SWITCHES
XSSN pix ss_hv p2 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pixel line settles in 100 ns
XSSP pix ss_hvb p2 vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the 1.5 V end
* S_C is a lone NMOS with a dummy on P2: a transmission gate and half-size dummies
* left a 7 mV step on the held level, this pair leaves a few mV with a bow of under 1 LSB over the taps.
XSCN vrc sc_hv p2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4u: near 1 V of drive at tap 1 at ss_cold with vrt 50 mV high, 1.1 ns off that delay
XSCND p2 sc_hvb p2 vss sg13_hv_nmos w=11.4u l=0.45u ng=2 as=3.88p ad=1.94p ps=24.2u pd=12.1u $ 2.85 times XSCN in two fingers; it turns on before XSCN is off, and its excess holds P2 about 3 mV above the tap to make up for the fine return's late registration, so the dark end reads 0 to 2 LSB high
XSHN vrf sh_hv p3 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fine ramp moves 1 LSB a cycle
XSHP vrf sh_hvb p3 vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the 1.5 V end
XSR p1 sr_hv vcm1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 V of gate drive at vcm1, injection cancels in CDS

* SAMPLING AND HOLDING CAPACITORS
XCS p1 p2 cap_cmim w=17.25u l=17.25u $ 0.45 pF for kT/C, top plate on the floating P1
XCH p2 p3 cap_cmim w=18.2u l=18.2u $ 0.5 pF, bottom plate on P3

* PREAMP1 AND OUTPUT OFFSET STORAGE
XPA1 p1 vcm1 o1p o1n ibias vdda vss preamp1
XCDP i2p o1n cap_cmim w=9.3u l=49.82u $ 0.7 pF a side for its kT/C; 1.4 times is the most the auto-zero's starved-diode time constant allows; narrowed so the bottom plates lie 1.8 um apart
XCDN i2n o1p cap_cmim w=9.3u l=49.82u $ matched to XCDP
* A fully steered PreAmp1 starves one diode load, whose output falls about
* 0.35 V and takes PreAmp2's floating input with it. XCL1 is off near balance
* and feeds the starved side once it has fallen about 0.1 V at ff_hot; with its
* gate on vcm1 it is weaker at the slow corners, where the droop is small.
XCL1 o1p vcm1 o1n vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ alone, without a change to PreAmp2: the droop bench's input gain falls 5 % at ff_hot (0.825 to 0.786) and under 1 % at tt
XSAP i2p sa_hv vcm2 vss sg13_hv_nmos w=0.3u l=0.8u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ shortened with the larger C_D, so the auto-zero keeps 33 ns with vrt 0.1 V off the reset level (19 ns at balance) and S_A carries less charge; hv NMOS because the kit's lv PMOS switch reads excess noise
XSAN i2n sa_hv vcm2 vss sg13_hv_nmos w=0.3u l=0.8u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ matched to XSAP

* PREAMP2 AND BANDWIDTH LIMIT
* S_BW loads both PreAmp2 and PreAmp3 during the fine phase. Two poles near
* 5 MHz give about 4 MHz of noise bandwidth and also filter PreAmp3's noise.
* While S_BW is open the capacitors sit at vcm2, so nothing is carried over.
XPA2 i2p i2n o2p o2n vbn vdd vss preamp2
XBWP o2p bw_hv bwp vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 kOhm, well below the 40 kOhm load
XBWN o2n bw_hv bwn vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XBWP
XRBP bwp bw_hvb vcm2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ holds the cap at vcm2 while S_BW is open
XRBN bwn bw_hvb vcm2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ matched to XRBP
XCBP vss bwp vss vss sg13_lv_nmos w=12u l=5u ng=2 as=2.04p ad=1.14p ps=16.7u pd=6.76u $ 0.74 pF in inversion, pole near 5 MHz with the 40 kOhm load
XCBN vss bwn vss vss sg13_lv_nmos w=12u l=5u ng=2 as=2.04p ad=1.14p ps=16.7u pd=6.76u $ matched to XCBP

* PREAMP3 AND OUTPUT STAGE
XPA3 o2p o2n o3p o3n vbn vdd vss preamp3
XBW3P o3p bw_hv bw3p vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 kOhm, well below the 80 kOhm load
XBW3N o3n bw_hv bw3n vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XBW3P
XRB3P bw3p bw_hvb vcm2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ holds the cap at vcm2 while S_BW is open
XRB3N bw3n bw_hvb vcm2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ matched to XRB3P
XCB3P vss bw3p vss vss sg13_lv_nmos w=6u l=5u ng=2 as=1.02p ad=0.57p ps=8.68u pd=3.76u $ 0.37 pF, second pole near 5 MHz with the 80 kOhm load
XCB3N vss bw3n vss vss sg13_lv_nmos w=6u l=5u ng=2 as=1.02p ad=0.57p ps=8.68u pd=3.76u $ matched to XCB3P
XOUT o3p o3n comp vbn vdd vss cmp_out
.ends column_core

