.subckt ota INP INN OUTP OUTN VCM CKA CKAB CKB CKBB VBT VBP VBPC VBNC VBN VDD VSS k=2
XCORE INP INN OUTP OUTN CMC VBT VBP VBPC VBNC VBN VDD VSS ota_core k={k}
XCMFB OUTP OUTN CMC VCM VBN CKA CKAB CKB CKBB VDD VSS ota_cmfb
.ends ota

* OTA2 holds its outputs at VCM itself. Its swing is smaller than OTA1's, so it needs no
* lift for the NMOS side, and its switch charge needs no dummies (see ota_cmfb_vcm).
.subckt ota_vcm INP INN OUTP OUTN VCM CKA CKAB CKB CKBB VBT VBP VBPC VBNC VBN VDD VSS k=2
XCORE INP INN OUTP OUTN CMC VBT VBP VBPC VBNC VBN VDD VSS ota_core k={k}
XCMFB OUTP OUTN CMC VCM VBN CKA CKAB CKB CKBB VDD VSS ota_cmfb_vcm
.ends ota_vcm

* The core and its CMFB are separate so that a loop probe can sit between them.
* Every device is a k = 1 unit repeated k times.
.subckt ota_core INP INN OUTP OUTN CMC VBT VBP VBPC VBNC VBN VDD VSS k=2

* INPUT PAIR AND TAIL
XM0 TAIL VBT VSS VSS sg13_lv_nmos w=15.92u l=1u ng=8 m={k} as=3.622p ad=3.025p ps=23.54u pd=18.96u   ; 30 uA, mirrors the 10 uA bias diode
XM1 FN INP TAIL VSS sg13_lv_nmos w=56u l=0.6u ng=8 m={k} as=12.74p ad=10.64p ps=73.64u pd=59.04u   ; weak inversion, gm/Id near 20 for gain at 15 uA
XM2 FP INN TAIL VSS sg13_lv_nmos w=56u l=0.6u ng=8 m={k} as=12.74p ad=10.64p ps=73.64u pd=59.04u

* FOLDING SOURCES
* About 40 uA against a 30 uA tail, at least 1.2 times it hot at 1.08 V, so the far cascode
* keeps current when one input device takes the whole tail on a full slew.
XM3 FP VBP VDD VDD sg13_lv_pmos w=18u l=0.7u ng=6 m={k} as=4.32p ad=3.42p ps=26.88u pd=20.28u
XM4 FN VBP VDD VDD sg13_lv_pmos w=18u l=0.7u ng=6 m={k} as=4.32p ad=3.42p ps=26.88u pd=20.28u

* CASCODES
XM5 OUTP VBPC FP VDD sg13_lv_pmos w=36u l=0.5u ng=4 m={k} as=6.84p ad=9.54p ps=37.52u pd=56.12u   ; 0.3 uA/sq for a low saturation voltage, folding node on the inner diffusions
XM6 OUTN VBPC FN VDD sg13_lv_pmos w=36u l=0.5u ng=4 m={k} as=6.84p ad=9.54p ps=37.52u pd=56.12u
XM7 OUTP VBNC SP VSS sg13_lv_nmos w=40u l=3.5u ng=4 m={k} as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; off the signal path, so long for gain and wide for headroom
XM8 OUTN VBNC SN VSS sg13_lv_nmos w=40u l=3.5u ng=4 m={k} as=10.6p ad=7.6p ps=62.12u pd=41.52u

* SINKS
* About a fifth of each sink is a short device on CMC, so that the CMFB sense capacitors
* see a small gate load. The bias replica carries the same two devices, so CMC sits near VBN.
XM9 SP VBN VSS VSS sg13_lv_nmos w=20u l=4u ng=4 m={k} as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM10 SP CMC VSS VSS sg13_lv_nmos w=2.6u l=1u ng=2 m={k} as=0.884p ad=0.494p ps=6.56u pd=3.36u   ; about 15 fF of gate on CMC a unit
XM11 SN VBN VSS VSS sg13_lv_nmos w=20u l=4u ng=4 m={k} as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM12 SN CMC VSS VSS sg13_lv_nmos w=2.6u l=1u ng=2 m={k} as=0.884p ad=0.494p ps=6.56u pd=3.36u
.ends ota_core

