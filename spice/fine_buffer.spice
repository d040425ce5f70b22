.subckt fine_buffer inp inn out ibias vdda vss

* BIAS
* ibias draws 5 uA out of the diode, as in ramp_buffer
XMPB ibias ibias vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 tail ibias vdda vdda sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ 20 uA

* INPUT PAIR
* The fine line's noise reaches the decision through C_H in the fine phase, inside
* the chain's 4 MHz band, so the pair is long for its flicker noise.
XMP1 d1 inn tail tail sg13_hv_pmos w=48u l=0.9u ng=8 as=10.2p ad=8.16p ps=63.4u pd=50.72u
XMP2 x inp tail tail sg13_hv_pmos w=48u l=0.9u ng=8 as=10.2p ad=8.16p ps=63.4u pd=50.72u
XMN3 d1 d1 vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XMN4 x d1 vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* OUTPUT STAGE
* The fine line moves 1 LSB a cycle, so about 16 MHz of loop bandwidth will do.
XMN6 out x vss vss sg13_hv_nmos w=60u l=0.45u ng=5 as=12.24p ad=12.24p ps=74.04u pd=74.04u
XMP7 out ibias vdda vdda sg13_hv_pmos w=20u l=1u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ 50 uA

* COMPENSATION
XRZ x z vss rppd w=0.5u l=8u
XCC z out cap_cmim w=28u l=28u $ 1.2 pF
XCPZ z vss cparasitic c=10f
XCPX x vss cparasitic c=5f
.ends fine_buffer
