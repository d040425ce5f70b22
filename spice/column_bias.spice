* Column bias: the bench draws ibias out of a PMOS diode on vdda, whose gate line biases the PreAmp1 tail
.subckt column_bias ibias vbn vdda vss

* REFERENCE DIODE
XMREF ibias ibias vdda vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit of the PreAmp1 tail, L=2u for output resistance

* NMOS REFERENCE
XMP1 vbn ibias vdda vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 copy into the lv diode
XMN1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit of every lv tail, L=2u for output resistance

* BIAS LINE DECOUPLING
XCBN vss vbn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 0.2 pF, absorbs tail kickback
XCBP vdda ibias vdda vdda sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 0.1 pF
.ends column_bias
