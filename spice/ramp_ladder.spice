.subckt ramp_ladder vrt vrb c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b
+ f5 f4 f3 f2 f1 f0 f5b f4b f3b f2b f1b f0b t4 t3 t2 t1 t0 vc vf vss

* COARSE STRING
* 96 um2 units, 102 ohm: 0.8 kohm at mid-scale for the held line noise, 310 uA from vrt
XRC1 vrt ct1 vss rppd w=16u l=6u
XRC2 ct1 ct2 vss rppd w=16u l=6u
XRC3 ct2 ct3 vss rppd w=16u l=6u
XRC4 ct3 ct4 vss rppd w=16u l=6u
XRC5 ct4 ct5 vss rppd w=16u l=6u
XRC6 ct5 ct6 vss rppd w=16u l=6u
XRC7 ct6 ct7 vss rppd w=16u l=6u
XRC8 ct7 ct8 vss rppd w=16u l=6u
XRC9 ct8 ct9 vss rppd w=16u l=6u
XRC10 ct9 ct10 vss rppd w=16u l=6u
XRC11 ct10 ct11 vss rppd w=16u l=6u
XRC12 ct11 ct12 vss rppd w=16u l=6u
XRC13 ct12 ct13 vss rppd w=16u l=6u
XRC14 ct13 ct14 vss rppd w=16u l=6u
XRC15 ct14 ct15 vss rppd w=16u l=6u
XRC16 ct15 ct16 vss rppd w=16u l=6u
XRC17 ct16 ct17 vss rppd w=16u l=6u
XRC18 ct17 ct18 vss rppd w=16u l=6u
XRC19 ct18 ct19 vss rppd w=16u l=6u
XRC20 ct19 ct20 vss rppd w=16u l=6u
XRC21 ct20 ct21 vss rppd w=16u l=6u
XRC22 ct21 ct22 vss rppd w=16u l=6u
XRC23 ct22 ct23 vss rppd w=16u l=6u
XRC24 ct23 ct24 vss rppd w=16u l=6u
XRC25 ct24 ct25 vss rppd w=16u l=6u
XRC26 ct25 ct26 vss rppd w=16u l=6u
XRC27 ct26 ct27 vss rppd w=16u l=6u
XRC28 ct27 ct28 vss rppd w=16u l=6u
XRC29 ct28 ct29 vss rppd w=16u l=6u
XRC30 ct29 ct30 vss rppd w=16u l=6u
XRC31 ct30 ct31 vss rppd w=16u l=6u
XRC32 ct31 vrb vss rppd w=16u l=6u

