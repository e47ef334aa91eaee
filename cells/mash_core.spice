.subckt mash_core INP INN VREFP VREFN VCM IBIAS CLK V1 V2 VDD VSS

* CLOCKS AND BIAS
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS clkgen
XBIAS IBIAS VCM VBT VBP VBPC VBNC VBN VDD VSS bias

* STAGE 1
XI1 INP INN Y1P Y1N V1 V1B VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ1
XC1 Y1P Y1N P1D V1 V1B DP1 DN1 VDD VSS comp

* Y1 KICK CANCELLATION
* In integ1's layout the enable of each VREFN switch runs beside the y1 output of its own
* side (4.0 fF to Y1P, 4.4 fF to Y1N), so its fall at P2D puts about 5 fC on that side alone,
* and the bottom-plate buses add about 1.7 fC. Each gate here rises on the same edge for the
* same v1 and returns that charge through its capacitor. The network matches integ1's present
* extraction only, and goes when integ1's layout keeps the enables away from y1.
XKP P2D V1B KICKP VDD VSS sw_nand2
XKN P2D V1 KICKN VDD VSS sw_nand2
XCKP KICKP Y1P cap_cmim w=1.85u l=1.85u   ; 5.4 fF, sized at ff_hot where cap_cmim is 10% low
XCKN KICKN Y1N cap_cmim w=1.93u l=1.93u   ; 5.9 fF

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
