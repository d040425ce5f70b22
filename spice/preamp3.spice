* PreAmp3: 1.2 V NMOS pair with rppd loads, small pair
.subckt preamp3 inp inn outp outn vbn vdd vss

* TAIL
XMT tail vbn vss vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u $ 8 units, 9 uA at its drain voltage, for tau3 near 1.2 ns

* INPUT PAIR
XM1 outn inp tail vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 um2 keeps PreAmp2 light, gm/ID 19; offset divided by PreAmp2 gain
XM2 outp inn tail vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XM1

* LOADS
XR1 vdd outn vss rppd w=0.5u l=153.8u $ 80 kOhm, gain 4.9, drops 0.37 V
XR2 vdd outp vss rppd w=0.5u l=153.8u $ matched to XR1
.ends preamp3