* FINE STRING
* 63 units of 51 ohm; the string's total sets the step, from 1.05 LSB at ftrim = 0
* to 1.29 LSB at ftrim = 31, and the window sits near vrt - 0.5 V. Every resistor
* of the divider is four times as wide as its length needs, so the fine line's
* source noise is a quarter of the power, for 22 uA from vrt.
XRFT vrt ft0 vss rppd w=4u l=337.95u
XRF1 ft0 ft1 vss rppd w=32u l=6u
XRF2 ft1 ft2 vss rppd w=32u l=6u
XRF3 ft2 ft3 vss rppd w=32u l=6u
XRF4 ft3 ft4 vss rppd w=32u l=6u
XRF5 ft4 ft5 vss rppd w=32u l=6u
XRF6 ft5 ft6 vss rppd w=32u l=6u
XRF7 ft6 ft7 vss rppd w=32u l=6u
XRF8 ft7 ft8 vss rppd w=32u l=6u
XRF9 ft8 ft9 vss rppd w=32u l=6u
XRF10 ft9 ft10 vss rppd w=32u l=6u
XRF11 ft10 ft11 vss rppd w=32u l=6u
XRF12 ft11 ft12 vss rppd w=32u l=6u
XRF13 ft12 ft13 vss rppd w=32u l=6u
XRF14 ft13 ft14 vss rppd w=32u l=6u
XRF15 ft14 ft15 vss rppd w=32u l=6u
XRF16 ft15 ft16 vss rppd w=32u l=6u
XRF17 ft16 ft17 vss rppd w=32u l=6u
XRF18 ft17 ft18 vss rppd w=32u l=6u
XRF19 ft18 ft19 vss rppd w=32u l=6u
XRF20 ft19 ft20 vss rppd w=32u l=6u
XRF21 ft20 ft21 vss rppd w=32u l=6u
XRF22 ft21 ft22 vss rppd w=32u l=6u
XRF23 ft22 ft23 vss rppd w=32u l=6u
XRF24 ft23 ft24 vss rppd w=32u l=6u
XRF25 ft24 ft25 vss rppd w=32u l=6u
XRF26 ft25 ft26 vss rppd w=32u l=6u
XRF27 ft26 ft27 vss rppd w=32u l=6u
XRF28 ft27 ft28 vss rppd w=32u l=6u
XRF29 ft28 ft29 vss rppd w=32u l=6u
XRF30 ft29 ft30 vss rppd w=32u l=6u
XRF31 ft30 ft31 vss rppd w=32u l=6u
XRF32 ft31 ft32 vss rppd w=32u l=6u
XRF33 ft32 ft33 vss rppd w=32u l=6u
XRF34 ft33 ft34 vss rppd w=32u l=6u
XRF35 ft34 ft35 vss rppd w=32u l=6u
XRF36 ft35 ft36 vss rppd w=32u l=6u
XRF37 ft36 ft37 vss rppd w=32u l=6u
XRF38 ft37 ft38 vss rppd w=32u l=6u
XRF39 ft38 ft39 vss rppd w=32u l=6u
XRF40 ft39 ft40 vss rppd w=32u l=6u
XRF41 ft40 ft41 vss rppd w=32u l=6u
XRF42 ft41 ft42 vss rppd w=32u l=6u
XRF43 ft42 ft43 vss rppd w=32u l=6u
XRF44 ft43 ft44 vss rppd w=32u l=6u
XRF45 ft44 ft45 vss rppd w=32u l=6u
XRF46 ft45 ft46 vss rppd w=32u l=6u
XRF47 ft46 ft47 vss rppd w=32u l=6u
XRF48 ft47 ft48 vss rppd w=32u l=6u
XRF49 ft48 ft49 vss rppd w=32u l=6u
XRF50 ft49 ft50 vss rppd w=32u l=6u
XRF51 ft50 ft51 vss rppd w=32u l=6u
XRF52 ft51 ft52 vss rppd w=32u l=6u
XRF53 ft52 ft53 vss rppd w=32u l=6u
XRF54 ft53 ft54 vss rppd w=32u l=6u
XRF55 ft54 ft55 vss rppd w=32u l=6u
XRF56 ft55 ft56 vss rppd w=32u l=6u
XRF57 ft56 ft57 vss rppd w=32u l=6u
XRF58 ft57 ft58 vss rppd w=32u l=6u
XRF59 ft58 ft59 vss rppd w=32u l=6u
XRF60 ft59 ft60 vss rppd w=32u l=6u
XRF61 ft60 ft61 vss rppd w=32u l=6u
XRF62 ft61 ft62 vss rppd w=32u l=6u
XRF63 ft62 ft63 vss rppd w=32u l=6u
XRFB ft63 tr5 vss rppd w=4u l=238.68u

* Tree switching kicks charge into the string, whose 10 kohm common mode
* would take tens of ns to recover. The ends are bypassed to vrt and vrb to
* keep a 1 LSB step clean at mid-step, and their size sets the kT/C that the
* string leaves on the fine line below 1 MHz.
XCDT ft0 vrt cap_cmim w=60u l=60u $ 5.4 pF
XCDB ft63 vrb cap_cmim w=60u l=60u
XCPDT ft0 vss cparasitic c=10f
XCPDB ft63 vss cparasitic c=10f

