integ2_stage: second integrator charge gains and OTA2 gain over the y2 swing
.include bench_common.inc

* CLOCK
* CLK is low through the ramps, so integ2 holds with both plates of every input capacitor
* near VCM, and y2 starts from zero. Clock n starts at tstart + (n - 1) tper.
VCLK clk_board 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {tper/2 - 0.5n} {tper})
RCLK clk_board CLK 50

* DRIVE PATTERN
* Stage 2 moves in P1 of clock n by (Cs2 y1 - Cd2 v1 Vref - Cf2 v2 Vref)/Ci2, with y1 as
* Cs2 took it at the end of P2 of clock n - 1. Every input changes early in that P2.
*
* | clock          | y1     | v1 | v2 | y2 after |
* | 1 to 16, odd   | 0      | +1 | -1 | 0        |
* | 1 to 16, even  | 0      | -1 | +1 | 0        |
* | 17             | 0      | +1 | +1 | -0.25 V  |
* | 18             | 0      | -1 | -1 | 0        |
* | 19             | +0.3 V | +1 | +1 | -0.06 V  |
* | 20             | +0.2 V | +1 | -1 | +0.06 V  |
* | 21             | +0.3 V | +1 | -1 | +0.25 V  |
*
* Through the CMFB start-up Cd2 and Cf2 put equal and opposite charge on their shared top
* plate, so y2 stays at zero however the OTA behaves. Clocks 15, 16, 17 and 19 start from
* y2 = 0 and differ from clock 17 in one input each, so OTA2's finite-gain leak and any
* offset step drop out of the three charge gains.
.param tp2 = 'tstart - tper/2'
.param ty1a = 'tp2 + 18*tper + 2n'
.param ty1b = 'tp2 + 19*tper + 2n'
.param ty1c = 'tp2 + 20*tper + 2n'

* FIRST-STAGE OUTPUT
* 2 kOhm a side stands for integ1's closed-loop output resistance in P2, 1/(beta gm) with
* OTA1 at three units, rounded up for four, and 30 fF for its route. The edges take 5 ns, as y1 settles.
VY1P y1p_src 0 pwl(0 0 {tramp} {vcm} {ty1a} {vcm} {ty1a + 5n} {vcm + 0.15} {ty1b} {vcm + 0.15}
+ {ty1b + 5n} {vcm + 0.1} {ty1c} {vcm + 0.1} {ty1c + 5n} {vcm + 0.15})
VY1N y1n_src 0 pwl(0 0 {tramp} {vcm} {ty1a} {vcm} {ty1a + 5n} {vcm - 0.15} {ty1b} {vcm - 0.15}
+ {ty1b + 5n} {vcm - 0.1} {ty1c} {vcm - 0.1} {ty1c + 5n} {vcm - 0.15})
RY1P y1p_src Y1P 2k
RY1N y1n_src Y1N 2k
CY1P Y1P VSS 30f
CY1N Y1N VSS 30f

* RAW FIRST-STAGE DECISION
* comp1 itself makes DP1 and DN1 from a +/-50 mV input, so both are low in reset and one
* rises in P1 with comp1's own timing and drive.
.param tv1 = 'tp2 + 5n'
VD1 v1_alt 0 pulse(-50m 50m {tv1} 0.2n 0.2n {tper - 0.2n} {2*tper} 9)
VD1X v1_src v1_alt pwl(0 0 {tv1 + 18*tper} 0 {tv1 + 18*tper + 0.2n} 100m)
EV1 v1_in VCM v1_src 0 1
RV1P v1_in C1P 5k
RV1N VCM C1N 5k
XC1 C1P C1N P1D V1 V1B DP1 DN1 VDD VSS comp
CWD1 DP1 VSS 15f   ; across to the Cd2 switches
CWD2 DN1 VSS 15f

* LATCHED SECOND-STAGE DECISION
.param tv2 = 'tp2 + 3n'
VV2 v2_alt 0 pulse(0 {vdd} {tv2 + tper} 0.2n 0.2n {tper - 0.2n} {2*tper} 8)
VV2X v2_src v2_alt pwl(0 0 {tv2 + 16*tper} 0 {tv2 + 16*tper + 0.2n} {vdd} {tv2 + 17*tper} {vdd}
+ {tv2 + 17*tper + 0.2n} 0 {tv2 + 18*tper} 0 {tv2 + 18*tper + 0.2n} {vdd} {tv2 + 19*tper} {vdd}
+ {tv2 + 19*tper + 0.2n} 0)
VV2B v2b_alt 0 pulse({vdd} 0 {tv2 + tper} 0.2n 0.2n {tper - 0.2n} {2*tper} 8)
VV2BX v2b_src v2b_alt pwl(0 0 {tv2 + 16*tper} 0 {tv2 + 16*tper + 0.2n} {-vdd} {tv2 + 17*tper} {-vdd}
+ {tv2 + 17*tper + 0.2n} 0 {tv2 + 18*tper} 0 {tv2 + 18*tper + 0.2n} {-vdd} {tv2 + 19*tper} {-vdd}
+ {tv2 + 19*tper + 0.2n} 0)
RV2 v2_src V2 200
RV2B v2b_src V2B 200

