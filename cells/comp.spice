.subckt comp INP INN CLK Q QB DP DN VDD VSS

* STRONGARM
* ON falls when INP > INN, OP falls when INN > INP
XMT tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; tail, sets integration current
XM1 SN INP tail VSS sg13_lv_nmos w=32u l=0.8u ng=4 as=8.48p ad=6.08p ps=49.7u pd=33.2u   ; input pair, 25.6 um2 for 1.09 mV sigma; narrower than 40/0.65 for less overlap in reset
XM2 SP INN tail VSS sg13_lv_nmos w=32u l=0.8u ng=4 as=8.48p ad=6.08p ps=49.7u pd=33.2u
XM3 ON OP SN VSS sg13_lv_nmos w=6u l=0.8u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    ; regenerative pair, 2.5 mV sigma, a fifth of it reaches the input
XM4 OP ON SP VSS sg13_lv_nmos w=6u l=0.8u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM5 ON OP VDD VDD sg13_lv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u        ; regenerative load, 2.8 mV sigma, under a twentieth reaches the input
XM6 OP ON VDD VDD sg13_lv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* RESET
XR1 ON CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR2 OP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR3 SN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; clears the pair drains so no decision is remembered
XR4 SP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RAW DECISION
XDP1 DP ON VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; one transmission gate pair, about 10 fF
XDN1 DP ON VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; low threshold keeps the losing output low while the latch regenerates
XDP2 DN OP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN2 DN OP VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* LATCH INPUTS
* The latch is driven from DP and DN, never from ON and OP. Its gate load changes with the
* stored state, and on the latch nodes that imbalance acted as hysteresis larger than 5 mV.
XLP1 SB DP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN1 SB DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP2 RB DN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 RB DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NAND SR LATCH
XSP1 Q SB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives about 20 fF of logic
XSP2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN1 Q SB sq VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN2 sq QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP3 QB RB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP4 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN3 QB RB sqb VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN4 sqb Q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NEUTRALISER PHASES
* ge closes the input switches about 2 ns after CLK at ss_cold, once the latch has decided.
* Closed while the pair integrated, the switches' own mismatch set when each side's charge
* arrived and moved the trip point by 0.37 mV per mV of switch threshold.
* cke lets the strong pull-down finish nx after its ramp, and ckd holds the switches about
* 2 ns into reset so that MP and MN end near the input.
XEP1 geb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEN1 geb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEP2 ge geb VDD VDD sg13_lv_pmos w=0.5u l=2.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; sets the closing delay
XEN2 ge geb VSS VSS sg13_lv_nmos w=0.5u l=2.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKP1 ckb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKN1 ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKP2 ckd ckb VDD VDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; sets the hold into reset
XKN2 ckd ckb VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKP3 cke ckd VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKN3 cke ckd VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* g1 = ge or ckd, switches closed
XOP1 go1 ge VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP2 g1b ckd go1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON1 g1b ge VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XON2 g1b ckd VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 g1 g1b VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIN1 g1 g1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* g2 = not (CLK or g1), MP to MN short
XOP3 go2 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP4 g2 g1 go2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON3 g2 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON4 g2 g1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nx = CLK and g1
XAP1 nxb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAP2 nxb g1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAN1 nxb CLK ga VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAN2 ga g1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NX DRIVER
* At reset the diode path takes nx quickly down to about one threshold, where the dummies'
* channels begin to form, and XDRN ramps it on to VSS while the pair gives its charge back.
XDRP nx nxb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDRN nx nxb VSS VSS sg13_lv_nmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDRF nx nxb nf VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRD nf nf VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRH nx nxb nh VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDRL nh cke VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NEUTRALISER
* Each dummy is an NMOS of the pair's type whose gate is MP (or MN) and whose source and drain
* are nx. It is inverted in reset, while the switches are open, and nx removes its channel at
* evaluation, so it gives back charge of the pair's own kind, Cox W L (VCM - Vt).
* The dummy is long and narrow because its gate overlap to nx moves with VDD and the pair's
* kick hardly does. At 0.65 um the kick still changed by about 15 fC/V with the supply.
XS1P INP g1 MP VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; as sw_tg
XS1N INN g1 MN VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1Q INP g1b MP VDD sg13_lv_pmos w=8u l=0.25u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS1M INN g1b MN VDD sg13_lv_pmos w=8u l=0.25u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS2 MP g2 MN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; equalises the two dummies, about 250 fF each
XCNP nx MP nx VSS sg13_lv_nmos w=22u l=1.25u ng=4 as=5.83p ad=4.18p ps=34.2u pd=22.8u    ; fitted for the net kick over corners and supply
XCNN nx MN nx VSS sg13_lv_nmos w=22u l=1.25u ng=4 as=5.83p ad=4.18p ps=34.2u pd=22.8u

.ends comp