* FINE RANGE TRIM
* Binary segments of 298 ohm a code, each shorted by an 80 um switch of about 21 ohm
* and made longer by that switch's on-resistance. Wide switches keep their spread
* over corners below 6 % of a code at the carry into the top bit.
XRT4 tr5 tr4 vss rppd w=4u l=74.22u
XMT4 tr5 t4 tr4 vss sg13_hv_nmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.7u pd=160.7u
XRT3 tr4 tr3 vss rppd w=4u l=37.14u
XMT3 tr4 t3 tr3 vss sg13_hv_nmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.7u pd=160.7u
XRT2 tr3 tr2 vss rppd w=4u l=18.59u
XMT2 tr3 t2 tr2 vss sg13_hv_nmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.7u pd=160.7u
XRT1 tr2 tr1 vss rppd w=4u l=9.32u
XMT1 tr2 t1 tr1 vss sg13_hv_nmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.7u pd=160.7u
XRT0 tr1 vrb vss rppd w=4u l=4.67u
XMT0 tr1 t0 vrb vss sg13_hv_nmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.7u pd=160.7u

* GATE LINES
XCPC5 c5 vss cparasitic c=20f
XCPC5B c5b vss cparasitic c=20f
XCPC4 c4 vss cparasitic c=20f
XCPC4B c4b vss cparasitic c=20f
XCPC3 c3 vss cparasitic c=20f
XCPC3B c3b vss cparasitic c=20f
XCPC2 c2 vss cparasitic c=20f
XCPC2B c2b vss cparasitic c=20f
XCPC1 c1 vss cparasitic c=20f
XCPC1B c1b vss cparasitic c=20f
XCPC0 c0 vss cparasitic c=20f
XCPC0B c0b vss cparasitic c=20f
XCPF5 f5 vss cparasitic c=20f
XCPF5B f5b vss cparasitic c=20f
XCPF4 f4 vss cparasitic c=20f
XCPF4B f4b vss cparasitic c=20f
XCPF3 f3 vss cparasitic c=20f
XCPF3B f3b vss cparasitic c=20f
XCPF2 f2 vss cparasitic c=20f
XCPF2B f2b vss cparasitic c=20f
XCPF1 f1 vss cparasitic c=20f
XCPF1B f1b vss cparasitic c=20f
XCPF0 f0 vss cparasitic c=20f
XCPF0B f0b vss cparasitic c=20f
XCPVC vc vss cparasitic c=10f
XCPVF vf vss cparasitic c=10f

