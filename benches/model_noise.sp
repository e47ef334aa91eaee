model_noise: virtual-ground noise of OTA1 and OTA2 in their integrating networks
* Each OTA core sits in its charge-transfer network with the switches closed: the sampling
* and DAC capacitors to AC ground, the integrating capacitors across, and the next stage as
* load. What the model takes is the differential noise at the virtual ground, whose value
* when the switches open stays on the input capacitors. A B-source stands in for the SC CMFB
* here. It moves only the output common mode, which the differential noise does not see.
* The 1 GOhm resistors set the DC levels and are noiseless.

* SUPPLIES AND BIAS
VSUP VDD 0 {vdd}
VGND VSS 0 0
VCMS VCM 0 {vcm}
IBIAS 0 IBIAS {ibias}
XBIAS IBIAS VCM VBT VBP VBPC VBNC VBN VDD VSS bias

* OTA1 IN P2
* Cs1 is four 100 fF units a side and Ci1 ten, as in integ1. Cs2 and comp1 load the outputs.
VIN1 AC1 VCM dc 0 ac 1
XCORE1 G1P G1N Y1P Y1N CMC1 VBT VBP VBPC VBNC VBN VDD VSS ota_core k=4
BCM1 CMC1 0 v = v(VBN) + 4*((v(Y1P) + v(Y1N))/2 - v(VCM))
XCS1P AC1 G1P cap_cmim w=8.11u l=8.11u m=4
XCS1N VCM G1N cap_cmim w=8.11u l=8.11u m=4
XCI1P G1P Y1N cap_cmim w=8.11u l=8.11u m=10
XCI1N G1N Y1P cap_cmim w=8.11u l=8.11u m=10
RDC1P G1P Y1N 1g noisy=0
RDC1N G1N Y1P 1g noisy=0
XCL1P Y1P VCM cap_cmim w=12.9u l=12.9u   ; Cs2, 250 fF
XCL1N Y1N VCM cap_cmim w=12.9u l=12.9u
XCW1P Y1P VCM cap_cmim w=6.5u l=6.5u   ; comp1 and route, about 60 fF
XCW1N Y1N VCM cap_cmim w=6.5u l=6.5u

* OTA2 IN P1
* Cs2, Cd2 and Cf2 are 5, 2 and 2 units of 50 fF a side and Ci2 eight, as in integ2. comp2
* and its route load the outputs.
VIN2 AC2 VCM dc 0 ac 1
XCORE2 G2P G2N Y2P Y2N CMC2 VBT VBP VBPC VBNC VBN VDD VSS ota_core k=3
BCM2 CMC2 0 v = v(VBN) + 4*((v(Y2P) + v(Y2N))/2 - v(VCM))
XCS2P AC2 G2P cap_cmim w=5.72u l=5.72u m=9
XCS2N VCM G2N cap_cmim w=5.72u l=5.72u m=9
XCI2P G2P Y2N cap_cmim w=5.72u l=5.72u m=8
XCI2N G2N Y2P cap_cmim w=5.72u l=5.72u m=8
RDC2P G2P Y2N 1g noisy=0
RDC2N G2N Y2P 1g noisy=0
XCW2P Y2P VCM cap_cmim w=6.5u l=6.5u   ; comp2 and route, about 60 fF
XCW2N Y2N VCM cap_cmim w=6.5u l=6.5u

* KLU gives wrong .noise results, so the Sparse solver is used.
.option sparse
.control
set num_threads=1
op
let vcm1 = (v(Y1P) + v(Y1N))/2
let vcm2 = (v(Y2P) + v(Y2N))/2
echo "ota1_output_cm_v = $&vcm1"
echo "ota2_output_cm_v = $&vcm2"
noise v(G1P, G1N) VIN1 dec 20 1k 20g
setplot noise2
let g1 = onoise_total*1e6
echo "ota1_vg_noise_uv = $&g1"
noise v(G2P, G2N) VIN2 dec 20 1k 20g
setplot noise4
let g2 = onoise_total*1e6
echo "ota2_vg_noise_uv = $&g2"
.endc
.end
