integ1_settle: first integrator settling on its largest step, second stage as load
.include bench_common.inc

* CLOCK
* CLK is high through the ramps, so Cs1 samples while the references come up and
* y1 starts from zero. After the low half of clock 42 CLK stays low, so that P2
* runs on to find the final value.
* The second source falls exactly as the first would rise again at clock 43.
VCLK clk_run 0 pulse({vdd} 0 {tstart - tper/2} 0.5n 0.5n {tper/2 - 0.5n} {tper} 43)
VCLKSTOP clk_board clk_run pwl(0 0 {tstart + 42*tper} 0 {tstart + 42*tper + 0.5n} {-vdd})
RCLK clk_board CLK 50

* INPUT AND DECISIONS
* Clocks 1 to 40 hold vin = +0.5 V against v1 = +1, so y1 stays at zero while the CMFB
* settles. Clock 41 takes vin = 0 with v1 = +1 (y1 to -0.2 V). Clock 42 takes
* vin = +0.5 V with v1 = -1: the bottom plates step by 1.0 V differential and y1 moves
* by +0.4 V, the largest step.
.param tin1 = 'tstart + 39*tper + 47n'
.param tin2 = 'tstart + 40*tper + 47n'
VINP inp_src 0 pwl(0 0 {tramp} {vcm + 0.25} {tin1} {vcm + 0.25} {tin1 + 1n} {vcm}
+ {tin2} {vcm} {tin2 + 1n} {vcm + 0.25})
VINN inn_src 0 pwl(0 0 {tramp} {vcm - 0.25} {tin1} {vcm - 0.25} {tin1 + 1n} {vcm}
+ {tin2} {vcm} {tin2 + 1n} {vcm - 0.25})
RINP inp_src INP 1k
RINN inn_src INN 1k
.param tv1 = 'tstart + 41*tper + 3n'
VV1 v1_src 0 pwl(0 0 {tramp} {vdd} {tv1} {vdd} {tv1 + 0.2n} 0)
VV1B v1b_src 0 pwl(0 0 {tv1} 0 {tv1 + 0.2n} {vdd})
RV1 v1_src V1 200
RV1B v1b_src V1B 200
VV2 v2_src 0 pulse(0 {vdd} {tstart} 0.2n 0.2n {tper - 0.2n} {2*tper})
VV2B v2b_src 0 pulse({vdd} 0 {tstart} 0.2n 0.2n {tper - 0.2n} {2*tper})
RV2 v2_src V2 200
RV2B v2b_src V2B 200

* DEVICE UNDER TEST AND ITS LOADS
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS clkgen
XBIAS IBIAS VCM VBT VBP VBPC VBNC VBN VDD VSS bias
XDUT INP INN Y1P Y1N V1 V1B VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ1
XCMP Y1P Y1N P1D Q QB DP1 DN1 VDD VSS comp
XI2 Y1P Y1N DP1 DN1 V2 V2B Y2P Y2N VREFP VREFN VCM P1 P1B P1D P1DB P2 P2B P2D P2DB
+ VBT VBP VBPC VBNC VBN VDD VSS integ2
CWY1P Y1P VSS 30f   ; estimated route to integ2 and comp1, as in mash_core
CWY1N Y1N VSS 30f

.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.control
set num_threads=1
save v(Y1P) v(Y1N) v(P2)
let tstop = tfirst + 41*tperiod + 250n
tran 0.02n $&tstop 0 0.1n
let ydiff = v(Y1P) - v(Y1N)
let p2 = v(P2)

* STEP AND BAND
* The transfer starts when P2 of clock 42 rises. The final value is taken 200 ns later.
let tfall = tfirst + 41*tperiod + 20n
let tend = tfirst + 41*tperiod + 230n
let vhalf = 0.5*maximum(p2)
meas tran tp2 when p2=$&vhalf rise=1 from=$&tfall
meas tran ystart find ydiff at=$&tp2
meas tran yfinal find ydiff at=$&tend
let step = yfinal - ystart
let band = 0.001*abs(step)
let upper = yfinal + band
let lower = yfinal - band
let tup = tp2
let tlow = tp2
meas tran tup when ydiff=$&upper cross=last from=$&tp2 to=$&tend
meas tran tlow when ydiff=$&lower cross=last from=$&tp2 to=$&tend
let texit = tup
if tlow > tup
  let texit = tlow
end
let settle_ns = 1e9*(texit - tp2)

* KICK AND SLEW
* The 1.0 V bottom-plate step first drives y1 the wrong way through Cs1 and Ci1.
let t10 = tp2 + 10n
meas tran ykick min ydiff from=$&tp2 to=$&t10
let kick_mv = 1000*(ystart - ykick)
let y90 = ystart + 0.9*step
meas tran t90 when ydiff=$&y90 cross=1 from=$&tp2
let slew_ns = 1e9*(t90 - tp2)
let step_mv = 1000*step

echo "step_mv = $&step_mv"
echo "kick_mv = $&kick_mv"
echo "slew_ns = $&slew_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
