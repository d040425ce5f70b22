.subckt ramp_buffer inp inn out ibias vdda vss

* BIAS
* ibias draws 5 uA out of the diode; the generator puts two diodes on one 10 uA input
XMPB ibias ibias vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 tail ibias vdda vdda sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 20 uA

* INPUT PAIR
* PMOS in its own well, so the inputs reach 1.6 V on a 3.0 V supply
XMP1 d1 inn tail tail sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XMP2 x inp tail tail sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XMN3 d1 d1 vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XMN4 x d1 vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u

* OUTPUT STAGE
XMN6 out x vss vss sg13_hv_nmos w=108u l=0.45u ng=12 as=23.2p ad=20.5p ps=131u pd=113u $ 9 x XMN4, gm 1.37 mS at ff_hot
XMP7 out ibias vdda vdda sg13_hv_pmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u $ 87 uA

* COMPENSATION
* 7 kohm puts the zero near the output pole for 3 to 4 pF of line
XRZ x z vss rppd w=0.5u l=13.5u
XCC z out cap_cmim w=16.33u l=16.33u $ 0.4 pF
XCPZ z vss cparasitic c=10f
XCPX x vss cparasitic c=5f
.ends ramp_buffer
