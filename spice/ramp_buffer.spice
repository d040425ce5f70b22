.subckt ramp_buffer inp inn out ibias vdda vss

* BIAS
* ibias draws 5 uA out of the diode; the generator puts two diodes on one 10 uA input
XMPB ibias ibias vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 tail ibias vdda vdda sg13_hv_pmos w=96u l=1u ng=24 as=17.68p ad=16.32p ps=112.8u pd=104.2u $ 240 uA

* INPUT PAIR
* PMOS in its own well, so the inputs reach 1.6 V on a 3.0 V supply. The held
* line noise on P2 goes as (1 + gm3/gm1) / Cc, so the pair and Cc are twice the
* size the loop bandwidth alone needs, at the same current density. A wider pair
* at this current puts its input and drain poles inside the loop.
XMP1 d1 inn tail tail sg13_hv_pmos w=128u l=0.45u ng=16 as=24.48p ad=21.76p ps=150.1u pd=133.4u
XMP2 x inp tail tail sg13_hv_pmos w=128u l=0.45u ng=16 as=24.48p ad=21.76p ps=150.1u pd=133.4u
* 32u: a lower diode Vgs keeps the pair off triode with the line at vrb (16u left 0.19 V
* across it, tap INL 4 LSB at ff_hot; 32u 0.9, 64u 0.4 but 1.3 uV more noise); a long mirror gave 0.8 % gain error.
XMN3 d1 d1 vss vss sg13_hv_nmos w=32u l=1u ng=4 as=8.16p ad=6.8p ps=52.08u pd=43.4u
XMN4 x d1 vss vss sg13_hv_nmos w=32u l=1u ng=4 as=8.16p ad=6.8p ps=52.08u pd=43.4u

* OUTPUT STAGE
XMN6 out x vss vss sg13_hv_nmos w=100u l=0.45u ng=10 as=20.4p ad=17p ps=124.1u pd=103.4u
XMP7 out ibias vdda vdda sg13_hv_pmos w=40u l=1u ng=10 as=8.16p ad=6.8p ps=52.08u pd=43.4u $ 100 uA

* COMPENSATION
* 2.4 pF for about 85 MHz of loop bandwidth. Rz (1.9 kohm) keeps the zero just
* above the output pole at 3.6 pF of line: a larger Rz pulls the zero below the
* pole and leaves a slow doublet in every coarse step.
XRZ x z vss rppd w=0.5u l=3.5u
XCC z out cap_cmim w=40u l=40u
XCPZ z vss cparasitic c=10f
XCPX x vss cparasitic c=5f
.ends ramp_buffer
