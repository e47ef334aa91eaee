integ1_top_step: first integrator settling in the running modulator, on a step to the top of y1's range
.include bench_common.inc
.include ../cells/mash_core.spice

* INPUT
* A DC input of 0.45 V differential (u = 0.9, -0.9 dBFS) keeps v1 at +1 in about 19 clocks of
* 20. Each clock with v1 = -1 moves y1 by a1 (u + 1) Vref = 0.38 V from near zero to about
* +0.37 V, the top of the range that inputs up to full scale give y1.
.param vin = 0.45
VINP inp_board 0 pwl(0 0 {tramp} {vcm + vin/2})
VINN inn_board 0 pwl(0 0 {tramp} {vcm - vin/2})
RINP inp_board INP 1k
RINN inn_board INN 1k

* CLOCK AND HOLD
* The modulator runs at 16 MHz from power-up. HQ is set in P2 of the first clock from clock
* nfirst on whose decision is v1 = -1 (V1 low), while CLK is low, and then keeps CLK low. That
* P2 runs on, so the step's final value can be read long after it, from the state that 16 MHz
* operation leaves. The window opens 8 ns into each P2, after the decision has reached V1.
.param nfirst = 24
.param nlast = 60
.param twin = 'tstart + (nfirst - 1)*tper + tper/2 + 8n'
VCLK clk_run 0 pulse(0 {vdd} {tstart} 0.5n 0.5n {tper/2 - 0.5n} {tper})
VWIN win 0 pulse(0 1 {twin} 0.2n 0.2n {tper/2 - 14n} {tper})
CHQ HQ 0 1p
BHQ 0 HQ I = 1m*v(win)*0.5*(1 - tanh((v(V1) - {vdd/2})/0.02))*(1 - v(HQ))
BCLK clk_board 0 V = v(clk_run)*(1 - v(HQ))
RCLK clk_board CLK 50

* MODULATOR
* mash_core carries the combiner's load on V1 and V2 as wire capacitance.
XCORE INP INN VREFP VREFN VCM IBIAS CLK V1 V2 VDD VSS mash_core

.csparam tfirst = {tstart}
.csparam tperiod = {tper}
.csparam nfirst = {nfirst}
.csparam nlast = {nlast}
.csparam vref = {vrefp - vrefn}
.csparam vin = {vin}
.control
set num_threads=1
save v(XCORE.Y1P) v(XCORE.Y1N) v(XCORE.P2) v(CLK) v(HQ) v(V1)
let tstop = tfirst + (nlast + 4)*tperiod
tran 0.02n $&tstop 0 0.2n
let ydiff = v(XCORE.Y1P) - v(XCORE.Y1N)
let p2 = v(XCORE.P2)
let vhalf = 0.5*maximum(p2)

* HELD CLOCK
* The hold is set within P2 of the held clock, so the last fall of CLK before it starts that
* P2. A hold that never came, or came too late to leave 200 ns of P2, fails the run.
let thold = -1
meas tran thold when v(HQ)=0.5 rise=1
if thold < 0
  echo "settle_ns = failed: no clock from $&nfirst to $&nlast decided v1 = -1"
  quit 1
end
let hold_clock = floor((thold - tfirst)/tperiod) + 1
let tfall = tfirst + (hold_clock - 1)*tperiod + tperiod/2
if tfall + 210n > tfirst + (nlast + 4)*tperiod
  echo "settle_ns = failed: the hold came at clock $&hold_clock, too late to time"
  quit 1
end
let tp2 = -1
meas tran tp2 when p2=$&vhalf rise=1 from=$&tfall
if tp2 < tfall
  echo "settle_ns = failed: P2 of clock $&hold_clock did not rise"
  quit 1
end

* STEP
* The start value is read at the fall of CLK that starts the held P2, its final value 100 ns
* after P2 rises. The step must be the one meant: a1 (u + 1) Vref with a1 = 0.4, ending in
* the top part of y1's range.
let expected = 0.4*(vin/vref + 1)*vref
let tend = tp2 + 100n
let tlong = tp2 + 200n
meas tran ystart find ydiff at=$&tfall
meas tran yfinal find ydiff at=$&tend
meas tran ylong find ydiff at=$&tlong
let step = yfinal - ystart
if step < 0.8*expected
  let step_mv = 1000*step
  echo "settle_ns = failed: the held clock moved y1 by $&step_mv mV"
  quit 1
end
if yfinal < 0.3
  let yfinal_mv = 1000*yfinal
  echo "settle_ns = failed: the step ended at y1 = $&yfinal_mv mV, below the top of the range"
  quit 1
end

* LAST EXIT FROM THE 0.1% BAND
let band = 0.001*step
let outside = abs(ydiff - yfinal) - band
let texit = -1
meas tran texit when outside=0 cross=last from=$&tp2 to=$&tend
if texit < tp2
  echo "settle_ns = failed: no exit from the band"
  quit 1
end
let settle_ns = 1e9*(texit - tp2)
let t25 = tp2 + 25n
meas tran y25 find ydiff at=$&t25
let err25_pct = 100*abs(y25 - yfinal)/step
let drift_mv = 1000*(ylong - yfinal)
let step_mv = 1000*step
let ystart_mv = 1000*ystart
let yfinal_mv = 1000*yfinal
echo "hold_clock = $&hold_clock"
echo "ystart_mv = $&ystart_mv"
echo "yfinal_mv = $&yfinal_mv"
echo "step_mv = $&step_mv"
echo "err25_pct = $&err25_pct"
echo "drift_mv = $&drift_mv"
echo "settle_ns = $&settle_ns"
rusage all
.endc
.end
