integ1_settle: first integrator settling on its largest steps, second stage as load
.include bench_common.inc

* TIMING
* Clocks 1 to nhold let the bias and the CMFB settle. P2 of clocks nhold + 2 and nhold + 4
* are stretched to find the final value of each step.
.param nhold = 10
.param tedge = 'tstart + (nhold + 1)*tper + tper/2'
.param tstretch = 130n
.param tresume = 'tedge + tstretch'
.param tcentre = 'tresume + 1.5*tper'

* CLOCK
* CLK is high through the ramps, so Cs1 samples while the references come up and
* y1 starts from zero. The pulse source stops high after clock nhold + 1, and the second
* source pulls CLK low for each stretched P2 and for the low half of clock nhold + 3.
VCLK clk_run 0 pulse({vdd} 0 {tstart - tper/2} 0.5n 0.5n {tper/2 - 0.5n} {tper} {nhold + 2})
VCLKSTOP clk_board clk_run pwl(0 0 {tedge} 0 {tedge + 0.5n} {-vdd} {tresume} {-vdd} {tresume + 0.5n} 0
+ {tresume + tper/2} 0 {tresume + tper/2 + 0.5n} {-vdd} {tresume + tper} {-vdd} {tresume + tper + 0.5n} 0
+ {tcentre} 0 {tcentre + 0.5n} {-vdd})
RCLK clk_board CLK 50

* INPUT AND DECISIONS
* Clocks 1 to nhold hold vin = +0.5 V against v1 = +1, so y1 stays at zero.
* Edge step: clock nhold + 1 takes vin = -0.25 V with v1 = +1 (y1 to -0.3 V), and clock
* nhold + 2 takes vin = +0.25 V with v1 = -1, so y1 moves by +0.3 V from the edge of its
* range (-6 dBFS). Centred step: clock nhold + 3 takes vin = 0 with v1 = +1 (y1 to -0.2 V),
* and clock nhold + 4 takes vin = +0.5 V with v1 = -1, so y1 moves by +0.4 V, the largest step.
.param tin1 = 'tstart + (nhold - 1)*tper + 47n'
.param tin2 = 'tstart + nhold*tper + 47n'
.param tin3 = 'tresume - 15n'
.param tin4 = 'tresume + 47n'
VINP inp_src 0 pwl(0 0 {tramp} {vcm + 0.25} {tin1} {vcm + 0.25} {tin1 + 1n} {vcm - 0.125}
+ {tin2} {vcm - 0.125} {tin2 + 1n} {vcm + 0.125} {tin3} {vcm + 0.125} {tin3 + 1n} {vcm}
+ {tin4} {vcm} {tin4 + 1n} {vcm + 0.25})
VINN inn_src 0 pwl(0 0 {tramp} {vcm - 0.25} {tin1} {vcm - 0.25} {tin1 + 1n} {vcm + 0.125}
+ {tin2} {vcm + 0.125} {tin2 + 1n} {vcm - 0.125} {tin3} {vcm - 0.125} {tin3 + 1n} {vcm}
+ {tin4} {vcm} {tin4 + 1n} {vcm - 0.25})
RINP inp_src INP 1k
RINN inn_src INN 1k
.param tv1a = 'tstart + (nhold + 1)*tper + 3n'
.param tv1b = 'tresume + 3n'
.param tv1c = 'tresume + tper + 3n'
VV1 v1_src 0 pwl(0 0 {tramp} {vdd} {tv1a} {vdd} {tv1a + 0.2n} 0 {tv1b} 0 {tv1b + 0.2n} {vdd}
+ {tv1c} {vdd} {tv1c + 0.2n} 0)
VV1B v1b_src 0 pwl(0 0 {tv1a} 0 {tv1a + 0.2n} {vdd} {tv1b} {vdd} {tv1b + 0.2n} 0
+ {tv1c} 0 {tv1c + 0.2n} {vdd})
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
.csparam tedge_p2 = {tedge}
.csparam tcentre_p2 = {tcentre}
.csparam twindow = {tstretch}
.csparam vref = {vrefp - vrefn}
.control
set num_threads=1
save v(Y1P) v(Y1N) v(P2)
let tstop = tcentre_p2 + twindow
tran 0.02n $&tstop 0 0.1n
let ydiff = v(Y1P) - v(Y1N)
let p2 = v(P2)
let vhalf = 0.5*maximum(p2)