* DEVICE UNDER TEST AND ITS LOADS
* integ1's switch gates are not on the phases here, so the clock edges are a little faster
* than in the modulator.
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS clkgen
XBIAS IBIAS VCM VBT VBP VBPC VBNC VBN VDD VSS bias
XDUT Y1P Y1N DP1 DN1 V2 V2B Y2P Y2N VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ2
XC2 Y2P Y2N P2D Q2 Q2B DP2 DN2 VDD VSS comp
CWP1 P1 VSS 20f   ; clock spine
CWP1B P1B VSS 20f
CWP1D P1D VSS 20f
CWP1DB P1DB VSS 20f
CWP2 P2 VSS 20f
CWP2B P2B VSS 20f
CWP2D P2D VSS 20f
CWP2DB P2DB VSS 20f

.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.control
set num_threads=1
save v(Y1P) v(Y1N) v(Y2P) v(Y2N) v(xdut.GP) v(xdut.GN) v(VREFP) v(VREFN)
let tstop = tfirst + 21*tperiod
tran 0.1n $&tstop 0 0.5n
let y1diff = v(Y1P) - v(Y1N)
let y2diff = v(Y2P) - v(Y2N)
let ediff = v(xdut.GP) - v(xdut.GN)
let vrefdiff = v(VREFP) - v(VREFN)

* HELD VALUES AT THE END OF P2
* Index i holds clock 14 + i: y2 and OTA2's input error as held, and y1 as Cs2 took it.
let y2 = vector(8)
let e2 = vector(8)
let y1 = vector(8)
let i = 0
while i < 8
  let tsample = tfirst + (14 + i)*tperiod - 1.5n
  let yk = 99
  let ek = 99
  let uk = 99
  meas tran yk find y2diff at=$&tsample
  meas tran ek find ediff at=$&tsample
  meas tran uk find y1diff at=$&tsample
  if yk = 99 | ek = 99 | uk = 99
    echo "cs2_gain = failed: no sample at the end of P2"
    quit 1
  end
  let y2[i] = yk
  let e2[i] = ek
  let y1[i] = uk
  let i = i + 1
end
let tref = tfirst + 17*tperiod - 1.5n
meas tran vref find vrefdiff at=$&tref

* CHARGE GAINS
* Each is the difference of a step from the clock-17 step. A difference under a quarter of
* its nominal size means that the charge never arrived.
let step = vector(8)
let i = 1
while i < 8
  let step[i] = y2[i] - y2[i - 1]
  let i = i + 1
end
let cs2_move = step[5] - step[3]
let cd2_move = step[2] - step[3]
let cf2_move = step[1] - step[3]
let y1_move = y1[4] - y1[2]
let cs2_gain = cs2_move/y1_move
let cd2_gain = cd2_move/(2*vref)
let cf2_gain = cf2_move/(2*vref)
if abs(cs2_move) < 47m
  echo "cs2_gain = failed: no Cs2 step"
else
  echo "cs2_gain = $&cs2_gain"
end
if abs(cd2_move) < 62m
  echo "cd2_gain = failed: no Cd2 step"
else
  echo "cd2_gain = $&cd2_gain"
end
if abs(cf2_move) < 62m
  echo "cf2_gain = failed: no Cf2 step"
else
  echo "cf2_gain = $&cf2_gain"
end
if abs(cs2_move) < 47m | abs(cf2_move) < 62m
  echo "cs2_cf2_ratio = failed: no Cs2 or Cf2 step"
else
  let cs2_cf2_ratio = cs2_gain/cf2_gain
  echo "cs2_cf2_ratio = $&cs2_cf2_ratio"
end

* OTA2 GAIN OVER THE Y2 SWING
* Held y2 is -0.25, -0.06, +0.06 and +0.25 V at clocks 17, 19, 20 and 21.
let y2_swing_small_mv = 1000*(y2[6] - y2[5])
let y2_swing_full_mv = 1000*(y2[7] - y2[3])
echo "y2_swing_small_mv = $&y2_swing_small_mv"
echo "y2_swing_full_mv = $&y2_swing_full_mv"
let ota2_small = (y2[6] - y2[5])/(e2[6] - e2[5])
let ota2_full = (y2[7] - y2[3])/(e2[7] - e2[3])
if y2_swing_small_mv < 62 | y2_swing_full_mv < 250
  echo "ota2_gain_db = failed: y2 did not reach its held levels"
else
  if ota2_small <= 0 | ota2_full <= 0
    echo "ota2_gain_db = failed: held error has the wrong sign"
  else
    let ota2_gain_small_db = 20*log10(ota2_small)
    let ota2_gain_full_db = 20*log10(ota2_full)
    let ota2_gain_db = ota2_gain_small_db
    if ota2_gain_full_db < ota2_gain_small_db
      let ota2_gain_db = ota2_gain_full_db
    end
    echo "ota2_gain_small_db = $&ota2_gain_small_db"
    echo "ota2_gain_full_db = $&ota2_gain_full_db"
    echo "ota2_gain_db = $&ota2_gain_db"
  end
end
.endc
.end
