.subckt comp INP INN CLK Q QB DP DN VDD VSS

* STRONGARM
* ON falls when INP > INN, OP falls when INN > INP
XMT tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; tail, sets integration current
XM1 SN INP tail VSS sg13_lv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u     ; input pair, 24 um2 for 1.1 mV sigma of its own
XM2 SP INN tail VSS sg13_lv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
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

.ends comp