* STEPS
* Step 0 is the edge step, step 1 the centred one. Each is timed from the rise of its P2,
* and its final value is taken 100 ns later. With a 200 ns window at tt, y1 moved by less
* than 0.02 mV over the second 100 ns. The held start value is read at the CLK edge, ahead
* of comp1's reset kickback. The expected size is a1 (u - v1) Vref with a1 = 0.4.
let tclk = vector(2)
let tclk[0] = tedge_p2
let tclk[1] = tcentre_p2
let expected = vector(2)
let expected[0] = 0.4*1.5*vref
let expected[1] = 0.4*2*vref
let step = vector(2)
let kick = vector(2)
let peak = vector(2)
let slew = vector(2)
let settle = vector(2)
let k = 0
while k < 2
  let tfrom = tclk[k]
  let tp2 = -1
  meas tran tp2 when p2=$&vhalf rise=1 from=$&tfrom
  if tp2 < tfrom
    echo "settle_ns = failed: P2 did not rise for step $&k"
    quit 1
  end
  let tend = tp2 + 100n
  meas tran ystart find ydiff at=$&tfrom
  meas tran yfinal find ydiff at=$&tend

  * A step that did not happen, or fell short, leaves nothing to time.
  let step[k] = yfinal - ystart
  if step[k] < 0.8*expected[k]
    let step_mv = 1000*step[k]
    echo "settle_ns = failed: step $&k moved y1 by $&step_mv mV"
    quit 1
  end

  * LAST EXIT FROM THE 0.1% BAND
  * The error against the band crosses zero at least once between the start and the end of
  * the window, so a failed measure means the record is broken, and it fails the run.
  let band = 0.001*step[k]
  let outside = abs(ydiff - yfinal) - band
  let texit = -1
  meas tran texit when outside=0 cross=last from=$&tp2 to=$&tend
  if texit < tp2
    echo "settle_ns = failed: no exit from the band for step $&k"
    quit 1
  end
  let settle[k] = 1e9*(texit - tp2)

  * KICK AND SLEW
  * The bottom-plate step first drives y1 the wrong way through Cs1 and Ci1.
  let t10 = tp2 + 10n
  meas tran ykick min ydiff from=$&tp2 to=$&t10
  meas tran ypeakp max v(Y1P) from=$&tp2 to=$&t10
  meas tran ypeakn max v(Y1N) from=$&tp2 to=$&t10
  let ypeak = ypeakp
  if ypeakn > ypeakp
    let ypeak = ypeakn
  end
  let kick[k] = 1000*(ystart - ykick)
  let peak[k] = ypeak
  let y90 = ystart + 0.9*step[k]
  let t90 = -1
  meas tran t90 when ydiff=$&y90 cross=1 from=$&tp2 to=$&tend
  if t90 < tp2
    echo "settle_ns = failed: step $&k never reached 90%"
    quit 1
  end
  let slew[k] = 1e9*(t90 - tp2)
  let k = k + 1
end

let step_edge_mv = 1000*step[0]
let kick_edge_mv = kick[0]
let peak_edge_v = peak[0]
let slew_edge_ns = slew[0]
let settle_edge_ns = settle[0]
let step_centre_mv = 1000*step[1]
let kick_centre_mv = kick[1]
let peak_centre_v = peak[1]
let slew_centre_ns = slew[1]
let settle_centre_ns = settle[1]
let settle_ns = settle_edge_ns
if settle_centre_ns > settle_edge_ns
  let settle_ns = settle_centre_ns
end
echo "step_edge_mv = $&step_edge_mv"
echo "kick_edge_mv = $&kick_edge_mv"
echo "peak_edge_v = $&peak_edge_v"
echo "slew_edge_ns = $&slew_edge_ns"
echo "settle_edge_ns = $&settle_edge_ns"
echo "step_centre_mv = $&step_centre_mv"
echo "kick_centre_mv = $&kick_centre_mv"
echo "peak_centre_v = $&peak_centre_v"
echo "slew_centre_ns = $&slew_centre_ns"
echo "settle_centre_ns = $&settle_centre_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