.subckt ota_cmfb OUTP OUTN CMC VCM VBN CKA CKAB CKB CKBB VDD VSS
* Cs sits across OUT and CMC while CKA is high and takes VCMO - VBN while CKB is high.
* Cs at twice Cc leaves a third of a common-mode error after each clock. Both are 50 fF
* units, so the uncharged Cs that joins the outputs as the hold phase starts takes half the
* charge it took at 100 fF units.
XCCP OUTP CMC cap_cmim w=5.72u l=5.72u   ; 50 fF
XCCN OUTN CMC cap_cmim w=5.72u l=5.72u
XCSP1 CSTP CSBP cap_cmim w=5.72u l=5.72u   ; 2 x 50 fF
XCSP2 CSTP CSBP cap_cmim w=5.72u l=5.72u
XCSN1 CSTN CSBN cap_cmim w=5.72u l=5.72u
XCSN2 CSTN CSBN cap_cmim w=5.72u l=5.72u
XSA1 CSTP OUTP CKA CKAB VDD VSS ota_tg
XSA2 CSBP CMC CKA CKAB VDD VSS ota_tg
XSA3 CSTN OUTN CKA CKAB VDD VSS ota_tg
XSA4 CSBN CMC CKA CKAB VDD VSS ota_tg
XSB1 CSTP VCMO CKB CKBB VDD VSS ota_tg
XSB2 CSBP VBN CKB CKBB VDD VSS ota_tg
XSB3 CSTN VCMO CKB CKBB VDD VSS ota_tg
XSB4 CSBN VBN CKB CKBB VDD VSS ota_tg

* CHARGE DUMMY
* XSA2 and XSA4 leave the NMOS channel charge on CMC as they open, which lifts the output
* common mode for the whole integrating phase. The dummy forms its channel from CMC while CKB
* is high and takes back the same charge. One device serves both switches, because 0.175 um
* halves cannot be drawn with the row's gate strap.
XDA CMC CKB CMC VSS sg13_lv_nmos w=0.35u l=0.3u as=0.119p ad=0.119p ps=1.38u pd=1.38u   ; a third of a half-size dummy for each of the two switches, since the off PMOS already returns part

* OUTPUT COMMON-MODE REFERENCE
* VCMO is VCM at 1.08 V and rises by a sixteenth of the supply above that, 16 mV at 1.32 V.
* Hot NMOS devices need the extra room below the low output, and at 1.32 V the PMOS side
* has it to spare. The three resistors are one material, so only their ratio matters.
XRD1 VDD VCMO VSS rhigh w=0.5u l=47u   ; 140 kohm
XRD2 VCM VCMO VSS rhigh w=0.5u l=3.4u   ; 10 kohm, 9 kohm seen from VCMO recharges both Cs within 2 ns
XRD3 VCMO VSS VSS rhigh w=0.5u l=49u   ; 146 kohm
.ends ota_cmfb

.subckt ota_cmfb_vcm OUTP OUTN CMC VCM VBN CKA CKAB CKB CKBB VDD VSS
* As ota_cmfb, with Cs taking VCM - VBN. The switch charge left on CMC moves the
* integrating-phase common mode by -6 to +7 mV from ss_cold to ff_hot around the hold
* level, and a dummy would only shift that range down.
XCCP OUTP CMC cap_cmim w=5.72u l=5.72u   ; 50 fF
XCCN OUTN CMC cap_cmim w=5.72u l=5.72u
XCSP1 CSTP CSBP cap_cmim w=5.72u l=5.72u   ; 2 x 50 fF
XCSP2 CSTP CSBP cap_cmim w=5.72u l=5.72u
XCSN1 CSTN CSBN cap_cmim w=5.72u l=5.72u
XCSN2 CSTN CSBN cap_cmim w=5.72u l=5.72u
XSA1 CSTP OUTP CKA CKAB VDD VSS ota_tg
XSA2 CSBP CMC CKA CKAB VDD VSS ota_tg
XSA3 CSTN OUTN CKA CKAB VDD VSS ota_tg
XSA4 CSBN CMC CKA CKAB VDD VSS ota_tg
XSB1 CSTP VCM CKB CKBB VDD VSS ota_tg
XSB2 CSBP VBN CKB CKBB VDD VSS ota_tg
XSB3 CSTN VCM CKB CKBB VDD VSS ota_tg
XSB4 CSBN VBN CKB CKBB VDD VSS ota_tg
.ends ota_cmfb_vcm

.subckt ota_tg A B EN ENB VDD VSS
* Near VCM at ss_cold both devices sit close to threshold, so they are wide enough to settle
* 100 fF within a few nanoseconds. Their channel charge on CMC scales with Cc, and the
* slower join keeps part of the hold-phase dip off comp1's decision edge.
XMN A EN B VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 12 kohm worst with the PMOS
XMP A ENB B VDD sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ota_tg
