.subckt ramp_buffer inp inn out ibias vdda vss

* BIAS
* ibias draws 5 uA out of the diode; the generator puts two diodes on one 10 uA input
XMPB ibias ibias vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 tail ibias vdda vdda sg13_hv_pmos w=48u l=1u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u $ 120 uA

* INPUT PAIR
* PMOS in its own well, so the inputs reach 1.6 V on a 3.0 V supply. The held line
* noise on P2 sets this stage: the pair runs near weak inversion for gm, and Cc is
* large for the loop bandwidth that gm gives.
XMP1 d1 inn tail tail sg13_hv_pmos w=64u l=0.45u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
XMP2 x inp tail tail sg13_hv_pmos w=64u l=0.45u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
* The mirror's current density is close to XMN6's: a longer, lower-gm mirror pushed
* XMN4 to the edge of triode and the line gain error to 0.8 %.
XMN3 d1 d1 vss vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XMN4 x d1 vss vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* OUTPUT STAGE
XMN6 out x vss vss sg13_hv_nmos w=100u l=0.45u ng=10 as=20.4p ad=17p ps=124.1u pd=103.4u
XMP7 out ibias vdda vdda sg13_hv_pmos w=40u l=1u ng=10 as=8.16p ad=6.8p ps=52.08u pd=43.4u $ 100 uA

* COMPENSATION
* 1.2 pF for about 90 MHz of loop bandwidth, and 3.5 kohm puts the zero near the
* output pole at 3.6 pF of line
XRZ x z vss rppd w=0.5u l=6.5u
XCC z out cap_cmim w=28u l=28u
XCPZ z vss cparasitic c=10f
XCPX x vss cparasitic c=5f
.ends ramp_buffer
