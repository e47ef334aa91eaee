.subckt mash_core INP INN VREFP VREFN VCM IBIAS CLK V1 V2 VDD VSS

* CLOCKS AND BIAS
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS clkgen
XBIAS IBIAS VCM VBT VBP VBPC VBNC VBN VDD VSS bias

* STAGE 1
XI1 INP INN Y1P Y1N V1 V1B VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ1
XC1 Y1P Y1N P1D V1 V1B DP1 DN1 VDD VSS comp

* STAGE 2
* E1 arrives as charge: Cs2 takes y1 and Cd2 takes comp1's raw decision in the same P1.
XI2 Y1P Y1N DP1 DN1 V2 V2B Y2P Y2N VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ2
XC2 Y2P Y2N P2D V2 V2B DP2 DN2 VDD VSS comp

* ESTIMATED WIRE LOADS
CWY1P Y1P VSS 30f   ; y1 across to integ2 and comp1
CWY1N Y1N VSS 30f
CWV1 V1 VSS 10f   ; to the combiner
CWV2 V2 VSS 10f
CWD1 DP1 VSS 15f  ; across to the Cd2 switches
CWD2 DN1 VSS 15f
CWP1 P1 VSS 20f   ; clock spine across both integrators
CWP1B P1B VSS 20f
CWP1D P1D VSS 20f
CWP1DB P1DB VSS 20f
CWP2 P2 VSS 20f
CWP2B P2B VSS 20f
CWP2D P2D VSS 20f
CWP2DB P2DB VSS 20f
.ends mash_core
