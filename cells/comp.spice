.subckt comp INP INN CLK Q QB DP DN VDD VSS

* STRONGARM
* ON falls when INP > INN, OP falls when INN > INP
XMT tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; tail, sets integration current
XM1 SN INP tail VSS sg13_lv_nmos w=40u l=0.65u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; input pair, 26 um2 for 1.08 mV sigma of its own
XM2 SP INN tail VSS sg13_lv_nmos w=40u l=0.65u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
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
XDN1 DP ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDP2 DN OP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN2 DN OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
* The input switches close on CLK or ckd, the drive rises once they are closed and falls with
* CLK, and the short between MP and MN closes only after the switches have opened again.
* The drive rises about 0.5 ns after CLK at ss_cold, once the pair has drawn most of its
* charge. Driven in step with the pair it held half as much, but the switches' mismatch then
* acted while the pair integrated and raised the offset sigma by about 0.35 mV.
XKP1 ckb CLK VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; holds the switches about 1 ns into reset at ss_cold
XKN1 ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKP2 ckd ckb VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKN2 ckd ckb VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOP1 go1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP2 g1b ckd go1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON1 g1b CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON2 g1b ckd VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 g1 g1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; small, which sets the drive's delay
XIN1 g1 g1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOP3 go2 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP4 g2 g1 go2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON3 g2 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON4 g2 g1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAP1 nxb CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAP2 nxb g1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAN1 nxb CLK ga VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN2 ga g1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRP nx nxb VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u     ; drives about 0.2 pF of neutraliser
XDRN nx nxb VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* NEUTRALISER
* While the switches are closed each input sees a capacitor to nx, which rises as the pair takes
* its charge at evaluation and falls as the pair gives it back at reset. In reset the inputs see
* only the open switches. The cmim gives charge in proportion to VDD and the PMOS in proportion
* to its overdrive, which grows from ss_cold to ff_hot faster than VDD does, as the pair's kick does.
XS1P INP g1 MP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1N INN g1 MN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1Q INP g1b MP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; carries the charge while MP is above the input
XS1M INN g1b MN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 MP g2 MN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCNP MP nx cap_cmim w=6u l=6u                                                          ; about 55 fF
XCNN MN nx cap_cmim w=6u l=6u
XPNP nx MP nx VDD sg13_lv_pmos w=13u l=0.6u as=4.42p ad=4.42p ps=26.68u pd=26.68u
XPNN nx MN nx VDD sg13_lv_pmos w=13u l=0.6u as=4.42p ad=4.42p ps=26.68u pd=26.68u

.ends comp
