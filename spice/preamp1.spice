* PreAmp1: 3.3 V PMOS-input pair with diode loads, differential gain near 1
.subckt preamp1 inp inn outp outn vbp vdda vss

* TAIL
XMT tail vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 8 units of the bias diode, 8 uA

* INPUT PAIR
XM1 outn inp tail tail sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u $ gm/ID 19 at 3.8 uA, 70 uS; its offset is stored on C_D
XM2 outp inn tail tail sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u $ matched to XM1

* DIODE LOADS
XM3 outn outn vss vss sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ gm/ID 18, gain 1.0, tau1 2 ns into C_D and PreAmp2
XM4 outp outp vss vss sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ matched to XM3
.ends preamp1
