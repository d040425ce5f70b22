* PreAmp2: 1.2 V NMOS pair with rppd loads, pair sized for offset
.subckt preamp2 inp inn outp outn vbn vdd vss

* TAIL
XMT tail vbn vss vss sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u $ 16 units, 18 uA at its drain voltage, for tau2 near 1 ns

* INPUT PAIR
XM1 outn inp tail vss sg13_lv_nmos w=12u l=0.8u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u $ 9.6 um2 for 1.8 mV pair sigma; W/L 15 halves its gate current, wider adds Miller load on C_D
XM2 outp inn tail vss sg13_lv_nmos w=12u l=0.8u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u $ matched to XM1

* LOADS
XR1 vdd outn vss rppd w=0.5u l=76.9u $ 40 kOhm, gain 5.4, drops 0.36 V
XR2 vdd outp vss rppd w=0.5u l=76.9u $ matched to XR1
.ends preamp2
