.subckt bias IBIAS VCM VBT VBP VBPC VBNC VBN VDD VSS

* INPUT DIODE AND TAIL BIAS
* VBT is taken through a small series device and a capacitor, so that kicks from the
* OTA tail nodes do not reach the IBIAS pin.
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u   ; 10 uA, OTA tail fingers
XMR IBIAS VDD VBT VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; series resistance, no DC current
XCBT VBT VSS cap_cmim w=8.11u l=8.11u   ; 100 fF

* PMOS SOURCE BIAS
XMN1 VBP VBT VSS VSS sg13_lv_nmos w=4.65u l=1u ng=2 as=1.581p ad=0.8835p ps=10.66u pd=5.41u   ; 10 uA, widened for its higher drain voltage and for folding-current margin hot at 1.08 V
XMP1C VBP VBPC PB1 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=38.68u pd=18.76u   ; two OTA cascode fingers
XMP1 PB1 VBP VDD VDD sg13_lv_pmos w=4.5u l=0.7u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u   ; 10 uA, a quarter of one OTA folding source

* SINK REFERENCE
* Half an OTA unit at zero input: half a folding source, half an input device at VCM on a
* quarter of the tail, half a cascode and both parts of the sink on VBN. Every node sits
* where its OTA twin does and the finger widths are equal, so CMC settles near VBN and the
* output common mode near VCM.
XMP2 PB2 VBP VDD VDD sg13_lv_pmos w=9u l=0.7u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
XMP2C VBN VBPC PB2 VDD sg13_lv_pmos w=18u l=0.5u ng=2 as=3.42p ad=6.12p ps=18.76u pd=38.68u
XMNI PB2 VCM NT5 VSS sg13_lv_nmos w=28u l=0.6u ng=4 as=6.46p ad=5.32p ps=36.76u pd=29.52u
XMN5 NT5 VBT VSS VSS sg13_lv_nmos w=3.98u l=1u ng=2 as=1.353p ad=0.7562p ps=9.32u pd=4.74u
XMN2C VBN VBNC NB2 VSS sg13_lv_nmos w=20u l=3.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMN2 NB2 VBN VSS VSS sg13_lv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMN2X NB2 VBN VSS VSS sg13_lv_nmos w=1.3u l=1u as=0.442p ad=0.442p ps=3.28u pd=3.28u

* NMOS CASCODE BIAS
* The lower device runs in triode and sets the sink drain voltage, and the
* upper one is one OTA cascode unit. The sinks get about 0.18 V at ss_cold, 0.21 V at tt and
* 0.24 V at ff_hot.
XMP3 PB3 VBP VDD VDD sg13_lv_pmos w=12u l=0.7u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u   ; 25 uA, so VBNC charges about 13 pF of cascode gate within the supply ramp
XMP3C VBNC VBPC PB3 VDD sg13_lv_pmos w=36u l=0.5u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
XMN3B VBNC VBNC NB3 VSS sg13_lv_nmos w=40u l=3.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMN3A NB3 VBNC VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; 3.6 um gave OTA1 0.1 dB and cost 4 ns of settling at ff_hot

* PMOS CASCODE BIAS
* Same arrangement. The folding sources get about 0.2 V at 1.08 V, which leaves the
* cascodes the rest of the upper swing.
XMN4 VBPC VBT VSS VSS sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; 5 uA
XMP4B VBPC VBPC PB4 VDD sg13_lv_pmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u   ; one OTA cascode finger
XMP4A PB4 VBPC VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias
