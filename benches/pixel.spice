* Bench 4T pixel on its column line, with the line's own bias and load
.subckt pixel col rs rst_b tx_b pd vrst_pix vdda_pix ipix vss

* floating diffusion, 100 fF with minimum gates keeps their feedthrough below 1 mV
XCFD fd vss cparasitic c=100f

* Reset and transfer gates are PMOS, active low, so that a 3.3 V drive gives
* a hard reset at 2.6 V where an NMOS with body effect would not turn on.
XMRST fd rst_b vrst_pix vdda_pix sg13_hv_pmos w=0.15u l=0.45u as=0.05p ad=0.05p ps=1u pd=1u
XMTX fd tx_b pdx vdda_pix sg13_hv_pmos w=0.15u l=0.45u as=0.05p ad=0.05p ps=1u pd=1u
* photodiode stands in as a level behind 20 kohm; the transfer pulls fd to it
RPD pd pdx 20k
XCPD pdx vss cparasitic c=5f

* source follower and row select
XMSF vdda_pix fd sf vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMRS sf rs line vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* column line: 2 mm of metal, 1 pF, 1 kohm
XCL1 line vss cparasitic c=0.5p
RL line col 1k
XCL2 col vss cparasitic c=0.5p

* line bias, mirrored 1:1 from ipix (20 uA in the benches, so a 0.5 V step settles in 100 ns)
XMB0 ipix ipix vss vss sg13_hv_nmos w=8u l=2u as=2.7p ad=2.7p ps=16.7u pd=16.7u
XMB1 line ipix vss vss sg13_hv_nmos w=8u l=2u as=2.7p ad=2.7p ps=16.7u pd=16.7u
.ends pixel
