model_params: block parameters of integ1 and integ2 for the real-number model
.include bench_common.inc

* CLOCK
* CLK is high through the ramps, so Cs1 samples while the references come up and
* y1 starts from zero. Clock n starts at tstart + (n - 1) tper. The first clock comes
* 0.1 us after the ramps, and clocks 1 to 4 hold while both CMFB loops settle.
.param tstart = 0.6u
VCLK clk_board 0 pulse({vdd} 0 {tstart - tper/2} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK clk_board CLK 50

* FIRST STAGE
* Clocks 1 to 4 hold vin = +0.5 V against v1 = +1, so no charge moves while the CMFB settles.
* Clock 5 takes vin = +0.25 V (y1 to -0.1 V), and from clock 6 on vin = 0 with v1 running
* -1, -1, +1, +1, +1, so the y1 held in clocks 6 to 11 is -0.1, +0.1, +0.3, +0.1, -0.1
* and -0.3 V. Inputs change 2 ns into P2, decisions 3 ns into P1.
.param tin5 = 'tstart + 3*tper + 33n'
.param tin6 = 'tstart + 4*tper + 33n'
VINP inp_src 0 pwl(0 0 {tramp} {vcm + 0.25} {tin5} {vcm + 0.25} {tin5 + 1n} {vcm + 0.125}
+ {tin6} {vcm + 0.125} {tin6 + 1n} {vcm})
VINN inn_src 0 pwl(0 0 {tramp} {vcm - 0.25} {tin5} {vcm - 0.25} {tin5 + 1n} {vcm - 0.125}
+ {tin6} {vcm - 0.125} {tin6 + 1n} {vcm})
RINP inp_src INP 1k
RINN inn_src INN 1k

.param tv6 = 'tstart + 5*tper + 3n'
.param tv8 = 'tstart + 7*tper + 3n'
VV1 v1_src 0 pwl(0 {vdd} {tv6} {vdd} {tv6 + 0.2n} 0 {tv8} 0 {tv8 + 0.2n} {vdd})
VV1B v1b_src 0 pwl(0 0 {tv6} 0 {tv6 + 0.2n} {vdd} {tv8} {vdd} {tv8 + 0.2n} 0)
RV1 v1_src V1 200
RV1B v1b_src V1B 200

* SECOND STAGE
* Stage 2 moves in P1 of clock n by (Cs2 y1 - Cd2 v1 Vref - Cf2 v2 Vref)/Ci2, with y1 as
* Cs2 took it at the end of the P2 before. comp1's raw decision (DP1, DN1) comes from a
* comparator of its own on a +/-50 mV input, and v2 from a source, both set 3 ns into the
* P2 before. Through the ramps and clocks 1 to 4, v1 and v2 are of opposite sign, so Cd2
* and Cf2 cancel and y2 stays at zero. Clocks 5 to 11 take
*
* | clock | 5  | 6    | 7    | 8    | 9    | 10   | 11   |
* | y1    | 0  | -0.1 | +0.1 | +0.3 | +0.1 | -0.1 | -0.3 |
* | v1    | -1 | +1   | +1   | -1   | -1   | +1   | -1   |
* | v2    | -1 | +1   | +1   | -1   | +1   | +1   | -1   |
*
* so that y2 is held at +0.25, -0.0625, -0.25, +0.1875, +0.25, -0.0625 and 0 V and the
* three charge gains and an offset can be fitted.
.param tp2 = 'tstart - tper/2'
.param td = 'tp2 + 3n'
VD1 v1_alt 0 pwl(0 -50m {td} -50m {td + 0.2n} 50m {td + tper} 50m {td + tper + 0.2n} -50m
+ {td + 2*tper} -50m {td + 2*tper + 0.2n} 50m {td + 3*tper} 50m {td + 3*tper + 0.2n} -50m
+ {td + 5*tper} -50m {td + 5*tper + 0.2n} 50m {td + 7*tper} 50m {td + 7*tper + 0.2n} -50m
+ {td + 9*tper} -50m {td + 9*tper + 0.2n} 50m {td + 10*tper} 50m {td + 10*tper + 0.2n} -50m)
EV1 v1_in VCM v1_alt 0 1
RV1P v1_in C1P 5k
RV1N VCM C1N 5k
XC1 C1P C1N P1D R1 R1B DP1 DN1 VDD VSS comp
CWD1 DP1 VSS 15f   ; across to the Cd2 switches
CWD2 DN1 VSS 15f

VV2 v2_src 0 pwl(0 {vdd} {td} {vdd} {td + 0.2n} 0 {td + tper} 0 {td + tper + 0.2n} {vdd}
+ {td + 2*tper} {vdd} {td + 2*tper + 0.2n} 0 {td + 3*tper} 0 {td + 3*tper + 0.2n} {vdd}
+ {td + 4*tper} {vdd} {td + 4*tper + 0.2n} 0 {td + 5*tper} 0 {td + 5*tper + 0.2n} {vdd}
+ {td + 7*tper} {vdd} {td + 7*tper + 0.2n} 0 {td + 8*tper} 0 {td + 8*tper + 0.2n} {vdd}
+ {td + 10*tper} {vdd} {td + 10*tper + 0.2n} 0)
VV2B v2b_src 0 pwl(0 0 {td} 0 {td + 0.2n} {vdd} {td + tper} {vdd} {td + tper + 0.2n} 0
+ {td + 2*tper} 0 {td + 2*tper + 0.2n} {vdd} {td + 3*tper} {vdd} {td + 3*tper + 0.2n} 0
+ {td + 4*tper} 0 {td + 4*tper + 0.2n} {vdd} {td + 5*tper} {vdd} {td + 5*tper + 0.2n} 0
+ {td + 7*tper} 0 {td + 7*tper + 0.2n} {vdd} {td + 8*tper} {vdd} {td + 8*tper + 0.2n} 0
+ {td + 10*tper} 0 {td + 10*tper + 0.2n} {vdd})
RV2 v2_src V2 200
RV2B v2b_src V2B 200

* BLOCKS AND LOADS
* comp1 on y1 is there as integ1's load, as in mash_core.
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS clkgen
XBIAS IBIAS VCM VBT VBP VBPC VBNC VBN VDD VSS bias
XI1 INP INN Y1P Y1N V1 V1B VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ1
XCMP Y1P Y1N P1D Q QB DPL DNL VDD VSS comp
CWDL DPL VSS 15f
CWDN DNL VSS 15f
XI2 Y1P Y1N DP1 DN1 V2 V2B Y2P Y2N VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ2
XC2 Y2P Y2N P2D Q2 Q2B DP2 DN2 VDD VSS comp
CWY1P Y1P VSS 30f   ; estimated route to integ2 and comp1, as in mash_core
CWY1N Y1N VSS 30f

* Held levels agreed within 0.02 mV with reltol 1e-4, at half the CPU time.
.option reltol=1e-3
.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.control
set num_threads=1
save v(Y1P) v(Y1N) v(Y2P) v(Y2N) v(xi1.GP) v(xi1.GN) v(xi2.GP) v(xi2.GN) v(VREFP) v(VREFN)
let tstop = tfirst + 11*tperiod
tran 1n $&tstop 0 1n
rusage totcputime
let y1diff = v(Y1P) - v(Y1N)
let e1diff = v(xi1.GP) - v(xi1.GN)
let y2diff = v(Y2P) - v(Y2N)
let e2diff = v(xi2.GP) - v(xi2.GN)
let vrefdiff = v(VREFP) - v(VREFN)

* HELD VALUES
* Index k is clock 4 + k. y1 and OTA1's error are held at the end of P1, y1 as Cs2 takes it
* at the end of P2, y2 and OTA2's error at the end of P2, and the last 3 ns of each
* transfer give its settling.
let k = 0
while k < 8
  let t_hold1 = tfirst + (3 + k)*tperiod + 30n
  let t_end2 = tfirst + (4 + k)*tperiod - 1.5n
  let t_back2 = t_end2 - 3n
  let t_end1 = tfirst + (3 + k)*tperiod + 29.5n
  let t_back1 = t_end1 - 3n
  meas tran y1h find y1diff at=$&t_hold1
  meas tran e1h find e1diff at=$&t_hold1
  meas tran y1s find y1diff at=$&t_end2
  meas tran y1b find y1diff at=$&t_back2
  meas tran y2h find y2diff at=$&t_end2
  meas tran e2h find e2diff at=$&t_end2
  meas tran y2s find y2diff at=$&t_end1
  meas tran y2b find y2diff at=$&t_back1
  echo "held $&k $&y1h $&e1h $&y1s $&y1b $&y2h $&e2h $&y2s $&y2b"
  let k = k + 1
end
let tref = tfirst + 7*tperiod
meas tran vref find vrefdiff at=$&tref
echo "vref_v = $&vref"
.endc
.end
