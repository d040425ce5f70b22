* Output stage: symmetric OTA to a rail-to-rail node, then two inverters to logic
.subckt cmp_out inp inn out vbn vdd vss

* INPUT PAIR
XMT tail vbn vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ 3 units, 3 uA; x swings with twice the pair current
XM1 dp inp tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um2, offset divided by the preamp gain of about 20
XM2 dn inn tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM1

* KEEP-ALIVE
* A quarter unit holds each diode on while the pair is fully steered, so the mirror recovers quickly after a large input.
XMKP dp vbn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter unit
XMKN dn vbn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter unit

* MIRRORS
XM3 dp dp vdd vdd sg13_lv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode load, short L keeps the node light
XM4 dn dn vdd vdd sg13_lv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XM3
XM5 x dp vdd vdd sg13_lv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:2, pulls x up as inp rises
XM6 nm dn vdd vdd sg13_lv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:2 into the NMOS mirror
XM7 nm nm vss vss sg13_lv_nmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NMOS mirror diode
XM8 x nm vss vss sg13_lv_nmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XM7; x gives about 28 dB, 77 dB to the logic output

* LOGIC OUTPUT
XM9 xb x vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ weak, threshold below mid-rail, so x trips after a short rise
XM10 xb x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong, threshold below mid-rail
XM11 out xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u $ drives the register input
XM12 out xb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ drives the register input
.ends cmp_out
