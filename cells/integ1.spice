.include scswitch.spice
.include ota.spice

.subckt integ1 INP INN Y1P Y1N V1 V1B VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS

* SAMPLING, BOTTOM PLATES
XSP INP BP P1D P1DB VDD VSS sw_tg
XSN INN BN P1D P1DB VDD VSS sw_tg

* DAC, BOTTOM PLATES
* A +1 decision puts the P-side plate on VREFP and the N side on VREFN. The reference and
* virtual-ground switches are doubled, which took 2.8 ns off the largest step at ss_cold.
XGPP P2D V1 ENPPB VDD VSS sw_nand2
XGPN P2DB V1 ENPN VDD VSS sw_nor2
XGNP P2D V1B ENNPB VDD VSS sw_nand2
XGNN P2DB V1B ENNN VDD VSS sw_nor2
XRPP BP VREFP ENPPB VDD sw_refp copies=2
XRPN BP VREFN ENPN VSS sw_refn copies=2
XRNP BN VREFP ENNPB VDD sw_refp copies=2
XRNN BN VREFN ENNN VSS sw_refn copies=2

* TOP PLATES
XTCP TP VCM P1 P1B VDD VSS sw_tg
XTCN TN VCM P1 P1B VDD VSS sw_tg
XTGP TP GN P2 P2B VDD VSS sw_tg copies=2
XTGN TN GP P2 P2B VDD VSS sw_tg copies=2

* CS1, 4 UNITS A SIDE
* Every capacitor is a 100 fF unit (8.11 um square, area plus fringe) with its own
* instance, so that units mismatch independently and the ratio holds over cap corners.
XCSP1 TP BP cap_cmim w=8.11u l=8.11u
XCSP2 TP BP cap_cmim w=8.11u l=8.11u
XCSP3 TP BP cap_cmim w=8.11u l=8.11u
XCSP4 TP BP cap_cmim w=8.11u l=8.11u
XCSN1 TN BN cap_cmim w=8.11u l=8.11u
XCSN2 TN BN cap_cmim w=8.11u l=8.11u
XCSN3 TN BN cap_cmim w=8.11u l=8.11u
XCSN4 TN BN cap_cmim w=8.11u l=8.11u

* CI1, 10 UNITS A SIDE
* Top plates face the virtual grounds, which keeps the bottom-plate parasitic on the outputs.
XCIP1 GN Y1P cap_cmim w=8.11u l=8.11u
XCIP2 GN Y1P cap_cmim w=8.11u l=8.11u
XCIP3 GN Y1P cap_cmim w=8.11u l=8.11u
XCIP4 GN Y1P cap_cmim w=8.11u l=8.11u
XCIP5 GN Y1P cap_cmim w=8.11u l=8.11u
XCIP6 GN Y1P cap_cmim w=8.11u l=8.11u
XCIP7 GN Y1P cap_cmim w=8.11u l=8.11u
XCIP8 GN Y1P cap_cmim w=8.11u l=8.11u
XCIP9 GN Y1P cap_cmim w=8.11u l=8.11u
XCIP10 GN Y1P cap_cmim w=8.11u l=8.11u
XCIN1 GP Y1N cap_cmim w=8.11u l=8.11u
XCIN2 GP Y1N cap_cmim w=8.11u l=8.11u
XCIN3 GP Y1N cap_cmim w=8.11u l=8.11u
XCIN4 GP Y1N cap_cmim w=8.11u l=8.11u
XCIN5 GP Y1N cap_cmim w=8.11u l=8.11u
XCIN6 GP Y1N cap_cmim w=8.11u l=8.11u
XCIN7 GP Y1N cap_cmim w=8.11u l=8.11u
XCIN8 GP Y1N cap_cmim w=8.11u l=8.11u
XCIN9 GP Y1N cap_cmim w=8.11u l=8.11u
XCIN10 GP Y1N cap_cmim w=8.11u l=8.11u

* OTA1, 120 UA TAIL
* Four units of 30 uA, not the 80 uA of the plan: the largest step is slew-limited at ss_cold.
XOTA GP GN Y1P Y1N VCM P1 P1B P2 P2B VBT VBP VBPC VBNC VBN VDD VSS ota k=4

.ends integ1
