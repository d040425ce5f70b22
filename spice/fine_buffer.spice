.subckt fine_buffer inp inn out ibias vdda vss

* BIAS
* ibias draws 5 uA out of the diode, as in ramp_buffer
XMPB ibias ibias vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 tail ibias vdda vdda sg13_hv_pmos w=64u l=1u ng=16 as=12.24p ad=10.88p ps=80.08u pd=69.44u $ 160 uA

* INPUT PAIR
* The fine line's noise is frozen on P2 with the coarse decision, over the
* line's whole bandwidth, so the stage is sized for (1 + gm3/gm1) / Cc: a wide
* pair near weak inversion, a long mirror in strong inversion (gm3/gm1 about
* 0.25) and a large Cc for the same 18 MHz loop; twice the current and Cc of the
* first cut took the frozen term from 68 to 61 uV at 85 C.
XMP1 d1 inn tail tail sg13_hv_pmos w=256u l=0.45u ng=16 as=48.96p ad=43.52p ps=294.1u pd=261.4u
XMP2 x inp tail tail sg13_hv_pmos w=256u l=0.45u ng=16 as=48.96p ad=43.52p ps=294.1u pd=261.4u
XMN3 d1 d1 vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMN4 x d1 vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u

* OUTPUT STAGE
* The fine line moves 1 LSB a cycle and jumps 15 taps into the fine phase, which
* must settle within a cycle, so the loop stays near 18 MHz.
XMN6 out x vss vss sg13_hv_nmos w=80u l=0.45u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
XMP7 out ibias vdda vdda sg13_hv_pmos w=24u l=1u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u $ 60 uA

* COMPENSATION
XRZ x z vss rppd w=0.5u l=3u
XCC z out cap_cmim w=83.4u l=83.4u $ 10.4 pF
XCPZ z vss cparasitic c=10f
XCPX x vss cparasitic c=5f
.ends fine_buffer
