* 1.2 V to 3.3 V switch driver, both polarities, no static current
.subckt level_shift in out outb vdd vdda vss

* input inverter, 1.2 V core
XMPI inb in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMNI inb in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* pull-downs wide: 1.08 V gate drive on hv devices at ss_cold
XMN1 xb in vss vss sg13_hv_nmos w=2u l=0.45u as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMN2 x inb vss vss sg13_hv_nmos w=2u l=0.45u as=0.7p ad=0.7p ps=4.7u pd=4.7u

* cross-coupled loads, weak so the pull-downs win
XMP1 xb x vdda vdda sg13_hv_pmos w=0.3u l=0.8u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMP2 x xb vdda vdda sg13_hv_pmos w=0.3u l=0.8u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* output buffers, 3.3 V
XMP3 outb x vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMN3 outb x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMP4 out xb vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMN4 out xb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.7u pd=1.7u
.ends level_shift