* COARSE TREE
* Leaf p holds the tap whose Gray code is p, so one level switches a step.
* Taps 31 and 32 share leaf 16 and split on bit 5; leaves 33 to 63 are pruned.
* The tree and string resistance is the largest part of the held line noise, so
* the levels widen toward the root (bits 0 to 4 at 2, 4, 8, 8 and 16 um), where
* few switches toggle. Their gate charge kicks vc by about 8 mV for 2 ns on a step.
* bit 5
XMSC5_31 ct31 c5b cm31 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSC5_32 vrb c5 cm31 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 0
XMSC0_0 vrt c0b cn1_0 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_1 ct1 c0 cn1_0 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_2 ct3 c0b cn1_1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_3 ct2 c0 cn1_1 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_4 ct7 c0b cn1_2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_5 ct6 c0 cn1_2 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_6 ct4 c0b cn1_3 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_7 ct5 c0 cn1_3 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_8 ct15 c0b cn1_4 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_9 ct14 c0 cn1_4 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_10 ct12 c0b cn1_5 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_11 ct13 c0 cn1_5 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_12 ct8 c0b cn1_6 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_13 ct9 c0 cn1_6 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_14 ct11 c0b cn1_7 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_15 ct10 c0 cn1_7 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_16 cm31 c0b cn1_8 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_17 ct30 c0 cn1_8 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_18 ct28 c0b cn1_9 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_19 ct29 c0 cn1_9 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_20 ct24 c0b cn1_10 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_21 ct25 c0 cn1_10 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_22 ct27 c0b cn1_11 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_23 ct26 c0 cn1_11 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_24 ct16 c0b cn1_12 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_25 ct17 c0 cn1_12 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_26 ct19 c0b cn1_13 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_27 ct18 c0 cn1_13 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_28 ct23 c0b cn1_14 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_29 ct22 c0 cn1_14 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_30 ct20 c0b cn1_15 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSC0_31 ct21 c0 cn1_15 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bit 1
XMSC1_0 cn1_0 c1b cn2_0 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_1 cn1_1 c1 cn2_0 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_2 cn1_2 c1b cn2_1 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_3 cn1_3 c1 cn2_1 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_4 cn1_4 c1b cn2_2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_5 cn1_5 c1 cn2_2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_6 cn1_6 c1b cn2_3 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_7 cn1_7 c1 cn2_3 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_8 cn1_8 c1b cn2_4 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_9 cn1_9 c1 cn2_4 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_10 cn1_10 c1b cn2_5 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_11 cn1_11 c1 cn2_5 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_12 cn1_12 c1b cn2_6 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_13 cn1_13 c1 cn2_6 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_14 cn1_14 c1b cn2_7 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSC1_15 cn1_15 c1 cn2_7 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bit 2
XMSC2_0 cn2_0 c2b cn3_0 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC2_1 cn2_1 c2 cn3_0 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC2_2 cn2_2 c2b cn3_1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC2_3 cn2_3 c2 cn3_1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC2_4 cn2_4 c2b cn3_2 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC2_5 cn2_5 c2 cn3_2 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC2_6 cn2_6 c2b cn3_3 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC2_7 cn2_7 c2 cn3_3 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* bit 3
XMSC3_0 cn3_0 c3b cn4_0 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC3_1 cn3_1 c3 cn4_0 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC3_2 cn3_2 c3b cn4_1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSC3_3 cn3_3 c3 cn4_1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* bit 4
XMSC4_0 cn4_0 c4b vc vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMSC4_1 cn4_1 c4 vc vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* FINE TREE
* Leaves stay at 1 um: at 2 um their kicks into the fine string left the line
* 0.25 LSB off 50 ns after a step. The upper levels are wide for noise.
* bit 0
XMSF0_0 ft0 f0b fn1_0 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_1 ft1 f0 fn1_0 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_2 ft3 f0b fn1_1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_3 ft2 f0 fn1_1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_4 ft7 f0b fn1_2 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_5 ft6 f0 fn1_2 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_6 ft4 f0b fn1_3 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_7 ft5 f0 fn1_3 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_8 ft15 f0b fn1_4 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_9 ft14 f0 fn1_4 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_10 ft12 f0b fn1_5 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_11 ft13 f0 fn1_5 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_12 ft8 f0b fn1_6 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_13 ft9 f0 fn1_6 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_14 ft11 f0b fn1_7 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_15 ft10 f0 fn1_7 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_16 ft31 f0b fn1_8 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_17 ft30 f0 fn1_8 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_18 ft28 f0b fn1_9 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_19 ft29 f0 fn1_9 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_20 ft24 f0b fn1_10 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_21 ft25 f0 fn1_10 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_22 ft27 f0b fn1_11 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_23 ft26 f0 fn1_11 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_24 ft16 f0b fn1_12 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_25 ft17 f0 fn1_12 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_26 ft19 f0b fn1_13 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_27 ft18 f0 fn1_13 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_28 ft23 f0b fn1_14 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_29 ft22 f0 fn1_14 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_30 ft20 f0b fn1_15 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_31 ft21 f0 fn1_15 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_32 ft63 f0b fn1_16 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_33 ft62 f0 fn1_16 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_34 ft60 f0b fn1_17 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_35 ft61 f0 fn1_17 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_36 ft56 f0b fn1_18 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_37 ft57 f0 fn1_18 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_38 ft59 f0b fn1_19 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_39 ft58 f0 fn1_19 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_40 ft48 f0b fn1_20 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_41 ft49 f0 fn1_20 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_42 ft51 f0b fn1_21 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_43 ft50 f0 fn1_21 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_44 ft55 f0b fn1_22 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_45 ft54 f0 fn1_22 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_46 ft52 f0b fn1_23 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_47 ft53 f0 fn1_23 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_48 ft32 f0b fn1_24 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_49 ft33 f0 fn1_24 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_50 ft35 f0b fn1_25 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_51 ft34 f0 fn1_25 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_52 ft39 f0b fn1_26 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_53 ft38 f0 fn1_26 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_54 ft36 f0b fn1_27 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_55 ft37 f0 fn1_27 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_56 ft47 f0b fn1_28 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_57 ft46 f0 fn1_28 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_58 ft44 f0b fn1_29 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_59 ft45 f0 fn1_29 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_60 ft40 f0b fn1_30 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_61 ft41 f0 fn1_30 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_62 ft43 f0b fn1_31 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSF0_63 ft42 f0 fn1_31 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 1
XMSF1_0 fn1_0 f1b fn2_0 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_1 fn1_1 f1 fn2_0 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_2 fn1_2 f1b fn2_1 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_3 fn1_3 f1 fn2_1 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_4 fn1_4 f1b fn2_2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_5 fn1_5 f1 fn2_2 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_6 fn1_6 f1b fn2_3 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_7 fn1_7 f1 fn2_3 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_8 fn1_8 f1b fn2_4 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_9 fn1_9 f1 fn2_4 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_10 fn1_10 f1b fn2_5 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_11 fn1_11 f1 fn2_5 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_12 fn1_12 f1b fn2_6 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_13 fn1_13 f1 fn2_6 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_14 fn1_14 f1b fn2_7 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_15 fn1_15 f1 fn2_7 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_16 fn1_16 f1b fn2_8 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_17 fn1_17 f1 fn2_8 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_18 fn1_18 f1b fn2_9 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_19 fn1_19 f1 fn2_9 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_20 fn1_20 f1b fn2_10 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_21 fn1_21 f1 fn2_10 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_22 fn1_22 f1b fn2_11 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_23 fn1_23 f1 fn2_11 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_24 fn1_24 f1b fn2_12 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_25 fn1_25 f1 fn2_12 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_26 fn1_26 f1b fn2_13 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_27 fn1_27 f1 fn2_13 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_28 fn1_28 f1b fn2_14 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_29 fn1_29 f1 fn2_14 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_30 fn1_30 f1b fn2_15 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSF1_31 fn1_31 f1 fn2_15 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bit 2
XMSF2_0 fn2_0 f2b fn3_0 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_1 fn2_1 f2 fn3_0 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_2 fn2_2 f2b fn3_1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_3 fn2_3 f2 fn3_1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_4 fn2_4 f2b fn3_2 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_5 fn2_5 f2 fn3_2 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_6 fn2_6 f2b fn3_3 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_7 fn2_7 f2 fn3_3 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_8 fn2_8 f2b fn3_4 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_9 fn2_9 f2 fn3_4 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_10 fn2_10 f2b fn3_5 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_11 fn2_11 f2 fn3_5 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_12 fn2_12 f2b fn3_6 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_13 fn2_13 f2 fn3_6 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_14 fn2_14 f2b fn3_7 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF2_15 fn2_15 f2 fn3_7 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* bit 3
XMSF3_0 fn3_0 f3b fn4_0 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF3_1 fn3_1 f3 fn4_0 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF3_2 fn3_2 f3b fn4_1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF3_3 fn3_3 f3 fn4_1 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF3_4 fn3_4 f3b fn4_2 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF3_5 fn3_5 f3 fn4_2 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF3_6 fn3_6 f3b fn4_3 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSF3_7 fn3_7 f3 fn4_3 vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* bit 4
XMSF4_0 fn4_0 f4b fn5_0 vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMSF4_1 fn4_1 f4 fn5_0 vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMSF4_2 fn4_2 f4b fn5_1 vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMSF4_3 fn4_3 f4 fn5_1 vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* bit 5
XMSF5_0 fn5_0 f5b vf vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMSF5_1 fn5_1 f5 vf vss sg13_hv_nmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
.ends ramp_ladder
