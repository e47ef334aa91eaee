.include scswitch.spice
.include ota.spice

.subckt integ2 Y1P Y1N DP1 DN1 V2 V2B Y2P Y2N VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS

* CS2 SAMPLES Y1 IN P2
XSYP Y1P BSP P2D P2DB VDD VSS sw_tg
XSYN Y1N BSN P2D P2DB VDD VSS sw_tg
XSCP BSP VCM P1D P1DB VDD VSS sw_tg
XSCN BSN VCM P1D P1DB VDD VSS sw_tg

* CD2 FROM THE RAW COMP1 DECISION
* DP1 and DN1 are both low until comp1 has decided in P1, and fall only after P1D,
* so no reference switch closes early or opens before the top plates.
XIDP DP1 DP1B VDD VSS sw_inv
XIDN DN1 DN1B VDD VSS sw_inv
XDCP BDP VCM P2D P2DB VDD VSS sw_tg
XDCN BDN VCM P2D P2DB VDD VSS sw_tg
XDPP BDP VREFP DP1B VDD sw_refp
XDPN BDP VREFN DN1 VSS sw_refn
XDNP BDN VREFP DN1B VDD sw_refp
XDNN BDN VREFN DP1 VSS sw_refn

* CF2 FROM THE LATCHED COMP2 DECISION
XGPP P1D V2 ENPPB VDD VSS sw_nand2
XGPN P1DB V2 ENPN VDD VSS sw_nor2
XGNP P1D V2B ENNPB VDD VSS sw_nand2
XGNN P1DB V2B ENNN VDD VSS sw_nor2
XFCP BFP VCM P2D P2DB VDD VSS sw_tg
XFCN BFN VCM P2D P2DB VDD VSS sw_tg
XFPP BFP VREFP ENPPB VDD sw_refp
XFPN BFP VREFN ENPN VSS sw_refn
XFNP BFN VREFP ENNPB VDD sw_refp
XFNN BFN VREFN ENNN VSS sw_refn

* TOP PLATES, SHARED BY CS2, CD2 AND CF2
XTCP TP VCM P2 P2B VDD VSS sw_tg
XTCN TN VCM P2 P2B VDD VSS sw_tg
XTGP TP GN P1 P1B VDD VSS sw_tg
XTGN TN GP P1 P1B VDD VSS sw_tg

* CAPACITORS
* 50 fF units (5.72 um square, area plus fringe), each its own instance:
* Cs2 = 5, Cd2 = Cf2 = 2 and Ci2 = 8 units a side. Ci2 sets a2 = Cf2/Ci2 = 0.25, so y2 stays
* within +/-0.25 V, where OTA2 keeps its gain at 1.08 V. Only the sign of y2 is used.
XCSP1 TP BSP cap_cmim w=5.72u l=5.72u
XCSP2 TP BSP cap_cmim w=5.72u l=5.72u
XCSP3 TP BSP cap_cmim w=5.72u l=5.72u
XCSP4 TP BSP cap_cmim w=5.72u l=5.72u
XCSP5 TP BSP cap_cmim w=5.72u l=5.72u
XCSN1 TN BSN cap_cmim w=5.72u l=5.72u
XCSN2 TN BSN cap_cmim w=5.72u l=5.72u
XCSN3 TN BSN cap_cmim w=5.72u l=5.72u
XCSN4 TN BSN cap_cmim w=5.72u l=5.72u
XCSN5 TN BSN cap_cmim w=5.72u l=5.72u
XCDP1 TP BDP cap_cmim w=5.72u l=5.72u
XCDP2 TP BDP cap_cmim w=5.72u l=5.72u
XCDN1 TN BDN cap_cmim w=5.72u l=5.72u
XCDN2 TN BDN cap_cmim w=5.72u l=5.72u
XCFP1 TP BFP cap_cmim w=5.72u l=5.72u
XCFP2 TP BFP cap_cmim w=5.72u l=5.72u
XCFN1 TN BFN cap_cmim w=5.72u l=5.72u
XCFN2 TN BFN cap_cmim w=5.72u l=5.72u
XCIP1 GN Y2P cap_cmim w=5.72u l=5.72u
XCIP2 GN Y2P cap_cmim w=5.72u l=5.72u
XCIP3 GN Y2P cap_cmim w=5.72u l=5.72u
XCIP4 GN Y2P cap_cmim w=5.72u l=5.72u
XCIP5 GN Y2P cap_cmim w=5.72u l=5.72u
XCIP6 GN Y2P cap_cmim w=5.72u l=5.72u
XCIP7 GN Y2P cap_cmim w=5.72u l=5.72u
XCIP8 GN Y2P cap_cmim w=5.72u l=5.72u
XCIN1 GP Y2N cap_cmim w=5.72u l=5.72u
XCIN2 GP Y2N cap_cmim w=5.72u l=5.72u
XCIN3 GP Y2N cap_cmim w=5.72u l=5.72u
XCIN4 GP Y2N cap_cmim w=5.72u l=5.72u
XCIN5 GP Y2N cap_cmim w=5.72u l=5.72u
XCIN6 GP Y2N cap_cmim w=5.72u l=5.72u
XCIN7 GP Y2N cap_cmim w=5.72u l=5.72u
XCIN8 GP Y2N cap_cmim w=5.72u l=5.72u

* OTA2, 90 UA TAIL
* Three units of 30 uA, not the 40 uA of the plan: with less, the stage-2 steps came out
* short at ss_cold, from settling in P1 and finite gain together.
XOTA GP GN Y2P Y2N VCM P2 P2B P1 P1B VBT VBP VBPC VBNC VBN VDD VSS ota_vcm k=3

* ESTIMATED WIRE LOADS
* Removed once the layout is extracted.
CWYP Y2P VSS 20f   ; route to comp2
CWYN Y2N VSS 20f
CWSP BSP VSS 10f   ; bottom plate buses
CWSN BSN VSS 10f
CWDP BDP VSS 5f
CWDN BDN VSS 5f
CWFP BFP VSS 5f
CWFN BFN VSS 5f
CWTP TP VSS 5f
CWTN TN VSS 5f
.ends integ2
