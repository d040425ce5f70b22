* Bench 4T pixel on its column line, with the line's own bias and load
.subckt pixel col rs rst_b tx_b pd vrst_pix vdda_pix ipix vss

* floating diffusion
XCFD fd vss cparasitic c=100f

* Reset and transfer gates are PMOS, active low, so that a 3.3 V drive gives
* a hard reset at 2.6 V where an NMOS with body effect would not turn on.
* Their well sits on the reset drain: on vdda the transfer gate's body effect
* stopped the transfer with fd near 1.4 V, and the line could not pass 0.48 V.
XMRST fd rst_b vrst_pix vrst_pix sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets 100 fF in 2 ns
XMTX fd tx_b pdx vrst_pix sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ channel charge 0.4 % of the signal, full transfer in 100 ns
* photodiode stands in as a level behind 20 kohm; the transfer pulls fd to it
RPD pd pdx 20k
XCPD pdx vss cparasitic c=5f

* source follower and row select
XMSF vdda_pix fd sf vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ reset level 1.5 V from 2.4 to 2.7 V on fd
XMRS sf rs line vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.5 V of gate drive at the reset level at ss_cold

* column line: 2 mm of metal, 1 pF, 1 kohm
XCL1 line vss cparasitic c=0.5p
RL line col 1k
XCL2 col vss cparasitic c=0.5p

* line bias, mirrored 1:1 from ipix (20 uA in the benches, so a 0.5 V step settles in 100 ns)
XMB0 ipix ipix vss vss sg13_hv_nmos w=24u l=2u as=8.16p ad=8.16p ps=48.7u pd=48.7u $ saturated down to 0.3 V at 20 uA
XMB1 line ipix vss vss sg13_hv_nmos w=24u l=2u as=8.16p ad=8.16p ps=48.7u pd=48.7u
.ends pixel
