* PreAmp2: 1.2 V NMOS pair with rppd loads, pair sized for offset
.subckt preamp2 inp inn outp outn vbn vdd vss

* TAIL
XMT tail vbn vss vss sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u $ 16 units, 18 uA at its drain voltage, for tau2 near 1 ns

* INPUT PAIR
XM1 outn inp tail vss sg13_lv_nmos w=8u l=1.2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 9.6 um2 for 1.8 mV pair sigma, gm/ID 16.5
XM2 outp inn tail vss sg13_lv_nmos w=8u l=1.2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ matched to XM1

* LOADS
XR1 vdd outn vss rppd w=0.5u l=76.9u $ 40 kOhm, gain 4.7, drops 0.36 V
XR2 vdd outp vss rppd w=0.5u l=76.9u $ matched to XR1
.ends preamp2
