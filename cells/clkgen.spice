.subckt clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* CLOCK INPUT
XI0P ckb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; small pin load, 2:1 for equal edges
XI0N ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P ckd ckb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N ckd ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CROSS-COUPLED NORS
XN1PA n1a ckb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; series pair, doubled to match the pull-down
XN1PB a1 fb2 n1a VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1NA a1 ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1NB a1 fb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2PA n2a ckd VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2PB a2 fb1 n2a VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2NA a2 ckd VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2NB a2 fb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PHASES
X1 a1 P1 P1B P1D P1DB fb1 VDD VSS clkgen_phase
X2 a2 P2 P2B P2D P2DB fb2 VDD VSS clkgen_phase

.ends clkgen

* One phase with its delayed copy, complements and the feedback to the other NOR.
* The feedback is taken after the delayed phase driver, so the other phase can only
* rise once the delayed phase has fallen at its load.
.subckt clkgen_phase A PH PHB PHD PHDB FB VDD VSS

* MAIN PHASE
XAP an A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; light load on the NOR output
XAN an A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP bn an VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN bn an VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
X3 bn PH VDD VSS clkgen_driver
X4 an PHB VDD VSS clkgen_driver

* DELAYED PHASE
* The delay starts at the NOR output, in parallel with the an and bn inverters, so that
* those two gate delays come off the lag.
XD A dp VDD VSS clkgen_delay length=17.3u                                            ; lag near 0.49 ns
XEP dn dp VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEN dn dp VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
X5 dp PHD VDD VSS clkgen_driver
X6 dn PHDB VDD VSS clkgen_driver

* FEEDBACK
XF PHD FB VDD VSS clkgen_delay length=11.6u                                          ; gap near 1.26 ns with the lag

.ends clkgen_phase

.subckt clkgen_driver IN OUT VDD VSS
XPP mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; taper of about 4 toward the output stage
XPN mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP OUT mid VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 100 fF in under 0.3 ns at ss_cold
XON OUT mid VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends clkgen_driver

* RC delay, non-inverting. The timed edge is IN falling, so that node rc rises through the
* MOS gate capacitor from its depletion region and OUT falls.
.subckt clkgen_delay IN OUT VDD VSS length=17.3u
XCP ch IN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; on-resistance small beside R
XCN ch IN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR ch rc VSS rppd w=0.5u l={length}
XMC VSS rc VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; gate capacitor, about 50 fF inverted, less at ss and cold
XRP OUT rc VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 4:1 for a threshold of 0.52 to 0.57 VDD, lowest at ss
XRN OUT rc VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clkgen_delay
